# coordinates in internal units of 5 nm

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a rectangle of the given width centred on a horizontal or vertical segment
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
    }
}

proc pad {layer x y width height} {
    set w [expr {$width / 2}]
    set h [expr {$height / 2}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $width - $w}] [expr {$y + $height - $h}]
}

# contact cut with its landing pads; pads are sized for every enclosure rule in both directions
proc contact {level x y {along v}} {
    switch $level {
        1 {
            # the first metal's long enclosure runs along its wire, the second across it
            if {$along eq "v"} {
                pad metal1 $x $y 52 64
                pad metal2 $x $y 64 52
            } elseif {$along eq "s"} {
                pad metal1 $x $y 52 64
                pad metal2 $x $y 52 64
            } else {
                pad metal1 $x $y 64 52
                pad metal2 $x $y 52 64
            }
            pad via1 $x $y 52 52
        }
        2 {
            pad metal2 $x $y 76 76
            pad metal3 $x $y 100 100
            pad via2 $x $y 56 56
        }
        3 {
            pad metal3 $x $y 100 100
            pad metal4 $x $y 100 100
            pad via3 $x $y 64 64
        }
        4 {
            pad metal4 $x $y 290 290
            pad metal5 $x $y 360 360
            pad via4 $x $y 236 236
        }
        default { error "no contact level $level" }
    }
}

# vias from metal low up to metal high at one point
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        contact $level $x $y
    }
}

# a generated device with its origin at x y; its shapes are read back from the cell
proc place {name generator x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    if {![info exists ::cellshapes($def)]} {
        writeall force $def
        set ::cellshapes($def) [read_shapes $def.mag]
    }
    set shapes $::cellshapes($def)
    lassign [dict get $shapes FIXED_BBOX] fx1 fy1
    select cell $name
    move e [expr {$x + $fx1}]
    move n [expr {$y + $fy1}]
    select clear
    set ::origin($name) [list $x $y]
    set ::shapes($name) $shapes
}

proc read_shapes {path} {
    set handle [open $path]
    set shapes [dict create]
    set layer ""
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list $a $b $c $d]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set shapes FIXED_BBOX [list $a $b $c $d]
        }
    }
    close $handle
    return $shapes
}

# rectangles of one layer of a placed device, moved to where it sits, sorted by x
proc shapes_of {name layers} {
    lassign $::origin($name) ox oy
    set found {}
    foreach layer $layers {
        if {[dict exists $::shapes($name) $layer]} {
            foreach r [dict get $::shapes($name) $layer] {
                lassign $r a b c d
                lappend found [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
            }
        }
    }
    return [lsort -integer -index 0 $found]
}

proc bounds {rects} {
    set x1 [lindex $rects 0 0]; set y1 [lindex $rects 0 1]
    set x2 [lindex $rects 0 2]; set y2 [lindex $rects 0 3]
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# a transistor with its tap ring in first metal and its gates contacted on top;
# sources leave to the left on a second-metal bar, drains to the right, the gate upwards
proc mos {name model x y w l nf {reach 100}} {
    place $name sky130_fd_pr__$model $x $y w $w l $l nf $nf guard 1 topc 1 botc 0 \
        viagb 80 viagt 80 viagl 80 viagr 80
    set strips [shapes_of $name {ndiffc pdiffc}]
    set gates [shapes_of $name polycont]
    lassign [bounds [shapes_of $name {nsubdiffcont psubdiffcont}]] rx1 ry1 rx2 ry2
    set ring [list [expr {$rx1 - 6}] [expr {$ry1 - 6}] [expr {$rx2 + 6}] [expr {$ry2 + 6}]]
    lassign $ring rx1 ry1 rx2 ry2
    ring_metal $ring

    # gates joined on the first metal
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    rect metal1 [expr {$gx1 - 12}] [expr {$gy1 - 6}] [expr {$gx2 + 12}] [expr {$gy2 + 6}]
    set gx [expr {($gx1 + $gx2) / 2}]
    set gy [expr {($gy1 + $gy2) / 2}]
    contact 1 $gx $gy h
    wire metal2 52 $gx $gy $gx [expr {$ry2 + $reach}]

    # source and drain bars
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set sy1 [expr {$sy1 - 12}]
    set sy2 [expr {$sy2 + 12}]
    if {$sy2 - $sy1 >= 144} {
        set low [expr {$sy1 + 32}]
        set high [expr {$sy2 - 32}]
    } elseif {$nf == 1} {
        set low [expr {($sy1 + $sy2) / 2}]
        set high $low
    } else {
        error "$name: fingers too short for two bars"
    }
    set index 0
    set last_source 0
    set first_drain 0
    foreach strip $strips {
        lassign $strip a b c d
        set cx [expr {($a + $c) / 2}]
        if {$index % 2 == 0} {
            contact 1 $cx $low [expr {$low == $high ? "s" : "v"}]
            set last_source $cx
        } else {
            contact 1 $cx $high [expr {$low == $high ? "s" : "v"}]
            if {$first_drain == 0} { set first_drain $cx }
        }
        incr index
    }
    wire metal2 52 [expr {$rx1 - $reach}] $low $last_source $low
    wire metal2 52 $first_drain $high [expr {$rx2 + $reach}] $high

    set ::pins($name) [dict create \
        s [list [expr {$rx1 - $reach}] $low] \
        d [list [expr {$rx2 + $reach}] $high] \
        g [list $gx [expr {$ry2 + $reach}]] \
        ring $ring]
}

# first metal over the whole tap ring, since the generator covers only part of each side
proc ring_metal {ring} {
    lassign $ring x1 y1 x2 y2
    rect metal1 $x1 $y1 [expr {$x1 + 46}] $y2
    rect metal1 [expr {$x2 - 46}] $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 46}]
    rect metal1 $x1 [expr {$y2 - 46}] $x2 $y2
}

