# BENTIS bias layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

set width 83.5
set height 52.8

# take a contact from a strip sideways on metal2 to a metal3 riser
proc jog {x y xriser} {
    via1 $x $y
    rect m2 [expr {min($x, $xriser) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xriser) + 0.2}] [expr {$y + 0.2}]
    via2 $xriser $y
}

# run a metal3 riser between two heights, with a via2 at the far end
proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via2 $x $y2
}

# run a metal1 line from a gate pad to a via1 on a strap
proc tab {x y1 y2} {
    rect m1 [expr {$x - 0.145}] [expr {min($y1, $y2) - 0.115}] [expr {$x + 0.145}] [expr {max($y1, $y2) + 0.115}]
    via1 $x $y2
}

puts "bentis_bias: generating devices"
load bentis_bias
set inverterp [device $pfet {w 1 l 0.15 nf 1 guard 1 viagl 100}]
set invertern [device $nfet {w 0.5 l 0.15 nf 1 guard 1 viagl 100}]
set selectn [device $nfet {w 4 l 0.15 nf 1 guard 1 viagr 100}]
set selectp [device $lvt {w 4 l 0.35 nf 1 guard 1 viagr 100}]
set smallp [device $pfet {w 2 l 0.15 nf 1 guard 1 viagl 100}]
set smalln [device $nfet {w 1 l 0.15 nf 1 guard 1 viagl 100}]

# unit fingers of the mirrors, 5 um for xref and xrmb and 7.5 um for xrmx
set unit [device $nfet {w 5 l 1 nf 1 guard 1 viagl 100 viagr 100}]
set unitx [device $nfet {w 7.5 l 1 nf 1 guard 1 viagl 100 viagr 100}]

set diode [device $lvt {w 10 l 1 nf 40 guard 1 viagr 100}]
set cascode [device $lvt {w 11 l 1 nf 25 guard 1 viagr 100}]
set source [device $lvt {w 10 l 1 nf 30 guard 1 viagr 100}]
set replica [device $nfet {w 27.5 l 0.5 nf 8 guard 1 viagr 100}]
set sink [device sky130_fd_pr__res_high_po_2p85 {l 8.4 guard 1 viagr 100}]
set degeneration [device sky130_fd_pr__res_high_po_1p41 {l 7.5 guard 1 viagr 100}]

puts "bentis_bias: drawing the cell"

# draw the ring and the supply straps, with their ties to it
tapring 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
rect m2 0 16.0 $width 17.0
rect m2 0 35.8 $width 37.8
via1 0.5 16.5
via1 [expr {$width - 0.5}] 16.5

# run edge straps of vss over the ring, the bottom one fed from the vss strap at both ends
# of the mirror row
# The mirror units return their current into the bottom strap, which keeps their sources level.
rect m2 0 0 $width 1.25
rect m2 0 [expr {$height - 1.25}] $width $height
via1 0.5 [expr {$height - 0.5}]
via1 [expr {$width - 0.5}] [expr {$height - 0.5}]
foreach x [list 1.81 7.39 62.01 65.61 71.59 73.58 [expr {$width - 0.5}]] {
    via1 $x 0.5
}
foreach x {8.8 61.7} {
    via2 $x 0.75
    riser $x 0.75 16.5
}

# run the signal straps between the nfet row and the pfet rows
set y(vref) 17.6
set y(en) 18.4
set y(enb) 19.2
set y(ibias) 20.0
set y(vcas) 20.8
set y(vbn) 21.6
set y(vbp) 22.4
set y(vdd) 36.8
set y(vss) 16.5
foreach {net x1 x2} [list vref 5.0 64.3 en 0 18.5 enb 3.6 66.7 ibias 0 12.2 \
        vcas 23.7 $width vbn 19.2 $width vbp 15.6 $width] {
    rect m2 $x1 [expr {$y($net) - 0.2}] $x2 [expr {$y($net) + 0.2}]
}

