# BENTIS phase generator

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set width 29.0
set centre 14.5

# draw in a local frame
set ox 0.0
set oy 0.0
set sense 1

proc frame {x y {mirror 1}} {
    set ::ox $x
    set ::oy $y
    set ::sense $mirror
}

proc fy {y} {
    return [expr {$::oy + $::sense * $y}]
}

proc lrect {layer x1 y1 x2 y2} {
    rect $layer [expr {$::ox + $x1}] [fy $y1] [expr {$::ox + $x2}] [fy $y2]
}

proc lvia1 {x y} {
    via1 [expr {$::ox + $x}] [fy $y]
}

proc lvia2 {x y} {
    via2 [expr {$::ox + $x}] [fy $y]
}

# land a via on a strip
proc lvia1s {x y} {
    lrect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    lrect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lrect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# place one finger along x
# The kit cell is turned a quarter so that the gate runs along x, with its gate contact at
# one end or both. Wide single fingers take both, which quarters their gate resistance.
proc strip {model w x y side name} {
    set x [expr {$::ox + $x}]
    set y [fy $y]
    # A kit cell with one gate contact sits this far off centre along its finger.
    set shift [expr {$model eq $::pfet ? 0.18 : 0.155}]
    if {$side eq "both"} {
        set cell [device $model [dict create w $w l 0.15 nf 1 guard 0 topc 1 botc 1]]
        put $cell $name $x $y 90
    } elseif {$side eq "right"} {
        set cell [device $model [dict create w $w l 0.15 nf 1 guard 0 topc 1 botc 0]]
        put $cell $name [expr {$x + $shift}] $y 90
    } else {
        set cell [device $model [dict create w $w l 0.15 nf 1 guard 0 topc 1 botc 0]]
        put $cell $name [expr {$x - $shift}] $y 270
    }
}

# find a gate contact
proc padx {model x w end} {
    set reach [expr {$w / 2.0 + ($model eq $::pfet ? 0.32 : 0.275)}]
    return [expr {$end eq "left" ? $x - $reach : $x + $reach}]
}

# draw a tapped rail
proc rail {net x1 x2 y} {
    if {$net eq "vss"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    rect $diff $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect $contact [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.15}] [expr {$y - 0.165}] [expr {$x2 - 0.15}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - ($net eq "vss" ? 0 : 0.5)}] [expr {$y - 0.24}] [expr {$x2 + ($net eq "vss" ? 0 : 0.5)}] [expr {$y + 0.24}]
}

# join a driver's two gate pads by a metal1 bar on each side, with a via1 at height via
# The pfet's pad is at height yp and the nfet's at yn, each strip centred on the cell.
proc gatebars {offset wp yp wn yn via} {
    set c $::centre
    foreach side {-1 1} {
        set x [expr {$c + $side * $offset}]
        set end [expr {$side < 0 ? "left" : "right"}]
        rect m1 [expr {$x - 0.115}] [expr {min($yp, $yn) - 0.19}] [expr {$x + 0.115}] [expr {max($yp, $yn) + 0.19}]
        rect m1 [padx $::pfet $c $wp $end] [expr {$yp - 0.19}] $x [expr {$yp + 0.19}]
        rect m1 [padx $::nfet $c $wn $end] [expr {$yn - 0.19}] $x [expr {$yn + 0.19}]
        via1 $x $via
    }
}

