# ==============================================================================
# tap_amp_pair.tcl  layout of the matched tap amplifier pair
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes (equal to spice/tap_amp_pair.spice)
# ------------------------------------------------------------------------------
set min_w   4
set min_l   0.15
set min_nf  6
set mcs_w   10
set mcs_l   0.5
set mcs_nf  18
set mc_w    4
set mc_l    0.15
set mc_nf   6
set rl_w    2.85
set rl_l    14
set rg_w    0.35
set rg_l    30
set cc_side 11.8
set cs_side 50

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------
set top      tap_amp_pair
set gap_mid  1.0
set track_w  0.5
set pitch    1.0
set s_w      1.5
set cap_keep 1.3
set cs_gap   1.6
set g_gap    2.0
set out_gap  1.0
set stub_w   0.4

load $top

# Stripes of a row of n live fingers between two end dummies, sources outside
proc row_roles {n} {
    set r {}
    for {set i 0} {$i <= $n} {incr i} {lappend r [expr {$i % 2 ? "D" : "S"}]}
    return [concat X[lindex $r 0] $r X[lindex $r end]]
}
proc row_half {l n} {
    set nf [expr {$n + 2}]
    return [expr {$nf * [mos_pitch $l $nf] / 2.0 + 0.13}]
}

# Centres of the four ABBA parts of a row: A1 B1 B2 A2, each gate column
# on the outer side of its part
proc abba_x {l n} {
    global gap_mid
    set h [row_half $l $n]
    set b [expr {$gap_mid / 2.0 + $h}]
    set a [expr {$b + $h + 1.0 + 0.6 + $h}]
    return [list [expr {-$a}] [expr {-$b}] $b $a]
}

# The four parts A1 B1 B2 A2 of a device pair in one row at y, gate columns
# on the outer side of each half. Returns the geometry of each part.
proc abba_row {device y w l nf} {
    global top
    set xs [abba_x $l $nf]
    set parts {}
    foreach name {A1 B1 B2 A2} x $xs side {left left right right} {
        lappend parts [mos_row $top ${top}_${device}[string tolower $name] sky130_fd_pr__nfet_01v8 \
            $x $y $w $l [row_roles $nf] $side 0]
    }
    return $parts
}

# A horizontal metal3 track from x1 to x2 at y0 (bottom edge)
proc htrack {x1 x2 y0 {w 0.5}} {
    rect m3 $x1 $y0 $x2 [expr {$y0 + $w}]
    return [list $y0 [expr {$y0 + $w}]]
}

# A metal2 stub from y1 to the track t, with a via2 on the track
proc stub_to {x w y1 t} {
    lassign $t t0 t1
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    rect m2 $x1 [expr {min($y1, $t0)}] $x2 [expr {max($y1, $t1)}]
    via2 $x1 [expr {$t0 + 0.05}] $x2 [expr {$t1 - 0.05}]
}

# ------------------------------------------------------------------------------
# Min row
# ------------------------------------------------------------------------------
# Two parts of each input device in the order A B B A, centred on x = 0,
# every part the same translated cell with a dummy at each end
set y_min 0.0
set min_x [abba_x $min_l $min_nf]
set names {A1 B1 B2 A2}
set min_g [abba_row min $y_min $min_w $min_l $min_nf]
set min_yc1 [dict get [lindex $min_g 0] yc1]
set min_yc0 [dict get [lindex $min_g 0] yc0]
set min_xl [expr {[dict get [lindex $min_g 0] cx1]}]
set min_xr [expr {[dict get [lindex $min_g 3] cx2]}]

# ------------------------------------------------------------------------------
# Channel 2 between the Min row and the cascodes
# ------------------------------------------------------------------------------
# G_A, G_B, X_A and X_B from the bottom. The G tracks keep g_gap from every
# other track, because each fF on a gate costs about 0.6 fF at the tap.
set y_ch2 [expr {$min_yc1 + 0.5}]
set t_ga [list $y_ch2 [expr {$y_ch2 + $track_w}]]
set t_gb [list [expr {[lindex $t_ga 1] + $g_gap}] [expr {[lindex $t_ga 1] + $g_gap + $track_w}]]
set t_xa [list [expr {[lindex $t_gb 1] + $g_gap}] [expr {[lindex $t_gb 1] + $g_gap + $track_w}]]
set t_xb [list [expr {[lindex $t_xa 0] + $pitch}] [expr {[lindex $t_xa 0] + $pitch + $track_w}]]