# place the reference switch and the inverter's nfet, their rings' tops on one line
put $invertern xinn 2.6 13.565
put $selectn xrsn 6.6 11.815

# tie the nfet sources and rings to vss, and pad out the unused gate contacts
rect m1 1.695 13.315 2.495 13.815
rect m1 2.455 12.725 2.745 13.155
rect m1 6.455 9.225 6.745 9.655
rect m1 1.695 0.4 1.925 12.6
rect m1 7.275 0.4 7.505 9.3

# take the inverter and switch gates up to en, drains and sources to their straps
tab 2.6 14.09 $y(en)
jog 2.92 13.565 3.9
tab 6.6 14.09 $y(en)
jog 6.28 10.815 5.3
riser 5.3 10.815 $y(vref)
jog 6.92 12.815 7.9
riser 7.9 12.815 $y(ibias)

# place the pull-downs of vref and vcas beside the mirror row
put $smalln xroff 62.8 13.315
put $smalln xcoff 66.4 13.315
foreach {x net} {62.8 vref 66.4 vcas} {
    rect m1 [expr {$x - 0.145}] 12.225 [expr {$x + 0.145}] 12.655
    rect m1 [expr {$x - 0.905}] 12.815 [expr {$x - 0.105}] 13.815
    rect m1 [expr {$x - 0.905}] 0.4 [expr {$x - 0.675}] 12.3
    tab $x 14.09 $y(enb)
    jog [expr {$x + 0.32}] 13.315 [expr {$x + 1.3}]
    riser [expr {$x + 1.3}] 13.315 $y($net)
}

# place the mirror row of unit fingers, xref in the middle and a dummy at each end
# Each xrmb finger (b) and xrmx finger (x) is one unit, placed so that both groups are centred
# on the row. The xrmx units are 7.5 um wide as in the schematic, so their gate pads sit higher.
# Each unit keeps a ring of its own, since rings shared between the two widths put their
# contacts too close.
set order {d b x b b b x b r x b x b b b x b d}
set cy 8.5
set x0 10.815
set pitch 2.9
set i 0
foreach kind $order {
    set x [expr {$x0 + $pitch * $i}]
    put [expr {$kind eq "x" ? $unitx : $unit}] unit$i $x $cy

    # tie the source to the ring, and the ring down to the cell's ring
    rect m1 [expr {$x - 1.3}] [expr {$cy - 2.3}] [expr {$x - 0.53}] [expr {$cy - 0.8}]
    foreach side {-1 1} {
        set xc [expr {$x + 1.215 * $side}]
        rect m1 [expr {$xc - 0.115}] 0.4 [expr {$xc + 0.115}] [expr {$cy - 3.0}]
    }
    via1 [expr {$x - 1.215}] 0.5
    switch $kind {
        d {
            rect m1 [expr {$x + 0.53}] [expr {$cy - 2.3}] [expr {$x + 1.3}] [expr {$cy - 0.8}]
            rect m1 [expr {$x - 1.3}] [expr {$cy + 2.66}] [expr {$x + 1.3}] [expr {$cy + 2.89}]
        }
        b {
            via1 [expr {$x + 0.645}] [expr {$cy + 1.2}]
            via1 $x [expr {$cy + 2.775}]
        }
        r {
            via1 [expr {$x + 0.645}] [expr {$cy + 2.0}]
            rect m2 [expr {$x + 0.445}] [expr {$cy + 1.81}] [expr {$x + 0.845}] [expr {$cy + 2.975}]
            via1 $x [expr {$cy + 2.775}]
        }
        x {
            via1 [expr {$x + 0.645}] [expr {$cy + 0.4}]
            via1 $x [expr {$cy + 4.025}]
            rect m2 [expr {$x - 0.2}] [expr {$cy + 2.575}] [expr {$x + 0.2}] [expr {$cy + 4.215}]
        }
    }
    incr i
}
via1 [expr {$x + 1.215}] 0.5
set xfirst [expr {$x0 + $pitch}]
set xlast [expr {$x0 + $pitch * ($i - 2)}]

