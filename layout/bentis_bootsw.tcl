# BENTIS bootstrapped switch layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

set width 28.5
set height 45.0

# paint a tap ring on the centre line x1 y1 x2 y2, p for substrate taps, n for well taps
# The tap contacts stop short of the corners, where a narrow ring cannot enclose them.
proc welltap {kind x1 y1 x2 y2 {tap 0.5}} {
    foreach {layer size gap} [list ${kind}subdiff $tap 0 locali 0.33 0 m1 0.33 0 ${kind}subdiffcont 0.17 0.35 mcon 0.17 0] {
        set h [expr {$size / 2.0}]
        set e [expr {$h - $gap}]
        rect $layer [expr {$x1 - $e}] [expr {$y1 - $h}] [expr {$x2 + $e}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $e}] [expr {$y2 - $h}] [expr {$x2 + $e}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $e}] [expr {$x1 + $h}] [expr {$y2 + $e}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $e}] [expr {$x2 + $h}] [expr {$y2 + $e}]
    }
}

# drop a narrow via1 on a finger strip (v) or a gate pad (h)
# The kit's 0.38 um landing pads do not fit between strips 0.48 um apart, so the pads
# here take the 30 nm enclosure on two sides only.
proc cut1 {x y {dir v}} {
    if {$dir eq "v"} {
        set hx 0.13
        set hy 0.16
    } else {
        set hx 0.16
        set hy 0.13
    }
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    square via1 $x $y 0.26
}

# join the poly ends of all fingers above the diffusion, so that one gate pad serves
proc polybar {cx cy w nf} {
    set first [expr {$cx - ($nf - 1) * 0.24 - 0.075}]
    set last [expr {$cx + ($nf - 1) * 0.24 + 0.075}]
    rect poly $first [expr {$cy + $w / 2.0 + 0.11}] $last [expr {$cy + $w / 2.0 + 0.27}]
}

# widen a gate pad left without a wire, too small alone
proc padfill {x y} {
    rect m1 [expr {$x - 0.225}] [expr {$y - 0.115}] [expr {$x + 0.225}] [expr {$y + 0.115}]
}

# x of strip k of a device with nf fingers of length 0.15
proc strip {cx nf k} {
    if {$nf == 1} {
        return [expr {$cx + ($k - 0.5) * 0.44}]
    }
    return [expr {$cx + ($k - $nf / 2.0) * 0.48}]
}

# Dummy, follow and pull have no rings of their own. The dummy sits between the cell ring
# and the guard ring, and follow and pull take their body from the switch ring beside them.
puts "bentis_bootsw: generating devices"
load bentis_bootsw
set switch [device $nfet {w 6 l 0.15 nf 6 guard 1 viagr 100}]
set dummy [device $nfet {w 6 l 0.15 nf 6 guard 0}]
set follow [device $nfet {w 4 l 0.15 nf 1 guard 0}]
set pull [device $nfet {w 6 l 0.15 nf 1 guard 0}]
set reset [device $nfet {w 8 l 0.15 nf 2 guard 1 viagr 100}]
set guard [device $nfet {w 6 l 0.15 nf 2 guard 1 viagr 100}]
set small [device $nfet {w 1 l 0.15 nf 1 guard 1 viagr 100}]
set charge [device $pfet {w 3 l 0.15 nf 1 guard 1 viagr 100}]
set lift [device $pfet {w 5 l 0.15 nf 2 guard 1 viagr 100}]
set smallp [device $pfet {w 1 l 0.15 nf 1 guard 1 viagr 100}]
set boost [device $mim {w 19 l 19 wmin 2 lmin 2}]
set cancel [device $mim {w 1.4 l 1.4 wmin 1 lmin 1}]

puts "bentis_bootsw: placing devices"
load bentis_bootsw

