# Placement and channel routing for the drawn core, sourced by each cell's script
#
# MOS devices sit in one row. Each terminal gets a Metal2 bar across its slot and a
# Metal3 riser up to its net's Metal4 track in the channel above the row. Resistors and
# MIM caps sit in a row above the channel and drop Metal5 risers down to the tracks.

namespace eval core {
    variable pins {}
    variable labels {}
    variable magdir build/layout/mag
    variable row_top 0
}

proc core::um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc core::paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc core::via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Geometry of a generated cell, read back from its .mag in um of the cell
proc core::read_mag {cellname} {
    variable magdir
    set scale 0.01
    set rects {}
    set labels {}
    set layer ""
    set fixed {}
    set file [open $magdir/[file tail $cellname].mag]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale { set scale [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}] }
            << { set layer [lindex $words 1] }
            rect {
                set box {}
                foreach value [lrange $words 1 4] { lappend box [expr {$value * $scale}] }
                dict lappend rects $layer $box
            }
            rlabel { lappend labels [list [lindex $words 1] [expr {[lindex $words 2] * $scale}] \
                                         [expr {[lindex $words 3] * $scale}] [lindex $words end]] }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set fixed {}
                    foreach value [lrange $words 2 5] { lappend fixed [expr {$value * $scale}] }
                }
            }
        }
    }
    close $file
    if {$fixed eq {}} {
        set all {}
        dict for {name boxes} $rects { if {$name ne "checkpaint"} { lappend all {*}$boxes } }
        set fixed [extent $all]
    }
    return [dict create rects $rects labels $labels fixed $fixed]
}

# Generate a device with its fixed box's lower left at (x, y); returns its geometry
# moved into the top cell's coordinates
proc core::generate {top inst gencell x y parameters} {
    variable magdir
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$gencell $inst {*}$parameters
    set cellname [instance list celldef $inst]
    if {![file exists $magdir/[file tail $cellname].mag]} {
        load $cellname
        set here [pwd]
        cd $magdir
        save $cellname
        cd $here
        load $top
    }
    set geometry [read_mag $cellname]
    lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
    set dx [expr {$x - $fx1}]
    set dy [expr {$y - $fy1}]
    set moved {}
    dict for {layer boxes} [dict get $geometry rects] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set bounds [list $x $y [expr {$fx2 + $dx}] [expr {$fy2 + $dy}]]
    return [dict create rects $moved bounds $bounds]
}

