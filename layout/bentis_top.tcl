# BENTIS top level layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The core keeps its centre at the origin. The bias block sits left of it, below the
# input pair, so that its outputs meet the core's bias ports on metal2.
set core_left -100.5
set core_right 96.5
set core_top 174.5
set bias_x -186.0
set bias_y -70.0

load bentis_top

puts "top: placing the core and the bias"
put bentis_core xcore 0 0
put bentis_bias xbias $bias_x $bias_y

# bias lines into the core
set bias_right [expr {$bias_x + 83.5}]
foreach {y1 y2} {20.6 21.0 21.4 21.8 22.2 22.6} {
    rect m2 [expr {$bias_right - 0.1}] [expr {$bias_y + $y1}] [expr {$core_left + 0.1}] [expr {$bias_y + $y2}]
}

# bias supplies onto the core's rings
rect m2 [expr {$bias_right - 0.1}] [expr {$bias_y + 35.8}] -91.0 [expr {$bias_y + 37.8}]
foreach dy {36.3 37.3} {
    via2 -91.5 [expr {$bias_y + $dy}]
}
rect m2 [expr {$bias_right - 0.1}] [expr {$bias_y + 16.0}] -94.0 [expr {$bias_y + 17.0}]
via2 -94.5 [expr {$bias_y + 16.5}]

# input pair out to the left edge, above the bias block
rect m4 $bias_x 1.2 [expr {$core_left + 0.1}] 2.0
rect m4 $bias_x -2.0 [expr {$core_left + 0.1}] -1.2
rect m4 $bias_x -2.0 [expr {$bias_x + 0.8}] 2.0

# label the ports
puts "top: ports"
pin m4 inp $bias_x 1.2 [expr {$bias_x + 0.4}] 2.0
pin m4 inn [expr {$core_right - 0.4}] -0.4 $core_right 0.4
pin m2 en $bias_x [expr {$bias_y + 18.2}] [expr {$bias_x + 0.5}] [expr {$bias_y + 18.6}]
pin m2 ibias $bias_x [expr {$bias_y + 19.8}] [expr {$bias_x + 0.5}] [expr {$bias_y + 20.2}]
foreach {net x} {rst_n -1.8 clk 0.0 q 2.4} {
    pin m3 $net [expr {$x - 0.15}] [expr {$core_top - 0.4}] [expr {$x + 0.15}] $core_top
}
set out_x -33.54
foreach {net x y} [list out0p $out_x 1 out0n [expr {-$out_x}] 1 out1p $out_x -1 out1n [expr {-$out_x}] -1] {
    pin m3 $net [expr {$x - 0.3}] [expr {$y * ($core_top - 0.4)}] [expr {$x + 0.3}] [expr {$y * $core_top}]
}
foreach {net x1 x2} {vss -95.5 -93.5 vdd -92.5 -90.5 vss 93.5 95.5 vdd 90.5 92.5} {
    pin m3 $net $x1 [expr {$core_top - 0.4}] $x2 $core_top
}

puts "top: writing bentis_top.gds"
save bentis_top
gds write bentis_top.gds
quit -noprompt