# upper row, across the deep n-well
set cy 38.5
set x(dummy) 2.61
set x(switch) 9.0
set x(follow) 11.8
set x(pull) 13.38
set x(bar) 15.55
set x(guard) 18.0
set x(off) 22.85
put $dummy xdummy $x(dummy) $cy
put $switch xswitch $x(switch) $cy
put $follow xfollow $x(follow) $cy
put $pull xpull $x(pull) $cy
put $smallp xclear $x(bar) 40.7
put $smallp xkp $x(bar) 36.4
put $guard xguard $x(guard) $cy
put $guard xoff $x(off) $cy
put $cancel xcancel 25.2 39.9

# lower row, capacitors and the top-plate well
set x(charge) 8.6
set x(lift) 10.88
set x(release) 13.16
put $boost xboost 12.0 11.5
put $charge xcharge $x(charge) 26.1
put $lift xlift $x(lift) 25.15
put $smallp xrelease $x(release) 27.1
put $reset xreset 24.0 10.0
put $small xkn 26.4 20.0

# join the fingers of every multi-finger gate
polybar $x(dummy) $cy 6 6
polybar $x(switch) $cy 6 6
polybar $x(guard) $cy 6 2
polybar $x(off) $cy 6 2
polybar $x(lift) 25.15 5 2
polybar 24.0 10.0 8 2

puts "bentis_bootsw: drawing wells and rings"

# cell ring and the guard ring of the deep n-well, which shares the cell ring's top side
welltap p 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
welltap p 4.64 32.5 21.25 [expr {$height - 0.5}] 0.33

# deep n-well with its ring on vdd, split by an n-well bar into the wells of bottom and stack
rect dnwell 5.4 33.3 20.45 43.7
rect nwell 5.0 32.9 20.85 34.4
rect nwell 5.0 42.6 20.85 44.1
rect nwell 5.0 32.9 6.5 44.1
rect nwell 19.35 32.9 20.85 44.1
rect nwell 14.45 32.9 16.65 44.1
rect pwell 6.5 34.4 14.45 42.6
rect pwell 16.65 34.4 19.35 42.6
welltap n 5.75 33.65 20.1 43.35

# well of top
rect nwell 7.5 21.5 14.3 28.75

puts "bentis_bootsw: wiring"

# out from the odd strips of switch and dummy straight up to a wide metal3 pin
foreach cx [list $x(dummy) $x(switch)] {
    foreach k {1 3 5} {
        set xs [strip $cx 6 $k]
        rect m2 [expr {$xs - 0.13}] [expr {$cy + 0.2}] [expr {$xs + 0.13}] 44.0
        foreach dy {0.5 1.5 2.5} {
            cut1 $xs [expr {$cy + $dy}]
        }
        via2 $xs 43.75
    }
}

# in and inx from the even strips down to bars below the row
foreach cx [list $x(dummy) $x(switch)] {
    foreach k {0 2 4 6} {
        set xs [strip $cx 6 $k]
        rect m2 [expr {$xs - 0.13}] 34.0 [expr {$xs + 0.13}] [expr {$cy - 0.2}]
        foreach dy {0.5 1.5 2.5} {
            cut1 $xs [expr {$cy - $dy}]
        }
    }
}
set xs [strip $x(follow) 1 0]
rect m2 [expr {$xs - 0.13}] 34.0 [expr {$xs + 0.13}] [expr {$cy - 0.2}]
cut1 $xs [expr {$cy - 0.5}]
cut1 $xs [expr {$cy - 1.5}]
rect m2 0.94 34.0 4.08 34.4
rect m2 5.6 34.0 11.71 34.4

# run in and inx down under the boost capacitor to the bottom edge
# Both are 1.2 um wide so that the 34 um run adds only about 3.5 ohm to the switch.
rect m2 1.43 0 2.63 34.4
rect m2 5.1 0 6.3 34.4

# tie the dummy gate to the cell ring
rect m1 0.4 41.66 3.9 41.89

# gate of the switch up to metal3 at its left, then across to follow and guard
rect m1 6.81 41.66 8.43 41.89
via1 7.0 41.775
via2 7.0 41.775
rect m1 11.655 40.66 11.945 41.89
via1 11.8 41.775
via2 11.8 41.775
via1 $x(guard) 41.3
via2 $x(guard) 41.3
rect m3 6.8 41.575 18.2 41.975
rect m3 17.8 41.1 18.2 41.975
netlabel gate m3 14.0 41.775

