# BENTIS core layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Origin at the core's centre. The clock spine is y = 0, channel 0 above it and
# channel 1 its mirror image below. In each channel the p side is at x < 0 and the
# n side its mirror image. Every cell is read from the runs before this one.

# paint a rectangle and its images in both mirror axes
proc mirror4 {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    rect $layer $x1 [expr {-$y1}] $x2 [expr {-$y2}]
    rect $layer [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]
}

# paint a rectangle and its image below the spine
proc mirrory {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y1}] $x2 [expr {-$y2}]
}

proc via4x {procedure x y} {
    foreach {sx sy} {1 1 -1 1 1 -1 -1 -1} {
        $procedure [expr {$sx * $x}] [expr {$sy * $y}]
    }
}

# place a cell drawn for channel 0's p side in all four quarters
proc quarters {cell name x y} {
    put $cell ${name}0p $x $y
    put $cell ${name}0n [expr {-$x}] $y h
    put $cell ${name}1p $x [expr {-$y}] v
    put $cell ${name}1n [expr {-$x}] [expr {-$y}] 180
}

# floor plan
set edge_left -100.5
set edge_right 96.5
set edge_top 174.5
set gap 4.0
set switch_x -47.3
set switch_y 2.5
set hold_x -69.11
set hold_y 49.0
set buffer_x [expr {-85.5 - $gap}]
set buffer_y 104.5
set hold_line -42.5

load bentis_core

# place the cells
puts "core: placing the cells"
put bentis_clkgen xclk -14.5 -33.65
quarters bentis_bootsw xsw $switch_x $switch_y
quarters bentis_hold xhold $hold_x $hold_y
quarters bentis_fvf_side xbuf $buffer_x $buffer_y

# switch output to the hold array and on to the buffer input
puts "core: hold nodes"
mirror4 m3 [expr {$hold_line - 0.6}] 47.0 [expr {$hold_line + 0.6}] 49.5
mirror4 m3 [expr {$hold_line - 0.6}] 102.5 [expr {$hold_line + 0.6}] 104.5
mirror4 m3 [expr {$hold_line - 0.2}] 104.0 [expr {$hold_line + 0.2}] 104.8

# track clocks from the drivers to the switches
# The drivers give trk below trkb and the switch takes them the other way up, so
# trk jogs on metal2 and trkb crosses it on metal3.
puts "core: track clocks"
mirror4 m2 -16.9 23.3 -14.2 23.7
mirror4 m2 -16.9 23.3 -16.5 45.6
mirror4 m2 -19.3 45.2 -16.5 45.6
mirror4 m2 -19.3 37.55 -17.5 37.9
via4x via2 -17.7 37.725
mirror4 m3 -17.9 32.4 -17.5 37.925
mirror4 m3 -17.9 32.4 -14.0 32.8
via4x via2 -14.2 32.6

# input lines along the spine
# inp runs as a pair at y = +-1.6 on metal4 and inn as one line at y = 0, so each is
# symmetric about the spine and both channels tap it at the same distance.
puts "core: input lines"
set in_x [expr {$switch_x + 5.7}]
set inx_x [expr {$switch_x + 2.03}]
rect m4 $edge_left 1.2 [expr {-$inx_x + 0.4}] 2.0
rect m4 $edge_left -2.0 [expr {-$inx_x + 0.4}] -1.2
rect m4 $edge_left -2.0 [expr {$edge_left + 0.8}] 2.0
rect m4 [expr {$inx_x - 0.4}] -0.4 $edge_right 0.4

# drop each line to the pins of its switches
foreach x [list $in_x [expr {-$inx_x}]] {
    foreach sign {1 -1} {
        via3 $x [expr {$sign * 1.6}]
        via2 $x [expr {$sign * 2.1}]
    }
    mirrory m3 [expr {$x - 0.2}] 1.38 [expr {$x + 0.2}] 2.3
}
foreach x [list $inx_x [expr {-$in_x}]] {
    via3 $x 0
    foreach sign {1 -1} {
        via2 $x [expr {$sign * 2.1}]
    }
    rect m3 [expr {$x - 0.2}] -2.3 [expr {$x + 0.2}] 2.3
}
foreach x [list $in_x $inx_x [expr {-$in_x}] [expr {-$inx_x}]] {
    mirrory m2 [expr {$x - 0.6}] 1.9 [expr {$x + 0.6}] 3.5
}

# supply rings, vss outside vdd, on both sides
puts "core: supplies"
foreach {x1 x2} {-95.5 -93.5 93.5 95.5} {
    rect m3 $x1 -$edge_top $x2 $edge_top
}
foreach {x1 x2} {-92.5 -90.5 90.5 92.5} {
    rect m3 $x1 -$edge_top $x2 $edge_top
}

# buffer straps out to the rings and across the centre gap
set buffer_left [expr {$buffer_x}]
foreach {net y1 y2} {vss 0.25 1.25 vss 16.0 17.0 vdd 49.9 52.9 vss 67.75 68.75} {
    set ring [expr {$net eq "vdd" ? -91.5 : -94.5}]
    mirror4 m2 [expr {$ring - 1.0}] [expr {$buffer_y + $y1}] $buffer_left [expr {$buffer_y + $y2}]
    mirrory m2 [expr {-$gap}] [expr {$buffer_y + $y1}] $gap [expr {$buffer_y + $y2}]
    set height [expr {$y2 - $y1}]
    foreach offset [expr {$height > 2.0 ? {0.5 1.5 2.5} : {0.5}}] {
        via4x via2 [expr {$ring}] [expr {$buffer_y + $y1 + min($offset, $height / 2.0)}]
    }
}

