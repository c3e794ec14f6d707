source [file join [file dirname [info script]] devices.tcl]

# One bitslice wide. Devices stand in horizontal strips; each strip's source/drain columns drop in
# Metal1 to Metal2 tracks in the channel below it, its gates rise in poly to tracks in the channel
# above it, and nets that span channels climb to Metal3 trunks.
set width 17.6
set track 0.51   ;# Metal2 track pitch: 0.30 via pads 0.21 apart

# ROUTING
# Via points on each net's tracks, and each net's trunk x; drawn at the end by wires.
set points [dict create]
set trunks [dict create]
set reach [dict create]   ;# net -> y that its trunk must reach (port labels)
set pairs {SN RN XP XN DL DLB}
set stubs {}   ;# Metal1 risers: net x y0 y1
set pads {}    ;# Metal1 pads on tracks: net x y half-width
set risers {}  ;# poly gate risers: net x y0 y1 half-width

proc point {net x y} {
    global points
    dict lappend points "$net $y" $x
}

# A column that lands on its net's track within 0.5 um of another's joins that via in Metal1.
proc near {net x y} {
    global points
    if {![dict exists $points "$net $y"]} { return "" }
    foreach xo [dict get $points "$net $y"] {
        if {abs($xo - $x) < 0.5} { return $xo }
    }
    return ""
}

# Absolute x of a source/drain column or gate of a device drawn at the current placement.
proc ax {x} { global ox fx ; return [expr {$ox + $fx * $x}] }

