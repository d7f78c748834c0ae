# ==============================================================================
# draw.tcl  painting and device helpers for the block scripts
# ==============================================================================
# Every coordinate is in um. Devices come from the kit's generators
# (sky130::*_draw with sky130::*_defaults), each in its own subcell whose
# origin is the device centre.

units internal
snap internal

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc q {v} {
    # 5 nm grid
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc label_on {text layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $text c $layer
    port make
}

# Via stacks: each cut area carries both metals, with the directional
# surround added along y
proc via1 {x1 y1 x2 y2} {
    rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect m2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}
proc via2 {x1 y1 x2 y2} {
    rect m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.03}] [expr {$y1 - 0.05}] [expr {$x2 + 0.03}] [expr {$y2 + 0.05}]
    rect via2 $x1 $y1 $x2 $y2
}
proc via3 {x1 y1 x2 y2} {
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via3 $x1 $y1 $x2 $y2
}
proc via4 {x1 y1 x2 y2} {
    rect m4 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect m5 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect via4 $x1 $y1 $x2 $y2
}

# Substrate and well taps, li and metal1 on top
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 [expr {$y1 + 0.04}] $x2 [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 [expr {$y1 + 0.04}] $x2 [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# n-tap over a VDD rail at y_vdd, strapped down onto the rail on metal2 from
# x = 0.3 to x_end - 0.8. Returns the tap's top edge.
proc rail_ntap {tap_x0 x_end y_vdd} {
    set nt0 [expr {$y_vdd + 1.5}]
    set nt1 [expr {$nt0 + 0.5}]
    ntap $tap_x0 $nt0 [expr {$x_end - 0.5}] $nt1
    via1 0.3 [expr {$nt0 + 0.12}] [expr {$x_end - 0.8}] [expr {$nt1 - 0.12}]
    rect m2 0.3 [expr {$y_vdd + 0.75}] [expr {$x_end - 0.8}] [expr {$nt1 - 0.09}]
    via2 0.3 [expr {$y_vdd + 0.8}] [expr {$x_end - 0.8}] [expr {$y_vdd + 1.1}]
    return $nt1
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# Metal3 tracks of a channel, one a net from the top at y_top, each width
# high and centred in its step. Returns a dict of net to its y span.
proc channel_tracks {nets y_top step width} {
    set tracks {}
    set i 0
    foreach net $nets {
        set t1 [expr {$y_top - $i * $step - ($step - $width) / 2.0}]
        dict set tracks $net [list [expr {$t1 - $width}] $t1]
        incr i
    }
    return $tracks
}

# ------------------------------------------------------------------------------
# Gate strap geometry
# ------------------------------------------------------------------------------
# x span of the metal2 gate column beside a row, on the given side
proc gate_column_x {side xa xb} {
    if {$side eq "left"} {
        return [list [expr {$xa - 1.0}] [expr {$xa - 0.4}]]
    }
    return [list [expr {$xb + 0.4}] [expr {$xb + 1.0}]]
}

# Poly pad edge p0 and metal1 strap span b0 b1 above (top) or below (bottom)
# a row of fingers from ylo to yhi
proc strap_span {s ylo yhi pad} {
    if {$s eq "top"} {
        set p0 [expr {$yhi + $pad}]
        return [list $p0 [expr {$p0 + 0.39}] [expr {$p0 + 0.71}]]
    }
    set p0 [expr {$ylo - $pad - 0.23}]
    return [list $p0 [expr {$p0 - 0.48}] [expr {$p0 - 0.16}]]
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------

# Draw one generator device into its own cell and place it centred at x y
proc place {top cell generator params x y} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $p
    load $top
    box values 0 0 0 0
    box position [q $x]um [q $y]um
    getcell $cell child 0 0
}

# Finger geometry of a generated MOS: stripe k sits at x + (k - nf/2) * pitch.
# Odd gate fingers of a short-channel device are contacted on top and even
# fingers at the bottom, because the kit interleaves the poly contacts.
proc mos_pitch {l nf} {
    if {$l < 0.26 && $nf > 1} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}
proc stripe_x {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * [mos_pitch $l $nf]}]
}
proc gate_x {x l nf i} {
    return [expr {$x + ($i + 0.5 - $nf / 2.0) * [mos_pitch $l $nf]}]
}
proc gate_side {l nf i} {
    if {$l < 0.26 && $nf > 1} {
        return [expr {$i % 2 ? "top" : "bottom"}]
    }
    return top
}

# Via1 along a stripe between y1 and y2, on metal1 widened for the cut
proc stripe_via {x l nf k y1 y2} {
    set sx [stripe_x $x $l $nf $k]
    via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
}

# End finger i of an nf-finger row shorted to the stripe outside it
proc dummy_tie {x y w l nf i pad} {
    set side [gate_side $l $nf $i]
    set gx [gate_x $x $l $nf $i]
    set k [expr {$i == 0 ? 0 : $nf}]
    set sx [stripe_x $x $l $nf $k]
    if {$side eq "top"} {
        set yp [expr {$y + $w / 2.0 + $pad}]
        set ya [expr {$y + $w / 2.0 - 0.1}]
        set yb [expr {$yp + 0.23}]
    } else {
        set yp [expr {$y - $w / 2.0 - $pad - 0.23}]
        set ya $yp
        set yb [expr {$y - $w / 2.0 + 0.1}]
    }
    rect m1 [expr {$sx - 0.115}] $ya [expr {$sx + 0.115}] $yb
    if {$k == 0} {
        rect m1 $sx $yp [expr {$gx + 0.145}] [expr {$yp + 0.23}]
    } else {
        rect m1 [expr {$gx - 0.145}] $yp $sx [expr {$yp + 0.23}]
    }
}

# Tie the outer gates of a row whose end stripes are marked X, and return the
# first and last gates that stay live.
proc end_dummies {x y w l nf roles pad} {
    set first 0
    set last [expr {$nf - 1}]
    if {[string match X* [lindex $roles 0]]} {
        dummy_tie $x $y $w $l $nf 0 $pad
        incr first
    }
    if {[string match X* [lindex $roles end]]} {
        dummy_tie $x $y $w $l $nf $last $pad
        incr last -1
    }
    return [list $first $last]
}

# Gate straps on the real fingers first..last, one per contacted side, joined
# by a metal2 column beside the row. Returns the column box.
proc gate_straps {x y w l nf first last pad xa xb side} {
    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    set sides [expr {$l < 0.26 && $nf > 1 ? {top bottom} : {top}}]
    lassign [gate_column_x $side $xa $xb] cx1 cx2
    foreach s $sides {
        set gx {}
        for {set i $first} {$i <= $last} {incr i} {
            if {[gate_side $l $nf $i] eq $s} {lappend gx [gate_x $x $l $nf $i]}
        }
        lassign [strap_span $s $ylo $yhi $pad] p0 b0 b1
        set ga [expr {[lindex $gx 0] - 0.145}]
        set gb [expr {[lindex $gx end] + 0.145}]
        rect m1 $ga [expr {min($p0, $b0)}] $gb [expr {max($p0 + 0.23, $b1)}]
        rect m1 [expr {min($ga, $cx1)}] $b0 [expr {max($gb, $cx2)}] $b1
        via1 [expr {$cx1 + 0.03}] [expr {$b0 + 0.03}] [expr {$cx2 - 0.03}] [expr {$b1 - 0.03}]
    }
    set yc0 [expr {$ylo - $pad - 0.71}]
    set yc1 [expr {$yhi + $pad + 0.71}]
    rect m2 $cx1 $yc0 $cx2 $yc1

    return [list $cx1 $cx2 $yc0 $yc1]
}

# ------------------------------------------------------------------------------
# Strapped MOS row
# ------------------------------------------------------------------------------
# Source and drain plates of a row
# ------------------------------------------------------------------------------
# A metal2 plate for the sources and one for the drains, split at y + split,
# each with a via2 field into its metal3 band. Returns xa xb ylo yhi ys.
proc row_plates {x y w l nf split} {
    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    set ys  [expr {$y + $split}]
    set xa  [expr {[stripe_x $x $l $nf 0] - 0.13}]
    set xb  [expr {[stripe_x $x $l $nf $nf] + 0.13}]
    rect m2 $xa $ylo $xb [expr {$ys - 0.15}]
    rect m2 $xa [expr {$ys + 0.15}] $xb $yhi
    via2 [expr {$xa + 0.1}] [expr {$ylo + 0.1}] [expr {$xb - 0.1}] [expr {$ys - 0.35}]
    via2 [expr {$xa + 0.1}] [expr {$ys + 0.35}] [expr {$xb - 0.1}] [expr {$yhi - 0.1}]
    return [list $xa $xb $ylo $yhi $ys]
}

# ------------------------------------------------------------------------------
# roles holds one entry per stripe: S or D (to the source or drain plate),
# G (drain tied to the gate strap, a diode), XS or XD (outer stripe of an end
# dummy, tied with the dummy gate to the S or D plate). Source and drain each
# get a metal2 plate split at y + split, with metal3 bands on top, and the
# gate straps meet a metal2 column on the given side. Returns the geometry.
proc mos_row {top cell generator x y w l roles side split} {
    set nf [expr {[llength $roles] - 1}]
    set pad [expr {[string match *pfet* $generator] ? 0.205 : 0.16}]
    place $top $cell $generator [list w $w l $l nf $nf guard 0] $x $y

    lassign [row_plates $x $y $w $l $nf $split] xa xb ylo yhi ys

    # stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set role [lindex $roles $k]
        switch $role {
            S - XS {stripe_via $x $l $nf $k [expr {$ylo + 0.06}] [expr {$ys - 0.2}]}
            D - XD {stripe_via $x $l $nf $k [expr {$ys + 0.2}] [expr {$yhi - 0.06}]}
            G {
                set sx [stripe_x $x $l $nf $k]
                rect m1 [expr {$sx - 0.115}] [expr {$yhi - 0.1}] [expr {$sx + 0.115}] [expr {$yhi + $pad + 0.23}]
            }
        }
    }

    # end dummies
    lassign [end_dummies $x $y $w $l $nf $roles $pad] first last

    lassign [gate_straps $x $y $w $l $nf $first $last $pad $xa $xb $side] cx1 cx2 yc0 yc1
    return [dict create xa $xa xb $xb ylo $ylo yhi $yhi ys $ys cx1 $cx1 cx2 $cx2 yc0 $yc0 yc1 $yc1]
}

