# ==============================================================================
# balun_core.tcl  layout of the cascoded CG+CS balun core
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes (equal to spice/balun_core.spice)
# ------------------------------------------------------------------------------
set m1_w      5
set m1_nf     13
set m1r_w     5
set m1r_nf    2
set m2_w      5
set m2_nf     52
set res_w     8
set res_l     9.35
set res_order {R1 R1 R2 R1}
set res_chain [dict create R1 {VDD P1 P2 OUTP} R2 {VDD OUTN}]
set cg1_side  44.5
set cp_side   22.4
set cc_side   48
set cbal_side 10.4
set rb_w      1
set rb_l      30
set rf_w      1
set rf_l      15.5
set rp_w      2
set rp_l      3.6

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------
set top       balun_core
set split     0.5
set res_pitch [expr {$res_w + 1.0}]
set lane_w    1.4
set lane_step 2.0
set stub      1.5

load $top

# ------------------------------------------------------------------------------
# Resistor units and their terminals
# ------------------------------------------------------------------------------
# Each resistor's units run along its chain from the supply. The unit that
# ends on the output has it at the bottom, and the orientation alternates
# back along the chain, so both outputs drop straight to their drains.
set units {}
foreach name {R1 R2} {
    set positions {}
    for {set j 0} {$j < [llength $res_order]} {incr j} {
        if {[lindex $res_order $j] eq $name} {lappend positions $j}
    }
    set chain [dict get $res_chain $name]
    # outputs at the outer ends of the row
    if {$name eq "R2"} {set positions [lreverse $positions]}
    for {set n 0} {$n < [llength $positions]} {incr n} {
        set a [lindex $chain end-[expr {$n + 1}]]
        set b [lindex $chain end-$n]
        if {$n % 2 == 0} {
            dict set units [lindex $positions $n] [list $name $a $b]
        } else {
            dict set units [lindex $positions $n] [list $name $b $a]
        }
    }
}