# join the gates on vref, the xrmb drains on vbp and the xrmx drains on vbn
rect m2 [expr {$xfirst - 0.3}] [expr {$cy + 2.575}] [expr {$xlast + 0.3}] [expr {$cy + 2.975}]
rect m2 [expr {$xfirst + 0.455}] [expr {$cy + 1.0}] [expr {$xlast + 0.835}] [expr {$cy + 1.4}]
rect m2 [expr {$xfirst + $pitch + 0.455}] [expr {$cy + 0.2}] 57.3 [expr {$cy + 0.6}]
netlabel vref m2 30.0 [expr {$cy + 2.775}]
via2 38.0 [expr {$cy + 2.775}]
riser 38.0 [expr {$cy + 2.775}] $y(vref)

# place the replica branch, its sink unit beside xnc, which stands upright across the straps
# The vcas strap runs over xnc, so its drains drop onto the strap where they cross it.
put $sink xrr 71.59 8.5
put $replica xnc 78.33 16.135
rect m1 70.19 0.4 72.99 4.3
rect m1 73.465 0.4 73.695 5.0
rect m2 71.4 13.5 81.68 13.9
via1 71.59 13.7
strips 78.33 8 0.5 13.7 0
netlabel vrep m2 74.0 13.7
strips 78.33 8 0.5 $y(vcas) 1
gatebar 78.33 8 0.5 30.16
rect m1 78.185 30.1 78.475 31.39
via1 78.33 31.2
via2 78.33 31.2
riser 78.33 31.2 $y(vcas)
via1 82.06 $y(vss)

# place the pfet row of switches and pull-ups, their rings' bottoms on one line
put $inverterp xinp 2.6 24.7
put $selectp xrsp 6.6 26.2
put $smallp xrpk 10.6 25.2
put $smallp xpoff 14.6 25.2
put $smallp xxoff 18.2 25.2

# tie the pfet sources to their rings, the rings up to vdd, and pad out the unused gate contacts
rect m1 1.695 24.2 2.495 25.2
rect m1 2.455 25.405 2.745 25.835
rect m1 6.455 28.405 6.745 28.835
rect m1 1.695 25.9 1.925 $y(vdd)
via1 1.81 $y(vdd)
rect m1 7.375 28.9 7.605 $y(vdd)
via1 7.49 $y(vdd)
foreach x {10.6 14.6 18.2} {
    rect m1 [expr {$x - 0.905}] 24.3 [expr {$x - 0.105}] 26.1
    rect m1 [expr {$x - 0.145}] 26.405 [expr {$x + 0.145}] 26.835
    rect m1 [expr {$x - 0.905}] 26.9 [expr {$x - 0.675}] $y(vdd)
    via1 [expr {$x - 0.79}] $y(vdd)
}

# take the pfet gates down to en and enb, drains and sources to their straps
tab 2.6 23.88 $y(en)
jog 2.92 25.01 3.9
riser 3.9 13.565 25.01
via2 3.9 $y(enb)
tab 6.6 23.88 $y(enb)
jog 6.18 25.2 5.3
riser 5.3 $y(vref) 25.2
jog 7.02 27.2 7.9
riser 7.9 $y(ibias) 27.2
foreach {x net} {10.6 ibias 14.6 vbp 18.2 vbn} {
    tab $x 23.88 $y(en)
    jog [expr {$x + 0.32}] 25.8 [expr {$x + 1.3}]
    riser [expr {$x + 1.3}] 25.8 $y($net)
}
netlabel enb m2 10.0 $y(enb)