# A p-tap strip over the X tracks keeps the Min and Mc rows within the
# latch-up distance, clear of the gate tracks.
set y_tap2 [expr {[lindex $t_xb 1] + 0.45}]
ptap [expr {[dict get [lindex $min_g 0] xa]}] $y_tap2 [expr {[dict get [lindex $min_g 3] xb]}] [expr {$y_tap2 + 0.5}]
set y_ch2_top [expr {$y_tap2 + 0.5}]

# ------------------------------------------------------------------------------
# Mc row
# ------------------------------------------------------------------------------
# The cascodes stand over the outer Min parts, A left and B right, so that
# each one's source tongue reaches its X track without crossing the other.
set mc_pad [expr {$mc_w / 2.0 + 0.16 + 0.71}]
set y_mc [expr {$y_ch2_top + 0.45 + $mc_pad}]
set mc_a_x [lindex $min_x 0]
set mc_b_x [lindex $min_x 3]
set mc_a [mos_row $top ${top}_mca sky130_fd_pr__nfet_01v8 $mc_a_x $y_mc $mc_w $mc_l [row_roles $mc_nf] left 0]
set mc_b [mos_row $top ${top}_mcb sky130_fd_pr__nfet_01v8 $mc_b_x $y_mc $mc_w $mc_l [row_roles $mc_nf] right 0]
set mc_yc1 [dict get $mc_a yc1]

# ------------------------------------------------------------------------------
# Channel 1 between the cascodes and the load: OUT_A, VCAS, OUT_B
# ------------------------------------------------------------------------------
# VCAS between the outputs gives each the same neighbour.
set y_ch1 [expr {$mc_yc1 + 0.45}]
set t_oa [list $y_ch1 [expr {$y_ch1 + $track_w}]]
set t_vcas [list [expr {[lindex $t_oa 1] + $out_gap}] [expr {[lindex $t_oa 1] + $out_gap + $track_w}]]
set t_ob [list [expr {[lindex $t_vcas 1] + $out_gap}] [expr {[lindex $t_vcas 1] + $out_gap + $track_w}]]

# ------------------------------------------------------------------------------
# RL row: D A B B A D, one generator array of six bars
# ------------------------------------------------------------------------------
set rl_pitch  [expr {$rl_w + 0.48}]
set rl_half   [expr {$rl_l / 2.0 + 2.08}]
set y_rl [expr {[lindex $t_ob 1] + 0.55 + $rl_half}]
place $top ${top}_rl sky130_fd_pr__res_high_po_2p85 [list w $rl_w l $rl_l nx 6 guard 0] 0 $y_rl
set rl_roles {D A B B A D}
set rl_x {}
for {set i 0} {$i < 6} {incr i} {lappend rl_x [expr {($i - 2.5) * $rl_pitch}]}
set rl_bot0 [expr {$y_rl - $rl_l / 2.0 - 2.02}]
set rl_bot1 [expr {$y_rl - $rl_l / 2.0 + 0.025}]
set rl_top0 [expr {$y_rl + $rl_l / 2.0 - 0.025}]
set rl_top1 [expr {$y_rl + $rl_l / 2.0 + 2.02}]

# VDD rail over the top heads
set vdd_x0 [expr {[lindex $rl_x 0] - $rl_w / 2.0}]
set vdd_x1 [expr {[lindex $rl_x 5] + $rl_w / 2.0}]
rect m3 $vdd_x0 [expr {$rl_top0 + 0.1}] $vdd_x1 [expr {$rl_top1 - 0.05}]
foreach x $rl_x {
    set h0 [expr {$x - $rl_w / 2.0 + 0.25}]
    set h1 [expr {$x + $rl_w / 2.0 - 0.25}]
    via1 $h0 [expr {$rl_top0 + 0.25}] $h1 [expr {$rl_top1 - 0.25}]
    via2 $h0 [expr {$rl_top0 + 0.25}] $h1 [expr {$rl_top1 - 0.25}]
}

