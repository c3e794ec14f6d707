source [file join [file dirname [info script]] devices.tcl]

# One row of the array: VSS on the lower edge, VDD on the upper edge, each shared with the mirrored
# row beyond it. The right edge abuts the row tail (6.38 um left of the array's origin): WL leaves on
# Metal3 at the array's WL track, and the PD strap reaches 0.95 um past the edge onto the tail's PD pad.
set height 3.37
set y_wl   0.39              ;# array WL track
set y_pd0  1.69              ;# tail PD pad
set y_pd1  1.94
set y_n    0.30              ;# NMOS bottom
set y_p    3.08              ;# PMOS top
set y_pn   3.00              ;# NAND PMOS top, its drains clear of the rail
set y_gc   1.17              ;# NAND gate contacts
set l_wl   0.20              ;# MP4 length

start rowdrv

# TAPS
set x_tap1 0.50
ptap $x_tap1 0
ntap $x_tap1 $height

# NAND3: PB PA WLE from VSS to WN, WLE nearest the output
set x_nand 1.10
set nstack [chain n $x_nand $y_n 0.6 0.13 3]
set pnand  [mos p $x_nand [expr {$y_pn - 0.3}] 0.9 0.13 3]
lassign [dict get $pnand sd] s0 s1 s2 s3
lassign [dict get $pnand gate] g_pb g_pa g_wle
foreach g [list $g_pb $g_pa $g_wle] {
    rect poly [expr {$g - 0.065}] [dict get $nstack top] [expr {$g + 0.065}] [dict get $pnand bot]
    polycon $g $y_gc
    via1 $g [expr {$y_gc + 0.30}] 0.30
}
vwire m1 $s0 [expr {$y_n + 0.3}] 0
foreach x [list $s0 $s2] { vwire m1 $x [expr {$y_pn - 0.15}] $height }

# WN: both PMOS drains and the stack output, round the right of the NAND to the inverter gate
set y_wnbar [expr {$y_pn - 0.3 - 0.36}]
set x_wn [expr {$s3 + 0.35}]
foreach x [list $s1 $s3] { vwire m1 $x $y_wnbar [expr {$y_pn - 0.15}] }
hwire m1 $s1 $x_wn $y_wnbar
hwire m1 $s3 $x_wn [expr {$y_n + 0.3}]
vwire m1 $x_wn [expr {$y_n + 0.3}] $y_wnbar

# WL INVERTER
# MP4 in two fingers around the WL drain; MN4 below that drain, its gate joined to MP4's bar.
set x_inv [expr {$s3 + 0.60}]
set mp4 [mos p $x_inv [expr {$y_p - 1.25}] 2.5 $l_wl 2]
lassign [dict get $mp4 sd] p0 p1 p2
set y_wn [joingates $mp4 bot $p0]
hwire m1 $x_wn $p0 $y_wn
set mn4 [mos n [expr {$p1 - 0.15}] $y_n 0.8 0.13 1]
lassign [dict get $mn4 sd] q0 q1
set g_mn4 [lindex [dict get $mn4 gate] 0]
rect poly [expr {$g_mn4 - 0.065}] [dict get $mn4 top] [expr {$g_mn4 + 0.065}] $y_wn
foreach x [list $p0 $p2] { vwire m1 $x [expr {$y_p - 0.6}] $height }
vwire m1 $q1 [expr {$y_n + 0.4}] 0

# WL: a 0.30 um strap from drain to drain, two Via1 and two Via2 down to the Metal3 track
vwire m1 $p1 [expr {$y_n + 0.35}] [expr {$y_p - 1.0}] 0.30
via1 $p1 0.72 0.30
via1 $p1 1.17 0.30
vwire m2 $p1 $y_wl 1.17 0.30
via2 $p1 $y_wl
via2 [expr {$p1 + 0.45}] $y_wl
hwire m2 $p1 [expr {$p1 + 0.45}] $y_wl 0.38
hwire m3 $p1 [expr {$p1 + 0.45}] $y_wl 0.38