# The cascode gates take VDD from the lowest lane under the row
set lanes_bot {VDD}
set lanes_top {}
dict for {pos unit} $units {
    lassign $unit name net_top net_bot
    if {$net_top ni $lanes_top} {lappend lanes_top $net_top}
    if {$net_bot ni {OUTP OUTN} && $net_bot ni $lanes_bot} {lappend lanes_bot $net_bot}
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# Stripes alternate source (lower plate) and drain (upper plate). The M1 rows
# end in a dummy finger shorted to the stripe beside it. M2 and M2C have their
# gates contacted at both ends, and the pad bars would take a dummy onto the
# gate, so their rows end in live fingers. The cascodes sit over their
# devices, so that the drain band of one is the source band of the other.
proc live_roles {fingers} {
    set r {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend r [expr {$i % 2 ? "D" : "S"}]}
    return $r
}
proc row_roles {fingers} {
    set r [live_roles $fingers]
    return [concat X[lindex $r 0] $r X[lindex $r end]]
}
proc row_half {nf} {
    return [expr {($nf + 2) * 0.48 / 2.0 + 0.13}]
}

set pos_p [lindex [lsort -integer [dict keys [dict filter $units script {k v} {expr {[lindex $v 2] eq "OUTP"}}]]] 0]
set pos_n [lindex [lsort -integer [dict keys [dict filter $units script {k v} {expr {[lindex $v 2] eq "OUTN"}}]]] 0]
set x_m1 [expr {$pos_p * $res_pitch}]
set x_m2 [expr {max($pos_n * $res_pitch, $x_m1 + [row_half $m1_nf] + 3.0 + [row_half $m2_nf])}]
set y_c  [expr {max($m1_w, $m2_w) + 2.2}]

set g [mos_row $top ${top}_m1 sky130_fd_pr__nfet_01v8 $x_m1 0 $m1_w 0.15 [row_roles $m1_nf] left $split]
dict with g {set m1_xa $xa ; set m1_xb $xb ; set m1_cx1 $cx1 ; set m1_cx2 $cx2 ; set m1_yc1 $yc1}
set g [mos_row $top ${top}_m1c sky130_fd_pr__nfet_01v8 $x_m1 $y_c $m1_w 0.15 [row_roles $m1_nf] left $split]
dict with g {set m1c_yc1 $yc1}
set g [mos_row_both_ends $top ${top}_m2 $x_m2 0 $m2_w 0.15 [live_roles $m2_nf] left $split]
dict with g {set m2_xa $xa ; set m2_xb $xb ; set m2_cx1 $cx1 ; set m2_cx2 $cx2 ; set m2_yc0 $yc0}
set g [mos_row_both_ends $top ${top}_m2c $x_m2 $y_c $m2_w 0.15 [live_roles $m2_nf] left $split]
dict with g {set m2c_yc1 $yc1}

# M1's replica left of M1's gate column, on the same source band
set x_m1r [expr {$m1_cx1 - 1.9 - [row_half $m1r_nf]}]
set g [mos_row $top ${top}_m1r sky130_fd_pr__nfet_01v8 $x_m1r 0 $m1r_w 0.15 [row_roles $m1r_nf] left $split]
dict with g {set m1r_xa $xa ; set m1r_xb $xb ; set m1r_cx1 $cx1 ; set m1r_cx2 $cx2}

set yhi [expr {max($m1_w, $m2_w) / 2.0}]
set ylo [expr {-$yhi}]

# drain to cascode source bands
rect m3 $m1_xa [expr {$split + 0.3}] $m1_xb [expr {$y_c + $split - 0.35}]
rect m3 $m2_xa [expr {$split + 0.3}] $m2_xb [expr {$y_c + $split - 0.35}]

# Body ties under the rows
set tap_y0 [expr {$ylo - 1.8}]
set tap_y1 [expr {$ylo - 1.3}]
ptap [expr {$m1r_xa - 0.5}] $tap_y0 [expr {$m2_xb + 0.5}] $tap_y1

# ------------------------------------------------------------------------------
# Source side: RFIN under M1, VSS under M2
# ------------------------------------------------------------------------------
set y_bus [expr {$ylo - 4.5}]
rect m3 $m1r_xa $y_bus $m1_xb [expr {$split - 0.35}]

set vss_x0 $m2_xa
rect m3 $vss_x0 $y_bus [expr {$m2_xb + $cbal_side + 4.0}] [expr {$split - 0.35}]

# body ties into the VSS bus through the rows of vias under M2
via1 [expr {$m2_xa + 0.2}] [expr {$tap_y0 + 0.12}] [expr {$m2_xb - 0.2}] [expr {$tap_y1 - 0.12}]
via2 [expr {$m2_xa + 0.2}] [expr {$tap_y0 + 0.08}] [expr {$m2_xb - 0.2}] [expr {$tap_y1 - 0.08}]

# ------------------------------------------------------------------------------
# Capacitors and the G2 bias
# ------------------------------------------------------------------------------
# The generated MIM keeps its capacitor left of centre and a bottom plate
# strap on the right.
proc mim_center {side x_left y_top} {
    return [list [expr {$x_left + $side / 2.0 + 0.93}] [expr {$y_top - $side / 2.0 - 0.2}]]
}
proc mim_top_x0 {side x} {return [expr {$x - $side / 2.0 - 0.535}]}
proc mim_top_x1 {side x} {return [expr {$x + $side / 2.0 - 0.925}]}
proc mim_top_y1 {side y} {return [expr {$y + $side / 2.0 - 0.195}]}
proc mim_strap_x0 {side x} {return [expr {$x + $side / 2.0 + 0.43}]}

# Cc hangs under the RFIN band, its bottom plate merged into it
lassign [mim_center $cc_side [expr {$m1_xb - $cc_side - 0.93}] [expr {$y_bus + 0.5}]] cc_x cc_y
place $top ${top}_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side] $cc_x $cc_y
set cc_top_x1 [mim_top_x1 $cc_side $cc_x]
set cc_top_y1 [mim_top_y1 $cc_side $cc_y]

# Rb below the G2 column
set g2_x0 $m2_cx1
set g2_x1 $m2_cx2
set x_rb [expr {($g2_x0 + $g2_x1) / 2.0}]
set y_g2 [expr {$y_bus + 1.0}]
set rb_head_in  [expr {$rb_l / 2.0 - 0.055}]
set rb_head_out [expr {$rb_l / 2.0 + 2.05}]
set y_rb [expr {$y_g2 - 1.5 - $rb_head_out}]
place $top ${top}_rb sky130_fd_pr__res_high_po_0p35 [list w $rb_w l $rb_l guard 0] $x_rb $y_rb