# Bottom heads: the dummies are tied up to the rail on metal2 over the bar,
# the loads drop to their tracks
for {set i 0} {$i < 6} {incr i} {
    set x [lindex $rl_x $i]
    set role [lindex $rl_roles $i]
    set h0 [expr {$x - $rl_w / 2.0 + 0.25}]
    set h1 [expr {$x + $rl_w / 2.0 - 0.25}]
    via1 $h0 [expr {$rl_bot0 + 0.25}] $h1 [expr {$rl_bot1 - 0.25}]
    switch $role {
        D {rect m2 [expr {$x - 0.3}] [expr {$rl_bot0 + 0.2}] [expr {$x + 0.3}] [expr {$rl_top1 - 0.2}]}
        A {stub_to $x $stub_w [expr {$rl_bot0 + 0.3}] $t_oa}
        B {stub_to $x $stub_w [expr {$rl_bot0 + 0.3}] $t_ob}
    }
}

# ------------------------------------------------------------------------------
# Cascode wiring
# ------------------------------------------------------------------------------
# Two narrow drain stubs each: A's rise one track less than B's, and A's
# load stubs drop one track more, so both outputs carry the same stub length
# and cross the other output's track twice.
foreach g [list $mc_a $mc_b] x [list $mc_a_x $mc_b_x] t [list $t_oa $t_ob] tx [list $t_xa $t_xb] {
    set xa [dict get $g xa]
    set xb [dict get $g xb]
    set yhi [dict get $g yhi]
    set ylo [dict get $g ylo]
    set q [expr {($xb - $xa) / 4.0}]
    foreach sx [list [expr {$xa + $q}] [expr {$xb - $q}]] {
        stub_to $sx $stub_w [expr {$yhi - 0.3}] $t
    }
    # source tongue down to its X track
    lassign $tx t0 t1
    rect m2 $xa $t0 $xb [expr {$ylo + 0.3}]
    via2 [expr {$xa + 0.05}] [expr {$t0 + 0.05}] [expr {$xb - 0.05}] [expr {$t1 - 0.05}]
    # gate column up to VCAS
    lassign $t_vcas v0 v1
    set cx1 [dict get $g cx1]
    set cx2 [dict get $g cx2]
    rect m2 $cx1 [dict get $g yc1] $cx2 $v1
    via2 $cx1 [expr {$v0 + 0.05}] $cx2 [expr {$v1 - 0.05}]
}

# ------------------------------------------------------------------------------
# Min wiring
# ------------------------------------------------------------------------------
# Drain stubs up to X, gate columns up to G
for {set i 0} {$i < 4} {incr i} {
    set g [lindex $min_g $i]
    set x [lindex $min_x $i]
    set ab [string index [lindex $names $i] 0]
    stub_to $x $stub_w [expr {[dict get $g yhi] - 0.3}] [set t_x[string tolower $ab]]
    lassign [set t_g[string tolower $ab]] t0 t1
    set cx1 [dict get $g cx1]
    set cx2 [dict get $g cx2]
    rect m2 $cx1 [dict get $g yc1] $cx2 $t1
    via2 $cx1 [expr {$t0 + 0.05}] $cx2 [expr {$t1 - 0.05}]
}

# ------------------------------------------------------------------------------
# Tracks of channels 1 and 2
# ------------------------------------------------------------------------------
# Each A track is the mirror image of its B track, so the two carry the same
# length of metal3.
set out_x  [expr {$vdd_x1 + 4.0}]
set out_in [expr {[lindex $rl_x 4] + $stub_w}]
htrack [expr {-$out_x}] $out_in [lindex $t_oa 0]
htrack [expr {-$out_in}] $out_x [lindex $t_ob 0]
htrack [expr {-$out_x}] $out_x [lindex $t_vcas 0]

set x_span [expr {max(abs($min_xl), $min_xr)}]
htrack [expr {-$x_span}] $x_span [lindex $t_xa 0]
htrack [expr {-$x_span}] $x_span [lindex $t_xb 0]

