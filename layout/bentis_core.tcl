# BENTIS core layout

# Blocks are rows of kit devices. Each device brings its pins up to metal3 in columns of
# its own, and every net is one metal2 track above the row, so no two wires can meet.

set pitch 0.9
set gap 0.9
set root [file dirname [file dirname [file normalize [info script]]]]
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

# paint boxes and vias
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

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

proc pin {net x y} {
    lappend ::pins($net) [list $x $y]
}

# read the rectangles of a cell by layer, in um
proc readmag {cell} {
    writeall force $cell
    set found [dict create]
    set layer ""
    set handle [open $cell.mag]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $found
}

proc rects {found args} {
    set all {}
    foreach layer $args {
        if {[dict exists $found $layer]} {
            lappend all {*}[dict get $found $layer]
        }
    }
    return $all
}

proc bounds {rects} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# read a generated device back: its ring, finger columns, gates, gate pads and contacts
proc shape {cell} {
    if {[info exists ::shapes($cell)]} {
        return $::shapes($cell)
    }
    set found [readmag $cell]
    set s [dict create ring [bounds [rects $found psubdiff nsubdiff psubdiffcont nsubdiffcont]]]
    foreach r [rects $found xpolycontact] {
        dict set s contact [expr {abs([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }
    dict set s half [lindex [bounds [rects $found ndiff pdiff]] 3]
    set strips {}
    foreach r [rects $found ndiffc pdiffc] {
        lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    dict set s strips [lsort -real -unique $strips]
    dict set s gates [bounds [rects $found nmos pmos nmoslvt pmoslvt]]
    set top {}
    set low {}
    foreach r [rects $found polycont] {
        set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {$y > 0} {
            lappend top $r
            dict set s padtop $y
        } else {
            lappend low $r
            dict set s padbottom $y
        }
    }
    dict set s pads [bounds $top]
    dict set s low [bounds $low]
    set ::shapes($cell) $s
    return $s
}

# generate a kit device
# Magic names a generated cell by a short hash of its parameters and draws into a cell of
# that name even if it holds other sizes (w 5 nf 6 and w 6 nf 2 share one), so an extra key
# is added until the name is new or holds the same parameters.
proc generate {model params} {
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

# place a cell with its origin at x y
proc put {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    select clear
}

# draw one transistor with gate, drain, source and body columns
# Gates are joined by a poly bar and a metal1 bar at the top, drains by a metal2 bar above
# the ring and sources by one below it.
proc mos {model w l nf drain gate source body} {
    set cell [generate $model [dict create w [expr {double($w) / $nf}] l $l nf $nf guard 1 viagr 100]]
    set s [shape $cell]
    lassign [dict get $s ring] rl rb rr rt
    set x [expr {$::cursor + $::gap + 1.3 - $rl}]
    put $cell $x 0
    set half [dict get $s half]
    set rl [expr {$rl + $x}]
    set rr [expr {$rr + $x}]

    # join gates
    lassign [dict get $s gates] g1 - g2
    rect poly [expr {$x + $g1}] [expr {$half + 0.11}] [expr {$x + $g2}] [expr {$half + 0.44}]
    set yg [dict get $s padtop]
    lassign [dict get $s pads] - - p2
    rect m1 [expr {$rl - 0.69}] [expr {$yg - 0.115}] [expr {$x + $p2 + 0.06}] [expr {$yg + 0.115}]
    via1 [expr {$rl - 0.5}] $yg

    # widen the bottom pads, too small alone
    if {[llength [dict get $s low]]} {
        lassign [dict get $s low] l1 - l2
        set yb [dict get $s padbottom]
        rect m1 [expr {$x + $l1 - 0.16}] [expr {$yb - 0.115}] [expr {$x + $l2 + 0.16}] [expr {$yb + 0.115}]
    }
    via2 [expr {$rl - 0.5}] $yg
    pin $gate [expr {$rl - 0.5}] $yg

    # join drains and sources
    set k 0
    set ydrain [expr {$rt + 0.45}]
    set ysource [expr {$rb - 0.45}]
    set first {}
    set last {}
    foreach strip [dict get $s strips] {
        set xs [expr {$x + $strip}]
        if {$k % 2} {
            set yv [expr {max(0.0, $half - 0.16)}]
            rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
            square via1 $xs $yv 0.26
            rect m2 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$ydrain}]
            lappend last $xs
        } else {
            set yv [expr {min(0.0, 0.16 - $half)}]
            rect m1 [expr {$xs - 0.13}] [expr {$yv - 0.16}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
            square via1 $xs $yv 0.26
            rect m2 [expr {$xs - 0.13}] [expr {$ysource}] [expr {$xs + 0.13}] [expr {$yv + 0.16}]
            lappend first $xs
        }
        incr k
    }
    rect m2 [expr {$rl - 1.5}] [expr {$ydrain - 0.2}] [expr {[tcl::mathfunc::max {*}$last] + 0.13}] [expr {$ydrain + 0.2}]
    via2 [expr {$rl - 1.3}] $ydrain
    pin $drain [expr {$rl - 1.3}] $ydrain
    rect m2 [expr {[tcl::mathfunc::min {*}$first] - 0.13}] [expr {$ysource - 0.2}] [expr {$rr + 0.7}] [expr {$ysource + 0.2}]
    via2 [expr {$rr + 0.5}] $ysource
    pin $source [expr {$rr + 0.5}] $ysource

    # tie the ring
    rect m1 [expr {$rr - 0.17}] -0.19 [expr {$rr + 1.3}] 0.19
    via1 [expr {$rr + 1.3}] 0
    via2 [expr {$rr + 1.3}] 0
    pin $body [expr {$rr + 1.3}] 0

    set ::cursor [expr {$rr + 1.3}]
    set ::welltop [expr {max($::welltop, $rt)}]
    set ::wellbottom [expr {min($::wellbottom, $rb)}]
    set ::top [expr {max($::top, $rt + 0.65)}]
    set ::bottom [expr {min($::bottom, $rb - 0.65)}]
}

# draw one MIM capacitor, plates brought up on metal3
proc mim {w l upper lower} {
    set params [dict create w $w l $l wmin [expr {min($w, 2.0)}] lmin [expr {min($l, 2.0)}]]
    set cell [generate sky130_fd_pr__cap_mim_m3_1 $params]
    lassign [mimshape $cell] cl cb cr ct pl pb pr pt
    set x [expr {$::cursor + 1.8 - $cl}]
    set y [expr {-($cb + $ct) / 2.0}]
    put $cell $x $y
    set xc [expr {$x + ($cl + $cr) / 2.0 - 0.6}]
    set yt [expr {$y + $ct + 1.7}]
    rect m4 [expr {$xc - 0.3}] [expr {$y + $ct - 0.5}] [expr {$xc + 0.3}] $yt
    via3 $xc $yt
    pin $upper $xc $yt
    set xb [expr {$x + $pr - 0.2}]
    rect m3 [expr {$xb - 0.2}] [expr {$y + $pt - 0.1}] [expr {$xb + 0.2}] [expr {$y + $pt + 0.4}]
    pin $lower $xb [expr {$y + $pt + 0.2}]
    set ::cursor $xb
    set ::top [expr {max($::top, $yt + 0.3)}]
    set ::bottom [expr {min($::bottom, $y + $pb - 0.3)}]
}

# draw one high-resistance poly resistor, ends and ring brought up on metal3
proc res {l upper lower body {model sky130_fd_pr__res_high_po_0p69}} {
    set cell [generate $model [dict create l $l viagr 100]]
    set s [shape $cell]
    lassign [dict get $s ring] rl rb rr rt
    set x [expr {$::cursor + $::gap + 0.5 - $rl}]
    put $cell $x 0
    set rl [expr {$rl + $x}]
    set rr [expr {$rr + $x}]
    set yc [dict get $s contact]
    via1 $x $yc
    rect m2 [expr {$x - 0.19}] [expr {$yc - 0.19}] [expr {$rr + 0.7}] [expr {$yc + 0.19}]
    via2 [expr {$rr + 0.5}] $yc
    pin $upper [expr {$rr + 0.5}] $yc
    via1 $x [expr {-$yc}]
    rect m2 [expr {$rl - 0.7}] [expr {-$yc - 0.19}] [expr {$x + 0.19}] [expr {-$yc + 0.19}]
    via2 [expr {$rl - 0.5}] [expr {-$yc}]
    pin $lower [expr {$rl - 0.5}] [expr {-$yc}]
    rect m1 [expr {$rr - 0.17}] -0.19 [expr {$rr + 1.3}] 0.19
    via1 [expr {$rr + 1.3}] 0
    via2 [expr {$rr + 1.3}] 0
    pin $body [expr {$rr + 1.3}] 0
    set ::cursor [expr {$rr + 1.3}]
    set ::top [expr {max($::top, $rt + 0.65)}]
    set ::bottom [expr {min($::bottom, $rb - 0.65)}]
}

# find the insulator and the bottom plate of a generated MIM
proc mimshape {cell} {
    set found [readmag $cell]
    return [concat [bounds [rects $found mimcap]] [bounds [rects $found metal3]]]
}

# open and close an isolated p-well over deep n-well, ringed by an n-well tap on vdd
proc well {} {
    set ::wellleft [expr {$::cursor + 3.2}]
    set ::welltop 0.0
    set ::wellbottom 0.0
    set ::cursor [expr {$::wellleft + 1.5}]
}

proc endwell {} {
    set x1 $::wellleft
    set x2 [expr {$::cursor + 0.5 + 1.43}]
    set y1 [expr {$::wellbottom - 0.9 - 1.43}]
    set y2 [expr {$::welltop + 0.9 + 1.43}]
    rect dnwell [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    rect nwell $x1 $y1 $x2 $y2
    rect pwell [expr {$x1 + 1.43}] [expr {$y1 + 1.43}] [expr {$x2 - 1.43}] [expr {$y2 - 1.43}]
    foreach {layer size} {nsubdiff 0.5 locali 0.33 m1 0.33} {
        ring $layer [expr {$x1 + 0.7}] [expr {$y1 + 0.7}] [expr {$x2 - 0.7}] [expr {$y2 - 0.7}] $size
    }
    foreach {layer size} {nsubdiffcont 0.17 mcon 0.17} {
        ring $layer [expr {$x1 + 0.7}] [expr {$y1 + 0.7}] [expr {$x2 - 0.7}] [expr {$y2 - 0.7}] $size
    }
    via1 [expr {$x1 + 0.7}] [expr {$y2 - 0.7}]
    via2 [expr {$x1 + 0.7}] [expr {$y2 - 0.7}]
    pin vdd [expr {$x1 + 0.7}] [expr {$y2 - 0.7}]
    set ::cursor [expr {$x2 + 4.5}]
    set ::top [expr {max($::top, $y2)}]
    set ::bottom [expr {min($::bottom, $y1)}]
}

# paint a rectangular ring on the centre line x1 y1 x2 y2
proc ring {layer x1 y1 x2 y2 size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# read every subcircuit of a schematic: ports, default parameters and elements
proc library {path} {
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set found [dict create]
    set cell ""
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $nets 0]
            dict set found $cell [dict create ports [lrange $nets 1 end] defaults $params elements {}]
        } elseif {[string match ".ends*" [lindex $words 0]]} {
            set cell ""
        } elseif {$cell ne "" && [string match {[xX]*} [lindex $words 0]]} {
            dict with found $cell {
                lappend elements [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $params]
            }
        }
    }
    return $found
}

# expand a subcircuit into its kit devices: name, nets, model and sizes
# Inner nets and devices take the path of instances above them.
proc expand {lib cell nets {params {}} {path ""}} {
    set map [dict create]
    foreach port [dict get $lib $cell ports] net $nets {
        dict set map $port $net
    }
    set values [dict merge [dict get $lib $cell defaults] $params]
    set found [dict create]
    foreach element [dict get $lib $cell elements] {
        lassign $element name inner model given
        set outer {}
        foreach net $inner {
            lappend outer [expr {[dict exists $map $net] ? [dict get $map $net] : "$path$net"}]
        }
        set sizes [dict create]
        dict for {key value} $given {
            set value [string trim $value "{}'"]
            dict for {known number} $values {
                regsub -all "\\m$known\\M" $value $number value
            }
            dict set sizes $key [expr $value]
        }
        if {[dict exists $lib $model]} {
            set found [dict merge $found [expand $lib $model $outer $sizes "$path$name/"]]
        } else {
            dict set found "$path$name" [list $outer $model $sizes]
        }
    }
    return $found
}

# draw one device, in fingers of at most 2 um unless the schematic gives them
proc draw {devices name} {
    lassign [dict get $devices $name] nets model sizes
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    switch -glob -- $model {
        *fet* {
            set nf [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : max(1, int(ceil($w / 2.0 - 1e-6)))}]
            mos $model $w $l $nf {*}$nets
        }
        *cap_mim* {
            mim $w $l {*}$nets
        }
    }
}

# draw rows of devices picked by name, each net that leaves its row on a track to the right
proc rows {devices spec ports} {
    set nets [dict create]
    foreach {row patterns} $spec {
        set names($row) {}
        foreach pattern $patterns {
            foreach name [dict keys $devices] {
                if {[string match $pattern $name] && $name ni $names($row)} {
                    lappend names($row) $name
                    foreach net [lindex [dict get $devices $name] 0] {
                        dict set nets $net $row 1
                    }
                }
            }
        }
    }
    set lost {}
    foreach name [dict keys $devices] {
        set placed 0
        foreach {row patterns} $spec {
            set placed [expr {$placed || $name in $names($row)}]
        }
        if {!$placed} {
            lappend lost $name
        }
    }
    if {[llength $lost]} {
        error "no row holds [join $lost {, }]"
    }
    foreach {row patterns} $spec {
        set exports {}
        dict for {net used} $nets {
            if {$net in $ports || ([dict exists $used $row] && [dict size $used] > 1)} {
                lappend exports $net
            }
        }
        block $row
        foreach name $names($row) {
            draw $devices $name
        }
        tracks $exports
    }
}

# name the other channel's copy of a net, trkn1 for trkn0, or nothing
proc twin {net} {
    if {[regexp {^([^01]*)([01])(.*)$} $net -> head digit tail]} {
        return $head[expr {1 - $digit}]$tail
    }
    return ""
}

# start a row
proc block {name} {
    puts "layout: drawing $name"
    load ${name}_row
    set ::row $name
    array unset ::pins
    set ::cursor 0.0
    set ::top 0.0
    set ::bottom 0.0
    set ::welltop 0.0
    set ::wellbottom 0.0
}

# run every net on its own track above the row
# Exported nets run on to the right edge, where the level above picks them up.
proc tracks {exports} {
    set y [expr {$::top + 1.0}]
    set right [expr {$::cursor + 2.0}]
    foreach net [lsort [array names ::pins]] {
        set width [expr {$net in {vdd vss} ? 1.2 : 0.4}]
        set y [expr {$y + $width / 2.0}]
        set xs {}
        foreach p $::pins($net) {
            lassign $p xp yp
            if {$yp < $y} {
                rect m3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $y
            }
            via2 $xp $y
            lappend xs $xp
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net in $exports} {
            set x2 $right
            set ::ends($::row,$net) [list $right $y $width m2]
        }
        rect m2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
        set y [expr {$y + $width / 2.0 + $::pitch - 0.4}]
    }
    unset -nocomplain ::pins
    set ::size($::row) [list -1.0 [expr {$::bottom - 0.5}] $right $y]
    save ${::row}_row
}

# label a port on a shape of its own
proc tag {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
}

# wrap a row in a labelled cell, to check it alone
proc wrap {name ports} {
    load $name
    put ${name}_row 0 0
    foreach net $ports {
        lassign $::ends($name,$net) x y width layer
        if {$layer eq "m2"} {
            tag m2 $net [expr {$x - 0.4}] [expr {$y - $width / 2.0}] $x [expr {$y + $width / 2.0}]
        } else {
            tag $layer $net [expr {$x - $width / 2.0}] [expr {$y - 0.4}] [expr {$x + $width / 2.0}] $y
        }
    }
    save $name
}

# stack rows on either side of metal3 lines that join their exported nets
# Rows on the left end at the lines, rows on the right are mirrored to face them. Ports run
# up to the top edge, where the level above picks them up.
proc stack {name rows ports {order {}}} {
    puts "layout: stacking $name"
    load ${name}_row
    set height(left) 0.0
    set height(right) 0.0
    set width(left) 0.0
    set width(right) 0.0
    foreach entry $rows {
        lassign $entry row map side
        if {$side eq ""} {
            set side left
        }
        lassign $::size($row) x1 y1 x2 y2
        set base [expr {$height($side) - $y1}]
        set height($side) [expr {$height($side) + $y2 - $y1 + 5.0}]
        set width($side) [expr {max($width($side), $x2 - $x1)}]
        lappend placed [list $row $side $base $x2]
        foreach key [array names ::ends $row,*] {
            set local [lindex [split $key ,] 1]
            set net [expr {[dict exists $map $local] ? [dict get $map $local] : $local}]
            lassign $::ends($key) xe ye we
            lappend found($net) [list $side [expr {$x2 - $xe}] [expr {$ye + $base}] $we]
        }
    }
    set top [expr {max($height(left), $height(right))}]

    # place the lines
    set x 1.0
    set nets $order
    foreach net [lsort [array names found]] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set lines {}
    foreach net $nets {
        set line [expr {$net in {vdd vss} ? 1.2 : 0.4}]
        set x [expr {$x + $line / 2.0}]
        lappend lines [list $net $x $line]
        set x [expr {$x + $line / 2.0 + $::pitch - 0.4}]
    }
    set edge [expr {$x + 0.5}]

    # place the rows
    foreach entry $placed {
        lassign $entry row side base x2
        if {$side eq "left"} {
            put ${row}_row [expr {-$x2}] $base
        } else {
            put ${row}_row [expr {$edge + $x2}] $base h
        }
    }

    # find the span of each line, and where the other channel's copy of a net has its line
    foreach net [array names found] {
        set ys {}
        foreach end $found($net) {
            lappend ys [lindex $end 2]
        }
        set low($net) [tcl::mathfunc::min {*}$ys]
        set high($net) [tcl::mathfunc::max {*}$ys]
    }
    foreach entry $lines {
        set place([lindex $entry 0]) [lindex $entry 1]
    }

    # join each row's ends on the lines
    # The two channels' copies of a net get lines of equal span and ends of equal length,
    # each end running on over the other copy's line.
    foreach entry $lines {
        lassign $entry net x line
        set other [twin $net]
        if {![info exists place($other)]} {
            set other $net
        }
        set near [expr {min($x, $place($other))}]
        set far [expr {max($x, $place($other))}]
        foreach end $found($net) {
            lassign $end side inset ye we
            if {$side eq "left"} {
                rect m2 [expr {-$inset}] [expr {$ye - $we / 2.0}] [expr {$far + 0.2}] [expr {$ye + $we / 2.0}]
                via2 $x $ye
            } else {
                # come in on metal4, because the left rows' metal2 may share the height
                set xe [expr {$edge + $inset + 0.6}]
                via2 $xe $ye
                square m3 $xe $ye 0.6
                via3 $xe $ye
                rect m4 [expr {$near - 0.22}] [expr {$ye - 0.22}] $xe [expr {$ye + 0.22}]
                via3 $x $ye
            }
        }
        set y1 [expr {min($low($net), $low($other)) - 0.2}]
        set y2 [expr {max($high($net), $high($other)) + 0.2}]
        if {$net in $ports} {
            set y2 $top
            set ::ends($name,$net) [list $x $top $line m3]
        }
        rect m3 [expr {$x - $line / 2.0}] $y1 [expr {$x + $line / 2.0}] $y2
    }
    set ::size($name) [list [expr {-$width(left)}] -0.5 [expr {$edge + $width(right)}] $top]
    save ${name}_row
}

# draw the hold capacitors as a unit MIM array
# Each column has one unit of either side, in opposite rows, so both sides share one
# centroid. The outer columns are dummies with both plates on vss.
proc hold {name unit columns} {
    puts "layout: drawing $name"
    load ${name}_row
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [dict create w $unit l $unit]]
    lassign [mimshape $cell] cl cb cr ct
    set step [expr {$unit + 3.5}]
    set last [expr {[llength $columns] - 1}]
    set x0 2.0
    set y0 6.0
    set half [expr {$unit / 2.0}]
    rect m3 [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x0 + $last * $step + $unit + 3.0}] [expr {$y0 + $step + $unit + 1.0}]
    set ptop [expr {$y0 + $step + $unit + 5.0}]
    set nbottom [expr {$y0 - 5.0}]
    set xs(holdp) {}
    set xs(holdn) {}
    set c 0
    foreach column $columns {
        set xc [expr {$x0 + $c * $step + $half}]
        foreach r {0 1} side [split $column ""] {
            set yc [expr {$y0 + $r * $step + $half}]
            put $cell [expr {$xc - ($cl + $cr) / 2.0}] [expr {$yc - ($cb + $ct) / 2.0}]

            # short a dummy's top plate to the bottom plate's strip
            if {$side eq "d"} {
                rect m4 [expr {$xc + $half - 1.0}] [expr {$yc - 1.0}] [expr {$xc + $half + 1.5}] [expr {$yc + 1.0}]
                continue
            }

            # take the top plate out between the rows to its side's strap
            set net [expr {$side eq "p" ? "holdp" : "holdn"}]
            set xv [expr {$xc + ($side eq "p" ? -2.5 : 2.5)}]
            set out [expr {$r ? 1 : -1}]
            set yv [expr {$yc + $out * ($half + 1.3)}]
            rect m4 [expr {$xv - 0.8}] [expr {$yc + $out * ($half - 1.0)}] [expr {$xv + 0.8}] $yv
            via4 $xv $yv
            lappend xs($net) $xv
            set yend [expr {$side eq "p" ? $ptop : $nbottom}]
            rect m5 [expr {$xv - 0.9}] $yv [expr {$xv + 0.9}] $yend
        }
        incr c
    }
    set right [expr {$x0 + $last * $step + $unit + 6.0}]
    foreach net {holdp holdn} y [list $ptop $nbottom] {
        rect m5 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.9}] [expr {$y - 0.9}] [expr {$right - 0.2}] [expr {$y + 0.9}]
        via4 [expr {$right - 1.0}] $y
        via3 [expr {$right - 1.0}] $y
        square m3 [expr {$right - 1.0}] $y 0.6
        via2 [expr {$right - 1.0}] $y
        rect m2 [expr {$right - 1.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        set ::ends($name,$net) [list $right $y 0.4 m2]
    }
    set yv [expr {$y0 + $step / 2.0 + $half}]
    rect m3 [expr {$right - 4.0}] [expr {$yv - 0.6}] [expr {$right - 0.8}] [expr {$yv + 0.6}]
    via2 [expr {$right - 1.0}] $yv
    rect m2 [expr {$right - 1.2}] [expr {$yv - 0.6}] $right [expr {$yv + 0.6}]
    set ::ends($name,vss) [list $right $yv 1.2 m2]
    set ::size($name) [list -1.0 [expr {$nbottom - 1.0}] $right [expr {$ptop + 1.0}]]
    save ${name}_row
}

# draw the phase generator from its schematic, flip-flops on the left of its lines and
# channel clocks on the right
set lib [library $root/spice/bentis_clkgen.spice]
set ports [dict get $lib bentis_clkgen ports]
set clkgen [expand $lib bentis_clkgen $ports]
set left {
    bentis_clkgen_buffer {xin/* xgate/* xdly1/* xdly2/*}
    bentis_clkgen_runmaster {xrun/xtgm/* xrun/xim/* xrun/xkm/* xrun/xtkm/*}
    bentis_clkgen_runslave {xrun/xtgs/* xrun/xis/* xrun/xks/* xrun/xtks/*}
    bentis_clkgen_divmaster {xdiv/xtgm/* xdiv/xim/* xdiv/xkm/* xdiv/xtkm/*}
    bentis_clkgen_divslave {xdiv/xtgs/* xdiv/xis/* xdiv/xks/* xdiv/xtks/*}
    bentis_clkgen_count {xnext/* xqb/* xqout/*}
}

# give each channel its own copy of every row from the select gate on
# A channel's net on a track beside another net of the other channel coupled the channels
# unequally, which put 11 ps of skew at tt into the extracted core.
set right {
    bentis_clkgen_select0 {xsn0/* xsel0/*}
    bentis_clkgen_select1 {xsn1/* xsel1/*}
    bentis_clkgen_retime0 {xrt0/*}
    bentis_clkgen_retime1 {xrt1/*}
    bentis_clkgen_drive0 {xdt0/* xdb0a/*}
    bentis_clkgen_drive1 {xdt1/* xdb1a/*}
    bentis_clkgen_driveb0 {xdb0b/* xnb0}
    bentis_clkgen_driveb1 {xdb1b/* xnb1}
}
rows $clkgen [concat $left $right] $ports

# The track clocks leave in nested order in the middle of the lines, so that both channels
# see equal routes, with vss between them so that neither couples into another. The other
# lines of the two channels lie in pairs, with a supply line on either side of each pair.
set stacked {}
foreach {row patterns} $left {
    lappend stacked [list $row {} left]
}
foreach {row patterns} $right {
    lappend stacked [list $row {} right]
}
stack bentis_clkgen $stacked $ports {vdd clk clkd clkdb rst_n run xrun/masterb xdiv/masterb next qi
    q qb vss trk0b vss trk0 vss trk1 vss trk1b vss trkm0 trkm1 vdd trkn0 trkn1 vss sel0 sel1 vdd}
wrap bentis_clkgen $ports

# draw the bootstrapped switch from its schematic
# Every nfet body other than vss gets an isolated p-well of its own. The devices on the hold
# node come last, next to the lines, so that the hold node is short.
set lib [library $root/spice/bentis_bootsw.spice]
set ports [dict get $lib bentis_bootsw ports]
set bootsw [expand $lib bentis_bootsw $ports]

# sort the devices into plain ones, MIMs, p-well groups and those on the hold node
set plain {}
set caps {}
set onhold {}
dict for {name device} $bootsw {
    lassign $device nets model
    if {[string match *cap* $model]} {
        lappend caps $name
    } elseif {[string match *nfet* $model] && [lindex $nets 3] ne "vss"} {
        lappend wells([lindex $nets 3]) $name
    } elseif {"out" in $nets} {
        lappend onhold $name
    } else {
        lappend plain $name
    }
}

# put the p-well that holds the switch last, with its MIMs just before it
set bodies {}
foreach body [lsort [array names wells]] {
    set early($body) {}
    set late($body) {}
    foreach name $wells($body) {
        if {"out" in [lindex [dict get $bootsw $name] 0]} {
            lappend late($body) $name
        } else {
            lappend early($body) $name
        }
    }
    if {[llength $late($body)]} {
        lappend bodies $body
    } else {
        set bodies [linsert $bodies 0 $body]
    }
}

block bentis_bootsw
foreach name $plain {
    draw $bootsw $name
}
foreach body $bodies {
    if {$body eq [lindex $bodies end]} {
        foreach name $caps {
            draw $bootsw $name
        }
    }
    well
    foreach name [concat $early($body) $late($body)] {
        draw $bootsw $name
    }
    endwell
}
foreach name $onhold {
    draw $bootsw $name
}
tracks $ports
wrap bentis_bootsw $ports

# set the buffer sizes as width, length and fingers, resistor lengths and MIM sides
# The followers, cascodes, x-branch sources, sink resistors and pull-ups are split into
# interleaved segments, p n n p and so on.
# The cascodes are drawn in 10 um fingers, three times as many as the schematic's, to keep
# their row as low as the others.
set follower {400 0.45 40}
set cascode {240 0.5 24}
set source {300 1 30}
set shunt {10 0.6 2}
set pullup {1200 1 100}
set sink 8.4
set degeneration 7.5
set zero 3
set pole 12
set input 11.1
set output 13.5
set segments 4
set wide sky130_fd_pr__res_high_po_2p85
set medium sky130_fd_pr__res_high_po_1p41

# split a device into segments of whole fingers
proc parts {size count} {
    lassign $size w l nf
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        set k [expr {($nf * ($i + 1)) / $count - ($nf * $i) / $count}]
        lappend found [list [expr {double($w) * $k / $nf}] $l $k]
    }
    return $found
}

# draw the p and n sides of a pair in interleaved segments, @ standing for the side
proc interleave {model size count drain gate source body} {
    set i 0
    foreach part [parts $size $count] {
        set sides [expr {$i % 2 ? {n p} : {p n}}]
        foreach side $sides {
            lassign $part w l nf
            mos $model $w $l $nf [string map "@ $side" $drain] [string map "@ $side" $gate] [string map "@ $side" $source] [string map "@ $side" $body]
        }
        incr i
    }
}

# draw resistor units of both sides in the same interleaved order
proc units {model l count upper lower body} {
    for {set i 0} {$i < $count} {incr i} {
        foreach side [expr {$i % 2 ? {n p} : {p n}}] {
            res $l [string map "@ $side" $upper] [string map "@ $side" $lower] $body $model
        }
    }
}

# draw the buffer rows: pull-ups and output capacitors, x-branch sources, sink resistors and
# cascodes, compensation, followers and input capacitors
set exports {vdd vss vbn vbp vcas inp inn outp outn fp fn xp xn}
lassign $pullup width length fingers
foreach half {1 2} {
    block bentis_fvf_pullup$half
    interleave $lvt [list [expr {$width / 2.0}] $length [expr {$fingers / 2}]] 2 out@ vbp vdd vdd
    if {$half == 2} {
        foreach side {p n} {
            mim $output $output out$side vss
        }
    }
    tracks $exports
}

block bentis_fvf_source
interleave $lvt $source $segments x@ vbn d@ vdd
foreach side {p n} {
    res $degeneration d$side vdd vss $medium
}
tracks $exports

block bentis_fvf_fold
units $wide $sink 4 f@ vss vss
interleave $nfet $cascode $segments x@ vcas f@ vss
tracks $exports

block bentis_fvf_loop
foreach side {p n} {
    mim $pole $pole z$side vss
}
foreach side {p n} {
    res $zero x$side z$side vss
}
foreach side {p n} {
    mos $nfet {*}$shunt out$side x$side vss vss
}
tracks $exports

block bentis_fvf_follow
interleave $lvt $follower $segments f@ in@ out@ out@
foreach side {p n} {
    mim $input $input in$side vss
}
tracks $exports

stack bentis_fvf {bentis_fvf_pullup1 bentis_fvf_pullup2 bentis_fvf_source bentis_fvf_fold bentis_fvf_loop
    bentis_fvf_follow} {vdd vss inp inn outp outn vbn vbp vcas}
wrap bentis_fvf {vdd vss inp inn outp outn vbn vbp vcas}

# stack the channel, buffer rows on the left of its lines, hold capacitors and switches on the right
# The hold lines and the track clocks have vss on either side, so that neither the input
# nor the clocks couple into them.
hold bentis_hold 11 {dd pn np np pn dd}
set ports {vdd vss inp inn outp outn holdp holdn trk trkb vbn vbp vcas}
stack bentis_channel [list \
    bentis_fvf_pullup1 bentis_fvf_pullup2 bentis_fvf_source bentis_fvf_fold bentis_fvf_loop \
    {bentis_fvf_follow {inp holdp inn holdn}} \
    {bentis_hold {} right} {bentis_bootsw {in inn inx inp out holdn} right} \
    {bentis_bootsw {in inp inx inn out holdp} right}] $ports \
    {fp fn xp xn vbn vbp vcas outp outn vdd trk vss trkb vss holdp vss holdn vss inp inn}
wrap bentis_channel $ports

# place the core, channel 1 the mirror image of channel 0 about the spine
# The phase generator sits so that the middle of its track clock lines is the mirror axis.
load bentis_core
lassign $::size(bentis_channel) cx1 cy1 cx2 cy2
lassign $::size(bentis_clkgen) gx1 gy1 gx2 gy2
set middle [expr {([lindex $::ends(bentis_clkgen,trk0) 0] + [lindex $::ends(bentis_clkgen,trk1) 0]) / 2.0}]
set spine [expr {max($cx2 + 6.0 - $gx1, $gx2 + 6.0 + $cx2 - 2.0 * $middle)}]
set axis [expr {$spine + $middle}]
set lift [expr {$cy2 - $gy2}]
put bentis_channel_row 0 0
put bentis_clkgen_row $spine $lift
put bentis_channel_row [expr {2.0 * $axis}] 0 h

# gather the ports of the three blocks
foreach {index flip} {0 0 1 1} {
    foreach net {vdd vss inp inn outp outn holdp holdn trk trkb vbn vbp vcas} {
        lassign $::ends(bentis_channel,$net) x y width
        set name [string map [list outp out${index}p outn out${index}n holdp hold${index}p holdn hold${index}n] $net]
        if {$net in {trk trkb}} {
            set name [string map [list trk trk$index] $net]
        }
        if {$flip} {
            set x [expr {2.0 * $axis - $x}]
        }
        lappend found($name) [list $x $y $width]
    }
}
foreach net {vdd vss clk rst_n trk0 trk0b trk1 trk1b q} {
    lassign $::ends(bentis_clkgen,$net) x y width
    lappend found($net) [list [expr {$x + $spine}] [expr {$y + $lift}] $width]
}

# label a port that only one block has on its own line end
foreach net [array names found] {
    if {[llength $found($net)] == 1} {
        lassign [lindex $found($net) 0] xe ye we
        tag m3 $net [expr {$xe - $we / 2.0}] [expr {$ye - 1.0}] [expr {$xe + $we / 2.0}] $ye
        unset found($net)
    }
}

# join every other port on a metal4 line above the blocks and label it there
# Lines whose spans do not meet share a height, as the track clocks of the two channels do.
set y [expr {$cy2 + 3.0}]
set slots {}
foreach net {vss trk0b trk1b vss trk0 trk1 vdd vbn vbp vcas inp inn} {
    set width [expr {$net in {vdd vss} ? 2.0 : 0.6}]
    set xs {}
    foreach end $found($net) {
        lassign $end xe ye we
        lappend xs [expr {$xe - $we / 2.0 - 0.3}] [expr {$xe + $we / 2.0 + 0.3}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set slot ""
    foreach {height span} $slots {
        lassign $span used1 used2 usedwidth
        set free($height) [expr {(![info exists free($height)] || $free($height)) && $usedwidth == $width
            && ($x1 > $used2 + 1.0 || $x2 < $used1 - 1.0)}]
    }
    foreach {height span} $slots {
        if {$free($height)} {
            set slot $height
            break
        }
    }
    array unset free
    if {$slot eq ""} {
        set slot [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.7}]
    }
    lappend slots $slot [list $x1 $x2 $width]
    foreach end $found($net) {
        lassign $end xe ye we
        rect m3 [expr {$xe - $we / 2.0}] [expr {$ye - 0.2}] [expr {$xe + $we / 2.0}] [expr {$slot + $width / 2.0}]
        if {$we > 1.0} {
            rect via3 [expr {$xe - $we / 2.0 + 0.06}] [expr {$slot - $width / 2.0 + 0.06}] [expr {$xe + $we / 2.0 - 0.06}] [expr {$slot + $width / 2.0 - 0.06}]
        } else {
            via3 $xe $slot
        }
    }
    rect m4 $x1 [expr {$slot - $width / 2.0}] $x2 [expr {$slot + $width / 2.0}]
    if {![info exists labelled($net)]} {
        tag m4 $net $x1 [expr {$slot - $width / 2.0}] [expr {$x1 + 0.6}] [expr {$slot + $width / 2.0}]
        set labelled($net) 1
    }
}

# Write one GDS a session: a second gds write in the same session left the poly resistor
# implant (RPM) out of the resistor cells, which Magic then extracted as plain poly.
puts "layout: writing bentis_core.gds"
save bentis_core
gds write bentis_core.gds
