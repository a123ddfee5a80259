# BENTIS layout primitives

# round to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# single-cut vias, landing pads included
proc via1 {x y} {
    square m1 $x $y 0.38
    square via1 $x $y 0.26
    square m2 $x $y 0.38
}

proc via2 {x y} {
    square m2 $x $y 0.4
    square via2 $x $y 0.28
    square m3 $x $y 0.4
}

proc via3 {x y} {
    square m3 $x $y 0.44
    square via3 $x $y 0.32
    square m4 $x $y 0.44
}

proc via4 {x y} {
    square m4 $x $y 1.6
    square via4 $x $y 1.18
    square m5 $x $y 1.6
}

# stack of single vias from metal1 up to metal N
proc stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via$level $x $y
    }
}

# label a port on a rectangle of its own
proc pin {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# generate a kit device and return its cell name
# Magic names a generated cell by a short hash of its parameters and draws into a cell
# of that name even if it holds other sizes, so an extra key is added until the name
# is new or holds the same parameters.
proc device {model params} {
    set params [dict merge [sky130::${model}_defaults] $params]
    set salt 0
    while {1} {
        set checked [sky130::${model}_check $params]
        set cell ${model}_[magic::get_gencell_hash $checked]
        if {[cellname list exists $cell] in {0 {}} || [cellname list property $cell parameters] eq $checked} {
            break
        }
        dict set params salt [incr salt]
    }
    box 0 0 0 0
    magic::gencell sky130::$model scratch {*}$params
    set made [instance list celldef scratch]
    select cell scratch
    delete
    if {$made ne $cell} {
        error "$model came out as $made, not $cell"
    }
    return $cell
}

# place a cell with its origin at x y, in one of Magic's orientations (0 90 180 270 h v ...)
proc put {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# paint a tap ring of vss on the centre line x1 y1 x2 y2
proc tapring {x1 y1 x2 y2} {
    foreach {layer size} {psubdiff 0.5 locali 0.33 m1 0.33 psubdiffcont 0.17 mcon 0.17} {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

# drop a via1 on every other finger strip at height y, parity 0 for the outer strips
proc strips {cx nf l y parity} {
    set pitch [expr {$l + 0.29}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via1 [expr {$cx + ($k - $nf / 2.0) * $pitch}] $y
    }
}

# run an m2 bar from the first to the last strip of one parity
proc strapbar {cx nf l y parity {left 0} {right 0}} {
    set pitch [expr {$l + 0.29}]
    set last [expr {$nf - ($nf - $parity) % 2}]
    set x1 [expr {min($cx + ($parity - $nf / 2.0) * $pitch - 0.19, $cx + $left)}]
    set x2 [expr {max($cx + ($last - $nf / 2.0) * $pitch + 0.19, $cx + $right)}]
    rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    strips $cx $nf $l $y $parity
}

# join the gate pads of a row at height y with a metal1 bar
proc gatebar {cx nf l y} {
    set half [expr {$nf * ($l + 0.29) / 2.0 - 0.145}]
    rect m1 [expr {$cx - $half}] [expr {$y - 0.115}] [expr {$cx + $half}] [expr {$y + 0.115}]
}

# name a net at a point on one layer
proc netlabel {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net FreeSans 0.2 0 0 0 c $layer
}
