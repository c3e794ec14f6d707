# DEVICE SIZES (um)
set w_mp  0.15 ; set l_mp  0.20   ;# MP1 MP2 pull-up
set w_mn  0.30 ; set l_mn  0.13   ;# MN1 MN2 pull-down to VT
set w_ax  0.40 ; set l_ax  0.13   ;# MN5 MN6 word-line access
set w_cs  0.20 ; set l_cs  0.13   ;# MN3 MN4 column write access
set w_rd  0.15 ; set l_rd  1.0    ;# MN7 MN8 read stack
set w_tl  8.0  ; set l_tl  0.13 ; set ng_tl 8   ;# MN9 row tail

# The drawing assumes MN3 no wider than MN5, MN2 no wider than MN5 and MP and MN7 narrower than a
# contact; other sizes need new geometry, so stop instead of drawing a wrong cell. Longer gates are
# drawn (the cell grows), and an MN7 longer than 0.5 um stands upright.
if {$w_cs > $w_ax || $w_cs < 0.15 || $w_mn > $w_ax || $w_mp >= 0.30 || $w_rd >= 0.30 || $w_ax < 0.30
        || $l_rd < 0.13 || $l_mp < 0.13} {
    error "layout/array.tcl: sizes outside what the cell geometry handles"
}

# ARRAY
set rows 16
set cols 16
if {![info exists out]} { set out build/layout }

# RULES (kit logic rules, um)
set cut 0.16      ;# Cont
set enc 0.07      ;# Activ and GatPoly around Cont
set cpo 0.11      ;# Cont on Activ to gate
set cap 0.18      ;# GatPoly past Activ
set pps 0.18      ;# GatPoly space
set pas 0.07      ;# GatPoly to Activ
set cpa 0.14      ;# Cont on GatPoly to Activ
set m1s 0.18      ;# Metal1 space
set nwd 0.31      ;# NWell to N+ Activ and around P+ Activ
set via 0.20      ;# Via1 and Via2 as Magic draws them
set dogbone [expr {$cut + 2 * $enc}]

# DRAWING HELPERS
# Every shape goes through one placement: origin (ox, oy) and a mirror in x and y (fx, fy = +1 or -1).
set ox 0 ; set oy 0 ; set fx 1 ; set fy 1

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    global ox oy fx fy
    set xa [expr {$ox + $fx * $x1}] ; set xb [expr {$ox + $fx * $x2}]
    set ya [expr {$oy + $fy * $y1}] ; set yb [expr {$oy + $fy * $y2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

# A rect in the left half and its mirror image in the right half of the bit cell.
proc pair {layer x1 y1 x2 y2} {
    global cell_w
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_w - $x2}] $y1 [expr {$cell_w - $x1}] $y2
}

