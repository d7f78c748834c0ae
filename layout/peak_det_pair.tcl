# ==============================================================================
# peak_det_pair.tcl  layout of the matched peak detector pair
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes (equal to spice/peak_det_pair.spice)
# ------------------------------------------------------------------------------
set det_w      6
set det_l      0.5
set bleed_w    8
set bleed_l    8
set hold_side  22.4
set out_side   31.6
set rlp_w      0.35
set rlp_l      4.65

# Rectifier pockets from the left, the stripes of each, and the bleed row's
# stripes. Each pocket holds one whole rectifier between two dummies tied to
# its source, and B is the mirror image of A. Halves in four pockets (A B B A)
# would put about 4 fF more wiring on each gate, near 3% of its tone, while
# the gradient that a common centroid cancels is negligible over the 6.8 um
# pocket pitch.
set pockets     {A B}
set det_roles   {XS S D S D S XS}
set bleed_roles {XS S DA S DB S DB S DA S XS}

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------
set top         peak_det_pair
set pocket_hx   2.9
set bar_w       1.0
set ring_in     1.5
set ring_out    0.4
set track_w     1.6
set track_gap   0.8
set ibleed_w    0.5
set rlp_x       13.5
set hold_gap    1.5

load $top

# Plain label on a net that is not a port
proc net_label {text layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $text c $layer
}

# ------------------------------------------------------------------------------
# Rectifier pockets
# ------------------------------------------------------------------------------
# The drain stripes carry via1 over the upper half onto a drain plate, the
# source and dummy stripes over the lower half onto a source plate, which
# runs down over the pocket's p-tap and out of the ring.
set y_det 0.0
set det_nf [expr {[llength $det_roles] - 1}]
set pocket_pitch [expr {2 * $pocket_hx + $bar_w}]
set n_pockets [llength $pockets]
set det_ylo [expr {$y_det - $det_w / 2.0}]
set det_yhi [expr {$y_det + $det_w / 2.0}]
set hole_y1 [expr {$det_yhi + 0.75}]
set ptap_y1 [expr {$det_ylo - 0.9}]
set ptap_y0 [expr {$ptap_y1 - 0.6}]
set hole_y0 [expr {$ptap_y0 - 0.2}]
set det_x1 [expr {[stripe_x 0 $det_l $det_nf $det_nf] + 0.13}]

set pocket_x {}
for {set i 0} {$i < $n_pockets} {incr i} {
    lappend pocket_x [expr {($i - ($n_pockets - 1) / 2.0) * $pocket_pitch}]
}

foreach side $pockets xk $pocket_x {
    place $top ${top}_det[string tolower $side] sky130_fd_pr__nfet_01v8 \
        [list w $det_w l $det_l nf $det_nf guard 0] $xk $y_det

    # stripes onto the plates
    for {set k 0} {$k <= $det_nf} {incr k} {
        if {[lindex $det_roles $k] eq "D"} {
            stripe_via $xk $det_l $det_nf $k [expr {$y_det + 0.2}] [expr {$det_yhi - 0.06}]
        } else {
            stripe_via $xk $det_l $det_nf $k [expr {$det_ylo + 0.06}] [expr {$y_det - 0.2}]
        }
    }
    set xa [expr {$xk - $det_x1}]
    set xb [expr {$xk + $det_x1}]
    rect m2 $xa [expr {$y_det + 0.15}] $xb $det_yhi
    via2 [expr {$xa + 0.1}] [expr {$y_det + 0.35}] [expr {$xb - 0.1}] [expr {$det_yhi - 0.1}]

    # dummies and gate strap
    dummy_tie $xk $y_det $det_w $det_l $det_nf 0 0.16
    dummy_tie $xk $y_det $det_w $det_l $det_nf [expr {$det_nf - 1}] 0.16
    set g0 [expr {[gate_x $xk $det_l $det_nf 1] - 0.23}]
    set g1 [expr {[gate_x $xk $det_l $det_nf [expr {$det_nf - 2}]] + 0.23}]
    rect m1 $g0 [expr {$det_yhi + 0.16}] $g1 [expr {$det_yhi + 0.95}]
    via1 [expr {$xk - 0.13}] [expr {$det_yhi + 0.6}] [expr {$xk + 0.13}] [expr {$det_yhi + 0.86}]

    # p-well tie on HOLD
    ptap [expr {$xa + 0.1}] $ptap_y0 [expr {$xb - 0.1}] $ptap_y1
    via1 [expr {$xa + 0.3}] [expr {$ptap_y0 + 0.15}] [expr {$xb - 0.3}] [expr {$ptap_y1 - 0.15}]
}