# G2: column down to the Rb head, Cc's top plate over on metal4
rect m2 $g2_x0 $y_rb $g2_x1 $m2_yc0
set rb_top_y0 [expr {$y_rb + $rb_head_in + 0.1}]
set rb_top_y1 [expr {$y_rb + $rb_head_out - 0.1}]
via1 [expr {$x_rb - 0.13}] $rb_top_y0 [expr {$x_rb + 0.13}] $rb_top_y1
rect m2 [expr {$x_rb - 0.3}] $rb_top_y0 [expr {$x_rb + 0.3}] $y_g2
via2 [expr {$g2_x0 + 0.05}] [expr {$y_g2 + 0.05}] [expr {$g2_x1 - 0.05}] [expr {$y_g2 + 0.95}]
via3 [expr {$g2_x0 + 0.05}] [expr {$y_g2 + 0.05}] [expr {$g2_x1 - 0.05}] [expr {$y_g2 + 0.95}]
rect m4 [expr {$cc_top_x1 - 2.0}] $y_g2 $g2_x1 [expr {$y_g2 + 1.0}]
rect m4 [expr {$cc_top_x1 - 2.0}] [expr {$cc_top_y1 - 1.0}] [expr {$cc_top_x1 - 0.5}] [expr {$y_g2 + 1.0}]

# VG2 on the far head of Rb
set rb_bot_y0 [expr {$y_rb - $rb_head_out + 0.1}]
set rb_bot_y1 [expr {$y_rb - $rb_head_in - 0.1}]
via1 [expr {$x_rb - 0.13}] $rb_bot_y0 [expr {$x_rb + 0.13}] $rb_bot_y1
label_on VG2 m2 [expr {$x_rb - 0.13}] $rb_bot_y0 [expr {$x_rb + 0.13}] $rb_bot_y1

# CG1 and CP hang under the VSS bus, their bottom plates merged into it
set cg1_left [expr {$x_rb + 2.0}]
lassign [mim_center $cg1_side $cg1_left [expr {$y_bus + 0.5}]] cg1_x cg1_y
place $top ${top}_cg1 sky130_fd_pr__cap_mim_m3_1 [list w $cg1_side l $cg1_side] $cg1_x $cg1_y
set cp_left [expr {$cg1_x + $cg1_side / 2.0 + 0.93 + 1.5}]
lassign [mim_center $cp_side $cp_left [expr {$y_bus + 0.5}]] cp_x cp_y
place $top ${top}_cp sky130_fd_pr__cap_mim_m3_1 [list w $cp_side l $cp_side] $cp_x $cp_y
set vss_x1 [expr {max($m2_xb + $cbal_side + 4.0, $cp_x + $cp_side / 2.0 + 0.93)}]
rect m3 $vss_x0 $y_bus $vss_x1 [expr {$y_bus + 1.0}]

# Metal4 on the bus, clear of the top plate taps, and joined to the
# bottom plate straps
set cg1_top_x0 [mim_top_x0 $cg1_side $cg1_x]
set cg1_top_y1 [mim_top_y1 $cg1_side $cg1_y]
set cp_top_x0  [mim_top_x0 $cp_side $cp_x]
set cp_top_y1  [mim_top_y1 $cp_side $cp_y]
via3 [expr {$cg1_top_x0 + 4.0}] [expr {$y_bus + 0.7}] [expr {$cp_top_x0 - 0.5}] [expr {$split - 1.3}]
via3 [expr {$cp_top_x0 + 4.0}] [expr {$y_bus + 0.7}] [expr {$vss_x1 - 0.2}] [expr {$split - 1.3}]
foreach {side x} [list $cg1_side $cg1_x $cp_side $cp_x] {
    set sx [mim_strap_x0 $side $x]
    rect m4 $sx [expr {$y_bus - 0.5}] [expr {$sx + 0.48}] [expr {$y_bus + 1.0}]
}