proc pin {name terminal} {
    return [dict get $::pins($name) $terminal]
}

proc shift {name dx dy} {
    select cell $name
    move e $dx
    move n $dy
    select clear
    lassign $::origin($name) x y
    set ::origin($name) [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# a cell of this script placed with its origin at x y; its pins move with it
proc put {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    set found [dict create]
    dict for {key value} $::cellpins($cell) {
        set moved {}
        foreach {a b} $value {
            lappend moved [expr {$a + $x}] [expr {$b + $y}]
        }
        dict set found $key $moved
    }
    return $found
}

# a second-metal dog-leg on a third-metal vertical, from one point to another
proc jog {x1 y1 x2 y2 {xm ""}} {
    if {$xm eq ""} { set xm [expr {($x1 + $x2) / 2}] }
    wire metal2 52 $x1 $y1 $xm $y1
    wire metal3 80 $xm $y1 $xm $y2
    wire metal2 52 $xm $y2 $x2 $y2
    contact 2 $xm $y1
    contact 2 $xm $y2
}

# the tap ring of a transistor as mos would draw it with its origin at 0 0
proc mos_ring {model w l nf} {
    place probe sky130_fd_pr__$model 0 0 w $w l $l nf $nf guard 1 topc 1 botc 0 \
        viagb 80 viagt 80 viagl 80 viagr 80
    lassign [bounds [shapes_of probe {nsubdiffcont psubdiffcont}]] x1 y1 x2 y2
    select cell probe
    delete
    return [list [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] [expr {$y2 + 6}]]
}

# a high-resistance poly resistor as segments in series; both ends leave downwards on the
# second metal when the count is even
proc resistor_generator {width total segments} {
    set generator [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format "%.2f" $width]]]
    set length [expr {$total / double($segments)}]
    return [list $generator w $width l $length nx $segments guard 1 viagb 80 viagt 80 viagl 80 viagr 80]
}

# the tap ring of a resistor with its origin at 0 0
proc resistor_ring {width total segments} {
    set generator [resistor_generator $width $total $segments]
    place probe [lindex $generator 0] 0 0 {*}[lrange $generator 1 end]
    lassign [bounds [shapes_of probe psubdiffcont]] x1 y1 x2 y2
    select cell probe
    delete
    return [list [expr {$x1 - 6}] [expr {$y1 - 6}] [expr {$x2 + 6}] [expr {$y2 + 6}]]
}