# ------------------------------------------------------------------------------
# Isolated p-wells
# ------------------------------------------------------------------------------
# One deep n-well under both pockets, with an n-well ring and a bar of n-well
# between them, so that HOLD_A and HOLD_B are separate p-wells.
set hole_x0 [expr {[lindex $pocket_x 0] - $pocket_hx}]
set hole_x1 [expr {[lindex $pocket_x end] + $pocket_hx}]
set dn_x0 [expr {$hole_x0 - $ring_in}]
set dn_x1 [expr {$hole_x1 + $ring_in}]
set dn_y0 [expr {$hole_y0 - $ring_in}]
set dn_y1 [expr {$hole_y1 + $ring_in}]
set nw_x0 [expr {$dn_x0 - $ring_out}]
set nw_x1 [expr {$dn_x1 + $ring_out}]
set nw_y0 [expr {$dn_y0 - $ring_out}]
set nw_y1 [expr {$dn_y1 + $ring_out}]

rect dnwell $dn_x0 $dn_y0 $dn_x1 $dn_y1
rect nwell $nw_x0 $nw_y0 $nw_x1 $hole_y0
rect nwell $nw_x0 $hole_y1 $nw_x1 $nw_y1
rect nwell $nw_x0 $hole_y0 $hole_x0 $hole_y1
rect nwell $hole_x1 $hole_y0 $nw_x1 $hole_y1
for {set i 1} {$i < $n_pockets} {incr i} {
    set xm [expr {([lindex $pocket_x $i] + [lindex $pocket_x [expr {$i - 1}]]) / 2.0}]
    rect nwell [expr {$xm - $bar_w / 2.0}] $hole_y0 [expr {$xm + $bar_w / 2.0}] $hole_y1
}

# n-tap ring on VDD
set rt0 [expr {$dn_x0 - 0.1}]
set rt1 [expr {$hole_x0 - 0.5}]
set rb0 [expr {$dn_y0 - 0.1}]
set rb1 [expr {$hole_y0 - 0.5}]
set rc0 [expr {$hole_y1 + 0.5}]
set rc1 [expr {$dn_y1 + 0.1}]
ntap $rt0 $rb0 [expr {$dn_x1 + 0.1}] $rb1
ntap $rt0 $rc0 [expr {$dn_x1 + 0.1}] $rc1
ntap $rt0 $rb0 $rt1 $rc1
ntap [expr {$hole_x1 + 0.5}] $rb0 [expr {$dn_x1 + 0.1}] $rc1

# VDD band over the drain plates, onto the ring at both sides
set vdd_y0 [expr {$y_det + 0.35}]
set vdd_y1 [expr {$det_yhi - 0.1}]
rect m3 [expr {$rt0 + 0.1}] [expr {$vdd_y0 - 0.05}] [expr {$dn_x1 - 0.1}] [expr {$vdd_y1 + 0.05}]
foreach {x0 x1} [list [expr {$rt0 + 0.16}] [expr {$rt1 - 0.16}] \
                      [expr {$hole_x1 + 0.66}] [expr {$dn_x1 - 0.06}]] {
    via1 $x0 $vdd_y0 $x1 $vdd_y1
    via2 $x0 $vdd_y0 $x1 $vdd_y1
}

