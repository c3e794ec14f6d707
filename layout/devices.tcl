# Painted devices, taps and wires for the periphery leaves, under the kit's ordinary logic rules.
# Each leaf script sources this file, draws with the procedures below in its own um coordinates and
# calls finish. Transistors are painted (poly over ndiff or pdiff), since the leaves are small and
# their contacts and straps must sit where the pitch allows.

# RULES (kit logic rules, um)
set cut 0.16      ;# Cont and its pitch less 0.18
set enc 0.07      ;# Activ and GatPoly around Cont
set cpo 0.11      ;# Cont on Activ to gate
set cap 0.18      ;# GatPoly past Activ
set pps 0.18      ;# GatPoly space
set pas 0.07      ;# GatPoly to Activ
set cpa 0.14      ;# Cont on GatPoly to Activ
set m1s 0.18      ;# Metal1 space
set m1w 0.16      ;# Metal1 width
set m2w 0.20      ;# Metal2 and Metal3 width
set m2s 0.21      ;# Metal2 and Metal3 space
set nwd 0.31      ;# NWell to N+ Activ and around P+ Activ
set via 0.20      ;# Via1 and Via2 as Magic draws them
set dogbone [expr {$cut + 2 * $enc}]

if {![info exists out]} { set out build/layout }

# PLACEMENT
# Every shape goes through one placement: origin (ox, oy) and a mirror in x (fx = +1 or -1), so a
# leaf can draw one half and its mirror image with the same calls.
set ox 0 ; set oy 0 ; set fx 1

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    global ox oy fx
    set xa [expr {$ox + $fx * $x1}] ; set xb [expr {$ox + $fx * $x2}]
    set ya [expr {$oy + $y1}] ; set yb [expr {$oy + $y2}]
    box values [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

proc square {layer xc yc size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

proc place {x y {mirror 0}} {
    global ox oy fx
    set ox $x ; set oy $y
    set fx [expr {$mirror ? -1 : 1}]
}

# Label a port on metal in the top cell.
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# WIRES
# Horizontal and vertical Metal1/2/3 wires of the layer's minimum width, centred on a track.
proc hwire {layer x1 x2 y {w 0}} {
    global m1w m2w
    if {$w == 0} { set w [expr {$layer eq "m1" ? $m1w : $m2w}] }
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0}} {
    global m1w m2w
    if {$w == 0} { set w [expr {$layer eq "m1" ? $m1w : $m2w}] }
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# Via stack from Metal1 up to Metal2 or Metal3 with landing pads wide enough for the area rules.
# Metal2 and Metal3 pads are 0.38 um square for their 0.144 um2 area rule; a pad that a wire
# continues can be 0.30.
proc via1 {xc yc {pad 0.38}} {
    square via1 $xc $yc 0.20
    square m1 $xc $yc 0.30
    square m2 $xc $yc $pad
}

proc via2 {xc yc {pad 0.38}} {
    square via2 $xc $yc 0.20
    square m2 $xc $yc $pad
    square m3 $xc $yc $pad
}

# Poly contact with its Metal1 pad; the pad reaches 0.05 past the cut in x (M1.c1).
proc polycon {xc yc} {
    global dogbone cut
    square poly $xc $yc $dogbone
    square pc $xc $yc $cut
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.08}] [expr {$xc + 0.13}] [expr {$yc + 0.08}]
    rect m1 [expr {$xc - 0.13}] [expr {$yc - 0.15}] [expr {$xc + 0.13}] [expr {$yc + 0.15}]
}

# TAPS
# Substrate and n-well ties, 0.5 um square (pSD area) with one contact and a Metal1 pad. The n-well
# must reach 0.24 um past an n-well tie.
proc ptap {xc yc} {
    square psd $xc $yc 0.50
    square psc $xc $yc 0.16
    square m1 $xc $yc 0.30
}

proc ntap {xc yc} {
    square nsd $xc $yc 0.50
    square nsc $xc $yc 0.16
    square m1 $xc $yc 0.30
}

# TRANSISTORS
# mos TYPE X Y W L NG: NG fingers of width W/NG side by side along x, gates vertical, diffusion from
# y = Y to Y + W/NG, the first source/drain column's left diffusion edge at x = X. Fingers narrower
# than a contact landing get a dogbone at each contact, 0.07 clear of the gates.
# Returns a dict: sd (x of each source/drain contact column, ng + 1 of them, the first a source),
# gate (x of each gate centre), y0 y1 (diffusion), top bot (gate poly ends), x1 (right diffusion edge).
# Contacts are not wired: the caller joins sources and drains. Gates are joined by joingates.
proc mos {type x y w l ng} {
    return [mosx $type $x $y $w $l $ng {} 0]
}

# Series devices (a NAND's stack): as mos, with contacts only at the two ends. The inner nodes keep
# the contacted pitch, so the gates line up with a mos of the same L above or below.
proc chain {type x y w l ng} {
    set inner {}
    for {set k 1} {$k < $ng} {incr k} { lappend inner $k }
    return [mosx $type $x $y [expr {$w * $ng}] $l $ng $inner]
}

