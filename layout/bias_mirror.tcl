# ==============================================================================
# bias_mirror.tcl  layout of the balun and self-test bias
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Devices (equal to spice/bias_mirror.spice)
# ------------------------------------------------------------------------------
# name  generator  finger width  length  stripes  gate
# Stripes give each source/drain stripe's net from left to right: R is the
# supply rail, XR and X:net the outer stripe of an end dummy. Each device
# keeps the schematic's finger width. The balun mirror sits as M2 part, M1
# half, diode, M1 half, M2 part, so that the ratios share one centroid.
# The M2 feed has 13 fingers, split 7 and 6.
set pfets {
    Mbp2a pfet 10   1    {XR R VG2 R VG2 R VG2 R VG2 X:VG2}    PBAL
    Mbp1a pfet 10   1    {XR R VG1 R VG1 R VG1 R VG1 X:VG1}    PBAL
    Mbp0  pfet 10   1    {XR R PBAL R XR}                      PBAL
    Mbp1b pfet 10   1    {X:VG1 VG1 R VG1 R VG1 R VG1 R XR}    PBAL
    Mbp2b pfet 10   1    {XR R VG2 R VG2 R VG2 R XR}           PBAL
    Menp  pfet 1    0.15 {R DETB}                              DET_EN
    Mtoff pfet 1    0.15 {R PTEST}                             DET_EN
    Mboff pfet 1    0.15 {R IBLEED}                            DET_EN
    Mtd   pfet 10   1    {XR R PTEST X:PTEST}                  PTEST
    Mvp   pfet 10   1    {XR R VBD R VBD R XR}                 PTEST
    Mbp   pfet 16   1    {XR R BLDRN X:BLDRN}                  PTEST
}
set nfets {
    Mbn   nfet 10   1    {XR R PBAL X:PBAL}                    IREF
    Mref  nfet 10   1    {X:IREF IREF R XR}                    IREF
    Mtm   nfet 2    1    {XR R NTEST X:NTEST}                  IREF
    M2r   nfet 5    0.15 {XR R VG2 R XR}                       VG2
    Menn  nfet 0.5  0.15 {R DETB}                              DET_EN
    Mtsw  nfet 2    0.15 {NTEST PTEST}                         DET_EN
    Mvd   nfet 3    1.5  {R VBD}                               VBD
    Mvoff nfet 1    0.15 {R VBD}                               DETB
    Mbd   nfet 16   10   {R BLDRN}                             IBLEED
    Mbsw  nfet 1    0.15 {BLDRN IBLEED}                        DET_EN
}
set cvbd_side 15.8

# Channel tracks from the top; VBD is lowest, so that the capacitor's strap
# meets no stub from the pfet row
set nets {IREF PBAL VG1 VG2 NTEST PTEST DET_EN DETB BLDRN IBLEED VBD}
set ports {IREF DET_EN VG1 VG2 VBD IBLEED}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set top        bias_mirror
set gap        1.2
set track_w    0.6
set track_step 1.0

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

set wn [widest $nfets]
set wp [widest $pfets]
set y_n 0.0
set y_vss [expr {$y_n - $wn / 2.0 - 1.3}]
set y_ch0 [expr {$y_n + $wn / 2.0 + 1.9}]
set y_ch1 [expr {$y_ch0 + [llength $nets] * $track_step}]
set y_p   [expr {$y_ch1 + 1.5 + $wp / 2.0 + 0.92}]
set y_vdd [expr {$y_p + $wp / 2.0 + 1.3}]

