# Run from the project's root, after layout/vernier_array.tcl has saved the array in build/layout.
drc off
source layout/draw.tcl
cd build/layout

# EDGE CAPTURE
# The cell's own names live in namespace capture, so that they leave the array script's alone. From the
# bottom: the vss rail, the arm switch M8 lying along the whole cell, the NMOS row standing on its drain,
# the channel, the PMOS row in the vddl well and the vddl rail. The clear inverter stands at the left
# edge and the latch and driver at the right, next to out.
namespace eval capture {
    variable width 18.0
    variable height 15.6
    variable nmos_top 7.85     ;# top of every NMOS diffusion
    variable pmos_bottom 9.6   ;# foot of every PMOS diffusion
    variable well_bottom [expr {$pmos_bottom - 0.37}]
    variable vss_rail 0.18
    variable vddl_rail 15.15
    variable in_track 8.14
    variable clear_track 8.75
    variable out_track 8.4     ;# the array's line tracks stand 8.4 um from the shared axis
    variable arm_bottom 0.75   ;# M8's diffusion

    variable clear_column 1.5
    variable first_column 8.8
    variable pitch 1.3
    variable devices 0

    proc column {index} {
        variable clear_column
        variable first_column
        variable pitch
        if {$index == 0} {return $clear_column}
        expr {$first_column + ($index - 1) * $pitch}
    }