proc cut {layer xc yc} {
    global cut
    set h [expr {$cut / 2}]
    rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

proc via {layer xc yc} {
    global via
    set h [expr {$via / 2}]
    rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# BIT CELL GEOMETRY
# Rows are mirrored in y: the bitline contacts and substrate taps sit on one row edge (y = 0), the
# PMOS sources, n-well taps and the VDD rail on the other (y = cell_h), each shared with the next row.
# Columns are mirrored in x: VSS and both taps sit on the x = 0 edge, shared by two columns.
set m2_vss  0.00
set m2_vssr 0.41
set xc      1.60                               ;# left NMOS stack centre; pads for WL and VT above it
set m2_bl   [expr {$xc - 0.55}]                ;# clear of VSSR: halves the bitline coupling to it
set y_bl    0.0
set y_wl0   [expr {$y_bl + $cut / 2 + $cpo}]
set y_wl1   [expr {$y_wl0 + $l_ax}]
# MN7 up to 0.5 um long lies in its arm between the stack and the VSSR contact, with the gate 0.33
# clear of the tap. A longer one would widen the cell by twice its extra length, so it stands in the
# corner above the tap instead: the arm drops past the end of the WL gate to 0.18 from the tap's pSD
# (pSD.d, the pSD grows 0.03 in the GDS) and runs to the column edge, the gate crosses a vertical
# strip there and the VSSR contact sits on top. The n-well moves up if the strip reaches it.
set stand   [expr {$l_rd > 0.50}]
if {$stand} {
    set y_arm [expr {$y_wl1 + $w_rd / 2 + $pas}]
} else {
    set y_arm [expr {max($y_wl1 + $w_rd / 2 + $pas, 0.15 + 0.33 + $w_rd / 2)}]
}
# A narrower MN3 leaves the stack at the top of the MN7 arm, with 0.23 of diffusion past the WL gate
# (Act.c) and the step 0.07 clear of the CSL gate.
set y_jog   [expr {max($y_arm + $w_rd / 2, $y_wl1 + 0.23)}]
set y_cs0   [expr {max($y_arm + $w_rd / 2 + $pas, $y_wl1 + 0.07 + $dogbone / 2 + $pps)}]  ;# clear of the WL contact pad
if {$w_cs < $w_ax} { set y_cs0 [expr {max($y_cs0, $y_jog + $pas)}] }
set y_cs1   [expr {$y_cs0 + $l_cs}]
set y_h     [expr {$y_cs1 + max($cpo + $cut / 2, 0.23)}]  ;# MN3 to MN2 step: 0.23 of diffusion past each gate
set y_mn0   [expr {$y_h + max($cut / 2 + $cpo, 0.23)}]
set y_mn1   [expr {$y_mn0 + $l_mn}]
set y_vt    [expr {$y_mn1 + $cpo + $cut / 2}]
set y_ntop  [expr {$y_vt + $cut / 2 + $enc}]
if {$stand} {
    set y_low [expr {min(0.15 + 0.03 + 0.18, $y_arm - $w_rd / 2)}]
    set y_rd0 [expr {max($y_low + $w_rd + $pas, $y_low + 0.23)}]
    set y_rd1 [expr {$y_rd0 + $l_rd}]
    set y_ssr [expr {$y_rd1 + $pas + $dogbone / 2}]
    set y_nw  [expr {max($y_ntop, $y_ssr + $dogbone / 2) + $nwd}]
} else {
    set y_ssr $y_arm
    set y_nw  [expr {$y_ntop + $nwd}]
}
set y_pbot  [expr {$y_nw + $nwd}]
set y_ph    [expr {$y_pbot + $enc + $cut / 2}]
set y_mp0   [expr {$y_ph + $cut / 2 + $enc + $pas}]
set y_mp1   [expr {$y_mp0 + $l_mp}]
set cell_h  [expr {$y_mp1 + $pas + $enc + $cut / 2}]

set x_ax0   [expr {$xc - $w_ax / 2}]
set x_mn0   [expr {$xc - $w_mn / 2}]
set x_mn1   [expr {$xc + $w_mn / 2}]
set x_gate  [expr {max($x_mn1, $xc + $dogbone / 2) + $pas}]     ;# vertical gate poly of MN2 and MP2
if {$stand} {
    set x_ssr [expr {$pps / 2 + $cap + $w_rd / 2}]  ;# gate 0.18 from its mirror image
    set x_rd0 [expr {$x_ssr - $w_rd / 2 - $cap}]
    set x_rd1 [expr {$x_ssr + $w_rd / 2 + $cap}]
    set x_h   [expr {max($x_ssr + $w_rd / 2 + $cpa + $cut / 2, $m2_vssr + 0.11 + $m1s + $cut / 2)}]
    set y_rdc [expr {max($y_arm + $w_rd / 2 + $cpa + $cut / 2, $y_rd0 + $dogbone / 2)}]
} else {
    set x_rd1 [expr {$x_ax0 - $cap - $pps}]        ;# MN7 gate, clear of the WL and CSL end caps
    set x_rd0 [expr {$x_rd1 - max($l_rd, 0.50)}]
    set x_ssr [expr {$x_rd0 - $pas - $dogbone / 2}]
    set x_h   [expr {($x_rd0 + $x_rd1) / 2}]       ;# H riser in Metal1, MP2 column, MN7 gate contact
    # A shorter MN7 keeps the slot of a 0.5 um one and sits in its middle, so the VSSR contact and
    # the H riser stay where the Metal1 spacing puts them.
    if {$l_rd < 0.50} {
        set x_rd0 [expr {$x_h - $l_rd / 2}]
        set x_rd1 [expr {$x_h + $l_rd / 2}]
    }
    set y_rd0 [expr {$y_arm - $w_rd / 2 - $cap}]
    set y_rd1 [expr {$y_arm + $w_rd / 2 + $cap}]
    set y_rdc [expr {$y_arm + $w_rd / 2 + $cpa + $cut / 2}]
}
set cell_w  [expr {ceil((2 * $x_gate + 0.13 + $dogbone + $pps + 0.15) * 20) / 20.0}]
set x_mid   [expr {$cell_w / 2}]

proc bitcell_shapes {} {
    foreach v [info globals] { global $v }
    set hb [expr {$dogbone / 2}]
    set hc [expr {$cut / 2}]

    # NMOS stack: BL | MN5 | Y1 | MN3 | H | MN2 | VT
    pair ndiff $x_ax0 [expr {$y_bl - $hb}] [expr {$xc + $w_ax / 2}] $y_jog
    pair ndiff [expr {$xc - $w_cs / 2}] $y_jog [expr {$xc + $w_cs / 2}] $y_h
    pair ndiff [expr {$xc - $hb}] [expr {$y_h - $hb}] [expr {$xc + $hb}] $y_h
    pair ndiff $x_mn0 $y_h $x_mn1 $y_ntop
    pair ndiff [expr {$xc - $hb}] $y_h [expr {$xc + $hb}] $y_ntop
    # MN7 arm from Y1 to the VSSR contact
    if {$stand} {
        set x_knee [expr {$x_ax0 - $cap - $pas - $w_rd}]
        pair ndiff $x_knee [expr {$y_arm - $w_rd / 2}] $x_ax0 [expr {$y_arm + $w_rd / 2}]
        pair ndiff $x_knee $y_low [expr {$x_knee + $w_rd}] [expr {$y_arm + $w_rd / 2}]
        pair ndiff [expr {$x_ssr - $w_rd / 2}] $y_low [expr {$x_knee + $w_rd}] [expr {$y_low + $w_rd}]
        pair ndiff [expr {$x_ssr - $w_rd / 2}] $y_low [expr {$x_ssr + $w_rd / 2}] $y_ssr
    } else {
        pair ndiff [expr {$x_ssr + $hb - 0.01}] [expr {$y_arm - $w_rd / 2}] $x_ax0 [expr {$y_arm + $w_rd / 2}]
    }
    pair ndiff [expr {$x_ssr - $hb}] [expr {$y_ssr - $hb}] [expr {$x_ssr + $hb}] [expr {$y_ssr + $hb}]
    # PMOS: H drain | MP2 | VDD source on the row edge
    pair pdiff [expr {$x_h - $hb}] $y_pbot [expr {$x_h + $hb}] [expr {$y_ph + $hb}]
    pair pdiff [expr {$x_h - $w_mp / 2}] [expr {$y_ph + $hb}] [expr {$x_h + $w_mp / 2}] [expr {$cell_h - $hb}]
    pair pdiff [expr {$x_h - $hb}] [expr {$cell_h - $hb}] [expr {$x_h + $hb}] [expr {$cell_h + $hb}]
    rect nwell -0.45 $y_nw [expr {$cell_w + 0.45}] [expr {$cell_h + 0.5}]

    # Substrate tap (pSD area) and n-well tap on the x = 0 edge
    rect psd -0.35 -0.15 0.35 0.15
    cut psc 0 0
    rect nsd -0.18 [expr {$cell_h - 0.18}] 0.18 [expr {$cell_h + 0.18}]
    cut nsc 0 $cell_h

    # Row gates, across both halves
    set x_cap0 [expr {$x_ax0 - $cap}]
    rect poly $x_cap0 $y_wl0 [expr {$cell_w - $x_cap0}] $y_wl1
    rect poly $x_cap0 $y_cs0 [expr {$cell_w - $x_cap0}] $y_cs1
    # WL and CSL contacts in the middle
    set y_wlc [expr {$y_wl1 + 0.07}]
    set y_csc [expr {$y_wlc + 2 * $enc + $cut + $pps}]
    rect poly [expr {$x_mid - $hb}] [expr {$y_wlc - $hb}] [expr {$x_mid + $hb}] [expr {$y_wlc + $hb}]
    rect poly [expr {$x_mid - $hb}] [expr {$y_csc - $hb}] [expr {$x_mid + $hb}] [expr {$y_csc + $hb}]
    rect poly [expr {$x_mid - $hb}] $y_cs0 [expr {$x_mid + $hb}] $y_csc
    cut pc $x_mid $y_wlc
    cut pc $x_mid $y_csc

    # Core gates: MN2 and MP2 on one poly (L), MN1 and MP1 on its mirror (H)
    pair poly [expr {$x_mn0 - $cap}] $y_mn0 [expr {$x_gate + 0.13}] $y_mn1
    pair poly $x_gate $y_mn0 [expr {$x_gate + 0.13}] $y_mp1
    pair poly [expr {$x_h - $w_mp / 2 - $cap}] $y_mp0 [expr {$x_gate + 0.13}] $y_mp1
    # MN7 gate (H) with its contact above the arm
    pair poly $x_rd0 $y_rd0 $x_rd1 $y_rd1
    if {$stand} {
        pair poly $x_ssr [expr {$y_rdc - $hb}] [expr {$x_h + $hb}] [expr {$y_rdc + $hb}]
    } else {
        # A gate shorter than the pad meets it 0.07 clear of the arm, so the channel keeps its length.
        set y_tab [expr {$l_rd < $dogbone ? $y_rdc - $hb : $y_arm + $w_rd / 2}]
        pair poly [expr {$x_h - $hb}] $y_tab [expr {$x_h + $hb}] [expr {$y_rdc + $hb}]
    }
    pair pc [expr {$x_h - $hc}] [expr {$y_rdc - $hc}] [expr {$x_h + $hc}] [expr {$y_rdc + $hc}]

    # Diffusion contacts
    pair ndc [expr {$xc - $hc}] [expr {$y_bl - $hc}] [expr {$xc + $hc}] [expr {$y_bl + $hc}]
    pair ndc [expr {$xc - $hc}] [expr {$y_h - $hc}] [expr {$xc + $hc}] [expr {$y_h + $hc}]
    pair ndc [expr {$xc - $hc}] [expr {$y_vt - $hc}] [expr {$xc + $hc}] [expr {$y_vt + $hc}]
    pair ndc [expr {$x_ssr - $hc}] [expr {$y_ssr - $hc}] [expr {$x_ssr + $hc}] [expr {$y_ssr + $hc}]
    pair pdc [expr {$x_h - $hc}] [expr {$y_ph - $hc}] [expr {$x_h + $hc}] [expr {$y_ph + $hc}]
    pair pdc [expr {$x_h - $hc}] [expr {$cell_h - $hc}] [expr {$x_h + $hc}] [expr {$cell_h + $hc}]

    # Cross-coupling. The two links run at different heights, the only place where the halves differ:
    # the L gate contact sits left of centre, the H gate contact right of centre and one track higher.
    set y_l1 [expr {$y_vt + $hc + 0.03 + $m1s + $hc}]
    set y_l2 [expr {$y_l1 + $cut + $m1s}]
    rect poly $x_gate [expr {$y_l1 - $hb}] [expr {$x_gate + $dogbone}] [expr {$y_l1 + $hb}]
    cut pc [expr {$x_gate + $hb}] $y_l1
    set x_gr [expr {$cell_w - $x_gate - 0.13}]
    rect poly $x_gr [expr {$y_l2 - $hb}] [expr {$x_gr + $dogbone}] [expr {$y_l2 + $hb}]
    cut pc [expr {$x_gr + $hb}] $y_l2
    rect m1 [expr {$x_gate + $hb - $hc - 0.05}] [expr {$y_l1 - $hc}] [expr {$cell_w - $x_h + $hc}] [expr {$y_l1 + $hc}]
    rect m1 [expr {$x_h - $hc}] [expr {$y_l2 - $hc}] [expr {$x_gr + $hb + $hc + 0.05}] [expr {$y_l2 + $hc}]

    # H and L risers: MN7 gate, stack node, PMOS drain
    pair m1 [expr {$x_h - $hc}] [expr {$y_rdc - $hc - 0.05}] [expr {$x_h + $hc}] [expr {$y_ph + $hc + 0.05}]
    pair m1 [expr {$x_h - $hc}] [expr {$y_h - 0.10}] [expr {$xc + $hc + 0.05}] [expr {$y_h + 0.10}]

    # Bitlines, read-stack returns, CSL and VSS in Metal2
    pair m1 [expr {$m2_bl - 0.15}] -0.105 [expr {$xc + $hc + 0.05}] 0.105
    pair via1 [expr {$m2_bl - 0.10}] -0.10 [expr {$m2_bl + 0.10}] 0.10
    pair m1 [expr {min($x_ssr - $hc - 0.05, $m2_vssr - 0.21)}] [expr {$y_ssr - 0.15}] [expr {$m2_vssr + 0.11}] [expr {$y_ssr + 0.15}]
    pair via1 [expr {$m2_vssr - 0.10}] [expr {$y_ssr - 0.10}] [expr {$m2_vssr + 0.10}] [expr {$y_ssr + 0.10}]
    foreach x [list $m2_vssr $m2_bl] {
        pair m2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] [expr {$cell_h + 0.15}]
    }
    rect m2 -0.10 -0.15 0.10 [expr {$cell_h + 0.15}]
    rect m1 -0.30 -0.105 0.30 0.105
    via via1 0 0
    rect m2 [expr {$x_mid - 0.10}] -0.15 [expr {$x_mid + 0.10}] [expr {$cell_h + 0.15}]
    rect m1 [expr {$x_mid - 0.16}] [expr {$y_csc - 0.15}] [expr {$x_mid + 0.16}] [expr {$y_csc + 0.15}]
    via via1 $x_mid $y_csc

    # WL and VT up to Metal3, one stack in each half so that BL and BLB see the same neighbours
    pair m1 [expr {$xc - 0.145}] [expr {$y_wlc - 0.105}] [expr {$x_mid + $hc + 0.05}] [expr {$y_wlc + 0.105}]
    rect m1 [expr {$xc - 0.145}] [expr {$y_vt - 0.11}] [expr {$cell_w - $xc + 0.145}] [expr {$y_vt + 0.11}]
    foreach y [list $y_wlc $y_vt] {
        pair via1 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}]
        pair m2 [expr {$xc - 0.15}] [expr {$y - 0.25}] [expr {$xc + 0.15}] [expr {$y + 0.25}]
        pair via2 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}]
        rect m3 0 [expr {$y - 0.10}] $cell_w [expr {$y + 0.10}]
    }

    # VDD rail on the row edge
    rect m1 -0.15 [expr {$cell_h - 0.15}] $cell_w [expr {$cell_h + 0.15}]
}

