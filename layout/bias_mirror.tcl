# ==============================================================================
# bias_mirror.tcl  layout of the balun, tap amplifier and self-test bias
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# Stripe list of n live fingers alternating between nets a and b, a outside
proc alternate {n a b} {
    set stripes {}
    for {set k 0} {$k <= $n} {incr k} {lappend stripes [expr {$k % 2 ? $b : $a}]}
    return $stripes
}

# ------------------------------------------------------------------------------
# Devices (equal to spice/bias_mirror.spice)
# ------------------------------------------------------------------------------
# name  generator  finger width  length  stripes  gate
# Stripes give each source/drain stripe's net from left to right: R is the
# supply rail, XR and X:net the outer stripe of an end dummy. Each device
# keeps the schematic's finger width. The balun mirror sits as M2 part, M1
# half, diode, M1 half, M2 part, so that the ratios share one centroid.
# The M2 feed has 13 fingers, split 7 and 6.
set pfets [subst {
    Mbp   pfet 16   1    {[concat XR [alternate 2 R BLDRN] XR]}        PTEST
    Mvp   pfet 10   1    {[concat XR [alternate 4 R VBD] XR]}          PTEST
    Mtd   pfet 10   1    {[concat XR [alternate 5 R PTEST] X:PTEST]}   PTEST
    Mtca  pfet 10   1    {[concat XR [alternate 5 R VCAS] X:VCAS]}     PTEST
    Menp  pfet 1    0.15 {R DETB}                                      DET_EN
    Mtoff pfet 1    0.15 {R PTEST}                                     DET_EN
    Mboff pfet 1    0.15 {R IBLEED}                                    DET_EN
    Mttb  pfet 10   1    {XR R VTB X:VTB}                              PBAL
    Mtcs  pfet 10   1    {XR R VCS X:VCS}                              PBAL
    Mbp2a pfet 10   1    {XR R VG2 R VG2 R VG2 R VG2 X:VG2}            PBAL
    Mbp1a pfet 10   1    {XR R VG1 R VG1 R VG1 R VG1 X:VG1}            PBAL
    Mbp0  pfet 10   1    {XR R PBAL R XR}                              PBAL
    Mbp1b pfet 10   1    {X:VG1 VG1 R VG1 R VG1 R VG1 R XR}            PBAL
    Mbp2b pfet 10   1    {XR R VG2 R VG2 R VG2 R XR}                   PBAL
}]

# Mrin and Mric set both tap amplifiers' operating point together, so they
# sit side by side with the same stripe order and dummies.
set nfets [subst {
    Mbn   nfet 10   1    {XR R PBAL X:PBAL}                            IREF
    Mref  nfet 10   1    {X:IREF IREF R XR}                            IREF
    Mtm   nfet 10   1    {XR R NTEST X:NTEST}                          IREF
    M2r   nfet 5    0.15 {XR R VG2 R XR}                               VG2
    Mrin  nfet 1.34 0.15 {X:VTB VTB SR X:SR}                           VTB
    Mric  nfet 1.34 0.15 {X:VCS VCS SC X:SC}                           VTB
    Mrcs  nfet 10   0.5  {XR R SC X:SC}                                VCS
    Mrc   nfet 1.28 0.15 {X:VCAS VCAS XRES X:XRES}                     VCAS
    Mvd   nfet 10   0.5  {[concat XR [alternate 12 R VBR] XR]}         VBR
    Menn  nfet 0.5  0.15 {R DETB}                                      DET_EN
    Mtsw  nfet 4    0.15 {NTEST PTEST}                                 DET_EN
    Mvoff nfet 1    0.15 {R VBD}                                       DETB
    Mcoff nfet 2    0.15 {R VCAS}                                      DETB
    Mbsw  nfet 1    0.15 {BLDRN IBLEED}                                DET_EN
}]

# The bleed reference is one row of its own under the VSS rail. At L = 8 um
# an end finger differs from an inner one by far less than the mirror's
# mismatch, so the row has no dummies.
set mbd [subst {
    Mbd   nfet 8    8    {[alternate 16 R BLDRN]}                      IBLEED
}]