proc core::extent {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# A MOS in its slot. Fingers are drawn w wide each; the generator leaves alternate
# strips apart, so drains (even strips) and sources (odd strips) are tied on Metal2 here.
proc core::mos {top inst kind w l nf drain gate source bulk x y {direction up}} {
    variable pins
    # a narrow single finger has contacts too short for a via, so its ring is left open at
    # the sides and the drain and source leave on Metal1 to pads outside it
    set narrow [expr {$nf == 1 && $w < 0.45}]
    set sides [expr {$narrow ? 0 : 1}]

    # short fingers in a row leave no room for two bars across them, so such an nmos has
    # no ring; its sources leave downwards, and a tap strip below them ties the substrate
    # along its whole length (latch-up: no N+ active over 20 um from a tie)
    set short [expr {$nf > 1 && $w < 1.0}]
    if {$short && $kind ne "nmos"} { error "$inst: short multi-finger pmos is not drawn" }
    set ring [expr {$short ? "guard 0 botc 0" : "guard 1 botc 1"}]
    set geometry [generate $top $inst sg13_lv_$kind $x $y \
        [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 topc 1 conn_gates 1 {*}$ring \
              gtc 0 glc $sides grc $sides full_metal 0]]
    set rects [dict get $geometry rects]
    lassign [dict get $geometry bounds] bx1 by1 bx2 by2
    set diffusion [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]

    # slot wide enough for four risers
    set slot_x1 [expr {$bx1 - 0.5}]
    set slot_x2 [expr {max($bx2 + 0.1, $slot_x1 + 3.0)}]
    set columns {}
    foreach k {0 1 2 3} { lappend columns [expr {$slot_x1 + 0.45 + 0.7 * $k}] }

    set strips [lsort -real -index 0 [dict get $rects $diffusion]]
    lassign [lindex $strips 0] - strip_y1 - strip_y2
    set centres {}
    foreach strip $strips { lappend centres [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}] }
    if {$nf == 1} {
        # one strip a side: both bars at mid height, split between the strips
        set drain_y [expr {($strip_y1 + $strip_y2) / 2.0}]
        set source_y $drain_y
        lassign $centres drain_x source_x
        if {$narrow} {
            set strip_half [expr {($strip_y2 - $strip_y1) / 2.0}]
            paint_box metal1 [expr {$bx1 - 0.5}] [expr {$drain_y - $strip_half}] $drain_x [expr {$drain_y + $strip_half}]
            paint_box metal1 $source_x [expr {$source_y - $strip_half}] [expr {$bx2 + 0.5}] [expr {$source_y + $strip_half}]
            set drain_x [expr {$bx1 - 0.3}]
            set source_x [expr {$bx2 + 0.3}]
            paint_box metal1 [expr {$drain_x - 0.2}] [expr {$drain_y - 0.2}] [expr {$drain_x + 0.2}] [expr {$drain_y + 0.2}]
            paint_box metal1 [expr {$source_x - 0.2}] [expr {$source_y - 0.2}] [expr {$source_x + 0.2}] [expr {$source_y + 0.2}]
        }
        via via1 $drain_x $drain_y
        via via1 $source_x $source_y
        lassign $columns drain_column bulk_column source_column gate_column
        set drain_end [expr {max($drain_x + 0.15, $drain_column + 0.2)}]
        set source_end [expr {min($source_x - 0.15, $source_column - 0.2)}]
        paint_box metal2 $slot_x1 [expr {$drain_y - 0.15}] $drain_end [expr {$drain_y + 0.15}]
        paint_box metal2 $source_end [expr {$source_y - 0.15}] $slot_x2 [expr {$source_y + 0.15}]
    } else {
        # drains (even strips) tied along the top, sources (odd strips) along the bottom
        set drain_y [expr {$strip_y2 - 0.2}]
        set source_y [expr {$strip_y1 + 0.2}]
        if {$short} {
            set drain_y [expr {($strip_y1 + $strip_y2) / 2.0}]
            set source_y [expr {$strip_y1 - 0.45}]
        }
        set index 0
        foreach cx $centres {
            if {$short && $index % 2} {
                paint_box metal1 [expr {$cx - 0.13}] [expr {$source_y - 0.15}] [expr {$cx + 0.13}] $strip_y2
            }
            via via1 $cx [expr {$index % 2 ? $source_y : $drain_y}]
            incr index
        }
        paint_box metal2 $slot_x1 [expr {$drain_y - 0.15}] $slot_x2 [expr {$drain_y + 0.15}]
        paint_box metal2 $slot_x1 [expr {$source_y - 0.15}] $slot_x2 [expr {$source_y + 0.15}]
        lassign $columns bulk_column source_column drain_column gate_column
    }

    # gate: the top contact bar is lifted through the open top side of the guard ring
    set contacts [dict get $rects polycont]
    lassign [extent $contacts] - - - top_y
    set upper {}
    foreach contact $contacts { if {[lindex $contact 3] == $top_y} { lappend upper $contact } }
    lassign [extent $upper] gx1 gy1 gx2 gy2
    set gcx [expr {($gx1 + $gx2) / 2.0}]
    set gate_y [expr {$by2 + 0.45}]
    paint_box metal1 [expr {min($gx1, $gcx - 0.2)}] $gy1 [expr {max($gx2, $gcx + 0.2)}] $gy2
    paint_box metal1 [expr {$gcx - 0.2}] $gy1 [expr {$gcx + 0.2}] [expr {$gate_y + 0.2}]
    via via1 $gcx $gate_y
    paint_box metal2 $slot_x1 [expr {$gate_y - 0.15}] $slot_x2 [expr {$gate_y + 0.15}]

    # a lone bottom gate contact is under Metal1's minimum area
    if {$short} {
        # tap strip, its Metal2 bar 0.36 clear of the source bar
        set tap_y [expr {$source_y - 0.66}]
        set tap_x1 [expr {[lindex $columns 0] - 0.2}]
        paint_box psubdiff $bx1 [expr {$tap_y - 0.15}] $bx2 [expr {$tap_y + 0.15}]
        paint_box psubdiffcont [expr {$bx1 + 0.07}] [expr {$tap_y - 0.08}] [expr {$bx2 - 0.07}] [expr {$tap_y + 0.08}]
        paint_box metal1 $tap_x1 [expr {$tap_y - 0.15}] $bx2 [expr {$tap_y + 0.15}]
        via via1 [lindex $columns 0] $tap_y
        paint_box metal2 $slot_x1 [expr {$tap_y - 0.15}] $slot_x2 [expr {$tap_y + 0.15}]
        lappend pins [list $bulk [lindex $columns 0] $tap_y $direction]
        lappend pins [list $source [lindex $columns 1] $source_y $direction]
        lappend pins [list $drain [lindex $columns 2] $drain_y $direction]
        lappend pins [list $gate [lindex $columns 3] $gate_y $direction]
        if {$direction eq "down"} { foreach k {0 1 2 3} y [list $tap_y $source_y $drain_y $gate_y] { stack [lindex $columns $k] $y 0.2 } }
        return [list $slot_x2 [expr {$gate_y + 0.15}]]
    }
    lassign [extent $contacts] - bottom_y - -
    set lower {}
    foreach contact $contacts { if {[lindex $contact 1] == $bottom_y} { lappend lower $contact } }
    lassign [extent $lower] lx1 ly1 lx2 ly2
    set lcx [expr {($lx1 + $lx2) / 2.0}]
    paint_box metal1 [expr {min($lx1, $lcx - 0.3)}] $ly1 [expr {max($lx2, $lcx + 0.3)}] $ly2

    # bulk: from the bottom side of the guard ring
    set ring [lindex [lsort -real -index 1 [dict get $rects $tap]] 0]
    lassign $ring rx1 ry1 rx2 ry2
    set rcx [expr {($rx1 + $rx2) / 2.0}]
    set bulk_y [expr {$by1 - 0.45}]
    paint_box metal1 [expr {$rcx - 0.2}] [expr {$bulk_y - 0.2}] [expr {$rcx + 0.2}] $ry2
    via via1 $rcx $bulk_y
    paint_box metal2 $slot_x1 [expr {$bulk_y - 0.15}] $slot_x2 [expr {$bulk_y + 0.15}]

    foreach net [list $bulk $source $drain $gate] bar [list $bulk_y $source_y $drain_y $gate_y] \
            column [list $bulk_column $source_column $drain_column $gate_column] {
        if {$direction eq "down"} { stack $column $bar 0.2 }
        lappend pins [list $net $column $bar $direction]
    }
    return [list $slot_x2 [expr {$gate_y + 0.15}]]
}

