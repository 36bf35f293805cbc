# DRAWING HELPERS
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vertical m2 line, 0.26 um wide
proc vline {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m2 line from a device pin to a track, with the via onto the track
proc drop {x y_pin y_track} {
    vline $x $y_pin $y_track
    via2 $x $y_track
}

# Drop onto a metal4 track; the pad makes the metal3 minimum area
proc drop_out {x y_pin y_track} {
    drop $x $y_pin $y_track
    rect metal3 [expr {$x - 0.25}] [expr {$y_track - 0.25}] [expr {$x + 0.25}] [expr {$y_track + 0.25}]
    via3 $x $y_track
}

proc place {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Tap strip stacked up to metal2, and to a metal3 track where top is metal3
proc tap {diff contact x1 x2 yc top} {
    rect $diff $x1 [expr {$yc - 0.4}] $x2 [expr {$yc + 0.4}]
    rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.25}] [expr {$x2 - 0.2}] [expr {$yc + 0.25}]
    rect locali [expr {$x1 + 0.1}] [expr {$yc - 0.3}] [expr {$x2 - 0.1}] [expr {$yc + 0.3}]
    rect viali [expr {$x1 + 0.3}] [expr {$yc - 0.2}] [expr {$x2 - 0.3}] [expr {$yc + 0.2}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$yc - 0.4}] [expr {$x2 - 0.1}] [expr {$yc + 0.4}]
    rect via1 [expr {$x1 + 0.3}] [expr {$yc - 0.13}] [expr {$x2 - 0.3}] [expr {$yc + 0.13}]
    rect metal2 [expr {$x1 + 0.1}] [expr {$yc - 0.3}] [expr {$x2 - 0.1}] [expr {$yc + 0.3}]
    if {$top eq "metal3"} {
        rect via2 [expr {$x1 + 0.3}] [expr {$yc - 0.14}] [expr {$x2 - 0.3}] [expr {$yc + 0.14}]
    }
}
proc ptap {x1 x2 yc} { tap psubdiff psubdiffcont $x1 $x2 $yc metal3 }
proc ntap {x1 x2 yc} { tap nsubdiff nsubdiffcont $x1 $x2 $yc metal2 }

# Tap strip that stops at metal1, for rows crossed by m2 lines
proc tap_m1 {diff contact x1 x2 yc} {
    rect $diff $x1 [expr {$yc - 0.35}] $x2 [expr {$yc + 0.35}]
    rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.2}] [expr {$x2 - 0.2}] [expr {$yc + 0.2}]
    rect locali $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
    rect viali [expr {$x1 + 0.3}] [expr {$yc - 0.15}] [expr {$x2 - 0.3}] [expr {$yc + 0.15}]
    rect metal1 $x1 [expr {$yc - 0.35}] $x2 [expr {$yc + 0.35}]
}

# DEVICE PROTOTYPES
# Generated once, then placed as instances of the same cell
load vm_proto -force -quiet
set prototypes {
    gm   nfet {w 1 l 0.15 nf 2}
    leg  nfet {w 4 l 0.3 nf 2}
    cap  nfet {w 1.8 l 0.15 nf 1}
    half nfet {w 2 l 0.15 nf 1}
    pref pfet {w 16 l 1.2 nf 4}
    pcm  pfet {w 4 l 0.3 nf 4}
}
set offset 0
foreach {kind device parameters} $prototypes {
    box values [um $offset] 0 [um $offset] 0
    magic::gencell sky130::sky130_fd_pr__${device}_01v8 proto_$kind {*}$parameters guard 0
    set def($kind) [instance list celldef proto_$kind]
    incr offset 20
}
box values [um $offset] 0 [um $offset] 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 proto_res l 2.25 guard 0
set def(res) [instance list celldef proto_res]

# ROW GEOMETRY
# Column frame of the I row, y growing away from the output tracks
set pitch 7.6
set y_out 0.9
set y_quad 1.4
set y_sign_b 5.8
set y_sign 6.8
set y_gm 8.6
set y_shield_low 9.3
set y_inp 10.5
set y_vcas 11.7
set y_inn 12.9
set y_shield_high 14.1
set y_cap 16.2
set y_leg 25.0
set y_vss_leg 25.65
set y_shield_gate 28.5
for {set bit 0} {$bit < 5} {incr bit} {
    set y_on($bit) [expr {18.5 + 1.3 * $bit}]
    set y_gate($bit) [expr {29.7 + 1.2 * $bit}]
}
set y_vss_top 36.3
set y_tap_low 6.3
set y_cm_vcas 5.8
set y_cm_vss 6.8
for {set bit 0} {$bit < 4} {incr bit} { set y_cm_gate($bit) [expr {10.5 + 0.9 * $bit}] }