# ------------------------------------------------------------------------------
# Strapped nfet row with gates contacted at both ends
# ------------------------------------------------------------------------------
# The generator interleaves the poly contacts below L = 0.26 um, so each finger
# is fed from one end. With min_allc at zero every finger gets a pad at both
# ends, and the pads, 0.15 um apart, are merged into continuous poly and local
# interconnect bars. The bars would take an end dummy onto the gate, so roles
# holds S and D only. Each metal1 strap carries a metal2 strap on a row of
# via1 cuts, which runs straight into the gate column. The returned geometry
# is that of mos_row.
proc mos_row_both_ends {top cell x y w l roles side split} {
    set nf [expr {[llength $roles] - 1}]
    set pad 0.16
    place $top $cell sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf guard 0 min_allc 0] $x $y

    lassign [row_plates $x $y $w $l $nf $split] xa xb ylo yhi ys

    # stripes
    for {set k 0} {$k <= $nf} {incr k} {
        switch [lindex $roles $k] {
            S {stripe_via $x $l $nf $k [expr {$ylo + 0.06}] [expr {$ys - 0.2}]}
            D {stripe_via $x $l $nf $k [expr {$ys + 0.2}] [expr {$yhi - 0.06}]}
            default {error "mos_row_both_ends: role [lindex $roles $k] is not S or D"}
        }
    }

    # pad bars at both ends
    set ga [expr {[gate_x $x $l $nf 0] - 0.165}]
    set gb [expr {[gate_x $x $l $nf [expr {$nf - 1}]] + 0.165}]
    foreach {edge sign} [list $yhi 1 $ylo -1] {
        set a [expr {$edge + $sign * ($pad - 0.05)}]
        set b [expr {$edge + $sign * ($pad + 0.28)}]
        rect poly $ga [expr {min($a, $b)}] $gb [expr {max($a, $b)}]
        set a [expr {$edge + $sign * ($pad + 0.03)}]
        set b [expr {$edge + $sign * ($pad + 0.20)}]
        rect li $ga [expr {min($a, $b)}] $gb [expr {max($a, $b)}]
    }

    # straps on metal1 and metal2, joined along their length and at the column
    lassign [gate_column_x $side $xa $xb] cx1 cx2
    foreach s {top bottom} {
        lassign [strap_span $s $ylo $yhi $pad] p0 b0 b1
        rect m1 $ga [expr {min($p0, $b0)}] $gb [expr {max($p0 + 0.23, $b1)}]
        rect m1 [expr {min($ga, $cx1)}] $b0 [expr {max($gb, $cx2)}] $b1
        rect m2 [expr {min($ga, $cx1)}] $b0 [expr {max($gb, $cx2)}] $b1
        via1 [expr {$ga + 0.03}] [expr {$b0 + 0.03}] [expr {$gb - 0.03}] [expr {$b1 - 0.03}]
    }
    set yc0 [expr {$ylo - $pad - 0.71}]
    set yc1 [expr {$yhi + $pad + 0.71}]
    rect m2 $cx1 $yc0 $cx2 $yc1

    return [dict create xa $xa xb $xb ylo $ylo yhi $yhi ys $ys cx1 $cx1 cx2 $cx2 yc0 $yc0 yc1 $yc1]
}

