# Oscillator cell vco: ring, band bank, buffer, clock gate, dummy loads and VREG decoupling.
# Devices come from the kit's generators; wires are drawn at explicit coordinates in um.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# Writes build/layout/vco.gds.

# DEVICE SIZES
# Kit device, total width, length and fingers, as in the schematic. The generator
# takes the width of one finger.
array set size {
    ringp     {pfet_01v8_lvt 17.1 0.35 6}
    rings     {pfet_01v8 8.55 0.15 3}
    ringn     {nfet_01v8_lvt 19.2 0.2 6}
    switch0   {nfet_01v8 1.8 0.15 1}
    switch1   {nfet_01v8 3.6 0.15 2}
    switch2   {nfet_01v8 7.2 0.15 4}
    switch3   {nfet_01v8 14.4 0.15 8}
    hold      {pfet_01v8 0.42 1 1}
    firstp    {pfet_01v8_lvt 2 0.35 1}
    firstn    {nfet_01v8_lvt 1.3 0.15 1}
    secondp   {pfet_01v8_lvt 2.5 0.35 1}
    secondn   {nfet_01v8_lvt 1.5 0.15 1}
    restorep  {pfet_01v8_lvt 6 0.35 1}
    restoren  {nfet_01v8_lvt 3.6 0.15 1}
    tapp      {pfet_01v8_lvt 3 0.35 1}
    tapn      {nfet_01v8_lvt 1.5 0.15 1}
    clkbp     {pfet_01v8_lvt 3.5 0.35 1}
    clkbn     {nfet_01v8_lvt 1.75 0.15 1}
    ckfp      {pfet_01v8_lvt 2.5 0.35 1}
    ckfn      {nfet_01v8_lvt 1.2 0.15 1}
    eninp     {pfet_01v8_lvt 1 0.35 1}
    eninn     {nfet_01v8_lvt 0.84 0.15 1}
    m1tn      {nfet_01v8_lvt 0.84 0.15 1}
    m1tp      {pfet_01v8_lvt 0.84 0.35 1}
    m1ip      {pfet_01v8_lvt 1 0.35 1}
    m1in      {nfet_01v8_lvt 0.84 0.15 1}
    s1tn      {nfet_01v8_lvt 0.84 0.15 1}
    s1tp      {pfet_01v8_lvt 0.84 0.35 1}
    s1ip      {pfet_01v8_lvt 1 0.35 1}
    s1in      {nfet_01v8_lvt 0.84 0.15 1}
    m2tn      {nfet_01v8_lvt 0.84 0.15 1}
    m2tp      {pfet_01v8_lvt 0.84 0.35 1}
    m2ip      {pfet_01v8_lvt 1 0.35 1}
    m2in      {nfet_01v8_lvt 0.84 0.15 1}
    s2tn      {nfet_01v8_lvt 0.84 0.15 1}
    s2tp      {pfet_01v8_lvt 0.84 0.35 1}
    s2ip      {pfet_01v8_lvt 1 0.35 1}
    s2in      {nfet_01v8_lvt 0.84 0.15 1}
    lckn      {nfet_01v8_lvt 0.42 0.15 1}
    lckp      {pfet_01v8_lvt 2 0.35 1}
    ltn       {nfet_01v8_lvt 0.84 0.15 1}
    ltp       {pfet_01v8_lvt 1.5 0.35 1}
    lip       {pfet_01v8_lvt 2 0.35 1}
    lin       {nfet_01v8_lvt 1.5 0.15 1}
    nandpc    {pfet_01v8_lvt 2.5 0.35 1}
    nandpe    {pfet_01v8_lvt 1 0.35 1}
    nandnc    {nfet_01v8_lvt 2.5 0.15 1}
    nandne    {nfet_01v8_lvt 2.5 0.15 1}
    gatedp    {pfet_01v8_lvt 5 0.35 1}
    gatedn    {nfet_01v8_lvt 2.5 0.15 1}
    clrs1     {nfet_01v8_lvt 0.42 0.15 1}
    clrm1     {pfet_01v8_lvt 0.42 0.35 1}
    clrs2     {nfet_01v8_lvt 0.42 0.15 1}
    clrm2     {pfet_01v8_lvt 0.42 0.35 1}
    clrge     {nfet_01v8_lvt 0.42 0.15 1}
    clrlt     {pfet_01v8_lvt 0.42 0.35 1}
    clrnv     {nfet_01v8 0.42 4 1}
    clrpv     {pfet_01v8 1 0.5 1}
    clrnr     {nfet_01v8 0.42 0.15 1}
    clrpr     {pfet_01v8 0.42 0.15 1}
    clrbn     {nfet_01v8 0.42 0.15 1}
    clrbp     {pfet_01v8 0.84 0.15 1}
    taper1p   {pfet_01v8 14 0.2 2}
    taper1n   {nfet_01v8_lvt 5 0.15 1}
    taper2p   {pfet_01v8 28 0.15 4}
    taper2n   {nfet_01v8 13 0.15 2}
}

