# Start from an empty cell, because load would read the last run's.
file delete -force ota_core.mag ota_core.gds
drc off
load ota_core

# GRID
# Every x below is measured from the cell's vertical centre line, every y from its bottom edge.
set mid 22.5
set top 73.0
set part 0
set lines [dict create]

proc box_at {x1 y1 x2 y2} {
    global mid
    box values [format %.3fum [expr {$mid + $x1}]] [format %.3fum $y1] \
        [format %.3fum [expr {$mid + $x2}]] [format %.3fum $y2]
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

# DEVICE ROWS
# The generator always draws centred on the origin of the edit cell, so each island
# is drawn alone in a scratch cell and copied in by its centre.
proc island {device w l nf x y extra} {
    global part
    incr part
    load ota_core_part$part
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0] $extra]
    load ota_core
    box_at $x $y $x $y
    dump ota_core_part$part child 0 0
}

# One row of islands in its own tap ring, which it shares with the rows above and below.
# An island is {nf x strips gates} with a letter for each strip and each finger, and
# names maps the letters to nets. A dash marks a dummy.
proc row {index device w l base islands names tracks top_gate bottom_gate {rail ""}} {
    if {[string match *nfet* $device]} {
        set contact 0.275
        set ring {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set contact 0.32
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    # At l = 0.25 the generator puts gate contacts on alternate ends. Every finger
    # gets both here, so that either gate line can reach it.
    set extra [expr {$l < 0.26 ? {min_allc 0} : {}}]
    set pitch [expr {$l + 0.29}]
    set pad_half [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
    set ring_gap [expr {$contact + 0.51}]
    set y [expr {$base + $w / 2.0 + $ring_gap}]
    set pad_top [expr {$y + $w / 2.0 + $contact}]
    set pad_bottom [expr {$y - $w / 2.0 - $contact}]
    set reach 0.0
    foreach item $islands {
        lassign $item nf x
        set reach [expr {max($reach, abs($x) + $nf * $pitch / 2.0)}]
    }
    set edge [expr {$reach + 0.6}]

    foreach item $islands {
        lassign $item nf x strips gates
        island $device $w $l $nf $x $y $extra
        set left [expr {$x - $nf * $pitch / 2.0}]

        # strips
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$left + $k * $pitch}]
            set code [string index $strips $k]
            if {$code eq "-"} continue
            set net [dict get $names $code]
            lassign [dict get $tracks $net] offset height
            if {$net in {vdd vss tailsource}} {
                # A rail strip takes a column of cuts as tall as its line.
                box_at [expr {$sx - 0.13}] [expr {$y + $offset - $height / 2.0 + 0.05}] \
                    [expr {$sx + 0.13}] [expr {$y + $offset + $height / 2.0 - 0.05}]
                sky130::via1_draw
            } else {
                via1 $sx [expr {$y + $offset}]
            }
            line_add $index $net [expr {$y + $offset}] $height $sx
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
                set strip_end [expr {$y + $w / 2.0}]
                if {abs($strip_left) > $reach - 0.01} {set strip_left [expr {-$edge}]}
                if {abs($strip_right) > $reach - 0.01} {set strip_right $edge}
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
    box_at 0 $y 0 $y
    sky130::guard_ring [expr {2 * $edge}] [expr {$w + 2 * $ring_gap}] \
        [dict merge $sky130::ruleset $ring]
    foreach side [list [expr {-$edge}] $edge] {
        box_at [expr {$side - 0.085}] [expr {$y - $w / 2.0 + 0.06}] \
            [expr {$side + 0.085}] [expr {$y + $w / 2.0 - 0.06}]
        sky130::mcon_draw vert
        if {$rail ne ""} {
            lassign [dict get $tracks $rail] offset height
            via1 $side [expr {$y + $offset}]
            line_add $index $rail [expr {$y + $offset}] $height $side
        }
    }
    return [expr {$y + $w / 2.0 + $ring_gap}]
}

# NMOS SINKS, CASCODES, TAIL AND INPUT PAIR
set next [row 1 sky130_fd_pr__nfet_01v8 6 1 0.5 {
    {1 -20.595 -- -}
    {30 0 PsNsNsPsPsNsNsPsNsPsPsNsNsPsPsN VCVVCVCCVCVVCVCCVCVVCVCCVCVVCV}
    {1 20.595 -- -}
} {P sinkp N sinkn s vss V vbn C cmc} {
    sinkp {1.6 0.4} vss {0 1.0} sinkn {-1.6 0.4}
} vbn cmc vss]

set next [row 2 sky130_fd_pr__nfet_01v8 5 0.25 $next {
    {1 -7.17 -- -}
    {5 -4.95 OSOSOS AAAAA}
    {5 -1.65 sososo BBBBB}
    {5 1.65 ososos BBBBB}
    {5 4.95 SOSOSO AAAAA}
    {1 7.17 -- -}
} {S sinkp O outp s sinkn o outn A ncascp B ncascn} {
    outp {1.5 0.4} sinkp {0.5 0.4} sinkn {-0.5 0.4} outn {-1.5 0.4}
} ncascp ncascn]

set next [row 3 sky130_fd_pr__nfet_01v8 6 1 $next [list \
    [list 30 0 [string repeat ZT 15]Z [string repeat G 30]] \
] {T tail Z tailsource G vbn} {
    tail {1.2 0.6} tailsource {-1.2 1.0}
} vbn ""]

# Two-finger units ABBAABBA over BAABBAAB, with A for xinp
foreach index {4 5} units {ABBAABBA BAABBAAB} {
    set strips T
    set gates ""
    foreach unit [split $units ""] {
        append strips [string map {A nT B pT} $unit]
        append gates [string map {A II B JJ} $unit]
    }
    set next [row $index sky130_fd_pr__nfet_01v8 3.44 0.25 $next [list \
        {1 -5.19 -- -} [list 16 0 $strips $gates] {1 5.19 -- -} \
    ] {T tail n foldn p foldp I inp J inn} {
        foldn {1.08 0.4} tail {0 0.56} foldp {-1.08 0.4}
    } inp inn]
}

# PMOS CASCODES AND SOURCES
set well_bottom [expr {$next + 0.8}]
set next [row 6 sky130_fd_pr__pfet_01v8_lvt 10 0.35 [expr {$next + 1.2}] {
    {1 -12.02 -- -}
    {4 -9.82 OFOFO AAAA}
    {8 -5.38 ofofofofo BBBBBBBB}
    {3 -1.26 OFOF AAA}
    {3 1.26 fofo BBB}
    {8 5.38 OFOFOFOFO AAAAAAAA}
    {4 9.82 ofofo BBBB}
    {1 12.02 -- -}
} {F foldp O outp f foldn o outn A pcascp B pcascn} {
    foldp {3.0 0.4} outp {1.0 0.4} outn {-1.0 0.4} foldn {-3.0 0.4}
} pcascp pcascn]

# The drain strips swap sides between the two rows, and the end fingers are dummies.
foreach index {7 8} drains {PNNPPNNPPNNPPNN NPPNNPPNNPPNNPP} {
    set strips -V
    foreach drain [split $drains ""] {
        append strips ${drain}V
    }
    append strips -
    set next [row $index sky130_fd_pr__pfet_01v8 12 0.75 $next [list \
        [list 32 0 $strips -[string repeat G 30]-] \
    ] {V vdd P foldp N foldn G vbp} {
        foldp {3.5 0.4} vdd {0 1.0} foldn {-3.5 0.4}
    } vbp "" vdd]
}

box_at -17.65 $well_bottom 17.65 [expr {$next + 0.4}]
paint nwell

# WIRING
# Metal3 runs vertically with a track for each net, and metal2 stays inside its row.
set risers {
    {tail -3 {3 4 5} ""}
    {tail 3 {3 4 5} ""}
    {foldp -10 {4 5 6 7 8} top}
    {foldn 10 {4 5 6 7 8} top}
    {pcascp -12 {6} top}
    {pcascn 12 {6} top}
    {outp -7.2 {2 6} ""}
    {outn -8.0 {2 6} ""}
    {sinkp -10 {1 2} bottom}
    {sinkn 10 {1 2} bottom}
    {ncascp -12 {2} bottom}
    {ncascn 12 {2} bottom}
    {inp -0.5 {4 5} ""}
    {inn 0.5 {4 5} ""}
    {vbn -9 {1 3} ""}
    {vbp 9 {7 8} ""}
}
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

# RAIL STRAPS
# Every source and sink row gets a metal4 strap, fed from the row's metal2 rail line through
# via2 and via3 arrays that sit between the metal3 risers. The strap runs out to its pin at
# the cell's edge, and a spine joins the two source rows at theirs.
proc strap {index net xs side half} {
    global lines mid
    lassign [dict get $lines $index,$net] y
    foreach x $xs {
        line_reach $index $net $x
        box_at [expr {$x - 0.54}] [expr {$y - 0.34}] [expr {$x + 0.54}] [expr {$y + 0.34}]
        sky130::via2_draw
        box_at [expr {$x - 0.56}] [expr {$y - 0.36}] [expr {$x + 0.56}] [expr {$y + 0.36}]
        sky130::via3_draw
    }
    set far [expr {[tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]] + 0.8}]
    if {$side eq "left"} {
        rect m4 -$mid [expr {$y - $half}] $far [expr {$y + $half}]
    } else {
        rect m4 -$far [expr {$y - $half}] $mid [expr {$y + $half}]
    }
    return $y
}

set sink_y [strap 1 vss {-18 -15 -7.8 -3.9 0 3.9 7.8 15 18} left 2.5]
set tail_y [strap 3 tailsource {-18 -15 -12 -5.1 0 5.1 12 15 18} left 2.5]
set source_ys {}
foreach index {7 8} {
    lappend source_ys [strap $index vdd {-16 -13.5 -7.8 -3.9 0 3.9 7.8 13.5 16} right 3.0]
}
lassign $source_ys source_low source_high
rect m4 [expr {$mid - 3.0}] [expr {$source_low - 3.0}] $mid [expr {$source_high + 3.0}]

# The outputs climb on the left of the pair and both inputs leave on the right, so that no
# input line crosses an output riser.
set sides {
    {inp 5 right} {inn 5 right} {outp 2 left} {outn 2 right}
    {vbn 3 left} {cmc 1 right} {vbp 8 right}
}
foreach pin $sides {
    lassign $pin net index side
    line_reach $index $net [expr {$side eq "left" ? -$mid : $mid}]
}

dict for {key value} $lines {
    lassign $value y height x1 x2
    set x1 [expr {max($x1 - 0.2, -$mid)}]
    set x2 [expr {min($x2 + 0.2, $mid)}]
    rect m2 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

# PINS
# Ports are numbered in the schematic's order.
set order {inp inn outp outn cmc tailsource foldp foldn sinkp sinkn pcascp pcascn
    ncascp ncascn vbn vbp vdd vss}
foreach pin $sides {
    lassign $pin net index side
    lassign [dict get $lines $index,$net] y height
    set low [expr {$y - $height / 2.0}]
    set high [expr {$y + $height / 2.0}]
    if {$side eq "left"} {
        box_at -$mid $low [expr {0.3 - $mid}] $high
    } else {
        box_at [expr {$mid - 0.3}] $low $mid $high
    }
    label $net c metal2
    port make [expr {[lsearch $order $net] + 1}]
}
foreach {net y half} [list vss $sink_y 2.5 tailsource $tail_y 2.5] {
    box_at -$mid [expr {$y - $half}] [expr {0.3 - $mid}] [expr {$y + $half}]
    label $net c metal4
    port make [expr {[lsearch $order $net] + 1}]
}
box_at [expr {$mid - 0.3}] [expr {$source_low - 3.0}] $mid [expr {$source_high + 3.0}]
label vdd c metal4
port make [expr {[lsearch $order vdd] + 1}]
foreach riser $risers {
    lassign $riser net x rows end
    if {$end eq "bottom"} {
        box_at [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.3
    } elseif {$end eq "top"} {
        box_at [expr {$x - 0.2}] [expr {$top - 0.3}] [expr {$x + 0.2}] $top
    } else {
        continue
    }
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
}

save ota_core
gds write ota_core
quit -noprompt
