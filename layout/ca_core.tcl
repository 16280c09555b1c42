# ca_core layout, drawn from the kit's device generators (run by `make layout`)
#
# Every active Cf unit has its bottom plate (Metal5, MINUS) on in, as in the schematic. In the
# first extraction in carries 44 fF to substrate (bottom plates and trunk together), which is 0.2 %
# of the detector's 20 pF and moves neither the gain nor the noise gain. The top plate on in
# would bring the kit's 55 mOhm PLUS resistor onto in, whose round-off alone is a few fA per
# unit in simulation, and would put in's routing under the out and z wiring. So the quieter top
# plates take out and z, which are driven, and their exits run on TopMetal2 above the bank.

# device sizes
set unit_side      14.8
set stack_w        0.3
set stack_l        24
set ladder_w       16
set ladder_l       0.25
set settle_in_w    0.3
set settle_in_l    8
set settle_out_w   1
set settle_out_l   0.13
set settle_hold_w  0.5
set settle_hold_l  0.13
set inv_n_w        0.5
set inv_p_w        1
set gate_w         2
set switch_l       0.13

# bank placement
set pitch 18.4
set plate 16.0
set top_inset 0.8

drc off
cellname rename (UNNAMED) ca_core
load ca_core

# drawing helpers, all in um
proc um {x} { return [expr {round($x * 200) / 200.0}]um }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# square of side s centred on (x, y)
proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# wire of width w from (x1, y1) to (x2, y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# contacts between metal levels lo and hi (1 to 7) at (x, y)
proc vias {x y lo hi} {
    set metal {"" m1 m2 m3 m4 m5 m6 m7}
    for {set k $lo} {$k < $hi} {incr k} {
        switch $k {
            1 - 2 - 3 - 4 { square [lindex $metal $k] $x $y 0.4
                            square [lindex $metal [expr {$k + 1}]] $x $y 0.4
                            square via$k $x $y 0.26 }
            5 { square m5 $x $y 1.0
                square m6 $x $y 2.0
                square via5 $x $y 0.8 }
            6 { square m6 $x $y 2.0
                square m7 $x $y 2.0
                square via6 $x $y 2.0 }
        }
    }
}

# pin position of a device port, from its label
proc pin {inst port} {
    goto $inst/$port
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# a generated device with the lower-left corner of its bounding box at (x, y)
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select clear
}

proc flip {name} {
    set b [bbox $name]
    select cell $name
    sideways
    move to [um [lindex $b 0]] [um [lindex $b 1]]
    select clear
}

proc net_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------------------------
# Cf bank: 6 x 6 units, 4 x 4 active in the middle, a ring of dummies around them
# ---------------------------------------------------------------------------------------------

box 0 0 0 0
magic::gencell sg13g2::cap_cmim cu_0_0 w $unit_side l $unit_side
set unit_cell [instance list celldef cu_0_0]
select cell cu_0_0
move to 0 0
select clear
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        if {$i == 0 && $j == 0} continue
        box [um [expr {$i * $pitch}]] [um [expr {$j * $pitch}]] \
            [um [expr {$i * $pitch}]] [um [expr {$j * $pitch}]]
        getcell $unit_cell
        identify cu_${i}_$j
        select clear
    }
}

# tabs between neighbouring units: bottom plates on Metal5, top plates on TopMetal1
proc tab {layer i1 j1 i2 j2} {
    global pitch plate top_inset
    if {$layer == "m5"} { set lo 0; set hi $plate } else { set lo $top_inset; set hi [expr {$plate - $top_inset}] }
    set c [expr {$plate / 2.0}]
    if {$j1 == $j2} {
        set i [expr {min($i1, $i2)}]
        rect $layer [expr {$i * $pitch + $hi}] [expr {$j1 * $pitch + $c - 1}] \
            [expr {($i + 1) * $pitch + $lo}] [expr {$j1 * $pitch + $c + 1}]
    } else {
        set j [expr {min($j1, $j2)}]
        rect $layer [expr {$i1 * $pitch + $c - 1}] [expr {$j * $pitch + $hi}] \
            [expr {$i1 * $pitch + $c + 1}] [expr {($j + 1) * $pitch + $lo}]
    }
}