set tracks {}
set i 0
foreach net $nets {
    set t1 [expr {$y_ch1 - $i * $track_step - ($track_step - $track_w) / 2.0}]
    dict set tracks $net [list [expr {$t1 - $track_w}] $t1]
    incr i
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
proc draw_row {top devices y rail_y tracks gap} {
    set x 0.0
    foreach {name type fw l roles gate} $devices {
        set span [extent $type $fw $l $roles]
        set xc [expr {$x + 0.5 + $span / 2.0}]
        comb_row $top ${top}_[string tolower $name] sky130_fd_pr__${type}_01v8 \
            $xc $y $fw $l $roles $gate left $rail_y $tracks
        set x [expr {$x + $span + $gap}]
    }
    return $x
}
set xp [draw_row $top $pfets $y_p $y_vdd $tracks $gap]
set xn [draw_row $top $nfets $y_n $y_vss $tracks $gap]

# Cvbd after the nfets, bottom plate on the VSS rail, top plate up to VBD
set cv_x [expr {$xn + $cvbd_side / 2.0 + 0.93 + 0.5}]
set cv_y [expr {$y_vss - 0.7 + $cvbd_side / 2.0 + 0.2}]
place $top ${top}_cvbd sky130_fd_pr__cap_mim_m3_1 [list w $cvbd_side l $cvbd_side] $cv_x $cv_y
set cv_top_x0 [expr {$cv_x - $cvbd_side / 2.0 - 0.535}]
set cv_top_y1 [expr {$cv_y + $cvbd_side / 2.0 - 0.195}]
lassign [dict get $tracks VBD] t0 t1
rect m4 [expr {$cv_top_x0 + 0.5}] [expr {$cv_top_y1 - 1.0}] [expr {$cv_top_x0 + 2.0}] $t1
via3 [expr {$cv_top_x0 + 0.6}] [expr {$t0 + 0.1}] [expr {$cv_top_x0 + 1.9}] [expr {$t1 - 0.1}]
set x_end [expr {max($xp, $cv_x + $cvbd_side / 2.0 + 0.93) + 0.5}]

# ------------------------------------------------------------------------------
# Tracks, rails and taps
# ------------------------------------------------------------------------------
dict for {net span} $tracks {
    lassign $span t0 t1
    rect m3 -0.5 $t0 $x_end $t1
}

# VDD rail over the pfets, n-tap above it
rect m3 -0.5 $y_vdd $x_end [expr {$y_vdd + 1.2}]
set nt0 [expr {$y_vdd + 1.5}]
set nt1 [expr {$nt0 + 0.5}]
ntap -1.2 $nt0 [expr {$xp - 0.5}] $nt1
via1 0.3 [expr {$nt0 + 0.12}] [expr {$xp - 0.8}] [expr {$nt1 - 0.12}]
rect m2 0.3 [expr {$y_vdd + 0.75}] [expr {$xp - 0.8}] [expr {$nt1 - 0.09}]
via2 0.3 [expr {$y_vdd + 0.8}] [expr {$xp - 0.8}] [expr {$y_vdd + 1.1}]

# A second n-tap under the pfets, tied up the left edge
set nd1 [expr {$y_p - $wp / 2.0 - 1.2}]
set nd0 [expr {$nd1 - 0.5}]
ntap -1.2 $nd0 $xp $nd1
rect m1 -1.14 $nd0 -0.64 $nt1
rect nwell -1.6 [expr {$nd0 - 0.4}] [expr {$xp + 0.3}] [expr {$nt1 + 0.4}]

# VSS rail under the nfets, p-tap below it
rect m3 -0.5 [expr {$y_vss - 1.2}] $x_end $y_vss
set pt1 [expr {$y_vss - 1.5}]
set pt0 [expr {$pt1 - 0.5}]
ptap -1.2 $pt0 [expr {$x_end - 0.5}] $pt1

# A second p-tap over the nfets keeps every n-diffusion within the latch-up
# distance, tied down the left edge
set pu0 [expr {$y_n + $wn / 2.0 + 1.2}]
set pu1 [expr {$pu0 + 0.5}]
ptap -1.2 $pu0 $xn $pu1
rect m1 -1.14 $pt0 -0.64 $pu1
via1 0.3 [expr {$pt0 + 0.12}] [expr {$x_end - 0.8}] [expr {$pt1 - 0.12}]
rect m2 0.3 [expr {$pt0 + 0.09}] [expr {$x_end - 0.8}] [expr {$y_vss - 0.75}]
via2 0.3 [expr {$y_vss - 1.1}] [expr {$x_end - 0.8}] [expr {$y_vss - 0.8}]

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
