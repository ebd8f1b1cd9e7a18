# Run from the project's root. Magic saves cells under their own names in its working folder, so
# the script moves into build/layout before it creates any.
drc off
file mkdir build/layout
cd build/layout

# ROWS AND TRACKS
# Every NMOS diffusion ends at ntop and every PMOS diffusion starts at sbottom (nwell strip) or
# pbottom (vddl well), so each gate and drain leaves its device towards the channel in between.
set pitch 1.2
set axis_gap 0.2    ;# the two arbiter halves face each other with their gate vias
set width [expr {16 * $pitch + $axis_gap}]
set ntop 11.0
set sbottom 13.4
set nwell_rail 11.92
set pbottom 20.0
set vddl_rail [expr {$pbottom + 12.6}]
set height [expr {$vddl_rail + 0.4}]
# The arbiter's tracks are stacked as mirror images about the two line tracks: stop_tap, nb, f | s, na, start_tap.
array set track {m 11.85 stop 12.6 nb 13.15 f 13.7 s 14.25 na 14.8 start 15.35}

proc rect {layer x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc line {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# RAILS, TAPS AND WELLS
# Taps stop short of the ends, so that a piece at the end of a row still has its well around them
# and abutting pieces never put two cuts too close.
proc rails {x1 x2} {
    rect m1 $x1 0 $x2 0.4
    rect psd $x1 0.05 $x2 0.35
    rect psc [expr {$x1 + 0.2}] 0.12 [expr {$x2 - 0.2}] 0.28

    rect nwell $x1 11.5 $x2 17.81
    set y $::nwell_rail
    rect nsd [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect nsc [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]

    # The kit grows a buried layer under any n-well over 3 um wide, so the two wells stand 1.8 um apart.
    set y $::vddl_rail
    rect nwell $x1 [expr {$::pbottom - 0.35}] $x2 $::height
    rect nsd [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect nsc [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]
}

# DEVICES
# Bands n (NMOS), s (PMOS in the nwell strip) and p (PMOS in the vddl well). A mirrored device has its
# drain on the right and its gate via on the left.
set devices 0
proc mos {band x0 w l mirror drain source} {
    global ntop sbottom pbottom devices
    set side [expr {$mirror ? -1 : 1}]
    set hx [expr {$l / 2.0 + 0.34}]
    set contact [expr {$l / 2.0 + 0.19}]
    if {$band eq "n"} {
        set edge $ntop
        set bottom [expr {$ntop - $w - 0.18}]
        set size [list [expr {2 * $hx}] [expr {$w + 0.55}]]
        set options {topc 1 botc 0}
        set type sg13_lv_nmos
        set dir -1
    } else {
        set edge [expr {$band eq "s" ? $sbottom : $pbottom}]
        set bottom [expr {$edge - 0.37}]
        set size [list [expr {2 * $hx + 0.62}] [expr {$w + 0.68}]]
        set options {topc 0 botc 1}
        set type sg13_lv_pmos
        set dir 1
    }
    set name dev[incr devices]
    set left [format %.3fum [expr {$x0 - [lindex $size 0] / 2.0}]]
    box $left [format %.3fum $bottom] $left [format %.3fum $bottom]
    magic::gencell sg13g2::$type $name w $w l $l nf 1 m 1 {*}$options \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0
    select cell $name
    set drawn [box values]
    set drawn [list [expr {[lindex $drawn 2] - [lindex $drawn 0]}] [expr {[lindex $drawn 3] - [lindex $drawn 1]}]]
    foreach a $drawn b $size {
        if {abs($a - $b) > 0.001} {error "$name: $type w=$w l=$l drawn $drawn, expected $size"}
    }
    flatten -doinplace
    select clear

    # Gate contact out to a via on the source side
    set ybar [expr {$edge - $dir * 0.14}]
    set yfar [expr {$edge - $dir * 0.47}]
    rect m1 [expr {$x0 - $side * 0.13}] $ybar [expr {$x0 + $side * 0.51}] $yfar
    via via1 m1 m2 [expr {$x0 + $side * 0.36}] [expr {$edge - $dir * 0.32}]

    if {$drain} {
        via via1 m1 m2 [expr {$x0 - $side * 0.315}] [expr {$edge + $dir * 0.3}]
    }
    if {$source} {
        set xs [expr {$x0 + $side * $contact}]
        set inner [expr {$edge + $dir * ($w - 0.07)}]
        set rail [expr {$band eq "n" ? 0.2 : $::vddl_rail}]
        rect m1 [expr {$xs - 0.13}] $inner [expr {$xs + 0.13}] $rail
    }
}

proc column {index} {
    expr {0.6 + $::pitch * $index + ($index > 10 ? $::axis_gap : 0)}
}
proc mirrored {index} { expr {$index > 10} }
proc gate {index} { expr {[column $index] + ([mirrored $index] ? -0.36 : 0.36)} }
proc drain {index} { expr {[column $index] + ([mirrored $index] ? 0.315 : -0.315)} }

proc net {name xs {from {}} {to {}}} {
    set y $::track($name)
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$from ne ""} {set lo $from}
    if {$to ne ""} {set hi $to}
    rect m3 $lo [expr {$y - 0.1}] $hi [expr {$y + 0.1}]
    foreach x $xs {via via2 m2 m3 $x $y}
}

# CELL
cellname create vernier_cell
load vernier_cell
rails 0 $width

# Columns 0-2 carry the fast-line stage, 3-5 the slow-line stage drawn the same way one stage further
# on, 6-7 the fast tap buffer, 8-10 arbiter half B, and 11-15 the mirror image of 6-10 for the slow line.
# band  column  w  l  source-to-rail  (drain via follows unless the drain is a stack node)
set rows {
    n 0 10 0.25 1   p 0 0.3 0.13 1
    n 1 0.3 0.13 1  p 1 9 0.25 1    p 2 9 0.25 1
    n 3 10 0.25 1   s 3 0.3 0.13 1
    n 4 0.3 0.13 1  s 4 4.1 0.25 1  s 5 4.1 0.25 1
    n 6 6 0.25 1    p 6 0.5 0.25 1
    n 7 0.5 0.25 1  p 7 12 0.25 1
    n 8 6 0.25 0    p 8 3 0.25 1
    n 9 6 0.25 1    p 9 3 0.25 1
    n 10 0.3 0.13 1 p 10 0.6 0.13 1
    n 11 0.3 0.13 1 p 11 0.6 0.13 1
    n 12 6 0.25 1   p 12 3 0.25 1
    n 13 6 0.25 0   p 13 3 0.25 1
    n 14 0.5 0.25 1 p 14 12 0.25 1
    n 15 6 0.25 1   p 15 0.5 0.25 1
}
foreach {band index w l source} $rows {
    set stack [expr {$band eq "n" && $index in {9 12}}]
    mos $band [column $index] $w $l [mirrored $index] [expr {!$stack}] $source
}

# Stack nodes
# The series NMOS of each arbiter half meets its partner in metal 1, because no two devices share diffusion.
foreach {series partner} {8 9 13 12} {
    set x1 [expr {[column $series] + ([mirrored $series] ? -0.315 : 0.315)}]
    set x2 [drain $partner]
    rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$ntop - 3.15}] [expr {max($x1, $x2) + 0.13}] [expr {$ntop - 2.85}]
}

# Vertical lines
# The slow stage's lines run on past its short PMOS to the height of the fast stage's, so both lines
# carry the same wire into every cell. The drain lines of columns 9 and 12 cross their NMOS unconnected
# for the same reason, since nb and na meet their tracks at different heights.
set ngate [expr {$ntop + 0.32}]
set ndrain [expr {$ntop - 0.3}]
set pgate [expr {$pbottom - 0.32}]
set pdrain [expr {$pbottom + 0.3}]
foreach index {0 1 3 4 6 7 8 9 10 11 12 13 14 15} {line [gate $index] $ngate $pgate}
foreach index {0 1 3 4 6 7 8 9 10 11 12 13 14 15} {line [drain $index] $ndrain $pdrain}
line [gate 2] $track(m) $pgate
line [drain 2] $track(f) $pdrain
line [gate 5] $track(m) $pgate
line [drain 5] [expr {$sbottom + 0.3}] $pdrain

# Tracks
net f [list [gate 0]] 0
net f [list [drain 1] [drain 2] [gate 6]] {} $width
net s [list [gate 3]] 0
net s [list [drain 4] [drain 5] [gate 15]] {} $width
net m [list [drain 0] [gate 1] [gate 2]]
net m [list [drain 3] [gate 4] [gate 5]]
net nb [list [drain 6] [gate 7]]
net stop [list [drain 7] [gate 8]]
net nb [list [drain 8] [drain 9] [gate 10] [gate 12]]
net na [list [drain 13] [drain 12] [gate 11] [gate 9]]
net start [list [drain 14] [gate 13]]
net na [list [drain 15] [gate 14]]

# Ports
set label_y [expr {$ntop + 1.0}]
pin fin m3 0.1 $track(f) 1
pin fout m3 [expr {$width - 0.1}] $track(f) 2
pin sin m3 0.1 $track(s) 3
pin sout m3 [expr {$width - 0.1}] $track(s) 4
pin q m2 [drain 11] $label_y 5
pin qb m2 [drain 10] $label_y 6
pin vddl m1 [expr {$width / 2}] $vddl_rail 7
pin nwell m1 [expr {$width / 2}] $nwell_rail 8
pin vss m1 [expr {$width / 2}] 0.2 9
save vernier_cell

# ARRAY
set crossing 2.0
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

# The first dummy's fast stage runs the start line, so the lines swap tracks before the second dummy:
# start_lead steps down in metal 3 while stop_lead bridges over it in metal 4.
set down [expr {$x + 0.8}]
rect m3 $x [expr {$track(f) - 0.1}] [expr {$down + 0.1}] [expr {$track(f) + 0.1}]
set lo [expr {min($track(f), $track(s)) - 0.1}]
set hi [expr {max($track(f), $track(s)) + 0.1}]
rect m3 [expr {$down - 0.1}] $lo [expr {$down + 0.1}] $hi
rect m3 [expr {$down - 0.1}] [expr {$track(s) - 0.1}] [expr {$x + $crossing}] [expr {$track(s) + 0.1}]
set up [expr {$x + 0.3}]
set over [expr {$x + 1.4}]
rect m3 $x [expr {$track(s) - 0.1}] [expr {$up + 0.15}] [expr {$track(s) + 0.1}]
via via3 m3 m4 $up $track(s)
rect m4 [expr {$up - 0.1}] $track(s) [expr {$up + 0.1}] $track(f)
rect m4 [expr {$up - 0.1}] [expr {$track(f) - 0.1}] [expr {$over + 0.1}] [expr {$track(f) + 0.1}]
via via3 m3 m4 $over $track(f)
rect m3 [expr {$over - 0.15}] [expr {$track(f) - 0.1}] [expr {$x + $crossing}] [expr {$track(f) + 0.1}]

set x [expr {$x + $crossing}]
place xlead2 $x
set x [expr {$x + $width}]

# Skew load
rails $x [expr {$x + $skew_width}]
foreach layer {f s} {
    rect m3 $x [expr {$track($layer) - 0.1}] [expr {$x + $skew_width}] [expr {$track($layer) + 0.1}]
}
set x0 [expr {$x + 0.6}]
mos n $x0 2.4 0.25 0 0 1
rect m1 [expr {$x0 - 0.445}] 0.2 [expr {$x0 - 0.185}] [expr {$ntop - 0.07}]
line [expr {$x0 + 0.36}] $ngate $track(f)
via via2 m2 m3 [expr {$x0 + 0.36}] $track(f)
set x [expr {$x + $skew_width}]

# Ports in the schematic's order: sin fin q1..q16 qb1..qb16 vddl nwell vss
for {set k 1} {$k <= 16} {incr k} {
    place xcell$k $x
    pin q$k m2 [expr {$x + [drain 11]}] $label_y [expr {2 + $k}]
    pin qb$k m2 [expr {$x + [drain 10]}] $label_y [expr {18 + $k}]
    set x [expr {$x + $width}]
}
place xend $x
set x [expr {$x + $width}]

pin sin m3 0.1 $track(f) 1
pin fin m3 0.1 $track(s) 2
pin vddl m1 [expr {$x / 2}] $vddl_rail 35
pin nwell m1 [expr {$x / 2}] $nwell_rail 36
pin vss m1 [expr {$x / 2}] 0.2 37
select clear
save vernier_array
gds write vernier_array.gds
puts "vernier_array: [format %.2f $x] x $height um"
quit -noprompt