# draw the retiming cell
proc retime {} {
    set c $::centre
    set nfet $::nfet
    set pfet $::pfet
    frame 0 0 1

    # draw rails and wells
    foreach y {0 7.8 14.6} {
        rail vss 0.45 [expr {$::width - 0.45}] $y
    }
    foreach y {4.4 11.2} {
        rail vdd 1.6 [expr {$::width - 1.6}] $y
    }
    rect nwell 1.2 2.75 [expr {$::width - 1.2}] 6.02
    rect nwell 1.2 9.58 [expr {$::width - 1.2}] 12.82

    # place the retiming nand
    # All fingers are single, as the schematic gives no nf.
    strip $nfet 8 $c 1.0 both xrt_nb
    strip $nfet 8 $c 2.0 both xrt_na
    strip $pfet 8 [expr {$c - 5.0}] 3.4 both xrt_pa
    strip $pfet 8 [expr {$c + 5.0}] 3.4 both xrt_pb

    # place the drivers
    strip $pfet 12 $c 5.4 both xdt_p
    strip $nfet 8 $c 6.8 both xdt_n
    strip $nfet 6 $c 8.8 both xdba_n
    strip $pfet 6 $c 10.2 both xdba_p
    strip $pfet 18 $c 12.2 both xdbb_p
    strip $nfet 6 $c 13.6 both xdbb_n

    # tie sources to rails
    rect m1 [expr {$c - 4}] 0 [expr {$c + 4}] 0.895
    rect m1 [expr {$c - 9}] 3.505 [expr {$c - 1}] 4.4
    rect m1 [expr {$c + 1}] 3.505 [expr {$c + 9}] 4.4
    rect m1 [expr {$c - 6}] 4.4 [expr {$c + 6}] 5.295
    rect m1 [expr {$c - 4}] 6.905 [expr {$c + 4}] 7.8
    rect m1 [expr {$c - 3}] 7.8 [expr {$c + 3}] 8.695
    rect m1 [expr {$c - 3}] 10.305 [expr {$c + 3}] 11.2
    rect m1 [expr {$c - 9}] 11.2 [expr {$c + 9}] 12.095
    rect m1 [expr {$c - 3}] 13.705 [expr {$c + 3}] 14.6

    # join the drains
    # The trkn plate steps down between the two pfets to clear their inner gate contacts.
    rect m1 [expr {$c - 4}] 1.105 [expr {$c + 4}] 1.895
    rect m1 [expr {$c - 4}] 2.105 [expr {$c + 4}] 2.95
    rect m1 [expr {$c - 4}] 2.95 [expr {$c - 1.0}] 3.295
    rect m1 [expr {$c + 1.0}] 2.95 [expr {$c + 4}] 3.295
    rect m1 [expr {$c - 4}] 5.505 [expr {$c + 4}] 6.695
    rect m1 [expr {$c - 3}] 8.905 [expr {$c + 3}] 10.095
    rect m1 [expr {$c - 3}] 12.305 [expr {$c + 3}] 13.495

    # wire the clk gates
    rect m1 [expr {$c - 9.86}] 0.81 [expr {$c - 4.275}] 1.19
    rect m1 [expr {$c + 4.275}] 0.81 [expr {$c + 4.625}] 1.19
    via1 [expr {$c - 4.625}] 1.0
    via1 [expr {$c + 4.625}] 1.0
    rect m2 [expr {$c - 4.625}] 0.8 [expr {$c + 4.625}] 1.2
    rect m1 [expr {$c - 9.785}] 0.81 [expr {$c - 9.555}] 3.59
    rect m1 [expr {$c - 9.86}] 3.21 [expr {$c - 9.32}] 3.59
    rect m1 [expr {$c - 0.68}] 3.21 [expr {$c - 0.35}] 3.59
    via1 [expr {$c - 9.67}] 3.4
    via1 [expr {$c - 0.35}] 3.4
    rect m2 [expr {$c - 9.67}] 3.2 [expr {$c - 0.35}] 3.6
    via2 [expr {$c + 0.65}] 1.0
    rect m3 [expr {$c + 0.5}] 0.3 [expr {$c + 0.8}] 1.2

    # wire the sel gates
    rect m1 [expr {$c - 4.625}] 1.81 [expr {$c - 4.275}] 2.19
    rect m1 [expr {$c + 4.275}] 1.81 [expr {$c + 9.86}] 2.19
    via1 [expr {$c - 4.625}] 2.0
    via1 [expr {$c + 4.625}] 2.0
    rect m2 [expr {$c - 4.625}] 1.8 [expr {$c + 6.0}] 2.2
    rect m1 [expr {$c + 9.555}] 1.81 [expr {$c + 9.785}] 3.59
    rect m1 [expr {$c + 9.32}] 3.21 [expr {$c + 9.86}] 3.59
    rect m1 [expr {$c + 0.35}] 3.21 [expr {$c + 0.68}] 3.59
    via1 [expr {$c + 9.67}] 3.4
    via1 [expr {$c + 0.35}] 3.4
    rect m2 [expr {$c + 0.35}] 3.2 [expr {$c + 9.67}] 3.6
    via2 [expr {$c + 6.0}] 2.0
    rect m3 [expr {$c + 5.85}] 1.2 [expr {$c + 6.15}] 2.2

    # raise trkn beside the centre
    foreach x [list [expr {$c - 2.6}] [expr {$c + 3.3}]] {
        via1 $x 2.7
        via2 $x 2.7
        rect m3 [expr {$x - 0.15}] 2.7 [expr {$x + 0.15}] 8.8
        via2 $x 7.3
        via2 $x 8.8
    }

    # wire the trk driver gates
    # The gate bars sit a micron from the trk line and stop at the trkn columns, to keep the
    # driver's input off its output.
    gatebars 6.75 12 5.4 8 6.8 6.8
    foreach side {-1 1} {
        set x [expr {$c + $side * 6.75}]
        rect m2 [expr {$x - 0.2}] 6.6 [expr {$x + 0.2}] 7.5
    }
    rect m2 [expr {$c - 6.95}] 7.1 [expr {$c - 2.4}] 7.5
    rect m2 [expr {$c + 3.1}] 7.1 [expr {$c + 6.95}] 7.5

    # wire the trkm driver gates
    gatebars 3.75 6 10.2 6 8.8 8.8
    rect m2 [expr {$c - 3.75}] 8.6 [expr {$c + 3.75}] 9.0

    # wire the trkb driver gates
    via1 [expr {$c - 2.6}] 9.6
    via1 [expr {$c + 2.2}] 9.6
    rect m2 [expr {$c + 2.2}] 9.4 [expr {$c + 3.3}] 9.8
    foreach x [list [expr {$c - 2.6}] [expr {$c + 3.3}]] {
        via2 $x 9.6
        rect m3 [expr {$x - 0.15}] 9.6 [expr {$x + 0.15}] 13.6
        via2 $x 13.6
    }
    gatebars 9.75 18 12.2 6 13.6 13.6
    rect m2 [expr {$c - 9.75}] 13.4 [expr {$c - 2.4}] 13.8
    rect m2 [expr {$c + 3.1}] 13.4 [expr {$c + 9.75}] 13.8

    # run the outputs to both edges
    # Each output is tapped once on the centre line, so both switches see the same length.
    # trkb climbs over the outer rail first, so that only vss lies beside it.
    foreach y {6.1 13.0} {
        foreach dx {-0.45 0 0.45} {
            via1 [expr {$c + $dx}] $y
        }
    }
    rect m2 0 5.9 $::width 6.3
    rect m2 [expr {$c - 0.64}] 12.8 [expr {$c + 0.64}] 13.2
    rect m2 [expr {$c - 0.2}] 13.0 [expr {$c + 0.2}] 15.4
    rect m2 0 15.0 $::width 15.4

    # place the cancel capacitor
    set mim [device sky130_fd_pr__cap_mim_m3_1 {w 2 l 2 wmin 2 lmin 2}]
    put $mim xnb [expr {$c + 6.6}] 10.4
    lvia1s [expr {$c + 6.0}] 12.42
    via2 [expr {$c + 6.0}] 12.42
    rect m3 [expr {$c + 5.8}] 11.4 [expr {$c + 6.2}] 12.62
    via3 [expr {$c + 3.3}] 8.8
    rect m4 [expr {$c + 3.08}] 8.6 [expr {$c + 5.5}] 9.0
    rect m4 [expr {$c + 5.1}] 8.6 [expr {$c + 5.5}] 9.8
}