# Source/drain column K of DEV to NET's track at Y (absolute), below or above the strip.
proc sd {dev k net y} {
    global oy
    set x [ax [lindex [dict get $dev sd] $k]]
    if {$y < $oy + [dict get $dev y0]} {
        set end [expr {$oy + [dict get $dev y0] + 0.1}]
    } else {
        set end [expr {$oy + [dict get $dev y1] - 0.1}]
    }
    set keep [list $::ox $::oy [expr {$::fx < 0}]]
    place 0 0
    vwire m1 $x $y $end
    lappend ::stubs [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
    lappend ::pads [list $net $x $y 0.15]
    set xo [near $net $x $y]
    if {$xo ne ""} {
        hwire m1 $x $xo $y 0.30
    } else {
        via1 $x $y 0.30
        point $net $x $y
    }
    place {*}$keep
}

# Gate K of DEV to NET's track at Y (absolute), below or above the strip: poly riser, contact, via.
proc gate {dev k net y} {
    global oy
    set x [ax [lindex [dict get $dev gate] $k]]
    set l [dict get $dev l]
    if {$y < $oy + [dict get $dev y0]} {
        set end [expr {$oy + [dict get $dev bot] + 0.01}]
    } else {
        set end [expr {$oy + [dict get $dev top] - 0.01}]
    }
    set keep [list $::ox $::oy [expr {$::fx < 0}]]
    place 0 0
    rect poly [expr {$x - $l / 2}] [expr {min($end, $y)}] [expr {$x + $l / 2}] [expr {max($end, $y)}]
    lappend ::risers [list $net $x [expr {min($end, $y)}] [expr {max($end, $y)}] [expr {$l / 2}]]
    polycon $x $y
    via1 $x $y 0.30
    lappend ::pads [list $net $x $y 0.15]
    place {*}$keep
    point $net $x $y
}

# All gates of DEV joined by a poly bar on the side of the diffusion facing BAR (top or bot), led past
# the strip's END (left or right) and along a leg to NET's track at Y (absolute). The drains and
# sources can then leave on both sides of the strip.
proc sidegate {dev bar end net y} {
    global oy pas dogbone
    set l [dict get $dev l]
    set gates [lmap g [dict get $dev gate] {ax $g}]
    set ga [expr {[tcl::mathfunc::min {*}$gates] - $l / 2}]
    set gb [expr {[tcl::mathfunc::max {*}$gates] + $l / 2}]
    set xa [ax [dict get $dev x0]] ; set xb [ax [dict get $dev x1]]
    set x0 [expr {min($xa, $xb)}] ; set x1 [expr {max($xa, $xb)}]
    if {$bar eq "top"} {
        set b0 [expr {$oy + max([dict get $dev yd1] + $pas, [dict get $dev y1] + 0.18)}]
        set b1 [expr {$b0 + 0.20}]
    } else {
        set b1 [expr {$oy + min([dict get $dev yd0] - $pas, [dict get $dev y0] - 0.18)}]
        set b0 [expr {$b1 - 0.20}]
    }
    set xl [expr {$end eq "left" ? $x0 - 0.30 : $x1 + 0.30}]
    set bot [expr {$oy + [dict get $dev bot]}]
    set top [expr {$oy + [dict get $dev top]}]
    set keep [list $::ox $::oy [expr {$::fx < 0}]]
    place 0 0
    foreach g $gates {
        rect poly [expr {$g - $l / 2}] [expr {min($b0, $bot)}] [expr {$g + $l / 2}] [expr {max($b1, $top)}]
    }
    rect poly [expr {min($ga, $xl - 0.10)}] $b0 [expr {max($gb, $xl + 0.10)}] $b1
    rect poly [expr {$xl - 0.10}] [expr {min($b0, $y)}] [expr {$xl + 0.10}] [expr {max($b1, $y)}]
    polycon $xl $y
    via1 $xl $y 0.30
    lappend ::pads [list $net $xl $y 0.15]
    place {*}$keep
    point $net $xl $y
}

# Metal1 pads that would touch or crowd another net's riser.
proc crossings {} {
    set bad {}
    foreach p $::pads {
        lassign $p pn px py ph
        foreach st $::stubs {
            lassign $st sn sx s0 s1
            if {$sn eq $pn} continue
            if {abs($sx - $px) < $ph + 0.08 + 0.18 - 1e-6 && $py + 0.15 > $s0 - 0.18 && $py - 0.15 < $s1 + 0.18} {
                lappend bad [format "%s pad at (%.2f, %.2f) beside %s riser at x %.2f" $pn $px $py $sn $sx]
            }
        }
    }
    foreach p $::pads {
        lassign $p pn px py ph
        foreach r $::risers {
            lassign $r rn rx r0 r1 rh
            if {$rn eq $pn} continue
            if {abs($rx - $px) < $ph + $rh + 0.18 - 1e-6 && $py + 0.15 > $r0 - 0.18 && $py - 0.15 < $r1 + 0.18} {
                lappend bad [format "%s contact at (%.2f, %.2f) beside %s poly riser at x %.2f" $pn $px $py $rn $rx]
            }
        }
    }
    if {$bad ne ""} { error "crossings:\n[join $bad \n]" }
}

# Width of a strip of NG fingers of W wide and L long, as mos draws it.
proc strip_width {w l ng} {
    global cut enc cpo
    set c2g [expr {$w < $cut + 2 * $enc - 1e-6 ? 2 * $enc : $cpo}]
    return [expr {2 * $enc + $cut + $ng * ($cut + 2 * $c2g + $l)}]
}

proc trunk {net x} {
    global trunks
    dict set trunks $net $x
}

proc wires {} {
    global points trunks
    place 0 0
    set spans [dict create]
    # Each net of a mirrored pair gets the union of both nets' spans on its n-th track, so the pair
    # carries equal wire.
    global pairs
    set span [dict create]
    dict for {key xs} $points {
        lassign $key net y
        if {[dict exists $trunks $net]} { lappend xs [dict get $trunks $net] }
        dict lappend span $net [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach {a b} $pairs {
        set ta [lsort -real -index 0 [dict get $span $a]]
        set tb [lsort -real -index 0 [dict get $span $b]]
        if {[llength $ta] != [llength $tb]} { error "pair $a $b: [llength $ta] and [llength $tb] tracks" }
        foreach ea $ta eb $tb {
            set lo [expr {min([lindex $ea 1], [lindex $eb 1])}]
            set hi [expr {max([lindex $ea 2], [lindex $eb 2])}]
            dict lappend points "$a [lindex $ea 0]" $lo $hi
            dict lappend points "$b [lindex $eb 0]" $lo $hi
        }
    }
    dict for {key xs} $points {
        lassign $key net y
        if {[dict exists $trunks $net]} {
            set xt [dict get $trunks $net]
            lappend xs $xt
            via2 $xt $y 0.30
            dict lappend spans $net $y
        }
        set xs [lsort -real $xs]
        # as wide as the via pads, so no notch is left between them; at least 0.5 long (area)
        set xa [lindex $xs 0] ; set xb [lindex $xs end]
        if {$xb - $xa < 0.20} { set xa [expr {($xa + $xb) / 2 - 0.10}] ; set xb [expr {$xa + 0.20}] }
        hwire m2 $xa $xb $y 0.30
    }
    global reach
    dict for {net ys} $spans {
        if {[dict exists $reach $net]} { lappend ys [dict get $reach $net] }
        set ys [lsort -real $ys]
        set xt [dict get $trunks $net]
        vwire m3 $xt [lindex $ys 0] [lindex $ys end]
    }
}

# Dummy poly lines beside a strip's outer source/drain ends, 0.10 clear of the diffusion.
proc dummies {dev {sides {left right}}} {
    set l [dict get $dev l]
    set xs {}
    if {"left" in $sides} { lappend xs [expr {[dict get $dev x0] - 0.10 - $l}] }
    if {"right" in $sides} { lappend xs [expr {[dict get $dev x1] + 0.10}] }
    foreach x $xs {
        rect poly $x [dict get $dev bot] [expr {$x + $l}] [dict get $dev top]
    }
}

# Metal2 tracks of a channel from Y upward, one a net ("-" leaves a track empty); returns the dict
# net -> y. The latch pairs are ordered so that both nets of a pair have like neighbours.
proc channel {y nets} {
    global track
    set out [dict create]
    foreach net $nets {
        if {$net ne "-"} { dict set out $net $y }
        set y [expr {$y + $track}]
    }
    return $out
}

proc top_of {ch} { return [lindex [lsort -real [dict values $ch]] end] }

# One strip: NG fingers of W/NG at (X, Y); SDS names each source/drain column's net and SDCH holds
# their tracks; GATES names each gate's net on the tracks of GCH, or is {NET BAR END} for one net
# led out by sidegate.
proc strip {type x y w l ng sds gates sdch gch {dummy {}}} {
    place $x $y
    set dev [mos $type 0 0 $w $l $ng]
    if {$dummy ne ""} { dummies $dev $dummy }
    set k 0
    foreach net $sds { sd $dev $k $net [dict get $sdch $net] ; incr k }
    if {[llength $gates] == 3 && [lindex $gates 1] in {top bot}} {
        lassign $gates net bar end
        sidegate $dev $bar $end $net [dict get $gch $net]
    } else {
        set k 0
        foreach net $gates { gate $dev $k $net [dict get $gch $net] ; incr k }
    }
    place 0 0
    return $dev
}

proc tie {kind x y net ch} {
    place 0 0
    set yt [dict get $ch $net]
    if {$kind eq "p"} { ptap $x $y } else { ntap $x $y }
    vwire m1 $x $yt $y
    via1 $x $yt 0.30
    point $net $x $yt
}

start sa
set gap 0.40

# BAND 1: INPUT PAIR AND TAIL
# MN1 (gate DL) and MN2 (gate DLB), 4 x 1/0.25 um each, in one strip ABBAABBA: common centroid,
# shared TAIL columns, dummy poly at both ends. MN0 is split into one finger at each end. Gates leave
# downward, drains and sources upward into the channel that the latch NMOS sources share.
set ch0 [channel 0.40 {DL SAE DLB}]
set y [expr {[top_of $ch0] + 0.45}]
set ch1 [channel [expr {$y + 1.0 + 0.45}] {VSS TAIL - XP - XN -}]
set pair_w [strip_width 1.0 0.25 8]
set x [expr {($width - $pair_w) / 2}]
strip n $x $y 8.0 0.25 8 {XP TAIL XN TAIL XP TAIL XN TAIL XP} {DL DLB DLB DL DL DLB DLB DL} $ch1 $ch0 {left right}
set tail_w [strip_width 1.0 0.13 1]
strip n [expr {$x - 0.63 - $gap - $tail_w}] $y 1.0 0.13 1 {VSS TAIL} {SAE} $ch1 $ch0
strip n [expr {$x + $pair_w + 0.63 + $gap}] $y 1.0 0.13 1 {TAIL VSS} {SAE} $ch1 $ch0
tie p 0.6 [expr {$y + 0.5}] VSS $ch1
tie p [expr {$width - 0.6}] [expr {$y + 0.5}] VSS $ch1

# BAND 2: LATCH NMOS AND THE SET/RST INVERTER NMOS
# MN3 (SN to XP, gate RN) and MN4 (RN to XN, gate SN), 6/0.25 um each in four 1.5 um fingers, as two
# two-finger islands a device in ABBA order, the right half the mirror image of the left: common
# centroid. Sources go down to the XP/XN tracks, drains up to the SN/RN tracks, and each island's
# gates are joined above it and led out at its side, so SN and RN live in one channel.
set leg 0.60   ;# island gap that holds a gate leg
set y [expr {[top_of $ch1] + 0.45}]
set ch2 [channel [expr {$y + 1.5 + 0.45}] {SET - SN - RN - RST - XP - XN}]
set island [strip_width 1.5 0.25 2]
set row_w [expr {4 * $island + 3 * $leg}]
set x0 [expr {($width - $row_w) / 2}]
set step [expr {$island + $leg}]
set both [dict merge $ch2 $ch1]
strip n $x0 $y 3.0 0.25 2 {XP SN XP} {RN top left} $both $ch2
strip n [expr {$x0 + $step}] $y 3.0 0.25 2 {XN RN XN} {SN top left} $both $ch2
strip n [expr {$x0 + 2 * $step}] $y 3.0 0.25 2 {XN RN XN} {SN top right} $both $ch2
strip n [expr {$x0 + 3 * $step}] $y 3.0 0.25 2 {XP SN XP} {RN top right} $both $ch2
# dummy poly beyond the outer gate legs
place 0 0
set yb [expr {$y - 0.18}] ; set yt [expr {$y + 1.5 + 0.18}]
rect poly [expr {$x0 - 0.30 - 0.15 - 0.18 - 0.25}] $yb [expr {$x0 - 0.30 - 0.15 - 0.18}] $yt
rect poly [expr {$x0 + $row_w + 0.30 + 0.15 + 0.18}] $yb [expr {$x0 + $row_w + 0.30 + 0.15 + 0.18 + 0.25}] $yt
set inv_w [strip_width 1.5 0.13 3]
strip n [expr {$x0 - 1.6 - $inv_w}] $y 4.5 0.13 3 {SET VSS SET VSS} {SN top right} $both $ch2
strip n [expr {$x0 + $row_w + 1.6}] $y 4.5 0.13 3 {VSS RST VSS RST} {RN top left} $both $ch2
tie p 0.6 [expr {$y + 0.5}] VSS $ch1
tie p [expr {$width - 0.6}] [expr {$y + 0.5}] VSS $ch1

# BAND 3: LATCH PMOS, RESETS AND THE SET/RST INVERTER PMOS
# MP1 (SN, gate RN) and MP2 (RN, gate SN), 2 x 1/0.25 um each, as one-finger islands ABBA with their
# gates led down at the sides, drains down to the SN/RN tracks, sources up to VDDV. The resets of
# SN/RN and XP/XN stand either side, MP11 and MP12 outside them.
set y [expr {[top_of $ch2] + 0.45}]
set y_well [expr {$y - 0.31 - 0.6}]
set ch3 [channel [expr {$y + 1.0 + 0.45}] {SAE VDDV VDD Q PQ PQB QB SAEN}]
set one [strip_width 1.0 0.25 1]
set row_w [expr {4 * $one + 3 * $leg}]
set x0 [expr {($width - $row_w) / 2}]
set step [expr {$one + $leg}]
set both [dict merge $ch2 $ch3]
strip p $x0 $y 1.0 0.25 1 {SN VDDV} {RN bot left} $both $ch2
strip p [expr {$x0 + $step}] $y 1.0 0.25 1 {RN VDDV} {SN bot left} $both $ch2
strip p [expr {$x0 + 2 * $step}] $y 1.0 0.25 1 {VDDV RN} {SN bot right} $both $ch2
strip p [expr {$x0 + 3 * $step}] $y 1.0 0.25 1 {VDDV SN} {RN bot right} $both $ch2
place 0 0
rect poly [expr {$x0 - 0.30 - 0.15 - 0.18 - 0.25}] [expr {$y - 0.18}] [expr {$x0 - 0.30 - 0.15 - 0.18}] [expr {$y + 1.18}]
rect poly [expr {$x0 + $row_w + 0.30 + 0.15 + 0.18}] [expr {$y - 0.18}] [expr {$x0 + $row_w + 0.30 + 0.15 + 0.18 + 0.25}] [expr {$y + 1.18}]
set r_w [strip_width 0.5 0.13 3]
set xl [expr {$x0 - 1.3 - $r_w}]
strip p $xl $y 1.5 0.13 3 {VDDV SN RN VDDV} {SAE top left} $both $ch3
set xr [expr {$x0 + $row_w + 1.3}]
strip p $xr $y 1.5 0.13 3 {VDDV XP XN VDDV} {SAE top right} $both $ch3
set i_w [strip_width 0.9 0.13 1]
strip p [expr {$xl - 1.0 - $i_w}] $y 0.9 0.13 1 {SET VDDV} {SN bot left} $both $ch2
strip p [expr {$xr + $r_w + 1.0}] $y 0.9 0.13 1 {VDDV RST} {RN bot right} $both $ch2
tie n 0.6 [expr {$y + 0.5}] VDD $ch3

# BAND 4: OUTPUT LATCH PMOS, SAE INVERTER PMOS AND HEADER
# Sources and drains go down into the channel above band 3, gates up into the channel that band 5's
# gates share, so each gate net of the output stage has one track.
set y [expr {[top_of $ch3] + 0.45}]
set ch45 [channel [expr {$y + 2.0 + 0.45}] {RET QB RST SAE SET Q SAEN}]
set o_w [strip_width 1.0 0.13 4]
set xo [expr {$width / 2 - $o_w / 2}]
strip p $xo $y 4.0 0.13 4 {Q PQ VDD PQB QB} {QB RST SET Q} $ch3 $ch45
set x [expr {$xo + $o_w + $gap}]
strip p $x $y 0.3 0.13 1 {SAEN VDD} {SAE} $ch3 $ch45
strip p [expr {$x + [strip_width 0.3 0.13 1] + $gap}] $y 8.0 0.2 4 {VDD VDDV VDD VDDV VDD} {RET RET RET RET} $ch3 $ch45
tie n 0.6 [expr {$y + 0.5}] VDD $ch3
set y_well_top [expr {$y + 2.0 + 0.31 + 0.3}]
place 0 0
rect nwell 0 $y_well $width $y_well_top

# BAND 5: OUTPUT LATCH NMOS, CLAMPS AND SAE INVERTER NMOS
# Gates down into the shared channel, sources and drains up.
set y [expr {max([top_of $ch45] + 0.45, $y_well_top + 0.31)}]
set ch5 [channel [expr {$y + 1.8 + 0.45}] {SET Q VSS QB RST SAEN}]
set wc [strip_width 1.8 0.13 2]
set wl [strip_width 0.8 0.13 2]
set total [expr {$wc + 2 * $wl + 2 * $gap}]
set x [expr {($width - $total) / 2}]
strip n $x $y 1.6 0.13 2 {Q VSS Q} {RST QB} $ch5 $ch45
set x [expr {$x + $wl + $gap}]
strip n $x $y 3.6 0.13 2 {SET VSS RST} {SAEN SAEN} $ch5 $ch45
set x [expr {$x + $wc + $gap}]
strip n $x $y 1.6 0.13 2 {QB VSS QB} {SET Q} $ch5 $ch45
set x [expr {$x + $wl + $gap}]
strip n $x $y 0.15 0.13 1 {SAEN VSS} {SAE} $ch5 $ch45
tie p 0.6 [expr {$y + 0.5}] VSS $ch5
tie p [expr {$width - 0.6}] [expr {$y + 0.5}] VSS $ch5
set height [expr {[top_of $ch5] + 0.60}]

# TRUNKS
# The pairs of the latch stand mirrored about the centre line, next to it; DL and DLB leave at the
# bottom edge, toward the column mux; the output nets beside the output stage; the rest outside.
set mid [expr {$width / 2}]
foreach {net dx} {XP 0.9 SET 2.1 Q 2.7} {
    trunk $net [expr {$mid - $dx}]
}
foreach {net dx} {XN 0.9 RST 2.1 QB 2.7} {
    trunk $net [expr {$mid + $dx}]
}
foreach {net x} {VSS 1.2 VDD 1.8 SAE 2.4 SAEN 12.7 RET 13.3} {
    trunk $net $x
}
foreach net {SAE Q RET VDD VSS} { dict set reach $net [expr {$height - 0.30}] }
crossings
wires

# PORTS
place 0 0
foreach net {SAE Q RET VDD VSS} {
    set xt [dict get $trunks $net]
    tag $net m3 [expr {$xt - 0.10}] [expr {$height - 0.40}] [expr {$xt + 0.10}] [expr {$height - 0.20}]
}
foreach net {DL DLB} {
    set yt [dict get $ch0 $net]
    set xt [expr {$net eq "DL" ? $mid - 1.5 : $mid + 1.5}]
    tag $net m2 [expr {$xt - 0.10}] [expr {$yt - 0.10}] [expr {$xt + 0.10}] [expr {$yt + 0.10}]
}
puts [format "sa %.2f x %.2f um" $width $height]

finish sa
quit -noprompt
