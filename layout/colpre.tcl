source [file join [file dirname [info script]] devices.tcl]

# One column of the array: 4.40 um, BL and BLB on the array's Metal2 tracks.
set pitch 4.40
set x_bl  1.05
set x_blb [expr {$pitch - $x_bl}]
set height 2.30

start colpre

# MP1, MP3, MP2 in one strip: VDD | BL | BLB | VDD
set w 0.4 ; set l 0.13
set half 0.915
place [expr {$pitch / 2 - $half}] 0.70
set strip [mos p 0 0 [expr {3 * $w}] $l 3]
set y_g [joingates $strip bot [expr {-($pitch / 2 - $half) + 0.50}]]
lassign [dict get $strip sd] s0 s1 s2 s3
set ym [expr {$w / 2}]

# bitlines
foreach xs [list $s1 $s2] { via1 $xs $ym 0.30 }
place 0 0.70
set x0 [expr {$pitch / 2 - $half}]
hwire m2 [expr {$x0 + $s1}] $x_bl $ym
hwire m2 [expr {$x0 + $s2}] $x_blb $ym
place 0 0
foreach x [list $x_bl $x_blb] { vwire m2 $x 0.1 [expr {$height - 0.1}] }

# sources up to the VDD rail
set y_vdd [expr {$height - 0.50}]
foreach xs [list $s0 $s3] { vwire m1 [expr {$x0 + $xs}] [expr {0.70 + $ym}] $y_vdd }
rect m1 0 [expr {$y_vdd - 0.15}] $pitch [expr {$y_vdd + 0.15}]
ntap [expr {$pitch / 2}] $y_vdd
rect nwell -0.0 0 $pitch $height

# PCH_N on Metal3 across the column
set x_g [expr {0.50}]
set y_g [expr {0.70 + $y_g}]
via1 $x_g $y_g
via2 $x_g $y_g
rect m3 0 [expr {$y_g - 0.10}] $pitch [expr {$y_g + 0.10}]

tag PCH_N m3 0.1 [expr {$y_g - 0.10}] 0.3 [expr {$y_g + 0.10}]
tag VDD m1 [expr {$pitch - 0.6}] [expr {$y_vdd - 0.15}] [expr {$pitch - 0.4}] [expr {$y_vdd + 0.15}]
tag BL m2 [expr {$x_bl - 0.10}] [expr {$height - 0.5}] [expr {$x_bl + 0.10}] [expr {$height - 0.3}]
tag BLB m2 [expr {$x_blb - 0.10}] [expr {$height - 0.5}] [expr {$x_blb + 0.10}] [expr {$height - 0.3}]
finish colpre
quit -noprompt