# UNIT MACROS
# Two-finger gm unit. The poly bridge joins the two gates, whose contacts alternate ends.
# Source on an m2 bar above the centre, drain via below it, gate via on the top contact.
proc gm_unit {x y} {
    place $::def(gm) $x $y
    rect poly [expr {$x - 0.315}] [expr {$y + 0.61}] [expr {$x + 0.075}] [expr {$y + 0.76}]
    via1 [expr {$x - 0.48}] [expr {$y + 0.26}]
    via1 [expr {$x + 0.48}] [expr {$y + 0.26}]
    rect metal2 [expr {$x - 0.61}] [expr {$y + 0.1}] [expr {$x + 0.61}] [expr {$y + 0.42}]
    via1 $x [expr {$y - 0.26}]
    rect metal1 [expr {$x + 0.095}] [expr {$y + 0.66}] [expr {$x + 0.385}] [expr {$y + 0.98}]
    via1 [expr {$x + 0.24}] [expr {$y + 0.82}]
    rect metal1 [expr {$x - 0.385}] [expr {$y - 0.98}] [expr {$x - 0.095}] [expr {$y - 0.66}]
}

# Tail leg unit: source bar above the centre, drain via below, gate strap over the top contacts
proc leg_unit {x y} {
    place $::def(leg) $x $y
    via1 [expr {$x - 0.59}] [expr {$y + 0.65}]
    via1 [expr {$x + 0.59}] [expr {$y + 0.65}]
    rect metal2 [expr {$x - 0.72}] [expr {$y + 0.45}] [expr {$x + 0.72}] [expr {$y + 0.85}]
    via1 $x [expr {$y - 1.0}]
    rect metal1 [expr {$x - 0.44}] [expr {$y + 2.16}] [expr {$x + 0.44}] [expr {$y + 2.5}]
    via1 $x [expr {$y + 2.33}]
    rect metal1 [expr {$x - 0.44}] [expr {$y - 2.5}] [expr {$x + 0.44}] [expr {$y - 2.16}]
}

# Input capacitance holder: drain and source are both the on net, so m1 joins them
proc cap_unit {x y} {
    place $::def(cap) $x $y
    rect metal1 [expr {$x - 0.335}] [expr {$y - 0.3}] [expr {$x + 0.335}] [expr {$y + 0.3}]
    via1 $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 1.38}] [expr {$x + 0.145}] [expr {$y - 1.06}]
    via1 $x [expr {$y - 1.22}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 1.06}] [expr {$x + 0.145}] [expr {$y + 1.38}]
}

# Common-mode half unit: drain via on the left strip, source via on the right, gate via on top
proc half_unit {x y} {
    place $::def(half) $x $y
    via1 [expr {$x - 0.22}] [expr {$y - 0.5}]
    via1 [expr {$x + 0.22}] [expr {$y - 0.5}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 1.16}] [expr {$x + 0.145}] [expr {$y + 1.48}]
    via1 $x [expr {$y + 1.32}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 1.48}] [expr {$x + 0.145}] [expr {$y - 1.16}]
}

# Two substrate tap strips a column keep every n diffusion within the latch-up distance.
# The lower one runs through the sign tracks and joins its neighbours into one strip a row.
proc column_tap {} {
    ptap 0.4 [expr {$::pitch - 0.4}] $::y_vss_top
    tap_m1 psubdiff psubdiffcont 0 $::pitch $::y_tap_low
}

# COLUMN CELLS
# One output track a side is shared by both rows, so the outn drops of the I row and the outp
# drops of the Q row cross the axis. Each row then needs its own cell.
proc out_tracks {row} {
    if {$row eq "i"} { set sign 1 } else { set sign -1 }
    return [list [expr {$sign * $::y_out}] [expr {-$sign * $::y_out}]]
}