# place the vbp diode, gates to the strap below, drains down and sources up on metal3
set cy 29.2
put $diode xpd 46.97 $cy
gatebar 46.97 40 1 [expr {$cy - 5.32}]
tab 47.615 [expr {$cy - 5.32}] $y(vbp)
strapbar 46.97 40 1 [expr {$cy - 3.0}] 1
via2 40.0 [expr {$cy - 3.0}]
riser 40.0 [expr {$cy - 3.0}] $y(vbp)
strapbar 46.97 40 1 [expr {$cy + 3.5}] 0 0 26.57
via1 73.34 [expr {$cy + 3.5}]
foreach x {33.0 45.0 52.0 64.0} {
    via2 $x [expr {$cy + 3.5}]
    riser $x [expr {$cy + 3.5}] $y(vdd)
}

# merge the wells of the pfet row
rect nwell 1.545 23.105 73.605 35.295

# place the vcas source and the vbn diode with the copy of the degeneration resistor
set cy 44.93
put $cascode xpn 18.295 $cy
put $source xpxd 56.42 $cy
put $degeneration xrdd 78.67 $cy
rect nwell 1.335 38.25 76.605 51.61

# join the xpn sources and ring to vdd, the drains down to vcas, the gates down to vbp
strapbar 18.295 25 1 [expr {$cy - 4.0}] 0 0 16.695
via1 34.99 [expr {$cy - 4.0}]
foreach x {4.0 10.0 16.0 32.0} {
    via2 $x [expr {$cy - 4.0}]
    riser $x [expr {$cy - 4.0}] $y(vdd)
}
strapbar 18.295 25 1 [expr {$cy + 4.0}] 1
via2 24.0 [expr {$cy + 4.0}]
riser 24.0 [expr {$cy + 4.0}] $y(vcas)
gatebar 18.295 25 1 [expr {$cy - 5.82}]
via1 28.615 [expr {$cy - 5.82}]
via2 28.615 [expr {$cy - 5.82}]
riser 28.615 [expr {$cy - 5.82}] 9.7
via2 28.615 $y(vbp)

# join the xpxd drains and gates down to vbn and the mirror's xrmx drains
strapbar 56.42 30 1 [expr {$cy - 3.5}] 1
gatebar 56.42 30 1 [expr {$cy - 5.32}]
via1 57.065 [expr {$cy - 5.32}]
via2 57.065 [expr {$cy - 5.32}]
via2 57.065 [expr {$cy - 3.5}]
riser 57.065 [expr {$cy - 3.5}] $y(vbn)
rect m3 56.865 8.7 57.265 $y(vbn)
via2 57.065 8.9

# join the xpxd sources to the degeneration resistor, and its other end down to vdd
strapbar 56.42 30 1 [expr {$cy + 4.5}] 0 0 22.44
via1 78.67 [expr {$cy + 4.5}]
netlabel dd m2 70.0 [expr {$cy + 4.5}]
rect m1 78.52 36.6 78.82 40.3
via1 78.67 $y(vdd)
rect m1 76.225 36.6 76.455 39.3
via1 76.34 $y(vdd)

# tie the resistor ring to the cell's ring
rect m1 79.825 44.7 83.165 45.1

# label the ports, vdd and vss on both edges
pin m2 en 0 18.2 0.5 18.6
pin m2 ibias 0 19.8 0.5 20.2
pin m2 vdd 0 35.8 0.5 37.8
pin m2 vss 0 16.0 0.5 17.0
pin m2 vbn [expr {$width - 0.5}] 21.4 $width 21.8
pin m2 vbp [expr {$width - 0.5}] 22.2 $width 22.6
pin m2 vcas [expr {$width - 0.5}] 20.6 $width 21.0
foreach {net y1 y2} {vdd 35.8 37.8 vss 16.0 17.0} {
    rect m2 [expr {$width - 0.5}] $y1 $width $y2
    label $net FreeSans 0.2 0 0 0 c m2
    port make [port $net index]
}

puts "bentis_bias: writing bentis_bias.gds"
select top cell
puts "bentis_bias: bounding box [box values]"
writeall force
gds write bentis_bias.gds
quit -noprompt
