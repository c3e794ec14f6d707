source [file join [file dirname [info script]] devices.tcl]

# One bitslice, 17.6 um: the DL half on the left, the DLB half its mirror image.
# DL and DLB run through the cell in Metal2, 0.51 um either side of the centre, where the colmux
# above and the sense amplifier meet them.
set width 17.6
set x_dl  8.29
set x_dlb [expr {$width - $x_dl}]

# ROWS (y, um)
set y_vss  0.40
set y_n    1.00 ;# NMOS bottoms
set y_ga   2.40 ;# GA and GB: pull-down gate bars
set y_aen  2.90
set y_dn   3.40
set y_d    3.90
set y_ae   4.40
set y_pch  4.90
set y_ret  5.40
set y_p1   5.75 ;# inverters, NORs, precharge
set y_p2   6.75 ;# cross-coupled pair, MP7, MPH
set y_vdd  9.10
set y_vv   9.58
set height 9.90

proc hline {y} {
    global width
    rect m1 0 [expr {$y - 0.10}] $width [expr {$y + 0.10}]
}

# gate poly from an NMOS to a PMOS of the same input, with its contact on a line
proc pair {nmos pmos k y} {
    set g [lindex [dict get $nmos gate] $k]
    vpoly $g [dict get $nmos top] [dict get $pmos bot]
    polycon $g $y
}

start wrdrv

# RAILS AND LINES
rect m1 0 [expr {$y_vss - 0.20}] $width [expr {$y_vss + 0.20}]
rect m1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
rect m1 0.25 [expr {$y_vv - 0.15}] [expr {$width - 0.25}] [expr {$y_vv + 0.15}]
foreach y [list $y_d $y_ae $y_pch $y_ret] { hline $y }

# AE AND D INVERTERS (left end): VSS | in | out over VDD or VDDV | in | out
foreach {x0 line out_line src} [list 0.50 $y_ae $y_aen vdd 1.80 $y_d $y_dn vddv] {
    set n [mos n $x0 $y_n 0.15 0.13 1]
    set p [mosx p $x0 $y_p1 0.3 0.13 1 {} 0.57]
    pair $n $p 0 $line
    lassign [dict get $n sd] s o
    set yn [expr {$y_n + 0.075}]
    set yp [expr {$y_p1 + 0.15}]
    vwire m1 $s $yn $y_vss
    via1 $o $yn 0.30
    via1 $o $yp 0.30
    vwire m2 $o $yn $yp
    via1 $o $out_line 0.30
    if {$src eq "vdd"} {
        vwire m1 $s $yp $y_vdd
    } else {
        via1 $s $yp 0.30
        vwire m2 $s $yp $y_vv
        via1 $s $y_vv 0.30
    }
}
rect m1 1.07 [expr {$y_aen - 0.10}] [expr {$width - 3.455}] [expr {$y_aen + 0.10}]
rect m1 2.37 [expr {$y_dn - 0.10}] 4.115 [expr {$y_dn + 0.10}]

# GA AND GB NORs: NMOS VSS | AEN | out | data | VSS, PMOS VDDV | AEN | (NA) | data | out
proc nor {mirror} {
    foreach v [info globals] { global $v }
    if {$mirror} { place $width 0 1 } else { place 0 0 0 }
    set n [mos n 3.20 $y_n 0.6 0.13 2]
    set p [mosx p 3.20 $y_p1 1.2 0.13 2 {1}]
    lassign [dict get $n sd] c0 c1 c2
    pair $n $p 0 $y_aen
    pair $n $p 1 [expr {$mirror ? $y_d : $y_dn}]
    set yn [expr {$y_n + 0.15}]
    set yp [expr {$y_p1 + 0.30}]
    foreach c [list $c0 $c2] { vwire m1 $c $yn $y_vss }
    via1 $c0 $yp 0.30
    vwire m2 $c0 $yp $y_vv
    via1 $c0 $y_vv 0.30
    # output to the pull-down gate bar
    via1 $c1 $yn 0.30
    vwire m2 $c1 $yn $y_ga
    via1 $c1 $y_ga 0.30
    via1 $c2 $yp 0.30
    vwire m2 $c2 $yp $y_ga
    via1 $c2 $y_ga 0.30
    hwire m1 $c1 7.27 $y_ga
    rect poly 6.95 [expr {$y_ga - 0.15}] 8.61 [expr {$y_ga + 0.15}]
    foreach g {7.015 7.525 8.035 8.545} { vpoly $g [expr {$y_n + 1.18}] $y_ga }
    polycon 7.27 $y_ga
}
nor 0
nor 1
place 0 0 0

