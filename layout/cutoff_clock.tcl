# Cut-off clock: two MOS rows about one channel, its two MIMs in the upper row
source [file dirname [info script]]/draw.tcl

core::begin cutoff_clock

# per-finger width; an m of the schematic is drawn as fingers
set lower {
    {MPEN1  pmos 0.6   0.13 1  ENB RITC_EN VDDD VDDD}
    {MNEN1  nmos 0.3   0.13 1  ENB RITC_EN VSS VSS}
    {MPEN2  pmos 0.6   0.13 1  EN ENB VDDD VDDD}
    {MNEN2  nmos 0.3   0.13 1  EN ENB VSS VSS}
    {MPON1  pmos 0.6   0.13 1  ONB VDDD VDDD VDDD}
    {MNON1  nmos 0.3   0.13 1  ONB VDDD VSS VSS}
    {MPON2  pmos 0.6   0.13 1  ON ONB VDDD VDDD}
    {MNON2  nmos 0.3   0.13 1  ON ONB VSS VSS}
    {MNPM   nmos 3     0.13 1  PI ON RP VSS}
    {MPPM   pmos 3     0.13 1  PI ONB RP VDDD}
    {MNPX   nmos 3     0.13 1  PI ONB RN VSS}
    {MPPX   pmos 3     0.13 1  PI ON RN VDDD}
    {MNNM   nmos 3     0.13 1  NI EN RN VSS}
    {MPNM   pmos 3     0.13 1  NI ENB RN VDDD}
    {MNNX   nmos 3     0.13 1  NI ENB RP VSS}
    {MPNX   pmos 3     0.13 1  NI EN RP VDDD}
    {MPBP1  pmos 3     0.13 1  PJ PI VDDD VDDD}
    {MNBP1  nmos 1.5   0.13 1  PJ PI VSS VSS}
    {MPBP2  pmos 6     0.13 1  PK PJ VDDD VDDD}
    {MNBP2  nmos 3     0.13 1  PK PJ VSS VSS}
    {MPBN1  pmos 3     0.13 1  NJ NI VDDD VDDD}
    {MNBN1  nmos 1.5   0.13 1  NJ NI VSS VSS}
    {MPBN2  pmos 6     0.13 1  NK NJ VDDD VDDD}
    {MNBN2  nmos 3     0.13 1  NK NJ VSS VSS}
    {MNF1   nmos 2     0.13 1  X1 PK VSS VSS}
    {MNF2   nmos 2     0.13 1  X1 NK VSS VSS}
    {MPF1   pmos 0.3   0.13 1  F1 PK VDDD VDDD}
    {MPF2   pmos 0.3   0.13 1  X1 NK F1 VDDD}
    {MPF3   pmos 0.3   0.13 1  F3 NK VDDD VDDD}
    {MPF4   pmos 0.3   0.13 1  X1 PK F3 VDDD}
    {MNS1   nmos 2     0.13 1  X2 PK S1 VSS}
    {MNS2   nmos 2     0.13 1  S1 NK VSS VSS}
    {MNS3   nmos 2     0.13 1  X2 NK S3 VSS}
    {MNS4   nmos 2     0.13 1  S3 PK VSS VSS}
    {MPS1   pmos 0.3   0.13 1  X2 PK VDDD VDDD}
    {MPS2   pmos 0.3   0.13 1  X2 NK VDDD VDDD}
}

set upper {
    {MPOR   pmos 0.6   0.13 1  OR X1 VDDD VDDD}
    {MNOR   nmos 0.3   0.13 1  OR X1 VSS VSS}
    {MPH1   pmos 0.6   0.4  1  X2A X2 VDDD VDDD}
    {MNH1   nmos 0.3   0.4  1  X2A X2 VSS VSS}
    {MPL    pmos 0.6   0.13 1  X2D X2A VDDD VDDD}
    {MNL    nmos 0.3   0.13 1  X2D X2A VSS VSS}
    {MNY1   nmos 1     0.13 1  GY OR Y1 VSS}
    {MNY2   nmos 1     0.13 1  Y1 X2D VSS VSS}
    {MPY1   pmos 0.5   0.13 1  GY OR VDDD VDDD}
    {MPY2   pmos 0.5   0.13 1  GY X2D VDDD VDDD}
    {MPGD   pmos 1     0.13 1  GD GY VDDD VDDD}
    {MNGD   nmos 0.5   0.13 1  GD GY VSS VSS}
    {MSY    pmos 1     0.13 1  Y GY S VDDD}
    {MSD    pmos 1     0.13 1  VSS GD S VDDD}
    {MRY    nmos 0.3   0.13 1  Y RST VSS VSS}
    {MC     pmos 8     0.3  1  S VCAS PO PO}
    {MCD    pmos 0.5   2    1  VCAS VCAS VDDD VDDD}
    {MCB    nmos 2     4    1  VCAS VBN VSS VSS}
    {MO     pmos 2     1    21 PO NP VDDD VDDD}
    {MO2    pmos 1.96  1    7  P2 NP VDDD VDDD}
    {MS2    pmos 2     0.13 1  PO DT2B P2 VDDD}
    {MDP    pmos 2     1    5  NP NP VDDD VDDD}
    {MDP3   pmos 1.97  1    4  P3 NP VDDD VDDD}
    {MS3    pmos 1     0.13 1  NP DT3 P3 VDDD}
    {MNO    nmos 0.5   2    13 NP ND VSS VSS}
    {MNO0   nmos 0.5   2    1  N0 ND VSS VSS}
    {MS0    nmos 1     0.13 1  NP DT0 N0 VSS}
    {MNDI   nmos 0.5   2    19 ND ND VSS VSS}
    {MNDI1  nmos 0.541 2    3  N1 ND VSS VSS}
    {MS1    nmos 1     0.13 1  ND DT1B N1 VSS}
    {MRF    pmos 4     1    1  ND VBP VDDD VDDD}
    {MPT1   pmos 0.6   0.13 1  DT1B DT1 VDDD VDDD}
    {MNT1   nmos 0.3   0.13 1  DT1B DT1 VSS VSS}
    {MPT2   pmos 0.6   0.13 1  DT2B DT2 VDDD VDDD}
    {MNT2   nmos 0.3   0.13 1  DT2B DT2 VSS VSS}
}

set order {VSS VDDD RP RN PI NI PK NK X1 X2 Y GY S RAMP START}
lassign [core::mos_row cutoff_clock $lower 2.0] - row_top
set base [expr {$row_top + 1.0}]
set nets {}
foreach device [concat $lower $upper] { lappend nets {*}[lrange $device 5 8] }
set count [llength [lsort -unique [concat $order $nets]]]
set upper_y [expr {$base + $count * 0.7 + 2.0}]
lassign [core::mos_row cutoff_clock $upper 2.0 0.0 $upper_y down] x -

foreach cap {{CC 7.3 Y RAMP} {CS 4.5 S VSS}} {
    lassign $cap inst size first second
    set x [expr {[core::mim cutoff_clock $inst $size $size $first $second [expr {$x + 1.0}] [expr {$upper_y + 3.5}]] + 3.0}]
}

set tracks [core::route $order $base]
core::ports $tracks {RP RN START RST RITC_EN DT0 DT1 DT2 DT3 VBN VBP RAMP VDDD VSS}
core::finish cutoff_clock
quit -noprompt