# G tracks reach the coupling capacitors beyond the rows
set rg_x  [expr {$x_span + 0.9}]
set g_end [expr {$rg_x + 1.1}]
htrack [expr {-$g_end}] $x_span [lindex $t_ga 0]
htrack [expr {-$x_span}] $g_end [lindex $t_gb 0]

# ------------------------------------------------------------------------------
# Coupling capacitors and gate resistors
# ------------------------------------------------------------------------------
# Cc stands beside the rows, A mirrored so that both bottom plate straps face
# outward. The top plate reaches the G track end on metal4.
set cc_half_w [expr {$cc_side / 2.0 + 0.93}]
set cc_half_h [expr {$cc_side / 2.0 + 0.2}]
set cc_x [expr {$g_end + $cap_keep + $cc_half_w}]

# top plate inner edge and strap onto the G track end
set cc_top_in [expr {$cc_x - $cc_side / 2.0 - 0.535}]
foreach s {-1 1} t [list $t_ga $t_gb] {
    lassign $t t0 t1
    set xi [expr {$s * ($cc_top_in + 1.0)}]
    set xo [expr {$s * ($g_end - 0.5)}]
    rect m4 [expr {min($xi, $xo)}] [expr {$t0 - 0.05}] [expr {max($xi, $xo)}] [expr {$t1 + 0.05}]
    # clear of the Rg via2, which would clip the via3 cuts
    set v [expr {$s * ($g_end - 0.3)}]
    via3 [expr {$v - 0.2}] [expr {$t0 + 0.05}] [expr {$v + 0.2}] [expr {$t1 - 0.05}]
}

# Rg rises from the G track end to the VTB track over the VDD rail
set rg_in  [expr {$rg_l / 2.0 - 0.055}]
set rg_out [expr {$rg_l / 2.0 + 2.05}]
# The top head holds the VTB track 0.45 um over the VDD rail
set y_rg [expr {max([lindex $t_gb 1] + 0.6 + $rg_out, $rl_top1 + 0.45 - $rg_in - 0.7)}]
place $top ${top}_rga sky130_fd_pr__res_high_po_0p35 [list w $rg_w l $rg_l guard 0] [expr {-$rg_x}] $y_rg
place $top ${top}_rgb sky130_fd_pr__res_high_po_0p35 [list w $rg_w l $rg_l guard 0] $rg_x $y_rg
set t_vtb [list [expr {$y_rg + $rg_in + 0.7}] [expr {$y_rg + $rg_in + 1.3}]]
foreach s {-1 1} t [list $t_ga $t_gb] {
    set x [expr {$s * $rg_x}]
    set b0 [expr {$y_rg - $rg_out + 0.1}]
    set b1 [expr {$y_rg - $rg_in - 0.1}]
    via1 [expr {$x - 0.13}] $b0 [expr {$x + 0.13}] $b1
    stub_to $x 0.6 $b1 $t
    set h0 [expr {$y_rg + $rg_in + 0.1}]
    set h1 [expr {$y_rg + $rg_out - 0.1}]
    via1 [expr {$x - 0.13}] $h0 [expr {$x + 0.13}] $h1
    stub_to $x 0.6 $h0 $t_vtb
}
htrack [expr {-$rg_x - 0.4}] [expr {$rg_x + 0.4}] [lindex $t_vtb 0] 0.6

# ------------------------------------------------------------------------------
# Channel 3 between the Min row and the current sources: S_A, S_B, VCS
# ------------------------------------------------------------------------------
set t_sa [list [expr {$min_yc0 - 0.45 - $s_w}] [expr {$min_yc0 - 0.45}]]
set t_sb [list [expr {[lindex $t_sa 0] - 0.5 - $s_w}] [expr {[lindex $t_sa 0] - 0.5}]]
set t_vcs [list [expr {[lindex $t_sb 0] - 0.5 - $track_w}] [expr {[lindex $t_sb 0] - 0.5}]]

# Cc keeps its distance from the S_A track below it
set cc_y [expr {[lindex $t_sa 1] + $cap_keep + $cc_half_h}]
place $top ${top}_cca sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side] [expr {-$cc_x}] $cc_y
sideways
place $top ${top}_ccb sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side] $cc_x $cc_y