# active bottom plates (in): every neighbour pair of the 4 x 4
for {set i 1} {$i <= 4} {incr i} {
    for {set j 1} {$j <= 4} {incr j} {
        if {$i < 4} { tab m5 $i $j [expr {$i + 1}] $j }
        if {$j < 4} { tab m5 $i $j $i [expr {$j + 1}] }
    }
}

# rings in walking order
proc ring {lo hi} {
    set r {}
    for {set i $lo} {$i < $hi} {incr i} { lappend r [list $i $lo] }
    for {set j $lo} {$j < $hi} {incr j} { lappend r [list $hi $j] }
    for {set i $hi} {$i > $lo} {incr i -1} { lappend r [list $i $hi] }
    for {set j $hi} {$j > $lo} {incr j -1} { lappend r [list $lo $j] }
    return $r
}

proc ring_tabs {layer units {skip {}}} {
    set n [llength $units]
    for {set k 0} {$k < $n} {incr k} {
        set a [lindex $units $k]
        set b [lindex $units [expr {($k + 1) % $n}]]
        if {[list $a $b] in $skip || [list $b $a] in $skip} continue
        tab $layer {*}$a {*}$b
    }
}

# dummy ring (vbase) on both plates; Metal5 stays open where in leaves the bank
ring_tabs m6 [ring 0 5]
ring_tabs m5 [ring 0 5] {{{5 3} {5 4}}}

# outer units (z) and inner units (out), top plates
ring_tabs m6 [ring 1 4]
ring_tabs m6 [ring 2 3]

set bank_right [expr {5 * $pitch + $plate}]

# trunks beside the bank (Metal4), in shielded from out by vbase, outb kept away from out
# behind z
set x_in    [expr {$bank_right + 2.0}]
set x_vbase [expr {$bank_right + 4.5}]
set x_out   [expr {$bank_right + 7.0}]
set x_z     [expr {$bank_right + 9.5}]
set x_outb  [expr {$bank_right + 12.0}]

# in leaves on Metal5 between dummies (5,3) and (5,4)
set y_in_exit [expr {4 * $pitch - 1.2}]
wire m5 1.0 [expr {4 * $pitch + 8}] $y_in_exit $x_in $y_in_exit
vias $x_in $y_in_exit 4 5

# out: TopVia2 on the inner tab between (3,2) and (3,3), TopMetal2 to its trunk
set y_out_exit [expr {(2 * $pitch + $plate - $top_inset + 3 * $pitch + $top_inset) / 2.0}]
set x_out_via [expr {3 * $pitch + $plate / 2.0}]
vias $x_out_via $y_out_exit 6 7
wire m7 2.0 $x_out_via $y_out_exit $x_out $y_out_exit
vias $x_out $y_out_exit 4 7

# z: the same from the outer tab between (4,1) and (4,2)
set y_z_exit [expr {($pitch + $plate - $top_inset + 2 * $pitch + $top_inset) / 2.0}]
set x_z_via [expr {4 * $pitch + $plate / 2.0}]
vias $x_z_via $y_z_exit 6 7
wire m7 2.0 $x_z_via $y_z_exit $x_z $y_z_exit
vias $x_z $y_z_exit 4 7

# dummy plates tied together and to a substrate tap beside unit (5,0)
# The dummies sit on vssa and not on vbase. With both plates of twenty units on vbase, which is
# fed through 1 kOhm, ngspice's time step collapsed once the amplifier had settled (extracted
# core at slow_cold, 2.5 minutes for 15 us), and on vssa their fringe capacitance only moves
# from one AC ground to another.
set y_dummy_tie 7.5
set x_dummy_tap [expr {$bank_right + 0.7}]
wire m5 2.0 [expr {$bank_right - 1}] $y_dummy_tie $x_dummy_tap $y_dummy_tie
wire m6 2.0 [expr {$bank_right - 1.5}] $y_dummy_tie $x_dummy_tap $y_dummy_tie
vias $x_dummy_tap $y_dummy_tie 1 6
square psd $x_dummy_tap $y_dummy_tie 0.6
square psc $x_dummy_tap $y_dummy_tie 0.16

# ---------------------------------------------------------------------------------------------
# switches: NMOS row, gate tracks, PMOS row (range inverter, z to out, z to vbase,
# settle inverter on vdda; the settle T on vbase)
# ---------------------------------------------------------------------------------------------

set x_dev   [expr {$bank_right + 18.0}]
set dev_pitch 5.0
set track_pitch 0.8
set track_w 0.3