# Cbal beside M2, bottom plate on the VSS bus, top plate on the OUTN band
set cb_m3_top [expr {$split - 0.5 + $cbal_side + 0.4}]
lassign [mim_center $cbal_side [expr {$m2_xb + 1.5}] $cb_m3_top] cb_x cb_y
place $top ${top}_cbal sky130_fd_pr__cap_mim_m3_1 [list w $cbal_side l $cbal_side] $cb_x $cb_y
set cb_top_x0 [mim_top_x0 $cbal_side $cb_x]
via3 [expr {$m2_xb - 2.0}] [expr {$y_c + $split + 0.4}] [expr {$m2_xb - 0.2}] [expr {$y_c + $split + 1.5}]
rect m4 [expr {$m2_xb - 2.0}] [expr {$y_c + $split + 0.35}] [expr {$cb_top_x0 + 1.0}] [expr {$y_c + $split + 1.55}]

# ------------------------------------------------------------------------------
# G1 and the replica: M1's gate column, CG1 over metal5, RF to the replica
# ------------------------------------------------------------------------------
# Taps on a generated plate sit just above the capacitor, because via4 may
# not land on the plate contacts.
proc plate_tap {x0 y1 y_bus} {
    rect m4 [expr {$x0 + 0.5}] [expr {$y1 - 1.0}] [expr {$x0 + 3.2}] [expr {$y_bus + 2.2}]
    via4 [expr {$x0 + 0.7}] [expr {$y_bus + 0.8}] [expr {$x0 + 3.0}] [expr {$y_bus + 2.0}]
}

set g1_y0 [expr {$m1_yc1 - 1.5}]
set g1_y1 [expr {$m1_yc1 + 0.2}]
set g1_x0 [expr {$m1_cx1 - 1.4}]
rect m2 $g1_x0 $g1_y0 $m1_cx2 $g1_y1
via2 [expr {$g1_x0 + 0.05}] [expr {$g1_y0 + 0.1}] [expr {$m1_cx2 - 0.05}] [expr {$g1_y1 - 0.1}]
via3 [expr {$g1_x0 + 0.05}] [expr {$g1_y0 + 0.1}] [expr {$m1_cx2 - 0.05}] [expr {$g1_y1 - 0.1}]
via4 [expr {$g1_x0 + 0.15}] [expr {$g1_y0 + 0.25}] [expr {$m1_cx2 - 0.15}] [expr {$g1_y1 - 0.25}]
plate_tap $cg1_top_x0 $cg1_top_y1 $y_bus
rect m5 [expr {$cg1_top_x0 + 0.5}] [expr {$y_bus + 0.6}] [expr {$cg1_top_x0 + 3.2}] $g1_y1
rect m5 $g1_x0 $g1_y0 [expr {$cg1_top_x0 + 3.2}] $g1_y1

# RF beside the replica: G1 at its lower head, X1R at its upper one
set rf_in  [expr {$rf_l / 2.0 - 0.055}]
set rf_out [expr {$rf_l / 2.0 + 2.05}]
set x_rf [expr {$m1r_cx1 - 1.3}]
set y_rf [expr {$g1_y0 + 0.2 + $rf_out}]
place $top ${top}_rf sky130_fd_pr__res_high_po_0p35 [list w $rf_w l $rf_l guard 0] $x_rf $y_rf
set h0 [expr {$y_rf - $rf_out + 0.1}]
set h1 [expr {$y_rf - $rf_in - 0.1}]
via1 [expr {$x_rf - 0.13}] $h0 [expr {$x_rf + 0.13}] $h1
via2 [expr {$x_rf - 0.14}] $h0 [expr {$x_rf + 0.14}] $h1
via3 [expr {$x_rf - 0.2}] $h0 [expr {$x_rf + 0.2}] $h1
rect m4 [expr {$x_rf - 0.25}] $g1_y0 $m1_cx2 $g1_y1

# X1R: replica drain band and gate column, up to RF and RP
set rf_top [expr {$y_rf + $rf_in + 0.1}]
set rf_top1 [expr {$y_rf + $rf_out - 0.1}]
rect m3 $m1r_cx1 [expr {$split + 0.3}] $m1r_xb [expr {$split + 1.4}]
via2 $m1r_cx1 [expr {$split + 0.4}] $m1r_cx2 [expr {$split + 1.3}]
rect m2 $m1r_cx1 $split $m1r_cx2 $rf_top1
via1 [expr {$x_rf - 0.13}] $rf_top [expr {$x_rf + 0.13}] $rf_top1
rect m2 [expr {$x_rf - 0.14}] [expr {$rf_top1 - 0.6}] $m1r_cx2 $rf_top1

