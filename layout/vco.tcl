# Oscillator cell vco: ring, band bank, buffer, dummy loads and VREG decoupling.
# Devices come from the kit's generators; wires are drawn at explicit coordinates in um.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# Writes build/layout/vco.gds.

# DRAWING PRIMITIVES
# Internal units are 5 nm.
proc u {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires run half their width past each end, so that corners close.
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Cuts with their metal enclosures, centred on (x, y).
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} {
    via1 $x $y; via2 $x $y; via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc via23 {x y} {
    via2 $x $y; via3 $x $y
    # a lone metal3 landing needs 0.24 um2
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Substrate and well taps with metal1 over them; contacts stop short of the ends,
# so that strips may cross at a corner.
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}

proc vtap {kind x y1 y2} {
    if {$kind eq "p"} { set diff psubdiff; set cont psubdiffcont } else { set diff nsubdiff; set cont nsubdiffcont }
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
}

# DEVICES
# A generated cell is moved so that the centre of its bounding box lands on (x, y).
proc place {name x y} {
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    move [expr {[u $x] - $cx}]i [expr {[u $y] - $cy}]i
    select clear
}

# MOS centred on (x, y), gate contacts both above and below the diffusion.
proc mos {name type w l nf x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1
    place $name $x $y
}

# MIM with its capacitor centred on (x, y). The generator's cell carries the bottom plate's
# contact on its right, 1.66 um beyond the capacitor; its box centre is 0.73 um right of
# the capacitor's centre.
proc mim {name w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1
    place $name [expr {$x + 0.73}] $y
}

# Finger pitch of the generator: interleaved gate contacts at 0.15 um need more room.
proc pitch {l nf} {
    if {$l < 0.2 && $nf > 1} { return 0.48 }
    return [expr {$l + 0.29}]
}

# x of source/drain strip k (0 .. nf) of a device centred on x
proc strip {x l nf k} { return [expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]}] }
proc finger {x l nf j} { return [expr {$x + ($j + 0.5 - $nf / 2.0) * [pitch $l $nf]}] }

# Centre of the gate contact rows, for nmos or pmos.
proc gate_below {kind w y} {
    if {$kind eq "n"} { return [expr {$y - $w / 2.0 - 0.275}] }
    return [expr {$y - $w / 2.0 - 0.32}]
}
proc gate_above {kind w y} {
    if {$kind eq "n"} { return [expr {$y + $w / 2.0 + 0.275}] }
    return [expr {$y + $w / 2.0 + 0.32}]
}

# Interleaved devices (under 0.26 um, several fingers) have a gate contact at one end of each
# finger only; a poly strip across the finger ends joins them all at that side.
proc join_gates {x y w l nf side} {
    if {!($l < 0.26 && $nf > 1)} { return }
    set x1 [expr {[finger $x $l $nf 0] - $l / 2.0}]
    set x2 [expr {[finger $x $l $nf [expr {$nf - 1}]] + $l / 2.0}]
    if {$side eq "below"} {
        rect poly $x1 [expr {$y - $w / 2.0 - 0.26}] $x2 [expr {$y - $w / 2.0 - 0.11}]
    } else {
        rect poly $x1 [expr {$y + $w / 2.0 + 0.11}] $x2 [expr {$y + $w / 2.0 + 0.26}]
    }
}

# Metal1 bars over both gate contact rows, reaching x1 and x2; returns the rows' heights.
proc gate_bars {kind x y w l nf x1 x2} {
    set lo [gate_below $kind $w $y]
    set hi [gate_above $kind $w $y]
    set a [expr {min($x1, [finger $x $l $nf 0] - 0.185)}]
    set b [expr {max($x2, [finger $x $l $nf [expr {$nf - 1}]] + 0.185)}]
    rect metal1 $a [expr {$lo - 0.115}] $b [expr {$lo + 0.115}]
    rect metal1 $a [expr {$hi - 0.115}] $b [expr {$hi + 0.115}]
    return [list $lo $hi]
}