# tracks below the NMOS row
set below {range_b settle_b z out vbase}
set k 0
foreach net $below { set y_below($net) [expr {1.0 + $k * $track_pitch}]; incr k }
set y_nrow [expr {1.0 + [llength $below] * $track_pitch + 0.6}]

set nrow {
    rinv_n  sg13_lv_nmos inv_n_w  switch_l
    zo_n    sg13_lv_nmos gate_w   switch_l
    zb_n    sg13_lv_nmos gate_w   switch_l
    sinv_n  sg13_lv_nmos inv_n_w  switch_l
}
set k 0
set n_top 0
foreach {name type wv lv} $nrow {
    device $name $type [expr {$x_dev + $k * $dev_pitch}] $y_nrow \
        w [set $wv] l [set $lv] nf 1 guard 1 topc 1 botc 0 diff_gate_space 0.25 \
        viasrc 0 viadrn 0
    set n_top [expr {max($n_top, [lindex [bbox $name] 3])}]
    incr k
}

set mid {range range_b settle settle_b}
set k 0
foreach net $mid { set y_mid($net) [expr {$n_top + 0.8 + $k * $track_pitch}]; incr k }
set y_prow [expr {$n_top + 0.8 + [llength $mid] * $track_pitch + 0.4}]

# With one gate contact the generator puts the guard ring closer to the bare gate end than
# the pSD rules allow (0.30 um thin, 0.40 um thick oxide), so the ring is moved out.

# The settle T sits at the end of the PMOS row in its own vbase wells, the thick-oxide
# device last and 3 um clear of the thin-oxide ones so that its oxide marker covers only it.
set prow {
    rinv_p   sg13_lv_pmos inv_p_w        switch_l       0
    zo_p     sg13_lv_pmos gate_w         switch_l       0
    zb_p     sg13_lv_pmos gate_w         switch_l       0
    sinv_p   sg13_lv_pmos inv_p_w        switch_l       0
    st_out   sg13_lv_pmos settle_out_w   settle_out_l   1
    st_hold  sg13_lv_pmos settle_hold_w  settle_hold_l  1
    st_in    sg13_hv_pmos settle_in_w    settle_in_l    4
}
set k 0
set x_p [expr {$x_dev + 2.5}]
set p_top 0
foreach {name type wv lv gap} $prow {
    set x_p [expr {$x_p + $gap}]
    set ring_space [expr {$type == "sg13_hv_pmos" ? 0.35 : 0.25}]
    # a full-length gate contact on the narrow thick-oxide device comes within 0.18 um of the
    # source and drain Metal1 at their corners, so it covers only the middle half of the gate
    set cover [expr {$type == "sg13_hv_pmos" ? 50 : 100}]
    device $name $type $x_p $y_prow w [set $wv] l [set $lv] nf 1 guard 1 topc 0 botc 1 \
        diff_gate_space $ring_space viasrc 0 viadrn 0 polycov $cover
    # the thick-oxide device's ring sits lower in its cell: line every ring up on one rail
    if {$name == "rinv_p"} {
        set y_ring [lindex [pin $name B] 1]
    } else {
        set shift [expr {$y_ring - [lindex [pin $name B] 1]}]
        if {abs($shift) > 0.001} {
            set b [bbox $name]
            select cell $name
            move to [um [lindex $b 0]] [um [expr {[lindex $b 1] + $shift}]]
            select clear
        }
    }
    set p_top [expr {max($p_top, [lindex [bbox $name] 3])}]
    set x_p [expr {$x_p + $dev_pitch}]
}
set x_dev_end $x_p

set above {range_b settle_b z out vbase in t}
set k 0
foreach net $above { set y_above($net) [expr {$p_top + 0.8 + $k * $track_pitch}]; incr k }
set y_above_top [expr {$p_top + 0.8 + [llength $above] * $track_pitch}]

# drop a device pin onto a track: Metal2 down or up, Via2 onto the Metal3 track. The
# generator's own vias on source and drain come too close to the gate's at these widths, so
# source and drain get one Via1 at the end of the contact away from the gate.
proc to_track {inst port y {w 0}} {
    lassign [pin $inst $port] x y0
    if {$port != "G"} {
        set away [expr {$y < $y0 ? -1 : 1}]
        set y0 [expr {$y0 + $away * max($w / 2.0 - 0.17, 0.05)}]
        set h [expr {$w < 0.5 ? 0.18 : 0.15}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 - $h}] [expr {$x + 0.13}] [expr {$y0 + $h}]
        rect via1 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {$y0 - 0.16}] [expr {$x + 0.1}] [expr {$y0 + 0.16}]
    }
    wire m2 0.2 $x $y0 $x $y
    vias $x $y 2 3
}

