# ==============================================================================
# cap_div.tcl  layout of the switchable MIM divider
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices (equal to spice/cap_div.spice)
# ------------------------------------------------------------------------------
set unit 2.37

# Columns of two units, from the left: C for Ccomp, A for Ca, B for Cb.
# Ca's two halves flank Cb, so both share one centroid.
set columns {C A A A B B A A A}

# name  generator  finger width  length  stripes  gate
set pfets {
    Minp  pfet 1    0.15 {R ATTB}      ATT
}
set nfets {
    Msw   nfet 4    0.15 {R SW R}      ATT
    Mswc  nfet 4    0.15 {R SWC R}     ATTB
    Minn  nfet 0.5  0.15 {R ATTB}      ATT
}

# name  width  length  head nets; two bodies of a fold are in series at the
# bottom, the second one's top head on VSS
set resistors {
    Rb    0.35  15.4  {OUT VBD}
    Rsw   0.35  21    {SW fold}
    Rswc  0.35  21    {SWC fold}
}

# OUT lies apart from the switched nets, and each track runs only between
# its own connections. IN has its port on the bus over the array.
set nets  {OUT VBD ATT ATTB SWC SW}
set ports {OUT ATT VBD}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set top        cap_div
set gap        1.2
set track_w    0.6
set track_step 1.0
set res_pitch  2.6

# A generated column of two units keeps its top plate strap on metal4 over
# the capacitors and its bottom plate strap on metal4 at its right; 5.45 um
# columns keep 1.2 um between bottom plates.
set pitch_x 5.45

load $top

proc extent {fw l roles} {
    set nf [expr {[llength $roles] - 1}]
    return [expr {$nf * [mos_pitch $l $nf] + 0.28 + 1.0}]
}

# x of every connection to a track
set reach {}
proc reach {net x} {
    dict lappend ::reach $net $x
}

proc draw_row {top devices y rail_y tracks gap} {
    set x 0.0
    foreach {name type fw l roles gate} $devices {
        set span [extent $fw $l $roles]
        set xc [expr {$x + 0.5 + $span / 2.0}]
        foreach net [concat $roles $gate] {
            reach $net [expr {$x - 0.5}]
            reach $net [expr {$x + $span + 0.5}]
        }
        comb_row $top ${top}_[string tolower $name] sky130_fd_pr__${type}_01v8 \
            $xc $y $fw $l $roles $gate left $rail_y $tracks
        set x [expr {$x + $span + $gap}]
    }
    return $x
}

# Rows and rails from the nfet row up
set wn 4
set wp 1
set y_n   0.0
set y_vss [expr {$y_n - $wn / 2.0 - 1.3}]
set y_ch0 [expr {$y_n + $wn / 2.0 + 1.9}]
set y_ch1 [expr {$y_ch0 + [llength $nets] * $track_step}]
set y_p   [expr {$y_ch1 + 1.5 + $wp / 2.0 + 0.92}]
set y_vdd [expr {$y_p + $wp / 2.0 + 1.3}]

set tracks [channel_tracks $nets $y_ch1 $track_step $track_w]

# ------------------------------------------------------------------------------
# Switches and inverter
# ------------------------------------------------------------------------------
set xp [draw_row $top $pfets $y_p $y_vdd $tracks $gap]
set xn [draw_row $top $nfets $y_n $y_vss $tracks $gap]

# ------------------------------------------------------------------------------
# Resistor column
# ------------------------------------------------------------------------------
# Top heads under the channel. A fold's two bodies meet at their bottom heads
# on metal2, and the second body's top head drops onto the VSS rail.
proc res_head {x y0 y1} {
    via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}
proc to_track {x h0 h1 net} {
    lassign [dict get $::tracks $net] t0 t1
    reach $net $x
    rect m2 [expr {$x - 0.2}] $h0 [expr {$x + 0.2}] $t1
    via2 [expr {$x - 0.2}] [expr {$t0 + 0.1}] [expr {$x + 0.2}] [expr {$t1 - 0.1}]
}