# ------------------------------------------------------------------------------
# Stubs and gate column of a comb row
# ------------------------------------------------------------------------------
# Each stripe leaves as a vertical stub to the rail at rail_y (R, XR) or to
# its net's track; see comb_row. A stripe marked - gets no stub.
proc comb_stubs {x l nf roles pfet ylo yhi rail_y tracks} {
    for {set k 0} {$k <= $nf} {incr k} {
        set role [lindex $roles $k]
        if {$role eq "-"} continue
        set sx [stripe_x $x $l $nf $k]
        set x1 [expr {$sx - 0.14}]
        set x2 [expr {$sx + 0.14}]
        via1 [expr {$sx - 0.13}] [expr {$ylo + 0.06}] [expr {$sx + 0.13}] [expr {$yhi - 0.06}]
        if {$role in {R XR}} {
            if {$pfet} {
                rect m2 $x1 $ylo $x2 [expr {$rail_y + 0.4}]
                via2 $x1 [expr {$rail_y + 0.05}] $x2 [expr {$rail_y + 0.35}]
            } else {
                rect m2 $x1 [expr {$rail_y - 0.4}] $x2 $yhi
                via2 $x1 [expr {$rail_y - 0.35}] $x2 [expr {$rail_y - 0.05}]
            }
            continue
        }
        lassign [dict get $tracks $role] t0 t1
        if {$pfet} {
            # stacked to metal4 at the stripe's lower end
            set v0 [expr {$ylo + 0.06}]
            via2 $x1 $v0 $x2 [expr {$v0 + 0.3}]
            via3 [expr {$sx - 0.16}] $v0 [expr {$sx + 0.16}] [expr {$v0 + 0.32}]
            rect m3 [expr {$sx - 0.21}] [expr {$v0 - 0.05}] [expr {$sx + 0.21}] [expr {$v0 + 0.6}]
            rect m4 [expr {$sx - 0.21}] [expr {$t0 + 0.05}] [expr {$sx + 0.21}] [expr {$v0 + 0.37}]
            via3 [expr {$sx - 0.16}] [expr {$t0 + 0.1}] [expr {$sx + 0.16}] [expr {$t1 - 0.1}]
        } else {
            rect m2 $x1 $ylo $x2 $t1
            via2 $x1 [expr {$t0 + 0.1}] $x2 [expr {$t1 - 0.1}]
        }
    }
}