# Gilbert slice of one bit: sign quad, gm pair, capacitance holders and its own tail leg
proc slice_column {bit row} {
    global y_quad y_sign y_sign_b y_gm y_inp y_inn y_cap y_on y_leg y_vss_leg y_gate
    lassign [out_tracks $row] y_outp y_outn
    load vm_slice${bit}_$row -force -quiet
    foreach {x out sign} [list 1.1 $y_outp $y_sign_b 2.9 $y_outn $y_sign 4.7 $y_outn $y_sign_b 6.5 $y_outp $y_sign] {
        gm_unit $x $y_quad
        drop_out $x [expr {$y_quad - 0.26}] $out
        drop [expr {$x + 0.24}] [expr {$y_quad + 0.82}] $sign
    }
    rect metal2 0.49 [expr {$y_quad + 0.1}] 3.51 [expr {$y_quad + 0.42}]
    rect metal2 4.09 [expr {$y_quad + 0.1}] 7.11 [expr {$y_quad + 0.42}]

    foreach {x in} [list 2.2 $y_inp 5.8 $y_inn] {
        gm_unit $x $y_gm
        vline $x [expr {$y_quad + 0.1}] [expr {$y_gm - 0.26}]
        drop_out [expr {$x + 0.24}] [expr {$y_gm + 0.82}] $in
    }
    rect metal2 1.59 [expr {$y_gm + 0.1}] 6.41 [expr {$y_gm + 0.42}]

    foreach {x in} [list 1.2 $y_inp 6.8 $y_inn] {
        cap_unit $x $y_cap
        drop_out $x [expr {$y_cap - 1.22}] $in
        drop $x $y_cap $y_on($bit)
    }
    rect metal3 5.79 [expr {$y_inn - 0.25}] 7.05 [expr {$y_inn + 0.25}]  ;# one pad for both inn drops, closer than the metal3 spacing

    leg_unit 4.0 $y_leg
    vline 4.0 [expr {$y_gm + 0.1}] [expr {$y_leg - 1.0}]
    via2 4.0 $y_vss_leg
    drop 4.0 [expr {$y_leg + 2.33}] $y_gate($bit)
    column_tap
}

# Dummy units on vss. They fill the quad, gm and holder rows of the columns that have no slice,
# so every slice sees the same neighbours.
proc dummy_quads {} {
    global y_quad y_tap_low
    foreach x {1.1 2.9 4.7 6.5} { gm_unit $x $y_quad }
    rect metal2 0.49 [expr {$y_quad - 0.42}] 7.11 [expr {$y_quad + 0.98}]
    vline 4.0 [expr {$y_quad + 0.98}] $y_tap_low
    via1 4.0 $y_tap_low
}

proc dummy_gm_pair {} {
    global y_gm y_shield_low
    foreach x {2.2 5.8} {
        gm_unit $x $y_gm
        rect metal2 [expr {$x - 0.61}] [expr {$y_gm - 0.42}] [expr {$x + 0.61}] [expr {$y_gm + 0.98}]
        via2 $x $y_shield_low
    }
}

proc dummy_holders {} {
    global y_cap y_shield_high
    foreach x {1.2 6.8} {
        cap_unit $x $y_cap
        rect metal2 [expr {$x - 0.13}] [expr {$y_cap - 1.38}] [expr {$x + 0.13}] [expr {$y_cap + 0.16}]
        vline $x $y_shield_high [expr {$y_cap - 1.22}]
        via2 $x $y_shield_high
    }
}

# Bit diode of the tail DAC in the leg position, with its two cascodes in the gm positions.
# Every diode keeps its drain to its own column, so no drain track runs inside a bit's loop.
proc diode_column {bit} {
    global y_gm y_vcas y_leg y_vss_leg y_gate
    load vm_diode$bit -force -quiet
    dummy_quads
    foreach x {2.2 5.8} {
        gm_unit $x $y_gm
        vline $x 7.15 [expr {$y_gm - 0.26}]
        drop [expr {$x + 0.24}] [expr {$y_gm + 0.82}] $y_vcas
    }
    rect metal2 1.59 [expr {$y_gm + 0.1}] 6.41 [expr {$y_gm + 0.42}]
    rect metal2 0.37 7.15 5.93 7.45
    drop 0.5 7.15 $y_gate($bit)
    dummy_holders

    leg_unit 4.0 $y_leg
    vline 4.0 [expr {$y_gm + 0.1}] [expr {$y_leg - 1.0}]
    via2 4.0 $y_vss_leg
    drop 4.0 [expr {$y_leg + 2.33}] $y_gate($bit)
    column_tap
}

# Dummy column at an array end
proc dummy_column {} {
    global y_leg y_vss_leg
    load vm_dummy -force -quiet
    dummy_quads
    dummy_gm_pair
    dummy_holders
    leg_unit 4.0 $y_leg
    vline 4.0 [expr {$y_leg - 1.16}] [expr {$y_leg + 2.49}]
    via2 4.0 $y_vss_leg
    column_tap
}

# Common-mode half-unit leg under a cascode
proc cm_leg {ox bit} {
    global y_quad y_gm y_cm_vss y_cm_gate
    set x [expr {$ox + 1.0}]
    half_unit $x $y_gm
    vline [expr {$x - 0.22}] [expr {$y_quad + 0.1}] [expr {$y_gm - 0.34}]
    drop [expr {$x + 0.22}] [expr {$y_gm - 0.66}] $y_cm_vss
    drop $x [expr {$y_gm + 1.32}] $y_cm_gate($bit)
}