# ROW TAIL GEOMETRY
# Eight fingers of MN9 between VT drains and VSS sources, gates joined above the diffusion. Drawn to
# the left of x = 0; its sources reach the array's substrate tap at the origin.
set tail_finger [expr {$w_tl / $ng_tl}]
set tail_pitch  [expr {$cut + 2 * $cpo + $l_tl}]
set y_t0 0.40
set y_t1 [expr {$y_t0 + $tail_finger}]
set x_t1 -0.80
set x_t0 [expr {$x_t1 - 2 * $enc - ($ng_tl + 1) * $cut - $ng_tl * (2 * $cpo + $l_tl)}]

proc rowtail_shapes {} {
    foreach v [info globals] { global $v }
    set hc [expr {$cut / 2}]
    rect ndiff $x_t0 $y_t0 $x_t1 $y_t1
    set y_bar0 [expr {$y_t1 + $hc + 0.05 + $m1s}]      ;# gate bar and drain bar, above the sources
    set y_bar1 [expr {$y_bar0 + 0.21}]
    for {set k 0} {$k <= $ng_tl} {incr k} {
        set x [expr {$x_t0 + $enc + $k * $tail_pitch}]
        rect ndc $x [expr {$y_t0 + $enc}] [expr {$x + $cut}] [expr {$y_t1 - $enc}]
        if {$k % 2 == 0} {
            rect m1 $x -0.105 [expr {$x + $cut}] [expr {$y_t1 - $enc + 0.05}]
        } else {
            rect m1 $x [expr {$y_t0 + $enc - 0.05}] [expr {$x + $cut}] $y_bar1
        }
        if {$k < $ng_tl} {
            set g [expr {$x + $cut + $cpo}]
            rect poly $g [expr {$y_t0 - $cap}] [expr {$g + $l_tl}] $y_bar1
        }
    }
    set x_d0 [expr {$x_t0 + $enc + $tail_pitch}]
    set x_d1 [expr {$x_t0 + $enc + ($ng_tl - 1) * $tail_pitch + $cut}]
    set x_g1 [expr {$x_t0 + $enc + $cut + $cpo + ($ng_tl - 1) * $tail_pitch + $l_tl}]
    rect poly [expr {$x_t0 - 0.17}] $y_bar0 $x_g1 $y_bar1
    rect poly [expr {$x_t0 - 0.17}] [expr {$y_bar0 - 0.05}] [expr {$x_t0 + 0.13}] [expr {$y_bar1 + 0.05}]
    cut pc [expr {$x_t0 - 0.02}] [expr {($y_bar0 + $y_bar1) / 2}]
    rect m1 $x_d0 $y_bar0 $x_d1 $y_bar1
    # sources to the substrate tap
    rect m1 [expr {$x_t0 - 0.95}] -0.105 -0.30 0.105
    rect m1 [expr {$x_t0 - 0.95}] -0.105 [expr {$x_t0 + $enc + $cut}] 0.24
    rect psd [expr {$x_t0 - 0.90}] $y_t0 [expr {$x_t0 - 0.40}] [expr {$y_t0 + 0.50}]
    rect psc [expr {$x_t0 - 0.73}] [expr {$y_t0 + 0.17}] [expr {$x_t0 - 0.57}] [expr {$y_t0 + 0.33}]
    rect m1 [expr {$x_t0 - 0.78}] -0.105 [expr {$x_t0 - 0.52}] [expr {$y_t0 + 0.38}]
    # VT drains up to Metal3
    set xv [expr {$x_t0 + $enc + ($ng_tl - 2) * $tail_pitch + $cut / 2}]
    set yv [expr {($y_bar0 + $y_bar1) / 2}]
    via via1 $xv $yv
    rect m2 [expr {$xv - 0.15}] [expr {$yv - 0.25}] [expr {$xv + 0.15}] [expr {$yv + 0.25}]
    via via2 $xv $yv
    rect m3 [expr {$xv - 0.20}] [expr {$y_vt - 0.10}] 0 [expr {$y_vt + 0.10}]
    rect m3 [expr {$xv - 0.20}] [expr {$y_vt - 0.10}] [expr {$xv + 0.20}] [expr {$yv + 0.15}]
    # PD contact pad
    return [list [expr {$x_t0 - 0.45}] [expr {$y_bar0 - 0.02}] [expr {$x_t0 + 0.11}] [expr {$y_bar1 + 0.02}]]
}