# A logic row has its vss rail at 0, nfets at 1.2, pfets at 4.2 and its vdd rail at 5.4.
# Signals cross it on metal2 at 1.9, 2.45 and 3.0, and clocks at 0.6, 1.2, 4.2 and 4.8.

# join a column's gates

proc connector {x wn wp} {
    set gate [expr {$x - max($wn, $wp) / 2.0 - 0.45}]
    lrect m1 [expr {$gate - 0.115}] 1.01 [expr {$gate + 0.115}] 4.39
    lrect m1 [expr {$gate - 0.115}] 1.01 [padx $::nfet $x $wn left] 1.39
    lrect m1 [expr {$gate - 0.115}] 4.01 [padx $::pfet $x $wp left] 4.39
    return $gate
}

# draw a metal2 run
proc run {x1 x2 y} {
    lrect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc inv {name x wn wp} {
    set narrow [expr {min($wn, $wp)}]
    strip $::nfet $wn $x 1.2 left ${name}_n
    strip $::pfet $wp $x 4.2 left ${name}_p
    set gate [connector $x $wn $wp]

    # tie sources, join drains
    lrect m1 [expr {$x - $wn / 2.0}] 0 [expr {$x + $wn / 2.0}] 1.095
    lrect m1 [expr {$x - $wp / 2.0}] 4.305 [expr {$x + $wp / 2.0}] 5.4
    lrect m1 [expr {$x - $narrow / 2.0}] 1.305 [expr {$x + $narrow / 2.0}] 4.095
    return [list $gate $x]
}

# draw a transmission gate
proc tg {name x nlevel plevel} {
    strip $::nfet 0.42 $x 1.2 right ${name}_n
    strip $::pfet 0.84 $x 4.2 right ${name}_p

    # join both sides
    lrect m1 [expr {$x - 0.21}] 1.305 [expr {$x + 0.21}] 4.095
    set loop [expr {$x - 0.82}]
    lrect m1 [expr {$loop - 0.115}] 0.865 $x 1.095
    lrect m1 [expr {$loop - 0.115}] 0.865 [expr {$loop + 0.115}] 4.535
    lrect m1 [expr {$loop - 0.115}] 4.305 $x 4.535

    # drop gates to tracks
    set gate [expr {$x + 1.1}]
    lrect m1 [padx $::nfet $x 0.42 right] 1.01 [expr {$gate + 0.115}] 1.39
    lrect m1 [padx $::pfet $x 0.84 right] 4.01 [expr {$gate + 0.115}] 4.39
    lrect m1 [expr {$gate - 0.115}] [expr {min($nlevel, 1.2)}] [expr {$gate + 0.115}] 1.2
    lrect m1 [expr {$gate - 0.115}] 4.2 [expr {$gate + 0.115}] [expr {max($plevel, 4.2)}]
    lvia1 $gate $nlevel
    lvia1 $gate $plevel
    return [list $loop $x]
}

proc nand2 {name xa xb wn wp} {
    set narrow [expr {min($wn, $wp)}]
    set gates {}
    foreach x [list $xa $xb] part {a b} {
        strip $::nfet $wn $x 1.2 left ${name}_n$part
        strip $::pfet $wp $x 4.2 left ${name}_p$part
        lappend gates [connector $x $wn $wp]
        lrect m1 [expr {$x - $wp / 2.0}] 4.305 [expr {$x + $wp / 2.0}] 5.4
        lvia1s $x 3.98
    }
    lrect m1 [expr {$xa - $wn / 2.0}] 0 [expr {$xa + $wn / 2.0}] 1.095

    # join the stack node
    lvia1s $xa 1.42
    lvia1s $xb 0.98
    lrect m2 [expr {$xa - 0.16}] 0.85 [expr {$xa + 0.16}] 1.55
    lrect m2 [expr {$xa - 0.16}] 0.85 [expr {$xb + 0.16}] 1.11

    # join the output
    lrect m1 [expr {$xb - $narrow / 2.0}] 1.305 [expr {$xb + $narrow / 2.0}] 4.095
    lrect m2 [expr {$xa - 0.16}] 3.85 [expr {$xb + 0.16}] 4.11
    return [concat $gates $xb]
}

proc nand3 {name xa xb xc wn wp} {
    set narrow [expr {min($wn, $wp)}]
    set gates {}
    foreach x [list $xa $xb $xc] part {a b c} {
        strip $::nfet $wn $x 1.2 left ${name}_n$part
        strip $::pfet $wp $x 4.2 left ${name}_p$part
        lappend gates [connector $x $wn $wp]
        lrect m1 [expr {$x - $wp / 2.0}] 4.305 [expr {$x + $wp / 2.0}] 5.4
        lvia1s $x 3.98
    }
    lrect m1 [expr {$xa - $wn / 2.0}] 0 [expr {$xa + $wn / 2.0}] 1.095

    # join the stack nodes
    lvia1s $xa 1.42
    lvia1s $xb 1.42
    lrect m2 [expr {$xa - 0.16}] 1.29 [expr {$xb + 0.16}] 1.55
    lvia1s $xb 0.98
    lvia1s $xc 0.98
    lrect m2 [expr {$xb - 0.16}] 0.85 [expr {$xc + 0.16}] 1.11

    # join the output
    lrect m1 [expr {$xc - $narrow / 2.0}] 1.305 [expr {$xc + $narrow / 2.0}] 4.095
    lrect m2 [expr {$xa - 0.16}] 3.85 [expr {$xc + 0.16}] 4.11
    return [concat $gates $xc]
}

# draw the flip-flop
proc flipflop {} {
    frame 0 0 1
    lassign [tg xtgm 4.3 0.6 4.8] da master1
    lassign [tg xtkm 6.8 1.2 4.2] feedback1 master2
    lassign [inv xim 9.3 0.42 0.84] master3 masterb1
    lassign [inv xkm 11.0 0.42 0.84] masterb2 feedback2
    lassign [tg xtgs 12.6 1.2 4.2] masterb3 slave1
    lassign [tg xtks 15.1 0.6 4.8] feedback3 slave2
    lassign [inv xis 18.05 0.84 1.68] slave3 q1
    lassign [inv xks 20.15 0.42 0.84] q2 feedback4

    # run the clock tracks
    run 2.75 16.4 0.6
    run 2.05 16.4 1.2
    run 2.75 16.4 4.2
    run 2.05 16.4 4.8

    # join master and slave
    foreach {level nodes} [list \
        1.9 [list $master1 $master2 $master3] \
        1.9 [list $masterb1 $masterb2 $masterb3] \
        1.9 [list $slave1 $slave2 $slave3] \
        2.45 [list $feedback1 $feedback2] \
        2.45 [list $feedback3 $feedback4]] {
        foreach x $nodes {
            lvia1 $x $level
        }
        run [lindex $nodes 0] [lindex $nodes end] $level
    }

    # bring out q and d
    lvia1 $q1 1.9
    lvia1 $q2 1.9
    run $q1 20.6 1.9
    lvia1 $da 3.0
}

# draw the select gates
proc selectpair {} {
    frame 0 0 1
    lassign [nand3 xsn 12.68 14.84 17.0 1.26 0.84] reset running phase seln1
    lassign [inv xsel 20.5 2 4] seln2 sel
    lvia1 $seln1 1.9
    lvia1 $seln2 1.9
    run $seln1 $seln2 1.9
    lvia1 $sel 1.9
    lvia2 $sel 1.9
    lvia1 $reset 1.9
    lvia1 $running 2.45
    lvia1 $phase 3.0
}

# draw the guard ring
proc ring {x1 y1 x2 y2} {
    foreach {layer half} {psubdiff 0.25 locali 0.165 m1 0.25 psubdiffcont 0.085 mcon 0.085} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# draw the subcells
puts "clkgen: retiming cell"
load bentis_clkgen_retime
retime
puts "clkgen: flip-flop"
load bentis_clkgen_dff
flipflop
puts "clkgen: select pair"
load bentis_clkgen_select
selectpair

# assemble the cell
puts "clkgen: assembly"
load bentis_clkgen
set axis 33.65
set height [expr {2 * $axis}]
set w $width
set c $centre
ring 0.45 0.45 [expr {$w - 0.45}] [expr {$height - 0.45}]

# draw logic rails and wells
foreach dy {0 6.6 -6.6 17.4 -17.4} {
    rail vss 0.45 [expr {$w - 0.45}] [expr {$axis + $dy}]
}
foreach dy {5.4 -5.4 12.0 -12.0} {
    rail vdd 1.6 [expr {$w - 1.6}] [expr {$axis + $dy}]
}
foreach {y1 y2} {2.75 6.0 9.35 14.65} {
    rect nwell 1.2 [expr {$axis + $y1}] [expr {$w - 1.2}] [expr {$axis + $y2}]
    rect nwell 1.2 [expr {$axis - $y2}] [expr {$w - 1.2}] [expr {$axis - $y1}]
}

# place both channels mirrored
put bentis_clkgen_retime xr0 0 [expr {$axis + 17.4}]
put bentis_clkgen_retime xr1 0 [expr {$axis - 17.4}] v
put bentis_clkgen_select xs0 0 [expr {$axis + 17.4}] v
put bentis_clkgen_select xs1 0 [expr {$axis - 17.4}]
put bentis_clkgen_dff xrun 0 [expr {$axis + 6.6}]
put bentis_clkgen_dff xdiv 0 [expr {$axis - 6.6}] v

# draw the clock chain
frame 0 $axis 1
lassign [inv xdly2 4.8 1 2] clkdb2 clkd1
lassign [inv xdly1 7.5 0.84 1.68] clkg2 clkdb1
lassign [inv xgate 11.2 2 4] clkb2 clkg1
lassign [inv xin 15.05 1 2] clk1 clkb1
foreach {level from to} [list 2.45 $clkb1 $clkb2 1.9 $clkg1 $clkg2 2.45 $clkdb1 $clkdb2] {
    lvia1 $from $level
    lvia1 $to $level
    run $to $from $level
}
run 2.2 $clkdb2 2.45
lvia2 2.2 2.45
lvia1 $clkd1 3.0
run 2.9 $clkd1 3.0
lvia2 2.9 3.0

# tap clk at the spine
lrect m2 14.6 -0.2 15.0 0.8
lrect m2 13.4 0.4 15.0 0.8
lrect m2 13.4 0.4 13.8 2.1
lvia1 $clk1 1.9

# draw the output inverters
frame 0 $axis -1
lassign [inv xqout 18.0 1 2] qb2 q1
lassign [inv xqb 20.7 0.84 1.68] qi3 qb1
lvia1 $q1 1.9
run 16.9 $q1 1.9
lvia2 16.9 1.9
lvia1 $qb1 2.45
lvia1 $qb2 2.45
run $qb2 22.3 2.45
lvia2 22.3 2.45
lvia1 $qi3 3.0
run $qi3 26.0 3.0
lvia2 26.0 3.0

# wire the run row
frame 0 [expr {$axis + 6.6}] 1
lassign [nand2 xnext 23.0 24.74 0.84 0.84] run1 qi1 next1
run 20.5 $run1 1.9
lvia1 $run1 1.9
lvia2 21.3 1.9
lvia1 $qi1 2.45
run $qi1 26.0 2.45
lvia2 26.0 2.45
lvia1 $next1 3.0
run $next1 26.7 3.0
lvia2 26.7 3.0
run 3.48 12.7 3.0
lvia2 12.7 3.0

# wire the divider row
frame 0 [expr {$axis - 6.6}] -1
run 3.48 26.7 3.0
lvia2 26.7 3.0
run 20.5 26.0 1.9
lvia2 26.0 1.9

# clock both flip-flops
foreach {y sense} [list [expr {$axis + 6.6}] 1 [expr {$axis - 6.6}] -1] {
    frame 0 $y $sense
    lvia2 2.9 0.6
    lvia2 2.2 1.2
    lvia2 2.9 4.2
    lvia2 2.2 4.8
}

# wire the select rows
foreach {y sense phase} [list [expr {$axis + 17.4}] -1 26.0 [expr {$axis - 17.4}] 1 22.3] {
    frame 0 $y $sense
    run 11.6 12.7 1.9
    lvia2 12.7 1.9
    run 13.76 21.3 2.45
    lvia2 21.3 2.45
    run 15.92 $phase 3.0
    lvia2 $phase 3.0
    lrect m3 20.35 1.9 20.65 -2.0
}

# run the long verticals
frame 0 $axis 1
foreach {x y1 y2} {
    2.2 -11.4 11.4
    2.9 -10.8 10.8
    21.3 -14.95 14.95
    22.3 -14.4 -2.45
    26.0 -8.5 14.4
    26.7 -9.6 9.6
} {
    lrect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# run the centre column
# clk comes down the centre line to the spine, and both branches leave from there beside
# it, so both retiming nands see the same length. The clk, rst_n and q lines carry on to
# the bottom edge as open stubs, so that channel 1 sees the same metal as channel 0.
foreach x {12.7 13.6 14.5 16.0 16.9} {
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
rect m3 15.0 [expr {$axis - 18.4}] 15.3 [expr {$axis + 18.4}]
rect m3 14.35 [expr {$axis - 0.15}] 15.3 [expr {$axis + 0.15}]
via2 14.8 $axis
foreach dy {0 6.6 -6.6 17.4 -17.4 25.2 -25.2 32.0 -32.0} {
    foreach x {13.6 16.0} {
        stack $x [expr {$axis + $dy}] 3
    }
}

# join the vdd rails
foreach x [list 1.5 [expr {$w - 1.5}]] {
    rect m3 [expr {$x - 0.15}] [expr {$axis - 28.6}] [expr {$x + 0.15}] [expr {$axis + 28.6}]
    foreach dy {5.4 -5.4 12.0 -12.0 21.8 -21.8 28.6 -28.6} {
        stack $x [expr {$axis + $dy}] 3
    }
}

# label the ports
puts "clkgen: ports"
pin m3 clk 14.35 [expr {$height - 0.6}] 14.65 $height
pin m3 rst_n 12.55 [expr {$height - 0.6}] 12.85 $height
pin m3 q 16.75 [expr {$height - 0.6}] 17.05 $height
foreach {net dy} {trk0 23.5 trk0b 32.6 trk1 -23.5 trk1b -32.6} {
    set y [expr {$axis + $dy}]
    pin m2 $net 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
    pin m2 $net [expr {$w - 0.6}] [expr {$y - 0.2}] $w [expr {$y + 0.2}]
}
foreach dy {5.4 -5.4} {
    set y [expr {$axis + $dy}]
    pin m3 vdd 0 [expr {$y - 0.3}] 1.65 [expr {$y + 0.3}]
    pin m3 vdd [expr {$w - 1.65}] [expr {$y - 0.3}] $w [expr {$y + 0.3}]
}
via1 0.45 $axis
via1 [expr {$w - 0.45}] $axis
pin m2 vss 0 [expr {$axis - 0.2}] 0.65 [expr {$axis + 0.2}]
pin m2 vss [expr {$w - 0.65}] [expr {$axis - 0.2}] $w [expr {$axis + 0.2}]

puts "clkgen: writing"
writeall force
gds write bentis_clkgen
quit -noprompt