# PULL-DOWNS: VSS | DL | VSS | DL | VSS | DLB | VSS | DLB | VSS, 1 um fingers
mos n 6.61 $y_n 8.0 0.13 8
set ym [expr {$y_n + 0.5}]
foreach x {6.76 7.78 8.80 9.82 10.84} { vwire m1 $x $ym $y_vss }
foreach {xa xb} [list 7.27 $x_dl $x_dlb 10.33] {
    via1 $xa $ym 0.30
    via1 $xb $ym 0.30
    hwire m2 $xa $xb $ym
}

# PRECHARGE AND EQUALIZE: VDD | PCH_N | DL | PCH_N | DLB | PCH_N | VDD
set pre [mosx p 7.12 $y_p1 0.9 0.13 3 {} 1.02]
foreach g [dict get $pre gate] {
    vpoly $g $y_pch [dict get $pre bot]
    polycon $g $y_pch
}
set yp [expr {$y_p1 + 0.15}]
foreach x {7.27 10.33} { vwire m1 $x $yp $y_vdd }
foreach x [list $x_dl $x_dlb] { via1 $x $yp 0.30 }

# CROSS-COUPLED PAIR: DL | DLB | XH | DL | DLB, gates taken up to DLB and DL
set cross [mos p 8.14 $y_p2 1.2 0.13 2]
lassign [dict get $cross gate] g8 g9
set yx [expr {$y_p2 + 0.30}]
foreach x [list $x_dl $x_dlb] {
    vwire m1 $x [expr {$y_p2 - 0.20}] $yx
    via1 $x [expr {$y_p2 - 0.20}] 0.30
}
vpoly $g8 [dict get $cross top] 7.60
polycon $g8 7.60
hwire m1 $g8 $x_dlb 7.60
via1 $x_dlb 7.60 0.30
vpoly $g9 [dict get $cross top] 8.10
polycon $g9 8.10
hwire m1 $x_dl $g9 8.10
via1 $x_dl 8.10 0.30

# MP7: VDDV | AEN | XH, XH over to the pair in Metal3
set mp7 [mos p 6.0 $y_p2 1.0 0.13 1]
vpoly 6.405 $y_aen [dict get $mp7 bot]
polycon 6.405 $y_aen
via1 6.15 [expr {$y_p2 + 0.25}] 0.30
vwire m2 6.15 [expr {$y_p2 + 0.25}] $y_vv
via1 6.15 $y_vv 0.30
stack 6.66 [expr {$y_p2 + 0.80}] 3
stack 8.80 $yx 3
hwire m3 6.66 8.80 [expr {$y_p2 + 0.80}]
vwire m3 8.80 $yx [expr {$y_p2 + 0.80}]

# MPH: VDD | RET | VDDV
set mph [mosx p 10.755 $y_p2 2.0 0.2 1 {} 0.58]
vpoly 11.195 $y_ret [dict get $mph bot] 0.20
polycon 11.195 $y_ret
vwire m1 10.905 [expr {$y_p2 + 1.0}] $y_vdd
via1 11.485 [expr {$y_p2 + 1.85}] 0.30
vwire m2 11.485 [expr {$y_p2 + 1.85}] $y_vv
via1 11.485 $y_vv 0.30

# DL AND DLB through the cell
foreach x [list $x_dl $x_dlb] { rect m2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $height }

# TAPS AND WELL
foreach x {1.50 5.50 12.10 16.10} { ptap $x $y_vss }
foreach x {1.00 5.00 8.80 12.60 16.60} { ntap $x $y_vdd }
rect nwell 0 [expr {$y_p1 - 0.31}] $width [expr {$y_vdd + 0.50}]

# PORTS
tag D     m1 0.10 [expr {$y_d - 0.10}] 0.30 [expr {$y_d + 0.10}]
tag AE    m1 0.10 [expr {$y_ae - 0.10}] 0.30 [expr {$y_ae + 0.10}]
tag PCH_N m1 0.10 [expr {$y_pch - 0.10}] 0.30 [expr {$y_pch + 0.10}]
tag RET   m1 0.10 [expr {$y_ret - 0.10}] 0.30 [expr {$y_ret + 0.10}]
tag DL    m2 [expr {$x_dl - 0.10}] [expr {$height - 0.30}] [expr {$x_dl + 0.10}] [expr {$height - 0.10}]
tag DLB   m2 [expr {$x_dlb - 0.10}] [expr {$height - 0.30}] [expr {$x_dlb + 0.10}] [expr {$height - 0.10}]
tag VDD   m1 0.10 [expr {$y_vdd - 0.15}] 0.30 [expr {$y_vdd + 0.15}]
tag VSS   m1 0.10 [expr {$y_vss - 0.20}] 0.30 [expr {$y_vss + 0.20}]
finish wrdrv
quit -noprompt