# gate trunk down to the well of top
rect m3 6.85 29.1 7.15 41.975
rect m3 6.85 29.1 13.31 29.5
rect m1 [expr {$x(charge) - 0.145}] 27.8 [expr {$x(charge) + 0.145}] 29.49
via1 $x(charge) 29.3
via2 $x(charge) 29.3
rect m1 [expr {$x(release) - 0.145}] 27.8 [expr {$x(release) + 0.145}] 29.49
via1 $x(release) 29.3
via2 $x(release) 29.3
via1 $x(lift) 26.3
via2 $x(lift) 26.3
rect m3 [expr {$x(lift) - 0.15}] 26.1 [expr {$x(lift) + 0.15}] 29.5

# widen the gate pads left without a wire
foreach cx [list $x(dummy) $x(switch)] {
    foreach dx {-1.2 -0.24 0.72} {
        padfill [expr {$cx + $dx}] [expr {$cy - 3.275}]
    }
}
padfill [expr {$x(switch) + 0.24}] [expr {$cy + 3.275}]
padfill [expr {$x(switch) + 1.2}] [expr {$cy + 3.275}]
padfill [expr {$x(guard) - 0.24}] [expr {$cy - 3.275}]
padfill [expr {$x(off) + 0.24}] [expr {$cy + 3.275}]
padfill [expr {$x(lift) - 0.24}] [expr {25.15 - 2.82}]
padfill 23.76 [expr {10.0 - 4.275}]
padfill $x(follow) [expr {$cy - 2.275}]
padfill $x(pull) [expr {$cy - 3.275}]
padfill $x(bar) [expr {40.7 - 0.82}]
padfill $x(bar) [expr {36.4 - 0.82}]
padfill $x(charge) [expr {26.1 - 1.82}]
padfill $x(release) [expr {27.1 - 0.82}]
padfill 26.4 [expr {20.0 - 0.775}]

# bottom plate up to the switch ring and the sources of follow and pull
rect m1 12.0 37.3 12.6 39.7
rect m1 13.6 35.5 14.1 41.5
rect m3 13.95 20.8 14.45 38.2
rect m3 10.8 37.8 14.45 38.2
foreach xv {11.0 12.4 14.0} {
    via1 $xv 38.0
    via2 $xv 38.0
}
netlabel bottom m3 14.2 30.0

# bottom plate across to the reset drain
rect m3 22.2 9.8 24.2 10.2
via1 24.0 10.0
via2 24.0 10.0

# lift from pull and clear down to lift and release, stepping round the release gate via
set xl [strip $x(pull) 1 0]
cut1 $xl 40.7
cut1 [strip $x(bar) 1 0] 40.7
rect m2 [expr {$xl - 0.13}] 40.57 [expr {[strip $x(bar) 1 0] + 0.13}] 40.83
rect m2 [expr {$xl - 0.13}] 30.2 [expr {$xl + 0.13}] 40.83
rect m2 [expr {$xl - 0.13}] 30.2 13.93 30.46
rect m2 13.67 27.17 13.93 30.46
cut1 [expr {$x(lift) + 0.24}] 27.97 h
rect m2 [expr {$x(lift) + 0.08}] 27.84 13.93 28.1
cut1 [strip $x(release) 1 1] 27.3
rect m2 [strip $x(release) 1 1] 27.17 13.93 27.43
netlabel lift m2 $xl 31.0

# top plate up to the ring of charge
rect m4 9.1 20.5 9.7 24.5
via3 9.4 24.2
square m3 9.4 24.2 0.6
via2 9.4 24.2
via1 9.4 24.2
netlabel top m4 9.4 22.0

# join the source strips and rings in the well of top
rect m1 8.8 25.0 9.3 27.0
rect m1 9.45 23.0 10.45 26.8
rect m1 11.34 23.0 11.85 27.3
rect m1 11.8 26.7 12.96 27.5

# contact the left ring sides under those joins, which have no metal1 of their own
foreach {xc yc} {9.83 24.0 9.83 26.0 12.37 27.1} {
    square mcon $xc $yc 0.17
}