proc resistor {name width total segments x y {toward down} {reach 100}} {
    set generator [resistor_generator $width $total $segments]
    place $name [lindex $generator 0] $x $y {*}[lrange $generator 1 end]
    set heads [shapes_of $name xpolycontact]
    lassign [bounds [shapes_of $name psubdiffcont]] rx1 ry1 rx2 ry2
    set ring [list [expr {$rx1 - 6}] [expr {$ry1 - 6}] [expr {$rx2 + 6}] [expr {$ry2 + 6}]]
    lassign $ring rx1 ry1 rx2 ry2
    ring_metal $ring
    set tops {}
    set bottoms {}
    foreach head $heads {
        lassign $head a b c d
        set cx [expr {($a + $c) / 2}]
        if {$b > [lindex $::origin($name) 1]} {
            lappend tops [list $cx $b $d]
        } else {
            lappend bottoms [list $cx $b $d]
        }
    }
    set flip [expr {$toward eq "up"}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set ends [expr {($k + $flip) % 2 ? $bottoms : $tops}]
        lassign [lindex $ends $k] xa ya1 ya2
        lassign [lindex $ends [expr {$k + 1}]] xb
        set mid [expr {($k + $flip) % 2 ? $ya1 + 60 : $ya2 - 60}]
        rect metal1 [expr {$xa - 25}] [expr {$mid - 60}] [expr {$xb + 25}] [expr {$mid + 60}]
    }
    set pins [dict create ring $ring]
    set start [expr {$flip ? $tops : $bottoms}]
    set finish [expr {($segments + $flip) % 2 ? $tops : $bottoms}]
    foreach {terminal ends index} [list a $start 0 b $finish end] {
        lassign [lindex $ends $index] cx y1 y2
        if {$y1 > [lindex $::origin($name) 1]} {
            set cy [expr {$y2 - 60}]
            set out [expr {$ry2 + $reach}]
        } else {
            set cy [expr {$y1 + 60}]
            set out [expr {$ry1 - $reach}]
        }
        contact 1 $cx $cy
        wire metal2 52 $cx $cy $cx $out
        dict set pins $terminal [list $cx $out]
    }
    set ::pins($name) $pins
}