# RP from X1R to VG1, its lower head on the VG1 line over metal5
set rp_in  [expr {$rp_l / 2.0 - 0.055}]
set rp_out [expr {$rp_l / 2.0 + 2.05}]
set x_rp [expr {$x_rf - 2.6}]
set y_rp [expr {$rf_top1 - $rp_out + 0.1}]
place $top ${top}_rp sky130_fd_pr__res_high_po_0p35 [list w $rp_w l $rp_l guard 0] $x_rp $y_rp
via1 [expr {$x_rp - 0.6}] [expr {$y_rp + $rp_in + 0.1}] [expr {$x_rp + 0.6}] [expr {$y_rp + $rp_out - 0.1}]
rect m2 [expr {$x_rp - 0.6}] [expr {$rf_top1 - 0.6}] [expr {$x_rf + 0.14}] $rf_top1

set vg_y0 [expr {$y_rp - $rp_out + 0.1}]
set vg_y1 [expr {$y_rp - $rp_in - 0.1}]
via1 [expr {$x_rp - 0.6}] $vg_y0 [expr {$x_rp + 0.6}] $vg_y1
label_on VG1 m2 [expr {$x_rp - 0.6}] $vg_y0 [expr {$x_rp + 0.6}] $vg_y1
set vg_mid [expr {($vg_y0 + $vg_y1) / 2.0}]
via2 [expr {$x_rp - 0.6}] [expr {$vg_mid - 0.7}] [expr {$x_rp + 0.6}] [expr {$vg_mid + 0.7}]
via3 [expr {$x_rp - 0.6}] [expr {$vg_mid - 0.7}] [expr {$x_rp + 0.6}] [expr {$vg_mid + 0.7}]
via4 [expr {$x_rp - 0.6}] [expr {$vg_mid - 0.7}] [expr {$x_rp + 0.6}] [expr {$vg_mid + 0.7}]
plate_tap $cp_top_x0 $cp_top_y1 $y_bus
rect m5 [expr {$cp_top_x0 + 0.5}] [expr {$y_bus + 0.6}] [expr {$cp_top_x0 + 3.2}] [expr {$vg_mid + 0.85}]
rect m5 [expr {$x_rp - 0.75}] [expr {$vg_mid - 0.85}] [expr {$cp_top_x0 + 3.2}] [expr {$vg_mid + 0.85}]

# ------------------------------------------------------------------------------
# Resistor row and lanes
# ------------------------------------------------------------------------------
set head_in  [expr {$res_l / 2.0 + 0.055}]
set head_out [expr {$res_l / 2.0 + 2.1}]
set y_band  [expr {max($m1c_yc1, $m2c_yc1) + 3.0}]
set y_lane0 [expr {max($y_band + 0.8, $cb_m3_top + 1.6)}]
set y_res   [expr {$y_lane0 + [llength $lanes_bot] * $lane_step + 0.5 + $head_out}]
set y_top0  [expr {$y_res + $head_out + 0.8}]

# output bands over the cascode drains, up to the drops
rect m3 $m1_xa [expr {$y_c + $split + 0.3}] $m1_xb $y_band
rect m3 $m2_xa [expr {$y_c + $split + 0.3}] $m2_xb $y_band

proc lane_y {y0 i} {
    global lane_step lane_w
    set a [expr {$y0 + $i * $lane_step}]
    return [list $a [expr {$a + $lane_w}]]
}

set x_row0 [expr {min(-$res_w / 2.0, $m1_cx1 - 0.2)}]
set x_row1 [expr {([llength $res_order] - 1) * $res_pitch + $res_w / 2.0}]
for {set i 0} {$i < [llength $lanes_bot]} {incr i} {
    lassign [lane_y $y_lane0 $i] a b
    rect m3 $x_row0 $a $x_row1 $b
}
for {set i 0} {$i < [llength $lanes_top]} {incr i} {
    lassign [lane_y $y_top0 $i] a b
    rect m3 $x_row0 $a $x_row1 $b
}

