source [file join [file dirname [info script]] devices.tcl]

# One bitslice of four columns, 17.6 um, BL and BLB on the array's Metal2 tracks.
# DL and DLB leave downwards 0.51 um either side of the centre, where the write driver takes them.
set pitch 4.40
set width [expr {4 * $pitch}]
set x_dl  8.29
set x_dlb [expr {$width - $x_dl}]

# ROWS (y, um)
set y_busb 0.40 ;# DLB bus
set y_vss  0.95 ;# between the buses, so that each has ground on one side
set y_bus  1.50 ;# DL bus
set y_n    1.75 ;# NMOS
set y_bar  2.80 ;# NMOS gate bars
set y_s0   3.35 ;# S0..S3 above, 0.5 um apart
set y_sn0  5.35 ;# S0_N..S3_N above, 0.5 um apart
set y_p    7.30 ;# PMOS
set y_vdd  8.35
set height 9.00

# BRANCH: in column coordinates, BL on its track at 1.05; S and S_N lines of column C; the
# drains go down to the bus at YBUS.
proc branch {c ybus} {
    global y_n y_p y_bar y_s0 y_sn0 height
    set n [mosx n 0.39 $y_n 1.6 0.13 2 {}]
    set p [mos p 0.39 $y_p 0.5 0.13 1]
    set ym_n [expr {$y_n + 0.4}]
    set ym_p [expr {$y_p + 0.25}]
    # NMOS gates joined above, up to S; PMOS gate down to S_N
    rect poly 0.73 [expr {$y_bar - 0.15}] 1.37 [expr {$y_bar + 0.15}]
    foreach g {0.795 1.305} { vpoly $g [dict get $n top] $y_bar }
    set ys [expr {$y_s0 + 0.5 * $c}]
    vpoly 1.05 $y_bar $ys
    polycon 1.05 $ys
    set ysn [expr {$y_sn0 + 0.5 * $c}]
    vpoly 0.795 $ysn [dict get $p bot]
    polycon 0.795 $ysn
    # bitline from the top edge to both devices
    via1 1.05 $ym_p 0.30
    via1 1.05 $ym_n 0.30
    vwire m2 1.05 $ym_n [expr {$height - 0.10}]
    # data line side: PMOS and NMOS drain at 0.54, second NMOS drain at 1.56
    via1 0.54 $ym_p 0.30
    via1 0.54 $ym_n 0.30
    via1 1.56 $ym_n 0.30
    vwire m2 0.54 $ybus $ym_p
    vwire m2 1.56 $ybus $ym_n
    via1 0.54 $ybus 0.30
    via1 1.56 $ybus 0.30
}

start colmux

# RAILS AND LINES
rect m1 0 [expr {$y_vss - 0.15}] $width [expr {$y_vss + 0.15}]
rect m1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
for {set c 0} {$c < 4} {incr c} {
    foreach y0 [list $y_s0 $y_sn0] {
        set y [expr {$y0 + 0.5 * $c}]
        rect m1 0 [expr {$y - 0.10}] $width [expr {$y + 0.10}]
    }
}
# DL and DLB buses, both across the whole slice so that they load DL and DLB alike
foreach y [list $y_bus $y_busb] { rect m1 0.39 [expr {$y - 0.10}] [expr {$width - 0.39}] [expr {$y + 0.10}] }

# BRANCHES: even columns BL side translated, BLB side mirrored about the column centre; odd
# columns the other way round
for {set c 0} {$c < 4} {incr c} {
    set x0 [expr {$c * $pitch}]
    set x1 [expr {$x0 + $pitch}]
    if {$c % 2 == 0} {
        place $x0 0 0 ; branch $c $y_bus
        place $x1 0 1 ; branch $c $y_busb
    } else {
        place $x1 0 1 ; branch $c $y_bus
        place $x0 0 0 ; branch $c $y_busb
    }
}
place 0 0 0

# DL and DLB out of the bottom edge
vwire m2 $x_dl 0.10 $y_bus
via1 $x_dl $y_bus
vwire m2 $x_dlb 0.10 $y_busb
via1 $x_dlb $y_busb

# TAPS AND WELL
foreach x {2.20 6.60 11.00 15.40} { ptap $x $y_vss }
foreach x {2.20 6.60 11.00 15.40} { ntap $x $y_vdd }
rect nwell 0 [expr {$y_p - 0.31}] $width [expr {$y_vdd + 0.50}]

# PORTS
for {set c 0} {$c < 4} {incr c} {
    set odd [expr {$c % 2}]
    set xbl  [expr {$odd ? ($c + 1) * $pitch - 1.05 : $c * $pitch + 1.05}]
    set xblb [expr {$odd ? $c * $pitch + 1.05 : ($c + 1) * $pitch - 1.05}]
    tag BL$c  m2 [expr {$xbl - 0.10}] [expr {$height - 0.30}] [expr {$xbl + 0.10}] [expr {$height - 0.10}]
    tag BLB$c m2 [expr {$xblb - 0.10}] [expr {$height - 0.30}] [expr {$xblb + 0.10}] [expr {$height - 0.10}]
    set ys  [expr {$y_s0 + 0.5 * $c}]
    set ysn [expr {$y_sn0 + 0.5 * $c}]
    tag S$c   m1 0.10 [expr {$ys - 0.10}] 0.30 [expr {$ys + 0.10}]
    tag S${c}_N m1 0.10 [expr {$ysn - 0.10}] 0.30 [expr {$ysn + 0.10}]
}
tag DL  m2 [expr {$x_dl - 0.10}] 0.10 [expr {$x_dl + 0.10}] 0.30
tag DLB m2 [expr {$x_dlb - 0.10}] 0.10 [expr {$x_dlb + 0.10}] 0.30
tag VDD m1 0.10 [expr {$y_vdd - 0.15}] 0.30 [expr {$y_vdd + 0.15}]
tag VSS m1 0.10 [expr {$y_vss - 0.15}] 0.30 [expr {$y_vss + 0.15}]
finish colmux
quit -noprompt