    # One kit device with its gate vertical, centred on x, its diffusion starting at y.
    proc device {type x y w l topc botc} {
        set extra [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
        set below [expr {$botc ? 0.37 : ($type eq "sg13_lv_pmos" ? 0.31 : 0.18)}]
        set left [format %.3fum [expr {$x - $l / 2.0 - 0.34 - $extra}]]
        set bottom [format %.3fum [expr {$y - $below}]]
        box $left $bottom $left $bottom
        set name capture[incr ::capture::devices]
        magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 topc $topc botc $botc \
            viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
        select cell $name
        flatten -doinplace
        select clear
    }

    # Strip of a device's source or drain: side -1 is the left one, +1 the right one.
    proc strip {x l side} { expr {$x + $side * ($l / 2.0 + 0.19)} }

    proc vertical {layer x y1 y2 {half 0.13}} {
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    proc horizontal {layer y x1 x2 {half 0.1}} {
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # Via stack from metal 1 up to top, with pads of 0.3 x 0.5 um on the metals it passes.
    proc stack {x y top} {
        set cuts {via1 m1 m2 via2 m2 m3 via3 m3 m4 via4 m4 m5}
        foreach {cut lower upper} $cuts {
            via $cut $lower $upper $x $y
            rect $upper [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            if {$upper eq $top} break
        }
    }
}

cellname create edge_capture
load edge_capture

namespace eval capture {
    set c0 [column 0]
    set c1 [column 1]
    set c2 [column 2]
    set c3 [column 3]
    set c4 [column 4]
    set c5 [column 5]
    set c6 [column 6]
    set c7 [column 7]
    set nt $nmos_top
    set pb $pmos_bottom

    # RAILS AND WELL
    rect m1 0 0 $width 0.45
    rect psd 0.3 0 [expr {$width - 0.3}] 0.36
    rect psc 0.4 [expr {$vss_rail - 0.08}] [expr {$width - 0.4}] [expr {$vss_rail + 0.08}]
    rect nwell 0.5 $well_bottom [expr {$width - 0.5}] $height
    rect m1 0 [expr {$vddl_rail - 0.25}] $width [expr {$vddl_rail + 0.25}]
    rect nsd 0.8 [expr {$vddl_rail - 0.18}] [expr {$width - 0.8}] [expr {$vddl_rail + 0.18}]
    rect nsc 0.9 [expr {$vddl_rail - 0.08}] [expr {$width - 0.9}] [expr {$vddl_rail + 0.08}]

    # ARM SWITCH
    # M8 (16u) is one finger, too tall to stand in a row, so it lies under the NMOS row with its gate
    # contact at the left end. Its upper strip is the arm node, and the input devices stand on it.
    set xcb [strip $c0 0.13 -1]
    set left [expr {$xcb - 0.15}]
    box [format %.3fum $left] [format %.3fum $arm_bottom] [format %.3fum $left] [format %.3fum $arm_bottom]
    set name capture[incr devices]
    magic::gencell sg13g2::sg13_lv_nmos $name w 16 l 0.13 nf 1 m 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
    select cell $name
    clockwise 270
    flatten -doinplace
    select clear
    set arm_left [expr {$left + 0.44}]
    set arm_right [expr {$left + 16.3}]
    set arm_top [expr {$arm_bottom + 0.79}]
    set arm_gate [expr {$arm_bottom + 0.405}]
    rect m1 $arm_left 0.45 $arm_right [expr {$arm_bottom + 0.15}]

    # NMOS ROW
    # Every NMOS hangs from the channel, and the input devices' sources run down to the arm strip.
    # Neighbours face each other with strips of one net (drains of M4 and M5, sources of M5 and M6).
    # side: where the drain strip is, -1 left and +1 right
    # device  column  w  l  gate-contact  side  source
    set nmos [list M15 $c0 0.5 0.13 0 -1 vss   M4 $c1 6 0.25 1 1 arm   M5 $c2 6 0.25 1 -1 arm \
        M6 $c3 6 0.25 1 1 arm   M7 $c4 0.5 0.13 1 -1 arm   M13 $c5 0.3 0.13 0 -1 vss]
    foreach {device x w l topc side source} $nmos {
        device sg13_lv_nmos $x [expr {$nt - $w}] $w $l $topc 0
        if {$source eq "arm"} {
            vertical m1 [strip $x $l [expr {-$side}]] [expr {$arm_top - 0.1}] [expr {$nt - 0.4}]
        }
    }

    # PMOS ROW
    # The four drivers alternate too, so that out faces out and vddl faces vddl between them and at
    # both ends of the group.
    # device  column  w  l  gate-contact  side  source
    set pmos [list M14 $c0 1 0.13 0 -1 vddl   M3 $c1 1 0.13 1 1 vddl   M1 $c2 0.5 0.13 1 -1 pull \
        M2 $c3 0.5 0.13 1 -1 vddl   M9 $c4 5 0.3 1 1 vddl   M10 $c5 5 0.3 1 -1 vddl \
        M11 $c6 5 0.3 1 1 vddl   M12 $c7 5 0.3 1 -1 vddl]
    foreach {device x w l botc side source} $pmos {
        device sg13_lv_pmos $x $pb $w $l 0 $botc
        if {$source eq "vddl"} {
            vertical m1 [strip $x $l [expr {-$side}]] [expr {$pb + 0.1}] $vddl_rail
        }
    }

    # CLEAR INVERTER
    # One poly line runs from M15 up through M14, so the drains meet in metal 1 on the left. clear
    # reaches the gate through a poly branch that passes under clearb.
    rect poly [expr {$c0 - 0.065}] $nt [expr {$c0 + 0.065}] $pb
    rect poly 0.55 [expr {$clear_track - 0.15}] [expr {$c0 + 0.065}] [expr {$clear_track + 0.15}]
    rect pc 0.6 [expr {$clear_track - 0.1}] 0.8 [expr {$clear_track + 0.1}]
    rect m1 0.55 [expr {$clear_track - 0.25}] 0.85 [expr {$clear_track + 0.25}]
    stack 0.7 $clear_track m3
    horizontal m3 $clear_track 0 0.85
    vertical m1 $xcb [expr {$nt - 0.4}] [expr {$pb + 0.4}]
    vertical m1 $xcb [expr {$arm_gate - 0.13}] [expr {$nt - 0.4}] 0.08

    # clearb to M3's gate, under the PMOS row
    rect m1 [expr {$xcb - 0.13}] [expr {$pb - 0.47}] [expr {$c1 + 0.13}] [expr {$pb - 0.14}]

    # Sources to vss in metal 2, over M8
    # The rail vias stand 0.3 um above the edge, clear of the mirrored copy's vias across it.
    foreach x [list [strip $c0 0.13 1] [strip $c5 0.13 1]] y [list [expr {$nt - 0.3}] [expr {$nt - 0.95}]] {
        via via1 m1 m2 $x $y
        via via1 m1 m2 $x 0.3
        vertical m2 $x 0.3 $y 0.1
    }

    # INPUT
    # The three input gates meet in one metal 1 bar, which climbs to M1's gate in column 2.
    rect m1 [expr {$c1 - 0.75}] [expr {$nt + 0.14}] [expr {$c3 + 0.13}] [expr {$nt + 0.44}]
    vertical m1 $c2 [expr {$nt + 0.14}] [expr {$pb - 0.14}]
    stack [expr {$c1 - 0.6}] $in_track m3
    horizontal m3 $in_track 0 [expr {$c1 - 0.45}]

    # PULL NODE
    set m1_pull [strip $c2 0.13 1]
    set m2_pull [strip $c3 0.13 -1]
    vertical m1 $m1_pull [expr {$pb + 0.1}] [expr {$pb + 0.96}]
    vertical m1 $m2_pull [expr {$pb + 0.1}] [expr {$pb + 0.96}]
    rect m1 [expr {$m1_pull - 0.13}] [expr {$pb + 0.7}] [expr {$m2_pull + 0.13}] [expr {$pb + 0.96}]

    # SETB
    # Drains of M4 to M7 meet along the NMOS row's top in metal 2, and rise to M3 and M1 in columns 1
    # and 2 and to M9's gate in column 4. M9 to M12 share their gate through a poly bar, and M13's gate
    # runs up to the bar in poly, away from out's metal.
    set ndrain [expr {$nt - 0.3}]
    set pdrain [expr {$pb + 0.3}]
    set pgate [expr {$pb - 0.32}]
    set m7_drain [strip $c4 0.13 -1]
    foreach x [list [strip $c1 0.25 1] [strip $c2 0.25 -1] [strip $c3 0.25 1] $m7_drain] {
        via via1 m1 m2 $x $ndrain
    }
    horizontal m2 $ndrain [strip $c1 0.25 1] $m7_drain 0.15
    foreach index {1 2} side {1 -1} {
        set x [strip [column $index] 0.13 $side]
        set y [strip [column $index] 0.25 $side]
        via via1 m1 m2 $x $pdrain
        rect m2 [expr {min($x, $y) - 0.1}] $ndrain [expr {max($x, $y) + 0.1}] $pdrain
    }
    set m9_gate [expr {$c4 - 0.36}]
    rect m1 [expr {$c4 + 0.13}] [expr {$pb - 0.47}] [expr {$c4 - 0.51}] [expr {$pb - 0.14}]
    via via1 m1 m2 $m9_gate $pgate
    rect m2 [expr {$m9_gate - 0.1}] $ndrain [expr {$m7_drain + 0.1}] $pgate
    rect poly [expr {$c4 - 0.15}] [expr {$pb - 0.37}] [expr {$c7 + 0.15}] [expr {$pb - 0.12}]
    rect poly [expr {$c5 - 0.065}] $nt [expr {$c5 + 0.065}] [expr {$pb - 0.3}]
    # M10 to M12 take setb through the poly bar alone, and their gate contacts get pads of legal area.
    foreach index {5 6 7} {
        rect m1 [expr {[column $index] - 0.15}] [expr {$pb - 0.47}] [expr {[column $index] + 0.15}] [expr {$pb - 0.14}]
    }

    # OUT
    # Drains of M9 to M12 meet in metal 2 at the row's foot. M13's drain and M7's and M2's gates reach
    # it, M2's gate through a metal 3 hop over setb, and the port leaves column 7 in metal 5.
    set drains [list [strip $c4 0.3 1] [strip $c5 0.3 -1] [strip $c6 0.3 1] [strip $c7 0.3 -1]]
    foreach x $drains {
        via via1 m1 m2 $x $pdrain
    }
    horizontal m2 $pdrain [lindex $drains 0] [lindex $drains end] 0.15
    set m7_gate [expr {$c4 + 0.36}]
    rect m1 [expr {$c4 - 0.13}] [expr {$nt + 0.14}] [expr {$c4 + 0.51}] [expr {$nt + 0.47}]
    via via1 m1 m2 $m7_gate [expr {$nt + 0.32}]
    vertical m2 $m7_gate [expr {$nt + 0.32}] $pdrain 0.1
    set m2_gate [expr {$c3 + 0.36}]
    rect m1 [expr {$c3 - 0.13}] [expr {$pb - 0.47}] [expr {$c3 + 0.51}] [expr {$pb - 0.14}]
    via via1 m1 m2 $m2_gate $pgate
    rect m2 [expr {$m2_gate - 0.15}] [expr {$pgate - 0.35}] [expr {$m2_gate + 0.15}] [expr {$pgate + 0.15}]
    via via2 m2 m3 $m2_gate $pgate
    via via2 m2 m3 $m7_gate $pgate
    horizontal m3 $pgate $m2_gate $m7_gate
    # M13 is 0.3u tall, so its vias sit on its strips below the diffusion.
    set m13_drain [strip $c5 0.13 -1]
    set m13_source [strip $c5 0.13 1]
    vertical m1 $m13_drain [expr {$nt - 0.6}] [expr {$nt - 0.2}]
    vertical m1 $m13_source [expr {$nt - 1.1}] [expr {$nt - 0.2}]
    via via1 m1 m2 $m13_drain [expr {$nt - 0.6}]
    rect m2 [expr {$m13_drain - 0.1}] [expr {$nt - 0.6}] [expr {$m13_drain + 0.1}] $pdrain
    set exit [lindex $drains end]
    vertical m2 $exit $out_track $pdrain 0.1
    via via2 m2 m3 $exit $out_track
    via via3 m3 m4 $exit $out_track
    via via4 m4 m5 $exit $out_track
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$exit - 0.15}] [expr {$out_track - 0.25}] [expr {$exit + 0.15}] [expr {$out_track + 0.25}]
    }
    horizontal m5 $out_track [expr {$exit - 0.15}] $width 0.15

    # PORTS
    pin in m3 0.1 $in_track 1
    pin clear m3 0.1 $clear_track 2
    pin out m5 [expr {$width - 0.1}] $out_track 3
    pin vddl m1 [expr {$width / 2}] $vddl_rail 4
    pin vss m1 [expr {$width / 2}] $vss_rail 5
}
save edge_capture

# LEVEL SHIFTER
# From the bottom: the vss rail, the NMOS, a wiring channel, and the vdd well with the PMOS under the vdd
# rail. The well starts 2 um up so that the array's vddl well can stay 1.8 um below it, and the NMOS lie
# on their side to fit under it. a and ab arrive in metal 4 straight over their gate contacts.
proc shifter_device {name type w l turn x y {topc 1} {botc 0}} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
    select cell $name
    if {$turn} {
        rotate $turn
        select cell $name
    }
    move to [format %.3fum $x] [format %.3fum $y]
    flatten -doinplace
    select clear
}