# source tied to the guard ring (bulk) on Metal1
proc source_to_ring {inst} {
    lassign [pin $inst S] x y
    wire m1 0.3 $x $y [expr {$x + 0.75}] $y
}

# NMOS row
foreach {inst d s g wv} {
    rinv_n range_b  vssa  range   inv_n_w
    zo_n   z        out   range   gate_w
    zb_n   z        vbase range_b gate_w
    sinv_n settle_b vssa  settle  inv_n_w
} {
    to_track $inst D $y_below($d) [set $wv]
    if {$s == "vssa"} { source_to_ring $inst } else { to_track $inst S $y_below($s) [set $wv] }
    to_track $inst G $y_mid($g)
}

# PMOS row
foreach {inst d s g wv} {
    rinv_p  range_b  vdda  range    inv_p_w
    zo_p    z        out   range_b  gate_w
    zb_p    z        vbase range    gate_w
    sinv_p  settle_b vdda  settle   inv_p_w
    st_out  t        out   settle_b settle_out_w
    st_hold t        vbase settle   settle_hold_w
    st_in   in       t     settle_b settle_in_w
} {
    to_track $inst D $y_above($d) [set $wv]
    if {$s == "vdda" || $inst == "st_hold"} { source_to_ring $inst } else { to_track $inst S $y_above($s) [set $wv] }
    to_track $inst G $y_mid($g)
}

# bulk rails on Metal1 along the guard rings
lassign [pin rinv_n B] x_vssa y_vssa
lassign [pin sinv_n B] x1 y_vssa
wire m1 0.16 $x_vssa $y_vssa $x1 $y_vssa
lassign [pin rinv_p B] x_vdda y_vdda
lassign [pin sinv_p B] x1 y_vdda
wire m1 0.16 $x_vdda $y_vdda $x1 $y_vdda
lassign [pin st_out B] x0 y_wb
lassign [pin st_in B] x1 y_wb
wire m1 0.16 $x0 $y_wb $x1 $y_wb
set x_wb [expr {[lindex [bbox st_in] 2] + 1.0}]
wire m1 0.16 $x1 $y_wb $x_wb $y_wb
vias $x_wb $y_wb 1 2
wire m2 0.2 $x_wb $y_wb $x_wb $y_above(vbase)
vias $x_wb $y_above(vbase) 2 3

# tracks: Metal3 from the leftmost trunk or link to the last pin
set x_link(range_b)  [expr {$x_dev - 2.5}]
set x_link(settle_b) [expr {$x_dev - 1.5}]
set x_trunk(in)    $x_in
set x_trunk(vbase) $x_vbase
set x_trunk(out)   $x_out
set x_trunk(z)     $x_z
set x_track_end [expr {$x_wb + 0.5}]
foreach {group nets} [list below $below mid $mid above $above] {
    foreach net $nets {
        set y [set y_${group}($net)]
        if {[info exists x_trunk($net)]} {
            set x0 $x_trunk($net)
            vias $x0 $y 3 4
        } elseif {[info exists x_link($net)]} {
            set x0 $x_link($net)
            vias $x0 $y 3 4
        } else {
            set x0 [expr {$x_dev - 4}]
        }
        wire m3 $track_w $x0 $y $x_track_end $y
    }
}
foreach net {range_b settle_b} {
    wire m4 0.4 $x_link($net) $y_below($net) $x_link($net) $y_above($net)
}

# ---------------------------------------------------------------------------------------------
# pseudo-resistor stack and well ladder: six wells, element k of both in well k (node wk)
# ---------------------------------------------------------------------------------------------

