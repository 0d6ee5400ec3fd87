# Start from an empty cell, because load would read the last run's.
file delete -force bias.mag bias.gds
drc off
load bias

# GRID
# Every x below is measured from the centre line of the transistor column, every y from
# the bottom edge. The resistors sit to the left of the column and the capacitors to the right.
set mid 14.2
set edge 7.0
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

# The generator always draws centred on the origin of the edit cell, so each device
# is drawn alone in a scratch cell and copied in by its centre.
proc place {device x y parameters} {
    global part
    incr part
    load bias_part$part
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    load bias
    box_at $x $y $x $y
    dump bias_part$part child 0 0
}

# DEVICE ROWS
# One row of single-finger islands in its own tap ring, which it shares with the rows
# above and below. An island is {device w l left gate right}, packed from the left with
# 0.6 um between neighbouring strips and centred. A dash for a gate marks a dummy, a gate
# on the net of one of its own strips is a diode, and neighbouring strips on one net
# are joined in metal1. A strip or gate reaches metal2 only where its net has a track;
# bottom lists the gates that take their via on the lower pad.
proc row {index base islands tracks {bottom {}} {rails {}}} {
    global edge
    set first [lindex $islands 0 0]
    if {[string match *nfet* $first]} {
        set contact 0.275
        set ring {plus_diff_type psd plus_contact_type psc sub_type psub}
        set ring_net vss
    } else {
        set contact 0.32
        set ring {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        set ring_net vdd
    }
    set tall 0.0
    set span -0.6
    foreach item $islands {
        lassign $item device w l
        set tall [expr {max($tall, $w)}]
        set span [expr {$span + $l + 0.89}]
    }
    set ring_gap [expr {$contact + 0.51}]
    set y [expr {$base + $tall / 2.0 + $ring_gap}]

    set left [expr {-$span / 2.0}]
    set count [llength $islands]
    set previous {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $islands $i] device w l left_net gate right_net
        set pitch [expr {$l + 0.29}]
        set gx [expr {$left + $pitch / 2.0}]
        set right [expr {$left + $pitch}]
        set extra [expr {$l < 0.26 ? {min_allc 0} : {}}]
        place $device $gx $y [concat [list w $w l $l nf 1 guard 0] $extra]

        set pad_half [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]
        set pad_top [expr {$y + $w / 2.0 + $contact}]
        set pad_bottom [expr {$y - $w / 2.0 - $contact}]
        set half [expr {min($w / 2.0, 0.25)}]
        # A bare gate pad is under the metal1 minimum area, so every pad grows outwards.
        rect m1 [expr {$gx - $pad_half}] [expr {$pad_top - 0.115}] \
            [expr {$gx + $pad_half}] [expr {$pad_top + 0.245}]
        rect m1 [expr {$gx - $pad_half}] [expr {$pad_bottom - 0.245}] \
            [expr {$gx + $pad_half}] [expr {$pad_bottom + 0.115}]

        # gate
        if {$gate eq "-"} {
            set strip_left [expr {$i == 0 ? -$edge : $left}]
            set strip_right [expr {$i == $count - 1 ? $edge : $right}]
            set strip_end [expr {$y + $w / 2.0}]
            rect m1 [expr {$strip_left - 0.115}] [expr {$strip_end - 0.5}] \
                [expr {$strip_right + 0.115}] $strip_end
            rect m1 [expr {$gx - $pad_half}] $strip_end [expr {$gx + $pad_half}] \
                [expr {$pad_top + 0.245}]
        } elseif {$gate eq $left_net || $gate eq $right_net} {
            set sx [expr {$gate eq $left_net ? $left : $right}]
            rect m1 [expr {min($gx, $sx - 0.115)}] [expr {$y + $w / 2.0 - min(0.2, $w / 2.0)}] \
                [expr {max($gx, $sx + 0.115)}] [expr {$pad_top + 0.245}]
        } else {
            if {$gate in $bottom} {
                set gy [expr {$pad_bottom - 0.03}]
            } else {
                set gy [expr {$pad_top + 0.03}]
            }
            via1 $gx $gy
            line_add $index $gate $gy 0.4 $gx
        }

        # strips
        foreach net [list $left_net $right_net] sx [list $left $right] side {-1 1} {
            if {$net eq "-"} continue
            set outer [expr {($side < 0 && $i == 0) || ($side > 0 && $i == $count - 1)}]
            if {$side < 0 && $previous ne ""} {
                lassign $previous last_net last_x last_w
                if {$last_net eq $net} {
                    set join [expr {min(min($w, $last_w) / 2.0, 0.25)}]
                    rect m1 [expr {$last_x - 0.115}] [expr {$y - $join}] \
                        [expr {$sx + 0.115}] [expr {$y + $join}]
                    continue
                }
            }
            if {$outer && $net eq $ring_net} {
                rect m1 [expr {min($sx, $side * $edge) - 0.115}] [expr {$y - $half}] \
                    [expr {max($sx, $side * $edge) + 0.115}] [expr {$y + $half}]
                continue
            }
            if {![dict exists $tracks $net]} continue
            lassign [dict get $tracks $net] offset height
            set vx $sx
            if {abs($offset) + 0.13 > $w / 2.0 + 0.001} {
                # The track lies off this narrow strip, so an outer strip reaches it
                # through a metal1 tab on the far side from its gate.
                set vx [expr {$sx + $side * 0.5}]
                rect m1 [expr {min($sx, $vx - 0.13)}] [expr {$y - $half}] \
                    [expr {max($sx, $vx + 0.13)}] [expr {$y + $half}]
                rect m1 [expr {$vx - 0.13}] [expr {min($y - $half, $y + $offset - 0.13)}] \
                    [expr {$vx + 0.13}] [expr {max($y + $half, $y + $offset + 0.13)}]
            }
            via1 $vx [expr {$y + $offset}]
            line_add $index $net [expr {$y + $offset}] $height $vx
        }
        set previous [list $right_net $right $w]
        set left [expr {$right + 0.6}]
    }

    # tap ring
    box_at 0 $y 0 $y
    sky130::guard_ring [expr {2 * $edge}] [expr {$tall + 2 * $ring_gap}] \
        [dict merge $sky130::ruleset $ring]
    foreach side [list [expr {-$edge}] $edge] {
        box_at [expr {$side - 0.085}] [expr {$y - $tall / 2.0 + 0.06}] \
            [expr {$side + 0.085}] [expr {$y + $tall / 2.0 - 0.06}]
        sky130::mcon_draw vert
        foreach rail $rails {
            lassign [dict get $tracks $rail] offset height
            via1 $side [expr {$y + $offset}]
            line_add $index $rail [expr {$y + $offset}] $height $side
        }
    }
    return [expr {$y + $tall / 2.0 + $ring_gap}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# NMOS UNITS AND CASCODES
set next [row 1 0.5 [list \
    [list $nfet 6 1 - - -] \
    [list $nfet 6 1 vss vbn prefn] \
    [list $nfet 6 1 vss vbn vsetn] \
    [list $nfet 6 1 vss vbn pbcn] \
    [list $nfet 6 1 vss vbcm cmref] \
    [list $nfet 6 1 - - -] \
] {vss {0 0.6} prefn {1.2 0.4} vsetn {-1.2 0.4} pbcn {2.4 0.4} cmref {-2.4 0.4}} \
    vbcm vss]

set next [row 2 $next [list \
    [list $nfet 6 0.5 - - -] \
    [list $nfet 6 0.5 prefn vbnc vbp] \
    [list $nfet 6 0.5 vsetn vbnc ibias] \
    [list $nfet 6 0.5 pbcn vbnc vbpc] \
    [list $nfet 6 0.5 cmref vbnc vbcm] \
    [list $nfet 6 0.5 - - -] \
] {prefn {-0.35 0.4} vsetn {0.35 0.4} pbcn {-1.05 0.4} cmref {1.05 0.4}
    vbp {-1.75 0.4} ibias {1.75 0.4} vbpc {-2.45 0.4} vbcm {2.45 0.4}}]

# CLAMP AND INPUT COMMON MODE
set next [row 3 $next [list \
    [list $nfet 0.42 1 vss clampmid clampmid] \
    [list $nfet 0.42 1 clampmid ibias ibias] \
    [list $nfet 3.67 0.25 cmitail vcmi vcmi] \
] {ibias {0 0.26} cmitail {0.8 0.3} vcmi {-0.8 0.3}}]

# START-UP
# The sense gate takes vbnc from the diode beside it over a metal1 strap on the upper pads.
set base $next
set next [row 4 $base [list \
    [list $nfet 1 1 startx vbnc vss] \
    [list $nfet 0.7 0.5 vss vbnc vbnc] \
    [list $nfet 1 1 vbnc startx vdd] \
] {startx {-0.805 0.3} vss {0.25 0.3} vdd {-0.3 0.3}} startx vss]
set y [expr {$base + 0.5 + 0.785}]
rect m1 -1.64 [expr {$y + 0.66}] 0 [expr {$y + 0.87}]

# PMOS ROWS
set well_bottom [expr {$next + 0.8}]
set next [row 5 [expr {$next + 1.2}] [list \
    [list $pfet 0.42 8 vdd vss startx] \
    [list $plvt 1.35 0.35 vbpc vbpc vdd] \
] {startx {0 0.26} vbpc {-0.5 0.26}}]

set next [row 6 $next [list \
    [list $plvt 10 0.35 - - -] \
    [list $plvt 10 0.35 nbcsrc vbpc vbnc] \
    [list $plvt 10 0.38 vsetp vbpc vbp] \
    [list $plvt 10 0.35 cmisrc vbpc vcmi] \
    [list $plvt 10 0.35 cmsrc vbpc vbcm] \
    [list $plvt 10 0.35 - - -] \
] {nbcsrc {0.5 0.4} vsetp {-0.5 0.4} cmisrc {1.5 0.4} cmsrc {-1.5 0.4}
    vbnc {2.5 0.4} vbp {-2.5 0.4} vcmi {3.5 0.4} vbcm {-3.5 0.4}}]

set next [row 7 $next [list \
    [list $pfet 12 0.75 - - -] \
    [list $pfet 12 0.75 vdd vbp nbcsrc] \
    [list $pfet 12 0.75 vdd vbp vsetp] \
    [list $pfet 12 0.75 vdd vbp cmisrc] \
    [list $pfet 12 0.75 vdd vbp cmsrc] \
    [list $pfet 12 0.75 - - -] \
] {vdd {0 1.0} nbcsrc {1.5 0.4} vsetp {-1.5 0.4} cmisrc {3.0 0.4} cmsrc {-3.0 0.4}} \
    vbp vdd]

box_at [expr {-$edge - 0.6}] $well_bottom [expr {$edge + 0.6}] [expr {$next + 0.4}]
paint nwell

# RESISTORS
# Both stand on their lower heads in one tap ring. The lower heads feed cmitail and vbn,
# and the upper head of rcmi goes straight to the ring. The ring keeps 1.6 um from each
# centre line, because the resistors' p+ implant must clear the ring's by 0.38 um.
set res_bottom 1.4
set rcmi_x -12.3
set rcmi_length 54.05
set rnfilter_x -10.1
set res_ring_left -13.9
set res_ring_right -8.5
foreach {x l} [list $rcmi_x $rcmi_length $rnfilter_x 42] {
    place sky130_fd_pr__res_high_po_1p41 $x [expr {$res_bottom + ($l - 0.16) / 2.0 + 2.16}] \
        [list w 1.41 l $l guard 0]
}
set res_top [expr {$res_bottom + $rcmi_length - 0.16 + 4.32}]
set ring_top [expr {$res_top + 0.7}]
box_at [expr {($res_ring_left + $res_ring_right) / 2.0}] [expr {(0.5 + $ring_top) / 2.0}] \
    [expr {($res_ring_left + $res_ring_right) / 2.0}] [expr {(0.5 + $ring_top) / 2.0}]
sky130::guard_ring [expr {$res_ring_right - $res_ring_left}] [expr {$ring_top - 0.5}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
foreach side [list $res_ring_left $res_ring_right] {
    box_at [expr {$side - 0.085}] 1.0 [expr {$side + 0.085}] [expr {$ring_top - 0.5}]
    sky130::mcon_draw vert
}
rect m1 [expr {$res_ring_left - 0.115}] [expr {$res_top - 1.4}] [expr {$rcmi_x + 0.131}] \
    [expr {$res_top - 0.4}]

foreach {row net x y} [list low cmitail $rcmi_x 1.7 low vbn $rnfilter_x 3.2 \
    high ibias $rnfilter_x 47.1] {
    via1 $x $y
    line_add $row $net $y 0.26 $x
}
lassign [dict get $lines 1,vss] y
via1 $res_ring_right $y
line_reach 1 vss $res_ring_right

# CAPACITORS
# The bottom plates are vss. They abut the vss riser on their left and are joined in
# metal3 between the two, so their only other wiring is a metal4 strap from each top plate.
set plate_left 7.8
set cm_x [expr {$plate_left + 11 + 0.93}]
set cmi_x [expr {$plate_left + 16 + 0.93}]
place sky130_fd_pr__cap_mim_m3_1 $cm_x 11.5 {w 22 l 22}
place sky130_fd_pr__cap_mim_m3_1 $cmi_x 40.1 {w 32 l 32}
rect m3 $plate_left 22.7 [expr {$plate_left + 22 + 1.86}] 23.9

# WIRING
# Metal3 runs vertically with a track for each net, and metal2 stays inside its row
# except for the spurs from the resistor heads.
# Risers of nets that meet in different rows share a track.
set risers {
    {ibias -6.3 {2 3 high} 1}
    {vbn -5.4 {1 low} 1}
    {startx -5.4 {4 5} 0}
    {nbcsrc -5.4 {6 7} 0}
    {cmitail -4.5 {low 3} 0}
    {cmisrc -4.5 {6 7} 0}
    {vsetn -3.6 {1 2} 1}
    {cmsrc -3.6 {6 7} 0}
    {prefn -2.7 {1 2} 0}
    {pbcn -1.8 {1 2} 0}
    {cmref -0.9 {1 2} 0}
    {vbnc 0 {2 4 6} 1}
    {vbpc 0.9 {2 5 6} 1}
    {vbp 1.8 {2 6 7} 1}
    {vsetp 2.7 {6 7} 1}
    {vdd 3.6 {4 7} 1}
    {vbcm 4.5 {1 2 6} 1}
    {vcmi 5.4 {3 6} 1}
    {vss 7.6 {1 4 5} 1}
}
foreach riser $risers {
    lassign $riser net x rows pin
    set low 1e9
    set high -1e9
    foreach index $rows {
        lassign [dict get $lines $index,$net] y
        via2 $x $y
        line_reach $index $net $x
        set low [expr {min($low, $y - 0.2)}]
        set high [expr {max($high, $y + 0.2)}]
    }
    if {$pin} {set low 0}
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# top plate straps
foreach {x y plate} [list 4.5 11.5 [expr {$cm_x - 10.5}] 5.4 30.0 [expr {$cmi_x - 15.5}]] {
    via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.5}] $plate [expr {$y + 0.5}]
}

dict for {key value} $lines {
    lassign $value y height x1 x2
    rect m2 [expr {$x1 - 0.2}] [expr {$y - $height / 2.0}] [expr {$x2 + 0.2}] \
        [expr {$y + $height / 2.0}]
}

# PINS
# Every port leaves on metal3 at the bottom edge and is numbered in the schematic's order.
set order {ibias vbn vbp vbnc vbpc vsetn vsetp vbcm vcmi vdd vss}
foreach riser $risers {
    lassign $riser net x rows pin
    if {!$pin} continue
    box_at [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.3
    label $net c metal3
    port make [expr {[lsearch $order $net] + 1}]
}

save bias
gds write bias
quit -noprompt