proc shifter_cut {cut x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc level_shifter_cell {} {
    set width 17.9
    set height 3.43
    set well 2.0
    set vdd_rail 3.03       ;# clear of the output PMOS's gate contact below it
    set nrow 0.56           ;# bottom of the NMOS diffusions
    set ngate [expr {$nrow + 0.405}]
    set ab_x 10.085
    set a_x 12.115
    set y_x 15.07

    cellname create level_shifter
    load level_shifter

    # Rails and wells
    rect nwell 0 $well $width $height
    rect m1 0 0 $width 0.36
    rect psd 0.3 0.03 [expr {$width - 0.3}] 0.33
    rect psc 0.4 0.1 [expr {$width - 0.4}] 0.26
    rect m1 0 $vdd_rail $width $height
    # Well ties stay 0.4 um clear of the PMOS, whose implant must reach 0.3 um around their gates.
    foreach {x1 x2} {0.3 7.9 10.1 11.9 16.25 17.6} {
        rect nsd $x1 2.89 $x2 3.19
        rect nsc [expr {$x1 + 0.1}] 2.96 [expr {$x2 - 0.1}] 3.12
        rect m1 $x1 2.89 $x2 $vdd_rail
    }

    # Devices
    # M1 and M2 lie on their side with their gate contacts under the input stubs, M2 turned to face M1.
    # M5 and M6 form the output inverter with their gate contacts in one column.
    shifter_device shifter_m2 sg13_lv_nmos 1.5 0.13 90 [expr {$ab_x - 1.9}] $nrow
    shifter_device shifter_m1 sg13_lv_nmos 1.5 0.13 270 [expr {$a_x - 0.15}] $nrow
    shifter_device shifter_m6 sg13_lv_nmos 0.5 0.13 270 14.45 $nrow
    shifter_device shifter_m5 sg13_lv_pmos 1.0 0.13 270 14.45 $well
    shifter_device shifter_m4 sg13_lv_pmos 0.3 0.5 0 8.1 1.94 0 1
    shifter_device shifter_m3 sg13_lv_pmos 0.3 0.5 0 12.1 1.94 0 1

    # Sources
    foreach {x1 x2} {8.435 9.795 12.405 13.765 14.89 15.25} {
        rect m1 $x1 0.36 $x2 0.84
    }
    foreach x {9.44 12.56} {
        rect m1 [expr {$x - 0.13}] 2.38 [expr {$x + 0.13}] $vdd_rail
    }

    # Input stacks
    foreach x [list $ab_x $a_x] {
        rect m1 [expr {$x - 0.11}] 0.74 [expr {$x + 0.11}] 1.19
        shifter_cut via1 $x $ngate
        foreach layer {m2 m3} {
            rect $layer [expr {$x - 0.15}] [expr {$ngate - 0.25}] [expr {$x + 0.15}] [expr {$ngate + 0.25}]
        }
        shifter_cut via2 $x $ngate
        shifter_cut via3 $x $ngate
        rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$ngate + 0.15}]
    }

    # node_a
    # M1's drain, M3's drain, M4's gate and the output inverter's gates. A metal 1 track below the
    # PMOS gate contacts reaches M4's gate.
    rect m1 13.41 1.09 13.67 2.54
    rect m1 8.77 1.53 13.67 1.69
    rect m1 8.77 1.53 9.23 2.17
    rect m1 13.765 1.09 14.68 1.35
    rect m1 14.52 0.835 14.68 2.845

    # node_ab
    # M2's drain, M4's drain and M3's gate, which takes it over node_a in metal 2.
    rect m1 8.33 1.09 8.59 2.54
    rect m1 12.77 1.88 13.23 2.17
    via via1 m1 m2 13.0 2.025
    shifter_cut via1 8.46 2.025
    rect m2 8.31 1.875 13.15 2.175

    # Output
    # The drain strap keeps 0.24 um from the gate column beside it, which it runs along for over 1 um.
    rect m1 14.92 1.09 15.25 2.59
    shifter_cut via1 $y_x 1.84
    foreach layer {m2 m3} {
        rect $layer [expr {$y_x - 0.15}] 1.59 [expr {$y_x + 0.15}] 2.09
    }
    shifter_cut via2 $y_x 1.84
    shifter_cut via3 $y_x 1.84
    rect m4 [expr {$y_x - 0.1}] 1.69 [expr {$y_x + 0.1}] $height

    # Ports
    pin a m4 $a_x 0.1 1
    pin ab m4 $ab_x 0.1 2
    pin y m4 $y_x [expr {$height - 0.1}] 3
    pin vdd m1 [expr {$width / 2}] [expr {$height - 0.2}] 4
    pin vss m1 [expr {$width / 2}] 0.18 5
    save level_shifter
}
level_shifter_cell