# Via stack from Metal2 up to Metal5
proc core::stack {x y {half 0.25}} {
    foreach layer {metal2 metal3 metal4 metal5} { paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
    foreach layer {via2 via3 via4} { via $layer $x $y }
}

# An rppd, standing, in the upper row; both ends and its guard ring drop Metal5 risers
proc core::resistor {top inst w l first second body x y} {
    variable pins
    set geometry [generate $top $inst rppd $x $y [list w $w l $l bar 0 guard 1]]
    set rects [dict get $geometry rects]
    set contacts [lsort -real -index 1 [dict get $rects polycont]]
    lassign [extent [lrange $contacts 0 0]] - ly1 - ly2
    lassign [extent [lrange $contacts end end]] cx1 uy1 cx2 uy2
    set cx [expr {($cx1 + $cx2) / 2.0}]
    set low [expr {($ly1 + $ly2) / 2.0}]
    set high [expr {($uy1 + $uy2) / 2.0}]
    stack $cx $low
    stack $cx $high
    paint_box metal5 [expr {$cx - 1.2}] [expr {$high - 0.25}] [expr {$cx + 0.25}] [expr {$high + 0.25}]
    lappend pins [list $second $cx $low down]
    lappend pins [list $first [expr {$cx - 1.0}] $high down]

    # the ring ties the body, which would otherwise float in the extracted netlist
    set ring [lindex [lsort -real -index 1 [dict get $rects psubdiffcont]] 0]
    lassign $ring rx1 ry1 rx2 ry2
    set body_y [expr {$ry1 - 0.6}]
    set body_x [expr {$cx + 1.0}]
    paint_box metal1 [expr {$cx - 0.2}] [expr {$body_y - 0.2}] [expr {$cx + 0.2}] $ry2
    paint_box metal1 [expr {$cx - 0.2}] [expr {$body_y - 0.2}] [expr {$body_x + 0.2}] [expr {$body_y + 0.2}]
    via via1 $body_x $body_y
    stack $body_x $body_y
    lappend pins [list $body $body_x $body_y down]
    lassign [dict get $geometry bounds] - - bx2 -
    return [expr {max($bx2, $cx + 1.3)}]
}

# A MIM in the upper row: a Metal5 tab from the bottom plate and a TopMetal1 tab from the
# top plate, each then dropping a Metal5 riser
proc core::mim {top inst w l first second x y} {
    variable pins
    set geometry [generate $top $inst cap_cmim [expr {$x + 0.0}] $y [list w $w l $l]]
    set rects [dict get $geometry rects]
    lassign [extent [dict get $rects metal5]] px1 py1 px2 py2
    lassign [extent [dict get $rects mimcapcontact]] cx1 cy1 cx2 cy2
    set bottom_x [expr {$px1 + 0.5}]
    paint_box metal5 [expr {$bottom_x - 0.2}] [expr {$py1 - 0.5}] [expr {$bottom_x + 0.2}] $py1
    lappend pins [list $second $bottom_x [expr {$py1 - 0.3}] down]
    set top_x [expr {$px2 - 1.4}]
    set via_y [expr {$py1 - 2.6}]
    paint_box metal6 [expr {$top_x - 0.82}] [expr {$via_y - 0.82}] [expr {$top_x + 0.82}] [expr {$cy1 + 1.0}]
    paint_box metal5 [expr {$top_x - 0.5}] [expr {$via_y - 0.5}] [expr {$top_x + 0.5}] [expr {$via_y + 0.5}]
    via via5 $top_x $via_y 0.62
    lappend pins [list $first $top_x $via_y down]
    return $px2
}

# Metal4 tracks, one a net, and the risers onto them
proc core::route {order base} {
    variable pins
    set nets $order
    foreach pin $pins {
        if {[lsearch -exact $nets [lindex $pin 0]] < 0} { lappend nets [lindex $pin 0] }
    }
    set tracks {}
    set y $base
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.7}]
    }
    foreach net $nets {
        set ty [dict get $tracks $net]
        set xs {}
        foreach pin $pins {
            lassign $pin name x bar direction
            if {$name ne $net} continue
            lappend xs $x
            if {$direction eq "up"} {
                via via2 $x $bar
                paint_box metal3 [expr {$x - 0.15}] [expr {$bar - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
                via via3 $x $ty
            } else {
                paint_box metal5 [expr {$x - 0.2}] [expr {$ty - 0.15}] [expr {$x + 0.2}] $bar
                via via4 $x $ty
            }
        }
        # a port that no device uses still gets a stub to carry its label
        if {$xs eq {}} { lappend xs 0.5 1.0 }
        set xs [lsort -real $xs]
        paint_box metal4 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.15}]
    }
    return $tracks
}

# Port labels on the Metal4 tracks, at the middle of each
proc core::ports {tracks names} {
    variable pins
    foreach net $names {
        set ty [dict get $tracks $net]
        set xs {}
        foreach pin $pins { if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] } }
        if {$xs eq {}} { lappend xs 0.5 1.0 }
        set xs [lsort -real $xs]
        set x [lindex $xs [expr {[llength $xs] / 2}]]
        box values [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
        label $net FreeSans 0.2 0 0 0 c metal4
        port make
    }
}

# Places a MOS row from x at height y and returns the row's right end and top
proc core::mos_row {top devices gap {x 0.0} {y 0.0} {direction up}} {
    set row_top $y
    foreach device $devices {
        lassign [mos $top {*}$device $x $y $direction] x device_top
        set row_top [expr {max($row_top, $device_top)}]
        set x [expr {$x + $gap}]
    }
    return [list $x $row_top]
}

proc core::begin {top} {
    variable magdir
    variable pins {}
    file delete -force $magdir
    file mkdir $magdir build/gds
    snap internal
    load $top
}

proc core::finish {top} {
    gds write build/gds/$top.gds
}
