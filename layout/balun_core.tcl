# ==============================================================================
# balun_core.tcl  layout of the CG+CS balun core
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes (equal to spice/balun_core.spice)
# ------------------------------------------------------------------------------
set m1_w      5
set m1_nf     13
set m1r_nf    2
set m2_w      5
set m2_nf     24
set res_w     8
set res_l     9.35
set res_order {R1 R2 R1 R2 R1}
set res_chain [dict create R1 {VDD P1 P2 OUTP} R2 {VDD N1 OUTN}]
set cg1_side  44.5
set cc_side   31.5
set cbal_side 6.8
set rb_w      1
set rb_l      30

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------
set top       balun_core
set split     0.5
set res_pitch [expr {$res_w + 1.0}]
set lane_w    1.0
set lane_step 1.6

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
    set count [llength $positions]
    # outputs at the outer ends of the row
    if {$name eq "R2"} {set positions [lreverse $positions]}
    for {set n 0} {$n < $count} {incr n} {
        set pos [lindex $positions $n]
        set from_out $n
        set a [lindex $chain end-[expr {$n + 1}]]
        set b [lindex $chain end-$n]
        if {$from_out % 2 == 0} {
            dict set units $pos [list $name $a $b]
        } else {
            dict set units $pos [list $name $b $a]
        }
    }
}