# name  width  length  top head  bottom head
set resistors {
    Rs    1    25    SR    VSS
    Rx    1    25    XRES  VSS
    Roff  1    15    VBD   VBR
}

# name  side  top plate
set caps {
    Ctb   15.8  VTB
    Ccas  15.8  VCAS
    Cvbd  15.8  VBD
}

# Channel tracks from the top. The capacitor nets are lowest, so that their
# plate straps cross no stub from the pfet row. XRES is the schematic's XR,
# a name that the stripe lists keep for the rail dummy.
set nets {
    PBAL VG1 VG2 IREF NTEST PTEST DET_EN DETB VCS SC SR XRES VBR
    BLDRN IBLEED VTB VCAS VBD
}
# Tracks under the bleed reference, joined to the channel up the left edge
set nets_low {IBLEED BLDRN}
set ports {IREF DET_EN VG1 VG2 VBD IBLEED VTB VCS VCAS}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set top        bias_mirror
set gap        1.2
set track_w    0.6
set track_step 1.0
set res_pitch  2.6
set cap_gap    1.2

load $top

proc widest {devices} {
    set w 0
    foreach {name type fw l roles gate} $devices {set w [expr {max($w, $fw)}]}
    return $w
}
proc extent {type fw l roles} {
    set nf [expr {[llength $roles] - 1}]
    return [expr {$nf * [mos_pitch $l $nf] + 0.28 + 1.0}]
}

# Half extents of a generated MIM's metal3, which reaches 0.2 um past the
# capacitor above, below and on the left, and holds the bottom plate strap
# on the right
proc mim_half_w {side} {return [expr {$side / 2.0 + 0.93}]}
proc mim_half_h {side} {return [expr {$side / 2.0 + 0.2}]}

set wn [widest $nfets]
set wp [widest $pfets]
set cap_side 0
foreach {name side net} $caps {set cap_side [expr {max($cap_side, $side)}]}

# Rows and rails, from the nfet row up. The capacitors stand on the VSS rail
# beside the nfets, and a bottom plate keeps 1.2 um from other metal3 (capm.2b,
# 1.34 um from the capacitor in Magic's capm.11), so the channel starts 1.4 um
# above the plates.
set y_n   0.0
set y_vss [expr {$y_n - $wn / 2.0 - 1.3}]
set y_ch0 [expr {max($y_n + $wn / 2.0 + 1.9, $y_vss - 0.7 + 2 * [mim_half_h $cap_side] + 1.2)}]
set y_ch1 [expr {$y_ch0 + [llength $nets] * $track_step}]
set y_p   [expr {$y_ch1 + 1.5 + $wp / 2.0 + 0.92}]
set y_vdd [expr {$y_p + $wp / 2.0 + 1.3}]

# The p-tap under the VSS rail, then the bleed reference and its tracks
set pt1 [expr {$y_vss - 1.5}]
set pt0 [expr {$pt1 - 0.5}]
lassign $mbd name type mbd_w mbd_l
set y_mbd [expr {$pt0 - 0.3 - 0.87 - $mbd_w / 2.0}]
set y_low [expr {$y_mbd - $mbd_w / 2.0 - 0.5}]