# Min source tongues down to their S tracks
for {set i 0} {$i < 4} {incr i} {
    set g [lindex $min_g $i]
    set ab [string tolower [string index [lindex $names $i] 0]]
    lassign [set t_s$ab] t0 t1
    set xa [dict get $g xa]
    set xb [dict get $g xb]
    rect m2 $xa $t0 $xb [expr {[dict get $g ylo] + 0.3}]
    via2 [expr {$xa + 0.05}] [expr {$t0 + 0.05}] [expr {$xb - 0.05}] [expr {$t1 - 0.05}]
}

# ------------------------------------------------------------------------------
# Mcs row
# ------------------------------------------------------------------------------
set mcs_pad [expr {$mcs_w / 2.0 + 0.16 + 0.71}]
set y_mcs [expr {[lindex $t_vcs 0] - 0.45 - $mcs_pad}]
set mcs_x [abba_x $mcs_l $mcs_nf]
set mcs_g [abba_row mcs $y_mcs $mcs_w $mcs_l $mcs_nf]

# Drain tongues up to S, gate columns up to VCS. The via2 fields stay at the
# outer ends, which leaves the inner S_B track free for the Cs strap.
for {set i 0} {$i < 4} {incr i} {
    set g [lindex $mcs_g $i]
    set ab [string tolower [string index [lindex $names $i] 0]]
    lassign [set t_s$ab] t0 t1
    set xa [dict get $g xa]
    set xb [dict get $g xb]
    rect m2 $xa [expr {[dict get $g yhi] - 0.3}] $xb $t1
    if {$i < 2} {
        via2 [expr {$xa + 0.05}] [expr {$t0 + 0.05}] [expr {$xa + 4.05}] [expr {$t1 - 0.05}]
    } else {
        via2 [expr {$xb - 4.05}] [expr {$t0 + 0.05}] [expr {$xb - 0.05}] [expr {$t1 - 0.05}]
    }
    lassign $t_vcs v0 v1
    set cx1 [dict get $g cx1]
    set cx2 [dict get $g cx2]
    rect m2 $cx1 [dict get $g yc1] $cx2 $v1
    via2 $cx1 [expr {$v0 + 0.05}] $cx2 [expr {$v1 - 0.05}]
}
set mcs_x0 [dict get [lindex $mcs_g 0] cx1]
set mcs_x1 [dict get [lindex $mcs_g 3] cx2]
htrack $mcs_x0 $mcs_x1 [lindex $t_sa 0] $s_w
htrack $mcs_x0 $mcs_x1 [lindex $t_sb 0] $s_w
htrack $mcs_x0 $mcs_x1 [lindex $t_vcs 0]

# ------------------------------------------------------------------------------
# VSS rail, p-tap and current source returns
# ------------------------------------------------------------------------------
set mcs_ylo [expr {$y_mcs - $mcs_w / 2.0}]
set pt1 [expr {$mcs_ylo - 0.95}]
set pt0 [expr {$pt1 - 0.5}]
set rail1 [expr {$pt1 + 0.1}]
set rail0 [expr {$pt0 - 1.2}]
ptap $mcs_x0 $pt0 $mcs_x1 $pt1
via1 [expr {$mcs_x0 + 0.3}] [expr {$pt0 + 0.12}] [expr {$mcs_x1 - 0.3}] [expr {$pt1 - 0.12}]
via2 [expr {$mcs_x0 + 0.3}] [expr {$pt0 + 0.12}] [expr {$mcs_x1 - 0.3}] [expr {$pt1 - 0.12}]

# Source bands straight down into the rail
foreach g $mcs_g {
    rect m3 [expr {[dict get $g xa] + 0.1}] $rail0 [expr {[dict get $g xb] - 0.1}] [expr {$y_mcs - 0.3}]
}

