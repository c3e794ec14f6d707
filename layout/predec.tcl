source [file join [file dirname [info script]] devices.tcl]

# One strip: VSS rail below, VDD rail above with the n-well ties, and the switched VDDV bus under
# it that feeds every PMOS source. The inputs and their complements run across the strip on Metal3
# tracks; each gate takes its input by a Metal2 drop. Y0..Y3 leave upwards on Metal2.
set height 3.87
set y_n    0.30              ;# NMOS bottom
set y_p    3.05              ;# PMOS top
set y_gc   1.05              ;# gate contacts
set y_v1   1.35              ;# their Via1
set y_bar  1.72              ;# inverter gate bars, below the PMOS
set y_vddv 3.36              ;# VDDV bus
# Complements never run side by side: a falling A0 beside a rising A0N would slow it twice over.
array set track {RET 0.25 EN 0.76 A1N 1.85 A0 2.36 A1 2.87 A0N 3.38}
array set reach {}

start predec

# Metal2 drop from y onto an input track; each track runs only as far as its drops
proc land {x y net} {
    global track reach
    vwire m2 $x $y $track($net) 0.30
    via2 $x $track($net) 0.30
    lappend reach($net) $x
}

# Gate contact with its Via1 and a drop
proc drop {x net} {
    global y_gc y_v1
    polycon $x $y_gc
    via1 $x $y_v1 0.30
    land $x $y_v1 $net
}

proc taps {x} {
    global height
    ptap $x 0
    ntap $x $height
}

# Gate poly from an NMOS up to the PMOS above it
proc riser {x ndev pdev} {
    rect poly [expr {$x - 0.065}] [dict get $ndev top] [expr {$x + 0.065}] [dict get $pdev bot]
}

set x 0.50
taps $x

# HEADER MPH: VDDV | RET | VDD | RET | VDDV | RET | VDD | RET | VDDV; the VDDV columns meet below
# the fingers
set x [expr {$x + 1.00}]
set mph [mos p $x [expr {$y_p - 1.0}] 4.0 0.20 4]
lassign [dict get $mph sd] h0 h1 h2 h3 h4
set x_ret [expr {$h0 - 0.45}]
joingates $mph bot $x_ret
via1 $x_ret $y_v1 0.30
vwire m1 $x_ret $y_v1 $y_bar 0.26
land $x_ret $y_v1 RET
foreach xs [list $h0 $h2 $h4] { vwire m1 $xs $y_bar [expr {$y_p - 0.5}] }
hwire m1 $h0 $h4 $y_bar
foreach xs [list $h1 $h3] { vwire m1 $xs [expr {$y_p - 0.5}] $height }
vwire m1 $h4 [expr {$y_p - 0.5}] $y_vddv
set x_bus [expr {$h4 - 0.15}]
set vddv_columns {}

# INPUT INVERTERS A1 -> A1N, A0 -> A0N
set x [expr {[dict get $mph x1] + 0.45}]
foreach {in out} {A1 A1N A0 A0N} {
    set ni [mos n $x [expr {$y_n + 0.05}] 0.3 0.13 1]
    set pi [mos p $x [expr {$y_p - 0.4}] 0.4 0.13 1]
    lassign [dict get $pi sd] i0 i1
    set g [lindex [dict get $pi gate] 0]
    riser $g $ni $pi
    drop $g $in
    vwire m1 $i0 [expr {$y_n + 0.20}] 0
    lappend vddv_columns $i0

    # output round the right of the gate's Via1
    set xo [expr {$i1 + 0.40}]
    set y_top [expr {$y_bar + 0.23}]
    vwire m1 $i1 $y_top [expr {$y_p - 0.2}]
    hwire m1 $i1 $xo $y_top
    hwire m1 $i1 $xo [expr {$y_n + 0.20}]
    vwire m1 $xo [expr {$y_n + 0.20}] $y_top
    via1 $xo $y_v1 0.30
    land $xo $y_v1 $out
    set x [expr {$i1 + 0.90}]
}
set x [expr {$x + 0.15}]
taps $x
set x [expr {$x + 0.55}]