# Join a device's gates with a poly bar above (side top) or below (side bot) the diffusion, at least
# 0.07 from it, and put a poly contact at x = XC on the bar (an empty XC leaves the contact out).
# Returns the contact's y.
proc joingates {dev side {xc ""}} {
    global pas dogbone
    set gates [dict get $dev gate]
    set l [dict get $dev l]
    set ga [expr {[lindex $gates 0] - $l / 2}]
    set gb [expr {[lindex $gates end] + $l / 2}]
    if {$side eq "top"} {
        set y0 [expr {max([dict get $dev yd1] + $pas, [dict get $dev y1] + 0.18)}]
        set yc [expr {$y0 + $dogbone / 2}]
    } else {
        set y0 [expr {min([dict get $dev yd0] - $pas, [dict get $dev y0] - 0.18)}]
        set yc [expr {$y0 - $dogbone / 2}]
    }
    if {$xc ne ""} {
        set ga [expr {min($ga, $xc - $dogbone / 2)}]
        set gb [expr {max($gb, $xc + $dogbone / 2)}]
    }
    rect poly $ga [expr {$yc - $dogbone / 2}] $gb [expr {$yc + $dogbone / 2}]
    foreach g $gates {
        rect poly [expr {$g - $l / 2}] [expr {min($yc, [dict get $dev bot])}] [expr {$g + $l / 2}] [expr {max($yc, [dict get $dev top])}]
    }
    if {$xc ne ""} { polycon $xc $yc }
    return $yc
}

# CELLS
proc start {name} {
    global out
    file mkdir $out
    cd $out
    snap internal
    file delete -force $name.mag
    load $name -silent
    place 0 0 0
}

proc finish {name} {
    select top cell
    save $name
    gds write $name
    set bb [box values]
    puts [format "%s drawn" $name]
}

# MORE DEVICES AND VIAS
# mosx: as mos, but the source/drain columns listed in OPEN get no contact (the inner nodes of a
# series stack), and PITCH, when given, spaces the gates wider than the contacts need, so that a
# stack lines up with a parallel device of another width.
proc mosx {type x y w l ng open {pitch 0}} {
    global cut enc cpo cap
    set wf [expr {double($w) / $ng}]
    set y1 [expr {$y + $wf}]
    set narrow [expr {$wf < $cut + 2 * $enc - 1e-6}]
    set c2g [expr {$narrow ? $enc + $enc : $cpo}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set step [expr {max($pitch, $cut + 2 * $c2g + $l)}]
    set sd {}
    set gates {}
    set xc [expr {$x + $enc + $cut / 2}]
    for {set k 0} {$k <= $ng} {incr k} {
        lappend sd $xc
        if {$k < $ng} { lappend gates [expr {$xc + $step / 2}] }
        set xc [expr {$xc + $step}]
    }
    set x1 [expr {[lindex $sd end] + $cut / 2 + $enc}]
    rect $diff $x $y $x1 $y1
    set ymid [expr {($y + $y1) / 2}]
    set k 0
    foreach xc $sd {
        if {[lsearch -exact $open $k] >= 0} { incr k ; continue }
        incr k
        if {$narrow} {
            rect $diff [expr {$xc - $cut / 2 - $enc}] [expr {$ymid - $cut / 2 - $enc}] [expr {$xc + $cut / 2 + $enc}] [expr {$ymid + $cut / 2 + $enc}]
            set cuts [list $ymid]
        } else {
            set n [expr {max(1, int(floor(($wf - 2 * $enc + 0.18) / ($cut + 0.18) + 1e-6)))}]
            set span [expr {$n * $cut + ($n - 1) * 0.18}]
            set c0 [expr {$ymid - $span / 2 + $cut / 2}]
            set cuts {}
            for {set i 0} {$i < $n} {incr i} { lappend cuts [expr {$c0 + $i * ($cut + 0.18)}] }
        }
        foreach yc $cuts { square $cont $xc $yc $cut }
        set yb [expr {[lindex $cuts 0] - $cut / 2 - 0.05}]
        set yt [expr {[lindex $cuts end] + $cut / 2 + 0.05}]
        rect m1 [expr {$xc - 0.08}] $yb [expr {$xc + 0.08}] $yt
    }
    set ydiff0 [expr {$narrow ? min($y, $ymid - $cut / 2 - $enc) : $y}]
    set ydiff1 [expr {$narrow ? max($y1, $ymid + $cut / 2 + $enc) : $y1}]
    set bot [expr {$y - $cap}]
    set top [expr {$y1 + $cap}]
    foreach g $gates {
        rect poly [expr {$g - $l / 2}] $bot [expr {$g + $l / 2}] $top
    }
    return [dict create sd $sd gate $gates y0 $y y1 $y1 top $top bot $bot x0 $x x1 $x1 l $l \
                yd0 $ydiff0 yd1 $ydiff1 ym $ymid]
}

# Via stack from Metal1 up to Metal2, 3, 4 or 5 at one point, 0.38 um pads on every layer between.
proc stack {xc yc top} {
    via1 $xc $yc
    if {$top >= 3} { via2 $xc $yc }
    if {$top >= 4} { square via3 $xc $yc 0.20 ; square m4 $xc $yc 0.38 }
    if {$top >= 5} { square via4 $xc $yc 0.20 ; square m5 $xc $yc 0.38 }
}

# Vertical poly of length L from y1 to y2 at x (a gate carried past its device to a contact).
proc vpoly {x y1 y2 {l 0.13}} {
    rect poly [expr {$x - $l / 2}] [expr {min($y1, $y2)}] [expr {$x + $l / 2}] [expr {max($y1, $y2)}]
}

# Via stack from Metal1 to Metal3 with narrow pads (0.22 um wide, 0.70 um tall in Metal2 and
# Metal3), for a lane squeezed between two wires.
proc nstack {xc yc} {
    square via1 $xc $yc 0.20
    rect m1 [expr {$xc - 0.11}] [expr {$yc - 0.15}] [expr {$xc + 0.11}] [expr {$yc + 0.15}]
    rect m2 [expr {$xc - 0.11}] [expr {$yc - 0.35}] [expr {$xc + 0.11}] [expr {$yc + 0.35}]
    square via2 $xc $yc 0.20
    rect m3 [expr {$xc - 0.11}] [expr {$yc - 0.35}] [expr {$xc + 0.11}] [expr {$yc + 0.35}]
}
