# Run from the project's root. Magic saves cells under their own names in its working folder, so
# the script moves into build/layout before it creates any.
drc off
source layout/draw.tcl
file mkdir build/layout
cd build/layout

# PULL-UPS
# The line stages' pull-ups set the step and are re-centred after each extraction. The nwell strip
# leaves room for slow pull-ups up to 4.8u, and the vddl PMOS row for two stacked fast ones up to 10u.
set slow_pullup 4.25    ;# XM11, XM30, XM32
set fast_pullup 9.0     ;# XM3, XM29, XM31
if {$slow_pullup > 4.8 || $fast_pullup > 10.0} {error "pull-ups wider than their rows"}

# ARBITER
# Its rows leave room for NMOS up to 8u and PMOS up to 5u.
set arbiter_input_nmos 8.0    ;# XM19, XM23
set arbiter_input_pmos 0.5    ;# XM17, XM21
set arbiter_nmos 6.0          ;# XM20, XM24
set arbiter_pmos 3.0          ;# XM18, XM22
if {max($arbiter_input_nmos, $arbiter_nmos) > 8.0 || max($arbiter_input_pmos, $arbiter_pmos) > 5.0} {
    error "arbiter wider than its rows"
}

# ROWS
# From the bottom: the nwell strip with the slow stage's PMOS facing up, the lower channel with the vss
# rail, the NMOS row, the upper channel and the vddl PMOS row facing down. The slow line runs in the
# lower channel and the fast line in the upper one, so the NMOS row keeps them about 17 um apart. Each
# channel holds its line's track alone and is kept as short as the vias allow. The NMOS row is as tall
# as a stage's first NMOS pair.
set pitch 1.2
set axis_gap 0.2    ;# the two arbiter halves face each other with their gate vias
set first 0.7
set split 0.36      ;# between stacked devices, whose gate ends just meet
set width [expr {$first + 13 * $pitch + $axis_gap + 1.4}]
set strap_x [expr {$width - 0.3}]
set tie_rail 0.45
set low_rail 1.05
set stop [expr {$low_rail + 0.45 + 4.8}]    ;# slow pull-ups up to 4.8u
set vss_rail [expr {$stop + 0.9}]
set nbot [expr {$stop + 1.75}]
set ntop [expr {$nbot + 2 * 7.5 + $split}]
set pbottom [expr {$ntop + 1.3}]
set vddl_rail [expr {$pbottom + max(3 * 4.0 + 2 * $split, 2 * 10.0 + $split) + 0.6}]
set height [expr {$vddl_rail + 0.4}]

# The two lines' tracks are in metal 5, the others in metal 3. The inner nodes of the buffers and the
# arbiter run over the vddl PMOS in rows b and a, half B of the arbiter in row b and its mirror half A
# in row a.
array set track [list s $vss_rail f [expr {$ntop + 0.65}] b [expr {$pbottom + 0.95}] a [expr {$pbottom + 1.55}]]