# DECODE SLICES: NAND3 (A0 term, A1 term, EN nearest YkN), output inverter, RET clamp on Yk
set terms {{A1N A0N} {A1N A0} {A1 A0N} {A1 A0}}
for {set k 0} {$k < 4} {incr k} {
    lassign [lindex $terms $k] term1 term0
    set nstack [chain n $x $y_n 0.45 0.13 3]
    set pnand  [mos p $x [expr {$y_p - 0.3}] 0.9 0.13 3]
    lassign [dict get $pnand sd] s0 s1 s2 s3
    foreach g [dict get $pnand gate] net [list $term0 $term1 EN] {
        riser $g $nstack $pnand
        drop $g $net
    }
    vwire m1 $s0 [expr {$y_n + 0.225}] 0
    lappend vddv_columns $s0 $s2

    # YkN round the right of the NAND to the inverter's gate bar
    set y_nbar [expr {$y_p - 0.3 - 0.36}]
    set x_yn [expr {$s3 + 0.35}]
    foreach xs [list $s1 $s3] { vwire m1 $xs $y_nbar [expr {$y_p - 0.15}] }
    hwire m1 $s1 $x_yn $y_nbar
    hwire m1 $s3 $x_yn [expr {$y_n + 0.225}]
    vwire m1 $x_yn [expr {$y_n + 0.225}] $y_nbar

    # output inverter: MPY in two fingers (VDDV | Yk | VDDV), MNY in one under MPY's first gate
    set p_x [expr {$s3 + 0.60}]
    set mpy [mos p $p_x [expr {$y_p - 1.0}] 2.0 0.13 2]
    lassign [dict get $mpy sd] p0 p1 p2
    joingates $mpy bot $p0
    hwire m1 $x_yn $p0 $y_bar
    set mny [mos n $p_x $y_n 1.0 0.13 1]
    lassign [dict get $mny sd] q0 q1
    set g [lindex [dict get $mny gate] 0]
    rect poly [expr {$g - 0.065}] [dict get $mny top] [expr {$g + 0.065}] $y_bar
    vwire m1 $q0 [expr {$y_n + 0.25}] 0
    lappend vddv_columns $p0 $p2

    # Yk: drain strap, Via1 and the Metal2 output up through the top edge
    vwire m1 $p1 [expr {$y_n + 0.25}] [expr {$y_p - 0.5}] 0.30
    via1 $p1 $y_v1 0.30
    vwire m2 $p1 $y_v1 $height
    tag Y$k m2 [expr {$p1 - 0.10}] [expr {$height - 0.30}] [expr {$p1 + 0.10}] [expr {$height - 0.10}]

    # clamp MCk: Yk | RET | VSS
    set mc [mos n [expr {$p1 + 0.40}] [expr {$y_n + 0.05}] 0.3 0.13 1]
    lassign [dict get $mc sd] m0 m1
    hwire m1 $p1 $m0 [expr {$y_n + 0.20}]
    set g [lindex [dict get $mc gate] 0]
    rect poly [expr {$g - 0.065}] [dict get $mc top] [expr {$g + 0.065}] $y_gc
    drop $g RET
    vwire m1 $m1 [expr {$y_n + 0.20}] 0

    set x [expr {[dict get $mc x1] + 0.45}]
    if {$k == 1 || $k == 3} {
        set x [expr {$x + 0.15}]
        taps $x
        set x [expr {$x + 0.55}]
    }
}
set width [expr {$x - 0.05}]

# VDDV bus and the sources that hang from it
foreach xs $vddv_columns { vwire m1 $xs [expr {$y_p - 0.2}] $y_vddv }
rect m1 $x_bus [expr {$y_vddv - 0.15}] [expr {$width - 0.30}] [expr {$y_vddv + 0.15}]

# RAILS, WELL AND TRACKS
rect m1 0 -0.15 $width 0.15
rect m1 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
rect nwell 0 [expr {$y_p - 1.0 - 0.31}] $width [expr {$height + 0.50}]
foreach net [array names track] {
    set x0 [tcl::mathfunc::min {*}$reach($net)]
    set x1 [tcl::mathfunc::max {*}$reach($net)]
    hwire m3 $x0 $x1 $track($net)
}

# PORTS
foreach net {A1 A0 EN RET} {
    set x0 [tcl::mathfunc::min {*}$reach($net)]
    tag $net m3 [expr {$x0 - 0.10}] [expr {$track($net) - 0.10}] [expr {$x0 + 0.10}] [expr {$track($net) + 0.10}]
}
tag VDD m1 0.10 [expr {$height - 0.15}] 0.30 [expr {$height + 0.15}]
tag VSS m1 0.10 -0.15 0.30 0.15
puts [format "predec %.2f x %.2f um" $width $height]
finish predec
quit -noprompt
