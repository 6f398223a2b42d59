# ---------------------------------------------------------------------------
# hake_core.tcl    drawn core: seg_switch, gate_driver, comparator
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hake_core.tcl

file delete -force build/layout
file mkdir build/layout
cd build/layout

# ---------------------------------------------------------------------------
# Drawing helpers, all in um
# ---------------------------------------------------------------------------

proc g5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
    label $name c $layer
    port make $index
}

# via cut of the minimum 0.2 um, centred
proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# generated cell moved so that its bounding box is centred on cx cy
proc centre_on {inst cx cy} {
    select cell $inst
    set bb [box values]
    set half_w [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set half_h [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    move to [g5 [expr {$cx - $half_w}]]um [g5 [expr {$cy - $half_h}]]um
    select clear
}

# Source and drain stripes sit at centre + (i - nf/2) pitch; the gate rows
# lie 0.22 um beyond each active edge. The generator centres the device on
# its bounding box, which is symmetric with gate rows on both sides.

proc device {inst type w l nf cx cy} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::$type $inst w $w l $l nf $nf guard 0 conn_gates 1 \
        topc 1 botc 1 doports 0 viagate 0 viasrc 100 viadrn 100 full_metal 1
    centre_on $inst $cx $cy
    set dev($inst) [list $w $l $nf $cx $cy]
}

proc stripe_x {inst i} {
    global dev
    lassign $dev($inst) w l nf cx cy
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc active_top {inst} { global dev; lassign $dev($inst) w l nf cx cy; return [expr {$cy + $w / 2.0}] }
proc active_bottom {inst} { global dev; lassign $dev($inst) w l nf cx cy; return [expr {$cy - $w / 2.0}] }
proc gate_row_y {inst side} {
    global dev
    lassign $dev($inst) w l nf cx cy
    return [expr {$side eq "top" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
}
proc left_edge {inst} { return [stripe_x $inst 0] }
proc right_edge {inst} { global dev; lassign $dev($inst) w l nf cx cy; return [stripe_x $inst $nf] }

# metal3 strap across a device at y1..y2, with via2 on every stripe of the
# parity, over via_y1..via_y2 where the strap reaches past the stripes
proc strap {inst parity y1 y2 {x_left ""} {x_right ""} {via_y1 ""} {via_y2 ""}} {
    global dev
    lassign $dev($inst) w l nf cx cy
    if {$x_left eq ""} { set x_left [expr {[left_edge $inst] - 0.15}] }
    if {$x_right eq ""} { set x_right [expr {[right_edge $inst] + 0.15}] }
    if {$via_y1 eq ""} { set via_y1 $y1 }
    if {$via_y2 eq ""} { set via_y2 $y2 }
    rect metal3 $x_left $y1 $x_right $y2
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [stripe_x $inst $i]
        rect via2 [expr {$x - 0.1}] [expr {$via_y1 + 0.05}] [expr {$x + 0.1}] [expr {$via_y2 - 0.05}]
    }
}

# gate row of a device carried sideways in metal1 to x
proc gate_out {inst side x} {
    set y [gate_row_y $inst $side]
    set x1 [expr {min($x, [left_edge $inst])}]
    set x2 [expr {max($x, [right_edge $inst])}]
    rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# substrate or well tap strip, contact centred on y
# The diffusion is 0.5 um wide so that the thick-oxide marker grown round an
# hv tap on its own keeps TGO.f (0.86 um).
proc tap {kind x1 x2 y} {
    set diff [dict get {p hvpsubdiff n hvnsubdiff lp psubdiff ln nsubdiff} $kind]
    set cont [dict get {p hvpsubdiffcont n hvnsubdiffcont lp psubdiffcont ln nsubdiffcont} $kind]
    rect $diff [expr {$x1 - 0.25}] [expr {$y - 0.25}] [expr {$x2 + 0.25}] [expr {$y + 0.25}]
    rect $cont $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

# rppd with 'bar 0' (CntB.h1), centred on cx cy
proc resistor {inst w l cx cy} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::rppd $inst w $w l $l guard 0 bar 0 doports 0 vias 1
    centre_on $inst $cx $cy
    set dev($inst) [list $w $l 1 $cx $cy]
}

# centre of the metal2 pad at a resistor end
proc res_end {inst side} {
    global dev
    lassign $dev($inst) w l nf cx cy
    return [expr {$side eq "top" ? $cy + $l / 2.0 + 0.28 : $cy - $l / 2.0 - 0.28}]
}

proc finish {cell} {
    gds write $cell.gds
}

# ---------------------------------------------------------------------------
# seg_switch: segments 1, 2 and 5 in one row, ballast on the left
# ---------------------------------------------------------------------------

set seg_w     5.0
set seg_l     0.45
set seg1_nf   5
set seg2_nf   10
set seg5_nf   25
set ballast_w 10.0
set ballast_l 5.5

load seg_switch -force
edit

set gap   2.0
set pitch [expr {$seg_l + 0.38}]
set x0    [expr {$ballast_w + 3.0}]
set seg1_cx [expr {$x0 + $seg1_nf * $pitch / 2.0}]
set seg2_cx [expr {$seg1_cx + ($seg1_nf + $seg2_nf) * $pitch / 2.0 + $gap}]
set seg5_cx [expr {$seg2_cx + ($seg2_nf + $seg5_nf) * $pitch / 2.0 + $gap}]
device xm1 sg13_hv_nmos $seg_w $seg_l $seg1_nf $seg1_cx 0
device xm2 sg13_hv_nmos $seg_w $seg_l $seg2_nf $seg2_cx 0
device xm5 sg13_hv_nmos $seg_w $seg_l $seg5_nf $seg5_cx 0
resistor xr1 $ballast_w $ballast_l [expr {$ballast_w / 2.0 + 1.0}] 0

# drains to BOT, upper half; sources, lower half
set bot_y1 0.4
set bot_y2 2.3
set src_y1 -2.3
set src_y2 -0.4
strap xm1 0 $bot_y1 $bot_y2 [expr {[left_edge xm1] - 0.15}] [expr {[right_edge xm5] + 0.15}]
strap xm2 0 $bot_y1 $bot_y2
strap xm5 0 $bot_y1 $bot_y2
strap xm1 1 $src_y1 $src_y2 [expr {$ballast_w / 2.0 - 1.0}]
strap xm2 1 $src_y1 $src_y2 [expr {[left_edge xm2] - 0.15}] [expr {[right_edge xm5] + 0.15}]
strap xm5 1 $src_y1 $src_y2

# n1: segment 1 sources up to the top end of the ballast
set r_top [res_end xr1 top]
set r_bot [res_end xr1 bottom]
set n1_x [expr {$ballast_w / 2.0 + 1.0}]
rect metal3 [expr {$n1_x - 2.0}] $src_y1 [expr {$n1_x + 2.0}] [expr {$r_top + 0.16}]
rect via2 [expr {$n1_x - 1.9}] [expr {$r_top - 0.11}] [expr {$n1_x + 1.9}] [expr {$r_top + 0.11}]

# VOUT: down a leg as wide as the strap, left of segment 2, to a bar that
# runs to the bottom end of the ballast
set strap_h   [expr {$src_y2 - $src_y1}]
set leg_x1    [expr {[left_edge xm2] - 0.2}]
set leg_x2    [expr {$leg_x1 + $strap_h}]
set bar_y1    [expr {-$seg_w / 2.0 - 2.2}]
set bar_y2    [expr {-$seg_w / 2.0 - 1.2}]
set vout_x1   [expr {$n1_x - 2.0}]
rect metal3 $vout_x1 $bar_y1 $leg_x2 $bar_y2
rect metal3 $leg_x1 $bar_y1 $leg_x2 $src_y2
rect metal3 $vout_x1 $bar_y1 [expr {$n1_x + 2.0}] [expr {$r_bot + 0.16}]
rect via2 [expr {$n1_x - 1.9}] [expr {$r_bot - 0.11}] [expr {$n1_x + 1.9}] [expr {$r_bot + 0.11}]

# Metal4 and Metal5 over the BOT strap, the VOUT strap and its leg, joined
# by via arrays along their whole length
proc metal_stack {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
set strap_x2 [expr {[right_edge xm5] + 0.15}]
metal_stack [expr {[left_edge xm1] - 0.15}] $bot_y1 $strap_x2 $bot_y2
metal_stack $leg_x1 $src_y1 $strap_x2 $src_y2
metal_stack $leg_x1 $bar_y1 $leg_x2 $src_y1

# gates, each brought up in metal1 to its port
set gate_top [expr {$seg_w / 2.0 + 1.4}]
foreach {inst port} {xm1 GS1 xm2 GS2 xm5 GS5} {
    set y [gate_row_y $inst top]
    set xc [lindex $dev($inst) 3]
    rect metal1 [expr {$xc - 0.5}] [expr {$y - 0.08}] [expr {$xc + 0.5}] $gate_top
}

# substrate ring
set ring_x1 -1.0
set ring_x2 [expr {[right_edge xm5] + 1.5}]
set ring_y1 [expr {-$seg_w / 2.0 - 3.2}]
set ring_y2 [expr {$seg_w / 2.0 + 2.0}]
tap p $ring_x1 $ring_x2 $ring_y1
tap p $ring_x1 $ring_x2 $ring_y2
rect hvpsubdiff [expr {$ring_x1 - 0.25}] $ring_y1 [expr {$ring_x1 + 0.25}] $ring_y2
rect hvpsubdiffcont [expr {$ring_x1 - 0.08}] [expr {$ring_y1 + 0.3}] [expr {$ring_x1 + 0.08}] [expr {$ring_y2 - 0.3}]
rect metal1 [expr {$ring_x1 - 0.15}] $ring_y1 [expr {$ring_x1 + 0.15}] $ring_y2
rect hvpsubdiff [expr {$ring_x2 - 0.25}] $ring_y1 [expr {$ring_x2 + 0.25}] $ring_y2
rect hvpsubdiffcont [expr {$ring_x2 - 0.08}] [expr {$ring_y1 + 0.3}] [expr {$ring_x2 + 0.08}] [expr {$ring_y2 - 0.3}]
rect metal1 [expr {$ring_x2 - 0.15}] $ring_y1 [expr {$ring_x2 + 0.15}] $ring_y2

# ports
set bot_x [expr {[right_edge xm5] - 2.0}]
port_label BOT  metal3 $bot_x $bot_y1 [expr {$bot_x + 1.0}] $bot_y2 1
port_label VOUT metal3 $leg_x1 $bar_y1 $leg_x2 $bar_y2 2
set index 3
foreach {inst port} {xm1 GS1 xm2 GS2 xm5 GS5} {
    set xc [lindex $dev($inst) 3]
    port_label $port metal1 [expr {$xc - 0.5}] [expr {$gate_top - 0.5}] [expr {$xc + 0.5}] $gate_top $index
    incr index
}
port_label VSS metal1 $ring_x1 [expr {$ring_y1 - 0.15}] [expr {$ring_x1 + 2.0}] [expr {$ring_y1 + 0.15}] 6

finish seg_switch

set seg_gate_x    [list [lindex $dev(xm1) 3] [lindex $dev(xm2) 3] [lindex $dev(xm5) 3]]
set seg_gate_top  $gate_top
set seg_ring_y2   $ring_y2
set seg_bot_box   [list $bot_x $bot_y1 [expr {$bot_x + 1.0}] $bot_y2]
set seg_vout_box  [list $leg_x1 $bar_y1 $leg_x2 $bar_y2]

# ---------------------------------------------------------------------------
# gate_driver: NMOS row below, PMOS row above, one column per stage
# ---------------------------------------------------------------------------

# finger width, fingers: stage 1 to the final stage
set drv_n_l 0.6
set drv_p_l 0.5
set drv_n   {1.2 1  2.0 1  2.0 4  2.0 8}
set drv_p   {1.0 1  2.0 2  2.0 5  2.0 17}
set slew_w  4.0
set slew_l  5.2

load gate_driver -force
edit

# PMOS actives end at p_top, NMOS actives start at 0
set p_top   6.6
set col_gap 2.0
set n_pitch [expr {$drv_n_l + 0.38}]
set p_pitch [expr {$drv_p_l + 0.38}]
set col_x 0.0
set columns {}
for {set k 0} {$k < 4} {incr k} {
    lassign [lrange $drv_n [expr {2 * $k}] [expr {2 * $k + 1}]] nw nnf
    lassign [lrange $drv_p [expr {2 * $k}] [expr {2 * $k + 1}]] pw pnf
    device xn[expr {$k + 1}] sg13_hv_nmos $nw $drv_n_l $nnf \
        [expr {$col_x + $nnf * $n_pitch / 2.0}] [expr {$nw / 2.0}]
    device xp[expr {$k + 1}] sg13_hv_pmos $pw $drv_p_l $pnf \
        [expr {$col_x + $pnf * $p_pitch / 2.0}] [expr {$p_top - $pw / 2.0}]
    set col_right [expr {$col_x + max($nnf * $n_pitch, $pnf * $p_pitch)}]
    lappend columns [list $col_x $col_right]
    set col_x [expr {$col_right + $col_gap}]
}
set last_right [lindex $columns end 1]
set res_cx [expr {$last_right + 3.0 + $slew_w / 2.0}]
resistor xr $slew_w $slew_l $res_cx [expr {$p_top / 2.0}]

# Supply straps, sources on even stripes. Each strap is 0.6 um wide and
# reaches out over the gate row, because the stage-1 drain strap leaves no
# room for it over the active.
set first_x [lindex $columns 0 0]
set rail_x1 [expr {$first_x - 3.0}]
set vss_y1 -0.24
set vss_y2 0.36
set vin_y1 [expr {$p_top - 0.36}]
set vin_y2 [expr {$p_top + 0.24}]
for {set k 1} {$k <= 4} {incr k} {
    strap xn$k 0 $vss_y1 $vss_y2 [expr {$rail_x1 + 0.15}] "" 0.06 $vss_y2
    strap xp$k 0 $vin_y1 $vin_y2 [expr {$rail_x1 + 0.15}] "" $vin_y1 [expr {$p_top - 0.06}]
}

# taps and well, their metal1 rails 0.6 um wide
set vss_rail -1.2
set vin_rail [expr {$p_top + 1.2}]
set rail_x2 [expr {$res_cx + $slew_w / 2.0 + 1.0}]
tap p $rail_x1 $rail_x2 $vss_rail
tap n $rail_x1 [expr {$last_right + 1.0}] $vin_rail
rect metal1 [expr {$rail_x1 - 0.05}] [expr {$vss_rail - 0.3}] [expr {$rail_x2 + 0.05}] [expr {$vss_rail + 0.3}]
rect metal1 [expr {$rail_x1 - 0.05}] [expr {$vin_rail - 0.3}] [expr {$last_right + 1.05}] [expr {$vin_rail + 0.3}]
rect nwell [expr {$rail_x1 - 0.9}] 3.8 [expr {$last_right + 1.9}] [expr {$vin_rail + 0.9}]

# straps down and up to the rails, 0.8 um of metal2 with via arrays at both ends
set stack_x1 [expr {$rail_x1 + 0.15}]
set stack_x2 [expr {$rail_x1 + 0.95}]
rect metal2 $stack_x1 [expr {$vss_rail - 0.3}] $stack_x2 $vss_y2
rect via1 [expr {$stack_x1 + 0.05}] [expr {$vss_rail - 0.25}] [expr {$stack_x2 - 0.05}] [expr {$vss_rail + 0.25}]
rect via2 [expr {$stack_x1 + 0.05}] [expr {$vss_y1 + 0.05}] [expr {$stack_x2 - 0.05}] [expr {$vss_y2 - 0.05}]
rect metal2 $stack_x1 $vin_y1 $stack_x2 [expr {$vin_rail + 0.3}]
rect via1 [expr {$stack_x1 + 0.05}] [expr {$vin_rail - 0.25}] [expr {$stack_x2 - 0.05}] [expr {$vin_rail + 0.25}]
rect via2 [expr {$stack_x1 + 0.05}] [expr {$vin_y1 + 0.05}] [expr {$stack_x2 - 0.05}] [expr {$vin_y2 - 0.05}]

# stage gates: metal1 riser left of each column
for {set k 1} {$k <= 4} {incr k} {
    set x [lindex $columns [expr {$k - 1}] 0]
    set riser_x1 [expr {$x - 1.2}]
    set riser_x2 [expr {$x - 0.7}]
    gate_out xn$k top $riser_x1
    gate_out xp$k bottom $riser_x1
    rect metal1 $riser_x1 [expr {[gate_row_y xn$k top] - 0.08}] $riser_x2 [expr {[gate_row_y xp$k bottom] + 0.08}]
}

# stage outputs: drain straps on odd stripes, metal2 riser in the next gap
set mid_y [expr {$p_top / 2.0}]
for {set k 1} {$k <= 4} {incr k} {
    set right [lindex $columns [expr {$k - 1}] 1]
    set riser_x1 [expr {$right + 0.8}]
    set riser_x2 [expr {$right + 1.3}]
    set n_y2 [expr {[active_top xn$k] - 0.06}]
    set p_y1 [expr {[active_bottom xp$k] + 0.06}]
    strap xn$k 1 [expr {$n_y2 - 0.3}] $n_y2 "" $riser_x2
    strap xp$k 1 $p_y1 [expr {$p_y1 + 0.3}] "" $riser_x2
    set riser_y1 [expr {$k < 4 ? $n_y2 - 0.3 : [res_end xr bottom] - 0.2}]
    rect metal2 $riser_x1 $riser_y1 $riser_x2 [expr {$p_y1 + 0.3}]
    set cx [expr {($riser_x1 + $riser_x2) / 2.0}]
    rect via2 [expr {$cx - 0.1}] [expr {$n_y2 - 0.25}] [expr {$cx + 0.1}] [expr {$n_y2 - 0.05}]
    rect via2 [expr {$cx - 0.1}] [expr {$p_y1 + 0.05}] [expr {$cx + 0.1}] [expr {$p_y1 + 0.25}]
    if {$k < 4} {
        rect via1 [expr {$cx - 0.1}] [expr {$mid_y - 0.1}] [expr {$cx + 0.1}] [expr {$mid_y + 0.1}]
    }
}

# final stage into the slew resistor
set r_bot [res_end xr bottom]
set r_top [res_end xr top]
rect metal2 [expr {$last_right + 0.8}] [expr {$r_bot - 0.2}] $res_cx [expr {$r_bot + 0.1}]
rect metal2 [expr {$res_cx - 1.0}] [expr {$r_top - 0.15}] [expr {$res_cx + 1.0}] [expr {$r_top + 0.15}]

# ports
set in_x [expr {$first_x - 1.2}]
port_label IN  metal1 $in_x [expr {$mid_y - 0.25}] [expr {$in_x + 0.5}] [expr {$mid_y + 0.25}] 1
port_label OUT metal2 [expr {$res_cx - 1.0}] [expr {$r_top - 0.15}] [expr {$res_cx + 1.0}] [expr {$r_top + 0.15}] 2
port_label VIN metal1 $rail_x1 [expr {$vin_rail - 0.3}] [expr {$rail_x1 + 1.0}] [expr {$vin_rail + 0.3}] 3
port_label VSS metal1 $rail_x1 [expr {$vss_rail - 0.3}] [expr {$rail_x1 + 1.0}] [expr {$vss_rail + 0.3}] 4

finish gate_driver

# ---------------------------------------------------------------------------
# seg_stage: seg_switch with its three gate drivers stacked above it
# ---------------------------------------------------------------------------

# The driver of segment 5 sits lowest, so that the largest gate has the
# shortest net. Each driver's output lies above its own gate port or, for
# segments 2 and 1, reaches it through a Metal5 run between the switch and
# the drivers; gate nets rise and fall on Metal4.
load seg_stage -force
edit

set drv_bottom    [expr {$vss_rail - 0.25}]
set drv_height    [expr {$vin_rail + 0.9 - $drv_bottom}]
set drv_gap       2.0
set drv_x         [expr {[lindex $seg_gate_x 2] - $res_cx}]
set drv_y0        [expr {$seg_ring_y2 + 0.25 + 3.2 - $drv_bottom}]
set out_x         [expr {$drv_x + $res_cx}]
set pad_y1        [expr {$seg_gate_top - 0.5}]
set pad_y2        $seg_gate_top

box 0 0 0 0
getcell seg_switch child 0 0 parent 0um 0um
select clear

# via stack from a metal1 pad up to metal4, centred on x y
proc stack_to_metal4 {x y} {
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.4}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.4}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

set index 0
set run_y [expr {$seg_ring_y2 + 1.2}]
foreach segment {5 2 1} column {2 1 0} {
    set y0 [expr {$drv_y0 + $index * ($drv_height + $drv_gap)}]
    box 0 0 0 0
    getcell gate_driver child 0 0 parent [g5 $drv_x]um [g5 $y0]um
    select clear

    # output pad up to metal4, stepped right for the upper drivers
    set gate_x [lindex $seg_gate_x $column]
    set out_y [expr {$y0 + $r_top}]
    set riser_x [expr {$out_x + 2.5 * $index}]
    rect via2 [expr {$out_x - 0.5}] [expr {$out_y - 0.1}] [expr {$out_x + 0.5}] [expr {$out_y + 0.1}]
    rect metal3 [expr {$out_x - 0.5}] [expr {$out_y - 0.3}] [expr {$riser_x + 0.5}] [expr {$out_y + 0.3}]
    rect via3 [expr {$riser_x - 0.3}] [expr {$out_y - 0.2}] [expr {$riser_x + 0.3}] [expr {$out_y + 0.2}]

    # down to the gate port, on metal5 across where the port lies left
    set pad_y [expr {($pad_y1 + $pad_y2) / 2.0}]
    stack_to_metal4 $gate_x $pad_y
    if {$index == 0} {
        rect metal4 [expr {$gate_x - 0.5}] [expr {$pad_y - 0.25}] [expr {$gate_x + 0.5}] [expr {$out_y + 0.3}]
    } else {
        set y [expr {$run_y + 1.4 * ($index - 1)}]
        rect metal4 [expr {$riser_x - 0.5}] [expr {$y - 0.4}] [expr {$riser_x + 0.5}] [expr {$out_y + 0.3}]
        rect metal5 [expr {$gate_x - 0.5}] [expr {$y - 0.4}] [expr {$riser_x + 0.5}] [expr {$y + 0.4}]
        rect metal4 [expr {$gate_x - 0.5}] [expr {$pad_y - 0.25}] [expr {$gate_x + 0.5}] [expr {$y + 0.4}]
        rect via4 [expr {$riser_x - 0.3}] [expr {$y - 0.3}] [expr {$riser_x + 0.3}] [expr {$y + 0.3}]
        rect via4 [expr {$gate_x - 0.3}] [expr {$y - 0.3}] [expr {$gate_x + 0.3}] [expr {$y + 0.3}]
    }
    set gate_label_y($segment) [expr {$pad_y + 1.0}]

    # supply rails out to the buses on the left
    set vss_y [expr {$y0 + $vss_rail}]
    set vin_y [expr {$y0 + $vin_rail}]
    lappend vss_ys $vss_y
    lappend vin_ys $vin_y
    set in_pad($segment) [list [expr {$drv_x + $in_x}] [expr {$y0 + $mid_y - 0.25}] \
        [expr {$drv_x + $in_x + 0.5}] [expr {$y0 + $mid_y + 0.25}]]
    incr index
}

# supply buses: metal2 left of the drivers, VSS down to the switch's ring
set rail_left [expr {$drv_x + $rail_x1}]
set vss_bus_x [expr {$rail_left - 1.6}]
set vin_bus_x [expr {$rail_left - 3.2}]
set top_y [expr {[lindex $vin_ys end] + 0.3}]
rect metal2 [expr {$vss_bus_x - 0.4}] [expr {$seg_ring_y2 - 0.15}] [expr {$vss_bus_x + 0.4}] [expr {[lindex $vss_ys end] + 0.3}]
rect via1 [expr {$vss_bus_x - 0.3}] [expr {$seg_ring_y2 - 0.1}] [expr {$vss_bus_x + 0.3}] [expr {$seg_ring_y2 + 0.1}]
rect metal2 [expr {$vin_bus_x - 0.4}] [expr {[lindex $vin_ys 0] - 0.3}] [expr {$vin_bus_x + 0.4}] $top_y
foreach y $vss_ys {
    rect metal1 [expr {$vss_bus_x - 0.4}] [expr {$y - 0.3}] $rail_left [expr {$y + 0.3}]
    rect via1 [expr {$vss_bus_x - 0.3}] [expr {$y - 0.25}] [expr {$vss_bus_x + 0.3}] [expr {$y + 0.25}]
}
foreach y $vin_ys {
    rect metal1 [expr {$vin_bus_x - 0.4}] [expr {$y - 0.3}] $rail_left [expr {$y + 0.3}]
    rect via1 [expr {$vin_bus_x - 0.3}] [expr {$y - 0.25}] [expr {$vin_bus_x + 0.3}] [expr {$y + 0.25}]
}

# ports, each on metal of this cell over the port of the cell below
lassign $seg_bot_box x1 y1 x2 y2
rect metal3 $x1 $y1 $x2 $y2
port_label BOT metal3 $x1 $y1 $x2 $y2 1
lassign $seg_vout_box x1 y1 x2 y2
rect metal3 $x1 $y1 $x2 $y2
port_label VOUT metal3 $x1 $y1 $x2 $y2 2
set index 3
foreach segment {1 2 5} {
    lassign $in_pad($segment) x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    port_label IN$segment metal1 $x1 $y1 $x2 $y2 $index
    incr index
}
foreach segment {1 2 5} column {0 1 2} {
    set x [lindex $seg_gate_x $column]
    port_label GS$segment metal4 [expr {$x - 0.5}] $gate_label_y($segment) [expr {$x + 0.5}] [expr {$gate_label_y($segment) + 0.5}] $index
    incr index
}
port_label VIN metal2 [expr {$vin_bus_x - 0.4}] [expr {$top_y - 0.8}] [expr {$vin_bus_x + 0.4}] $top_y 9
port_label VSS metal2 [expr {$vss_bus_x - 0.4}] [expr {$seg_ring_y2 + 0.2}] [expr {$vss_bus_x + 0.4}] [expr {$seg_ring_y2 + 1.0}] 10

finish seg_stage

# ---------------------------------------------------------------------------
# comparator: one row mirrored about the input pair, NOR latch above
# ---------------------------------------------------------------------------

# total width, length, fingers (spice/comparator.spice)
set cmp_tail  {12.0 0.13 2}
set cmp_pair  {28.0 0.72 2}
set cmp_latn  {8.0  0.26 2}
set cmp_latp  {8.0  0.13 2}
set cmp_reset {1.0  0.13 1}
set cmp_invn  {2.0  0.13 1}
set cmp_invp  {1.8  0.13 1}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load comparator -force
edit

# The tail is split into its two fingers and each input device into four
# single fingers. Each half of the row runs tail, dummy, four input fingers,
# dummy, latch, inverter from its end to the axis, so that lp, ln, set and
# clr stay short beside the axis. With the latch at the ends of the row and
# the pair in the middle, lp and ln carried 18 fF of wiring each and the
# wiring alone cost 0.6 ns at ss_cold. Right-hand devices repeat the left
# ones mirrored, on the partner nets (INP and INN, dp and dn), so that every
# coupling of one input has its twin on the other. The input fingers run
# INP INN INN INP on the left and so INN INP INP INN on the right: both
# inputs share one centroid, and each meets the dummy at the row's end on
# one side and the dummy beside the latch on the other. With INP outer on
# both sides, the input couplings differed by up to 0.09 fF. The dummies
# are one finger, gate and outer stripe on VSS, so that no input riser runs
# next to a VSS stripe: a dummy with VSS next to a riser gave INN 0.8 fF
# more to tail than INP, and the kickback of the tail edge through it
# outweighed 1 mV.
proc finger {spec} { lassign $spec w l nf; return [list [expr {$w / $nf}] $l 1] }
proc fingers {spec} { lassign $spec w l nf; return [list [expr {$w / $nf}] $l $nf] }
proc single {spec} { lassign $spec w l nf; return [list [expr {$w / $nf / 2.0}] $l 1] }
set row [list \
    n xtail1 [finger $cmp_tail]   {VSS tail}  CLK \
    n xdum1  [single $cmp_pair]   {VSS tail}  VSS \
    n xinp1  [single $cmp_pair]   {tail dp}   INP \
    n xinn1  [single $cmp_pair]   {tail dn}   INN \
    n xinn2  [single $cmp_pair]   {dn tail}   INN \
    n xinp2  [single $cmp_pair]   {tail dp}   INP \
    n xdum3  [single $cmp_pair]   {tail VSS}  VSS \
    n xlnp   [fingers $cmp_latn]  {dp lp}     ln \
    p xrdp   [fingers $cmp_reset] {VDD dp}    CLK \
    p xlpp   [fingers $cmp_latp]  {VDD lp}    ln \
    p xrlp   [fingers $cmp_reset] {VDD lp}    CLK \
    p xsetp  [fingers $cmp_invp]  {VDD set}   lp \
    n xsetn  [fingers $cmp_invn]  {VSS set}   lp \
    axis \
    n xclrn  [fingers $cmp_invn]  {clr VSS}   ln \
    p xclrp  [fingers $cmp_invp]  {clr VDD}   ln \
    p xrln   [fingers $cmp_reset] {ln VDD}    CLK \
    p xlpn   [fingers $cmp_latp]  {VDD ln}    lp \
    p xrdn   [fingers $cmp_reset] {dn VDD}    CLK \
    n xlnn   [fingers $cmp_latn]  {dn ln}     lp \
    n xdum4  [single $cmp_pair]   {VSS tail}  VSS \
    n xinn3  [single $cmp_pair]   {dn tail}   INN \
    n xinp3  [single $cmp_pair]   {tail dp}   INP \
    n xinp4  [single $cmp_pair]   {dp tail}   INP \
    n xinn4  [single $cmp_pair]   {dn tail}   INN \
    n xdum2  [single $cmp_pair]   {tail VSS}  VSS \
    n xtail2 [finger $cmp_tail]   {tail VSS}  CLK \
]

# Each track holds a left and a right net. The right half of the channel is
# the mirror of the left half on the partner nets, so a net that runs on both
# sides changes track with its partner at the axis. Matching rests on this:
# with one track per net, dp had up to 2.9 fF more than dn to tail and 1 mV
# was never resolved. The latch nodes lie lowest, where risers are shortest.
set tracks {
    {lp ln} {ln lp} {dp dn} {dn dp} {tail tail} {INP INN} {INN INP}
    {CLK CLK} {VSS VSS} {set clr} {outb OUT} {OUT outb} {VDD VDD}
}
set track_y0    4.5
set track_pitch 0.9
set rail_y     -5.0
set ntap_y     -3.0
set stubs {}

proc track_y {net x} {
    global tracks track_y0 track_pitch axis
    set side [expr {$x < $axis ? 0 : 1}]
    set index 0
    foreach pair $tracks {
        if {[lindex $pair $side] eq $net} { return [expr {$track_y0 + $index * $track_pitch}] }
        incr index
    }
    error "no track for $net"
}

# metal2 riser from a via1 centred on y (or a stripe) up to the net's track;
# drawn once the axis is known
proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# placement; devices right of the axis are mirror images, with their gate
# risers, ties and NOR pins on the right
set cursor 0.0
set last ""
set mirrored 0
set islands {}
set index 0
while {$index < [llength $row]} {
    set kind [lindex $row $index]
    if {$kind eq "axis"} {
        set axis [expr {$cursor + 0.6}]
        set mirrored 1
        incr index
        continue
    }
    set side [expr {$mirrored ? -1 : 1}]
    lassign [lrange $row [expr {$index + 1}] [expr {$index + 4}]] inst size nets gate
    incr index 5
    lassign $size w l nf
    set pitch [expr {$l + 0.38}]
    if {$last ne "" && $last ne $kind} {
        set cursor [expr {$cursor + 3.0}]
    } elseif {$last ne ""} {
        set cursor [expr {$cursor + 1.2}]
    }
    if {$kind eq "p" && $last ne "p"} { set island_left $cursor }
    if {$kind ne "p" && $last eq "p"} { lappend islands [list $island_left $previous_right $mirrored] }
    device $inst [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] $w $l $nf \
        [expr {$cursor + $nf * $pitch / 2.0}] 0
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets [expr {$i % 2}]]
        set x [stripe_x $inst $i]
        if {$net in {VDD VSS}} {
            # supply stripes drop to the tap below, across the gate row
            set tie_y [expr {$net eq "VDD" ? $ntap_y : $rail_y}]
            rect metal2 [expr {$x - 0.1}] [expr {$tie_y - 0.15}] [expr {$x + 0.1}] 0.0
            via via1 $x $tie_y
        } else {
            stub $net $x 0.15
        }
    }
    set right [expr {$cursor + $nf * $pitch}]
    set gate_x [expr {$mirrored ? $right + 0.65 : $cursor - 0.65}]
    gate_out $inst top [expr {$gate_x - 0.1 * $side}]
    gate_out $inst bottom [expr {$gate_x - 0.1 * $side}]
    set gate_y [gate_row_y $inst top]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]
    via via1 $gate_x $gate_y
    stub $gate $gate_x $gate_y
    set cursor $right
    set previous_right $cursor
    set last $kind
}
set row_right $cursor

# wells: each PMOS island has its own tap strip, tied up to VDD on its outer side
foreach island $islands {
    lassign $island left right mirrored
    set x1 [expr {$left - ($mirrored ? 1.0 : 2.0)}]
    set x2 [expr {$right + ($mirrored ? 2.0 : 1.0)}]
    set tie_x [expr {$mirrored ? $right + 1.25 : $left - 1.25}]
    rect nwell $x1 [expr {$ntap_y - 0.6}] $x2 2.8
    tap ln [expr {$x1 + ($mirrored ? 0.6 : 0.5)}] [expr {$x2 - ($mirrored ? 0.5 : 0.6)}] $ntap_y
    via via1 $tie_x $ntap_y
    stub VDD $tie_x $ntap_y
}

# substrate rail under the whole row, tied up to VSS at both ends
tap lp -0.3 [expr {$row_right + 0.3}] $rail_y
rect metal1 -2.0 [expr {$rail_y - 0.15}] [expr {$row_right + 2.0}] [expr {$rail_y + 0.15}]
foreach x [list -1.6 [expr {$row_right + 1.6}]] {
    via via1 $x $rail_y
    stub VSS $x $rail_y
}

# SR latch: both NOR cells side by side above the channel, either side of
# the axis, so that outb and OUT stay short. Pins drop to their tracks; Y
# steps outwards first to clear B.
set nor_y [expr {$track_y0 + [llength $tracks] * $track_pitch + 0.9}]
foreach {mirrored pins} {0 {A set B OUT Y outb} 1 {A clr B outb Y OUT}} {
    set side [expr {$mirrored ? -1 : 1}]
    set nor_x [expr {$mirrored ? $axis + 0.6 : $axis - 0.6 - 1.92}]
    box 0 0 0 0
    getcell sg13g2_nor2_1 child 0 0 parent [g5 $nor_x]um [g5 $nor_y]um
    if {$mirrored} { sideways }
    select clear
    set base [expr {$mirrored ? $nor_x + 1.92 : $nor_x}]
    set a_x [expr {$base + $side * 0.515}]
    set b_x [expr {$base + $side * 1.41}]
    set y_x [expr {$base + $side * 1.41}]
    set y_drop [expr {$base + $side * 1.86}]
    set pin_y [expr {$nor_y + 1.685}]
    set out_y [expr {$nor_y + 2.8}]
    via via1 $a_x $pin_y
    via via1 $b_x $pin_y
    via via1 $y_x $out_y
    rect metal2 [expr {min($y_x - 0.15 * $side, $y_drop + 0.1 * $side)}] [expr {$out_y - 0.15}] \
        [expr {max($y_x - 0.15 * $side, $y_drop + 0.1 * $side)}] [expr {$out_y + 0.15}]
    stub [dict get $pins A] $a_x $pin_y
    stub [dict get $pins B] $b_x $pin_y
    stub [dict get $pins Y] $y_drop $out_y
    # rails carried away from the axis and dropped to VSS and VDD
    set outer [expr {$mirrored ? $nor_x + 1.92 : $nor_x}]
    set away [expr {-$side}]
    foreach {net rail_at reach} [list VSS $nor_y 0.3 VDD [expr {$nor_y + 3.78}] 0.8] {
        rect metal1 [expr {min($outer, $outer + $away * ($reach + 0.2))}] [expr {$rail_at - 0.22}] \
            [expr {max($outer, $outer + $away * ($reach + 0.2))}] [expr {$rail_at + 0.22}]
        via via1 [expr {$outer + $away * $reach}] $rail_at
        stub $net [expr {$outer + $away * $reach}] $rail_at
    }
}

# risers
foreach item $stubs {
    lassign $item net x y
    set top [track_y $net $x]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $top) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $top) + 0.15}]
    via via2 $x $top
}