# ------------------------------------------------------------------------------
# Gate stubs and HOLD tracks
# ------------------------------------------------------------------------------
# Each fF on a gate takes about 0.75% of its tone, so each gate leaves on one
# short metal2 stub over the ring, where its port is. The HOLD tracks run
# under the ring, A nearest.
set holda_y1 [expr {$nw_y0 - 0.6}]
set holda_y0 [expr {$holda_y1 - $track_w}]
set holdb_y1 [expr {$holda_y0 - $track_gap}]
set holdb_y0 [expr {$holdb_y1 - $track_w}]
set tracks [dict create A [list $holda_y0 $holda_y1] B [list $holdb_y0 $holdb_y1]]

set in_y1 [expr {$nw_y1 + 0.6}]
foreach side $pockets xk $pocket_x {
    lassign [dict get $tracks $side] hd0 hd1
    rect m2 [expr {$xk - 0.14}] [expr {$det_yhi + 0.57}] [expr {$xk + 0.14}] $in_y1
    label_on IN$side m2 [expr {$xk - 0.14}] [expr {$in_y1 - 0.5}] [expr {$xk + 0.14}] $in_y1

    # source plate down to the side's HOLD track
    set xa [expr {$xk - $det_x1}]
    set xb [expr {$xk + $det_x1}]
    rect m2 $xa $hd0 $xb [expr {$y_det - 0.15}]
    via2 [expr {$xa + 0.1}] [expr {$hd0 + 0.1}] [expr {$xb - 0.1}] [expr {$hd1 - 0.1}]
}

# ------------------------------------------------------------------------------
# Bleed row
# ------------------------------------------------------------------------------
# Drain stripes rise to their HOLD track, and the sources fall on wide
# metal2 to the p-tap strap under the row. The gates are strapped at the
# bottom onto the IBLEED track, which keeps it away from both HOLD tracks.
set bleed_nf [expr {[llength $bleed_roles] - 1}]
set y_bleed [expr {$holdb_y0 - 2.0 - $bleed_w / 2.0}]
set bl_ylo [expr {$y_bleed - $bleed_w / 2.0}]
set bl_yhi [expr {$y_bleed + $bleed_w / 2.0}]
place $top ${top}_bleed sky130_fd_pr__nfet_01v8 \
    [list w $bleed_w l $bleed_l nf $bleed_nf guard 0] 0 $y_bleed

set ibl_y1 [expr {$bl_ylo - 0.4}]
set ibl_y0 [expr {$ibl_y1 - $ibleed_w}]
set vt1 [expr {$ibl_y0 - 0.7}]
set vt0 [expr {$vt1 - 0.6}]
set vss_y1 [expr {$vt1 + 0.1}]
set vss_y0 [expr {$vt0 - 1.2}]
for {set k 0} {$k <= $bleed_nf} {incr k} {
    set sx [stripe_x 0 $bleed_l $bleed_nf $k]
    switch [lindex $bleed_roles $k] {
        S - XS {
            stripe_via 0 $bleed_l $bleed_nf $k [expr {$bl_ylo + 0.06}] [expr {$y_bleed - 0.2}]
            rect m2 [expr {$sx - 1.0}] $vt0 [expr {$sx + 1.0}] [expr {$y_bleed - 0.2}]
        }
        DA - DB {
            set side [string index [lindex $bleed_roles $k] 1]
            lassign [dict get $tracks $side] hd0 hd1
            stripe_via 0 $bleed_l $bleed_nf $k [expr {$y_bleed + 0.2}] [expr {$bl_yhi - 0.06}]
            rect m2 [expr {$sx - 0.14}] [expr {$y_bleed + 0.2}] [expr {$sx + 0.14}] $hd1
            via2 [expr {$sx - 0.14}] [expr {$hd0 + 0.1}] [expr {$sx + 0.14}] [expr {$hd1 - 0.1}]
        }
    }
}
dummy_tie 0 $y_bleed $bleed_w $bleed_l $bleed_nf 0 0.16
dummy_tie 0 $y_bleed $bleed_w $bleed_l $bleed_nf [expr {$bleed_nf - 1}] 0.16

