# ---------------------------------------------------------------------------
# hake_core.tcl    drawn core: seg_switch, gate_driver, comparator
# ---------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hake_core.tcl

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir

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

# Source and drain stripes sit at centre + (i - nf/2) pitch; the gate rows
# lie 0.22 um beyond each active edge. The generator centres the device on
# its bounding box, which is symmetric with gate rows on both sides.
array set sd_pitch_extra {sg13_hv_nmos 0.38 sg13_hv_pmos 0.38 sg13_lv_nmos 0.38 sg13_lv_pmos 0.38}

proc device {inst type w l nf cx cy} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::$type $inst w $w l $l nf $nf guard 0 conn_gates 1 \
        topc 1 botc 1 doports 0 viagate 0 viasrc 100 viadrn 100 full_metal 1
    select cell $inst
    set bb [box values]
    set half_w [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set half_h [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    move to [g5 [expr {$cx - $half_w}]]um [g5 [expr {$cy - $half_h}]]um
    select clear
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

# metal3 strap across a device at y1..y2, with via2 on every stripe of the parity
proc strap {inst parity y1 y2 {x_left ""} {x_right ""}} {
    global dev
    lassign $dev($inst) w l nf cx cy
    if {$x_left eq ""} { set x_left [expr {[left_edge $inst] - 0.15}] }
    if {$x_right eq ""} { set x_right [expr {[right_edge $inst] + 0.15}] }
    rect metal3 $x_left $y1 $x_right $y2
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [stripe_x $inst $i]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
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

# rppd with 'bar 0' (CntB.h1); returns nothing, ends at cy +- (l/2 + 0.28)
proc resistor {inst w l cx cy} {
    global dev
    box 0 0 0 0
    magic::gencell sg13g2::rppd $inst w $w l $l guard 0 bar 0 doports 0 vias 1
    select cell $inst
    set bb [box values]
    set half_w [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set half_h [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    move to [g5 [expr {$cx - $half_w}]]um [g5 [expr {$cy - $half_h}]]um
    select clear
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

set seg_w   5.0
set seg_l   0.45
set seg1_nf 5
set seg2_nf 10
set seg5_nf 25
set ballast_w 10.0
set ballast_l 5.5

load seg_switch -force
edit

set gap 2.0
set pitch [expr {$seg_l + 0.38}]
set x0 [expr {$ballast_w + 3.0}]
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

# VOUT: under the row from segment 2 to the bottom end of the ballast
set vout_y [expr {$r_bot}]
set vout_x1 [expr {$n1_x - 2.0}]
set vout_x2 [expr {[left_edge xm2] + 1.0}]
rect metal3 $vout_x1 [expr {-$seg_w / 2.0 - 2.2}] $vout_x2 [expr {-$seg_w / 2.0 - 1.2}]
rect metal3 [expr {$vout_x2 - 1.2}] [expr {-$seg_w / 2.0 - 2.2}] $vout_x2 $src_y2
rect metal3 $vout_x1 [expr {-$seg_w / 2.0 - 2.2}] [expr {$n1_x + 2.0}] [expr {$r_bot + 0.16}]
rect via2 [expr {$n1_x - 1.9}] [expr {$r_bot - 0.11}] [expr {$n1_x + 1.9}] [expr {$r_bot + 0.11}]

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
port_label VOUT metal3 [expr {$vout_x2 - 1.2}] [expr {-$seg_w / 2.0 - 2.2}] $vout_x2 [expr {-$seg_w / 2.0 - 1.2}] 2
set index 3
foreach {inst port} {xm1 GS1 xm2 GS2 xm5 GS5} {
    set xc [lindex $dev($inst) 3]
    port_label $port metal1 [expr {$xc - 0.5}] [expr {$gate_top - 0.5}] [expr {$xc + 0.5}] $gate_top $index
    incr index
}
port_label VSS metal1 $ring_x1 [expr {$ring_y1 - 0.15}] [expr {$ring_x1 + 2.0}] [expr {$ring_y1 + 0.15}] 6

finish seg_switch

# ---------------------------------------------------------------------------
# gate_driver: NMOS row below, PMOS row above, one column per stage
# ---------------------------------------------------------------------------

# finger width, fingers: stage 1 to the final stage
set drv_n_l 0.6
set drv_p_l 0.5
set drv_n {1.2 1  2.0 1  2.0 4  2.0 8}
set drv_p {1.0 1  2.0 2  2.0 5  2.0 17}
set slew_w 4.0
set slew_l 5.2

load gate_driver -force
edit

# PMOS actives end at p_top, NMOS actives start at 0
set p_top  6.6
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

# supply straps: sources on even stripes
set first_x [lindex $columns 0 0]
set rail_x1 [expr {$first_x - 3.0}]
set vss_y1 0.06
set vss_y2 0.36
set vin_y1 [expr {$p_top - 0.36}]
set vin_y2 [expr {$p_top - 0.06}]
for {set k 1} {$k <= 4} {incr k} {
    strap xn$k 0 $vss_y1 $vss_y2 [expr {$rail_x1 + 0.2}]
    strap xp$k 0 $vin_y1 $vin_y2 [expr {$rail_x1 + 0.2}]
}

# taps and well
set vss_rail -1.2
set vin_rail [expr {$p_top + 1.2}]
set rail_x2 [expr {$res_cx + $slew_w / 2.0 + 1.0}]
tap p $rail_x1 $rail_x2 $vss_rail
tap n $rail_x1 [expr {$last_right + 1.0}] $vin_rail
rect nwell [expr {$rail_x1 - 0.9}] 3.8 [expr {$last_right + 1.9}] [expr {$vin_rail + 0.9}]

# straps down and up to the rails
set stack_x [expr {$rail_x1 + 0.45}]
rect metal2 [expr {$stack_x - 0.25}] [expr {$vss_rail - 0.15}] [expr {$stack_x + 0.25}] $vss_y2
rect via1 [expr {$stack_x - 0.1}] [expr {$vss_rail - 0.1}] [expr {$stack_x + 0.1}] [expr {$vss_rail + 0.1}]
rect via2 [expr {$stack_x - 0.1}] [expr {$vss_y1 + 0.05}] [expr {$stack_x + 0.1}] [expr {$vss_y2 - 0.05}]
rect metal2 [expr {$stack_x - 0.25}] $vin_y1 [expr {$stack_x + 0.25}] [expr {$vin_rail + 0.15}]
rect via1 [expr {$stack_x - 0.1}] [expr {$vin_rail - 0.1}] [expr {$stack_x + 0.1}] [expr {$vin_rail + 0.1}]
rect via2 [expr {$stack_x - 0.1}] [expr {$vin_y1 + 0.05}] [expr {$stack_x + 0.1}] [expr {$vin_y2 - 0.05}]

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
port_label VIN metal1 $rail_x1 [expr {$vin_rail - 0.15}] [expr {$rail_x1 + 1.0}] [expr {$vin_rail + 0.15}] 3
port_label VSS metal1 $rail_x1 [expr {$vss_rail - 0.15}] [expr {$rail_x1 + 1.0}] [expr {$vss_rail + 0.15}] 4

finish gate_driver

# ---------------------------------------------------------------------------
# comparator: one row mirrored about the input pair, nets on metal3 tracks
# ---------------------------------------------------------------------------

# total width, length, fingers (spice/comparator.spice)
set cmp_tail  {8.0  0.13 2}
set cmp_pair  {14.0 1.43 2}
set cmp_latn  {4.0  0.26 2}
set cmp_latp  {4.0  0.13 1}
set cmp_reset {0.5  0.13 1}
set cmp_invn  {1.0  0.13 1}
set cmp_invp  {0.6  0.13 1}

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load comparator -force
edit

# Tail and pair are split into single fingers: the pair is placed
# dummy A B B A dummy with the tail halves outside, so that both inputs share
# one centroid. Right-hand devices repeat the left ones mirrored, with their
# stripe nets swapped.
proc finger {spec} { lassign $spec w l nf; return [list [expr {$w / $nf}] $l 1] }
proc fingers {spec} { lassign $spec w l nf; return [list [expr {$w / $nf}] $l $nf] }
set row [list \
    nor  xnoutb {A set B OUT Y outb} \
    n xsetn  [fingers $cmp_invn]  {VSS set}   lp \
    p xsetp  [fingers $cmp_invp]  {VDD set}   lp \
    p xrlp   [fingers $cmp_reset] {VDD lp}    CLK \
    p xrdp   [fingers $cmp_reset] {VDD dp}    CLK \
    p xlpp   [fingers $cmp_latp]  {VDD lp}    ln \
    n xlnp   [fingers $cmp_latn]  {dp lp}     ln \
    n xtail1 [finger $cmp_tail]   {VSS tail}  CLK \
    n xdum1  [finger $cmp_pair]   {VSS VSS}   VSS \
    n xinp1  [finger $cmp_pair]   {tail dp}   INP \
    n xinn1  [finger $cmp_pair]   {tail dn}   INN \
    n xinn2  [finger $cmp_pair]   {dn tail}   INN \
    n xinp2  [finger $cmp_pair]   {dp tail}   INP \
    n xdum2  [finger $cmp_pair]   {VSS VSS}   VSS \
    n xtail2 [finger $cmp_tail]   {tail VSS}  CLK \
    n xlnn   [fingers $cmp_latn]  {dn ln}     lp \
    p xlpn   [fingers $cmp_latp]  {ln VDD}    lp \
    p xrdn   [fingers $cmp_reset] {dn VDD}    CLK \
    p xrln   [fingers $cmp_reset] {ln VDD}    CLK \
    p xclrp  [fingers $cmp_invp]  {clr VDD}   ln \
    n xclrn  [fingers $cmp_invn]  {clr VSS}   ln \
    nor  xnout  {A clr B outb Y OUT} \
]

# Track order is mirrored about tail, so that dp and dn, lp and ln, set and
# clr each have partner nets as neighbours. The inputs sit lowest, where
# their gate risers cross no other track. The A B B A pair still leaves dp
# with a longer run beside tail than dn.
set tracks {INP INN CLK VSS outb set lp dp tail dn ln clr OUT VDD}
set track_y0    4.5
set track_pitch 0.6
set rail_y     -5.0
set ntap_y     -3.0
set stubs {}

proc track_y {net} {
    global tracks track_y0 track_pitch
    return [expr {$track_y0 + [lsearch -exact $tracks $net] * $track_pitch}]
}

# metal2 riser from a via1 centred on y (or a stripe) up to the net's track
proc stub {net x y} {
    global stubs
    set top [track_y $net]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
    via via2 $x $top
    lappend stubs $net $x
}

# placement
set cursor 0.0
set last ""
set islands {}
set index 0
while {$index < [llength $row]} {
    set kind [lindex $row $index]
    if {$kind eq "nor"} {
        lassign [lrange $row [expr {$index + 1}] [expr {$index + 2}]] inst pins
        incr index 3
        if {$last ne ""} { set cursor [expr {$cursor + 2.0}] }
        box 0 0 0 0
        getcell sg13g2_nor2_1 child 0 0 parent [g5 $cursor]um [g5 $rail_y]um
        set nor_x $cursor
        # pins: A and Y straight up, B jogs left between them
        set a_x [expr {$nor_x + 0.515}]
        set b_x [expr {$nor_x + 0.98}]
        set y_x [expr {$nor_x + 1.41}]
        set pin_y [expr {$rail_y + 1.685}]
        via via1 $a_x $pin_y
        via via1 $y_x $pin_y
        rect metal2 [expr {$b_x - 0.1}] [expr {$pin_y - 0.15}] [expr {$y_x + 0.15}] [expr {$pin_y + 0.15}]
        via via1 $y_x [expr {$rail_y + 2.8}]
        stub [dict get $pins A] $a_x $pin_y
        stub [dict get $pins B] $b_x $pin_y
        stub [dict get $pins Y] $y_x [expr {$rail_y + 2.8}]
        # VDD rail carried out to the left
        set vdd_y [expr {$rail_y + 3.78}]
        rect metal1 [expr {$nor_x - 0.5}] [expr {$vdd_y - 0.22}] [expr {$nor_x + 0.2}] [expr {$vdd_y + 0.22}]
        via via1 [expr {$nor_x - 0.3}] $vdd_y
        stub VDD [expr {$nor_x - 0.3}] $vdd_y
        set cursor [expr {$nor_x + 1.92}]
        set last nor
        continue
    }
    lassign [lrange $row [expr {$index + 1}] [expr {$index + 4}]] inst size nets gate
    incr index 5
    lassign $size w l nf
    set pitch [expr {$l + 0.38}]
    if {$last eq "nor"} {
        set cursor [expr {$cursor + 2.0}]
    } elseif {$last ne "" && $last ne $kind} {
        set cursor [expr {$cursor + 3.0}]
    } elseif {$last ne ""} {
        set cursor [expr {$cursor + 1.2}]
    }
    if {$kind eq "p" && $last ne "p"} { lappend islands $cursor }
    if {$kind ne "p" && $last eq "p"} { lappend islands $previous_right }
    device $inst [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}] $w $l $nf \
        [expr {$cursor + $nf * $pitch / 2.0}] 0
    for {set i 0} {$i <= $nf} {incr i} {
        stub [lindex $nets [expr {$i % 2}]] [stripe_x $inst $i] 0.15
    }
    set gate_x [expr {$cursor - 0.65}]
    gate_out $inst top [expr {$gate_x - 0.1}]
    gate_out $inst bottom [expr {$gate_x - 0.1}]
    set gate_y [gate_row_y $inst top]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]
    via via1 $gate_x $gate_y
    stub $gate $gate_x $gate_y
    set cursor [expr {$cursor + $nf * $pitch}]
    set previous_right $cursor
    set last $kind
}
set row_right $cursor

# wells: each PMOS island has its own tap strip, tied up to VDD
foreach {left right} $islands {
    set x1 [expr {$left - 2.0}]
    set x2 [expr {$right + 1.0}]
    rect nwell $x1 [expr {$ntap_y - 0.6}] $x2 2.8
    tap ln [expr {$x1 + 0.5}] [expr {$x2 - 0.6}] $ntap_y
    via via1 [expr {$left - 1.25}] $ntap_y
    stub VDD [expr {$left - 1.25}] $ntap_y
}

# substrate rail under the whole row, tied up to VSS at the right end
# The tap diffusion stops short of the NOR cells, whose own rail contacts
# would otherwise merge with it into illegal contact bars.
set rail_x1 -1.0
set rail_x2 [expr {$row_right + 1.5}]
tap lp [expr {1.92 + 0.6}] [expr {$row_right - 1.92 - 0.6}] $rail_y
rect metal1 $rail_x1 [expr {$rail_y - 0.15}] $rail_x2 [expr {$rail_y + 0.15}]
via via1 [expr {$row_right + 0.9}] $rail_y
stub VSS [expr {$row_right + 0.9}] $rail_y

# tracks
foreach net $tracks {
    set xs {}
    foreach {name x} $stubs { if {$name eq $net} { lappend xs $x } }
    set xs [lsort -real $xs]
    set y [track_y $net]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}

# ports on the tracks
set index 1
foreach net {INP INN CLK OUT VDD VSS} {
    set xs {}
    foreach {name x} $stubs { if {$name eq $net} { lappend xs $x } }
    set x [lindex [lsort -real $xs] 0]
    set y [track_y $net]
    port_label $net metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] $index
    incr index
}

finish comparator

quit -noprompt