# tracks, each half reaching as far as the farther of its two nets
proc reach {net side} {
    global stubs axis
    set far 0.0
    foreach item $stubs {
        lassign $item name x
        if {$name eq $net && ($x < $axis) == ($side == 0)} { set far [expr {max($far, abs($x - $axis))}] }
    }
    return $far
}
set index 0
foreach pair $tracks {
    lassign $pair left right
    set y [expr {$track_y0 + $index * $track_pitch}]
    set far [expr {max([reach $left 0], [reach $right 1]) + 0.3}]
    if {$left eq $right} {
        rect metal3 [expr {$axis - $far}] [expr {$y - 0.15}] [expr {$axis + $far}] [expr {$y + 0.15}]
    } elseif {[lsearch -exact [join $tracks] $right] >= 0 && [lsearch -exact [lindex $tracks [expr {$index + 1}]] $left] == 1} {
        # crossover with the track above: the left net steps up on metal3 at
        # the axis, the right net bridges down on metal4 around the step
        set above [expr {$y + $track_pitch}]
        set far_above [expr {max([reach $right 0], [reach $left 1], 0.6) + 0.3}]
        rect metal3 [expr {$axis - $far}] [expr {$y - 0.15}] [expr {$axis + 0.15}] [expr {$y + 0.15}]
        rect metal3 [expr {$axis - 0.15}] [expr {$y - 0.15}] [expr {$axis + 0.15}] [expr {$above + 0.15}]
        rect metal3 [expr {$axis - 0.15}] [expr {$above - 0.15}] [expr {$axis + $far_above}] [expr {$above + 0.15}]
        rect metal3 [expr {$axis - $far_above}] [expr {$above - 0.15}] [expr {$axis - 0.45}] [expr {$above + 0.15}]
        rect metal3 [expr {$axis + 0.45}] [expr {$y - 0.15}] [expr {$axis + $far}] [expr {$y + 0.15}]
        rect metal4 [expr {$axis - 0.75}] [expr {$y - 0.15}] [expr {$axis - 0.45}] [expr {$above + 0.15}]
        rect metal4 [expr {$axis - 0.75}] [expr {$y - 0.15}] [expr {$axis + 0.75}] [expr {$y + 0.15}]
        via via3 [expr {$axis - 0.6}] $above
        via via3 [expr {$axis + 0.6}] $y
    } elseif {[lsearch -exact [lindex $tracks [expr {$index - 1}]] $right] == 0} {
        # upper half of a crossover, drawn with the lower one
    } else {
        rect metal3 [expr {$axis - $far}] [expr {$y - 0.15}] [expr {$axis - 0.45}] [expr {$y + 0.15}]
        rect metal3 [expr {$axis + 0.45}] [expr {$y - 0.15}] [expr {$axis + $far}] [expr {$y + 0.15}]
    }
    incr index
}