# Strips ks (a list) joined by a metal2 bar at height yb, from x1 to x2 at least.
proc strip_bar {x l nf ks yb {x1 ""} {x2 ""}} {
    set xs {}
    foreach k $ks {
        set xk [strip $x $l $nf $k]
        via1 $xk $yb
        lappend xs $xk
    }
    set a [expr {[lindex $xs 0] - 0.13}]
    set b [expr {[lindex $xs end] + 0.13}]
    if {$x1 ne ""} { set a [expr {min($a, $x1)}] }
    if {$x2 ne ""} { set b [expr {max($b, $x2)}] }
    rect metal2 $a [expr {$yb - 0.13}] $b [expr {$yb + 0.13}]
}

proc sources {nf} {
    set ks {}
    for {set s 0} {$s <= $nf} {incr s 2} { lappend ks $s }
    return $ks
}
proc drains {nf} {
    set ks {}
    for {set s 1} {$s <= $nf} {incr s 2} { lappend ks $s }
    return $ks
}

# High-resistance poly, eight segments snaked; its two ends are at the bottom, 2.905 um
# either side of the centre. A segment of 15.41 um extracts as 15 um of body.
proc resistor {name x y} {
    set l 15.41
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 8 snake 1 guard 0
    place $name $x $y
    set bottom [expr {$y - $l / 2.0}]
    foreach side {-1 1} {
        set xe [expr {$x + $side * 2.905}]
        rect metal1 [expr {$xe - 0.175}] [expr {$bottom + 0.1}] [expr {$xe + 0.175}] [expr {$bottom + 2.06}]
        rect viali [expr {$xe - 0.085}] [expr {$bottom + 0.2}] [expr {$xe + 0.085}] [expr {$bottom + 1.96}]
    }
}

# Inverter of an nmos at yn and a pmos at yp, both centred on x. Input enters a metal1
# gate column on the right, output leaves on a metal3 column on the left. Sources run in
# metal2 to the VSS tap at vss_y and the VDD tap at vdd_y.
proc inverter {name x yn ntype wn nfn yp ptype wp nfp vss_y vdd_y} {
    mos ${name}n $ntype $wn 0.15 $nfn $x $yn
    mos ${name}p $ptype $wp 0.15 $nfp $x $yp
    join_gates $x $yn $wn 0.15 $nfn above
    join_gates $x $yp $wp 0.15 $nfp below
    set half [expr {max([strip $x 0.15 $nfn $nfn], [strip $x 0.15 $nfp $nfp]) - $x}]
    set xg [expr {$x + $half + 0.55}]
    set xo [expr {$x - $half - 0.75}]
    set gn [lindex [gate_bars n $x $yn $wn 0.15 $nfn $x $xg] 1]
    set gp [lindex [gate_bars p $x $yp $wp 0.15 $nfp $x $xg] 0]
    vwire metal1 $xg $gn $gp 0.23
    # bars a third of the way in from each strip end
    set dn [expr {$yn + max($wn / 6.0, 0.26)}]
    set sn [expr {$yn - max($wn / 6.0, 0.26)}]
    set dp [expr {$yp - max($wp / 6.0, 0.26)}]
    set sp [expr {$yp + max($wp / 6.0, 0.26)}]
    strip_bar $x 0.15 $nfn [drains $nfn] $dn $xo
    strip_bar $x 0.15 $nfp [drains $nfp] $dp $xo
    strip_bar $x 0.15 $nfn [sources $nfn] $sn
    strip_bar $x 0.15 $nfp [sources $nfp] $sp
    set xs [strip $x 0.15 $nfn 0]
    vwire metal2 $xs $sn $vss_y 0.26
    via1 $xs $vss_y
    set xs [strip $x 0.15 $nfp 0]
    vwire metal2 $xs $sp $vdd_y 0.26
    via1 $xs $vdd_y
    via2 $xo $dn
    via2 $xo $dp
    vwire metal3 $xo $dn $dp 0.4
    return [list $xg $xo]
}