# CELLS
proc place {x y mirror_x mirror_y} {
    global ox oy fx fy
    set ox $x ; set oy $y
    set fx [expr {$mirror_x ? -1 : 1}]
    set fy [expr {$mirror_y ? -1 : 1}]
}

proc start {name} {
    file delete -force $name.mag
    load $name -silent
    place 0 0 0 0
}

proc finish {name} {
    global out
    select top cell
    save $name
    gds write $name
}

file mkdir $out
cd $out
snap internal

start bitcell
bitcell_shapes
tag BL   m2 [expr {$m2_bl - 0.10}] 0.6 [expr {$m2_bl + 0.10}] 0.8
tag BLB  m2 [expr {$cell_w - $m2_bl - 0.10}] 0.6 [expr {$cell_w - $m2_bl + 0.10}] 0.8
tag VSSR m2 [expr {$m2_vssr - 0.10}] 1.2 [expr {$m2_vssr + 0.10}] 1.4
tag VSSL m2 [expr {$cell_w - $m2_vssr - 0.10}] 1.2 [expr {$cell_w - $m2_vssr + 0.10}] 1.4
tag CSL  m2 [expr {$x_mid - 0.10}] 1.2 [expr {$x_mid + 0.10}] 1.4
tag VSS  m2 -0.10 1.2 0.10 1.4
tag WL   m3 3.0 [expr {$y_wl1 + 0.07 - 0.10}] 3.2 [expr {$y_wl1 + 0.07 + 0.10}]
tag VT   m3 3.0 [expr {$y_vt - 0.10}] 3.2 [expr {$y_vt + 0.10}]
tag VDD  m1 3.0 [expr {$cell_h - 0.15}] 3.2 [expr {$cell_h + 0.15}]
finish bitcell