# Common-mode leg and its cascode top, one output side
proc cm_pair {ox bit out} {
    global y_quad y_gm y_cm_vcas y_cm_vss y_cm_gate
    set x [expr {$ox + 1.1}]
    gm_unit $x $y_quad
    drop_out $x [expr {$y_quad - 0.26}] $out
    drop [expr {$x + 0.24}] [expr {$y_quad + 0.82}] $y_cm_vcas
    cm_leg $ox $bit
}

# Common-mode bit diode and its cascode; the cascode drain goes round on the west or east side
proc cm_diode {ox bit side} {
    global y_quad y_gm y_cm_vcas y_cm_vss y_cm_gate
    set x [expr {$ox + 1.1}]
    gm_unit $x $y_quad
    drop [expr {$x + 0.24}] [expr {$y_quad + 0.82}] $y_cm_vcas
    if {$side eq "west"} { set route [expr {$ox + 0.2}] } else { set route [expr {$ox + 2.0}] }
    set y_jog [expr {$y_quad - 0.9}]
    vline $x $y_jog [expr {$y_quad - 0.26}]
    rect metal2 [expr {min($route, $x) - 0.13}] $y_jog [expr {max($route, $x) + 0.13}] [expr {$y_jog + 0.3}]
    drop $route $y_jog $y_cm_gate($bit)
    cm_leg $ox $bit
}

# Dummy common-mode legs, every terminal on vss through one m2 plate
proc cm_dummy_half {x} {
    global y_gm y_cm_vss
    half_unit $x $y_gm
    rect metal2 [expr {$x - 0.35}] [expr {$y_gm - 0.66}] [expr {$x + 0.35}] [expr {$y_gm + 1.48}]
    drop $x [expr {$y_gm - 0.66}] $y_cm_vss
}

proc cm_dummy_pair {ox} {
    cm_dummy_half [expr {$ox + 1.0}]
    cm_dummy_half [expr {$ox + 2.8}]
}

# Common-mode column of two pair slots, each a bit number or d for a dummy pair
proc cm_column {name slots row} {
    lassign [out_tracks $row] y_outp y_outn
    load $name -force -quiet
    set ox 0
    foreach bit $slots {
        if {$bit eq "d"} {
            cm_dummy_pair $ox
        } else {
            cm_pair $ox $bit $y_outp
            cm_pair [expr {$ox + 1.8}] $bit $y_outn
        }
        set ox [expr {$ox + 3.6}]
    }
    column_tap
}

# Middle common-mode column of each row. The bit 0 pair sits in the middle of the I row, and the
# two bit 3 diodes lie diagonally across both rows, so their shared drain crosses the axis on metal3.
# The Q slot under the bit 0 outn drop holds a dummy, because that drop crosses the axis.
proc cm_diode_columns {} {
    lassign [out_tracks i] y_outp y_outn
    load vm_cmdiode_a -force -quiet
    cm_diode 0 3 west
    cm_pair 1.8 0 $y_outp
    cm_pair 3.6 0 $y_outn
    cm_diode 5.4 0 east
    column_tap
    load vm_cmdiode_b -force -quiet
    cm_diode 0 1 west
    cm_diode 1.8 2 west
    cm_dummy_half 4.6
    cm_diode 5.4 3 west
    column_tap
}

for {set bit 0} {$bit < 5} {incr bit} {
    slice_column $bit i
    slice_column $bit q
    diode_column $bit
}
dummy_column
cm_diode_columns
cm_column vm_cmdummy {d d} i

# Common-mode pair slots, both rows on one x axis. Bits 3, 2 and 1 are centred on the middle
# column in both rows, and the two dummy pairs take the slots left by bit 0.
set cm_slots(i) {{3 2} {1 3} {3 d} {2 3}}
set cm_slots(q) {{3 2} {d 3} {3 1} {2 3}}
foreach row {i q} {
    set column 0
    foreach slots $cm_slots($row) {
        cm_column vm_cm${column}_$row $slots $row
        incr column
    }
}

# ARRAY ORDER
# Forty units a DAC, symmetric about the centre where the counts allow. s is a slice, d a bit diode.
set half_order {s4 s3 d4 s4 s2 s4 d3 s3 s4 s1 s4 d4 s3 s2 s4 s3 s4 s4 s0 d1}
set other_half {d2 d0 s4 s4 s3 s4 s2 s3 d4 s4 s1 s4 s3 d3 s4 s2 s4 d4 s3 s4}
set order [concat dummy dummy $half_order $other_half dummy dummy]

# Bit centroids
# Write no GDS if the legs and diodes of a bit, taken together, sit more than half a column off
# the centre. LVS cannot see a swapped entry in the order.
set centre [expr {([llength $order] - 1) / 2.0}]
for {set bit 0} {$bit < 5} {incr bit} {
    set columns [lsearch -all -regexp $order "^\[sd\]$bit\$"]
    set first($bit) [lindex $columns 0]
    set last($bit) [lindex $columns end]
    set centroid [expr {[tcl::mathop::+ {*}$columns] / double([llength $columns])}]
    if {abs($centroid - $centre) > 0.5} {
        puts stderr [format "REFUSED: bit %d centroid at column %.2f, centre %.2f" $bit $centroid $centre]
        exit 1
    }
}