# interdigitated units in one row with abutting tap rings, for matched devices; pattern letters
# name the device of each unit and D is a dummy with every terminal on the ring's net;
# the shared source bar leaves to the left and one drain bar a device to the right
proc matched_row {name model w l nf pattern x y {reach 100}} {
    set ring [mos_ring $model $w $l $nf]
    set dummy_ring [mos_ring $model $w $l 1]
    set letters {}
    set at $x
    set index 0
    set units {}
    foreach letter [split $pattern ""] {
        set fingers [expr {$letter eq "D" ? 1 : $nf}]
        lassign [expr {$letter eq "D" ? $dummy_ring : $ring}] rx1 ry1 rx2 ry2
        set unit ${name}_$index
        place $unit sky130_fd_pr__$model [expr {$at - $rx1}] [expr {$y - $ry1}] \
            w $w l $l nf $fingers guard 1 topc 1 botc 0 viagb 80 viagt 80 viagl 80 viagr 80
        lappend units [list $unit $letter]
        ring_metal [list $at $y [expr {$at + $rx2 - $rx1}] [expr {$y + $ry2 - $ry1}]]
        set at [expr {$at + $rx2 - $rx1 + 100}]
        if {$letter ne "D" && [lsearch $letters $letter] < 0} { lappend letters $letter }
        incr index
    }
    set left $x
    set right [expr {$at - 100}]
    # rings and wells joined across the gaps between units
    if {[string match pfet* $model]} {
        rect nwell [expr {$left - 30}] [expr {$y - 30}] [expr {$right + 30}] [expr {$y + [lindex $ring 3] - [lindex $ring 1] + 30}]
    }
    rect metal1 $left $y $right [expr {$y + 46}]
    rect metal1 $left [expr {$y + [lindex $ring 3] - [lindex $ring 1] - 46}] $right [expr {$y + [lindex $ring 3] - [lindex $ring 1]}]
    set bottom $y
    set top [expr {$y + [lindex $ring 3] - [lindex $ring 1]}]

    # bars: source high, then one drain bar a device going down
    lassign [lindex [shapes_of [lindex $units 0 0] {ndiffc pdiffc}] 0] sx1 sy1 sx2 sy2
    set sy1 [expr {$sy1 - 12}]
    set sy2 [expr {$sy2 + 12}]
    set count [llength $letters]
    set heights [list [expr {$sy1 + 32}]]
    for {set k 1} {$k <= $count} {incr k} {
        lappend heights [expr {$sy1 + 32 + $k * ($sy2 - $sy1 - 64) / $count}]
    }
    if {[lindex $heights 1] - [lindex $heights 0] < 80} {
        error "$name: fingers too short for [expr {$count + 1}] bars"
    }
    # the source bar runs next to the gates and keeps the drains away from them
    set heights [lreverse $heights]
    set source_y [lindex $heights 0]
    set pins [dict create ring [list $left $bottom $right $top]]
    set gates {}
    foreach item $units {
        lassign $item unit letter
        set strips [shapes_of $unit {ndiffc pdiffc}]
        set k 0
        foreach strip $strips {
            lassign $strip a b c d
            set cx [expr {($a + $c) / 2}]
            if {$k % 2 == 0 || $letter eq "D"} {
                contact 1 $cx $source_y
            } else {
                contact 1 $cx [lindex $heights [expr {[lsearch $letters $letter] + 1}]]
            }
            incr k
        }
        lassign [bounds [shapes_of $unit polycont]] gx1 gy1 gx2 gy2
        rect metal1 [expr {$gx1 - 12}] [expr {$gy1 - 6}] [expr {$gx2 + 12}] [expr {$gy2 + 6}]
        set gx [expr {($gx1 + $gx2) / 2}]
        set gy [expr {($gy1 + $gy2) / 2}]
        if {$letter eq "D"} {
            rect metal1 [expr {$gx - 30}] $gy [expr {$gx + 30}] [expr {$top - 20}]
        } else {
            contact 1 $gx $gy h
            wire metal2 52 $gx $gy $gx [expr {$top + $reach}]
            dict lappend pins gate_$letter [list $gx [expr {$top + $reach}]]
        }
    }
    wire metal2 52 [expr {$left - $reach}] $source_y [expr {$right - 23}] $source_y
    contact 1 [expr {$left + 23}] $source_y
    contact 1 [expr {$right - 23}] $source_y
    dict set pins s [list [expr {$left - $reach}] $source_y]
    set k 0
    foreach letter $letters {
        set out [expr {$right + $reach + $k * 300}]
        set hy [lindex $heights [expr {$k + 1}]]
        wire metal2 52 [expr {$left + 200}] $hy $out $hy
        dict set pins drain_$letter [list $out $hy]
        incr k
    }
    set ::pins($name) $pins
}

# a pin on the second metal taken on a third-metal vertical to height y; verticals and
# tracks are remembered by net so that a clash stops the script rather than shorting
proc drop {net point y} {
    lassign $point x py
    if {$py != $y} {
        contact 2 $x $py
        claim m3 $net $x [expr {min($py, $y)}] $x [expr {max($py, $y)}] 160
        wire metal3 80 $x $py $x $y
        contact 2 $x $y
    }
}

proc track {net y points} {
    set xs {}
    foreach point $points {
        drop $net $point $y
        lappend xs [lindex $point 0]
    }
    set xs [lsort -integer $xs]
    set ::span($net,$y) [list [lindex $xs 0] [lindex $xs end]]
    claim m2 $net [lindex $xs 0] $y [lindex $xs end] $y 120
    wire metal2 60 [lindex $xs 0] $y [lindex $xs end] $y
}

proc clashes {layer net x1 y1 x2 y2 space {strict 0}} {
    foreach item [expr {[info exists ::claims($layer)] ? $::claims($layer) : {}}] {
        lassign $item other a b c d
        if {$other eq $net && !($strict && $a != $x1)} continue
        if {$a - $space < $x2 && $x1 < $c + $space && $b - $space < $y2 && $y1 < $d + $space} {
            return 1
        }
    }
    return 0
}

