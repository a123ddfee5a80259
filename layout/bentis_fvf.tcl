# BENTIS buffer layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
set mim sky130_fd_pr__cap_mim_m3_1

# set the side's width and height, its centre line on the right
set width 85.5
set height 69.0

puts "bentis_fvf: generating devices"
load bentis_fvf_side
set follower [device $lvt {w 10 l 0.45 nf 40 guard 1 viagr 100}]
set cascode [device $nfet {w 30 l 0.5 nf 8 guard 1 viagr 100}]
set source [device $lvt {w 10 l 1 nf 30 guard 1 viagr 100}]
set shunt [device $nfet {w 5 l 0.6 nf 2 guard 1 viagr 100}]

# xpop in two halves of 50 fingers, since 100 fingers make a row of 130 um
set pullup [device $lvt {w 12 l 1 nf 50 guard 1 viagr 100}]

# four sink units in one row between two dummy units
set sink [device sky130_fd_pr__res_high_po_2p85 {l 8.4 nx 6 guard 1 viagl 100 viagr 100}]
set degeneration [device sky130_fd_pr__res_high_po_1p41 {l 7.5 guard 1 viagr 100}]
set zero [device sky130_fd_pr__res_high_po_0p69 {l 3 guard 1 viagr 100}]
set pole [device $mim {w 12 l 12 wmin 2 lmin 2}]
set input [device $mim {w 11.1 l 11.1 wmin 2 lmin 2}]
set output [device $mim {w 13.5 l 13.5 wmin 2 lmin 2}]

puts "bentis_fvf: drawing one side"

# draw the ring and the edge straps of vss
tapring 0.5 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
rect m2 0 0.25 $width 1.25
rect m2 0 [expr {$height - 1.25}] $width [expr {$height - 0.25}]
for {set x 2.5} {$x < $width - 2.0} {set x [expr {$x + 5.0}]} {
    via1 $x 0.5
    via1 $x [expr {$height - 0.5}]
}
foreach x [list 0.5 [expr {$width - 0.5}]] {
    via1 $x 0.5
    via1 $x [expr {$height - 0.5}]
}

# run the bias and supply straps, vss lowest so that it shields the input row
set ystrap(vss) 16.5
set ystrap(vcas) 17.65
set ystrap(vbn) 18.55
set ystrap(vbp) 49.25
set ystrap(vdd) 51.4
foreach {net half} {vss 0.5 vcas 0.25 vbn 0.25 vbp 0.25 vdd 1.5} {
    rect m2 0 [expr {$ystrap($net) - $half}] $width [expr {$ystrap($net) + $half}]
}
via1 0.5 $ystrap(vss)
via1 [expr {$width - 0.5}] $ystrap(vss)

# place the input row
# Follower, sink units and input capacitor share the row centre y = 8.5. The cascode
# stands upright at the left, across the input row, the first straps and the loop row.
set cy 8.5
put $cascode cascode 5.35 17.4
put $sink sink 20.4 $cy
put $input input 38.18 $cy
put $follower follower 61.27 $cy

# join the folding node at the top of the row
set yfold [expr {$cy + 4.7}]
rect m2 2.0 [expr {$yfold - 0.2}] 75.55 [expr {$yfold + 0.2}]
strips 5.35 8 0.5 $yfold 0
strips 61.27 40 0.45 $yfold 1
for {set i 1} {$i <= 4} {incr i} {
    via1 [expr {20.4 + ($i - 2.5) * 3.33}] $yfold
}
netlabel f m2 15.0 $yfold

# tie the dummy sink units and every sink foot to the ring
rect m1 10.0 [expr {$cy + 4.2}] 11.0 [expr {$cy + 6.2}]
rect m1 29.9 [expr {$cy + 4.2}] 30.8 [expr {$cy + 6.2}]
for {set i 0} {$i < 6} {incr i} {
    set x [expr {20.4 + ($i - 2.5) * 3.33}]
    rect m1 [expr {$x - 1.4}] 0.4 [expr {$x + 1.4}] [expr {$cy - 4.2}]
}

# join the follower sources and well on the output
set yout [expr {$cy - 2.5}]
strapbar 61.27 40 0.45 $yout 0 0 15.57
via1 76.64 $yout