# Pfet order of a tail DAC: reference in the middle, feeds mirrored about it, a dummy at each end
set pfet_half {f1 f4 f3 f2 f4 f0 f4 f3 f4 r}
set pfet_order [concat dummy $pfet_half [lreverse $pfet_half] dummy]

set x_gap [expr {[llength $order] * $pitch}]
set x_cm [expr {$x_gap + 8.0}]
# Common-mode columns: the diodes in the middle, a dummy column at each end
set cm_i {vm_cmdummy vm_cm0_i vm_cm1_i vm_cmdiode_a vm_cm2_i vm_cm3_i vm_cmdummy}
set cm_q {vm_cmdummy vm_cm0_q vm_cm1_q vm_cmdiode_b vm_cm2_q vm_cm3_q vm_cmdummy}
set x_cm_end [expr {$x_cm + [llength $cm_i] * $pitch}]
set x_load [expr {$x_cm_end + 2.0}]
set x_end [expr {$x_load + 20.0}]

# Pfet rows
set y_feed0 38.1
set y_pref 51.6
set y_pcm 47.6
set y_iref 61.1
set y_vdd 62.1
set y_ntap 63.3
set y_ntap_low(pref) 42.3
set y_ntap_low(pcm) 44.0

# TOP CELL
load vm_core -force -quiet

# Both rows; the Q row is the I row mirrored about the output tracks
foreach {side sign orient} {i 1 0 q -1 v} {
    set column 0
    foreach unit $order {
        switch -glob $unit {
            dummy { set cell vm_dummy }
            s* { set cell vm_slice[string index $unit 1]_$side }
            d* { set cell vm_diode[string index $unit 1] }
        }
        place $cell [expr {$column * $pitch}] 0 $orient
        incr column
    }
    set column 0
    foreach cell [set cm_$side] {
        place $cell [expr {$x_cm + $column * $pitch}] 0 $orient
        incr column
    }
}

# Shared drain of the two cm bit 3 diodes
set x_cm_diode [expr {$x_cm + 3 * $pitch}]
set x1 [expr {$x_cm_diode + 1.1}]
set x2 [expr {$x_cm_diode + 6.5}]
set y_source [expr {$y_quad + 0.26}]
via2 $x1 $y_source
via2 $x2 [expr {-$y_source}]
rect metal2 [expr {$x1 - 0.45}] [expr {$y_quad + 0.1}] [expr {$x1 + 0.14}] [expr {$y_source + 0.19}]
rect metal2 [expr {$x2 - 0.45}] [expr {-$y_quad - 0.1}] [expr {$x2 + 0.14}] [expr {-$y_source - 0.19}]
rect metal3 [expr {$x1 - 0.15}] -0.15 [expr {$x1 + 0.15}] $y_source
rect metal3 [expr {$x1 - 0.15}] -0.15 [expr {$x2 + 0.15}] 0.15
rect metal3 [expr {$x2 - 0.15}] [expr {-$y_source}] [expr {$x2 + 0.15}] 0.15