# vdd from the left edge to the well ring, and on to guard, clear, keep's pull-up and charge
rect m3 0 38.2 5.95 38.8
via2 5.75 38.5
via1 5.75 38.5
rect m1 18.095 41.66 18.385 43.35
rect m1 15.75 40.3 16.25 41.1
rect m1 16.225 41.0 16.455 43.35
rect m1 15.75 36.0 16.25 36.8
rect m1 16.225 33.65 16.455 36.0
cut1 8.38 25.2
rect m2 7.45 25.05 8.51 25.35
rect m2 7.45 25.05 7.75 33.65
via1 7.6 33.65

# trk along the top of the row to pull, clear and the cancelling capacitor
rect m2 13.22 42.7 $width 43.1
cut1 $x(pull) 41.775 h
rect m2 [expr {$x(pull) - 0.13}] 41.775 [expr {$x(pull) + 0.13}] 43.1
cut1 $x(bar) 41.52 h
rect m2 [expr {$x(bar) - 0.13}] 41.52 [expr {$x(bar) + 0.13}] 43.1
rect m3 25.5 40.6 25.9 43.1
via2 25.7 42.9

# trkb from the right edge to off
cut1 [expr {$x(off) - 0.24}] [expr {$cy - 3.275}] h
rect m2 [expr {$x(off) - 0.4}] 35.05 $width 35.4

# stack from guard to off, the keep pull-up and the cancelling capacitor, and down to keep's pull-down
foreach k {0 2} {
    cut1 [strip $x(guard) 2 $k] 37.15
}
cut1 $x(off) 37.15
cut1 $x(bar) 37.22 h
rect m2 15.39 36.95 26.6 37.35
rect m1 18.48 36.6 18.95 40.4
rect m4 24.2 36.9 24.7 39.5
via3 24.45 37.15
square m3 24.45 37.15 0.6
via2 24.45 37.15
via2 26.4 37.15
rect m3 26.25 21.6 26.55 37.35
via2 26.4 21.8
via1 26.4 21.8
rect m1 26.255 20.7 26.545 22.0
netlabel stack m2 20.0 37.15

# tie the vss strips of off, reset and keep's pull-down and their rings to the cell ring
rect m1 21.3 35.5 22.4 41.5
square mcon 21.8 37.0 0.17
square mcon 21.8 40.0 0.17
rect m1 23.3 35.5 23.85 41.5
rect locali 22.9 7.0 23.6 13.0
rect m1 24.45 7.0 24.95 13.0
rect m1 25.0 6.0 28.0 6.4
rect m1 26.6 19.6 28.0 20.4

# keep from its pull-up down to the reset gate and its pull-down
cut1 [strip $x(bar) 1 0] 36.0
rect m2 15.2 35.85 20.8 36.15
via2 20.6 36.0
rect m3 20.45 22.8 20.75 36.15
rect m3 20.45 22.8 24.55 23.2
rect m3 24.05 14.8 24.55 23.2
rect m1 24.095 14.16 24.385 15.2
via1 24.24 15.0
via2 24.24 15.0
cut1 26.18 19.7
via2 26.18 19.7
rect m3 24.05 19.5 26.38 19.9
netlabel keep m3 20.6 30.0

puts "bentis_bootsw: labelling ports"
pin m3 out 1.3 43.4 10.3 45.0
pin m2 in 5.1 0 6.3 1.0
pin m2 inx 1.43 0 2.63 1.0
pin m3 vdd 0 38.2 1.0 38.8
pin m2 vss 0 9.6 1.0 10.4
via1 0.5 10.0
pin m2 vss 14.8 0 16.8 1.0
via1 15.3 0.5
via1 16.3 0.5
pin m2 trk [expr {$width - 1.0}] 42.7 $width 43.1
pin m2 trkb [expr {$width - 1.0}] 35.05 $width 35.4

puts "bentis_bootsw: writing bentis_bootsw.gds"
select top cell
puts "bentis_bootsw: bounding box [lmap v [box values] {expr {$v * 0.005}}] um"
writeall force
gds write bentis_bootsw.gds
