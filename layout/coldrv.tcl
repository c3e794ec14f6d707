source [file join [file dirname [info script]] devices.tcl]

# One column, 4.40 um: the VSSR half on the left, the VSSL half its mirror image, the pull-downs
# on top next to the array.
set pitch 4.40
set x_vssr 0.41
set x_csl  2.20

# ROWS (y, um)
set y_vdd0  0.55 ;# bottom VDD rail
set y_vv0   1.03 ;# bottom VDDV rail
set y_pc    1.40 ;# CSL row PMOS
set y_cn    3.15 ;# CN
set y_dn0   3.65 ;# DN, CSL row
set y_csle  4.15
set y_s     4.65
set y_d     5.15
set y_nc1   6.00 ;# CSL row NMOS tops
set y_vss0  6.47
set y_na    6.95 ;# NAND3 NMOS
set y_sa    7.80 ;# S, NAND3 row
set y_dn1   8.30 ;# DN, NAND3 row
set y_pa    8.65 ;# NAND3 PMOS
set y_vv1   9.40
set y_vdd1  9.88
set y_rc   10.40 ;# RN and LN gate contacts of the NORs
set y_pb   10.65 ;# NOR PMOS
set y_ae   11.30
set y_nbm  11.80 ;# NOR NMOS centre
set y_kc   12.40 ;# KR and KL gate contacts of the keepers
set y_vss1 12.92
set y_nd   13.40 ;# keeper NMOS
set y_rnd  15.95 ;# RN and LN, pull-up gates
set y_ret  16.45
set y_pd   17.20 ;# pull-up PMOS and header
set y_vv2  19.55
set y_vdd2 20.03
set y_vss2 21.08 ;# pull-down VSS rail, 0.6 um
set y_bar  21.75 ;# pull-down gate bars
set y_p0   22.07 ;# first pull-down strip
set strip_step 1.30
set y_top_bar 27.35
set height 27.90