proc claim {layer net x1 y1 x2 y2 space} {
    foreach item [expr {[info exists ::claims($layer)] ? $::claims($layer) : {}}] {
        lassign $item other a b c d
        if {$other eq $net} continue
        if {$a - $space < $x2 && $x1 < $c + $space && $b - $space < $y2 && $y1 < $d + $space} {
            error "$layer of $net at $x1 $y1 $x2 $y2 clashes with $other at $a $b $c $d"
        }
    }
    lappend ::claims($layer) [list $net $x1 $y1 $x2 $y2]
}

# a fourth-metal riser between tracks of two channels at one x
proc riser {net x y1 y2} {
    claim m3 $net $x $y1 $x $y1 160
    claim m3 $net $x $y2 $x $y2 160
    claim m4 $net $x [expr {min($y1, $y2)}] $x [expr {max($y1, $y2)}] 200
    stack $x $y1 2 4
    stack $x $y2 2 4
    wire metal4 120 $x $y1 $x $y2
}

# transistors left to right with their tap rings in one row, aligned at the bottom or top
# edge y; returns the x after the last ring
proc row {x y align gap devices} {
    foreach device $devices {
        lassign $device name model w l nf
        lassign [mos_ring $model $w $l $nf] rx1 ry1 rx2 ry2
        set oy [expr {$align eq "bottom" ? $y - $ry1 : $y - $ry2}]
        mos $name $model [expr {$x - $rx1}] $oy $w $l $nf
        set x [expr {$x + $rx2 - $rx1 + $gap}]
    }
    return $x
}

# a source tied to its own tap ring where it leaves the ring
proc tie_source {name} {
    lassign [pin $name s] sx sy
    lassign [pin $name ring] rx1
    contact 1 [expr {$rx1 + 23}] $sy
}

# a port label on a shape painted in the current cell
proc pin_label {name index layer x y} {
    set size [expr {$layer eq "metal5" ? 400 : ($layer eq "metal4" ? 150 : 100)}]
    set height [expr {$layer eq "metal2" ? 60 : $size}]
    pad $layer $x $y $size $height
    box [expr {$x - $size / 2}] [expr {$y - $height / 2}] [expr {$x + $size / 2}] [expr {$y + $height / 2}]
    label $name c $layer
    port make $index
}

# transistors at a fixed pitch of their tap rings' left edges, so that two rows can interleave
# their pins
proc slots {x y pitch devices} {
    foreach device $devices {
        lassign $device name model w l nf
        lassign [mos_ring $model $w $l $nf] rx1 ry1 rx2 ry2
        mos $name $model [expr {$x - $rx1}] [expr {$y - $ry1}] $w $l $nf
        incr x $pitch
    }
    return $x
}

# a capacitor plate taken down on fourth metal to a track; where a third-metal drop is in
# the way, the plate steps aside at a height of its own, counted down from ::jog
proc plate_down {net x y ytrack} {
    set target $x
    for {set step 0} {[clashes m3 $net $target $ytrack $target $ytrack 160 1]} {incr step} {
        set target [expr {$x + ($step % 2 ? 1 : -1) * (($step + 2) / 2) * 20}]
        if {$step > 400} { error "no room for $net below $x" }
    }
    if {$target != $x} {
        set jog $::jog
        incr ::jog -400
        claim m4 $net [expr {min($x, $target)}] $jog [expr {max($x, $target)}] $jog 400
        wire metal4 300 $x $y $x $jog
        wire metal4 300 $x $jog $target $jog
        set y $jog
    }
    claim m3 $net $target $ytrack $target $ytrack 160
    claim m4 $net $target $ytrack $target $y 400
    wire metal4 300 $target $y $target $ytrack
    stack $target $ytrack 2 4
    return $target
}

# a pin joined to what a track already reaches, or the track's first pin
proc join_track {net y point} {
    if {[info exists ::span($net,$y)]} {
        track $net $y [list $point [list [lindex $::span($net,$y) 0] $y]]
    } else {
        drop $net $point $y
        set ::span($net,$y) [list [lindex $point 0] [lindex $point 0]]
    }
}
