# BENTIS hold capacitor array layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The pitch leaves room for the unit's bottom-plate via strip in every gap. The bottom and
# top margins keep the metal3 hold pins 1.34 um clear of the capacitors.
set pitch 12.7
set unit 11.0
set left 2.06
set bottom 2.45
set width [expr {2 * $left + 3 * $pitch + $unit}]
set height [expr {2 * $bottom + 3 * $pitch + $unit}]
set xc [expr {$width / 2.0}]

# centre of column c and row r
proc cx {c} {
    return [expr {$::left + $::unit / 2.0 + $c * $::pitch}]
}

proc cy {r} {
    return [expr {$::bottom + $::unit / 2.0 + $r * $::pitch}]
}

puts "bentis_hold: generating the unit"
load bentis_hold
set cell [device sky130_fd_pr__cap_mim_m3_1 {w 11 l 11 wmin 2 lmin 2}]

# place the 4 by 4 grid
# The kit's unit carries a bottom-plate via strip on its right. The left two columns are
# mirrored so that both strips of the centre gap face outwards and the hold wire has the gap.
puts "bentis_hold: placing 16 units"
load bentis_hold
for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 4} {incr r} {
        if {$c < 2} {
            put $cell c${c}r${r} [expr {[cx $c] - 0.73}] [cy $r] h
        } else {
            put $cell c${c}r${r} [expr {[cx $c] + 0.73}] [cy $r]
        }
    }
}

# join all bottom plates in one metal3 sheet, down to the ring in the corners
puts "bentis_hold: drawing vss"
set sheet [expr {$bottom - 0.2}]
rect m3 0.4 $sheet [expr {$width - 0.4}] [expr {$height - $sheet}]
foreach {x1 x2} [list 0.4 [expr {$xc - 2.1}] [expr {$xc + 2.1}] [expr {$width - 0.4}]] {
    rect m3 $x1 0.4 $x2 $sheet
    rect m3 $x1 [expr {$height - $sheet}] $x2 [expr {$height - 0.4}]
}
tapring 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
foreach x {1.5 5.5 9.5 13.5 17.5 21.5 31.7 35.7 39.7 43.7 47.7 51.7} {
    foreach y [list 0.5 [expr {$height - 0.5}]] {
        via1 $x $y
        via2 $x $y
    }
}

# tie the dummy top plates to the nearest bottom-plate strip
# Strips lie 1.16 um to 1.64 um beyond the capacitor edge, on the left in the left columns.
set half [expr {$unit / 2.0}]
for {set r 0} {$r < 4} {incr r} {
    set y1 [expr {[cy $r] - 5.64}]
    set y2 [expr {[cy $r] + 5.64}]
    rect m4 [expr {[cx 0] + $half - 0.3}] $y1 [expr {[cx 1] - $half - 1.4}] $y2
    rect m4 [expr {[cx 2] + $half + 1.4}] $y1 [expr {[cx 3] - $half + 0.3}] $y2
}
foreach r {0 3} {
    set y1 [expr {[cy $r] - 5.64}]
    set y2 [expr {[cy $r] + 5.64}]
    rect m4 [expr {[cx 1] - $half - 1.4}] $y1 [expr {[cx 1] - $half + 0.3}] $y2
    rect m4 [expr {[cx 2] + $half - 0.3}] $y1 [expr {[cx 2] + $half + 1.4}] $y2
}

# join the four centre top plates across both centre gaps
puts "bentis_hold: drawing hold"
set ygap [expr {$height / 2.0}]
rect m4 [expr {[cx 1] + $half - 0.3}] [expr {[cy 1] - 5.2}] [expr {[cx 2] - $half + 0.3}] [expr {[cy 2] + 5.2}]
rect m4 [expr {[cx 1] - $half + 0.3}] [expr {$ygap - 1.1}] [expr {[cx 2] + $half - 0.3}] [expr {$ygap + 1.1}]

# run hold down and up the centre gap, between the dummy top plates, to metal3 pins
rect m4 [expr {$xc - 0.6}] 0.53 [expr {$xc + 0.6}] [expr {$height - 0.53}]
via3 $xc 0.75
via3 $xc [expr {$height - 0.75}]
pin m3 hold [expr {$xc - 0.6}] 0 [expr {$xc + 0.6}] 1.05
pin m3 hold [expr {$xc - 0.6}] [expr {$height - 1.05}] [expr {$xc + 0.6}] $height

puts "bentis_hold: labelling vss"
pin m3 vss 0 [expr {$ygap - 1.0}] 1.0 [expr {$ygap + 1.0}]
pin m3 vss [expr {$width - 1.0}] [expr {$ygap - 1.0}] $width [expr {$ygap + 1.0}]

puts "bentis_hold: writing bentis_hold.gds"
select top cell
puts "bentis_hold: bounding box [lmap v [box values] {expr {$v * 0.005}}] um"
writeall force
gds write bentis_hold.gds