dict for {pos unit} $units {
    lassign $unit name net_top net_bot
    set xu [expr {$pos * $res_pitch}]
    place $top ${top}_[string tolower $name]_$pos sky130_fd_pr__res_generic_po \
        [list w $res_w l $res_l guard 0] $xu $y_res

    # heads on metal2
    set hx0 [expr {$xu - $res_w / 2.0 + 0.3}]
    set hx1 [expr {$xu + $res_w / 2.0 - 0.3}]
    via1 $hx0 [expr {$y_res + $head_in + 0.3}] $hx1 [expr {$y_res + $head_out - 0.3}]
    via1 $hx0 [expr {$y_res - $head_out + 0.3}] $hx1 [expr {$y_res - $head_in - 0.3}]

    # top head to its lane
    set i [lsearch $lanes_top $net_top]
    lassign [lane_y $y_top0 $i] a b
    rect m2 [expr {$xu - $stub}] [expr {$y_res + $head_out - 0.5}] [expr {$xu + $stub}] $b
    via2 [expr {$xu - $stub + 0.05}] [expr {$a + 0.05}] [expr {$xu + $stub - 0.05}] [expr {$b - 0.05}]

    # bottom head to its lane, or down to the cascode drain band
    if {$net_bot in {OUTP OUTN}} {
        rect m2 [expr {$xu - $stub}] [expr {$y_band - 1.5}] [expr {$xu + $stub}] [expr {$y_res - $head_out + 0.5}]
        via2 [expr {$xu - $stub + 0.05}] [expr {$y_band - 1.45}] [expr {$xu + $stub - 0.05}] [expr {$y_band - 0.35}]
        label_on $net_bot m3 [expr {$xu - $stub + 0.05}] [expr {$y_band - 1.45}] [expr {$xu + $stub - 0.05}] [expr {$y_band - 0.35}]
    } else {
        set i [lsearch $lanes_bot $net_bot]
        lassign [lane_y $y_lane0 $i] a b
        rect m2 [expr {$xu - $stub}] $a [expr {$xu + $stub}] [expr {$y_res - $head_out + 0.5}]
        via2 [expr {$xu - $stub + 0.05}] [expr {$a + 0.05}] [expr {$xu + $stub - 0.05}] [expr {$b - 0.05}]
    }
}

# Cascode gates up to the VDD lane
lassign [lane_y $y_lane0 0] a b
foreach {cx1 cx2 yc1} [list $m1_cx1 $m1_cx2 $m1c_yc1 $m2_cx1 $m2_cx2 $m2c_yc1] {
    rect m2 $cx1 $yc1 $cx2 $b
    via2 $cx1 [expr {$a + 0.1}] $cx2 [expr {$b - 0.1}]
}

# The VDD lane under the row joins the top one at the right end
lassign [lane_y $y_top0 [lsearch $lanes_top VDD]] c d
via3 [expr {$x_row1 - 0.9}] [expr {$a + 0.1}] [expr {$x_row1 - 0.1}] [expr {$b - 0.1}]
via3 [expr {$x_row1 - 0.9}] [expr {$c + 0.1}] [expr {$x_row1 - 0.1}] [expr {$d - 0.1}]
rect m4 [expr {$x_row1 - 1.0}] $a $x_row1 $d

# Metal4 doubles the top VDD lane, with the port at the middle of the row
via3 [expr {$x_row0 + 0.1}] [expr {$c + 0.1}] [expr {$x_row1 - 0.1}] [expr {$d - 0.1}]
set x_mid [expr {($x_row0 + $x_row1) / 2.0}]
label_on VDD m4 [expr {$x_mid - 1.0}] [expr {$c + 0.1}] [expr {$x_mid + 1.0}] [expr {$d - 0.1}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_on RFIN m3 $m1_xa [expr {$y_bus + 0.2}] $m1_xb [expr {$y_bus + 1.2}]
label_on VSS m4 [expr {$cg1_top_x0 + 4.5}] [expr {$y_bus + 0.8}] [expr {$cp_top_x0 - 1.0}] [expr {$y_bus + 2.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
write_layout $top [info script]