# switch supplies: vdd on metal3, vss on metal2 under the vdd ring
mirror4 m3 -91.5 [expr {$switch_y + 38.2}] $switch_x [expr {$switch_y + 38.8}]
mirror4 m2 -95.0 [expr {$switch_y + 9.6}] $switch_x [expr {$switch_y + 10.4}]
via4x via2 -94.5 [expr {$switch_y + 10.0}]

# hold array vss from its outer pin
mirror4 m2 -95.0 [expr {$hold_y + 26.6}] [expr {$hold_x + 0.8}] [expr {$hold_y + 27.4}]
via4x via2 -94.5 [expr {$hold_y + 27.0}]
via4x via2 [expr {$hold_x + 0.5}] [expr {$hold_y + 27.0}]

# phase generator: vdd on metal5 over the switches, vss on metal2 along the spine
foreach sign {1 -1} {
    set y [expr {$sign * 5.4}]
    foreach x {-91.5 91.5} {
        via3 $x $y
        via4 $x $y
    }
    foreach x {-13.7 13.7} {
        via3 $x $y
        via4 $x $y
    }
    rect m5 -92.3 [expr {$y - 0.8}] -12.9 [expr {$y + 0.8}]
    rect m5 12.9 [expr {$y - 0.8}] 92.3 [expr {$y + 0.8}]
}
rect m2 -95.0 -0.2 -13.9 0.2
rect m2 13.9 -0.2 95.0 0.2
via2 -94.5 0
via2 94.5 0

# bias column along the left edge, from channel 1's buffer straps to channel 0's
puts "core: bias lines"
foreach {net x y1 y2} {vcas -97.0 17.4 17.9 vbn -98.4 18.3 18.8 vbp -99.8 49.0 49.5} {
    set top [expr {$buffer_y + ($y1 + $y2) / 2.0}]
    rect m3 [expr {$x - 0.3}] [expr {-$top - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]
    mirrory m2 [expr {$x - 0.3}] [expr {$buffer_y + $y1}] $buffer_left [expr {$buffer_y + $y2}]
    mirrory m2 [expr {-$gap}] [expr {$buffer_y + $y1}] $gap [expr {$buffer_y + $y2}]
    via2 $x $top
    via2 $x [expr {-$top}]
}

# bias ports, where the top level's bias block meets the core
foreach {net x y} {vcas -97.0 -49.2 vbn -98.4 -48.4 vbp -99.8 -47.6} {
    rect m2 $edge_left [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    via2 $x $y
    pin m2 $net $edge_left [expr {$y - 0.2}] [expr {$edge_left + 0.4}] [expr {$y + 0.2}]
}

# centre column from the top edge to the bottom edge
# Only channel 0's half carries the ports. The lines carry on through channel 1's half
# as the same nets, so both channels see the same metal.
puts "core: centre column"
foreach {net x} {vss -2.7 rst_n -1.8 vss -0.9 clk 0.0 vss 1.5 q 2.4 vss 3.3} {
    set start [expr {$x in {-2.7 3.3} ? 34.0 : 33.0}]
    mirrory m3 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $edge_top
    if {$net eq "vss"} {
        foreach {y1 y2} {0.25 1.25 16.0 17.0 67.75 68.75} {
            foreach sign {1 -1} {
                via2 $x [expr {$sign * ($buffer_y + ($y1 + $y2) / 2.0)}]
            }
        }
    }
}
foreach {net x} {rst_n -1.8 clk 0.0 q 2.4} {
    pin m3 $net [expr {$x - 0.15}] [expr {$edge_top - 0.4}] [expr {$x + 0.15}] $edge_top
}

# outputs to the outer edges
puts "core: ports"
set out_x [expr {$buffer_x + 55.96}]
mirror4 m3 [expr {$out_x - 0.3}] 173.0 [expr {$out_x + 0.3}] $edge_top
foreach {net x y} [list out0p $out_x 1 out0n [expr {-$out_x}] 1 out1p $out_x -1 out1n [expr {-$out_x}] -1] {
    pin m3 $net [expr {$x - 0.3}] [expr {$y * ($edge_top - 0.4)}] [expr {$x + 0.3}] [expr {$y * $edge_top}]
}

# input ports
pin m4 inp $edge_left 1.2 [expr {$edge_left + 0.4}] 2.0
pin m4 inn [expr {$edge_right - 0.4}] -0.4 $edge_right 0.4

# supply ports, one on each side
foreach {net x1 x2} {vss -95.5 -93.5 vdd -92.5 -90.5 vss 93.5 95.5 vdd 90.5 92.5} {
    pin m3 $net $x1 [expr {$edge_top - 0.4}] $x2 $edge_top
}

# probe ports: hold nodes and track clocks, labelled where they run
foreach {net x y} [list hold0p $hold_line 48.0 hold0n [expr {-$hold_line}] 48.0 \
                       hold1p $hold_line -48.0 hold1n [expr {-$hold_line}] -48.0] {
    pin m3 $net [expr {$x - 0.6}] [expr {$y - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.5}]
}
foreach {net sign} {trk0 1 trk1 -1} {
    pin m2 $net -16.9 [expr {$sign * 30.0 - 0.5}] -16.5 [expr {$sign * 30.0 + 0.5}]
    pin m3 ${net}b -17.9 [expr {$sign * 35.0 - 0.5}] -17.5 [expr {$sign * 35.0 + 0.5}]
}

puts "core: writing bentis_core.gds"
save bentis_core
gds write bentis_core.gds
quit -noprompt