# The gate column runs into the gate's track, on metal4 over the channel and
# metal2 under it.
proc comb_gate_column {pfet track cx1 cx2 yc0 yc1} {
    lassign $track t0 t1
    if {$pfet} {
        via2 $cx1 [expr {$yc0 + 0.05}] $cx2 [expr {$yc0 + 0.4}]
        via3 [expr {$cx1 + 0.05}] [expr {$yc0 + 0.05}] [expr {$cx2 - 0.05}] [expr {$yc0 + 0.4}]
        rect m4 $cx1 [expr {$t0 + 0.05}] $cx2 [expr {$yc0 + 0.45}]
        via3 [expr {$cx1 + 0.05}] [expr {$t0 + 0.1}] [expr {$cx2 - 0.05}] [expr {$t1 - 0.1}]
    } else {
        rect m2 $cx1 $yc1 $cx2 $t1
        via2 $cx1 [expr {$t0 + 0.1}] $cx2 [expr {$t1 - 0.1}]
    }
}

# ------------------------------------------------------------------------------
# Comb row of a bias device
# ------------------------------------------------------------------------------
# Every stripe leaves as a vertical stub: R to the supply rail, a net name to
# that net's channel track. XR and X:net mark the outer stripe of an end
# dummy, whose gate is tied to it, on the rail or on the net. Stubs to
# the rail are metal2 and end on the rail at rail_y. Channel stubs are metal2
# for a row under the channel and metal4 for a row over it, so that the two
# rows' stubs can cross. tracks maps each net to the y span of its metal3
# track.
proc comb_row {top cell generator x y w l roles gate side rail_y tracks} {
    set nf [expr {[llength $roles] - 1}]
    set pfet [string match *pfet* $generator]
    set pad [expr {$pfet ? 0.205 : 0.16}]
    place $top $cell $generator [list w $w l $l nf $nf guard 0] $x $y

    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    set xa  [expr {[stripe_x $x $l $nf 0] - 0.14}]
    set xb  [expr {[stripe_x $x $l $nf $nf] + 0.14}]

    # end dummies
    lassign [end_dummies $x $y $w $l $nf $roles $pad] first last
    set roles [lmap role $roles {regsub {^X:} $role ""}]
    lassign [gate_straps $x $y $w $l $nf $first $last $pad $xa $xb $side] cx1 cx2 yc0 yc1

    # the unused bottom contact of a single short finger is too small alone
    if {$nf == 1 && $l < 0.26} {
        rect m1 [expr {$x - 0.145}] [expr {$ylo - $pad - 0.32}] [expr {$x + 0.145}] [expr {$ylo - $pad}]
    }

    comb_stubs $x $l $nf $roles $pfet $ylo $yhi $rail_y $tracks
    comb_gate_column $pfet [dict get $tracks $gate] $cx1 $cx2 $yc0 $yc1
    return [dict create xa $xa xb $xb x0 [expr {$side eq "left" ? $cx1 : $xa}] \
        x1 [expr {$side eq "left" ? $xb : $cx2}] ylo $ylo yhi $yhi yc0 $yc0 yc1 $yc1]
}