proc kind {key} { global size; return [lindex $size($key) 0] }
proc finger_w {key} { global size; return [expr {[lindex $size($key) 1] / double([lindex $size($key) 3])}] }
proc length {key} { global size; return [lindex $size($key) 2] }
proc fingers {key} { global size; return [lindex $size($key) 3] }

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

# Single-finger MOS centred on (x, y) with its gate contact on one side only, above or
# below. The generator then centres the poly in its cell, so the cell is placed by the
# contact side's extent: 0.44 um of poly beyond an nmos, 0.5 um of n-well beyond a pmos.
proc mos_one_gate {name type w l side x y} {
    box 0 0 0 0
    if {$side eq "above"} { set top 1; set bottom 0 } else { set top 0; set bottom 1 }
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 m 1 guard 0 topc $top botc $bottom full_metal 1
    if {[string match pfet* $type]} { set reach [expr {$w / 2.0 + 0.5}] } else { set reach [expr {$w / 2.0 + 0.44}] }
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    if {$side eq "above"} {
        set cy [expr {[lindex $b 3] - [u $reach]}]
    } else {
        set cy [expr {[lindex $b 1] + [u $reach]}]
    }
    move [expr {[u $x] - $cx}]i [expr {[u $y] - $cy}]i
    select clear
}

# A device of the size table, under its own instance name.
proc device {key name x y} {
    mos $name [kind $key] [finger_w $key] [length $key] [fingers $key] $x $y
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

# Inverter of an nmos at yn and a pmos at yp, both centred on x, sized by the table.
# Input enters a metal1 gate column on the right, output leaves on a metal3 column on
# the left. Sources run in metal2 to the VSS tap at vss_y and the supply tap at vdd_y.
proc inverter {name x yn nkey yp pkey vss_y vdd_y} {
    set wn [finger_w $nkey]; set ln [length $nkey]; set nfn [fingers $nkey]
    set wp [finger_w $pkey]; set lp [length $pkey]; set nfp [fingers $pkey]
    device $nkey ${name}n $x $yn
    device $pkey ${name}p $x $yp
    join_gates $x $yn $wn $ln $nfn above
    join_gates $x $yp $wp $lp $nfp below
    set half [expr {max([strip $x $ln $nfn $nfn], [strip $x $lp $nfp $nfp]) - $x}]
    set xg [expr {$x + $half + 0.55}]
    set xo [expr {$x - $half - 0.75}]
    set gn [lindex [gate_bars n $x $yn $wn $ln $nfn $x $xg] 1]
    set gp [lindex [gate_bars p $x $yp $wp $lp $nfp $x $xg] 0]
    vwire metal1 $xg $gn $gp 0.23
    # bars a third of the way in from each strip end
    set dn [expr {$yn + max($wn / 6.0, 0.26)}]
    set sn [expr {$yn - max($wn / 6.0, 0.26)}]
    set dp [expr {$yp - max($wp / 6.0, 0.26)}]
    set sp [expr {$yp + max($wp / 6.0, 0.26)}]
    strip_bar $x $ln $nfn [drains $nfn] $dn $xo
    strip_bar $x $lp $nfp [drains $nfp] $dp $xo
    strip_bar $x $ln $nfn [sources $nfn] $sn
    strip_bar $x $lp $nfp [sources $nfp] $sp
    set xs [strip $x $ln $nfn 0]
    vwire metal2 $xs $sn $vss_y 0.26
    via1 $xs $vss_y
    set xs [strip $x $lp $nfp 0]
    vwire metal2 $xs $sp $vdd_y 0.26
    via1 $xs $vdd_y
    via2 $xo $dn
    via2 $xo $dp
    vwire metal3 $xo $dn $dp 0.4
    return [list $xg $xo $gn $gp]
}

# Via1 cuts at one end of a strip at x of a device of finger width w centred on y, the
# top end for side 1 and the bottom end for side -1; two cuts from 1.5 um. Returns their
# heights, lowest first. The generator's metal1 carries the strip's current to them.
proc strip_cuts {x y w side} {
    set n [expr {$w < 1.5 ? 1 : 2}]
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set yc [expr {$y + $side * max($w / 2.0 - 0.2 - $i * 0.6, 0)}]
        via1 $x $yc
        lappend ys $yc
    }
    return [lsort -real $ys]
}