# gate strap over the bottom contacts of the live fingers
set g0 [expr {[gate_x 0 $bleed_l $bleed_nf 1] - $bleed_l / 2.0 + 0.02}]
set g1 [expr {[gate_x 0 $bleed_l $bleed_nf [expr {$bleed_nf - 2}]] + $bleed_l / 2.0 - 0.02}]
rect m1 $g0 [expr {$bl_ylo - 0.87}] $g1 [expr {$bl_ylo - 0.16}]
set ibl_x 0
for {set i 2} {$i < $bleed_nf - 2} {incr i} {
    set gx [gate_x 0 $bleed_l $bleed_nf $i]
    via1 [expr {$gx - 0.5}] [expr {$bl_ylo - 0.81}] [expr {$gx + 0.5}] [expr {$bl_ylo - 0.55}]
    rect m2 [expr {$gx - 0.5}] $ibl_y0 [expr {$gx + 0.5}] [expr {$bl_ylo - 0.52}]
    via2 [expr {$gx - 0.5}] [expr {$ibl_y0 + 0.05}] [expr {$gx + 0.5}] [expr {$ibl_y1 - 0.05}]
    set ibl_x [expr {max($ibl_x, abs($gx) + 0.8)}]
}

# p-tap under the row, strapped on metal2 along its length to the VSS rail
set bl_x1 [expr {[stripe_x 0 $bleed_l $bleed_nf $bleed_nf] + 0.3}]
ptap [expr {-$bl_x1}] $vt0 $bl_x1 $vt1
rect m2 [expr {-$bl_x1 + 0.3}] $vt0 [expr {$bl_x1 - 0.3}] $vt1
via1 [expr {-$bl_x1 + 0.3}] [expr {$vt0 + 0.15}] [expr {$bl_x1 - 0.3}] [expr {$vt1 - 0.15}]
via2 [expr {-$bl_x1 + 0.3}] [expr {$vt0 + 0.1}] [expr {$bl_x1 - 0.3}] [expr {$vt1 - 0.1}]

# ------------------------------------------------------------------------------
# Hold capacitors and low-pass resistors
# ------------------------------------------------------------------------------
# A left, B right as its mirror image. The MIM keeps its capacitor left of
# centre with the bottom plate strap on the right, so B is flipped.
proc mim_half_w {side} {return [expr {$side / 2.0 + 0.93}]}
proc mim_half_h {side} {return [expr {$side / 2.0 + 0.2}]}

set rlp_in  [expr {$rlp_l / 2.0 - 0.055}]
set rlp_out [expr {$rlp_l / 2.0 + 2.05}]
set hold_x  [expr {$rlp_x + 1.5 + [mim_half_w $hold_side]}]
set hold_y  [expr {$holda_y1 + $hold_gap + [mim_half_h $hold_side]}]
set rlp_y   [expr {$holda_y1 + 0.6 + $rlp_out}]
set out_x   [expr {0.6 + [mim_half_w $out_side]}]
set out_y   [expr {$vt0 - 0.2 - [mim_half_h $out_side]}]
set x_edge  [expr {max($hold_x + [mim_half_w $hold_side], $bl_x1 + 0.3) + 1.5}]