# Row tracks, drawn in the I frame and mirrored for Q
proc track {sign y half x1 x2 {name ""} {layer metal3}} {
    set y [expr {$sign * $y}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {$name ne ""} {
        label_port $name $layer $x1 [expr {$y - $half}] [expr {$x1 + 2.0}] [expr {$y + $half}]
    }
}

set y_outp $y_out
set y_outn [expr {-$y_out}]

# The gm inputs run on metal4 over the slice columns alone, away from the metal3 shields and vcas
# and two levels above the m2 drops, because their wiring capacitance loads the balun outputs.
set slice_columns [lsearch -all -glob $order s*]
set x_slices [expr {[lindex $slice_columns 0] * $pitch}]
set x_slices_end [expr {([lindex $slice_columns end] + 1) * $pitch}]
# The output tracks run on metal4, where the m2 drops of the other side cross them with less
# capacitance. They step down to metal3 under the risers in the gap and in the last cm column.
foreach {y x_stop} [list $y_outp [expr {$x_load + 8.0}] $y_outn [expr {$x_load + 17.0}]] {
    rect metal4 $x_slices [expr {$y - 0.2}] [expr {$x_gap + 1.0}] [expr {$y + 0.2}]
    rect metal3 [expr {$x_gap + 0.4}] [expr {$y - 0.2}] [expr {$x_gap + 7.6}] [expr {$y + 0.2}]
    rect metal4 [expr {$x_gap + 7.0}] [expr {$y - 0.2}] [expr {$x_cm_end - 2.5}] [expr {$y + 0.2}]
    rect metal4 [expr {$x_cm_end - 1.5}] [expr {$y - 0.2}] $x_stop [expr {$y + 0.2}]
    via3 [expr {$x_gap + 0.7}] $y
    via3 [expr {$x_gap + 7.3}] $y
}

foreach {side sign in_p in_n} {i 1 gip gin q -1 gqp gqn} {
    track $sign $y_sign_b 0.3 0 $x_gap ${side}_straight
    track $sign $y_sign 0.3 0 $x_gap ${side}_cross
    track $sign $y_shield_low 0.25 -1.0 $x_gap
    track $sign $y_inp 0.17 $x_slices $x_slices_end $in_p metal4
    track $sign $y_vcas 0.25 0 [expr {$x_gap + 1.7}]
    track $sign $y_inn 0.17 $x_slices $x_slices_end $in_n metal4
    track $sign $y_shield_high 0.25 -1.0 $x_gap

    # The metal4 shield between the gm inputs reaches vss past the ends of the input tracks
    track $sign $y_vcas 0.2 0 $x_gap "" metal4
    foreach x [list 1.0 [expr {$x_gap - 2.0}]] {
        rect metal4 [expr {$x - 0.2}] [expr {$sign * $y_vcas}] [expr {$x + 0.2}] [expr {$sign * $y_shield_high}]
        via3 $x [expr {$sign * $y_shield_high}]
    }
    track $sign $y_shield_gate 0.25 -1.0 $x_gap

    # Bit lines span only the columns of their bit
    for {set bit 0} {$bit < 5} {incr bit} {
        set x1 [expr {$first($bit) * $pitch}]
        set x2 [expr {($last($bit) + 1) * $pitch}]
        track $sign $y_on($bit) 0.25 $x1 $x2 ${side}_on$bit
        track $sign $y_gate($bit) 0.15 $x1 $x2 ${side}_gate$bit
    }
    track $sign $y_vss_leg 0.35 -1.0 $x_cm_end
    track $sign $y_vss_top 0.5 -1.0 $x_cm_end
    track $sign $y_cm_vcas 0.3 [expr {$x_gap + 1.3}] $x_cm_end
    track $sign $y_cm_vss 0.3 [expr {$x_gap + 2.3}] $x_cm_end
    for {set bit 0} {$bit < 4} {incr bit} {
        track $sign $y_cm_gate($bit) 0.25 [expr {$x_gap + 3.3 + $bit}] $x_cm_end
    }
}

# Lower tap strips of both rows, carried through the gap and tied to vss at the left end and in the gap
foreach sign {1 -1} {
    set y [expr {$sign * $y_tap_low}]
    tap_m1 psubdiff psubdiffcont -1.4 0 $y
    tap_m1 psubdiff psubdiffcont $x_gap $x_cm $y
    via1 -0.7 $y
    vline -0.7 $y [expr {$sign * $y_vss_top}]
    foreach y_vss [list $y_shield_low $y_shield_high $y_vss_leg $y_shield_gate $y_vss_top] {
        via2 -0.7 [expr {$sign * $y_vss}]
    }
    set x [expr {$x_gap + 2.5}]
    via1 $x $y
    drop $x $y [expr {$sign * $y_cm_vss}]
}

# GAP BETWEEN THE ARRAYS AND THE CM DAC
# Metal4 risers join the I and Q copies of the shared nets
proc riser {x ys} {
    set low [expr {-[lindex [lsort -real $ys] end]}]
    set high [lindex [lsort -real $ys] end]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys {
        via3 $x $y
        via3 $x [expr {-$y}]
    }
}
riser [expr {$x_gap + 1.5}] [list $y_vcas $y_cm_vcas]
riser [expr {$x_gap + 2.5}] [list $y_cm_vss $y_vss_leg $y_vss_top]
for {set bit 0} {$bit < 4} {incr bit} {
    riser [expr {$x_gap + 3.5 + $bit}] [list $y_cm_gate($bit)]
}
label_port vcas metal4 [expr {$x_gap + 1.3}] -1.0 [expr {$x_gap + 1.7}] 1.0
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$x_gap + 3.5 + $bit}]
    label_port cm_gate$bit metal4 [expr {$x - 0.2}] -1.0 [expr {$x + 0.2}] 1.0
}