# ------------------------------------------------------------------------------
# Comb row of one short finger between two dummies
# ------------------------------------------------------------------------------
# Below L = 0.26 um the generator contacts alternate fingers at opposite ends,
# so the live middle finger of three has its gate contact on top alone, which
# gate_straps does not take. Its strap is drawn as that of a one-finger row.
# roles holds four stripes, the outer two marked as dummies; the stripes and
# the returned geometry are those of comb_row.
proc comb_row_lone {top cell generator x y w l roles gate side rail_y tracks} {
    set pfet [string match *pfet* $generator]
    set pad [expr {$pfet ? 0.205 : 0.16}]
    if {[llength $roles] != 4} {error "comb_row_lone: $cell needs four stripes"}
    place $top $cell $generator [list w $w l $l nf 3 guard 0] $x $y

    set ylo [expr {$y - $w / 2.0}]
    set yhi [expr {$y + $w / 2.0}]
    set xa  [expr {[stripe_x $x $l 3 0] - 0.14}]
    set xb  [expr {[stripe_x $x $l 3 3] + 0.14}]

    lassign [end_dummies $x $y $w $l 3 $roles $pad] first last
    if {$first != 1 || $last != 1} {error "comb_row_lone: $cell needs a dummy at each end"}
    set roles [lmap role $roles {regsub {^X:} $role ""}]
    lassign [gate_straps [gate_x $x $l 3 1] $y $w $l 1 0 0 $pad $xa $xb $side] cx1 cx2 yc0 yc1

    comb_stubs $x $l 3 $roles $pfet $ylo $yhi $rail_y $tracks
    comb_gate_column $pfet [dict get $tracks $gate] $cx1 $cx2 $yc0 $yc1
    return [dict create xa $xa xb $xb x0 [expr {$side eq "left" ? $cx1 : $xa}] \
        x1 [expr {$side eq "left" ? $xb : $cx2}] ylo $ylo yhi $yhi yc0 $yc0 yc1 $yc1]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Writes build/layout/TOP.gds beside the project and leaves Magic unless
# keep_open is set.
proc write_layout {top script} {
    select top cell
    set out [file normalize [file join [file dirname $script] .. build layout $top.gds]]
    file mkdir [file dirname $out]
    gds write $out
    puts "layout: wrote $out"
    if {![info exists ::keep_open]} {quit -noprompt}
}