set x_res0 [expr {max($xn, $xp) + 1.5}]
set x [expr {$x_res0 + 0.7}]
set y_low $y_vss
foreach {name w l nets_r} $resistors {
    lassign $nets_r net_top net_bot
    set head_in  [expr {$l / 2.0 - 0.055}]
    set head_out [expr {$l / 2.0 + 2.05}]
    set y_r [expr {$y_ch0 - 0.5 - $head_out - 0.23}]
    set bodies [expr {$net_bot eq "fold" ? 2 : 1}]
    for {set b 0} {$b < $bodies} {incr b} {
        set xb [expr {$x + $b * $res_pitch}]
        place $top ${top}_[string tolower $name]_$b sky130_fd_pr__res_high_po_0p35 \
            [list w $w l $l guard 0] $xb $y_r
        set h0 [expr {$y_r + $head_in + 0.1}]
        set h1 [expr {$y_r + $head_out - 0.1}]
        set b0 [expr {$y_r - $head_out + 0.1}]
        set b1 [expr {$y_r - $head_in - 0.1}]
        res_head $xb $h0 $h1
        res_head $xb $b0 $b1
        if {$b == 0} {
            to_track $xb $h0 $h1 $net_top
        } else {
            rect m2 [expr {$xb - 0.2}] [expr {$y_vss - 1.1}] [expr {$xb + 0.2}] $h1
            via2 [expr {$xb - 0.2}] [expr {$y_vss - 1.1}] [expr {$xb + 0.2}] [expr {$y_vss - 0.1}]
        }
    }
    set b0 [expr {$y_r - $head_out + 0.1}]
    if {$bodies == 2} {
        rect m2 [expr {$x - 0.2}] $b0 [expr {$x + $res_pitch + 0.2}] [expr {$b0 + 0.6}]
    } else {
        # the bottom head rises on metal4 beside the column to its track
        set b1 [expr {$y_r - $head_in - 0.1}]
        lassign [dict get $tracks $net_bot] t0 t1
        reach $net_bot $x
        via2 [expr {$x - 0.2}] $b0 [expr {$x + 0.2}] $b1
        via3 [expr {$x - 0.2}] $b0 [expr {$x + 0.2}] $b1
        rect m4 [expr {$x - 0.3}] $b0 [expr {$x + 0.3}] $t1
        via3 [expr {$x - 0.2}] [expr {$t0 + 0.1}] [expr {$x + 0.2}] [expr {$t1 - 0.1}]
    }
    set y_low [expr {min($y_low, $y_r - $head_out)}]
    set x [expr {$x + $bodies * $res_pitch}]
}
set x_end [expr {$x - $res_pitch + 1.2}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# The array stands over the VDD rail. Top plates of Ca and Cb rise to a
# metal5 bus over the array, and Ca and Ccomp bottom plates drop to the IN
# bus under it. Cb's bottom plate straps rise past the top plate cuts to an
# SW bus over the array and Ccomp's top plate turns left just over its
# capacitor, so that both come down the left edge, SW outermost.
set ncol [llength $columns]
set x_a0 10.0
set y_a0 [expr {$y_vdd + 2.6 + 4.6}]
set x_last [expr {$x_a0 + ($ncol - 1) * $pitch_x}]
set y_in  [expr {$y_a0 - 5.0}]
set y_out [expr {$y_a0 + 3.2}]
set y_sw  [expr {$y_a0 + 5.2}]

place $top ${top}_unit sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit ny 2] $x_a0 $y_a0
for {set c 1} {$c < $ncol} {incr c} {
    box position [q [expr {$x_a0 + $c * $pitch_x}]]um [q $y_a0]um
    getcell ${top}_unit child 0 0
}

set x_sw_end $x_a0
for {set c 0} {$c < $ncol} {incr c} {
    set x [expr {$x_a0 + $c * $pitch_x}]
    set kind [lindex $columns $c]
    # via4 may not land on the plate contacts, so the cut sits past the capacitor
    if {$kind in {A B}} {
        rect m4 [expr {$x - 1.72}] [expr {$y_a0 + 3.9}] [expr {$x + 0.26}] [expr {$y_a0 + 4.85}]
        via4 [expr {$x - 1.33}] [expr {$y_a0 + 3.5}] [expr {$x - 0.13}] [expr {$y_a0 + 4.7}]
    } else {
        rect m4 [expr {$x - 1.72}] [expr {$y_a0 + 3.9}] [expr {$x + 0.26}] [expr {$y_a0 + 4.6}]
    }
    if {$kind in {A C}} {
        rect m4 [expr {$x + 1.595}] $y_in [expr {$x + 2.115}] [expr {$y_a0 - 3.9}]
    } else {
        rect m4 [expr {$x + 1.595}] [expr {$y_a0 + 3.9}] [expr {$x + 2.115}] [expr {$y_sw + 0.6}]
        set x_sw_end [expr {$x + 2.115}]
    }
}
rect m4 [expr {$x_a0 + 1.595}] $y_in [expr {$x_last + 2.115}] [expr {$y_in + 0.6}]
rect m5 [expr {$x_a0 - 6.0}] $y_out [expr {$x_last + 0.26}] [expr {$y_out + 1.8}]