# CORE
# The array keeps its origin. Its line tracks enter at its left edge, fast over slow, and the two edge
# captures sit left of them as mirror images about the axis halfway between the tracks, their vss
# rails shared on the axis. The level shifters sit in a row over the array, one over each cell.
cellname create vernier_core
load vernier_core

set fast_track 24.06          ;# the array's fast line track, taken by the start line
set slow_track 7.2            ;# the slow line track and the array's vss rail
set array_vddl 45.67          ;# the array's top vddl rail
set array_nwell 0.45          ;# the array's well tie rail
set array_width 345.3
set array_height 46.07
set first_cell 41.0           ;# cell 1's origin, after xlead1, the crossing, xlead2 and the skew load
set cell_pitch 17.9
set arbiter_y 24.75           ;# top of the q and qb drain lines, 0.6 um above the fast line's track
set q_x 12.115
set qb_x 10.085
set axis [expr {($fast_track + $slow_track) / 2}]
set capture_x [expr {-3.0 - $capture::width}]    ;# 3 um keeps the captures' wells 1.8 um from the array's
set shifter_y 46.5                                ;# the shifters' well stands 2.4 um above the array's
set shifter_height 3.43
set shifter_output 15.07
if {abs($axis + $capture::out_track - $fast_track) > 0.05} {error "capture out misses the line tracks"}