start rowtail
set pd [rowtail_shapes]
tag PD  m1 {*}$pd
tag VT  m3 -1.2 [expr {$y_vt - 0.10}] -1.0 [expr {$y_vt + 0.10}]
tag VSS m1 -0.30 -0.105 -0.10 0.105
finish rowtail

# ARRAY
# Column p spans x = p * cell_w; odd columns are mirrored, so VSS and the taps fall on every other
# column edge, including both outer edges. Row r spans y = r * cell_h; odd rows are mirrored, so the
# outer rows end on bitline contacts and taps.
start array
set array_w [expr {$cols * $cell_w}]
set array_h [expr {$rows * $cell_h}]
for {set r 0} {$r < $rows} {incr r} {
    set odd_r [expr {$r % 2}]
    set y0 [expr {($r + $odd_r) * $cell_h}]
    for {set p 0} {$p < $cols} {incr p} {
        set odd_p [expr {$p % 2}]
        place [expr {($p + $odd_p) * $cell_w}] $y0 $odd_p $odd_r
        bitcell_shapes
    }
    place 0 $y0 0 $odd_r
    set pd [rowtail_shapes]
    tag PD$r m1 {*}$pd
    set x_left [expr {$x_t0 - 1.2}]
    set y_wlc [expr {$y_wl1 + 0.07}]
    tag WL$r m3 $x_left [expr {$y_wlc - 0.10}] [expr {$x_left + 0.4}] [expr {$y_wlc + 0.10}]
    rect m3 $x_left [expr {$y_wlc - 0.10}] 0 [expr {$y_wlc + 0.10}]
    # VDD rails reach the strap beyond the right edge
    rect m1 [expr {-0.30}] [expr {$cell_h - 0.15}] [expr {$array_w + 0.85}] [expr {$cell_h + 0.15}]
    if {!$odd_r} { rect via1 [expr {$array_w + 0.55}] [expr {$cell_h - 0.10}] [expr {$array_w + 0.75}] [expr {$cell_h + 0.10}] }
}