set tracks [channel_tracks $nets $y_ch1 $track_step $track_w]
set tracks_low {}
set i 0
foreach net $nets_low {
    set t1 [expr {$y_low - $i * $track_step}]
    dict set tracks_low $net [list [expr {$t1 - $track_w}] $t1]
    incr i
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Each device's metal4 below its row (pfet stubs and gate columns) is kept
# as net, x1, x2, so that the capacitor straps can be placed clear of it.
set pfet_m4 {}
set centres {}

proc draw_row {top devices y rail_y tracks gap {m4_var ""}} {
    if {$m4_var ne ""} {upvar $m4_var m4}
    set x 0.0
    foreach {name type fw l roles gate} $devices {
        set span [extent $type $fw $l $roles]
        set xc [expr {$x + 0.5 + $span / 2.0}]
        # one short finger between dummies has its own helper
        set helper comb_row
        if {$l < 0.26 && [llength $roles] == 4 && [string match X* [lindex $roles 0]]} {
            set helper comb_row_lone
        }
        set g [$helper $top ${top}_[string tolower $name] sky130_fd_pr__${type}_01v8 \
            $xc $y $fw $l $roles $gate left $rail_y $tracks]
        dict set ::centres $name $xc
        if {$m4_var ne ""} {
            set nf [expr {[llength $roles] - 1}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [regsub {^X:} [lindex $roles $k] ""]
                if {$net in {R XR}} continue
                set sx [stripe_x $xc $l $nf $k]
                lappend m4 [list $net [expr {$sx - 0.21}] [expr {$sx + 0.21}]]
            }
            lappend m4 [list $gate [expr {[dict get $g x0]}] [expr {[dict get $g x0] + 0.6}]]
        }
        set x [expr {$x + $span + $gap}]
    }
    return $x
}
set xp [draw_row $top $pfets $y_p $y_vdd $tracks $gap pfet_m4]
set xn [draw_row $top $nfets $y_n $y_vss $tracks $gap]

# The M2 replica carries 325 uA, which would drop 0.8 mV on two stubs of one
# via2 each and raise VG2, so its sources reach the rail through a plate and
# a via2 field.
foreach {name type w l roles gate} $nfets {
    if {$name ne "M2r"} continue
    set nf [expr {[llength $roles] - 1}]
    set xc [dict get $centres $name]
    set ylo [expr {$y_n - $w / 2.0}]
    set x0 [expr {[stripe_x $xc $l $nf 0] - 0.14}]
    set x1 [expr {[stripe_x $xc $l $nf $nf] + 0.14}]
    rect m2 $x0 [expr {$y_vss - 1.15}] $x1 [expr {$ylo - 0.3}]
    via2 [expr {$x0 + 0.03}] [expr {$y_vss - 1.1}] [expr {$x1 - 0.03}] [expr {$y_vss - 0.1}]
}

# The bleed reference hangs under the VSS rail: its sources go up onto the
# tap strap, its drains and gate down to the low tracks
set x_mbd [draw_row $top $mbd $y_mbd [expr {$y_vss - 0.75}] $tracks_low $gap]

# comb_row runs each stub from the device edge to the far side of its rail
# or track, which leaves 30 to 50 nm gaps in a row above its tracks and under
# its rail. Each stripe and the gate column of this row get metal2 over
# their whole length.
lassign $mbd name type w l roles gate
set nf [expr {[llength $roles] - 1}]
set xc [expr {0.5 + [extent $type $w $l $roles] / 2.0}]
set ylo [expr {$y_mbd - $w / 2.0}]
set yhi [expr {$y_mbd + $w / 2.0}]
for {set k 0} {$k <= $nf} {incr k} {
    set sx [stripe_x $xc $l $nf $k]
    set net [lindex $roles $k]
    set y0 [expr {$net eq "R" ? $ylo : [lindex [dict get $tracks_low $net] 0] + 0.05}]
    rect m2 [expr {$sx - 0.14}] $y0 [expr {$sx + 0.14}] $yhi
}
set cx1 [expr {[stripe_x $xc $l $nf 0] - 1.14}]
rect m2 $cx1 [expr {[lindex [dict get $tracks_low $gate] 0] + 0.05}] [expr {$cx1 + 0.6}] $ylo

# ------------------------------------------------------------------------------
# Capacitors beside the nfets
# ------------------------------------------------------------------------------
# Bottom plates overlap the VSS rail. Each top plate is strapped up on metal4
# to its track, at the first place clear of the pfet stubs of nets whose
# tracks lie lower.
proc strap_clear {x1 x2 net} {
    global pfet_m4 nets
    set mine [lsearch $nets $net]
    foreach shape $pfet_m4 {
        lassign $shape other a b
        if {$other eq $net || [lsearch $nets $other] < $mine} continue
        if {$a < $x2 + 0.3 && $b > $x1 - 0.3} {return 0}
    }
    return 1
}

set x [expr {$xn + 0.5}]
foreach {name side net} $caps {
    set cx [expr {$x + [mim_half_w $side]}]
    set cy [expr {$y_vss - 0.7 + [mim_half_h $side]}]
    place $top ${top}_[string tolower $name] sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $cx $cy
    set top_x0 [expr {$cx - $side / 2.0 - 0.535}]
    set top_x1 [expr {$cx + $side / 2.0 - 0.925}]
    set top_y1 [expr {$cy + $side / 2.0 - 0.195}]
    set sx [expr {$top_x0 + 0.5}]
    while {![strap_clear $sx [expr {$sx + 1.5}] $net]} {
        set sx [expr {$sx + 0.1}]
        if {$sx + 1.5 > $top_x1 - 0.5} {error "no clear strap for $name"}
    }
    lassign [dict get $tracks $net] t0 t1
    rect m4 $sx [expr {$top_y1 - 1.0}] [expr {$sx + 1.5}] $t1
    via3 [expr {$sx + 0.1}] [expr {$t0 + 0.1}] [expr {$sx + 1.4}] [expr {$t1 - 0.1}]
    set x [expr {$cx + [mim_half_w $side] + $cap_gap}]
}
set x_cap $x

# ------------------------------------------------------------------------------
# Resistor column
# ------------------------------------------------------------------------------
# The resistors stand right of everything else, top heads under the
# channel. A VSS head drops onto the VSS rail, and a bottom head on another
# net rises on metal4 past the top head to its track.
set x_res0 [expr {max($x_mbd, $x_cap, $xp) + 1.5}]
set x [expr {$x_res0 + 0.7}]
foreach {name w l net_top net_bot} $resistors {
    set head_in  [expr {$l / 2.0 - 0.055}]
    set head_out [expr {$l / 2.0 + 2.05}]
    set y_r [expr {$y_ch0 - 0.5 - $head_out - 0.23}]
    if {$net_bot ne "VSS"} {
        # its metal3 at the bottom head stays under the VSS rail
        set y_r [expr {min($y_r, $y_vss - 1.8 + $head_in)}]
    }
    place $top ${top}_[string tolower $name] sky130_fd_pr__res_high_po_0p35 \
        [list w $w l $l guard 0] $x $y_r

    set h0 [expr {$y_r + $head_in + 0.1}]
    set h1 [expr {$y_r + $head_out - 0.1}]
    via1 [expr {$x - 0.13}] $h0 [expr {$x + 0.13}] $h1
    lassign [dict get $tracks $net_top] t0 t1
    rect m2 [expr {$x - 0.2}] $h0 [expr {$x + 0.2}] $t1
    via2 [expr {$x - 0.2}] [expr {$t0 + 0.1}] [expr {$x + 0.2}] [expr {$t1 - 0.1}]

    set b0 [expr {$y_r - $head_out + 0.1}]
    set b1 [expr {$y_r - $head_in - 0.1}]
    via1 [expr {$x - 0.13}] $b0 [expr {$x + 0.13}] $b1
    if {$net_bot eq "VSS"} {
        rect m2 [expr {$x - 0.2}] $b0 [expr {$x + 0.2}] [expr {$y_vss - 0.1}]
        via2 [expr {$x - 0.2}] [expr {$y_vss - 1.1}] [expr {$x + 0.2}] [expr {$y_vss - 0.2}]
    } else {
        lassign [dict get $tracks $net_bot] t0 t1
        via2 [expr {$x - 0.2}] $b0 [expr {$x + 0.2}] $b1
        via3 [expr {$x - 0.2}] $b0 [expr {$x + 0.2}] $b1
        rect m4 [expr {$x - 0.3}] $b0 [expr {$x + 0.3}] $t1
        via3 [expr {$x - 0.2}] [expr {$t0 + 0.1}] [expr {$x + 0.2}] [expr {$t1 - 0.1}]
    }
    set x [expr {$x + $res_pitch}]
}
set x_end [expr {$x - $res_pitch + 1.2}]

# ------------------------------------------------------------------------------
# Tracks, rails and taps
# ------------------------------------------------------------------------------
# The low tracks reach a metal4 spine left of the taps, one line per net
set x_spine [expr {-2.0 - [llength $nets_low] * 1.0}]
dict for {net span} $tracks {
    lassign $span t0 t1
    set x0 [expr {$net in $nets_low ? $x_spine : -0.5}]
    rect m3 $x0 $t0 $x_end $t1
}
set i 0
foreach net $nets_low {
    lassign [dict get $tracks_low $net] a0 a1
    lassign [dict get $tracks $net] t0 t1
    set s0 [expr {$x_spine + $i * 1.0}]
    rect m3 $s0 $a0 $x_mbd $a1
    rect m4 $s0 $a0 [expr {$s0 + 0.6}] $t1
    via3 [expr {$s0 + 0.1}] [expr {$a0 + 0.1}] [expr {$s0 + 0.5}] [expr {$a1 - 0.1}]
    via3 [expr {$s0 + 0.1}] [expr {$t0 + 0.1}] [expr {$s0 + 0.5}] [expr {$t1 - 0.1}]
    incr i
}

# VDD rail over the pfets, doubled on metal4, n-tap above it. The rail
# feeds the mirror sources, so its drop sets part of the mirror error.
rect m3 -0.5 $y_vdd $xp [expr {$y_vdd + 1.2}]
rect m4 -0.5 $y_vdd $xp [expr {$y_vdd + 1.2}]
via3 -0.3 [expr {$y_vdd + 0.15}] [expr {$xp - 0.2}] [expr {$y_vdd + 1.05}]
set nt1 [rail_ntap -1.2 $xp $y_vdd]

# A second n-tap under the pfets, tied up the left edge
set nd1 [expr {$y_p - $wp / 2.0 - 1.2}]
set nd0 [expr {$nd1 - 0.5}]
ntap -1.2 $nd0 $xp $nd1
rect m1 -1.14 $nd0 -0.64 $nt1
rect nwell -1.6 [expr {$nd0 - 0.4}] [expr {$xp + 0.3}] [expr {$nt1 + 0.4}]

# VSS rail under the nfets and capacitors, across the resistor column
rect m3 -0.5 [expr {$y_vss - 1.2}] $x_end $y_vss

# p-tap under the rail, strapped to it on metal2, up to the resistor column
set x_tap1 [expr {$x_res0 - 1.0}]
ptap -1.2 $pt0 $x_tap1 $pt1
via1 0.3 [expr {$pt0 + 0.12}] [expr {$x_tap1 - 0.3}] [expr {$pt1 - 0.12}]
rect m2 0.3 [expr {$pt0 + 0.09}] [expr {$x_tap1 - 0.3}] [expr {$y_vss - 0.75}]
via2 0.3 [expr {$y_vss - 1.1}] [expr {$x_tap1 - 0.3}] [expr {$y_vss - 0.8}]

# A second p-tap over the nfets keeps every n-diffusion within the latch-up
# distance, tied down the left edge
set pu0 [expr {$y_n + $wn / 2.0 + 1.2}]
set pu1 [expr {$pu0 + 0.5}]
ptap -1.2 $pu0 $xn $pu1
rect m1 -1.14 $pt0 -0.64 $pu1

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
foreach net $ports {
    lassign [dict get $tracks $net] t0 t1
    label_on $net m3 -0.5 $t0 0.5 $t1
}
label_on VDD m3 -0.5 $y_vdd 1.5 [expr {$y_vdd + 1.2}]
label_on VSS m3 -0.5 [expr {$y_vss - 1.2}] 1.5 $y_vss

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
write_layout $top [info script]