proc hrail {y {x1 0} {x2 4.40} {w 0.30}} {
    rect m1 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc hline {y} { hrail $y 0 4.40 0.20 }

# ONE SIDE
# Drawn for VSSR in the left half; the right half is its mirror image for VSSL, where the NAND3's
# data gate takes D straight from the data inverter's gate below, in place of DN from a line.
proc side {mirror} {
    foreach v [info globals] { global $v }
    if {$mirror} { place $pitch 0 1 } else { place 0 0 0 }

    # NAND3: PMOS VDDV | g1 | line | S | VDDV | AE | line, NMOS VSS | g1 | S | AE | line
    set nand_n [mosx n 0.265 $y_na 1.8 0.13 3 {1 2}]
    set nand_p [mos p 0.265 $y_pa 1.2 0.13 3]
    lassign [dict get $nand_p sd] c0 c1 c2 c3
    lassign [dict get $nand_p gate] g1 g2 g3
    foreach g [list $g1 $g2 $g3] { vpoly $g [dict get $nand_n top] [dict get $nand_p bot] }
    set ym_n [expr {$y_na + 0.3}]
    set ym_p [expr {$y_pa + 0.2}]
    vwire m1 $c0 $ym_n $y_vss0
    foreach c [list $c0 $c2] { vwire m1 $c $ym_p $y_vv1 }
    # line node: NMOS top to both PMOS drains, then up to the NOR gate contact and the lane
    via1 $c3 $ym_n 0.30
    via1 $c3 $ym_p 0.30
    via1 $c1 $ym_p 0.30
    vwire m2 $c3 $ym_n $ym_p
    hwire m2 $c1 $c3 $ym_p
    vwire m2 $c1 $ym_p $y_rc
    set x_rc 0.68
    hwire m2 $x_rc $c1 $y_rc
    # S on the row's line; AE carried up to the AE line of the NOR row
    polycon $g2 $y_sa
    vpoly $g3 [dict get $nand_p top] $y_ae
    polycon $g3 $y_ae
    if {!$mirror} {
        polycon $g1 $y_dn1
        hwire m1 $g1 1.20 $y_dn1
        via1 1.20 $y_dn1 0.30
        # S carried down to the CSL row's S line
        vpoly $g2 [dict get $nand_n bot] $y_s
        polycon $g2 $y_s
    } else {
        vpoly $g1 [dict get $nand_n bot] $y_d
    }

    # NOR: PMOS VDD | line | (KR1) | AE | KR, NMOS VSS | line | KR | AE | VSS
    set nor_p [mosx p 0.11 $y_pb 0.6 0.13 2 {1} 0.57]
    set nor_n [mos n 0.11 [expr {$y_nbm - 0.075}] 0.3 0.13 2]
    lassign [dict get $nor_n sd] k0 k1 k2
    lassign [dict get $nor_n gate] h1 h2
    foreach g [list $h1 $h2] { vpoly $g [dict get $nor_p top] [dict get $nor_n bot] }
    vwire m1 $k0 [expr {$y_pb + 0.15}] $y_vdd1
    foreach k [list $k0 $k2] { vwire m1 $k $y_nbm $y_vss1 }
    # line gate: down past the PMOS to a contact beside it
    vpoly $h1 $y_rc [dict get $nor_p bot]
    rect poly [expr {$h1 - 0.065}] [expr {$y_rc - 0.15}] [expr {$x_rc + 0.15}] [expr {$y_rc + 0.15}]
    polycon $x_rc $y_rc
    via1 $x_rc $y_rc 0.30
    polycon $h2 $y_ae
    # KR: PMOS drain to NMOS drain, then up to the keeper's gate
    via1 $k2 [expr {$y_pb + 0.15}] 0.30
    via1 $k1 $y_nbm 0.30
    vwire m2 $k2 [expr {$y_pb + 0.15}] $y_nbm
    hwire m2 $k1 $k2 $y_nbm
    vwire m1 $k1 $y_nbm $y_kc
    polycon $k1 $y_kc

    # keeper NMOS (VSS | KR | line) and line pull-up PMOS (VDDV | line gate | line)
    set keep [mos n 0.425 $y_nd 2.0 0.13 1]
    lassign [dict get $keep sd] q0 q1
    set xg_keep [lindex [dict get $keep gate] 0]
    vpoly $xg_keep $y_kc [dict get $keep bot]
    vwire m1 $q0 [expr {$y_nd + 1.0}] $y_vss1
    set pull [mos p [expr {$q1 - 0.63 - 0.15}] $y_pd 1.0 0.25 1]
    lassign [dict get $pull sd] u0
    set xg_pull [lindex [dict get $pull gate] 0]
    vwire m1 $u0 [expr {$y_pd + 0.5}] $y_vv2
    vpoly $xg_pull $y_rnd [dict get $pull bot] 0.25
    polycon $xg_pull $y_rnd
    hwire m1 $xg_pull 1.51 $y_rnd
    nstack 1.51 $y_rnd
    # line lane in Metal3: NOR contact, pull-up gate, pull-down gate bar
    via2 $c1 9.7
    vwire m3 $c1 9.7 $y_bar
    hwire m3 $c1 1.51 $y_rnd
    hwire m3 $c1 1.69 $y_bar

    # the line itself in Metal2: keeper and pull-up drains, the pull-down drains, out at the top
    via1 $q1 [expr {$y_nd + 1.0}] 0.30
    via1 $q1 [expr {$y_pd + 0.5}] 0.30
    set y_s0 [expr {$y_p0 + 0.5}]
    vwire m2 $q1 [expr {$y_nd + 1.0}] $y_s0
    foreach x {0.67 1.69} {
        for {set s 0} {$s < 4} {incr s} { via1 $x [expr {$y_s0 + $s * $strip_step}] 0.30 }
        vwire m2 $x $y_s0 $y_top_bar
    }
    rect m2 0.52 [expr {$y_s0 - 0.15}] 1.84 [expr {$y_s0 + 0.15}]
    hwire m2 $x_vssr 1.69 $y_top_bar
    vwire m2 $x_vssr $y_top_bar [expr {$height - 0.10}]

    # pull-down gate bar with its contact
    rect poly 0.35 [expr {$y_bar - 0.15}] 2.01 [expr {$y_bar + 0.15}]
    foreach g {0.415 0.925 1.435 1.945} { vpoly $g $y_bar $y_p0 }
    polycon 1.69 $y_bar
    stack 1.69 $y_bar 3
}

start coldrv

# RAILS
hrail $y_vdd0
hrail $y_vv0 0.25 4.15
hrail $y_vss0 0 $pitch 0.34
hrail $y_vv1 0.25 4.15
hrail $y_vdd1
hrail $y_vss1 0 $pitch 0.34
hrail $y_vv2 0.25 4.15
hrail $y_vdd2
hrail $y_vss2 0 $pitch 0.60

# CSL ROW
# CSL inverter on the left (CSL | CN | VDDV over CSL | CN | VSS)
set inv_p [mosx p 0.12 $y_pc 1.5 0.2 1 {} 0.58]
set inv_n [mos n 0.155 [expr {$y_nc1 - 0.6}] 0.6 0.13 1]
set x_ci 0.56
vpoly $x_ci [dict get $inv_n bot] [dict get $inv_p top] 0.13
vwire m1 0.85 [expr {$y_pc + 0.75}] $y_vv0
vwire m1 0.815 [expr {$y_nc1 - 0.3}] $y_vss0
via1 0.27 [expr {$y_pc + 0.75}] 0.30
via1 0.305 [expr {$y_nc1 - 0.3}] 0.30
vwire m2 0.27 [expr {$y_pc + 0.75}] [expr {$y_nc1 - 0.3}]
rect m2 0.17 [expr {$y_nc1 - 0.4}] 0.405 [expr {$y_nc1 - 0.2}]
polycon $x_ci $y_cn
# CSL in Metal4 to the top of the cell
via2 0.27 [expr {$y_pc + 2.0}]
square via3 0.27 [expr {$y_pc + 2.0}] 0.20
square m4 0.27 [expr {$y_pc + 2.0}] 0.38
vwire m4 0.27 [expr {$y_pc + 2.0}] $y_top_bar
hwire m4 0.27 $x_csl $y_top_bar
via2 $x_csl $y_top_bar
square via3 $x_csl $y_top_bar 0.20
square m4 $x_csl $y_top_bar 0.38
vwire m2 $x_csl $y_top_bar [expr {$height - 0.10}]

# CSL NAND in the middle: PMOS VDD | S | CN | CSLE | VDD, NMOS VSS | S | (NC1) | CSLE | CN
set nd2_p [mos p 1.32 $y_pc 0.6 0.13 2]
set nd2_n [mosx n 1.32 [expr {$y_nc1 - 0.4}] 0.8 0.13 2 {1}]
lassign [dict get $nd2_p sd] a0 a1 a2
lassign [dict get $nd2_p gate] b1 b2
foreach g [list $b1 $b2] { vpoly $g [dict get $nd2_p top] [dict get $nd2_n bot] }
polycon $b1 $y_s
polycon $b2 $y_csle
set ym [expr {$y_pc + 0.15}]
foreach a [list $a0 $a2] {
    via1 $a $ym 0.30
    vwire m2 $a $ym $y_vdd0
    via1 $a $y_vdd0 0.30
}
vwire m1 $a0 [expr {$y_nc1 - 0.2}] $y_vss0
via1 $a1 $ym 0.30
vwire m2 $a1 $ym $y_cn
via1 $a1 $y_cn 0.30
via1 $a2 [expr {$y_nc1 - 0.2}] 0.30
vwire m2 $a2 [expr {$y_nc1 - 0.2}] $y_cn
via1 $a2 $y_cn 0.30
hwire m1 $x_ci $a2 $y_cn

# data inverter on the right, under the VSSL NAND3's data gate (DN | D | VDDV over DN | D | VSS)
set dinv_p [mos p 3.325 $y_pc 0.3 0.13 1]
set dinv_n [mos n 3.295 [expr {$y_nc1 - 0.15}] 0.15 0.13 1]
set x_di 3.73
vpoly $x_di [dict get $dinv_p top] [dict get $dinv_n bot]
polycon $x_di $y_d
vwire m1 3.985 $ym $y_vv0
vwire m1 4.015 [expr {$y_nc1 - 0.075}] $y_vss0
via1 3.475 $ym 0.30
via1 3.445 [expr {$y_nc1 - 0.075}] 0.30
vwire m2 3.475 $ym $y_dn0
vwire m2 3.445 $y_dn0 [expr {$y_nc1 - 0.075}]
via1 3.475 $y_dn0 0.30
hwire m1 1.20 3.475 $y_dn0
via1 1.20 $y_dn0 0.30
vwire m2 1.20 $y_dn0 $y_dn1

# port lines of the CSL row
hline $y_csle
hline $y_s
hline $y_d

# LINE DRIVERS, both sides
side 0
side 1
place 0 0 0
hline $y_sa
hline $y_ae

# HEADER: MND (VSS | RET | VDDV) below, MPH (VDD | RET | VDDV) above
set mnd [mos n 1.795 [expr {$y_nd + 1.7}] 0.3 0.13 1]
set mph [mos p 1.735 $y_pd 2.0 0.25 1]
vpoly 2.20 [dict get $mnd top] $y_ret 0.13
polycon 2.20 $y_ret
vpoly 2.20 $y_ret [dict get $mph bot] 0.25
hline $y_ret
vwire m1 1.945 [expr {$y_nd + 1.85}] $y_vss1
via1 2.455 [expr {$y_nd + 1.85}] 0.30
via1 2.515 [expr {$y_pd + 1.0}] 0.30
vwire m2 2.455 [expr {$y_nd + 1.85}] [expr {$y_pd + 0.3}]
hwire m2 2.455 2.515 [expr {$y_pd + 0.3}]
vwire m2 2.515 [expr {$y_pd + 0.3}] [expr {$y_pd + 1.0}]
vwire m1 2.515 [expr {$y_pd + 1.0}] $y_vv2
via1 1.885 [expr {$y_pd + 1.85}] 0.30
vwire m2 1.885 [expr {$y_pd + 1.85}] $y_vdd2
via1 1.885 $y_vdd2 0.30

# VDDV: the three rails joined in Metal5
stack 3.00 $y_vv0 5
stack 2.80 $y_vv1 5
stack 2.60 $y_vv2 5
vwire m5 3.00 $y_vv0 5.47
hwire m5 2.80 3.00 5.47
vwire m5 2.80 5.47 14.2
hwire m5 2.60 2.80 14.2
vwire m5 2.60 14.2 $y_vv2

# VSS and VDD joined at the column edges in Metal2 (abutting columns share them)
rect m2 0 $y_vss0 0.20 $y_vss2
foreach y [list $y_vss0 $y_vss1 $y_vss2] { via1 0.15 $y 0.30 }
rect m2 4.20 $y_vdd0 $pitch $y_vdd2
foreach y [list $y_vdd0 $y_vdd1 $y_vdd2] { via1 4.25 $y 0.30 }

# PULL-DOWNS: MN12 (left, VSSR) and MN8 (right, VSSL), 16 fingers of 1 um each in four strips of
# eight fingers; every strip is VSS | VSSR | VSS | VSSR | VSS | VSSL | VSS | VSSL | VSS. The outer
# source diffusion runs to the column edge, where it joins the neighbouring column's.
for {set s 0} {$s < 4} {incr s} {
    set y [expr {$y_p0 + $s * $strip_step}]
    mos n 0.01 $y 8.0 0.13 8
    rect ndiff 0 $y 0.01 [expr {$y + 1.0}]
    rect ndiff 4.39 $y $pitch [expr {$y + 1.0}]
}
set y_last [expr {$y_p0 + 3 * $strip_step + 0.5}]
foreach k {0 2 4 6 8} {
    vwire m1 [expr {0.16 + $k * 0.51}] $y_vss2 $y_last
}
foreach k {1 3 5 7} {
    vwire m1 [expr {0.16 + $k * 0.51}] [expr {$y_p0 + 0.5}] $y_last
}

# TAPS AND WELLS
foreach x {0.60 2.20 3.80} { ntap $x $y_vdd0 }
foreach x {0.40 2.20 4.00} { ntap $x $y_vdd1 }
foreach x {0.60 2.20 3.80} { ntap $x $y_vdd2 }
ptap 2.20 $y_vss1
foreach x {0.60 2.20 3.80} { ptap $x $y_vss2 }
# The wells reach 0.31 past the column edges, where the neighbouring column's wells lie over them.
rect nwell -0.31 0.06 [expr {$pitch + 0.31}] [expr {$y_pc + 1.5 + 0.31}]
rect nwell -0.31 [expr {$y_pa - 0.31}] [expr {$pitch + 0.31}] [expr {$y_pb + 0.3 + 0.31}]
rect nwell -0.31 [expr {$y_pd - 0.31}] [expr {$pitch + 0.31}] [expr {$y_vdd2 + 0.49}]

# PORTS
tag S    m1 0.10 [expr {$y_s - 0.10}] 0.30 [expr {$y_s + 0.10}]
tag D    m1 0.10 [expr {$y_d - 0.10}] 0.30 [expr {$y_d + 0.10}]
tag AE   m1 0.10 [expr {$y_ae - 0.10}] 0.30 [expr {$y_ae + 0.10}]
tag CSLE m1 0.10 [expr {$y_csle - 0.10}] 0.30 [expr {$y_csle + 0.10}]
tag RET  m1 0.10 [expr {$y_ret - 0.10}] 0.30 [expr {$y_ret + 0.10}]
tag CSL  m2 [expr {$x_csl - 0.10}] [expr {$height - 0.30}] [expr {$x_csl + 0.10}] [expr {$height - 0.10}]
tag VSSR m2 [expr {$x_vssr - 0.10}] [expr {$height - 0.30}] [expr {$x_vssr + 0.10}] [expr {$height - 0.10}]
tag VSSL m2 [expr {$pitch - $x_vssr - 0.10}] [expr {$height - 0.30}] [expr {$pitch - $x_vssr + 0.10}] [expr {$height - 0.10}]
tag VDD  m1 2.00 [expr {$y_vdd1 - 0.15}] 2.40 [expr {$y_vdd1 + 0.15}]
tag VSS  m1 1.00 [expr {$y_vss2 - 0.30}] 1.40 [expr {$y_vss2 + 0.30}]
finish coldrv
quit -noprompt
