# ==============================================================================
# sa_comp.tcl  layout of the StrongARM comparator
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes (equal to spice/sa_comp.spice)
# ------------------------------------------------------------------------------
# The input pair is four rows of 30 two-finger units of 5 um, each unit a drain
# stripe between two source stripes, with one dummy finger at each row end.
# Rows 0 and 1 take the pattern below and rows 2 and 3 its reverse, so that
# both devices share one centroid in x and y. A is INP (drain XP), B is INN.
set pair_w     5
set pair_l     0.5
set pair_units [concat [lrepeat 7 A B B A] A B]
set tail_w     4
set tail_l     0.15
set tail_nf    16

# Lower comb rows, listed from the centre line outwards. Each latch pfet is
# split in two halves of four fingers, placed A B | B A about the centre
# line, and the two latch nfets stand A | B. Every end dummy has its gate
# and outer stripe on the supply: a dummy whose source and drain are one
# signal node gets that node's whole junction area in Magic's extraction.
# A latch half takes its X node from the pair bands above, not from a
# track. The set side of the set-reset latch stands left of the latch and
# the reset side right of it, mirrored, with the clock inverter and the
# output inverter beyond them. A pair is two one-finger
# devices in one generated row of two, its gates listed from the left:
# the series pfets of each side (Msp1 and Msp2, Mrp1 and Mrp2) and the
# parallel nfets (Msn1 and Msn2, Mrn1 and Mrn2). Both output gates of each
# pair are contacted below. The X node resets stand at the row ends, under
# the X spines, at the same distance from the centre line.
# name  generator  finger width  length  stripes  gate
set pfets_right {
    LpB2  latch          9    0.5   {XR VXN OUTP VXN OUTP VXN XR}        OUTN
    LpA2  latch          9    0.5   {XR VXP OUTN VXP OUTN VXP XR}        OUTP
    Mrp   pfet_pair      4    0.15  {R SB QB}                            {OUTP Q}
    Mop   pfet_01v8      4    0.15  {OUT R}                              QB
}
set pfets_left {
    LpB1  latch          9    0.5   {XR VXN OUTP VXN OUTP VXN XR}        OUTN
    LpA1  latch          9    0.5   {XR VXP OUTN VXP OUTN VXP XR}        OUTP
    Msp   pfet_pair      4    0.15  {R SA Q}                             {OUTN QB}
    Mckp  pfet_01v8      8    0.15  {R CLKB}                             CLK
}
set nfets_right {
    LnB   nfet_01v8      9    0.5   {XR R OUTP R XR}                     OUTN
    Mron  nfet_01v8      2    0.15  {OUTN R}                             CLKB
    Mrn   nfet_pair      1    0.15  {R QB R}                             {OUTP Q}
    Mon   nfet_01v8      2    0.15  {OUT R}                              QB
    Mrxn  nfet_01v8      2    0.15  {R VXN}                              CLKB
}
set nfets_left {
    LnA   nfet_01v8      9    0.5   {XR R OUTN R XR}                     OUTP
    Mrop  nfet_01v8      2    0.15  {R OUTP}                             CLKB
    Msn   nfet_pair      1    0.15  {R Q R}                              {OUTN QB}
    Mckn  nfet_01v8      4    0.15  {R CLKB}                             CLK
    Mrxp  nfet_01v8      2    0.15  {VXP R}                              CLKB
}

# Channel tracks from the top. VXP and VXN are the schematic's XP and XN,
# because the stripe lists keep names that begin with X for dummies. They
# share the lowest track, XP left and XN right, where only the resets'
# stubs reach them. OUTP and OUTN lie between Q and QB with an empty track
# between them, and CLKB is kept two tracks away, so that both outputs see
# the same neighbours and little of each other.
# Each track spans only its stubs; OUTP and OUTN share one span, as do Q
# and QB.
set nets {Q OUTP GAP OUTN QB OUT CLKB CLK VX}

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------
set top        sa_comp
set pair_nf    [expr {2 * [llength $pair_units] + 2}]
set ch_drain   2.2
set ch_tail    3.0
set track_w    0.6
set track_step 1.0
set gap        1.2
set centre_gap 2.0
set x_reset    22.36

load $top