# PFET ROWS
# Sources on an m2 bar at the top, drains on one at the bottom, gates strapped on m1
proc pfet {kind x y sign role feed_y} {
    global y_iref y_vdd y_ntap y_ntap_low
    if {$kind eq "pref"} {
        set strip 1.49; set half 8.0; set pad 8.205
    } else {
        set strip 0.59; set half 2.0; set pad 2.205
    }
    place $::def($kind) $x $y
    set y_source [expr {$y + $sign * ($half - 0.6)}]
    set y_drain [expr {$y - $sign * ($half - 0.6)}]
    foreach k {-2 0 2} { via1 [expr {$x + $k * $strip}] $y_source }
    foreach k {-1 1} { via1 [expr {$x + $k * $strip}] $y_drain }
    rect metal2 [expr {$x - 2 * $strip - 0.13}] [expr {$y_source - 0.16}] [expr {$x + 2 * $strip + 0.13}] [expr {$y_source + 0.16}]
    rect metal2 [expr {$x - $strip - 0.13}] [expr {$y_drain - 0.16}] [expr {$x + $strip + 0.13}] [expr {$y_drain + 0.16}]
    set strap [expr {2 * $strip - 0.165}]
    rect metal1 [expr {$x - $strap}] [expr {$y + $sign * $pad}] [expr {$x + $strap}] [expr {$y + $sign * ($pad + 0.4)}]
    rect metal1 [expr {$x - $strap}] [expr {$y - $sign * $pad}] [expr {$x + $strap}] [expr {$y - $sign * ($pad + 0.4)}]
    set y_gate [expr {$y + $sign * ($pad + 0.24)}]
    via1 $x $y_gate
    drop [expr {$x - 2 * $strip}] $y_source [expr {$sign * $y_vdd}]
    vline [expr {$x - 2 * $strip}] [expr {$sign * $y_vdd}] [expr {$sign * $y_ntap}]
    switch $role {
        dummy {
            set y_low [expr {$sign * $y_ntap_low($kind)}]
            vline $x $y_low $y_gate
            via1 $x $y_low
            vline [expr {$x - 2 * $strip}] $y_source [expr {$sign * $y_ntap}]
        }
        ref {
            drop $x $y_gate [expr {$sign * $y_iref}]
            via2 $x $y_drain
            rect metal3 [expr {$x - 0.2}] $y_drain [expr {$x + 0.2}] [expr {$sign * $y_iref}]
        }
        feed {
            drop $x $y_gate [expr {$sign * $y_iref}]
            drop $x $y_drain $feed_y
        }
    }
}

set x_pfet [expr {($x_gap - [llength $pfet_order] * $pitch) / 2.0 + $pitch / 2.0}]
set x_pfet_end [expr {$x_pfet + ([llength $pfet_order] - 1) * $pitch}]
foreach {side sign} {i 1 q -1} {
    set column 0
    foreach unit $pfet_order {
        set x [expr {$x_pfet + $column * $pitch}]
        switch -glob $unit {
            dummy { pfet pref $x [expr {$sign * $y_pref}] $sign dummy 0 }
            r { pfet pref $x [expr {$sign * $y_pref}] $sign ref 0 }
            f* {
                set bit [string index $unit 1]
                pfet pref $x [expr {$sign * $y_pref}] $sign feed [expr {$sign * ($y_feed0 + 0.9 * $bit)}]
            }
        }
        incr column
    }
    set x1 [expr {$x_pfet - 3.8}]
    set x2 [expr {$x_pfet_end + 3.8}]
    for {set bit 0} {$bit < 5} {incr bit} {
        track $sign [expr {$y_feed0 + 0.9 * $bit}] 0.25 $x1 $x2 ${side}_feed$bit
    }
    track $sign $y_iref 0.25 $x1 $x2 iref_$side
    rect nwell $x1 [expr {$sign * ($y_ntap_low(pref) - 0.7)}] $x2 [expr {$sign * ($y_ntap + 0.7)}]
    ntap [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$sign * $y_ntap}]
    tap_m1 nsubdiff nsubdiffcont [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] [expr {$sign * $y_ntap_low(pref)}]
}

