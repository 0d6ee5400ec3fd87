# Start from an empty cell, because load would read the last run's.
file delete -force ota_nboost.mag ota_nboost.gds
drc off
load ota_nboost

# GRID
# Every x below is measured from the cell's left edge, every y from its bottom edge.
set top 29.8
set part 0
set lines [dict create]

proc box_at {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    box_at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    box_at [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    box_at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Metal2 lines are collected by row and net and painted once their extent is known.
proc line_add {row net y height x} {
    global lines
    set key $row,$net
    if {[dict exists $lines $key]} {
        lassign [dict get $lines $key] y height x1 x2
        dict set lines $key [list $y $height [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set lines $key [list $y $height $x $x]
    }
}

proc line_reach {row net x} {
    global lines
    lassign [dict get $lines $row,$net] y height
    line_add $row $net $y $height $x
}

# DEVICES
# The generator always draws centred on the origin of the edit cell, so each island
# is drawn alone in a scratch cell and copied in by its centre.
proc island {device parameters x y} {
    global part
    incr part
    load ota_nboost_part$part
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    load ota_nboost
    box_at $x $y $x $y
    dump ota_nboost_part$part child 0 0
}

# One row of islands in its own tap ring, centred on (cx, cy). An island is
# {nf dx strips gates} with a letter for each strip and each finger, and names maps
# the letters to nets. A dash marks a dummy, which is tied to the ring. Rows that
# share a group index share their metal2 lines, so their tracks must agree in y.
proc row {index device w l cx cy islands names tracks top_gate rails} {
    if {[string match *nfet* $device]} {
        set contact 0.275
        set ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set contact 0.32
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set pitch [expr {$l + 0.29}]
    set pad_half [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
    set ring_gap [expr {$contact + 0.51}]
    set pad_top [expr {$cy + $w / 2.0 + $contact}]
    set pad_bottom [expr {$cy - $w / 2.0 - $contact}]
    set reach 0.0
    foreach item $islands {
        lassign $item nf dx
        set reach [expr {max($reach, abs($dx) + $nf * $pitch / 2.0)}]
    }
    set edge [expr {$reach + 0.6}]

    foreach item $islands {
        lassign $item nf dx strips gates
        set x [expr {$cx + $dx}]
        island $device [list w $w l $l nf $nf guard 0] $x $cy
        set left [expr {$x - $nf * $pitch / 2.0}]

        # strips
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$left + $k * $pitch}]
            set code [string index $strips $k]
            if {$code eq "-"} continue
            set net [dict get $names $code]
            lassign [dict get $tracks $net] offset height
            via1 $sx [expr {$cy + $offset}]
            line_add $index $net [expr {$cy + $offset}] $height $sx
        }

        # gates
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$left + ($i + 0.5) * $pitch}]
            # A bare gate pad is under the metal1 minimum area, so every pad grows outwards.
            rect m1 [expr {$gx - $pad_half}] [expr {$pad_top - 0.115}] \
                [expr {$gx + $pad_half}] [expr {$pad_top + 0.245}]
            rect m1 [expr {$gx - $pad_half}] [expr {$pad_bottom - 0.245}] \
                [expr {$gx + $pad_half}] [expr {$pad_bottom + 0.115}]
            set code [string index $gates $i]
            if {$code eq "-"} {
                # dummy to the ring
                set strip_left [expr {$gx - $pitch / 2.0}]
                set strip_right [expr {$gx + $pitch / 2.0}]
                set strip_end [expr {$cy + $w / 2.0}]
                if {$strip_left - $cx < 0.01 - $reach} {set strip_left [expr {$cx - $edge}]}
                if {$strip_right - $cx > $reach - 0.01} {set strip_right [expr {$cx + $edge}]}
                rect m1 [expr {$strip_left - 0.115}] [expr {$strip_end - 0.5}] \
                    [expr {$strip_right + 0.115}] $strip_end
                rect m1 [expr {$gx - $pad_half}] $strip_end [expr {$gx + $pad_half}] \
                    [expr {$pad_top + 0.245}]
                continue
            }
            set net [dict get $names $code]
            if {$net eq $top_gate} {
                set gy [expr {$pad_top + 0.03}]
            } else {
                set gy [expr {$pad_bottom - 0.03}]
            }
            via1 $gx $gy
            line_add $index $net $gy 0.4 $gx
        }
    }

    # tap ring
    box_at $cx $cy $cx $cy
    sky130::guard_ring [expr {2 * $edge}] [expr {$w + 2 * $ring_gap}] \
        [dict merge $sky130::ruleset $ring]
    foreach side {left right} sign {-1 1} {
        set sx [expr {$cx + $sign * $edge}]
        box_at [expr {$sx - 0.085}] [expr {$cy - $w / 2.0 + 0.06}] \
            [expr {$sx + 0.085}] [expr {$cy + $w / 2.0 - 0.06}]
        sky130::mcon_draw vert
        if {[dict exists $rails $side]} {
            set rail [dict get $rails $side]
            lassign [dict get $tracks $rail] offset height
            via1 $sx [expr {$cy + $offset}]
            line_add $index $rail [expr {$cy + $offset}] $height $sx
        }
    }
    return [list [expr {$cx - $edge}] [expr {$cy - $w / 2.0 - $ring_gap}] \
        [expr {$cx + $edge}] [expr {$cy + $w / 2.0 + $ring_gap}]]
}

