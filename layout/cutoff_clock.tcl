# Cut-off clock: two MOS rows about one channel, its two MIMs in the upper row
source [file dirname [info script]]/draw.tcl

core::begin cutoff_clock

# per-finger width; an m of the schematic is drawn as fingers
# edge detectors at the left end, under the pulse gates that they drive
set lower {
    {MPS2   pmos 0.3   0.13 1  X2 NK VDDD VDDD}
    {MPS1   pmos 0.3   0.13 1  X2 PK VDDD VDDD}
    {MNS4   nmos 4.5   0.13 1  S3 PK VSS VSS}
    {MNS3   nmos 4.5   0.13 1  X2 NK S3 VSS}
    {MNS2   nmos 4.5   0.13 1  S1 NK VSS VSS}
    {MNS1   nmos 4.5   0.13 1  X2 PK S1 VSS}
    {MPF4   pmos 0.3   0.13 1  X1 PK F3 VDDD}
    {MPF3   pmos 0.3   0.13 1  F3 NK VDDD VDDD}
    {MPF2   pmos 0.3   0.13 1  X1 NK F1 VDDD}
    {MPF1   pmos 0.3   0.13 1  F1 PK VDDD VDDD}
    {MNF2   nmos 4.5   0.13 1  X1 NK VSS VSS}
    {MNF1   nmos 4.5   0.13 1  X1 PK VSS VSS}
    {MNBN2  nmos 1     0.13 1  NK NJ VSS VSS}
    {MPBN2  pmos 10    0.13 2  NK NJ VDDD VDDD}
    {MNBN1  nmos 6     0.13 1  NJ NI VSS VSS}
    {MPBN1  pmos 1     0.13 1  NJ NI VDDD VDDD}
    {MNBP2  nmos 1     0.13 1  PK PJ VSS VSS}
    {MPBP2  pmos 10    0.13 2  PK PJ VDDD VDDD}
    {MNBP1  nmos 6     0.13 1  PJ PI VSS VSS}
    {MPBP1  pmos 1     0.13 1  PJ PI VDDD VDDD}
    {MPNX   pmos 3     0.13 1  NI EN RP VDDD}
    {MNNX   nmos 3     0.13 1  NI ENB RP VSS}
    {MPNM   pmos 3     0.13 1  NI ENB RN VDDD}
    {MNNM   nmos 3     0.13 1  NI EN RN VSS}
    {MPPX   pmos 3     0.13 1  PI ON RN VDDD}
    {MNPX   nmos 3     0.13 1  PI ONB RN VSS}
    {MPPM   pmos 3     0.13 1  PI ONB RP VDDD}
    {MNPM   nmos 3     0.13 1  PI ON RP VSS}
    {MNON2  nmos 0.3   0.13 1  ON ONB VSS VSS}
    {MPON2  pmos 0.6   0.13 1  ON ONB VDDD VDDD}
    {MNON1  nmos 0.3   0.13 1  ONB VDDD VSS VSS}
    {MPON1  pmos 0.6   0.13 1  ONB VDDD VDDD VDDD}
    {MNEN2  nmos 0.3   0.13 1  EN ENB VSS VSS}
    {MPEN2  pmos 0.6   0.13 1  EN ENB VDDD VDDD}
    {MNEN1  nmos 0.3   0.13 1  ENB RITC_EN VSS VSS}
    {MPEN1  pmos 0.6   0.13 1  ENB RITC_EN VDDD VDDD}
}

# pulse gates and the steering pair lead to the MIMs, so X1, X2, GY, S and Y stay
# short; the mirror bank follows the MIMs
set upper {
    {MPOR   pmos 6     0.13 1  OR X1 VDDD VDDD}
    {MNOR   nmos 0.3   0.13 1  OR X1 VSS VSS}
    {MPH1   pmos 1.2   0.13 1  X2A X2 VDDD VDDD}
    {MNH1   nmos 0.6   0.13 1  X2A X2 VSS VSS}
    {MPL    pmos 2.4   0.13 1  X2D X2A VDDD VDDD}
    {MNL    nmos 1.2   0.13 1  X2D X2A VSS VSS}
    {MNY1   nmos 8     0.13 1  GY OR Y1 VSS}
    {MNY2   nmos 8     0.13 1  Y1 X2D VSS VSS}
    {MPY1   pmos 1     0.13 1  GY OR VDDD VDDD}
    {MPY2   pmos 6     0.13 1  GY X2D VDDD VDDD}
    {MNGD   nmos 2     0.13 1  GD GY VSS VSS}
    {MPGD   pmos 1.5   0.13 1  GD GY VDDD VDDD}
    {MCB    nmos 2     4    1  VCAS VBN VSS VSS}
    {MCD    pmos 0.7   2    1  VCAS VCAS VDDD VDDD}
    {MC     pmos 10    0.3  2  S VCAS PO PO}
    {MSD    pmos 5     0.13 1  VSS GD S VDDD}
    {MSY    pmos 5     0.13 1  Y GY S VDDD}
    {MRY    nmos 0.3   0.13 1  Y RST VSS VSS}
}

set mirror {
    {MS2    pmos 5     0.13 1  PO DT2B P2 VDDD}
    {MO2    pmos 2.065 1    17 P2 NP VDDD VDDD}
    {MO     pmos 2     1    52 PO NP VDDD VDDD}
    {MDP    pmos 2     1    5  NP NP VDDD VDDD}
    {MDP3   pmos 2.03  1    4  P3 NP VDDD VDDD}
    {MS3    pmos 1     0.13 1  NP DT3 P3 VDDD}
    {MNO    nmos 0.5   2    13 NP ND VSS VSS}
    {MNO0   nmos 0.515 2    1  N0 ND VSS VSS}
    {MS0    nmos 1     0.13 1  NP DT0 N0 VSS}
    {MNDI   nmos 0.5   2    19 ND ND VSS VSS}
    {MNDI1  nmos 0.556 2    3  N1 ND VSS VSS}
    {MS1    nmos 1     0.13 1  ND DT1B N1 VSS}
    {MRF    pmos 4     1    1  ND VBP VDDD VDDD}
    {MPT1   pmos 0.6   0.13 1  DT1B DT1 VDDD VDDD}
    {MNT1   nmos 0.3   0.13 1  DT1B DT1 VSS VSS}
    {MPT2   pmos 0.6   0.13 1  DT2B DT2 VDDD VDDD}
    {MNT2   nmos 0.3   0.13 1  DT2B DT2 VSS VSS}
}

set order {PI RP RN NI VSS PK X1 NK VDDD X2 GY RAMP S Y START}
lassign [core::mos_row cutoff_clock $lower 2.0] - row_top
set base [expr {$row_top + 1.0}]
set nets {}
foreach device [concat $lower $upper $mirror] { lappend nets {*}[lrange $device 5 8] }
set count [llength [lsort -unique [concat $order $nets]]]
set upper_y [expr {$base + $count * 0.7 + 2.0}]
lassign [core::mos_row cutoff_clock $upper 2.0 0.0 $upper_y down] x -

foreach cap {{CC 12 Y RAMP} {CS 6.3 S VSS}} {
    lassign $cap inst size first second
    set x [expr {[core::mim cutoff_clock $inst $size $size $first $second [expr {$x + 1.0}] [expr {$upper_y + 3.5}]] + 3.0}]
}
core::mos_row cutoff_clock $mirror 2.0 $x $upper_y down

set tracks [core::route $order $base]
core::ports $tracks {RP RN START RST RITC_EN DT0 DT1 DT2 DT3 VBN VBP RAMP VDDD VSS}
core::finish cutoff_clock
quit -noprompt