# Each well holds two rows: the thick-oxide stack element on top, which sets the well's width,
# and under its middle the ladder element. The ladder device is turned on its side so that its
# two 16 um fingers run along the row, which keeps the well about 3.6 um tall. Every step in the
# well's outline adds edge, and the edge leaks most, so the ladder's row is only as wide as the
# device and a well tap at each end. From those two taps no P+ of the stack is more than about
# 16 um away (LU.a allows 20), so the well needs no further taps. The ladder is kept clear of the
# oxide marker (0.27 um from its Activ). The stack snakes, flipped on even wells, and the ladder
# always runs from its lower diffusion up to its upper one, so each element of the stack and of
# the ladder ends straight below where the next one begins.
set x_row [expr {$x_dev + 1.0}]
set oxide_gap 0.62
set tap_gap 0.3
set tap_w 0.3
set y_well [expr {$y_above_top + 2.0}]
set well_gap 2.0

# move an instance so that one of its pins lands on (x, y)
proc place_pin {inst port x y} {
    lassign [pin $inst $port] xp yp
    set b [bbox $inst]
    select cell $inst
    move to [um [expr {[lindex $b 0] + $x - $xp}]] [um [expr {[lindex $b 1] + $y - $yp}]]
    select clear
}

for {set k 1} {$k <= 6} {incr k} {
    set y0 $y_well

    # ladder on its side, D0 on top and the gate contacts on the left. The cell keeps 0.31 um
    # of well around its Activ, so its lower edge is the well's.
    device lr$k sg13_lv_pmos $x_row $y0 \
        w $ladder_w l $ladder_l nf 2 guard 0 topc 0 botc 1 viagate 0
    select cell lr$k
    clockwise 90
    select cell lr$k
    move to [um $x_row] [um $y0]
    select clear
    set y_ladder_top [expr {[lindex [pin lr$k D0] 1] + 0.15}]

    # stack: Activ 0.62 um inside its cell, gate contacts above
    device sr$k sg13_hv_pmos $x_row [expr {$y_ladder_top + $oxide_gap - 0.62}] \
        w $stack_w l $stack_l nf 2 guard 0 topc 1 botc 0 polycov 20 viagate 20
    if {$k % 2 == 0} { flip sr$k }
    set bs [bbox sr$k]
    lassign [pin sr$k S1] x_mid y_mid_stack

    # gates to the middle node: a strip along the gate contacts and one drop to the middle
    lassign [pin sr$k G0] xg0 yg
    lassign [pin sr$k G1] xg1 yg
    rect m2 [expr {min($xg0, $xg1) - 0.1}] [expr {$yg - 0.145}] [expr {max($xg0, $xg1) + 0.1}] [expr {$yg + 0.145}]
    rect m2 [expr {$x_mid - 0.1}] $y_mid_stack [expr {$x_mid + 0.1}] $yg

    # ends: D0 is where the element begins, the mirror of D0 about the middle is where it ends
    lassign [pin sr$k D0] xb yb
    set begin(sr$k) [list $xb $yb]
    set end(sr$k) [list [expr {2 * $x_mid - $xb}] $yb]

    # the narrow element's contacts carry too little Metal1 on their own
    foreach node [list $begin(sr$k) $end(sr$k) [list $x_mid $y_mid_stack]] {
        lassign $node x y
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    }

    # ladder centred under the stack, S1 being the middle of its Activ
    lassign [pin lr$k S1] x y_wk
    place_pin lr$k S1 $x_mid $y_wk
    lassign [pin lr$k D0] x y_upper
    set y_lower [expr {2 * $y_wk - $y_upper}]
    set begin(lr$k) [list $x_mid $y_lower]
    set end(lr$k) [list $x_mid $y_upper]
    set x_activ_left [expr {$x_mid - $ladder_w / 2.0}]
    set x_activ_right [expr {$x_mid + $ladder_w / 2.0}]

    # both gate contacts and the middle diffusion joined on Metal1 left of the Activ
    lassign [pin lr$k G0] x_gate y_gate0
    lassign [pin lr$k G1] x_gate y_gate1
    wire m1 0.21 $x_gate $y_gate0 $x_gate $y_gate1
    wire m1 0.26 $x_gate $y_wk [expr {$x_activ_left + 0.1}] $y_wk

    # well taps at both ends, 0.3 um clear of the gate poly (its end cap reaches 0.18 um past the
    # Activ on the right)
    set x_poly_left [expr {$x_gate - 0.15}]
    set taps [list [expr {$x_poly_left - $tap_gap - $tap_w / 2.0}] \
        [expr {$x_activ_right + 0.18 + $tap_gap + $tap_w / 2.0}]]
    foreach x $taps {
        rect nsd [expr {$x - $tap_w / 2.0}] [expr {$y0 + 0.31}] [expr {$x + $tap_w / 2.0}] $y_ladder_top
        square nsc $x $y_wk 0.16
        square m1 $x $y_wk 0.4
    }
    wire m1 0.26 [lindex $taps 0] $y_wk $x_gate $y_wk
    wire m1 0.26 [expr {$x_activ_right - 0.1}] $y_wk [lindex $taps 1] $y_wk
    port_label w$k m1 [lindex $taps 0] $y_wk

    # well: the stack's row full width, the ladder's row only from tap to tap
    set y_split [lindex $bs 1]
    set y_top [lindex $bs 3]
    rect nwell [expr {[lindex $taps 0] - $tap_w / 2.0 - 0.24}] $y0 \
        [expr {[lindex $taps 1] + $tap_w / 2.0 + 0.24}] $y_split
    rect nwell $x_row $y_split [lindex $bs 2] $y_top
    set well($k) [list $x_row $y0 [lindex $bs 2] $y_top]

    set tops($k) $y_top
    set y_well [expr {$y_top + $well_gap}]
}