# Closed p+ guard ring round the whole comparator. It has its own return:
# a riser on its left side joins the VSS track only at the VSS port, so
# that substrate current collected by the ring does not flow along the
# row's VSS wiring.
set ring_x1 -3.5
set ring_x2 [expr {$row_right + 3.5}]
set ring_y1 [expr {$rail_y - 1.5}]
set ring_y2 [expr {$nor_y + 3.78 + 1.5}]
tap lp $ring_x1 $ring_x2 $ring_y1
tap lp $ring_x1 $ring_x2 $ring_y2
foreach x [list $ring_x1 $ring_x2] {
    rect psubdiff [expr {$x - 0.25}] $ring_y1 [expr {$x + 0.25}] $ring_y2
    rect psubdiffcont [expr {$x - 0.08}] [expr {$ring_y1 + 0.3}] [expr {$x + 0.08}] [expr {$ring_y2 - 0.3}]
    rect metal1 [expr {$x - 0.15}] $ring_y1 [expr {$x + 0.15}] $ring_y2
}
set vss_y [track_y VSS 0.0]
set vss_left [expr {$axis - [reach VSS 0] - 0.3}]
via via1 $ring_x1 $vss_y
rect metal2 [expr {$ring_x1 - 0.15}] [expr {$vss_y - 0.3}] [expr {$ring_x1 + 0.15}] [expr {$vss_y + 0.3}]
via via2 $ring_x1 $vss_y
rect metal3 [expr {$ring_x1 - 0.15}] [expr {$vss_y - 0.15}] $vss_left [expr {$vss_y + 0.15}]

# ports on the tracks, VSS where the ring's return meets its track
set index 1
foreach net {INP INN CLK OUT VDD} {
    set xs {}
    foreach item $stubs { if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] } }
    set x [lindex [lsort -real $xs] 0]
    set y [track_y $net $x]
    port_label $net metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] $index
    incr index
}
port_label VSS metal3 [expr {$ring_x1 - 0.15}] [expr {$vss_y - 0.15}] [expr {$ring_x1 + 0.45}] [expr {$vss_y + 0.15}] $index

finish comparator

quit -noprompt