# ------------------------------------------------------------------------------
# Array to channel
# ------------------------------------------------------------------------------
proc riser {x y_from net} {
    global tracks
    lassign [dict get $tracks $net] t0 t1
    reach $net $x
    reach $net [expr {$x + 0.6}]
    rect m4 $x $t0 [expr {$x + 0.6}] $y_from
    via3 [expr {$x + 0.1}] [expr {$t0 + 0.1}] [expr {$x + 0.5}] [expr {$t1 - 0.1}]
}
set x_sw  [expr {$x_a0 - 4.0}]
set x_swc [expr {$x_a0 - 2.7}]
rect m4 $x_sw $y_sw $x_sw_end [expr {$y_sw + 0.6}]
riser $x_sw [expr {$y_sw + 0.6}] SW
rect m4 $x_swc [expr {$y_a0 + 4.0}] [expr {$x_a0 + 0.26}] [expr {$y_a0 + 4.6}]
riser $x_swc [expr {$y_a0 + 4.6}] SWC

# OUT's spine comes down on metal5 left of the array to its track
lassign [dict get $tracks OUT] o0 o1
set x_spine [expr {$x_a0 - 6.0}]
rect m5 $x_spine [expr {$o0 - 0.6}] [expr {$x_spine + 1.8}] [expr {$y_out + 1.8}]
via4 [expr {$x_spine + 0.3}] [expr {$o0 - 0.4}] [expr {$x_spine + 1.5}] [expr {$o0 + 0.8}]
via3 [expr {$x_spine + 0.4}] [expr {$o0 + 0.1}] [expr {$x_spine + 1.4}] [expr {$o1 - 0.1}]
reach OUT $x_spine
reach OUT [expr {$x_spine + 1.8}]
set x_in $x_spine

# ------------------------------------------------------------------------------
# Tracks, rails and taps
# ------------------------------------------------------------------------------
foreach net $ports {
    reach $net [expr {$x_in - 0.2}]
}
dict for {net span} $tracks {
    lassign $span t0 t1
    set xs [lsort -real [dict get $reach $net]]
    rect m3 [expr {[lindex $xs 0] - 0.3}] $t0 [expr {[lindex $xs end] + 0.3}] $t1
}

# VDD rail over the pfet, n-tap above it
rect m3 -0.5 $y_vdd $xp [expr {$y_vdd + 1.2}]
set nt1 [rail_ntap -0.3 $xp $y_vdd]
rect nwell -0.7 [expr {$y_p - $wp / 2.0 - 1.0}] [expr {$xp + 0.3}] [expr {$nt1 + 0.4}]

# VSS rail under the nfets and across the resistor column, p-tap under it
rect m3 -0.5 [expr {$y_vss - 1.2}] $x_end $y_vss
set pt1 [expr {$y_vss - 1.5}]
set pt0 [expr {$pt1 - 0.5}]
ptap -0.3 $pt0 [expr {$x_res0 - 1.0}] $pt1
via1 0.3 [expr {$pt0 + 0.12}] [expr {$x_res0 - 1.3}] [expr {$pt1 - 0.12}]
rect m2 0.3 [expr {$pt0 + 0.09}] [expr {$x_res0 - 1.3}] [expr {$y_vss - 0.75}]
via2 0.3 [expr {$y_vss - 1.1}] [expr {$x_res0 - 1.3}] [expr {$y_vss - 0.8}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net $ports {
    lassign [dict get $tracks $net] t0 t1
    label_on $net m3 [expr {$x_in - 0.2}] $t0 [expr {$x_in + 0.8}] $t1
}
label_on IN m4 [expr {$x_a0 + 1.595}] $y_in [expr {$x_a0 + 2.6}] [expr {$y_in + 0.6}]
label_on VDD m3 -0.5 $y_vdd 0.5 [expr {$y_vdd + 1.2}]
label_on VSS m3 -0.5 [expr {$y_vss - 1.2}] 0.5 $y_vss

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
write_layout $top [info script]