# Array edge: a dummy poly line beyond the bitline contacts of the outer rows, where the next row's
# word line would lie (0.07 um further out, clear of the contact diffusion), so the outer rows see the
# poly of an inner row. The left edge is bounded by the row tails; no dummy columns are drawn.
place 0 0 0 0
set y_dummy [expr {$dogbone / 2 + $pas}]
foreach {y0 sign} [list 0 -1 $array_h 1] {
    rect poly -0.35 [expr {$y0 + $sign * $y_dummy}] [expr {$array_w + 0.35}] [expr {$y0 + $sign * ($y_dummy + $l_ax)}]
}

# VSS and VDD straps: VSS Metal2 columns joined by a Metal3 strap below the array, VDD rails joined
# by a Metal2 strap right of it.
place 0 0 0 0
for {set p 0} {$p <= $cols} {incr p 2} {
    set x [expr {$p * $cell_w}]
    rect m2 [expr {$x - 0.10}] -1.00 [expr {$x + 0.10}] 0
    via via2 $x -0.80
}
rect m3 -0.20 -0.95 [expr {$array_w + 0.20}] -0.65
tag VSS m3 -0.20 -0.95 0.20 -0.65
rect m2 [expr {$array_w + 0.50}] 0 [expr {$array_w + 0.80}] $array_h
tag VDD m2 [expr {$array_w + 0.50}] 0 [expr {$array_w + 0.80}] 0.4

# Column labels on the Metal2 lines inside row 0
for {set p 0} {$p < $cols} {incr p} {
    set odd_p [expr {$p % 2}]
    place [expr {($p + $odd_p) * $cell_w}] 0 $odd_p 0
    tag BL$p   m2 [expr {$m2_bl - 0.10}] 0.6 [expr {$m2_bl + 0.10}] 0.8
    tag BLB$p  m2 [expr {$cell_w - $m2_bl - 0.10}] 0.6 [expr {$cell_w - $m2_bl + 0.10}] 0.8
    tag VSSR$p m2 [expr {$m2_vssr - 0.10}] 1.2 [expr {$m2_vssr + 0.10}] 1.4
    tag VSSL$p m2 [expr {$cell_w - $m2_vssr - 0.10}] 1.2 [expr {$cell_w - $m2_vssr + 0.10}] 1.4
    tag CSL$p  m2 [expr {$x_mid - 0.10}] 1.2 [expr {$x_mid + 0.10}] 1.4
}
finish array

puts [format "bitcell %.3f x %.3f um = %.2f um2" $cell_w $cell_h [expr {$cell_w * $cell_h}]]
quit -noprompt
