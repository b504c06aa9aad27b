# FIA replica: its half-cell pair in common centroid, two MOS rows about one channel,
# the reference ladder, reservoir and bias passives in the upper row
source [file dirname [info script]]/draw.tcl

core::begin fia_replica

# per-finger width; an m of the schematic is drawn as fingers
set lower {
    {MV1    pmos 2     0.13 1  RESVB RESV VDDA VDDA}
    {MV2    nmos 1     0.13 1  RESVB RESV VSS VSS}
    {MRT    pmos 5     0.13 4  RRT RESVB VDDA VDDA}
    {MRB    nmos 5     0.13 2  RRB RESV VSS VSS}
    {MNCA   nmos 5     0.13 4  RAMP GN NCA VSS}
    {MPCA   pmos 5     0.13 4  RAMP GP PCA RRT}
    {MNCB   nmos 5     0.13 4  RAMPB GN NCB VSS}
    {MPCB   pmos 5     0.13 4  RAMPB GP PCB RRT}
    {MPRA   pmos 0.5   0.13 1  RAMP PREB VREFP VDDA}
    {MNRA   nmos 0.5   0.13 1  RAMP PRE VREFP VSS}
    {MPRB   pmos 0.5   0.13 1  RAMPB PREB VREFN VDDA}
    {MNRB   nmos 0.5   0.13 1  RAMPB PRE VREFN VSS}
    {MI1    pmos 4     0.13 1  INTB RUN VDDA VDDA}
    {MI2    nmos 2     0.13 1  INTB RUN VSS VSS}
    {MI3    nmos 2     0.13 1  INTD VDDA RUN VSS}
    {MI4    pmos 4     0.13 1  INTD VSS RUN VDDA}
    {MGN1   pmos 4     0.13 4  GN INTB VCN VCN}
    {MGN2   nmos 4     0.13 1  GN INTB VSS VSS}
    {MGP1   pmos 4     0.13 2  GP INTD VDDA VDDA}
    {MGP2   nmos 4     0.13 2  GP INTD VCP VSS}
    {DPA    pmos 5     0.15 2  RRT RRT RRT RRT}
    {MPA1   pmos 5     0.15 4  PCA XH RRT RRT}
    {MPB1   pmos 5     0.15 4  PCB XL RRT RRT}
    {DNA    nmos 5     0.15 2  VSS VSS VSS VSS}
    {MNA1   nmos 5     0.15 2  NCA XH RRB VSS}
    {MNB1   nmos 5     0.15 2  NCB XL RRB VSS}
    {MNB2   nmos 5     0.15 2  NCB XL RRB VSS}
    {MNA2   nmos 5     0.15 2  NCA XH RRB VSS}
    {DNB    nmos 5     0.15 2  VSS VSS VSS VSS}
    {MPB2   pmos 5     0.15 4  PCB XL RRT RRT}
    {MPA2   pmos 5     0.15 4  PCA XH RRT RRT}
    {DPB    pmos 5     0.15 2  RRT RRT RRT RRT}
}