proc line {x y1 y2 {layer m2}} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc up_to_m5 {x y {pads {m3 m4}}} {
    via via2 m2 m3 $x $y
    via via3 m3 m4 $x $y
    via via4 m4 m5 $x $y
    foreach layer $pads {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# RAILS, TAPS AND WELLS
# Taps stop short of the ends, so that a piece at the end of a row still has its well around them
# and abutting pieces never put two cuts too close.
proc tie {x1 x2 y diffusion} {
    rect $diffusion [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect [expr {$diffusion eq "nsd" ? "nsc" : "psc"}] [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]
}

proc rails {x1 x2} {
    global tie_rail low_rail stop vss_rail pbottom vddl_rail height
    rect nwell $x1 0 $x2 [expr {$stop + 0.31}]
    tie $x1 $x2 $tie_rail nsd
    rect m1 $x1 [expr {$low_rail - 0.2}] $x2 [expr {$low_rail + 0.2}]

    rect m1 $x1 [expr {$vss_rail - 0.2}] $x2 [expr {$vss_rail + 0.2}]
    rect psd $x1 [expr {$vss_rail - 0.15}] $x2 [expr {$vss_rail + 0.15}]
    rect psc [expr {$x1 + 0.2}] [expr {$vss_rail - 0.08}] [expr {$x2 - 0.2}] [expr {$vss_rail + 0.08}]

    rect nwell $x1 [expr {$pbottom - 0.35}] $x2 $height
    rect nsd [expr {$x1 + 0.3}] [expr {$vddl_rail - 0.15}] [expr {$x2 - 0.3}] [expr {$vddl_rail + 0.15}]
    rect m1 $x1 [expr {$vddl_rail - 0.2}] $x2 [expr {$vddl_rail + 0.2}]
    rect nsc [expr {$x1 + 0.4}] [expr {$vddl_rail - 0.08}] [expr {$x2 - 0.4}] [expr {$vddl_rail + 0.08}]
}

# DEVICES
# Bands n (NMOS facing up), f (NMOS facing down), s (PMOS in the nwell strip, facing up) and p (PMOS in
# the vddl well, facing down). A device faces the channel it is wired from. A mirrored device has its
# drain on the right and its gate via and source on the left.
# A group of parallel devices is stacked away from the channel, each on a diffusion of its own. Their
# gates run on as one poly line and their sources and drains join in metal 1 across the gaps, so the
# group is wired as one device while each of them draws its own mismatch.
# Gates are wired in metal 2 and the drains on the two lines in metal 5. The fast stage's inner node
# uses metal 4, so that it does not run beside the fast line's gate line in the same metal. The other
# drains stay in metal 2, under the lines' tracks.
set devices 0
proc mos {band x0 w l mirror {drain 1} {both 0} {to_rail 1} {gate_via 1} {top m4} {stack 1}} {
    global ntop nbot stop pbottom devices vss_rail vddl_rail low_rail split
    set side [expr {$mirror ? -1 : 1}]
    set hx [expr {$l / 2.0 + 0.34}]
    set contact [expr {$l / 2.0 + 0.19}]
    switch $band {
        n {set edge $ntop; set out 1; set type sg13_lv_nmos; set rail $vss_rail}
        f {set edge $nbot; set out -1; set type sg13_lv_nmos; set rail ""}
        s {set edge $stop; set out 1; set type sg13_lv_pmos; set rail $low_rail}
        p {set edge $pbottom; set out -1; set type sg13_lv_pmos; set rail $vddl_rail}
    }
    set length [expr {$stack * $w + ($stack - 1) * $split}]

    # Stacked devices
    # Only the device at the channel has its gate contact there, and only the last one its far contact.
    for {set k 0} {$k < $stack} {incr k} {
        set near [expr {$edge - $out * $k * ($w + $split)}]
        set far [expr {$near - $out * $w}]
        set channel_contact [expr {$k == 0}]
        set far_contact [expr {$both && $k == $stack - 1}]
        set topc [expr {$out > 0 ? $channel_contact : $far_contact}]
        set botc [expr {$out > 0 ? $far_contact : $channel_contact}]
        if {$type eq "sg13_lv_nmos"} {
            set size [list [expr {2 * $hx}] [expr {$w + ($topc ? 0.37 : 0.18) + ($botc ? 0.37 : 0.18)}]]
            set below [expr {$botc ? 0.37 : 0.18}]
        } else {
            set size [list [expr {2 * $hx + 0.62}] [expr {$w + ($topc ? 0.37 : 0.31) + ($botc ? 0.37 : 0.31)}]]
            set below [expr {$botc ? 0.37 : 0.31}]
        }
        set bottom [expr {min($near, $far) - $below}]
        set name dev[incr devices]
        set left [format %.3fum [expr {$x0 - [lindex $size 0] / 2.0}]]
        box $left [format %.3fum $bottom] $left [format %.3fum $bottom]
        magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 topc $topc botc $botc \
            viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
        select cell $name
        set drawn [box values]
        set drawn [list [expr {[lindex $drawn 2] - [lindex $drawn 0]}] [expr {[lindex $drawn 3] - [lindex $drawn 1]}]]
        foreach a $drawn b $size {
            if {abs($a - $b) > 0.001} {error "$name: $type w=$w l=$l drawn $drawn, expected $size"}
        }
        flatten -doinplace
        select clear
        if {$k > 0} {
            foreach x [list [expr {$x0 - $contact}] [expr {$x0 + $contact}]] {
                rect m1 [expr {$x - 0.13}] [expr {$near + $out * ($split + 0.2)}] [expr {$x + 0.13}] [expr {$near - $out * 0.2}]
            }
        }
    }

    # Gate contact out to a via on the source side (gate_via 2: the far contact only)
    set ends {}
    if {$gate_via == 1} {lappend ends $edge $out}
    if {$both && $gate_via} {lappend ends [expr {$edge - $out * $length}] [expr {-$out}]}
    foreach {e o} $ends {
        rect m1 [expr {$x0 - $side * 0.13}] [expr {$e + $o * 0.14}] [expr {$x0 + $side * 0.51}] [expr {$e + $o * 0.47}]
        via via1 m1 m2 [expr {$x0 + $side * 0.36}] [expr {$e + $o * 0.32}]
    }
    if {$drain} {
        set xd [expr {$x0 - $side * 0.315}]
        set yd [expr {$edge - $out * 0.3}]
        via via1 m1 m2 $xd $yd
        set pads {m2}
        if {$top ne "m2"} {
            via via2 m2 m3 $xd $yd
            via via3 m3 m4 $xd $yd
            lappend pads m3
        }
        if {$top eq "m5"} {
            via via4 m4 m5 $xd $yd
            lappend pads m4
        }
        foreach layer $pads {
            rect $layer [expr {$xd - 0.15}] [expr {$yd - 0.25}] [expr {$xd + 0.15}] [expr {$yd + 0.25}]
        }
    }
    if {$rail ne "" && !$both && $to_rail} {
        set xs [expr {$x0 + $side * $contact}]
        rect m1 [expr {$xs - 0.13}] [expr {$edge - $out * ($length - 0.07)}] [expr {$xs + 0.13}] $rail
    }
}

# Columns 0-1 and 12-13 face each other with their gate vias too, so they stand 0.1 um further apart.
proc column {index} {
    expr {$::first + $::pitch * $index + ($index > 8 ? $::axis_gap : 0) + ($index > 0 ? 0.1 : 0) + ($index > 12 ? 0.1 : 0)}
}
proc gate {index mirror} { expr {[column $index] + ($mirror ? -0.36 : 0.36)} }
proc drain {index mirror} { expr {[column $index] + ($mirror ? 0.315 : -0.315)} }
proc source {index mirror l} { expr {[column $index] + ($mirror ? -1 : 1) * ($l / 2.0 + 0.19)} }

proc net {row m2_ends {m4_ends {}}} {
    set y $::track($row)
    set xs [concat $m2_ends $m4_ends]
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    rect m3 $lo [expr {$y - 0.1}] $hi [expr {$y + 0.1}]
    foreach x $m2_ends {via via2 m2 m3 $x $y}
    foreach x $m4_ends {via via3 m3 m4 $x $y}
}

# CELL
cellname create vernier_cell
load vernier_cell
rails 0 $width

# Columns 0-2 carry the fast stage, with one pull-up in column 1 and two stacked in column 2, and 2-5
# the slow stage below the row, with its three pull-ups side by side in columns 3-5. Columns 4-5 hold
# the fast tap buffer, 6-8 arbiter half B, 9-11 its mirror image A, and 12-13 the slow tap buffer. Each
# stage's first NMOS is a pair of stacked devices, and each tap buffer's first NMOS and its PMOS are
# groups of three.
# band  column  w  l  mirrored  drain-via  both-gate-contacts  source-to-rail  gate-via  stacked
set rows [subst {
    n 0 7.5 0.25 1 1 0 1 1 2   p 0 0.3 0.13 1 1 0 1 1 1
    n 1 0.3 0.13 1 1 0 0 0 1   p 1 $fast_pullup 0.25 1 1 0 1 1 1
    p 2 $fast_pullup 0.25 0 1 0 1 0 2   f 2 7.5 0.25 1 1 0 1 1 2   s 2 0.3 0.13 1 1 0 1 1 1
    f 3 0.3 0.13 1 1 0 1 1 1   s 3 $slow_pullup 0.25 1 1 0 1 1 1
    s 4 $slow_pullup 0.25 0 1 0 1 0 1   n 4 3 0.25 1 1 0 1 1 3   p 4 0.5 0.25 1 1 0 1 1 1
    s 5 $slow_pullup 0.25 1 1 0 1 0 1   n 5 0.5 0.25 1 1 0 1 0 1   p 5 4 0.25 1 1 0 1 1 3
    n 6 $arbiter_input_nmos 0.25 1 1 0 0 0 1   p 6 $arbiter_input_pmos 0.25 1 1 0 1 1 1
    n 7 $arbiter_nmos 0.25 0 0 0 1 0 1   p 7 $arbiter_pmos 0.25 0 1 0 1 1 1
    n 8 0.3 0.13 0 1 0 1 0 1   p 8 0.6 0.13 0 1 0 1 1 1
    n 9 0.3 0.13 1 1 0 1 0 1   p 9 0.6 0.13 1 1 0 1 1 1
    n 10 $arbiter_nmos 0.25 1 0 0 1 0 1   p 10 $arbiter_pmos 0.25 1 1 0 1 1 1
    n 11 $arbiter_input_nmos 0.25 0 1 0 0 0 1   p 11 $arbiter_input_pmos 0.25 0 1 0 1 1 1
    n 12 0.5 0.25 0 1 0 1 0 1   p 12 4 0.25 0 1 0 1 1 3
    n 13 3 0.25 1 1 1 1 2 3   p 13 0.5 0.25 1 1 0 1 0 1
}]
set line_drains {n1 p1 p2 f3 s3 s4 s5}
set inner_drains {n0 p0}
foreach {band index w l mirror drain both to_rail gate_via stack} $rows {
    set top [expr {"$band$index" in $line_drains ? "m5" : ("$band$index" in $inner_drains ? "m4" : "m2")}]
    mos $band [column $index] $w $l $mirror $drain $both $to_rail $gate_via $top $stack
}

# Second well tie
# The vddl row is taller than the 20 um that a PMOS may stand from a well tie, so column 0 has another
# tie near the row's foot, under its PMOS's source strip.
set x [source 0 1 0.13]
rect nsd [expr {$x - 0.18}] [expr {$pbottom + 1.5}] [expr {$x + 0.18}] [expr {$pbottom + 3.5}]
rect nsc [expr {$x - 0.08}] [expr {$pbottom + 1.6}] [expr {$x + 0.08}] [expr {$pbottom + 3.4}]

# Sources without a straight path to vss
# A device facing down, and the slow buffer's input NMOS with its second gate contact, have a gate
# contact across their source's way to the rail. Each reaches its neighbour's source strip in metal 1.
proc bar {x1 x2 y1 y2} { rect m1 [expr {$x1 - 0.13}] $y1 [expr {$x2 + 0.13}] $y2 }
bar [source 12 0 0.25] [source 13 1 0.25] [expr {$ntop - 3.15}] [expr {$ntop - 2.85}]

# The fast stage's output NMOS turns its source away from the stage's inner node before it runs down
# to the rail, and the slow stage's input NMOS joins that strip.
set drop [expr {[column 1] + 0.3}]
bar [source 1 1 0.13] $drop [expr {$ntop - 0.95}] [expr {$ntop - 0.7}]
bar $drop $drop $vss_rail [expr {$ntop - 0.7}]
bar $drop [source 2 1 0.25] [expr {$nbot + 4.85}] [expr {$nbot + 5.15}]
bar [source 1 1 0.13] [source 1 1 0.13] [expr {$ntop - 0.95}] [expr {$ntop - 0.2}]

# The slow stage's output NMOS climbs clear of its drain via and joins the fast buffer's source.
set climb [expr {$nbot + 0.95}]
bar [source 3 1 0.13] [source 3 1 0.13] [expr {$nbot + 0.07}] $climb
bar [source 3 1 0.13] [source 4 1 0.25] [expr {$climb - 0.25}] $climb

# Stack nodes
# The series NMOS of each arbiter half meets its partner over the partner's drain in metal 2, because
# no two devices share diffusion. The strap runs 1 um into the row, inside any arbiter NMOS of 2u or more.
foreach {series partner} {6 7 11 10} {
    set y [expr {$ntop - 1.0}]
    set x1 [source $series [expr {$series == 6}] 0.25]
    set x2 [drain $partner [expr {$partner == 10}]]
    via via1 m1 m2 $x1 $y
    via via1 m1 m2 $x2 $y
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Upper channel
set ngate [expr {$ntop + 0.32}]
set ndrain [expr {$ntop - 0.3}]
set pgate [expr {$pbottom - 0.32}]
set pdrain [expr {$pbottom + 0.3}]
# An inverter's two gate contacts meet in metal 1 across the channel, and a gate line in metal 2 starts
# at the PMOS only where the gate's net runs in row b or a. Only the fast line's own gates cross the
# channel in metal 2.
foreach index {1 5 6 7 8 9 10 11 12 13} {
    set x [column $index]
    rect m1 [expr {$x - 0.13}] [expr {$ntop + 0.14}] [expr {$x + 0.13}] [expr {$pbottom - 0.14}]
}
foreach {index mirror} {0 1 4 1} {line [gate $index $mirror] $ngate $pgate}
foreach {index mirror end} {5 1 b 6 1 b 7 0 a 8 0 b 9 1 a 10 1 b 11 0 a 12 0 a} {
    line [gate $index $mirror] $pgate $track($end)
}
line [drain 0 1] $ndrain $pdrain m4
foreach {index mirror end} {4 1 b 5 1 b 6 1 b 8 0 pdrain 9 1 pdrain 11 0 a 12 0 a 13 1 a} {
    line [drain $index $mirror] $ndrain [expr {$end eq "pdrain" ? $pdrain : $track($end)}]
}
# The gate lines that meet the fast line's track are as wide as their vias, because the vias nearly touch.
foreach {index mirror} {0 1 4 1} {
    set x [gate $index $mirror]
    rect m2 [expr {$x - 0.15}] [expr {$ngate - 0.15}] [expr {$x + 0.15}] [expr {$pgate + 0.15}]
}
line [drain 1 1] $ndrain $pdrain m5

# Stage inner node
# The first inverter's drains reach the second's gates in a metal 3 jog below the PMOS, and the
# output PMOS share their gates through a poly bar under their sources and drains.
set y $pgate
via via3 m3 m4 [drain 0 1] $y
rect m3 [expr {[drain 0 1] - 0.15}] [expr {$y - 0.1}] [expr {[gate 1 1] + 0.15}] [expr {$y + 0.1}]
via via2 m2 m3 [gate 1 1] $y
rect m2 [expr {[gate 1 1] - 0.15}] [expr {$y - 0.35}] [expr {[gate 1 1] + 0.15}] [expr {$y + 0.15}]
rect m1 [expr {[column 2] - 0.15}] [expr {$pbottom - 0.47}] [expr {[column 2] + 0.15}] [expr {$pbottom - 0.14}]
rect poly [expr {[column 1] + 0.1}] [expr {$pbottom - 0.37}] [expr {[column 2] - 0.1}] [expr {$pbottom - 0.12}]
line [drain 2 0] $track(f) $pdrain m5
line [drain 7 0] $pdrain $track(b)
line [drain 10 1] $pdrain $track(a)

# Lower channel
# The slow stage's inner node runs in metal 2 from drain to drain and takes the second inverter's gates
# in short bars. Its three output PMOS share their gates through a poly bar, as in the fast stage.
set sgate [expr {$stop + 0.32}]
set sdrain [expr {$stop - 0.3}]
set fgate [expr {$nbot - 0.32}]
set fdrain [expr {$nbot + 0.3}]
line [gate 2 1] $fgate $sgate
line [drain 2 1] $fdrain $sdrain
foreach y [list $fgate $sgate] {
    rect m2 [drain 2 1] [expr {$y - 0.1}] [gate 3 1] [expr {$y + 0.1}]
}
line [drain 3 1] $fdrain $sdrain m5
line [drain 4 0] $sdrain $track(s) m5
line [drain 5 1] $sdrain $track(s) m5
rect poly [expr {[column 3] + 0.1}] [expr {$stop + 0.12}] [expr {[column 5] - 0.1}] [expr {$stop + 0.37}]
foreach index {4 5} {
    rect m1 [expr {[column $index] - 0.15}] [expr {$stop + 0.14}] [expr {[column $index] + 0.15}] [expr {$stop + 0.47}]
}
# The slow buffer's NMOS group takes the slow line at its lower gate contact, and passes it on through
# its gate to the PMOS above. The line climbs to that contact in metal 5, clear of everything around it.
set slow_tap [gate 13 1]
set y [expr {$ntop - 3 * 3.0 - 2 * $split - 0.32}]
up_to_m5 $slow_tap $y {m2 m3 m4}
line $slow_tap $y $track(s) m5

# vddl reaches the slow stage's sources through a strap in metal 4 at the cell's right edge.
line $strap_x $low_rail $vddl_rail m4
foreach y [list $low_rail $vddl_rail] {
    via via1 m1 m2 $strap_x $y
    via via2 m2 m3 $strap_x $y
    via via3 m3 m4 $strap_x $y
    foreach layer {m2 m3} {
        rect $layer [expr {$strap_x - 0.15}] [expr {$y - 0.25}] [expr {$strap_x + 0.15}] [expr {$y + 0.25}]
    }
}

# Line tracks
# Each line enters at the cell's left edge to its stage's input gate line and leaves from the stage's
# output drain line to the right edge.
foreach {row input output} [list f [gate 0 1] [drain 1 1] s [gate 2 1] [drain 3 1]] {
    set y $track($row)
    rect m5 0 [expr {$y - 0.15}] [expr {$input + 0.15}] [expr {$y + 0.15}]
    up_to_m5 $input $y
    rect m5 [expr {$output - 0.1}] [expr {$y - 0.1}] $width [expr {$y + 0.1}]
}
up_to_m5 [gate 4 1] $track(f)

# Buffer and arbiter tracks
net b [list [gate 5 1] [drain 4 1]]
net b [list [gate 6 1] [drain 5 1]]
net b [list [gate 8 0] [gate 10 1] [drain 6 1] [drain 7 0]]
net a [list [gate 9 1] [gate 7 0] [drain 11 0] [drain 10 1]]
net a [list [gate 11 0] [drain 12 0]]
net a [list [gate 12 0] [drain 13 1]]

# Ports
set label_y $track(f)
pin fin m5 0.1 $track(f) 1
pin fout m5 [expr {$width - 0.1}] $track(f) 2
pin sin m5 0.1 $track(s) 3
pin sout m5 [expr {$width - 0.1}] $track(s) 4
pin q m2 [drain 9 1] $label_y 5
pin qb m2 [drain 8 0] $label_y 6
pin vddl m1 [expr {$width / 2}] $vddl_rail 7
pin nwell m1 [expr {$width / 2}] $tie_rail 8
pin vss m1 [expr {$width / 2}] $vss_rail 9
save vernier_cell
# the cell alone, for the design runs on one cell
gds write vernier_cell.gds

# ARRAY
set crossing 4.0
set skew_width $pitch
cellname create vernier_array
load vernier_array

proc place {name x} {
    select cell [getcell vernier_cell child 0 0 parent [format %.3fum $x] 0um]
    identify $name
    select clear
}

set x 0
place xlead1 $x
set x [expr {$x + $width}]
rails $x [expr {$x + $crossing}]

# The first dummy's fast stage runs the start line, so the lines swap channels before the second
# dummy. start_lead drops on the right and stop_lead climbs on the left and passes over start_lead in
# row a, so the two only cross at right angles. A vss shield in metal 2 and 3 stands between them.
set down [expr {$x + $crossing - 2.0}]
set up [expr {$x + 0.5}]
set over [expr {$x + $crossing - 0.45}]
rect m5 $x [expr {$track(f) - 0.1}] [expr {$down + 0.15}] [expr {$track(f) + 0.1}]
up_to_m5 $down $track(f)
line $down $track(f) $track(s)
up_to_m5 $down $track(s)
rect m5 [expr {$down - 0.15}] [expr {$track(s) - 0.1}] [expr {$x + $crossing}] [expr {$track(s) + 0.1}]
rect m5 $x [expr {$track(s) - 0.1}] [expr {$up + 0.15}] [expr {$track(s) + 0.1}]
up_to_m5 $up $track(s)
line $up $track(s) $track(a)
via via2 m2 m3 $up $track(a)
rect m3 [expr {$up - 0.15}] [expr {$track(a) - 0.1}] [expr {$over + 0.15}] [expr {$track(a) + 0.1}]
via via2 m2 m3 $over $track(a)
line $over $track(a) $track(f)
up_to_m5 $over $track(f)
set shield [expr {($up + $down) / 2}]
line $shield $stop [expr {$track(a) + 0.4}]
via via1 m1 m2 $shield $vss_rail
via via2 m2 m3 $shield $track(b)
rect m3 [expr {$up + 0.3}] [expr {$track(b) - 0.1}] [expr {$down - 0.3}] [expr {$track(b) + 0.1}]
rect m5 [expr {$over - 0.15}] [expr {$track(f) - 0.1}] [expr {$x + $crossing}] [expr {$track(f) + 0.1}]

set x [expr {$x + $crossing}]
place xlead2 $x
set x [expr {$x + $width}]

# Skew load
rails $x [expr {$x + $skew_width}]
rect m5 $x [expr {$track(f) - 0.1}] [expr {$x + $skew_width}] [expr {$track(f) + 0.1}]
rect m5 $x [expr {$track(s) - 0.1}] [expr {$x + $skew_width}] [expr {$track(s) + 0.1}]
set x0 [expr {$x + 0.6}]
mos n $x0 0.3 0.25 0 0
rect m5 [expr {$x0 + 0.21}] [expr {$track(f) - 0.15}] [expr {$x + $skew_width}] [expr {$track(f) + 0.15}]
rect m1 [expr {$x0 - 0.445}] $vss_rail [expr {$x0 - 0.185}] [expr {$ntop - 0.07}]
rect m2 [expr {$x0 + 0.21}] [expr {$ngate - 0.15}] [expr {$x0 + 0.51}] [expr {$track(f) + 0.15}]
up_to_m5 [expr {$x0 + 0.36}] $track(f)
set x [expr {$x + $skew_width}]

# Ports in the schematic's order: sin fin q1..q16 qb1..qb16 vddl nwell vss
for {set k 1} {$k <= 16} {incr k} {
    place xcell$k $x
    pin q$k m2 [expr {$x + [drain 9 1]}] $label_y [expr {2 + $k}]
    pin qb$k m2 [expr {$x + [drain 8 0]}] $label_y [expr {18 + $k}]
    set x [expr {$x + $width}]
}
place xend $x
set x [expr {$x + $width}]

pin sin m5 0.1 $track(f) 1
pin fin m5 0.1 $track(s) 2
pin vddl m1 [expr {$x / 2}] $vddl_rail 35
pin nwell m1 [expr {$x / 2}] $tie_rail 36
pin vss m1 [expr {$x / 2}] $vss_rail 37
select clear
save vernier_array
gds write vernier_array.gds
puts "vernier_array: [format %.2f $x] x $height um"
quit -noprompt