# Common-mode DAC pfets above the I row's cm columns
set cm_pfets {dummy f3 f1 r f0 r f2 f3 dummy}
set x_pcm [expr {$x_cm + 2.0}]
set column 0
foreach unit $cm_pfets {
    set x [expr {$x_pcm + $column * 3.8}]
    switch -glob $unit {
        dummy { pfet pcm $x $y_pcm 1 dummy 0 }
        r { pfet pcm $x $y_pcm 1 ref 0 }
        f* { pfet pcm $x $y_pcm 1 feed [expr {$y_feed0 + 0.9 * [string index $unit 1]}] }
    }
    incr column
}
set x1 [expr {$x_pcm - 2.0}]
set x2 [expr {$x_pcm + 8 * 3.8 + 2.0}]
for {set bit 0} {$bit < 4} {incr bit} {
    track 1 [expr {$y_feed0 + 0.9 * $bit}] 0.25 $x1 $x2 cm_feed$bit
}
track 1 $y_iref 0.25 $x1 $x2 iref_cm
rect nwell $x1 [expr {$y_ntap_low(pcm) - 0.7}] $x2 [expr {$y_ntap + 0.7}]
ntap [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y_ntap
tap_m1 nsubdiff nsubdiffcont [expr {$x1 + 0.5}] [expr {$x2 - 0.5}] $y_ntap_low(pcm)

# SUPPLY
# vdd tracks over both pfet rows, joined by risers at both ends
foreach sign {1 -1} {
    track $sign $y_vdd 0.4 -2.9 $x_end
}
riser -2.4 [list $y_vdd]
riser [expr {$x_end - 1.0}] [list $y_vdd]

# vss straps on metal4 in every column, and risers that join both rows at both ends.
# The output tracks step down to metal3 under the east riser, as they do in the gap.
set vss_array [list $y_shield_high $y_vss_leg $y_shield_gate $y_vss_top]
set vss_cm [list $y_cm_vss $y_vss_leg $y_vss_top]
foreach sign {1 -1} {
    for {set column 0} {$column < [llength $order]} {incr column} {
        set x [expr {$column * $pitch + 7.2}]
        via1 $x [expr {$sign * $y_tap_low}]
        vline $x [expr {$sign * $y_tap_low}] [expr {$sign * $y_shield_low}]
        rect metal4 [expr {$x - 0.2}] [expr {$sign * $y_shield_high}] [expr {$x + 0.2}] [expr {$sign * $y_vss_top}]
        foreach y $vss_array {
            via3 $x [expr {$sign * $y}]
        }
        via2 $x [expr {$sign * $y_shield_low}]
    }
    for {set column 0} {$column < [llength $cm_i]} {incr column} {
        set x [expr {$x_cm + $column * $pitch + 7.2}]
        rect metal4 [expr {$x - 0.2}] [expr {$sign * $y_cm_vss}] [expr {$x + 0.2}] [expr {$sign * $y_vss_top}]
        foreach y $vss_cm { via3 $x [expr {$sign * $y}] }
    }
    foreach y [list $y_vss_leg $y_vss_top] {
        track $sign $y 0.35 -2.0 -1.0
    }
    set y [expr {$sign * $y_out}]
    rect metal3 [expr {$x_cm_end - 2.9}] [expr {$y - 0.2}] [expr {$x_cm_end - 1.1}] [expr {$y + 0.2}]
    via3 [expr {$x_cm_end - 2.7}] $y
    via3 [expr {$x_cm_end - 1.3}] $y
}
riser -1.6 [list $y_vss_leg $y_vss_top]
riser [expr {$x_cm_end - 2.0}] [list $y_cm_vss $y_vss_leg $y_vss_top]

# Supply pins on both rows at both ends
foreach sign {1 -1} {
    set y [expr {$sign * $y_vss_top}]
    label_port vss metal3 0 [expr {$y - 0.5}] 2.0 [expr {$y + 0.5}]
    label_port vss metal3 [expr {$x_cm_end - 2.0}] [expr {$y - 0.5}] $x_cm_end [expr {$y + 0.5}]
    set y [expr {$sign * $y_vdd}]
    label_port vdd metal3 -2.9 [expr {$y - 0.4}] -0.9 [expr {$y + 0.4}]
    label_port vdd metal3 [expr {$x_end - 4.0}] [expr {$y - 0.4}] [expr {$x_end - 2.0}] [expr {$y + 0.4}]
}

# LOAD
# Four 400 ohm strips above the output tracks, vdd at the top end
set y_res 8.0
foreach {column out} [list 0 $y_outp 1 $y_outp 2 $y_outn 3 $y_outn] {
    set x [expr {$x_load + 3.0 + 4.5 * $column}]
    place $def(res) $x $y_res
    via1 $x [expr {$y_res - 2.1}]
    via1 $x [expr {$y_res + 2.1}]
    drop_out $x [expr {$y_res - 2.1}] $out
    drop $x [expr {$y_res + 2.1}] $y_vdd
}

label_port outp metal4 [expr {$x_load - 2.5}] [expr {$y_outp - 0.4}] [expr {$x_load - 0.5}] [expr {$y_outp + 0.4}]
label_port outn metal4 [expr {$x_load - 2.5}] [expr {$y_outn - 0.4}] [expr {$x_load - 0.5}] [expr {$y_outn + 0.4}]

# OUTPUT
select top cell
drc catchup
drc check
set errors [drc listall why]
puts "DRC_COUNT [llength $errors]"
foreach {why boxes} $errors { puts "DRC: $why [llength $boxes] [lrange $boxes 0 2]" }
cellname delete vm_proto
writeall force
gds write vm_core.gds
quit -noprompt