# TAPS between the inverter and the tie-high
set x_tap2 [expr {$p2 + 0.71}]
ptap $x_tap2 0
ntap $x_tap2 $height

# TIE-HIGH: MN5 diode holds T1 low, MP5 lifts T2, MN6 pulls T3 low, MP6 holds PD at VDD
set x_tie [expr {$x_tap2 + 0.55}]
set ntie [mos n $x_tie 0.40 0.30 0.13 2]
lassign [dict get $ntie sd] a0 a1 a2
lassign [dict get $ntie gate] g_t1 g_t2
set mp5 [mos p $x_tie 2.00 0.15 0.13 1]
lassign [dict get $mp5 sd] b0 b1
set mp6 [mos p [expr {$b1 + 0.40}] 1.90 0.5 0.13 1]
lassign [dict get $mp6 sd] c0 c1
set g_t3 [lindex [dict get $mp6 gate] 0]
set y_t1 1.10 ; set y_t2 1.60 ; set y_t3 1.10
set y_nt [expr {([dict get $ntie y0] + [dict get $ntie y1]) / 2}]

# T1: MN5 and MP5 on one gate, the contact beside MN5's drain
rect poly [expr {$g_t1 - 0.065}] [dict get $ntie top] [expr {$g_t1 + 0.065}] [dict get $mp5 bot]
polycon $g_t1 $y_t1
vwire m1 $a0 $y_nt $y_t1
hwire m1 $a0 $g_t1 $y_t1 0.30
# T2: MP5 drain down to MN6 gate
rect poly [expr {$g_t2 - 0.065}] [dict get $ntie top] [expr {$g_t2 + 0.065}] $y_t2
polycon $g_t2 $y_t2
vwire m1 $b0 $y_t2 [dict get $mp5 y1]
hwire m1 $b0 $g_t2 $y_t2
# T3: MN6 drain up to MP6 gate
rect poly [expr {$g_t3 - 0.065}] $y_t3 [expr {$g_t3 + 0.065}] [dict get $mp6 bot]
polycon $g_t3 $y_t3
vwire m1 $a2 $y_nt $y_t3
hwire m1 $a2 $g_t3 $y_t3 0.30
# rails
vwire m1 $a1 $y_nt 0
foreach x [list $b1 $c0] { vwire m1 $x 2.10 $height }

# PD strap onto the tail's pad
set width [expr {[dict get $mp6 x1] + 0.32}]
vwire m1 $c1 $y_pd0 2.20
rect m1 [expr {$c1 - 0.08}] $y_pd0 [expr {$width + 0.95}] $y_pd1

# WL track to the edge
rect m3 [expr {$p1 - 0.19}] [expr {$y_wl - 0.15}] $width [expr {$y_wl + 0.15}]

# RAILS AND WELL
rect m1 0 -0.15 $width 0.15
rect m1 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
rect nwell 0 [expr {$y_p - 1.25 - 0.31}] $width [expr {$height + 0.50}]

# PORTS
rect m2 [expr {$g_wle - 0.10}] 0 [expr {$g_wle + 0.10}] $height
foreach {name x} [list PB $g_pb PA $g_pa] {
    rect m2 [expr {$x - 0.10}] 0.60 [expr {$x + 0.10}] 2.70
    tag $name m2 [expr {$x - 0.10}] 2.40 [expr {$x + 0.10}] 2.60
}
tag WLE m2 [expr {$g_wle - 0.10}] 2.40 [expr {$g_wle + 0.10}] 2.60
tag WL  m3 [expr {$width - 0.30}] [expr {$y_wl - 0.10}] [expr {$width - 0.10}] [expr {$y_wl + 0.10}]
tag PD  m1 [expr {$width - 0.30}] $y_pd0 [expr {$width - 0.10}] $y_pd1
tag VDD m1 0.10 [expr {$height - 0.15}] 0.30 [expr {$height + 0.15}]
tag VSS m1 0.10 -0.15 0.30 0.15
puts [format "rowdrv %.2f x %.2f um" $width $height]
finish rowdrv
quit -noprompt
