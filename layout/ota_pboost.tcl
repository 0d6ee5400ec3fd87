# Start from an empty cell, because load would read the last run's.
file delete -force ota_pboost.mag ota_pboost.gds
drc off
load ota_pboost

# GRID
# Every x is measured from the cell's left edge, every y from its bottom edge.
set top 22.4
set part 0
set lines [dict create]
set rows [dict create]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc box_at {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

proc via {kind half x y} {
    box values [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
    sky130::${kind}_draw
}

# Metal2 lines are collected by row, net and kind (strip or gate) and painted once
# their extent is known.
proc line_add {key y height x} {
    global lines
    if {[dict exists $lines $key]} {
        lassign [dict get $lines $key] y height x1 x2
        dict set lines $key [list $y $height [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set lines $key [list $y $height $x $x]
    }
}

# The generators draw centred on the origin of the edit cell, so each part is drawn
# alone in a scratch cell and copied in by its centre.
proc place {device x y values} {
    global part
    incr part
    load ota_pboost_part$part
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $values]
    # The capacitor generator sets a fixed bounding box that leaves out its bottom
    # plate contact, and dump copies only what lies inside it, so it is cleared first.
    property FIXED_BBOX {}
    load ota_pboost
    box_at $x $y
    dump ota_pboost_part$part child 0 0
}

# DEVICE ROWS
# One row of islands, each {device w l nf x strips gates} with x at the island's centre,
# a net for each strip and for each finger, in one tap ring. Islands of a row may differ
# in size and are centred on one line. A dash as gate marks a one-finger dummy, whose
# gate is tied to its strips.
proc row {index base islands tracks sides rail} {
    global rows
    if {[string match *nfet* [lindex $islands 0 0]]} {
        set contact 0.275
        set ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set contact 0.32
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set ring_gap [expr {$contact + 0.51}]
    set height 0.0
    set low 1e9
    set high -1e9
    foreach item $islands {
        lassign $item device w l nf x
        set height [expr {max($height, $w)}]
        set half [expr {$nf * ($l + 0.29) / 2.0}]
        set low [expr {min($low, $x - $half)}]
        set high [expr {max($high, $x + $half)}]
    }
    set y [expr {$base + $height / 2.0 + $ring_gap}]
    set left [expr {$low - 0.6}]
    set right [expr {$high + 0.6}]
    dict set rows $index [list $y $left $right]

    foreach item $islands {
        lassign $item device w l nf x strips gates
        # At l = 0.25 the generator puts gate contacts on alternate ends. Every finger
        # gets both here, so that either gate line can reach it.
        set extra [expr {$l < 0.26 ? {min_allc 0} : {}}]
        place $device $x $y [dict merge [list w $w l $l nf $nf guard 0] $extra]
        set pitch [expr {$l + 0.29}]
        set first [expr {$x - $nf * $pitch / 2.0}]
        set pad_half [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
        set pad_top [expr {$y + $w / 2.0 + $contact}]
        set pad_bottom [expr {$y - $w / 2.0 - $contact}]

        # strips
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            if {$net eq "-"} continue
            set sx [expr {$first + $k * $pitch}]
            lassign [dict get $tracks $net] offset thickness
            via via1 0.13 $sx [expr {$y + $offset}]
            line_add $index,$net,strip [expr {$y + $offset}] $thickness $sx
        }

        # gates
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$first + ($i + 0.5) * $pitch}]
            # A bare gate pad is under the metal1 minimum area, so every pad grows outwards.
            rect m1 [expr {$gx - $pad_half}] [expr {$pad_top - 0.115}] \
                [expr {$gx + $pad_half}] [expr {$pad_top + 0.245}]
            rect m1 [expr {$gx - $pad_half}] [expr {$pad_bottom - 0.245}] \
                [expr {$gx + $pad_half}] [expr {$pad_bottom + 0.115}]
            set net [lindex $gates $i]
            if {$net eq "-"} {
                set strip_end [expr {$y + $w / 2.0}]
                rect m1 [expr {$gx - $pitch / 2.0 - 0.115}] [expr {$strip_end - 0.5}] \
                    [expr {$gx + $pitch / 2.0 + 0.115}] $strip_end
                rect m1 [expr {$gx - $pad_half}] $strip_end [expr {$gx + $pad_half}] \
                    [expr {$pad_top + 0.245}]
                continue
            }
            if {[dict get $sides $net] eq "top"} {
                set gy [expr {$pad_top + 0.03}]
            } else {
                set gy [expr {$pad_bottom - 0.03}]
            }
            via via1 0.13 $gx $gy
            line_add $index,$net,gate $gy 0.4 $gx
        }
    }

    # tap ring
    box_at [expr {($left + $right) / 2.0}] $y
    sky130::guard_ring [expr {$right - $left}] [expr {$height + 2 * $ring_gap}] \
        [dict merge $sky130::ruleset $ring]
    lassign [dict get $tracks $rail] offset thickness
    foreach side [list $left $right] {
        box values [format %.3fum [expr {$side - 0.085}]] \
            [format %.3fum [expr {$y - $height / 2.0 + 0.06}]] \
            [format %.3fum [expr {$side + 0.085}]] \
            [format %.3fum [expr {$y + $height / 2.0 - 0.06}]]
        sky130::mcon_draw vert
        via via1 0.13 $side [expr {$y + $offset}]
        line_add $index,$rail,strip [expr {$y + $offset}] $thickness $side
    }
    return [expr {$y + $height / 2.0 + $ring_gap}]
}

# NMOS MIRROR, INPUT PAIR AND TAIL
# The mirror sits between its two cascodes, and the pair (ABBA, xsense outside) has a
# dummy at each end.
set next [row 1 0.5 {
    {sky130_fd_pr__nfet_01v8 3.6 0.5 1 6.215 {out mirout} {vbnc}}
    {sky130_fd_pr__nfet_01v8 3.6 0.25 2 7.75 {mirout vss mirin} {mirror mirror}}
    {sky130_fd_pr__nfet_01v8 3.6 0.5 1 9.285 {mirin mirror} {vbnc}}
    {sky130_fd_pr__nfet_01v8 7 0.25 1 10.55 {vss vss} {-}}
    {sky130_fd_pr__nfet_01v8 7 0.25 4 12.5 {foldsense common foldref common foldsense}
        {sense ref ref sense}}
    {sky130_fd_pr__nfet_01v8 7 0.25 1 14.45 {vss vss} {-}}
    {sky130_fd_pr__nfet_01v8 6 1 2 16.61 {vss common vss} {vbn vbn}}
} {
    # Fold and mirror lines lie on the side facing the other row, to keep their risers short.
    foldsense {3.0 0.4} foldref {2.3 0.4} mirror {1.3 0.4} mirout {0.65 0.4}
    mirin {0.65 0.4} vss {0 0.4} out {-1.3 0.4} common {-2.2 0.4}
} {
    ref top vbn top mirror top vbnc bottom sense bottom
} vss]

# PMOS CASCODES AND FOLD SOURCES
# The sources are ABBA with xsrcsense outside and a dummy at each end.
set well_bottom [expr {$next + 0.8}]
set next [row 2 [expr {$next + 1.2}] {
    {sky130_fd_pr__pfet_01v8_lvt 6 0.35 1 5.82 {mirror foldref} {vbpc}}
    {sky130_fd_pr__pfet_01v8_lvt 6 0.35 1 7.06 {out foldsense} {vbpc}}
    {sky130_fd_pr__pfet_01v8 9.6 0.75 1 8.9 {vdd vdd} {-}}
    {sky130_fd_pr__pfet_01v8 9.6 0.75 4 12.5 {foldsense vdd foldref vdd foldsense}
        {vbp vbp vbp vbp}}
    {sky130_fd_pr__pfet_01v8 9.6 0.75 1 16.1 {vdd vdd} {-}}
} {
    vdd {2.2 0.6} out {1.2 0.4} foldref {-0.9 0.4} foldsense {-1.7 0.4} mirror {-2.5 0.4}
} {
    vbp top vbpc top
} vdd]

lassign [dict get $rows 2] y left right
rect nwell [expr {$left - 0.41}] $well_bottom [expr {$right + 0.41}] [expr {$next + 0.4}]

# COMPENSATION CAPACITOR
# The capacitor covers the left end of row 1, where no riser runs. Its bottom plate
# (vss) takes the row's vss line and runs up the left edge to the top, and its top
# plate leaves on metal4 for the out riser.
lassign [dict get $rows 1] y1
place sky130_fd_pr__cap_mim_m3_1 3.88 $y1 {w 5.5 l 5.5}
via via2 0.14 6.5 $y1
line_add 1,vss,strip $y1 0.4 6.5
rect m3 0 [expr {$y1 + 2.5}] 1.0 $top
rect m4 4.9 [expr {$y1 + 2.0}] 5.5 8.7
rect m4 4.9 8.1 10.75 8.7
via via3 0.16 10.5 8.4

# WIRING
# Metal3 runs vertically with a track for each net, and metal2 stays inside its row.
set risers {
    {sense 12.5 {1} bottom}
    {out 10.5 {1 2} bottom}
    {mirror 8.2 {1 2} ""}
    {foldsense 11.5 {1 2} ""}
    {foldref 12.5 {1 2} ""}
    {vbnc 9.2 {1} top}
    {ref 13.5 {1} top}
    {vbn 17.3 {1} top}
    {vbpc 6.4 {2} top}
    {vbp 14.3 {2} top}
    {vdd 15.3 {2} top}
}
foreach riser $risers {
    lassign $riser net x indices end
    set low 1e9
    set high -1e9
    foreach key [dict keys $lines] {
        lassign [split $key ,] index name
        if {$name ne $net || $index ni $indices} continue
        set y [lindex [dict get $lines $key] 0]
        via via2 0.14 $x $y
        line_add $key $y 0.4 $x
        set low [expr {min($low, $y - 0.2)}]
        set high [expr {max($high, $y + 0.2)}]
    }
    if {$end eq "bottom"} {set low 0}
    if {$end eq "top"} {set high $top}
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

dict for {key value} $lines {
    lassign $value y height x1 x2
    rect m2 [expr {$x1 - 0.2}] [expr {$y - $height / 2.0}] [expr {$x2 + 0.2}] \
        [expr {$y + $height / 2.0}]
}

# PINS
# Ports are numbered in the schematic's order.
set order {sense ref out vbn vbp vbnc vbpc vdd vss}
foreach riser [linsert $risers end {vss 0.5 {} top}] {
    lassign $riser net x indices end
    if {$end eq "bottom"} {
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.3
    } elseif {$end eq "top"} {
        rect m3 [expr {$x - 0.2}] [expr {$top - 0.3}] [expr {$x + 0.2}] $top
    } else {
        continue
    }
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
}

save ota_pboost
gds write ota_pboost
quit -noprompt