proc label_net {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

proc port_net {name layer x y} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# START
file mkdir build/layout

load vco -force
snap internal
tech unlock *

# FLOORPLAN (um)
# Three identical columns, one a ring stage with its node's bank and load. From the
# bottom: hold row, band lines, switch row, bank, coupling capacitor, ring stage with the
# first buffer stage, bias resistor. Buffer on the left, VREG decoupling on the right.
set column 16.0
set width [expr {3 * $column}]
set hold_y 2.0
set vdd_tap_low_y 0.4
set vreg_rail_y 3.2
set band_y {6.4 5.6 4.8 4.0}
set switch_y 9.0
set switch_tap_y 11.0
set unit_y0 16.4
set unit 3.2
set unit_pitch [expr {$unit + 0.9}]
# units 1.4 um clear of the plate tracks
set unit_x [expr {8.0 + $unit / 2.0}]
set track_x {6.4 5.6 4.8 4.0}
set couple_x 11.5
set ring_nl 0.2
# Heights above the bank follow its top.
set lift [expr {15 * ($unit_pitch - 2.9) + 0.2}]
set couple_y [expr {61.0 + $lift}]
set vss_tap_y [expr {64.3 + $lift}]
set nrow_y [expr {67.0 + $lift}]
set bus_y [list [expr {69.6 + $lift}] [expr {70.6 + $lift}] [expr {71.6 + $lift}]]
set prow_y [expr {74.0 + $lift}]
set ptap_top_y [expr {76.6 + $lift}]
set frame_top_y [expr {77.8 + $lift}]
set buf1_y [expr {78.2 + $lift}]
set res_x 13.3
set res_y [expr {88.0 + $lift}]
set vdd_strap_y [expr {86.0 + $lift}]
set vss_x [expr {$width + 1.0}]
set vreg_x [expr {$width + 1.8}]
set vdd_x -1.6

# Interleaved bank: the bit of each unit from the bottom, common centroid at unit 7.
set bank_order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

# Switch b: 1.8 um fingers, one for each unit capacitor.
set switch_x {10.5 8.5 6.0 2.5}
set switch_nf {1 2 4 8}
# Hold b: its drain strip sits under the plate's track.
set hold_drain_x {10.72 8.5 5.52 2.02}
# Height where each track turns from the bank towards its switch and hold.
set turn_y {13.2 12.4 11.6 11.6}

foreach k {1 2 3} {
    set x0 [expr {($k - 1) * $column}]
    set out RING$k
    set in [lindex {RING3 RING1 RING2} [expr {$k - 1}]]

    # HOLD ROW: pmos l=1 in the VDD well, source on VREG
    foreach b {0 1 2 3} {
        set xd [expr {$x0 + [lindex $hold_drain_x $b]}]
        set xc [expr {$xd - 0.645}]
        set xs [expr {$xc - 0.645}]
        mos hold$k$b pfet_01v8 0.42 1 1 $xc $hold_y
        set g [gate_bars p $xc $hold_y 0.42 1 1 $xc $xc]
        via1 $xs $hold_y
        vwire metal2 $xs $hold_y $vreg_rail_y 0.26
        set by [lindex $band_y $b]
        vwire metal1 $xc [lindex $g 1] $by 0.23
        via1 $xc $by
        via12 $xd $hold_y
    }

    # SWITCH ROW: nmos, source on VSS
    foreach b {0 1 2 3} {
        set xc [expr {$x0 + [lindex $switch_x $b]}]
        set nf [lindex $switch_nf $b]
        mos switch$k$b nfet_01v8 1.8 0.15 $nf $xc $switch_y
        join_gates $xc $switch_y 1.8 0.15 $nf below
        set g [gate_bars n $xc $switch_y 1.8 0.15 $nf $xc $xc]
        set ks_s [sources $nf]
        set ks_d [drains $nf]
        set xd [expr {$x0 + [lindex $hold_drain_x $b]}]
        strip_bar $xc 0.15 $nf $ks_d [expr {$switch_y - 0.26}] [expr {$xd - 0.2}] [expr {$xd + 0.2}]
        strip_bar $xc 0.15 $nf $ks_s [expr {$switch_y + 0.26}]
        set xs0 [strip $xc 0.15 $nf 0]
        vwire metal2 $xs0 [expr {$switch_y + 0.26}] $switch_tap_y 0.26
        via1 $xs0 $switch_tap_y
        set xg [finger $xc 0.15 $nf 0]
        set by [lindex $band_y $b]
        vwire metal1 $xg [lindex $g 0] $by 0.23
        via1 $xg $by
        # the plate's track lands on the drain bar
        via2 $xd [expr {$switch_y - 0.26}]
    }

    # PLATE TRACKS: down the bank, across, down to the switch and hold drains
    foreach b {0 1 2 3} {
        set xt [expr {$x0 + [lindex $track_x $b]}]
        set xd [expr {$x0 + [lindex $hold_drain_x $b]}]
        set ty [lindex $turn_y $b]
        set top 0
        for {set i 0} {$i < 15} {incr i} { if {[lindex $bank_order $i] == $b} { set top $i } }
        set ytop [expr {$unit_y0 + $top * $unit_pitch}]
        vwire metal3 $xt $ty $ytop 0.4
        hwire metal3 $xt $xd $ty 0.4
        vwire metal3 $xd $hold_y $ty 0.4
    }

    # BANK: fifteen units on one bottom plate, the ring node
    for {set i 0} {$i < 15} {incr i} {
        set b [lindex $bank_order $i]
        set y [expr {$unit_y0 + $i * $unit_pitch}]
        mim bank$k$i $unit $unit [expr {$x0 + $unit_x}] $y
        set xt [expr {$x0 + [lindex $track_x $b]}]
        hwire metal4 $xt [expr {$x0 + $unit_x - 0.5}] $y 0.42
        via3 $xt $y
    }
    rect metal3 [expr {$x0 + $unit_x - $unit / 2.0 - 0.2}] [expr {$unit_y0 - 1.6}] [expr {$x0 + $unit_x + $unit / 2.0 + 1.66}] [expr {$couple_y - 2.0}]

    # COUPLING CAPACITOR: ring node on the bottom plate, joined to the bank's plate and
    # to the node's riser on its left, 1.5 um clear of the capacitor.
    mim couple$k 4 4 [expr {$x0 + $couple_x}] $couple_y
    set xr [expr {$x0 + 7.8}]
    rect metal3 [expr {$xr - 0.2}] [expr {$couple_y - 2.2}] [expr {$x0 + $couple_x - 2.0}] [expr {$couple_y + 2.2}]
    # top plate to the first stage's input column
    set xin [expr {$x0 + 14.5}]
    set yin [expr {$couple_y + 3.7}]
    vwire metal4 [expr {$x0 + 12.6}] [expr {$couple_y + 1.5}] $yin 0.42
    via3 [expr {$x0 + 12.6}] $yin
    hwire metal3 [expr {$x0 + 12.6}] $xin $yin 0.42

    # RING STAGE: six low-threshold fingers a device, the standard pmos on the left
    set xs [expr {$x0 + 4.4}]
    mos ringn$k nfet_01v8_lvt 3.2 $ring_nl 6 $xr $nrow_y
    mos ringp$k pfet_01v8_lvt 2.85 0.35 6 $xr $prow_y
    mos rings$k pfet_01v8 2.85 0.15 3 $xs $prow_y
    join_gates $xs $prow_y 2.85 0.15 3 below
    join_gates $xr $nrow_y 3.2 $ring_nl 6 above
    # drains: bars onto the node's riser, which rises from the coupling capacitor
    set ydn [expr {$nrow_y + 0.6}]
    set ydp [expr {$prow_y - 0.6}]
    strip_bar $xr $ring_nl 6 {1 3 5} $ydn
    strip_bar $xr 0.35 6 {1 3 5} $ydp [expr {[strip $xs 0.15 3 1] - 0.13}]
    via1 [strip $xs 0.15 3 1] $ydp
    via1 [strip $xs 0.15 3 3] $ydp
    via2 $xr $ydn
    via2 $xr $ydp
    vwire metal3 $xr [expr {$couple_y + 1.0}] $ydp 0.4
    # nmos sources to VSS
    set ysn [expr {$nrow_y - 0.9}]
    strip_bar $xr $ring_nl 6 {0 2 4 6} $ysn
    set xns [strip $xr $ring_nl 6 0]
    vwire metal2 $xns $ysn $vss_tap_y 0.26
    via1 $xns $vss_tap_y
    # pmos sources to VREG
    set ysp [expr {$prow_y + 0.9}]
    strip_bar $xr 0.35 6 {0 2 4 6} $ysp [expr {[strip $xs 0.15 3 0] - 0.13}]
    via1 [strip $xs 0.15 3 0] $ysp
    via1 [strip $xs 0.15 3 2] $ysp
    set xps [strip $xr 0.35 6 0]
    if {$k == 1} { set vreg_strap_x $xps }
    vwire metal2 $xps $ysp $ptap_top_y 0.26
    via123 $xps $ptap_top_y
    # gates: one metal1 column from the nmos to the pmos contacts, onto the input bus
    set xg [expr {$x0 + 10.05}]
    set gn [lindex [gate_bars n $xr $nrow_y 3.2 $ring_nl 6 $xr $xg] 1]
    set gp [lindex [gate_bars p $xr $prow_y 2.85 0.35 6 $xs $xg] 0]
    gate_bars p $xs $prow_y 2.85 0.15 3 $xs $xr
    vwire metal1 $xg $gn $gp 0.2
    set bi [lsearch {RING1 RING2 RING3} $in]
    set bo [lsearch {RING1 RING2 RING3} $out]
    via1 $xg [lindex $bus_y $bi]
    via2 $xr [lindex $bus_y $bo]
    rect nwell [expr {$x0 + 3.2}] [expr {$prow_y - 2.1}] [expr {$x0 + 10.3}] [expr {$ptap_top_y + 0.6}]
    tap n [expr {$x0 + 3.5}] [expr {$x0 + 10.0}] $ptap_top_y

    # FIRST BUFFER STAGE (a dummy on nodes 2 and 3), on VDD, beside the node it taps
    set xf [expr {$x0 + 13.4}]
    mos firstn$k nfet_01v8_lvt 1 0.15 1 $xf $nrow_y
    mos firstp$k pfet_01v8 2 0.15 1 $xf $prow_y
    set xfd [expr {$xf - 0.22}]
    set xfs [expr {$xf + 0.22}]
    set xout [expr {$x0 + 12.2}]
    if {$k == 1} { set buf1_x $xout }
    # drains to the output column
    via1 $xfd [expr {$nrow_y + 0.25}]
    via1 $xfd [expr {$prow_y + 0.25}]
    hwire metal2 $xout $xfd [expr {$nrow_y + 0.25}] 0.26
    hwire metal2 $xout $xfd [expr {$prow_y + 0.25}] 0.26
    via2 $xout [expr {$nrow_y + 0.25}]
    via2 $xout [expr {$prow_y + 0.25}]
    vwire metal3 $xout [expr {$nrow_y + 0.25}] [expr {$res_y - 6.4}] 0.4
    # sources
    via1 $xfs [expr {$nrow_y - 0.25}]
    vwire metal2 $xfs [expr {$nrow_y - 0.25}] $vss_tap_y 0.26
    via1 $xfs $vss_tap_y
    via1 $xfs [expr {$prow_y - 0.25}]
    vwire metal2 [expr {$xfs + 0.2}] [expr {$prow_y - 0.25}] $ptap_top_y 0.26
    hwire metal2 $xfs [expr {$xfs + 0.2}] [expr {$prow_y - 0.25}] 0.26
    via1 [expr {$xfs + 0.2}] $ptap_top_y
    # gates from the input column
    set gfn [lindex [gate_bars n $xf $nrow_y 1 0.15 1 $xf $xin] 0]
    set gfp [lindex [gate_bars p $xf $prow_y 2 0.15 1 $xf $xin] 0]
    via12 $xin $gfn
    via12 $xin $gfp
    vwire metal3 $xin $yin [expr {$res_y - 6.4}] 0.4
    rect nwell [expr {$x0 + 12.6}] [expr {$prow_y - 2.0}] [expr {$x0 + 15.8}] [expr {$ptap_top_y + 0.6}]
    tap n [expr {$x0 + 12.9}] [expr {$x0 + 15.5}] $ptap_top_y
    # VDD from the well tap up to the VDD strap
    via1 [expr {$x0 + 15.3}] $ptap_top_y
    vwire metal2 [expr {$x0 + 15.3}] $ptap_top_y $vdd_strap_y 0.26
    via23 [expr {$x0 + 15.3}] $vdd_strap_y

    # BIAS RESISTOR from the stage's input to its output
    resistor bias$k [expr {$x0 + $res_x}] $res_y
    set ye [expr {$res_y - 6.4}]
    foreach {xe net_x} [list [expr {$x0 + $res_x - 2.905}] $xout [expr {$x0 + $res_x + 2.905}] $xin] {
        via12 $xe $ye
        hwire metal3 $xe $net_x $ye 0.4
    }

    label_net $out metal3 $xr [expr {$prow_y - 1.2}]
}

# RING BUSES: three lines of equal length, each from its node's riser to the next
# stage's gate column
foreach y $bus_y x1 {7.5 11.7 9.7} {
    hwire metal2 $x1 [expr {$x1 + 30.6}] $y 0.3
}

# BAND LINES, VREG RAIL AND TAPS ACROSS THE COLUMNS
foreach y $band_y b {0 1 2 3} {
    hwire metal2 -3.0 [expr {$width - 0.5}] $y 0.3
    port_net B$b metal2 -2.9 $y
}
hwire metal2 0.2 [expr {$vreg_x + 0.2}] $vreg_rail_y 0.3
rect nwell -2.4 -0.3 [expr {$width - 0.2}] [expr {$hold_y + 1.0}]
tap n -2.1 [expr {$width - 0.6}] $vdd_tap_low_y
tap p 0.2 [expr {$vss_x + 0.3}] $switch_tap_y
tap p -26.0 [expr {$vss_x + 0.3}] $vss_tap_y

# GUARD RING AROUND THE RING STAGES
tap p -0.65 [expr {$width + 0.65}] $frame_top_y
vtap p -0.4 [expr {$vss_tap_y - 0.25}] [expr {$frame_top_y + 0.25}]
vtap p [expr {$width + 0.4}] [expr {$vss_tap_y - 0.25}] [expr {$frame_top_y + 0.25}]

# BUFFER: stage 2, stage 3 and the output stage into 200 fF, and the divider tap
set bn_y [expr {69.5 + $lift}]
set bp_y [expr {79.5 + $lift}]
set bvdd_y [expr {84.2 + $lift}]
set s2 [inverter stage2 -5.0 $bn_y nfet_01v8 2 1 $bp_y pfet_01v8 4.5 1 $vss_tap_y $bvdd_y]
set s3 [inverter stage3 -9.5 $bn_y nfet_01v8 5 1 $bp_y pfet_01v8 5.5 2 $vss_tap_y $bvdd_y]
set s4 [inverter stage4 -15.5 $bn_y nfet_01v8 6.5 2 $bp_y pfet_01v8 7 4 $vss_tap_y $bvdd_y]
set st [inverter divtap -21.5 $bn_y nfet_01v8 1 1 $bp_y pfet_01v8 2.2 1 $vss_tap_y $bvdd_y]
rect nwell -25.0 [expr {$bp_y - 4.3}] -1.9 [expr {$bvdd_y + 0.6}]
tap n -24.7 -2.2 $bvdd_y
# first stage of column 1 to stage 2
vwire metal3 $buf1_x [expr {$nrow_y + 0.25}] $buf1_y 0.4
hwire metal3 [lindex $s2 0] $buf1_x $buf1_y 0.4
via12 [lindex $s2 0] $buf1_y
vwire metal1 [lindex $s2 0] [expr {$bp_y - 2.6}] $buf1_y 0.23
# stage 2 to stage 3, and over the output stage to the divider tap
set ymid [expr {75.0 + $lift}]
hwire metal3 [lindex $s2 1] [lindex $s3 0] $ymid 0.4
via12 [lindex $s3 0] $ymid
hwire metal3 [lindex $s3 1] [lindex $s4 0] $ymid 0.4
via12 [lindex $s4 0] $ymid
set ytap [expr {73.6 + $lift}]
via3 [lindex $s2 1] $ytap
hwire metal4 [lindex $s2 1] [lindex $st 0] $ytap 0.42
via3 [lindex $st 0] $ytap
via12 [lindex $st 0] $ytap
rect metal3 [expr {[lindex $st 0] - 0.25}] [expr {$ytap - 0.25}] [expr {[lindex $st 0] + 0.25}] [expr {$ytap + 0.25}]
port_net CLK metal3 [lindex $s4 1] $ymid
port_net DIVCK metal3 [lindex $st 1] $ymid

# SUPPLY STRAPS
# VDD: metal4 across the top and down the left to the holds' well tap.
via123 -3.0 $bvdd_y
vwire metal4 -3.0 $bvdd_y $vdd_strap_y 0.6
hwire metal4 -3.0 [expr {$width - 0.6}] $vdd_strap_y 0.6
vwire metal4 $vdd_x $vdd_tap_low_y $vdd_strap_y 0.6
via123 $vdd_x $vdd_tap_low_y
port_net VDD metal4 $vdd_x 40.0
# VSS: metal3 down the right, to the taps and the decoupling's bottom plates.
vwire metal3 $vss_x $switch_tap_y $frame_top_y 0.6
foreach y [list $switch_tap_y $vss_tap_y $frame_top_y] {
    via12 $vss_x $y
}
port_net VSS metal3 $vss_x 40.0
# VREG: metal4 along the ring's well taps, down the right to the holds' rail.
hwire metal4 $vreg_strap_x $vreg_x $ptap_top_y 0.6
vwire metal4 $vreg_x $vreg_rail_y $ptap_top_y 0.6
via23 $vreg_x $vreg_rail_y
port_net VREG metal4 $vreg_x 40.0

# VREG DECOUPLING: six MIM capacitors, VREG on the top plates
set dcap_w 30.0
set dcap_l 27.5
set dcap_x0 [expr {$vreg_x + 17.5}]
set dcap_pitch_x 31.85
set dcap_y0 14.0
set dcap_pitch_y 29.4
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$dcap_y0 + $r * $dcap_pitch_y}]
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$dcap_x0 + $c * $dcap_pitch_x}]
        mim decap$r$c $dcap_w $dcap_l $x $y
        # top plates of a column joined upwards
        if {$r < 1} {
            vwire metal4 [expr {$x - 5.0}] $y [expr {$y + $dcap_pitch_y}] 3.0
        } else {
            vwire metal4 [expr {$x - 5.0}] $y [expr {$y + $dcap_l / 2.0 + 2.5}] 3.0
        }
    }
    # bottom plates, which overlap along the row, to the VSS strap
    hwire metal3 $vss_x [expr {$dcap_x0 - $dcap_w / 2.0 - 1.0}] $y 2.0
}
set dtop [expr {$dcap_y0 + 1 * $dcap_pitch_y + $dcap_l / 2.0 + 2.5}]
hwire metal4 $vreg_x [expr {$dcap_x0 + 2 * $dcap_pitch_x - 5.0}] $dtop 3.0
vwire metal4 $vreg_x $ptap_top_y $dtop 0.6


gds write build/layout/vco.gds
quit -noprompt