proc place {cell name x y {orientation 0}} {
    select cell [getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    identify $name
    select clear
}

place vernier_array xarray 0 0

# EDGE CAPTURES
# Each capture's out runs straight along its line's track in metal 5 to the array's edge, so the two
# wires are equal.
place edge_capture xstart $capture_x $axis
place edge_capture xstop $capture_x $axis v
set out_x [expr {$capture_x + $capture::width - 0.1}]
foreach side {1 -1} {
    set y [expr {$axis + $side * $capture::out_track}]
    rect m5 $out_x [expr {$y - 0.15}] 0.2 [expr {$y + 0.15}]
}

# clear joins the two captures in metal 4 beyond their left edge.
set clear_x [expr {$capture_x - 0.6}]
foreach side {1 -1} {
    set y [expr {$axis + $side * $capture::clear_track}]
    rect m3 [expr {$clear_x - 0.15}] [expr {$y - 0.1}] [expr {$capture_x + 0.3}] [expr {$y + 0.1}]
    via via3 m3 m4 $clear_x $y
}
rect m4 [expr {$clear_x - 0.1}] [expr {$axis - $capture::clear_track}] [expr {$clear_x + 0.1}] \
    [expr {$axis + $capture::clear_track}]

# vss: the shared capture rail reaches the array's vss rail through a metal 2 strap in the gap.
set vss_x -1.5
rect m1 [expr {$capture_x + $capture::width - 0.3}] [expr {$axis - 0.45}] [expr {$vss_x + 0.15}] [expr {$axis + 0.45}]
rect m1 [expr {$vss_x - 0.15}] [expr {$slow_track - 0.2}] 0.3 [expr {$slow_track + 0.2}]
via via1 m1 m2 $vss_x $axis
via via1 m1 m2 $vss_x $slow_track
rect m2 [expr {$vss_x - 0.1}] $slow_track [expr {$vss_x + 0.1}] $axis

# vddl: both capture rails and the array's top rail meet in a metal 2 strap beyond the captures.
set vddl_x [expr {$capture_x - 1.2}]
set rails [list [expr {$axis + $capture::vddl_rail}] [expr {$axis - $capture::vddl_rail}]]
foreach y $rails {
    rect m1 [expr {$vddl_x - 0.15}] [expr {$y - 0.25}] [expr {$capture_x + 0.3}] [expr {$y + 0.25}]
    via via1 m1 m2 $vddl_x $y
}
rect m1 [expr {$vddl_x - 0.15}] [expr {$array_vddl - 0.2}] 0.3 [expr {$array_vddl + 0.2}]
via via1 m1 m2 $vddl_x $array_vddl
rect m2 [expr {$vddl_x - 0.1}] [lindex $rails 1] [expr {$vddl_x + 0.1}] $array_vddl

# LEVEL SHIFTERS
# q and qb climb in metal 4 over the vddl PMOS, where the array cell has no metal 4, straight onto the
# shifters' input stubs. They leave their drain lines above the fast line's track, because vias under
# it added 0.1 fF to every fast line node and moved the tt trim code from 7 to 6.
for {set k 1} {$k <= 16} {incr k} {
    set x [expr {$first_cell + ($k - 1) * $cell_pitch}]
    place level_shifter xshift$k $x $shifter_y
    foreach offset [list $q_x $qb_x] {
        set xq [expr {$x + $offset}]
        via via2 m2 m3 $xq $arbiter_y
        via via3 m3 m4 $xq $arbiter_y
        rect m3 [expr {$xq - 0.15}] [expr {$arbiter_y - 0.25}] [expr {$xq + 0.15}] [expr {$arbiter_y + 0.25}]
        rect m4 [expr {$xq - 0.1}] $arbiter_y [expr {$xq + 0.1}] [expr {$shifter_y + 0.3}]
    }
}

# vss of the shifter row reaches the array's vss rail past the array's right end.
set row_end [expr {$first_cell + 16 * $cell_pitch}]
set strap_x [expr {$array_width + 0.6}]
rect m1 [expr {$array_width - 0.3}] [expr {$slow_track - 0.2}] [expr {$strap_x + 0.25}] [expr {$slow_track + 0.2}]
rect m1 [expr {$row_end - 0.3}] $shifter_y [expr {$strap_x + 0.25}] [expr {$shifter_y + 0.36}]
foreach y [list $slow_track [expr {$shifter_y + 0.18}]] {
    via via1 m1 m2 $strap_x $y
    via via2 m2 m3 $strap_x $y
    via via3 m3 m4 $strap_x $y
    foreach layer {m2 m3} {
        rect $layer [expr {$strap_x - 0.15}] [expr {$y - 0.25}] [expr {$strap_x + 0.15}] [expr {$y + 0.25}]
    }
}
rect m4 [expr {$strap_x - 0.1}] $slow_track [expr {$strap_x + 0.1}] [expr {$shifter_y + 0.18}]

# PORTS
# start stop clear q1..q16 therm0..therm15 vddl nwell vdd vss
pin start m3 [expr {$capture_x + 0.1}] [expr {$axis + $capture::in_track}] 1
pin stop m3 [expr {$capture_x + 0.1}] [expr {$axis - $capture::in_track}] 2
pin clear m4 $clear_x $axis 3
set shifter_top [expr {$shifter_y + $shifter_height}]
for {set k 1} {$k <= 16} {incr k} {
    set x [expr {$first_cell + ($k - 1) * $cell_pitch}]
    pin q$k m4 [expr {$x + $q_x}] [expr {$arbiter_y + 2.0}] [expr {3 + $k}]
    pin therm[expr {$k - 1}] m4 [expr {$x + $shifter_output}] [expr {$shifter_top - 0.1}] [expr {19 + $k}]
}
pin vddl m1 [expr {$array_width / 2}] $array_vddl 36
pin nwell m1 [expr {$array_width / 2}] $array_nwell 37
pin vdd m1 [expr {$first_cell + 8 * $cell_pitch}] [expr {$shifter_top - 0.2}] 38
pin vss m1 [expr {$array_width / 2}] $slow_track 39
select clear
save vernier_core
gds write vernier_core.gds
puts "vernier_core: [format %.2f [expr {$strap_x + 0.25 - $vddl_x + 0.15}]] x [format %.2f $shifter_top] um"
quit -noprompt