# bring the input up from the bottom edge to the follower gates and the input capacitor
# The capacitor's top plate leaves under it on metal4, since metal3 must keep 1.2 um from
# its bottom plate.
set xin 47.0
gatebar 61.27 40 0.45 [expr {$cy - 5.32}]
rect m1 [expr {$xin - 0.15}] 1.81 [expr {$xin + 0.15}] [expr {$cy - 5.2}]
via1 $xin 2.0
via2 $xin 2.0
via3 $xin 2.0
rect m3 [expr {$xin - 0.2}] 0 [expr {$xin + 0.2}] 2.2
rect m4 37.15 1.75 37.75 3.6
rect m4 37.15 1.75 [expr {$xin + 0.22}] 2.25
netlabel in m3 $xin 1.0

# tie the input capacitor's bottom plate to the vss strap
rect m3 37.5 14.0 38.9 16.9
rect via2 37.7 16.2 38.7 16.8

# place the loop row
set cy 25.2
put $source source 30.02 $cy
put $degeneration degeneration 52.2 25.7
put $shunt shunt 55.96 $cy
put $zero zero 59.21 26.2
put $pole pole 68.13 $cy

# join the loop node across the cascode drains, x-branch drains, shunt gate and zero resistor
set yloop 28.7
rect m2 2.7 [expr {$yloop - 0.2}] 59.4 [expr {$yloop + 0.2}]
strips 5.35 8 0.5 $yloop 1
strips 30.02 30 1 $yloop 1
gatebar 55.96 2 0.6 [expr {$cy + 2.775}]
rect m1 55.81 [expr {$cy + 2.775}] 56.11 $yloop
via1 55.96 $yloop
via1 59.21 $yloop
netlabel x m2 40.0 $yloop

# join the x-branch sources to the degeneration resistor
set ydeg 21.2
strapbar 30.02 30 1 $ydeg 0 0 22.4
via1 52.2 $ydeg
netlabel d m2 40.0 $ydeg

# take the x-branch gates down to vbn
gatebar 30.02 30 1 [expr {$cy - 5.32}]
rect m1 29.87 18.36 30.17 [expr {$cy - 5.2}]
via1 30.02 $ystrap(vbn)

# take the cascode gates over the top and down to vcas on metal3
gatebar 5.35 8 0.5 32.675
rect m1 5.2 32.6 5.5 33.94
via1 5.35 33.75
via2 5.35 33.75
rect m3 5.15 17.45 5.55 33.95
via2 5.35 $ystrap(vcas)

# tie the cascode ring to the vss strap
via1 9.08 $ystrap(vss)

# join the shunt sources and the rings beside it, down to the vss strap on metal3
set yshunt 23.2
rect m2 53.28 [expr {$yshunt - 0.2}] 57.6 [expr {$yshunt + 0.2}]
via1 53.47 $yshunt
via1 55.07 $yshunt
via1 56.85 $yshunt
via1 57.42 $yshunt
via2 54.0 $yshunt
rect m3 53.8 16.3 54.2 [expr {$yshunt + 0.2}]
via2 54.0 $ystrap(vss)

# join the zero resistor to the top plate of the compensation capacitor
set yzero 24.4
via1 59.21 $yzero
via2 59.21 $yzero
via3 59.21 $yzero
square m3 59.21 $yzero 0.5
rect m4 59.0 [expr {$yzero - 0.3}] 62.5 [expr {$yzero + 0.3}]
netlabel z m1 59.21 $yzero

# tie the compensation capacitor's bottom plate to the vss strap
rect m3 69.4 16.1 70.6 19.2
rect via2 69.6 16.2 70.4 16.8

# take the x-branch well and the degeneration resistor up to vdd on metal3
set yvdd 30.45
rect m2 49.75 [expr {$yvdd - 0.2}] 52.6 [expr {$yvdd + 0.2}]
via1 49.94 $yvdd
via1 52.2 $yvdd
via2 51.0 $yvdd
rect m3 50.8 [expr {$yvdd - 0.2}] 51.2 52.9

# place the pull-up rows, two halves of xpop on either side of the vbp and vdd straps
set cylow 41.45
set cyhigh 60.43
put $pullup pullup_low 34.42 $cylow
put $pullup pullup_high 34.42 $cyhigh