# Gate column: a single-finger nmos under a single-finger pmos, their inner edges on the
# channel's sides cn_edge and cp_edge, each given as
# {key left right gate}. Strips leave on metal2 at strip_off either side of x, gates on
# metal1 at gate_off, to the right for the nmos and to the left for the pmos when their
# gates differ. Rail strips run to the VSS tap and to the pmos rail's tap, VBUF or VDD;
# every other connection is added to the pin list as {net x y1 y2 layer} and reaches its
# channel track later.
proc prail {pspec} { return [expr {"VDD" in [lrange $pspec 1 2] ? "VDD" : "VBUF"}] }

proc column {x nspec pspec} {
    global cn_edge cp_edge cvss_y cvbuf_y pins
    set rail [prail $pspec]
    lassign [offsets [lindex $nspec 0]] gate_off strip_off
    lassign $nspec nkey nleft nright ngate
    lassign $pspec pkey pleft pright pgate
    set wn [finger_w $nkey]; set ln [length $nkey]
    set wp [finger_w $pkey]; set lp [length $pkey]
    set cn_y [expr {$cn_edge - $wn / 2.0}]
    set cp_y [expr {$cp_edge + $wp / 2.0}]
    mos_one_gate $nkey [kind $nkey] $wn $ln above $x $cn_y
    mos_one_gate $pkey [kind $pkey] $wp $lp below $x $cp_y

    foreach k {0 1} nnet [list $nleft $nright] pnet [list $pleft $pright] {
        set xs [expr {$x + (2 * $k - 1) * $strip_off}]
        set xn [strip $x $ln 1 $k]
        set xp [strip $x $lp 1 $k]
        set ns [strip_cuts $xn $cn_y $wn [expr {$nnet eq "VSS" ? -1 : 1}]]
        set ps [strip_cuts $xp $cp_y $wp [expr {$pnet eq $rail ? 1 : -1}]]
        set n_lo [lindex $ns 0]; set n_hi [lindex $ns end]
        set p_lo [lindex $ps 0]; set p_hi [lindex $ps end]
        rect metal2 [expr {min($xn, $xs) - 0.13}] [expr {$n_lo - 0.17}] [expr {max($xn, $xs) + 0.13}] [expr {$n_hi + 0.17}]
        rect metal2 [expr {min($xp, $xs) - 0.13}] [expr {$p_lo - 0.17}] [expr {max($xp, $xs) + 0.13}] [expr {$p_hi + 0.17}]
        if {$nnet eq "VSS"} {
            vwire metal2 $xs $cvss_y $n_hi 0.26
            via1 $xs $cvss_y
        }
        if {$pnet eq $rail} {
            vwire metal2 $xs $p_lo $cvbuf_y 0.26
            via1 $xs $cvbuf_y
        }
        if {$nnet ne "VSS" && $pnet ne $rail} {
            if {$nnet ne $pnet} { error "column at $x: $nnet and $pnet on one strip column" }
            lappend pins [list $nnet $xs $n_lo $p_hi metal2]
        } elseif {$nnet ne "VSS"} {
            lappend pins [list $nnet $xs $n_lo $n_hi metal2]
        } elseif {$pnet ne $rail} {
            lappend pins [list $pnet $xs $p_lo $p_hi metal2]
        }
    }

    set xr [expr {$x + $gate_off}]
    set xl [expr {$x - $gate_off}]
    set gn [gate_above n $wn $cn_y]
    set gp [gate_below p $wp $cp_y]
    rect metal1 [expr {$x - 0.185}] [expr {$gn - 0.115}] $xr [expr {$gn + 0.115}]
    if {$ngate eq $pgate} {
        rect metal1 [expr {$x - 0.185}] [expr {$gp - 0.115}] $xr [expr {$gp + 0.115}]
        lappend pins [list $ngate $xr $gn $gp metal1]
    } else {
        rect metal1 $xl [expr {$gp - 0.115}] [expr {$x + 0.185}] [expr {$gp + 0.115}]
        lappend pins [list $ngate $xr $gn $gn metal1]
        lappend pins [list $pgate $xl $gp $gp metal1]
    }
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
# first buffer stage, bias resistor. Buffer and clock gate on the left over the final
# taper, VREG decoupling on the right.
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
set couple 3.0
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
set vbuf_strap_y [expr {86.0 + $lift}]
set vss_x [expr {$width + 1.0}]
set vreg_x [expr {$width + 1.8}]
set vdd_x -1.6

# Interleaved bank: the bit of each unit from the bottom, common centroid at unit 7.
set bank_order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

# Switch b: one finger for each unit capacitor.
set switch_x {10.5 8.5 6.0 2.5}
# Hold b: its drain strip sits under the plate's track.
set hold_drain_x {10.72 8.5 5.52 2.02}
# Height where each track turns from the bank towards its switch and hold.
set turn_y {13.2 12.4 11.6 11.6}

set hw [finger_w hold]; set hl [length hold]
set rnw [finger_w ringn]; set rnl [length ringn]; set rnf [fingers ringn]
set rpw [finger_w ringp]; set rpl [length ringp]; set rpf [fingers ringp]
set rsw [finger_w rings]; set rsl [length rings]; set rsf [fingers rings]
set fnw [finger_w firstn]; set fnl [length firstn]
set fpw [finger_w firstp]; set fpl [length firstp]

foreach k {1 2 3} {
    set x0 [expr {($k - 1) * $column}]
    set out RING$k
    set in [lindex {RING3 RING1 RING2} [expr {$k - 1}]]

    # HOLD ROW: pmos l=1 in the VDD well, source on VREG
    foreach b {0 1 2 3} {
        set xd [expr {$x0 + [lindex $hold_drain_x $b]}]
        set xc [expr {$xd - [pitch $hl 1] / 2.0}]
        set xs [expr {$xc - [pitch $hl 1] / 2.0}]
        device hold hold$k$b $xc $hold_y
        set g [gate_bars p $xc $hold_y $hw $hl 1 $xc $xc]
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
        set nf [fingers switch$b]
        set sw [finger_w switch$b]
        set sl [length switch$b]
        device switch$b switch$k$b $xc $switch_y
        join_gates $xc $switch_y $sw $sl $nf below
        set g [gate_bars n $xc $switch_y $sw $sl $nf $xc $xc]
        set ks_s [sources $nf]
        set ks_d [drains $nf]
        set xd [expr {$x0 + [lindex $hold_drain_x $b]}]
        strip_bar $xc $sl $nf $ks_d [expr {$switch_y - 0.26}] [expr {$xd - 0.2}] [expr {$xd + 0.2}]
        strip_bar $xc $sl $nf $ks_s [expr {$switch_y + 0.26}]
        set xs0 [strip $xc $sl $nf 0]
        vwire metal2 $xs0 [expr {$switch_y + 0.26}] $switch_tap_y 0.26
        via1 $xs0 $switch_tap_y
        set xg [finger $xc $sl $nf 0]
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
    rect metal3 [expr {$x0 + $unit_x - $unit / 2.0 - 0.2}] [expr {$unit_y0 - 1.6}] [expr {$x0 + $unit_x + $unit / 2.0 + 1.66}] [expr {$couple_y + 2.0 - $couple}]

    # COUPLING CAPACITOR: ring node on the bottom plate, joined to the bank's plate and
    # to the node's riser on its left, 1.5 um clear of the capacitor.
    # Top edge where a 4 um capacitor had it, left edge 1.5 um further from the input column.
    mim couple$k $couple $couple [expr {$x0 + $couple_x - 0.5}] [expr {$couple_y + (4.0 - $couple) / 2.0}]
    set xr [expr {$x0 + 7.8}]
    rect metal3 [expr {$xr - 0.2}] [expr {$couple_y - 2.2}] [expr {$x0 + $couple_x - $couple / 2.0}] [expr {$couple_y + 2.2}]
    # top plate to the first stage's input column
    set xin [expr {$x0 + 14.5}]
    set yin [expr {$couple_y + 3.7}]
    set xtop [expr {$x0 + $couple_x + 0.1}]
    vwire metal4 $xtop [expr {$couple_y + 1.5}] $yin 0.42
    via3 $xtop $yin
    hwire metal3 $xtop $xin $yin 0.42

    # RING STAGE: six low-threshold fingers a device, the standard pmos on the left
    set xs [expr {$x0 + 4.4}]
    device ringn ringn$k $xr $nrow_y
    device ringp ringp$k $xr $prow_y
    device rings rings$k $xs $prow_y
    join_gates $xs $prow_y $rsw $rsl $rsf below
    join_gates $xr $nrow_y $rnw $rnl $rnf above
    # drains: bars onto the node's riser, which rises from the coupling capacitor
    set ydn [expr {$nrow_y + 0.6}]
    set ydp [expr {$prow_y - 0.6}]
    strip_bar $xr $rnl $rnf [drains $rnf] $ydn
    strip_bar $xr $rpl $rpf [drains $rpf] $ydp [expr {[strip $xs $rsl $rsf 1] - 0.13}]
    foreach s [drains $rsf] { via1 [strip $xs $rsl $rsf $s] $ydp }
    via2 $xr $ydn
    via2 $xr $ydp
    vwire metal3 $xr [expr {$couple_y + 1.0}] $ydp 0.4
    # nmos sources to VSS
    set ysn [expr {$nrow_y - 0.9}]
    strip_bar $xr $rnl $rnf [sources $rnf] $ysn
    set xns [strip $xr $rnl $rnf 0]
    vwire metal2 $xns $ysn $vss_tap_y 0.26
    via1 $xns $vss_tap_y
    # pmos sources to VREG
    set ysp [expr {$prow_y + 0.9}]
    strip_bar $xr $rpl $rpf [sources $rpf] $ysp [expr {[strip $xs $rsl $rsf 0] - 0.13}]
    foreach s [sources $rsf] { via1 [strip $xs $rsl $rsf $s] $ysp }
    set xps [strip $xr $rpl $rpf 0]
    if {$k == 1} { set vreg_strap_x $xps }
    vwire metal2 $xps $ysp $ptap_top_y 0.26
    via123 $xps $ptap_top_y
    # gates: one metal1 column from the nmos to the pmos contacts, onto the input bus
    set xg [expr {$x0 + 10.05}]
    set gn [lindex [gate_bars n $xr $nrow_y $rnw $rnl $rnf $xr $xg] 1]
    set gp [lindex [gate_bars p $xr $prow_y $rpw $rpl $rpf $xs $xg] 0]
    gate_bars p $xs $prow_y $rsw $rsl $rsf $xs $xr
    vwire metal1 $xg $gn $gp 0.2
    set bi [lsearch {RING1 RING2 RING3} $in]
    set bo [lsearch {RING1 RING2 RING3} $out]
    via1 $xg [lindex $bus_y $bi]
    via2 $xr [lindex $bus_y $bo]
    rect nwell [expr {$x0 + 3.2}] [expr {$prow_y - 2.1}] [expr {$x0 + 10.3}] [expr {$ptap_top_y + 0.6}]
    tap n [expr {$x0 + 3.5}] [expr {$x0 + 10.0}] $ptap_top_y

    # FIRST BUFFER STAGE (a dummy on nodes 2 and 3), on VBUF, beside the node it taps
    set xf [expr {$x0 + 13.4}]
    device firstn firstn$k $xf $nrow_y
    device firstp firstp$k $xf $prow_y
    set xfdn [strip $xf $fnl 1 0]
    set xfsn [strip $xf $fnl 1 1]
    set xfdp [strip $xf $fpl 1 0]
    set xfsp [strip $xf $fpl 1 1]
    set xout [expr {$x0 + 12.2}]
    if {$k == 1} { set buf1_x $xout }
    # drains to the output column
    via1 $xfdn [expr {$nrow_y + 0.25}]
    via1 $xfdp [expr {$prow_y + 0.25}]
    hwire metal2 $xout $xfdn [expr {$nrow_y + 0.25}] 0.26
    hwire metal2 $xout $xfdp [expr {$prow_y + 0.25}] 0.26
    via2 $xout [expr {$nrow_y + 0.25}]
    via2 $xout [expr {$prow_y + 0.25}]
    vwire metal3 $xout [expr {$nrow_y + 0.25}] [expr {$res_y - 6.4}] 0.4
    # sources
    via1 $xfsn [expr {$nrow_y - 0.25}]
    vwire metal2 $xfsn [expr {$nrow_y - 0.25}] $vss_tap_y 0.26
    via1 $xfsn $vss_tap_y
    via1 $xfsp [expr {$prow_y - 0.25}]
    vwire metal2 [expr {$xfsp + 0.2}] [expr {$prow_y - 0.25}] $ptap_top_y 0.26
    hwire metal2 $xfsp [expr {$xfsp + 0.2}] [expr {$prow_y - 0.25}] 0.26
    via1 [expr {$xfsp + 0.2}] $ptap_top_y
    # gates from the input column
    set gfn [lindex [gate_bars n $xf $nrow_y $fnw $fnl 1 $xf $xin] 0]
    set gfp [lindex [gate_bars p $xf $prow_y $fpw $fpl 1 $xf $xin] 0]
    via12 $xin $gfn
    via12 $xin $gfp
    vwire metal3 $xin $yin [expr {$res_y - 6.4}] 0.4
    rect nwell [expr {$x0 + 12.6}] [expr {$prow_y - 2.0}] [expr {$x0 + 15.8}] [expr {$ptap_top_y + 0.6}]
    tap n [expr {$x0 + 12.9}] [expr {$x0 + 15.5}] $ptap_top_y
    # VBUF from the well tap up to the VBUF strap
    via1 [expr {$x0 + 15.3}] $ptap_top_y
    vwire metal2 [expr {$x0 + 15.3}] $ptap_top_y $vbuf_strap_y 0.26
    via23 [expr {$x0 + 15.3}] $vbuf_strap_y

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

# GUARD RING AROUND THE RING STAGES
tap p -0.65 [expr {$width + 0.65}] $frame_top_y
vtap p -0.4 [expr {$vss_tap_y - 0.25}] [expr {$frame_top_y + 0.25}]
vtap p [expr {$width + 0.4}] [expr {$vss_tap_y - 0.25}] [expr {$frame_top_y + 0.25}]

# BUFFER AND CLOCK GATE ON VBUF
# Columns from the left: the clear's NAND and inverter on VDD, the CKEN input, the
# flip-flops' clock CKF, two flip-flops with a clear column each, the latch's clock
# CLKL, the latch and its clear column, the clock complement, the divider tap, the
# inverter that drives the taper, the NAND, the restoring stage and stage 2. Each holds
# an nmos and a pmos as {key left right gate}, and a gap column keeps a well or a 4 um
# channel clear of its neighbours. CKF sits left of the flip-flops, so CLKR starts at
# the latch's clock.
set columns {
    {clrnv CLRMID VSS VBUF}        {clrpv VDD CLR VBUF}
    {gap}                          {gap}
    {clrnr CLRMID CLR REGEN}       {clrpr VDD CLR REGEN}
    {clrbn VSS CLRB CLR}           {clrbp VDD CLRB CLR}
    {gap}                          {gap}
    {eninn VSS ENB CKEN}           {eninp VBUF ENB CKEN}
    {ckfn VSS CKF CLKB}            {ckfp VBUF CKF CLKB}
    {m1tn ENB MASTER1 CLKB}        {m1tp ENB MASTER1 CKF}
    {m1in VSS MASTER1B MASTER1}    {m1ip VBUF MASTER1B MASTER1}
    {clrs1 VSS SLAVE1 CLR}         {clrm1 MASTER1 VBUF CLRB}
    {s1tn MASTER1B SLAVE1 CKF}     {s1tp MASTER1B SLAVE1 CLKB}
    {s1in VSS SYNC1 SLAVE1}        {s1ip VBUF SYNC1 SLAVE1}
    {m2tn SYNC1 MASTER2 CLKB}      {m2tp SYNC1 MASTER2 CKF}
    {m2in VSS MASTER2B MASTER2}    {m2ip VBUF MASTER2B MASTER2}
    {clrs2 VSS SLAVE2 CLR}         {clrm2 MASTER2 VBUF CLRB}
    {s2tn MASTER2B SLAVE2 CKF}     {s2tp MASTER2B SLAVE2 CLKB}
    {s2in VSS SYNC2 SLAVE2}        {s2ip VBUF SYNC2 SLAVE2}
    {lckn CLKL VSS CLKR}           {lckp CLKL VBUF CLKR}
    {ltn SYNC2 LATCH CLKL}         {ltp SYNC2 LATCH CLKR}
    {lin VSS GATEEN LATCH}         {lip VBUF GATEEN LATCH}
    {clrge VSS GATEEN CLR}         {clrlt LATCH VBUF CLRB}
    {clkbn VSS CLKB CLKR}          {clkbp VBUF CLKB CLKR}
    {tapn VSS DIVCK CLKR}          {tapp VBUF DIVCK CLKR}
    {gatedn VSS GATED GATEDB}      {gatedp VBUF GATED GATEDB}
    {nandne VSS NANDMID GATEEN}    {nandpe GATEDB VBUF GATEEN}
    {nandnc NANDMID GATEDB CLKR}   {nandpc VBUF GATEDB CLKR}
    {restoren VSS CLKR BUF2}       {restorep VBUF CLKR BUF2}
    {secondn VSS BUF2 BUF1}        {secondp VBUF BUF2 BUF1}
}
set gate_off 0.85
set strip_off 0.32
# Gate and strip offsets of the columns that differ. A clear column holds the nodes of
# two neighbouring tracks, one on each side, so its strips leave further out and can
# end on one track, and its gates move out to stay clear. The CLKL column's gate moves
# in, so that its cut onto CLKR stays clear of the latch's.
set column_offsets {clrs1 {1.0 0.5} clrs2 {1.0 0.5} clrge {1.0 0.5} lckn {0.6 0.32}}
proc offsets {nkey} {
    global column_offsets gate_off strip_off
    if {[dict exists $column_offsets $nkey]} { return [dict get $column_offsets $nkey] }
    return [list $gate_off $strip_off]
}
set column_pitch 2.4
set track_pitch 0.8
set buf1_pin_x -2.6
set vbuf_x -3.6
set ncolumns [expr {[llength $columns] / 2}]
set column_x0 [expr {$vbuf_x - 1.6 - ($ncolumns - 1) * $column_pitch}]
# the first column's 4 um nmos reaches 2.3 um to its left
set block_x0 [expr {$column_x0 - 3.0}]
proc column_x {c} { global column_x0 column_pitch; return [expr {$column_x0 + $c * $column_pitch}] }
proc column_of {key} { global columns; return [expr {[lsearch -index 0 $columns $key] / 2}] }

# The VDD wells end half-way to the first VBUF column, 1.3 um from its well.
set well_split_x [expr {[column_x [column_of eninn]] - $column_pitch}]
set vbuf_tie_x [expr {[column_x [column_of eninn]] - $strip_off}]

# CHANNEL PINS by x, before anything is drawn, for the track assignment
set pin_x [dict create BUF1 [list $buf1_pin_x] VBUF [list $vbuf_tie_x]]
set wn_max 0
set wp_max 0
set c 0
foreach {nspec pspec} $columns {
    set x [column_x $c]
    lassign $nspec nkey nleft nright ngate
    lassign $pspec pkey pleft pright pgate
    if {$nkey eq "gap"} { incr c; continue }
    set rail [prail $pspec]
    lassign [offsets $nkey] column_gate_off column_strip_off
    set wn_max [expr {max($wn_max, [finger_w $nkey])}]
    set wp_max [expr {max($wp_max, [finger_w $pkey])}]
    foreach k {0 1} nnet [list $nleft $nright] pnet [list $pleft $pright] {
        set xs [expr {$x + (2 * $k - 1) * $column_strip_off}]
        if {$nnet ne "VSS"} { dict lappend pin_x $nnet $xs } elseif {$pnet ne $rail} { dict lappend pin_x $pnet $xs }
    }
    dict lappend pin_x $ngate [expr {$x + $column_gate_off}]
    if {$pgate ne $ngate} { dict lappend pin_x $pgate [expr {$x - $column_gate_off}] }
    incr c
}

# TRACKS: left edge first, each net on the lowest track that is free along its span
set spans {}
dict for {net xs} $pin_x {
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    if {$b - $a < 1.0} { set a [expr {$a - 0.5}]; set b [expr {$b + 0.5}] }
    lappend spans [list $net $a $b]
}
# The clocks take the outer tracks, on metal4. The clear's two static lines, which
# span the whole synchroniser, take the tracks under CLKR, so that they do not push
# the gate's own nets up.
set clocks {CLKB CLKR}
set clears {CLR CLRB}
set ends {}
foreach s [lsort -real -index 1 $spans] {
    lassign $s net a b
    if {$net in $clocks || $net in $clears} { continue }
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] + 1.0 > $a} { incr t }
    if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
    dict set track $net [list [expr {$t + 1}] $a $b]
}
set ntracks [expr {[llength $ends] + 4}]
foreach s $spans {
    lassign $s net a b
    if {$net eq "CLKB"} { dict set track $net [list 0 $a $b] }
    if {$net eq "CLR"} { dict set track $net [list [expr {$ntracks - 3}] $a $b] }
    if {$net eq "CLRB"} { dict set track $net [list [expr {$ntracks - 2}] $a $b] }
    if {$net eq "CLKR"} { dict set track $net [list [expr {$ntracks - 1}] $a $b] }
}

# ROWS FROM THE VSS TAP UP
# The nmos tops and the pmos bottoms line the channel, so that the stubs to the tracks
# stay short; CLKR, CLKB and CKF carry about 10 fF of wiring each.
set cvss_y $vss_tap_y
set cn_edge [expr {$vss_tap_y + $wn_max + 1.1}]
set channel_y0 [expr {$cn_edge + 0.9}]
set cp_edge [expr {$channel_y0 + ($ntracks - 1) * $track_pitch + 0.96}]
set cvbuf_y [expr {$cp_edge + $wp_max + 1.1}]
proc track_y {net} {
    global track channel_y0 track_pitch
    return [expr {$channel_y0 + [lindex [dict get $track $net] 0] * $track_pitch}]
}

set pins {}
set c 0
foreach {nspec pspec} $columns {
    if {[lindex $nspec 0] ne "gap"} { column [column_x $c] $nspec $pspec }
    incr c
}
lappend pins [list BUF1 $buf1_pin_x $buf1_y $buf1_y metal2]
# VBUF for the clear's gates, from the CKEN input's rail strip, whose cut is at its top
lappend pins [list VBUF $vbuf_tie_x [expr {$cp_edge + [finger_w eninp] - 0.2}] [expr {$cp_edge + [finger_w eninp] - 0.2}] metal2]

# STUBS from the pins to their tracks
foreach pin $pins {
    lassign $pin net x y1 y2 layer
    set yt [track_y $net]
    set lo [expr {min($y1, $y2, $yt)}]
    set hi [expr {max($y1, $y2, $yt)}]
    if {$layer eq "metal2"} {
        vwire metal2 $x $lo $hi 0.26
    } else {
        vwire metal1 $x $lo $hi 0.23
        via1 $x $yt
    }
    if {$net in $clocks} { via23 $x $yt } else { via2 $x $yt }
}
dict for {net t} $track {
    if {$net in $clocks} { set layer metal4 } else { set layer metal3 }
    hwire $layer [lindex $t 1] [lindex $t 2] [track_y $net] 0.3
}

rect nwell [expr {$block_x0 - 1.0}] [expr {$cp_edge - 1.0}] [expr {$well_split_x - 0.65}] [expr {$cvbuf_y + 0.6}]
rect nwell [expr {$well_split_x + 0.65}] [expr {$cp_edge - 1.0}] -1.9 [expr {$cvbuf_y + 0.6}]
tap n [expr {$block_x0 - 0.6}] [expr {$well_split_x - 0.9}] $cvbuf_y
tap n [expr {$well_split_x + 0.9}] -2.2 $cvbuf_y
tap p $block_x0 [expr {$vss_x + 0.3}] $vss_tap_y

# first stage of column 1 to stage 2
vwire metal3 $buf1_x [expr {$nrow_y + 0.25}] $buf1_y 0.4
hwire metal3 $buf1_pin_x $buf1_x $buf1_y 0.4
via2 $buf1_pin_x $buf1_y

set gate_column [lsearch -index 0 $columns gatedn]
set gated_x [expr {[column_x [expr {$gate_column / 2}]] + $strip_off}]
port_net CKEN metal3 [expr {[column_x [column_of eninn]] + $gate_off}] [track_y CKEN]
port_net REGEN metal3 [expr {[column_x [column_of clrnr]] + $gate_off}] [track_y REGEN]
port_net DIVCK metal3 [expr {[column_x [expr {[lsearch -index 0 $columns tapn] / 2}]] + $strip_off}] [track_y DIVCK]

# FINAL TAPER ON VDD, under the gate
set t1_half [expr {max([strip 0 [length taper1n] [fingers taper1n] [fingers taper1n]], [strip 0 [length taper1p] [fingers taper1p] [fingers taper1p]])}]
set t1_x [expr {$gated_x - $t1_half - 0.55}]
set t2_x [expr {$t1_x - 6.0}]
set twn [expr {max([finger_w taper1n], [finger_w taper2n])}]
set twp [expr {max([finger_w taper1p], [finger_w taper2p])}]
set tvdd_y [expr {$vss_tap_y - 2.0}]
set tp_y [expr {$tvdd_y - $twp / 2.0 - 1.2}]
set tn_y [expr {$tp_y - $twp / 2.0 - $twn / 2.0 - 3.25}]
set tvss_y [expr {$tn_y - $twn / 2.0 - 1.95}]
set t1 [inverter taper1 $t1_x $tn_y taper1n $tp_y taper1p $tvss_y $tvdd_y]
set t2 [inverter taper2 $t2_x $tn_y taper2n $tp_y taper2p $tvss_y $tvdd_y]
rect nwell [expr {$t2_x - 2.0}] [expr {$tp_y - $twp / 2.0 - 0.8}] -0.9 [expr {$tvdd_y + 0.6}]
tap n [expr {$t2_x - 1.7}] -1.2 $tvdd_y
tap p [expr {$t2_x - 3.45}] [expr {$t1_x + 2.0}] $tvss_y
vtap p [expr {$t2_x - 3.2}] [expr {$tvss_y - 0.25}] [expr {$vss_tap_y + 0.25}]
# GATED straight down from the inverter's drain to the taper's gate column
vwire metal2 $gated_x [lindex $t1 3] $cn_edge 0.26
via1 $gated_x [lindex $t1 3]
# stage 1 to stage 2 of the taper
set tmid_y [expr {($tn_y + $tp_y) / 2.0}]
hwire metal3 [lindex $t1 1] [lindex $t2 0] $tmid_y 0.4
via12 [lindex $t2 0] $tmid_y
port_net CLK metal3 [lindex $t2 1] $tmid_y
# VDD from the taper's well tap to the clear's well tap, down the block's left side
set vdd_riser_x [expr {$block_x0 - 0.3}]
via1 [expr {$t2_x - 1.45}] $tvdd_y
hwire metal2 $vdd_riser_x [expr {$t2_x - 1.45}] $tvdd_y 0.26
vwire metal2 $vdd_riser_x $tvdd_y $cvbuf_y 0.26
via1 $vdd_riser_x $cvbuf_y

# SUPPLY STRAPS
# VBUF: metal4 across the top, over the first stages' wells, to the gate's well tap.
via123 $vbuf_x $cvbuf_y
vwire metal4 $vbuf_x $cvbuf_y $vbuf_strap_y 0.6
hwire metal4 $vbuf_x [expr {$width - 0.6}] $vbuf_strap_y 0.6
port_net VBUF metal4 $vbuf_x [expr {($cvbuf_y + $vbuf_strap_y) / 2.0}]
# VDD: metal4 down the left from the taper's well tap to the holds' well tap.
via123 $vdd_x $tvdd_y
vwire metal4 $vdd_x $vdd_tap_low_y $tvdd_y 0.6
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