set upper {
    {MCT    nmos 2     1    6  CT VBN CS VSS}
    {MCS    nmos 4     0.13 1  CS START VSS VSS}
    {MC1    nmos 2     0.3  2  X1 RAMP CT VSS}
    {MC2    nmos 2     0.3  2  X2 RAMPB CT VSS}
    {MC3    pmos 1     0.13 1  X2 X2 VDDD VDDD}
    {MC4    pmos 1     0.13 1  X1 X2 VDDD VDDD}
    {MCB    nmos 2     1    1  X2 VBN CS VSS}
    {MCD    nmos 0.5   0.13 1  X1 STARTB VSS VSS}
    {MCK    nmos 0.5   0.13 1  VDDD VREFP X1 VSS}
    {MSP    pmos 1     0.13 1  STARTB START VDDD VDDD}
    {MSN    nmos 0.5   0.13 1  STARTB START VSS VSS}
    {MQP    pmos 1     0.13 1  RSTB RST VDDD VDDD}
    {MQN    nmos 0.5   0.13 1  RSTB RST VSS VSS}
    {ML1P1  pmos 2     0.13 1  ML1_m X1 VDDD VDDD}
    {ML1P2  pmos 2     0.13 1  LIVE HELD ML1_m VDDD}
    {ML1N1  nmos 2     0.13 1  LIVE X1 VSS VSS}
    {ML1N2  nmos 0.5   0.13 1  LIVE HELD VSS VSS}
    {ML2P1  pmos 1     0.13 1  ML2_m LIVE VDDD VDDD}
    {ML2P2  pmos 1     0.13 1  HELD RST ML2_m VDDD}
    {ML2N1  nmos 0.5   0.13 1  HELD LIVE VSS VSS}
    {ML2N2  nmos 0.5   0.13 1  HELD RST VSS VSS}
    {MPCPA  pmos 1     0.13 1  PRE RSTB VDDD VDDD}
    {MPCNA  nmos 1     0.13 1  PRE RSTB VSS VSS}
    {MPIP   pmos 1     0.13 1  PREB PRE VDDD VDDD}
    {MPIN   nmos 0.5   0.13 1  PREB PRE VSS VSS}
    {MO1    pmos 2     0.13 1  RUNB START VDDD VDDD}
    {MO2    pmos 2     0.13 1  RUNB LIVE VDDD VDDD}
    {MO3    pmos 2     0.13 1  RUNB RSTB VDDD VDDD}
    {MO4    nmos 3     0.13 1  RUNB START MO_a VSS}
    {MO5    nmos 3     0.13 1  MO_a LIVE MO_b VSS}
    {MO6    nmos 3     0.13 1  MO_b RSTB VSS VSS}
    {MB2P   pmos 8     0.13 1  RUN RUNB VDDD VDDD}
    {MB2N   nmos 4     0.13 1  RUN RUNB VSS VSS}
    {MD1P   pmos 1     0.3  1  SDB START VDDD VDDD}
    {MD1N   nmos 0.5   0.3  1  SDB START VSS VSS}
    {MF1    pmos 8     0.13 1  MF_a SDB VDDD VDDD}
    {MF2    pmos 8     0.13 1  INTEG RUNB MF_a VDDD}
    {MF3    nmos 3     0.13 1  INTEG RUNB VSS VSS}
    {MF4    nmos 1     0.13 1  INTEG SDB VSS VSS}
}

set order {VSS RRB XH XL RRT NCA NCB PCA PCB RAMP RAMPB GN GP VCM VREFP VREFN VDDA VDDD VCN VCP}
lassign [core::mos_row fia_replica $lower 2.0] - row_top
set base [expr {$row_top + 1.0}]
set nets {}
foreach device [concat $lower $upper] { lappend nets {*}[lrange $device 5 8] }
set count [llength [lsort -unique [concat $order $nets RESV INTEG START RST VBN]]]
set upper_y [expr {$base + $count * 0.7 + 2.0}]
lassign [core::mos_row fia_replica $upper 2.0 0.0 $upper_y down] x -

# reference ladder, each m of the schematic a resistor of its own
set resistors {{RXH1 1 VREFP XH} {RXH2 15 XH VCM} {RXL2 15 VCM XL} {RXL1 1 XL VREFN}
               {RC1 1 VDDA VCN 12} {RC2 1 VCN VCP 11.83} {RC3 1 VCP VSS 14.33}}
foreach resistor $resistors {
    lassign $resistor inst count first second length
    if {$length eq ""} { set length 40 }
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {[core::resistor fia_replica $inst$k 0.5 $length $first $second VSS [expr {$x + 1.0}] [expr {$upper_y + 3.5}]] + 2.0}]
    }
}

foreach cap {
    {CRA 2.6 RAMP VSS} {CXH 19 XH VSS} {CRES1 25.8 RRT RRB} {CRES2 25.8 RRT RRB}
    {CCN 26 VCN VSS} {CCP 26 VCP VSS} {CXL 19 XL VSS} {CRB 2.6 RAMPB VSS}
} {
    lassign $cap inst size first second
    set x [expr {[core::mim fia_replica $inst $size $size $first $second [expr {$x + 1.0}] [expr {$upper_y + 3.5}]] + 3.0}]
}

set tracks [core::route $order $base]
core::ports $tracks {START RST RAMP INTEG RESV VBN VREFP VREFN VCM VDDA VDDD VSS}
core::finish fia_replica
quit -noprompt
