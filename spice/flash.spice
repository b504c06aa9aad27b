* time-domain flash: delay chains, six arbiters, residue generator and the decision strobe

.subckt flash TIP TIN RST VBN VBP TH0 TH1 TH2 TH3 TH4 TH5 DECIDED RP RN VDDD VSS

* P chain, a delay_cell at its head
xp0 TIP P0 VBN VBP VDDD VSS delay_cell
xp1 P0 P1 VBN VBP VDDD VSS delay_cell
xp2 P1 P2 VBN VBP VDDD VSS delay_cell
xp3 P2 P3 VBN VBP VDDD VSS delay_cell

* N chain, a half_delay (a delay_cell plus Tu/2) at its head
xn0 TIN N0 VBN VBP VDDD VSS half_delay
xn1 N0 N1 VBN VBP VDDD VSS delay_cell
xn2 N1 N2 VBN VBP VDDD VSS delay_cell
xn3 N2 N3 VBN VBP VDDD VSS delay_cell

* arbiters, P tap against N tap
xc5 P3 N0 RST TH5 TH5B VDDD VSS time_comparator
xc4 P2 N0 RST TH4 TH4B VDDD VSS time_comparator
xc3 P1 N0 RST TH3 TH3B VDDD VSS time_comparator
xc2 P0 N0 RST TH2 TH2B VDDD VSS time_comparator
xc1 P0 N1 RST TH1 TH1B VDDD VSS time_comparator
xc0 P0 N2 RST TH0 TH0B VDDD VSS time_comparator

* dummy arbiter inputs: every tap carries four, so every interval is one Tu. Every tap also
* drives one cell input (the next cell, or the strobe gate on P3 and N3) and one delayed copy
* in the residue generator
xd0 P0 VDDD VSS tap_load
xd1 P1 VDDD VSS tap_load m=3
xd2 P2 VDDD VSS tap_load m=3
xd3 P3 VDDD VSS tap_load m=3
xd5 N1 VDDD VSS tap_load m=3
xd6 N2 VDDD VSS tap_load m=3
xd7 N3 VDDD VSS tap_load m=4

xres P0 P1 P2 P3 N0 N1 N2 N3 TH0 TH1 TH2 TH3 TH4 TH5 VBN VBP RP RN VDDD VSS residue_gen
* Every comparator has an input once P3 or N3 has risen, so DECIDED follows the earlier of
* the two by an arbiter time.
xdecided P3 N3 DECIDED VDDD VSS last_gate
.ends flash