set lanes_bot {}
set lanes_top {}
dict for {pos unit} $units {
    lassign $unit name net_top net_bot
    if {$net_top ni $lanes_top} {lappend lanes_top $net_top}
    if {$net_bot ni {OUTP OUTN} && $net_bot ni $lanes_bot} {lappend lanes_bot $net_bot}
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# M1 and its replica share gate and source, so they are one row with the
# replica's drain in the middle, strapped to the gate. Each row ends in a
# dummy finger shorted to the stripe beside it.
proc half_roles {fingers} {
    set r {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend r [expr {($fingers - $i) % 2 ? "D" : "S"}]
    }
    return $r
}
set left  [expr {$m1_nf / 2}]
set right [expr {$m1_nf - $left}]
set m1_roles [half_roles $left]
lappend m1_roles S
for {set i 1} {$i < $m1r_nf} {incr i} {lappend m1_roles [expr {$i % 2 ? "G" : "S"}]}
if {[lindex $m1_roles end] ne "S"} {lappend m1_roles S}
set m1_roles [concat $m1_roles [lrange [lreverse [concat [half_roles $right] S]] 1 end]]
set m1_roles [concat X[lindex $m1_roles 0] $m1_roles X[lindex $m1_roles end]]

set m2_roles {S}
for {set i 0} {$i < $m2_nf} {incr i} {lappend m2_roles [expr {$i % 2 ? "S" : "D"}]}
set m2_roles [concat X[lindex $m2_roles 0] $m2_roles X[lindex $m2_roles end]]

set pos_p [lindex [lsort -integer [dict keys [dict filter $units script {k v} {expr {[lindex $v 2] eq "OUTP"}}]]] 0]
set pos_n [lindex [lsort -integer [dict keys [dict filter $units script {k v} {expr {[lindex $v 2] eq "OUTN"}}]]] 0]
set x_m1 [expr {$pos_p * $res_pitch}]
set x_m2 [expr {$pos_n * $res_pitch}]

set g1 [mos_row $top ${top}_m1 sky130_fd_pr__nfet_01v8 $x_m1 0 $m1_w 0.15 $m1_roles right $split]
set g2 [mos_row $top ${top}_m2 sky130_fd_pr__nfet_01v8 $x_m2 0 $m2_w 0.15 $m2_roles left $split]
dict with g1 {
    set m1_xa $xa ; set m1_xb $xb ; set m1_cx1 $cx1 ; set m1_cx2 $cx2 ; set m1_yc1 $yc1
}
dict with g2 {
    set m2_xa $xa ; set m2_xb $xb ; set m2_cx1 $cx1 ; set m2_cx2 $cx2 ; set m2_yc0 $yc0
}
if {$m2_cx1 - $m1_cx2 < 6.0} {error "M1 and M2 rows overlap"}

set yhi  [expr {max($m1_w, $m2_w) / 2.0}]
set ylo  [expr {-$yhi}]

# Body ties under both rows
set tap_y0 [expr {$ylo - 1.8}]
set tap_y1 [expr {$ylo - 1.3}]
ptap [expr {$m1_xa - 0.5}] $tap_y0 [expr {$m2_xb + 0.5}] $tap_y1

# ------------------------------------------------------------------------------
# Source side: RFIN under M1, VSS under M2
# ------------------------------------------------------------------------------
set y_bus [expr {$ylo - 4.5}]
set rf_x0 $m1_xa
set rf_x1 $m1_xb
rect m3 $rf_x0 $y_bus $rf_x1 [expr {$split - 0.35}]

set vss_x0 $m2_xa
set vss_x1 [expr {$m2_xb + $cbal_side + 4.0}]
rect m3 $vss_x0 $y_bus $vss_x1 [expr {$split - 0.35}]

# body ties into the VSS bus through the rows of vias under M2
via1 [expr {$m2_xa + 0.2}] [expr {$tap_y0 + 0.12}] [expr {$m2_xb - 0.2}] [expr {$tap_y1 - 0.12}]
via2 [expr {$m2_xa + 0.2}] [expr {$tap_y0 + 0.08}] [expr {$m2_xb - 0.2}] [expr {$tap_y1 - 0.08}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The generated MIM keeps its capacitor left of centre and a bottom plate
# strap on the right.
proc mim_center {side x_left y_top} {
    return [list [expr {$x_left + $side / 2.0 + 0.93}] [expr {$y_top - $side / 2.0 - 0.2}]]
}

# Cc hangs under the RFIN band, its bottom plate merged into it
lassign [mim_center $cc_side [expr {$m1_xb + 0.93 - $cc_side - 1.86}] [expr {$y_bus + 0.5}]] cc_x cc_y
place $top ${top}_cc sky130_fd_pr__cap_mim_m3_1 [list w $cc_side l $cc_side] $cc_x $cc_y
set cc_top_x1 [expr {$cc_x + $cc_side / 2.0 - 0.925}]
set cc_top_y1 [expr {$cc_y + $cc_side / 2.0 - 0.195}]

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

# CG1 hangs under the VSS bus, its bottom plate merged into it
set cg1_left [expr {$x_rb + 2.0}]
lassign [mim_center $cg1_side $cg1_left [expr {$y_bus + 0.5}]] cg1_x cg1_y
place $top ${top}_cg1 sky130_fd_pr__cap_mim_m3_1 [list w $cg1_side l $cg1_side] $cg1_x $cg1_y
set vss_x1 [expr {max($vss_x1, $cg1_x + $cg1_side / 2.0 + 0.93)}]
rect m3 $vss_x0 $y_bus $vss_x1 [expr {$y_bus + 1.0}]

# metal4 on the bus, clear of the CG1 tap and of Cbal's bottom strap
set cg1_top_x0 [expr {$cg1_x - $cg1_side / 2.0 - 0.535}]
set cg1_top_y1 [expr {$cg1_y + $cg1_side / 2.0 - 0.195}]
via3 [expr {$cg1_top_x0 + 4.0}] [expr {$y_bus + 0.7}] [expr {$vss_x1 - 0.2}] [expr {$split - 1.3}]
set strap_x0 [expr {$cg1_x + $cg1_side / 2.0 + 0.43}]
rect m4 $strap_x0 [expr {$y_bus - 0.5}] [expr {$strap_x0 + 0.48}] [expr {$y_bus + 1.0}]

# Cbal beside M2, bottom plate on the VSS bus, top plate on the OUTN band
lassign [mim_center $cbal_side [expr {$m2_xb + 1.5}] [expr {$split - 0.5 + $cbal_side + 0.4}]] cb_x cb_y
place $top ${top}_cbal sky130_fd_pr__cap_mim_m3_1 [list w $cbal_side l $cbal_side] $cb_x $cb_y
set cb_top_x0 [expr {$cb_x - $cbal_side / 2.0 - 0.535}]
via3 [expr {$m2_xb - 2.0}] [expr {$split + 0.9}] [expr {$m2_xb - 0.2}] [expr {$split + 2.0}]
rect m4 [expr {$m2_xb - 2.0}] [expr {$split + 0.85}] [expr {$cb_top_x0 + 1.0}] [expr {$split + 2.05}]

# ------------------------------------------------------------------------------
# Resistor row and lanes
# ------------------------------------------------------------------------------
set head_in  [expr {$res_l / 2.0 + 0.055}]
set head_out [expr {$res_l / 2.0 + 2.1}]
set y_band  [expr {$m1_yc1 + 3.0}]
set cb_m3_top [expr {$split - 0.5 + $cbal_side + 0.4}]
set y_lane0 [expr {max($y_band + 0.8, $cb_m3_top + 1.6)}]
set y_res   [expr {$y_lane0 + [llength $lanes_bot] * $lane_step + 0.5 + $head_out}]
set y_top0  [expr {$y_res + $head_out + 0.8}]

# output bands over the drains, up to the drops
rect m3 $m1_xa [expr {$split + 0.3}] $m1_xb $y_band
rect m3 $m2_xa [expr {$split + 0.3}] $m2_xb $y_band

proc lane_y {y0 i} {
    global lane_step lane_w
    set a [expr {$y0 + $i * $lane_step}]
    return [list $a [expr {$a + $lane_w}]]
}

set x_row0 [expr {-$res_w / 2.0}]
set x_row1 [expr {([llength $res_order] - 1) * $res_pitch + $res_w / 2.0}]
foreach {i net} [concat {*}[lmap n $lanes_bot {list [lsearch $lanes_bot $n] $n}]] {
    lassign [lane_y $y_lane0 $i] a b
    rect m3 $x_row0 $a $x_row1 $b
}
foreach {i net} [concat {*}[lmap n $lanes_top {list [lsearch $lanes_top $n] $n}]] {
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
    rect m2 [expr {$xu - 1.0}] [expr {$y_res + $head_out - 0.5}] [expr {$xu + 1.0}] $b
    via2 [expr {$xu - 0.95}] [expr {$a + 0.05}] [expr {$xu + 0.95}] [expr {$b - 0.05}]

    # bottom head to its lane, or down to the drain band
    if {$net_bot in {OUTP OUTN}} {
        rect m2 [expr {$xu - 1.0}] [expr {$y_band - 1.5}] [expr {$xu + 1.0}] [expr {$y_res - $head_out + 0.5}]
        via2 [expr {$xu - 0.95}] [expr {$y_band - 1.45}] [expr {$xu + 0.95}] [expr {$y_band - 0.35}]
        label_on $net_bot m3 [expr {$xu - 0.95}] [expr {$y_band - 1.45}] [expr {$xu + 0.95}] [expr {$y_band - 0.35}]
    } else {
        set i [lsearch $lanes_bot $net_bot]
        lassign [lane_y $y_lane0 $i] a b
        rect m2 [expr {$xu - 1.0}] $a [expr {$xu + 1.0}] [expr {$y_res - $head_out + 0.5}]
        via2 [expr {$xu - 0.95}] [expr {$a + 0.05}] [expr {$xu + 0.95}] [expr {$b - 0.05}]
    }
}

# A supply lane under the row joins the top one at the right end
if {"VDD" in $lanes_bot} {
    lassign [lane_y $y_lane0 [lsearch $lanes_bot VDD]] a b
    lassign [lane_y $y_top0 [lsearch $lanes_top VDD]] c d
    via3 [expr {$x_row1 - 0.9}] [expr {$a + 0.1}] [expr {$x_row1 - 0.1}] [expr {$b - 0.1}]
    via3 [expr {$x_row1 - 0.9}] [expr {$c + 0.1}] [expr {$x_row1 - 0.1}] [expr {$d - 0.1}]
    rect m4 [expr {$x_row1 - 1.0}] $a $x_row1 $d
}
lassign [lane_y $y_top0 [lsearch $lanes_top VDD]] a b
label_on VDD m3 $x_row0 $a [expr {$x_row0 + 2.0}] $b

# ------------------------------------------------------------------------------
# VG1: M1 gate column, replica drain and the CG1 top plate over metal5
# ------------------------------------------------------------------------------
set vg_y0 [expr {$m1_yc1 - 1.5}]
set vg_y1 [expr {$m1_yc1 + 0.2}]
rect m2 $m1_cx1 $vg_y0 [expr {$m1_cx1 + 1.8}] $vg_y1
via2 [expr {$m1_cx1 + 0.6}] [expr {$vg_y0 + 0.1}] [expr {$m1_cx1 + 1.75}] [expr {$vg_y1 - 0.1}]
via3 [expr {$m1_cx1 + 0.6}] [expr {$vg_y0 + 0.1}] [expr {$m1_cx1 + 1.75}] [expr {$vg_y1 - 0.1}]
via4 [expr {$m1_cx1 + 0.5}] [expr {$vg_y0 + 0.2}] [expr {$m1_cx1 + 1.75}] [expr {$vg_y1 - 0.2}]
label_on VG1 m2 $m1_cx1 $vg_y0 $m1_cx2 $vg_y1

# CG1's top plate is tapped just above the capacitor, because via4 may not
# land on the generated plate contacts
rect m4 [expr {$cg1_top_x0 + 0.5}] [expr {$cg1_top_y1 - 1.0}] [expr {$cg1_top_x0 + 3.2}] [expr {$y_bus + 2.2}]
via4 [expr {$cg1_top_x0 + 0.7}] [expr {$y_bus + 0.8}] [expr {$cg1_top_x0 + 3.0}] [expr {$y_bus + 2.0}]
rect m5 [expr {$cg1_top_x0 + 0.5}] [expr {$y_bus + 0.6}] [expr {$cg1_top_x0 + 3.2}] $vg_y1
rect m5 [expr {$m1_cx1 + 0.3}] [expr {$vg_y0 + 0.0}] [expr {$cg1_top_x0 + 3.2}] $vg_y1

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
label_on RFIN m3 $rf_x0 [expr {$y_bus + 0.2}] $rf_x1 [expr {$y_bus + 1.2}]
label_on VSS m4 [expr {$cg1_top_x0 + 4.5}] [expr {$y_bus + 0.8}] [expr {$vss_x1 - 0.5}] [expr {$y_bus + 2.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
set out [file normalize [file join [file dirname [info script]] .. build layout $top.gds]]
file mkdir [file dirname $out]
gds write $out
puts "layout: wrote $out"
if {![info exists keep_open]} {quit -noprompt}