foreach side {A B} sign {-1 1} {
    lassign [dict get $tracks $side] hd0 hd1
    set s [string tolower $side]

    # hold capacitor, top plate down to the side's HOLD track on metal4
    set cx [expr {$sign * $hold_x}]
    place $top ${top}_hold$s sky130_fd_pr__cap_mim_m3_1 [list w $hold_side l $hold_side] $cx $hold_y
    if {$sign > 0} {sideways}
    set sx [expr {$cx - $sign * 6.0}]
    set top_y0 [expr {$hold_y - $hold_side / 2.0 + 0.195}]
    rect m4 [expr {$sx - 1.5}] $hd0 [expr {$sx + 1.5}] [expr {$top_y0 + 1.0}]
    via3 [expr {$sx - 1.4}] [expr {$hd0 + 0.1}] [expr {$sx + 1.4}] [expr {$hd1 - 0.1}]

    # bottom plate out to the cell edge and down to the VSS rail
    set ex [expr {$sign * $x_edge}]
    set bx [expr {$sign * ($hold_x + [mim_half_w $hold_side] - 0.5)}]
    set cy0 [expr {$hold_y - [mim_half_h $hold_side]}]
    set cy1 [expr {$hold_y + [mim_half_h $hold_side]}]
    rect m3 [expr {min($ex, $bx)}] $cy0 [expr {max($ex, $bx)}] $cy1
    set ix [expr {$sign * ($x_edge - 1.5)}]
    rect m3 [expr {min($ex, $ix)}] $vss_y0 [expr {max($ex, $ix)}] $cy1

    # resistor, HOLD head down, OUT head up and over on metal4
    set rx [expr {$sign * $rlp_x}]
    place $top ${top}_rlp$s sky130_fd_pr__res_high_po_0p35 [list w $rlp_w l $rlp_l guard 0] $rx $rlp_y
    set h0 [expr {$rlp_y - $rlp_out + 0.1}]
    set h1 [expr {$rlp_y - $rlp_in - 0.1}]
    via1 [expr {$rx - 0.13}] $h0 [expr {$rx + 0.13}] $h1
    rect m2 [expr {$rx - 0.14}] $hd0 [expr {$rx + 0.14}] $h1
    via2 [expr {$rx - 0.14}] [expr {$hd0 + 0.1}] [expr {$rx + 0.14}] [expr {$hd1 - 0.1}]
    set h0 [expr {$rlp_y + $rlp_in + 0.1}]
    set h1 [expr {$rlp_y + $rlp_out - 0.1}]
    via1 [expr {$rx - 0.13}] $h0 [expr {$rx + 0.13}] $h1
    via2 [expr {$rx - 0.14}] $h0 [expr {$rx + 0.14}] $h1
    via3 [expr {$rx - 0.2}] $h0 [expr {$rx + 0.2}] $h1

    # output capacitor under the VSS rail, top plate up to the resistor
    set ox [expr {$sign * $out_x}]
    place $top ${top}_out$s sky130_fd_pr__cap_mim_m3_1 [list w $out_side l $out_side] $ox $out_y
    if {$sign > 0} {sideways}
    set top_y1 [expr {$out_y + $out_side / 2.0 - 0.195}]
    rect m4 [expr {$rx - 0.4}] [expr {$top_y1 - 1.0}] [expr {$rx + 0.4}] $h1
    label_on OUT$side m4 [expr {$rx - 0.4}] [expr {$top_y1 - 0.9}] [expr {$rx + 0.4}] [expr {$top_y1 - 0.1}]
}

# ------------------------------------------------------------------------------
# Track and rail spans
# ------------------------------------------------------------------------------
set tr_x [expr {[stripe_x 0 $bleed_l $bleed_nf [lsearch $bleed_roles DA]] - 0.8}]
rect m3 $tr_x $holda_y0 [expr {-$tr_x}] $holda_y1
rect m3 $tr_x $holdb_y0 [expr {-$tr_x}] $holdb_y1
rect m3 [expr {-$ibl_x}] $ibl_y0 $ibl_x $ibl_y1
rect m3 [expr {-$x_edge}] $vss_y0 $x_edge $vss_y1

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_on VDD m3 -1.0 $vdd_y0 1.0 $vdd_y1
label_on IBLEED m3 -1.0 $ibl_y0 1.0 $ibl_y1
label_on VSS m3 -1.0 $vss_y0 1.0 [expr {$vss_y0 + 1.0}]
net_label HOLD_A m3 $tr_x $holda_y0 [expr {$tr_x + 1.0}] $holda_y1
net_label HOLD_B m3 [expr {-$tr_x - 1.0}] $holdb_y0 [expr {-$tr_x}] $holdb_y1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
write_layout $top [info script]