# Pair columns and spines, from the centre outwards
set pair_x1   [expr {[stripe_x 0 $pair_l $pair_nf $pair_nf] + 0.13}]
set gcol_x0   [expr {$pair_x1 + 0.4}]
set gcol_x1   [expr {$pair_x1 + 1.0}]
set tspine_x0 [expr {$gcol_x1 + 0.6}]
set tspine_x1 [expr {$tspine_x0 + 1.2}]
set xspine_x0 [expr {$tspine_x1 + 0.4}]
set xspine_x1 [expr {$xspine_x0 + 1.2}]
set vdd_x0    [expr {$xspine_x1 + 0.5}]
set vdd_x1    [expr {$vdd_x0 + 1.0}]
set edge      [expr {$vdd_x1 + 0.5}]

# ------------------------------------------------------------------------------
# Pair rows
# ------------------------------------------------------------------------------
# Rows from the top. The drain channels lie between rows 0 and 1 and
# between rows 2 and 3, the tail channels above row 0, between rows 1 and 2
# and below row 3.
set y_row0 0.0
set y_row1 [expr {$y_row0 - $pair_w - $ch_drain}]
set y_row2 [expr {$y_row1 - $pair_w - $ch_tail}]
set y_row3 [expr {$y_row2 - $pair_w - $ch_drain}]
set rows [list \
    [list $y_row0 $pair_units] \
    [list $y_row1 $pair_units] \
    [list $y_row2 [lreverse $pair_units]] \
    [list $y_row3 [lreverse $pair_units]]]
set half_w [expr {$pair_w / 2.0}]
set pad    0.205

# Net of stripe k of a row. The outer stripes of the end dummies are VDD.
proc pair_stripe {units k} {
    set nf [expr {2 * [llength $units] + 2}]
    if {$k == 0 || $k == $nf} {return VDD}
    if {$k % 2} {return TAIL}
    return [lindex $units [expr {($k - 2) / 2}]]
}

# Gates of one device joined on one side: a metal1 drop from each of its pads
# to a strap that runs to x_end
proc split_strap {x y w l nf gates s x_end} {
    global pad
    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    lassign [strap_span $s $ylo $yhi $pad] p0 b0 b1
    set xs {}
    foreach i $gates {
        set gx [gate_x $x $l $nf $i]
        lappend xs $gx
        rect m1 [expr {$gx - 0.145}] [expr {min($p0, $b0)}] [expr {$gx + 0.145}] [expr {max($p0 + 0.23, $b1)}]
    }
    set xa [expr {min([lindex $xs 0] - 0.145, $x_end)}]
    set xb [expr {max([lindex $xs end] + 0.145, $x_end)}]
    rect m1 $xa $b0 $xb $b1
    return [list $b0 $b1]
}

set gate_straps_y {}
set r 0
foreach row $rows {
    lassign $row y units
    set ylo [expr {$y - $half_w}]
    set yhi [expr {$y + $half_w}]

    # Each stripe carries metal1 and metal2 over the half of the row on its
    # own channel's side only, so that no source and drain run side by side
    # on metal. The generator's odd stripes are sources (TAIL), its even
    # ones drains, and a sign anchors their contacts at the top (-) or the
    # bottom (+). The VDD stripes of the dummies follow the drains and reach
    # their taps on metal2.
    set tail_up [expr {$r == 0 || $r == 2}]
    lassign [expr {$tail_up ? {-50 +50} : {+50 -50}}] to_tail to_drain
    place $top ${top}_pair$r sky130_fd_pr__pfet_01v8 \
        [list w $pair_w l $pair_l nf $pair_nf guard 0 viasrc $to_tail viadrn $to_drain] 0 $y
    for {set k 0} {$k <= $pair_nf} {incr k} {
        set up [expr {$k % 2 ? $tail_up : !$tail_up}]
        if {$up} {
            stripe_via 0 $pair_l $pair_nf $k [expr {$y + 0.1}] [expr {$yhi - 0.06}]
        } else {
            stripe_via 0 $pair_l $pair_nf $k [expr {$ylo + 0.06}] [expr {$y - 0.1}]
        }
        if {[pair_stripe $units $k] eq "VDD"} {
            set sx [stripe_x 0 $pair_l $pair_nf $k]
            rect m2 [expr {$sx - 0.14}] [expr {$ylo + 0.03}] [expr {$sx + 0.14}] [expr {$yhi - 0.03}]
            stripe_via 0 $pair_l $pair_nf $k [expr {$yhi - 0.6}] [expr {$yhi - 0.06}]
        }
    }

    # end dummies tied to the VDD stripes outside them
    dummy_tie 0 $y $pair_w $pair_l $pair_nf 0 $pad
    dummy_tie 0 $y $pair_w $pair_l $pair_nf [expr {$pair_nf - 1}] $pad

    # A gates to the INP column on top, B gates to the INN column below
    set gates_a {}
    set gates_b {}
    for {set i 1} {$i < $pair_nf - 1} {incr i} {
        if {[lindex $units [expr {($i - 1) / 2}]] eq "A"} {lappend gates_a $i} else {lappend gates_b $i}
    }
    set sa [split_strap 0 $y $pair_w $pair_l $pair_nf $gates_a top [expr {-$gcol_x1}]]
    set sb [split_strap 0 $y $pair_w $pair_l $pair_nf $gates_b bottom $gcol_x1]
    via1 [expr {-$gcol_x1 + 0.03}] [expr {[lindex $sa 0] + 0.03}] [expr {-$gcol_x0 - 0.03}] [expr {[lindex $sa 1] - 0.03}]
    via1 [expr {$gcol_x0 + 0.03}] [expr {[lindex $sb 0] + 0.03}] [expr {$gcol_x1 - 0.03}] [expr {[lindex $sb 1] - 0.03}]
    lappend gate_straps_y $sa $sb
    incr r
}