# ------------------------------------------------------------------------------
# Source capacitors under the rail
# ------------------------------------------------------------------------------
set cs_half_w [expr {$cs_side / 2.0 + 0.93}]
set cs_half_h [expr {$cs_side / 2.0 + 0.2}]
set cs_x [expr {$cs_gap / 2.0 + $cs_half_w}]
set cs_y [expr {$rail0 + 0.2 - $cs_half_h}]
place $top ${top}_csa sky130_fd_pr__cap_mim_m3_1 [list w $cs_side l $cs_side] [expr {-$cs_x}] $cs_y
sideways
place $top ${top}_csb sky130_fd_pr__cap_mim_m3_1 [list w $cs_side l $cs_side] $cs_x $cs_y
set rail_x [expr {$cs_x + $cs_half_w}]
rect m3 [expr {-$rail_x}] $rail0 $rail_x $rail1

# Top plate straps on metal4 up to the S tracks, each via3 field between the
# via2 fields of the Min source tongues
set cs_top_y1 [expr {$cs_y + $cs_side / 2.0 - 0.195}]
set min_a1 [lindex $min_g 0]
set min_b2 [lindex $min_g 2]
set strap_a [list [expr {[dict get $min_a1 xb] + 0.3}] -1.0]
set strap_b [list [expr {[dict get $min_b2 xb] + 0.3}] [expr {[dict get $min_b2 xb] + 5.0}]]
foreach strap [list $strap_a $strap_b] t [list $t_sa $t_sb] {
    lassign $t t0 t1
    lassign $strap x0 x1
    rect m4 $x0 [expr {$cs_top_y1 - 1.0}] $x1 $t1
    via3 [expr {$x0 + 0.2}] [expr {$t0 + 0.1}] [expr {$x1 - 0.2}] [expr {$t1 - 0.1}]
}

# ------------------------------------------------------------------------------
# Upper p-tap to VSS on a metal4 spine down the centre line
# ------------------------------------------------------------------------------
# The via2 sits beside the via3, which it would clip.
set sp0 -0.4
set sp1  0.4
via1 0.6 [expr {$y_tap2 + 0.12}] 1.4 [expr {$y_tap2 + 0.38}]
via2 0.6 [expr {$y_tap2 + 0.1}] 1.4 [expr {$y_tap2 + 0.4}]
rect m3 $sp0 [expr {$y_tap2 + 0.05}] 1.43 [expr {$y_tap2 + 0.45}]
via3 [expr {$sp0 + 0.05}] [expr {$y_tap2 + 0.05}] [expr {$sp1 - 0.05}] [expr {$y_tap2 + 0.45}]
rect m4 [expr {$sp0 - 0.05}] [expr {$rail0 + 0.1}] [expr {$sp1 + 0.05}] [expr {$y_tap2 + 0.5}]
via3 $sp0 [expr {$rail0 + 0.2}] $sp1 [expr {$pt0 - 0.2}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set cc_strap [expr {$cc_x + $cc_side / 2.0 + 0.43}]
label_on INA m4 [expr {-$cc_strap - 0.48}] [expr {$cc_y - 1.0}] [expr {-$cc_strap}] [expr {$cc_y + 1.0}]
label_on INB m4 $cc_strap [expr {$cc_y - 1.0}] [expr {$cc_strap + 0.48}] [expr {$cc_y + 1.0}]
label_on OUTA m3 [expr {-$out_x}] [lindex $t_oa 0] [expr {-$out_x + 1.0}] [lindex $t_oa 1]
label_on OUTB m3 [expr {$out_x - 1.0}] [lindex $t_ob 0] $out_x [lindex $t_ob 1]
label_on VCAS m3 [expr {-$out_x}] [lindex $t_vcas 0] [expr {-$out_x + 1.0}] [lindex $t_vcas 1]
label_on VTB m3 -0.5 [lindex $t_vtb 0] 0.5 [lindex $t_vtb 1]
label_on VCS m3 [expr {$mcs_x0}] [lindex $t_vcs 0] [expr {$mcs_x0 + 1.0}] [lindex $t_vcs 1]
label_on VDD m3 -0.5 [expr {$rl_top0 + 0.1}] 0.5 [expr {$rl_top1 - 0.05}]
label_on VSS m3 -0.5 $rail0 0.5 $rail1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
write_layout $top [info script]
