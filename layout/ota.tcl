# Start from an empty cell, because load would read the last run's.
file delete -force ota.mag ota.gds
drc off
load ota

# GRID
# Every x is measured from the core's left edge, every y from the cell's bottom edge.
# The leaves face each other across a 1 um gap, and the booster rails run on metal2
# buses below and above the stack.
set width 45.0
set gap 1.0
set pitch 0.8
set nboost_y [expr {7 * $pitch + 0.6}]
set core_y [expr {$nboost_y + 29.8 + $gap}]
set pboost_y [expr {$core_y + 73.0 + $gap}]
set top [expr {$pboost_y + 22.4}]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc place {cell name x y {flip ""}} {
    getcell $cell {*}$flip child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# PLACEMENT
# The n side is the mirror image of the p side about the core's centre line.
place ota_core xcore 0 $core_y
place ota_nboost xnboostp 0 $nboost_y
place ota_nboost xnboostn $width $nboost_y h
place ota_pboost xpboostp 0 $pboost_y
place ota_pboost xpboostn $width $pboost_y h

# STRAPS
# sinkp and ncascp below the core, foldp and pcascp above, each at one x with its booster pin.
foreach x {10.5 12.5} {
    foreach column [list $x [expr {$width - $x}]] {
        rect m3 [expr {$column - 0.2}] [expr {$nboost_y + 29.5}] [expr {$column + 0.2}] \
            [expr {$core_y + 0.3}]
        rect m3 [expr {$column - 0.2}] [expr {$core_y + 72.7}] [expr {$column + 0.2}] \
            [expr {$pboost_y + 0.3}]
    }
}

# RAIL BUSES
# Each booster rail pin drops on metal3 to its own metal2 bus. The bias nets climb the sides
# of the stack on metal3 risers, which also take the core's bias pins. vdd and vss climb on
# metal4 rails outside them, which meet the core's rail straps and carry the supply pins.
# The risers stand 2 um off the stack, because the boosters' capacitors sit at its edges
# and metal3 must keep 1.34 um from a MIM plate.
set risers {vbn -2.9 vbnc -3.6 vbp 47.9 vbpc 48.6}
set rails {vss -5.2 vdd 50.8}
set bottom {vss 0.2 vbn 0.9 vbnc 1.6 vsetn 2.3 vbpc 3.0 vbp 19.9 vdd 20.6}
set above {vss 0.5 vbpc 6.4 vbnc 9.2 vsetp 13.5 vbp 14.3 vdd 15.3 vbn 17.3}
set buses [dict create]

# A rail meets its buses through three cuts of via2 and of via3.
proc stack {x y} {
    rect via2 [expr {$x - 0.54}] [expr {$y - 0.14}] [expr {$x + 0.54}] [expr {$y + 0.14}]
    sky130::via2_draw
    rect via3 [expr {$x - 0.56}] [expr {$y - 0.16}] [expr {$x + 0.56}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc bus {y pins pin_y} {
    global width risers rails buses
    set index 0
    foreach {net x} $pins {
        set bus_y [expr {$y + $index * 0.8}]
        set xs [list $x [expr {$width - $x}]]
        if {[dict exists $risers $net]} {
            lappend xs [dict get $risers $net]
        }
        foreach column $xs {
            via2 $column $bus_y
            if {$column >= 0 && $column <= $width} {
                rect m3 [expr {$column - 0.2}] [expr {min($bus_y - 0.2, $pin_y)}] \
                    [expr {$column + 0.2}] [expr {max($bus_y + 0.2, $pin_y)}]
            }
        }
        if {[dict exists $rails $net]} {
            set column [dict get $rails $net]
            stack $column $bus_y
            lappend xs $column
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        rect m2 $left [expr {$bus_y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] \
            [expr {$bus_y + 0.2}]
        dict set buses $net,[expr {$bus_y > $pin_y}] [list $bus_y $left]
        incr index
    }
}

bus 0.5 $bottom [expr {$nboost_y + 0.3}]
bus [expr {$top + 0.9}] $above [expr {$top - 0.3}]

dict for {net x} $risers {
    rect m3 [expr {$x - 0.2}] [expr {[lindex [dict get $buses $net,0] 0] - 0.2}] [expr {$x + 0.2}] \
        [expr {[lindex [dict get $buses $net,1] 0] + 0.2}]
}
dict for {net x} $rails {
    rect m4 [expr {$x - 1.0}] [expr {[lindex [dict get $buses $net,0] 0] - 0.3}] [expr {$x + 1.0}] \
        [expr {[lindex [dict get $buses $net,1] 0] + 0.3}]
}

# The core's bias pins run out to their risers on metal2.
foreach {net y} {vbn 21.73 vbp 71.93} {
    set x [dict get $risers $net]
    set y [expr {$core_y + $y}]
    via2 $x $y
    rect m2 [expr {min($x - 0.2, $width - 0.3)}] [expr {$y - 0.2}] \
        [expr {max($x + 0.2, 0.3)}] [expr {$y + 0.2}]
}

# The core's rail straps run out to the rails on metal4, as wide as they are.
set supplies [list vss [expr {$core_y + 1.785}] [expr {$core_y + 6.785}] \
    vdd [expr {$core_y + 48.92}] [expr {$core_y + 68.58}]]
foreach {net low high} $supplies {
    set x [dict get $rails $net]
    rect m4 [expr {min($x - 1.0, $width - 0.3)}] $low [expr {max($x + 1.0, 0.3)}] $high
}

# PINS
# Ports are numbered in the schematic's order. Signal ports sit on the core's own pins.
set order {inp inn outp outn cmc tailsource vbn vbp vbnc vbpc vsetn vsetp vdd vss}
foreach {net x y} {
    outp 0 12.855
    inp 44.7 31.75 inn 44.7 27.7 outn 44.7 9.855 cmc 44.7 0.98
} {
    rect m2 $x [expr {$core_y + $y - 0.2}] [expr {$x + 0.3}] [expr {$core_y + $y + 0.2}]
    label $net c metal2
    port make [expr {[lsearch $order $net] + 1}]
}
rect m4 0 [expr {$core_y + 14.725}] 0.3 [expr {$core_y + 19.725}]
label tailsource c metal4
port make [expr {[lsearch $order tailsource] + 1}]
foreach {net low high} $supplies {
    set x [dict get $rails $net]
    rect m4 [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
    label $net c metal4
    port make [expr {[lsearch $order $net] + 1}]
}
foreach key [dict keys $buses] {
    lassign [split $key ,] net above
    if {$above && $net ne "vsetp"} continue
    if {[dict exists $rails $net]} continue
    lassign [dict get $buses $key] y left
    rect m2 $left [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
    label $net c metal2
    port make [expr {[lsearch $order $net] + 1}]
}

save ota
gds write ota
quit -noprompt