# Stripes that meet across a channel carry the same net, so their metal2
# runs through: drains across the drain channels, tail stripes across the
# middle tail channel
for {set k 0} {$k <= $pair_nf} {incr k} {
    set sx [stripe_x 0 $pair_l $pair_nf $k]
    set net [pair_stripe $pair_units $k]
    if {$net eq "VDD"} continue
    if {$net eq "TAIL"} {
        rect m2 [expr {$sx - 0.14}] [expr {$y_row2 + $half_w - 0.1}] [expr {$sx + 0.14}] [expr {$y_row1 - $half_w + 0.1}]
    } else {
        rect m2 [expr {$sx - 0.14}] [expr {$y_row1 + $half_w - 0.1}] [expr {$sx + 0.14}] [expr {$y_row0 - $half_w + 0.1}]
        rect m2 [expr {$sx - 0.14}] [expr {$y_row3 + $half_w - 0.1}] [expr {$sx + 0.14}] [expr {$y_row2 - $half_w + 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Pair bands
# ------------------------------------------------------------------------------
# Metal3 bands over the rows and channels: the tail band over the outer half
# of each row beside a tail channel, XP and XN over the halves beside a
# drain channel, XP nearer rows 0 and 2. Every drain stripe runs under both
# X bands of its channel and drops into its own through a via2 field.
set y_mid0 [expr {($y_row0 + $y_row1) / 2.0}]
set y_mid1 [expr {($y_row2 + $y_row3) / 2.0}]
set bands [dict create \
    XP0 [list [expr {$y_mid0 + 0.2}] [expr {$y_row0 - 0.2}]] \
    XN0 [list [expr {$y_row1 + 0.2}] [expr {$y_mid0 - 0.2}]] \
    T1  [list [expr {$y_row2 + 0.2}] [expr {$y_row1 - 0.2}]] \
    XP1 [list [expr {$y_mid1 + 0.2}] [expr {$y_row2 - 0.2}]] \
    XN1 [list [expr {$y_row3 + 0.2}] [expr {$y_mid1 - 0.2}]]]

proc band_via {x1 x2 band} {
    lassign [dict get $::bands $band] b0 b1
    via2 $x1 [expr {$b0 + 0.15}] $x2 [expr {$b1 - 0.15}]
}
for {set k 0} {$k <= $pair_nf} {incr k} {
    set sx [stripe_x 0 $pair_l $pair_nf $k]
    set x1 [expr {$sx - 0.14}]
    set x2 [expr {$sx + 0.14}]
    set upper [pair_stripe $pair_units $k]
    if {$upper eq "VDD"} continue
    if {$upper eq "TAIL"} {
        via2 $x1 [expr {$y_row0 + 0.35}] $x2 [expr {$y_row0 + $half_w - 0.1}]
        band_via $x1 $x2 T1
        via2 $x1 [expr {$y_row3 - $half_w + 0.1}] $x2 [expr {$y_row3 - 0.35}]
        continue
    }
    band_via $x1 $x2 [expr {$upper eq "A" ? "XP0" : "XN0"}]
    band_via $x1 $x2 [expr {[pair_stripe [lreverse $pair_units] $k] eq "A" ? "XP1" : "XN1"}]
}

set arr_x1 [expr {$pair_x1 + 0.2}]
lassign [dict get $bands T1] b0 b1
rect m3 [expr {-$tspine_x1}] $b0 $tspine_x1 $b1
foreach band {XP0 XP1} {
    lassign [dict get $bands $band] b0 b1
    rect m3 [expr {-$xspine_x1}] $b0 $arr_x1 $b1
    via3 [expr {-$xspine_x1 + 0.1}] [expr {$b0 + 0.1}] [expr {-$xspine_x0 - 0.1}] [expr {$b1 - 0.1}]
}
foreach band {XN0 XN1} {
    lassign [dict get $bands $band] b0 b1
    rect m3 [expr {-$arr_x1}] $b0 $xspine_x1 $b1
    via3 [expr {$xspine_x0 + 0.1}] [expr {$b0 + 0.1}] [expr {$xspine_x1 - 0.1}] [expr {$b1 - 0.1}]
}

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
# The tail row sits over row 0, its drains into the top tail band and its
# sources into the VDD rail, both through via2 fields over half a stripe.
set tail_half [expr {$tail_w / 2.0}]
set y_tail [expr {$y_row0 + $half_w + 3.1 + $tail_half}]
set tail_lo [expr {$y_tail - $tail_half}]
set tail_hi [expr {$y_tail + $tail_half}]
place $top ${top}_tail sky130_fd_pr__pfet_01v8 [list w $tail_w l $tail_l nf $tail_nf guard 0] 0 $y_tail
set tail_xa [expr {[stripe_x 0 $tail_l $tail_nf 0] - 0.13}]
set tail_xb [expr {[stripe_x 0 $tail_l $tail_nf $tail_nf] + 0.13}]
for {set k 0} {$k <= $tail_nf} {incr k} {
    set sx [stripe_x 0 $tail_l $tail_nf $k]
    stripe_via 0 $tail_l $tail_nf $k [expr {$tail_lo + 0.06}] [expr {$tail_hi - 0.06}]
    if {$k % 2} {
        via2 [expr {$sx - 0.14}] [expr {$tail_lo + 0.1}] [expr {$sx + 0.14}] [expr {$y_tail - 0.35}]
    } else {
        via2 [expr {$sx - 0.14}] [expr {$y_tail + 0.35}] [expr {$sx + 0.14}] [expr {$tail_hi - 0.1}]
    }
}
lassign [gate_straps 0 $y_tail $tail_w $tail_l $tail_nf 0 [expr {$tail_nf - 1}] $pad \
    $tail_xa $tail_xb left] tcol_x0 tcol_x1 tcol_y0 tcol_y1

# CLKB arrives on metal4 along the centre line and drops onto the bottom
# gate strap between two drain stripes' via fields
lassign [strap_span bottom $tail_lo $tail_hi $pad] p0 sb0 sb1
set clkb_y0 [expr {$sb0 - 0.1}]
set clkb_y1 [expr {$sb1 + 0.1}]
via1 -0.13 [expr {$sb0 + 0.03}] 0.13 [expr {$sb1 - 0.03}]
rect m2 -0.2 $clkb_y0 0.2 $clkb_y1
via2 -0.14 [expr {$clkb_y0 + 0.05}] 0.14 [expr {$clkb_y1 - 0.05}]
rect m3 -0.3 [expr {$clkb_y0 - 0.05}] 0.3 [expr {$clkb_y1 + 0.05}]
via3 -0.16 [expr {$clkb_y0 + 0.05}] 0.16 [expr {$clkb_y1 - 0.05}]

# Top tail band, with a hole round the CLKB drop
set t0_lo [expr {$y_row0 + 0.2}]
set t0_hi [expr {$y_tail - 0.2}]
set hole_x 0.7
set hole_y0 [expr {$clkb_y0 - 0.45}]
set hole_y1 [expr {$clkb_y1 + 0.45}]
rect m3 [expr {-$tspine_x1}] $t0_lo $tspine_x1 $hole_y0
rect m3 [expr {-$tspine_x1}] $hole_y1 $tspine_x1 $t0_hi
rect m3 [expr {-$tspine_x1}] $hole_y0 [expr {-$hole_x}] $hole_y1
rect m3 $hole_x $hole_y0 $tspine_x1 $hole_y1

# ------------------------------------------------------------------------------
# Comb rows
# ------------------------------------------------------------------------------
set wp 9.0
set wn 9.0
set tap_lo3  [expr {$y_row3 - $half_w - 1.8}]
set y_vdd    [expr {$y_row3 - $half_w - 1.7}]
set y_p      [expr {$y_row3 - $half_w - 3.1 - $wp / 2.0}]
set y_ch1    [expr {$y_p - $wp / 2.0 - 0.92 - 1.5}]
set y_ch0    [expr {$y_ch1 - [llength $nets] * $track_step}]
set y_n      [expr {$y_ch0 - 1.9 - $wn / 2.0}]
set y_vss    [expr {$y_n - $wn / 2.0 - 1.3}]

set tracks [channel_tracks $nets $y_ch1 $track_step $track_w]
dict set tracks VXP [dict get $tracks VX]
dict set tracks VXN [dict get $tracks VX]

# Bottom tail band, over the lower half of row 3
rect m3 [expr {-$tspine_x1}] [expr {$y_vdd + 1.6}] $tspine_x1 [expr {$y_row3 - 0.2}]

proc body_half {l roles} {
    set nf [expr {[llength $roles] - 1}]
    return [expr {$nf * [mos_pitch $l $nf] / 2.0 + 0.14}]
}

# Two one-finger devices in one generated row of two. The kit contacts
# gate 0 below and gate 1 above, so each gate gets its own strap and
# column, gate 0 on the left and gate 1 on the right. A stripe whose net
# has no track (the inner node of a series pair) gets no stub.
proc device_pair {cell generator x y w roles gates rail_y} {
    global top tracks
    set l 0.15
    set pfet [string match *pfet* $generator]
    set pad [expr {$pfet ? 0.205 : 0.16}]
    place $top $cell $generator [list w $w l $l nf 2 guard 0] $x $y
    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    set xa  [expr {[stripe_x $x $l 2 0] - 0.14}]
    set xb  [expr {[stripe_x $x $l 2 2] + 0.14}]
    set yc0 [expr {$ylo - $pad - 0.71}]
    set yc1 [expr {$yhi + $pad + 0.71}]

    # a middle stripe with no track (SA, SB) joins only the series pair
    set stubs [lmap net $roles {expr {$net eq "R" || [dict exists $tracks $net] ? $net : "-"}}]
    comb_stubs $x $l 2 $stubs $pfet $ylo $yhi $rail_y $tracks

    foreach i {0 1} s {bottom top} side {left right} {
        set gx [gate_x $x $l 2 $i]
        lassign [strap_span $s $ylo $yhi $pad] p0 b0 b1
        lassign [gate_column_x $side $xa $xb] cx1 cx2
        rect m1 [expr {$gx - 0.145}] [expr {min($p0, $b0)}] [expr {$gx + 0.145}] [expr {max($p0 + 0.23, $b1)}]
        rect m1 [expr {min($gx - 0.145, $cx1)}] $b0 [expr {max($gx + 0.145, $cx2)}] $b1
        via1 [expr {$cx1 + 0.03}] [expr {$b0 + 0.03}] [expr {$cx2 - 0.03}] [expr {$b1 - 0.03}]
        if {$pfet} {
            rect m2 $cx1 $yc0 $cx2 [expr {max($b1, $yc0 + 0.45)}]
        } else {
            rect m2 $cx1 [expr {min($b0, $yc1 - 0.45)}] $cx2 $yc1
        }
        comb_gate_column $pfet [dict get $tracks [lindex $gates $i]] $cx1 $cx2 $yc0 $yc1
    }
}

# One half of a latch pfet: drains to their track from metal over the lower
# half of the row, sources through via2 fields onto a metal3 strap over the
# upper half, where the X
# node arrives on metal4 from the pair's lower X band. The drops start on
# either side of that band's split, so the XP and XN drops differ by the
# split alone.
proc latch_half {cell x y w roles gate side rail_y} {
    global top tracks pad bands track_x
    set l 0.5
    set nf [expr {[llength $roles] - 1}]
    place $top $cell sky130_fd_pr__pfet_01v8_lvt \
        [list w $w l $l nf $nf guard 0 viasrc -50 viadrn +50] $x $y
    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    set xa  [expr {[stripe_x $x $l $nf 0] - 0.14}]
    set xb  [expr {[stripe_x $x $l $nf $nf] + 0.14}]
    lassign [end_dummies $x $y $w $l $nf $roles $pad] first last
    set source [lindex $roles 1]

    set s0 [expr {$y + 0.4}]
    set s1 [expr {$yhi - 0.1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $roles $k]
        set sx [stripe_x $x $l $nf $k]
        if {$net eq $source} {
            via1 [expr {$sx - 0.13}] [expr {$y + 0.1}] [expr {$sx + 0.13}] [expr {$yhi - 0.06}]
        } else {
            via1 [expr {$sx - 0.13}] [expr {$ylo + 0.06}] [expr {$sx + 0.13}] [expr {$y - 0.1}]
        }
        if {$net eq $source} {
            via2 [expr {$sx - 0.14}] $s0 [expr {$sx + 0.14}] $s1
            continue
        }
        if {$net eq "XR"} {
            via1 [expr {$sx - 0.13}] [expr {$yhi - 0.6}] [expr {$sx + 0.13}] [expr {$yhi - 0.06}]
            rect m2 [expr {$sx - 0.14}] $ylo [expr {$sx + 0.14}] [expr {$rail_y + 0.4}]
            via2 [expr {$sx - 0.14}] [expr {$rail_y + 0.05}] [expr {$sx + 0.14}] [expr {$rail_y + 0.35}]
            continue
        }
        lassign [dict get $tracks $net] t0 t1
        set v0 [expr {$ylo + 0.06}]
        via2 [expr {$sx - 0.14}] $v0 [expr {$sx + 0.14}] [expr {$v0 + 0.3}]
        via3 [expr {$sx - 0.16}] $v0 [expr {$sx + 0.16}] [expr {$v0 + 0.32}]
        rect m3 [expr {$sx - 0.21}] [expr {$v0 - 0.05}] [expr {$sx + 0.21}] [expr {$v0 + 0.6}]
        rect m4 [expr {$sx - 0.21}] [expr {$t0 + 0.05}] [expr {$sx + 0.21}] [expr {$v0 + 0.37}]
        via3 [expr {$sx - 0.16}] [expr {$t0 + 0.1}] [expr {$sx + 0.16}] [expr {$t1 - 0.1}]
        dict lappend track_x $net $sx
    }
    lassign [gate_straps $x $y $w $l $nf $first $last $pad $xa $xb $side] cx1 cx2 yc0 yc1
    comb_gate_column 1 [dict get $tracks $gate] $cx1 $cx2 $yc0 $yc1
    dict lappend track_x $gate [expr {($cx1 + $cx2) / 2.0}]

    # source strap and the drop from the X band
    if {$source eq "VXP"} {
        set y_from [expr {[lindex [dict get $bands XP1] 0] + 1.1}]
    } else {
        set y_from [expr {[lindex [dict get $bands XN1] 1] - 0.1}]
    }
    rect m3 [expr {$xa - 0.03}] [expr {$s0 - 0.05}] [expr {$xb + 0.03}] [expr {$s1 + 0.05}]
    via3 [expr {$x - 0.6}] [expr {$s0 + 0.1}] [expr {$x + 0.6}] [expr {$s1 - 0.1}]
    rect m4 [expr {$x - 0.7}] $s0 [expr {$x + 0.7}] [expr {$y_from + 0.1}]
    via3 [expr {$x - 0.6}] [expr {$y_from - 1.0}] [expr {$x + 0.6}] $y_from
}

# Place one half of a comb row from the centre line outwards; sign is +1 for
# the right half, whose gate columns are on the right, and -1 for the left.
# The x of every stub that reaches a track is kept in track_x.
proc comb_half {devices sign y rail_y} {
    global top gap centre_gap tracks centres track_x
    set x $centre_gap
    set side [expr {$sign > 0 ? "right" : "left"}]
    foreach {name type fw l roles gate} $devices {
        set hb [body_half $l $roles]
        set cell ${top}_[string tolower $name]
        set nf [expr {[llength $roles] - 1}]
        if {[string match Mrx* $name]} {set x [expr {max($x, $::x_reset)}]}
        if {[string match *_pair $type]} {
            set x [expr {$x + 1.0}]
            set xc [expr {$sign * ($x + $hb)}]
            device_pair $cell sky130_fd_pr__[regsub _pair $type _01v8] $xc $y $fw $roles $gate $rail_y
            lassign [gate_column_x left [expr {$xc - $hb}] [expr {$xc + $hb}]] a b
            dict lappend track_x [lindex $gate 0] [expr {($a + $b) / 2.0}]
            lassign [gate_column_x right [expr {$xc - $hb}] [expr {$xc + $hb}]] a b
            dict lappend track_x [lindex $gate 1] [expr {($a + $b) / 2.0}]
        } elseif {$type eq "latch"} {
            set col_side $side
            if {[string match LpA* $name]} {
                set x [expr {$x + 1.0}]
                set col_side [expr {$sign > 0 ? "left" : "right"}]
            }
            set xc [expr {$sign * ($x + $hb)}]
            latch_half $cell $xc $y $fw $roles $gate $col_side $rail_y
            if {[string match LpA* $name]} {set x [expr {$x - 1.0}]}
        } else {
            set xc [expr {$sign * ($x + $hb)}]
            set g [comb_row $top $cell sky130_fd_pr__$type \
                $xc $y $fw $l $roles $gate $side $rail_y $tracks]
            set cx [expr {$sign > 0 ? [dict get $g x1] - 0.3 : [dict get $g x0] + 0.3}]
            dict lappend track_x $gate $cx
        }
        if {$type ne "latch"} {
            for {set k 0} {$k <= $nf} {incr k} {
                set net [regsub {^X:} [lindex $roles $k] ""]
                if {$net in {R XR SA SB}} continue
                dict lappend track_x $net [stripe_x $xc $l $nf $k]
            }
        }
        dict set centres $name $xc
        set x [expr {$x + 2 * $hb + 1.0 + $gap}]
    }
}
set centres {}
set track_x {}
comb_half $pfets_right 1 $y_p $y_vdd
comb_half $pfets_left -1 $y_p $y_vdd
comb_half $nfets_right 1 $y_n $y_vss
comb_half $nfets_left -1 $y_n $y_vss

# ------------------------------------------------------------------------------
# Spines, tracks and rails
# ------------------------------------------------------------------------------
# Tail spines join the three tail bands on both sides
foreach s {-1 1} {
    set a [expr {$s * $tspine_x0}]
    set b [expr {$s * $tspine_x1}]
    set x0 [expr {min($a, $b)}]
    set x1 [expr {max($a, $b)}]
    rect m4 $x0 [expr {$y_vdd + 1.6}] $x1 $t0_hi
    via3 [expr {$x0 + 0.1}] [expr {$t0_lo + 0.1}] [expr {$x1 - 0.1}] [expr {$y_row0 + $half_w}]
    lassign [dict get $bands T1] b0 b1
    via3 [expr {$x0 + 0.1}] [expr {$b0 + 0.1}] [expr {$x1 - 0.1}] [expr {$b1 - 0.1}]
    via3 [expr {$x0 + 0.1}] [expr {$y_vdd + 1.7}] [expr {$x1 - 0.1}] [expr {$y_row3 - 0.3}]
}

# X spines: XP on the left, XN on the right, from the upper band down to the
# top two tracks
lassign [dict get $bands XP0] a0 a1
foreach {net s} {VXP -1 VXN 1} {
    set a [expr {$s * $xspine_x0}]
    set b [expr {$s * $xspine_x1}]
    set x0 [expr {min($a, $b)}]
    set x1 [expr {max($a, $b)}]
    lassign [dict get $tracks $net] t0 t1
    rect m4 $x0 $t0 $x1 $a1
    via3 [expr {$x0 + 0.1}] [expr {$t0 + 0.1}] [expr {$x1 - 0.1}] [expr {$t1 - 0.1}]
}

# Tracks, each from its outermost stubs, the X track in two pieces from
# the spines to the X node resets
dict lappend track_x CLKB 0.0
dict lappend track_x VXP [expr {-($xspine_x0 + $xspine_x1) / 2.0}]
dict lappend track_x VXN [expr {($xspine_x0 + $xspine_x1) / 2.0}]
set spans {}
foreach group {{Q QB} {OUTP OUTN}} {
    set xs [lsort -real [concat {*}[lmap net $group {dict get $track_x $net}]]]
    foreach net $group {dict set spans $net $xs}
}
dict for {net xs} $track_x {
    if {$net eq "VX"} continue
    lassign [dict get $tracks $net] t0 t1
    if {[dict exists $spans $net]} {set xs [dict get $spans $net]}
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.45}] $t0 [expr {[lindex $xs end] + 0.45}] $t1
}

# CLKB along the centre line from its track to the tail
lassign [dict get $tracks CLKB] t0 t1
rect m4 -0.2 $t0 0.2 $clkb_y1
via3 -0.16 [expr {$t0 + 0.1}] 0.16 [expr {$t1 - 0.1}]

# VDD: top rail over the tail, the rail over the comb pfets, joined by
# metal1 and metal2 spines at both edges that also take the n-taps
set vdd_top0 [expr {$y_tail + 0.2}]
set vdd_top1 [expr {$tail_hi + 1.6}]
rect m3 [expr {-$vdd_x1}] $vdd_top0 $vdd_x1 $vdd_top1
rect m3 [expr {-$vdd_x1}] $y_vdd $vdd_x1 [expr {$y_vdd + 1.2}]
set taps [list \
    [expr {$y_row0 + $half_w + 1.2}] \
    [expr {$y_row1 - $half_w - 1.8}] \
    $tap_lo3]
foreach t $taps {
    ntap [expr {-$vdd_x1}] $t $vdd_x1 [expr {$t + 0.6}]
}

# Outer stripes of the pair's end dummies up or down to the nearest tap
foreach k [list 0 $pair_nf] {
    set sx [stripe_x 0 $pair_l $pair_nf $k]
    set x1 [expr {$sx - 0.14}]
    set x2 [expr {$sx + 0.14}]
    lassign $taps ta tb tc
    rect m2 $x1 [expr {$y_row0 + $half_w - 0.1}] $x2 [expr {$ta + 0.5}]
    via1 [expr {$sx - 0.13}] [expr {$ta + 0.12}] [expr {$sx + 0.13}] [expr {$ta + 0.48}]
    rect m2 $x1 [expr {$y_row2 + $half_w - 0.1}] $x2 [expr {$y_row1 - $half_w + 0.1}]
    via1 [expr {$sx - 0.13}] [expr {$tb + 0.12}] [expr {$sx + 0.13}] [expr {$tb + 0.48}]
    rect m2 $x1 [expr {$tc + 0.1}] $x2 [expr {$y_row3 - $half_w + 0.1}]
    via1 [expr {$sx - 0.13}] [expr {$tc + 0.12}] [expr {$sx + 0.13}] [expr {$tc + 0.48}]
}
foreach s {-1 1} {
    set a [expr {$s * $vdd_x0}]
    set b [expr {$s * $vdd_x1}]
    set x0 [expr {min($a, $b)}]
    set x1 [expr {max($a, $b)}]
    rect m1 $x0 $tap_lo3 $x1 $vdd_top1
    rect m2 $x0 $y_vdd $x1 $vdd_top1
    via1 [expr {$x0 + 0.1}] [expr {$y_vdd + 0.2}] [expr {$x1 - 0.1}] [expr {$vdd_top1 - 0.2}]
    via2 [expr {$x0 + 0.1}] [expr {$y_vdd + 0.1}] [expr {$x1 - 0.1}] [expr {$y_vdd + 1.1}]
    via2 [expr {$x0 + 0.1}] [expr {$vdd_top0 + 0.1}] [expr {$x1 - 0.1}] [expr {$vdd_top1 - 0.1}]
}
rect nwell [expr {-$edge}] [expr {$y_p - $wp / 2.0 - 1.0}] $edge [expr {$tail_hi + 1.2}]

# VSS rail under the nfets, p-tap under it strapped up on metal2
rect m3 [expr {-$vdd_x1}] [expr {$y_vss - 1.2}] $vdd_x1 $y_vss
set pt1 [expr {$y_vss - 1.5}]
set pt0 [expr {$pt1 - 0.5}]
ptap [expr {-$vdd_x1}] $pt0 $vdd_x1 $pt1
via1 [expr {-$vdd_x1 + 0.3}] [expr {$pt0 + 0.12}] [expr {$vdd_x1 - 0.3}] [expr {$pt1 - 0.12}]
rect m2 [expr {-$vdd_x1 + 0.3}] [expr {$pt0 + 0.09}] [expr {$vdd_x1 - 0.3}] [expr {$y_vss - 0.75}]
via2 [expr {-$vdd_x1 + 0.3}] [expr {$y_vss - 1.1}] [expr {$vdd_x1 - 0.3}] [expr {$y_vss - 0.8}]

# Gate columns of the pair, from the top strap of row 0 to below row 3
set col_y1 [lindex $gate_straps_y 0 1]
set col_y0 [expr {$y_row3 - $half_w - 1.0}]
rect m2 [expr {-$gcol_x1}] $col_y0 [expr {-$gcol_x0}] $col_y1
rect m2 $gcol_x0 $col_y0 $gcol_x1 $col_y1

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_on INP m2 [expr {-$gcol_x1}] [expr {$y_row3 - 1.0}] [expr {-$gcol_x0}] [expr {$y_row3 + 1.0}]
label_on INN m2 $gcol_x0 [expr {$y_row3 - 1.0}] $gcol_x1 [expr {$y_row3 + 1.0}]
label_on VDD m3 -1.5 $vdd_top0 1.5 $vdd_top1
label_on VSS m3 -1.5 [expr {$y_vss - 1.2}] 1.5 $y_vss
foreach net {CLK OUT} {
    lassign [dict get $tracks $net] t0 t1
    set x0 [lindex [lsort -real [dict get $track_x $net]] 0]
    label_on $net m3 [expr {$x0 - 0.4}] $t0 [expr {$x0 + 0.4}] $t1
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
write_layout $top [info script]
