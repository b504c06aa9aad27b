# FIA: one MOS row mirrored about the input pair, passives above the channel
source [file dirname [info script]]/draw.tcl

core::begin fia

# per-finger width, so w x nf is the schematic's w and nf its ng
set left {
    {MV1   pmos 2   0.13 1 RESVB RESV VDDA VDDA}
    {MV2   nmos 1   0.13 1 RESVB RESV VSS VSS}
    {MRT   pmos 5   0.13 4 RT RESVB VDDA VDDA}
    {MRB   nmos 5   0.13 2 RB RESV VSS VSS}
    {MI1   pmos 4   0.13 1 INTB INTEG VDDA VDDA}
    {MI2   nmos 2   0.13 1 INTB INTEG VSS VSS}
    {MI3   nmos 2   0.13 1 INTD VDDA INTEG VSS}
    {MI4   pmos 4   0.13 1 INTD VSS INTEG VDDA}
    {MRSP  nmos 2   0.13 1 OUTP RSTG VCM VSS}
    {MGN1  pmos 4   0.13 4 GN INTB VCN VCN}
    {MGN2  nmos 4   0.13 1 GN INTB VSS VSS}
    {MGP1  pmos 4   0.13 2 GP INTD VDDA VDDA}
    {MGP2  nmos 4   0.13 2 GP INTD VCP VSS}
    {MNCP  nmos 5   0.13 4 OUTP GN NCP VSS}
    {MPCP  pmos 5   0.13 4 OUTP GP PCP RT}
}

# Input pair in common centroid: each input device is split in two halves placed
# mirror-wise, with shorted dummies at both ends of each polarity.
set pair {
    {DP1   pmos 5   0.15 2 RT RT RT RT}
    {MPP1  pmos 5   0.15 4 PCP INP RT RT}
    {MPN1  pmos 5   0.15 4 PCN INN RT RT}
    {DN1   nmos 5   0.15 2 VSS VSS VSS VSS}
    {MNP1  nmos 5   0.15 2 NCP INP RB VSS}
    {MNN1  nmos 5   0.15 2 NCN INN RB VSS}
    {MNN2  nmos 5   0.15 2 NCN INN RB VSS}
    {MNP2  nmos 5   0.15 2 NCP INP RB VSS}
    {DN2   nmos 5   0.15 2 VSS VSS VSS VSS}
    {MPN2  pmos 5   0.15 4 PCN INN RT RT}
    {MPP2  pmos 5   0.15 4 PCP INP RT RT}
    {DP2   pmos 5   0.15 2 RT RT RT RT}
}

set right {
    {MPCN  pmos 5   0.13 4 OUTN GP PCN RT}
    {MNCN  nmos 5   0.13 4 OUTN GN NCN VSS}
    {MRSN  nmos 2   0.13 1 OUTN RSTG VCM VSS}
    {MR1   pmos 2   0.13 1 R_enb RSTOUT VDDA VDDA}
    {MR2   nmos 1   0.13 1 R_enb RSTOUT VSS VSS}
    {MR3   pmos 1   0.13 1 R_top RSTG VDDA R_top}
    {MR4   nmos 2   0.13 1 R_bot R_enb VSS VSS}
    {MR5   nmos 6   0.13 1 R_bot RSTG VCM VSS}
    {MR6   pmos 4   0.13 1 RSTG R_pg R_top R_top}
    {MR7   nmos 2   0.13 1 R_pg RSTOUT R_bot VSS}
    {MR8   pmos 2   0.13 1 R_pg RSTOUT VDDA VDDA}
    {MR9   nmos 5   0.13 1 RSTG VDDA R_mid VSS}
    {MR10  nmos 5   0.13 1 R_mid R_enb VSS VSS}
}

lassign [core::mos_row fia [concat $left $pair $right] 2.0] row_end row_top

# the two input nets sit between the reservoir plates' tracks, away from the outputs, and
# each cascode gate line lies between quiet supplies
set order {VSS RB INP INN RT NCP NCN PCP PCN OUTP OUTN VCN GN VDDA GP VCP VCM
           RESV RESVB INTEG INTB INTD RSTOUT RSTG R_enb R_top R_bot R_pg R_mid}
set base [expr {$row_top + 1.0}]
set upper [expr {$base + [llength $order] * 0.7 + 5.0}]

# passives, the reservoir in two halves
set x 10.0
foreach cap {
    {CLP 4.9 OUTP VSS} {CCN 26 VCN VSS} {CRES1 25.8 RT RB} {CRES2 25.8 RT RB}
    {CR 8 R_top R_bot} {CCP 26 VCP VSS} {CLN 4.9 OUTN VSS}
} {
    lassign $cap inst size first second
    set x [expr {[core::mim fia $inst $size $size $first $second $x $upper] + 3.0}]
    if {$inst eq "CRES2"} {
        foreach resistor {{RC1 12 VDDA VCN} {RC2 11.83 VCN VCP} {RC3 14.33 VCP VSS}} {
            lassign $resistor inst length first second
            set x [expr {[core::resistor fia $inst 0.5 $length $first $second VSS [expr {$x + 1.0}] $upper] + 2.0}]
        }
    }
}

set tracks [core::route $order $base]
core::ports $tracks {INP INN OUTP OUTN INTEG RSTOUT RESV VCM VDDA VSS}
core::finish fia
quit -noprompt