# The n-well stands 0.4 um outside the ring centre line.
proc well {extent} {
    lassign $extent x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    return $extent
}

# NMOS SINKS
set sink_y [expr {0.6 + 4.2 + 0.785}]
set extent [row 3 sky130_fd_pr__nfet_01v8 8.4 1 11.5 $sink_y {
    {1 -2.535 -- -}
    {2 0 FVR GG}
    {1 2.535 -- -}
} {F foldsense V vss R foldref G vbn} {
    foldsense {3.8 0.4} foldref {3.8 0.4} vss {0 0.4}
} "" {left vss}]

# NMOS CASCODES AND PMOS MIRROR
# Both rows are centred on one line, so that out and mirror run straight across.
# The cascode ring shares its bottom edge with the sinks' ring, which ties it to vss.
set cascode_y [expr {[lindex $extent 3] + 1.2 + 0.785}]
row 2 sky130_fd_pr__nfet_01v8 2.4 0.5 11.5 $cascode_y {
    {1 -2.085 -- -}
    {1 -0.695 OF C}
    {1 0.695 RM C}
    {1 2.085 -- -}
} {O out F foldsense R foldref M mirror C vbnc} {
    out {0.52 0.3} mirror {0 0.3} foldsense {-0.52 0.3} foldref {0 0.3}
} "" {}

# The mirror gates get their own line, which joins the drain line at the right.
set mirror_ring [well [row 2 sky130_fd_pr__pfet_01v8 1.5 0.35 18.0 $cascode_y {
    {2 0 OVM GG}
} {O out V vdd M mirror G mirrorgate} {
    out {0.52 0.3} mirror {0 0.3} vdd {-0.52 0.3}
} mirrorgate {right vdd}]]

set joint [expr {18.0 + 0.64}]
line_reach 2 mirrorgate $joint
rect m2 [expr {$joint - 0.15}] [expr {$cascode_y - 0.15}] [expr {$joint + 0.15}] \
    [expr {[lindex [dict get $lines 2,mirrorgate] 0] + 0.2}]

# INPUT PAIR AND TAIL
# The pair's well is tied to common and stands apart from the tail's well on vdd,
# which runs on down over the mirror. The two rings are level at the bottom, so
# the tail centre sits 1 um above the pair's.
set base [expr {$cascode_y + 1.2 + 0.785 + 1.2}]
set pair_y [expr {$base + 5.83}]
well [row 1 sky130_fd_pr__pfet_01v8_lvt 10 0.35 11.5 $pair_y {
    {1 -2.2 -- -}
    {4 0 FCRCF ABBA}
    {1 2.2 -- -}
} {F foldsense C common R foldref A sense B ref} {
    foldsense {-4.6 0.4} foldref {-4.0 0.4} common {-3.4 0.4}
} sense {right common}]

