Design failures
===============

Each note gives what failed, why, and what we changed. They are in the order
we met them.

phase_gen
---------

Phases too slow in the first cut
   TRACK fell at 329 ps, VCMA rose at 632 ps and START came 1.48 ns after
   DONE. Each loaded stage took 80 to 120 ps and the L = 0.5 um delay stages
   150 to 250 ps. We now drive each phase from a single NOR stage interlocked
   on the output pins, lightened TRACK's load, enlarged the pre-drivers and
   built the delays from L = 0.13 um and 0.25 um stages.

RESV ended after the next CLK rise
   The RC timer (48 kOhm, 100 fF) started late and the sensing inverter's
   threshold stretched it to 5.4 ns after CLK fall. It is now triggered from
   the inverted clock with about 29 kOhm, which leaves a 0.56 ns gap before
   CLK rise at slow.

DONE cleared late
   DONE was cleared by CRST and fell 0.9 ns after CLK fall, so HI and LO
   still drove the bottom plates while TRACK reconnected the inputs. The
   latch is now reset by the inverted clock, and TRACK waits for the DONE
   pin to fall through a slow-rising inverter.

START before the CDAC moved
   START at DONE + 0.4 ns came before HI and LO, which the logic drives
   0.5 ns after DONE. START is now taken at DONE + 0.62 ns at typical.

Logic and simulators
--------------------

Bit order through d_cosim
   The Icarus shim hands the first d_cosim node over as the most significant
   bit, so the wrapper's vectors use ascending ranges.

``$isunknown`` in Icarus 13
   It returned 1 for a fully known concatenation. The testbench checks for
   unknown bits with a reduction XOR compared against ``1'bx``.

ngspice control language
   ``<`` inside ``let`` is read as input redirection. Comparisons use
   ``lt`` and ``gt``.