# element k ends straight below where element k+1 begins: one Metal3 column each
for {set k 1} {$k < 6} {incr k} {
    set n [expr {$k + 1}]
    foreach e {sr lr} {
        lassign $end($e$k) xa ya
        lassign $begin($e$n) xb yb
        vias $xa $ya 2 3
        vias $xb $yb 2 3
        wire m3 0.3 $xa $ya $xb $yb
    }
}

# outb into element 1 of both from a Metal3 track under the first row
set y_outb_feed [expr {[lindex $well(1) 1] - 0.6}]
foreach e {sr1 lr1} {
    lassign $begin($e) x y
    vias $x $y 2 3
    wire m3 0.3 $x $y_outb_feed $x $y
}
wire m3 0.3 $x_outb $y_outb_feed [expr {max([lindex $begin(sr1) 0], [lindex $begin(lr1) 0])}] $y_outb_feed
vias $x_outb $y_outb_feed 3 4

# vbase out of ladder element 6 on a Metal3 stub; in out of stack element 6 over the top
# of the last well, clear of the ladder
lassign $end(lr6) x y
vias $x $y 2 3
wire m3 0.3 $x_vbase $y $x $y
vias $x_vbase $y 3 4
set y_vbase_end $y

set y_in_feed [expr {$tops(6) + 0.6}]
lassign $end(sr6) x y
vias $x $y 2 3
wire m3 0.3 $x $y $x $y_in_feed
wire m3 0.3 $x_in $y_in_feed $x $y_in_feed
vias $x_in $y_in_feed 3 4

# trunks
wire m4 1.0 $x_in $y_above(in) $x_in [expr {max($y_in_exit, $y_in_feed)}]
wire m4 1.0 $x_vbase $y_below(vbase) $x_vbase $y_vbase_end
wire m4 1.0 $x_out $y_below(out) $x_out $y_out_exit
wire m4 1.0 $x_z $y_below(z) $x_z $y_z_exit
wire m4 1.0 $x_outb $y_below(out) $x_outb $y_outb_feed

# internal nets under their schematic names, which the benches use for initial guesses
for {set k 1} {$k <= 6} {incr k} {
    lassign [pin sr$k S1] x y
    net_label m$k m1 $x $y
}
for {set k 1} {$k < 6} {incr k} {
    lassign $end(sr$k) x y
    net_label s$k m1 $x $y
    lassign $end(lr$k) x y
    net_label l$k m2 $x $y
}
foreach net {t z range_b settle_b} {
    net_label $net m3 [expr {$x_track_end - 0.1}] $y_above($net)
}

# ---------------------------------------------------------------------------------------------
# ports
# ---------------------------------------------------------------------------------------------

port_label vssa m1 $x_vssa $y_vssa
port_label vdda m1 $x_vdda $y_vdda
port_label in m4 $x_in $y_in_exit
port_label out m4 $x_out $y_out_exit
port_label outb m4 $x_outb $y_outb_feed
port_label vbase m4 $x_vbase $y_dummy_tie
port_label range m3 [expr {$x_dev - 3.5}] $y_mid(range)
port_label settle m3 [expr {$x_dev - 3.5}] $y_mid(settle)

select top cell
writeall force
gds write ca_core
quit -noprompt