# join the pull-up sources and wells, and tie them to vdd on metal3
set ysource(low) [expr {$cylow + 4.5}]
set ysource(high) [expr {$cyhigh - 4.5}]
foreach half {low high} {
    strapbar 34.42 50 1 $ysource($half) 0 0 33.01
    via1 67.24 $ysource($half)
}
foreach x {12.0 24.0 40.0 51.0} {
    rect m3 [expr {$x - 0.2}] [expr {$ysource(low) - 0.2}] [expr {$x + 0.2}] [expr {$ysource(high) + 0.2}]
    via2 $x $ysource(low)
    via2 $x $ysource(high)
    rect via2 [expr {$x - 0.14}] [expr {$ystrap(vdd) - 1.2}] [expr {$x + 0.14}] [expr {$ystrap(vdd) + 1.2}]
}

# take both pull-up gate bars to the vbp strap on one metal1 line
gatebar 34.42 50 1 [expr {$cylow + 6.32}]
gatebar 34.42 50 1 [expr {$cyhigh - 6.32}]
rect m1 34.27 [expr {$cylow + 6.2}] 34.57 [expr {$cyhigh - 6.2}]
via1 34.42 $ystrap(vbp)

# place the output capacitor beside the upper pull-up
put $output output 76.18 $cyhigh

# tie the output capacitor's bottom plate to the ring and the top strap
rect m3 83.5 59.4 85.2 61.4
via2 85.0 59.9
via1 85.0 59.9
via2 85.0 60.9
via1 85.0 60.9
rect m3 81.4 67.0 82.6 68.6
rect via2 81.6 67.9 82.4 68.5

# run the output trunk on metal3 from the follower through the shunt and pull-ups to the top edge
set xout 55.96
set ydrain(low) [expr {$cylow - 4.5}]
set ydrain(high) [expr {$cyhigh + 4.5}]
foreach half {low high} {
    strapbar 34.42 50 1 $ydrain($half) 1
    rect m2 [expr {$xout - 0.3}] [expr {$ydrain($half) - 0.45}] [expr {$xout + 0.3}] [expr {$ydrain($half) + 0.45}]
    rect via2 [expr {$xout - 0.14}] [expr {$ydrain($half) - 0.38}] [expr {$xout + 0.14}] [expr {$ydrain($half) + 0.38}]
}
rect m3 [expr {$xout - 0.3}] [expr {$yout - 0.3}] [expr {$xout + 0.3}] $height
via2 $xout $yout
via1 $xout 26.5
via2 $xout 26.5

# join the output capacitor's top plate to the upper drain bar
set xcap 66.6
rect m2 $xout [expr {$ydrain(high) - 0.2}] [expr {$xcap + 0.2}] [expr {$ydrain(high) + 0.2}]
via2 $xcap $ydrain(high)
via3 $xcap $ydrain(high)
square m3 $xcap $ydrain(high) 0.5
rect m4 [expr {$xcap - 0.25}] [expr {$ydrain(high) - 0.3}] 69.5 [expr {$ydrain(high) + 0.3}]
netlabel out m3 $xout 40.0
save bentis_fvf_side

# place the p side and its mirror image, and label the ports
puts "bentis_fvf: placing both sides"
load bentis_fvf
put bentis_fvf_side p 0 0
put bentis_fvf_side n [expr {2.0 * $width}] 0 h
pin m2 vdd 0 49.9 0.5 52.9
pin m2 vss 0 16.0 0.5 17.0
pin m3 inp [expr {$xin - 0.2}] 0 [expr {$xin + 0.2}] 0.5
pin m3 inn [expr {2.0 * $width - $xin - 0.2}] 0 [expr {2.0 * $width - $xin + 0.2}] 0.5
pin m3 outp [expr {$xout - 0.3}] [expr {$height - 0.5}] [expr {$xout + 0.3}] $height
pin m3 outn [expr {2.0 * $width - $xout - 0.3}] [expr {$height - 0.5}] [expr {2.0 * $width - $xout + 0.3}] $height
pin m2 vbn 0 18.3 0.5 18.8
pin m2 vbp 0 49.0 0.5 49.5
pin m2 vcas 0 17.4 0.5 17.9

puts "bentis_fvf: writing bentis_fvf.gds"
select top cell
puts "bentis_fvf: bounding box [box values]"
writeall force
gds write bentis_fvf.gds
quit -noprompt