well [row 1 sky130_fd_pr__pfet_01v8 12 0.75 18.4 [expr {$pair_y + 1.0}] {
    {2 0 VCV GG}
} {V vdd C common G vbp} {
    vdd {0 0.4} common {-4.4 0.4}
} "" {right vdd}]
lassign $mirror_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] $y2 [expr {$x2 + 0.4}] [expr {$base - 0.4}]

# COMPENSATION
# The top plate leaves over the bottom plate's contact and lands on the out riser.
set cap_x 3.25
set cap_y 24.5
set out_x 7.3
island sky130_fd_pr__cap_mim_m3_1 {w 4.5 l 4.5} $cap_x $cap_y
rect m4 [expr {$cap_x - 0.5}] [expr {$cap_y + 2.0}] [expr {$cap_x + 0.5}] [expr {$cap_y + 3.1}]
rect m4 [expr {$cap_x - 0.5}] [expr {$cap_y + 2.7}] [expr {$out_x + 0.2}] [expr {$cap_y + 3.1}]
via3 $out_x [expr {$cap_y + 2.9}]

# WIRING
# Metal3 runs vertically with a track for each net, and metal2 stays inside its row.
set risers [list \
    {vss 0.2 {3} bottom} \
    {vbn 0.9 {3} bottom} \
    {vbnc 1.6 {2} bottom} \
    {ref 2.3 {1} bottom} \
    [list out $out_x {2} top] \
    {foldsense 10.2 {1 2 3} ""} \
    {foldref 11.2 {1 2 3} ""} \
    {sense 12.5 {1} top} \
    {vbp 19.9 {1} bottom} \
    {vdd 20.6 {1 2} bottom} \
]
foreach riser $risers {
    lassign $riser net x rows end
    set low 1e9
    set high -1e9
    foreach index $rows {
        lassign [dict get $lines $index,$net] y
        via2 $x $y
        line_reach $index $net $x
        set low [expr {min($low, $y - 0.2)}]
        set high [expr {max($high, $y + 0.2)}]
    }
    if {$end eq "bottom"} {set low 0}
    if {$end eq "top"} {set high $top}
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# The vss riser runs on into the capacitor's bottom plate.
rect m3 0 0 0.4 [expr {$cap_y - 2.3}]

# The out pin sits over the core's cascode gate, clear of the pair.
rect m3 [expr {$out_x - 0.2}] [expr {$top - 0.4}] 10.7 $top

# vbpc has no device in this cell, so its pin is a bare stub.
rect m3 2.8 0 3.2 1.0

dict for {key value} $lines {
    lassign $value y height x1 x2
    rect m2 [expr {$x1 - 0.2}] [expr {$y - $height / 2.0}] [expr {$x2 + 0.2}] \
        [expr {$y + $height / 2.0}]
}

# PINS
# Ports are numbered in the schematic's order.
set order {sense ref out vbn vbp vbnc vbpc vdd vss}
set pins {
    {sense 12.5 top} {out 10.5 top}
    {vss 0.2 bottom} {vbn 0.9 bottom} {vbnc 1.6 bottom} {ref 2.3 bottom} {vbpc 3.0 bottom}
    {vbp 19.9 bottom} {vdd 20.6 bottom}
}
foreach pin $pins {
    lassign $pin net x end
    if {$end eq "bottom"} {
        box_at [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.3
    } else {
        box_at [expr {$x - 0.2}] [expr {$top - 0.3}] [expr {$x + 0.2}] $top
    }
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
}

save ota_nboost
gds write ota_nboost
quit -noprompt
