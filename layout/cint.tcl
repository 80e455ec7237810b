set cint_columns 8
set cint_rows 7
set cint_unit 29.73
set cint_dummy 8.0
# the generator's own array pitch
set cint_pitch 6558

proc cint_side {column row} {
    set pattern [expr {$row % 2 ? "NPPNNPPN" : "PNNPPNNP"}]
    return [string index $pattern $column]
}

# the top plates reach a fifth-metal line in the gap above or below their row, since no
# via may sit on the plate's own contact; gaps alternate between the sides
proc cint_gap_side {gap} {
    return [expr {$gap % 2 ? "P" : "N"}]
}

proc draw_cint {} {
    global cint_columns cint_rows cint_unit cint_dummy cint_pitch
    load cint
    set last_x [expr {($cint_columns - 1) * $cint_pitch}]
    set last_y [expr {($cint_rows - 1) * $cint_pitch}]

    # active units, origin at the lower-left unit
    for {set row 0} {$row < $cint_rows} {incr row} {
        for {set column 0} {$column < $cint_columns} {incr column} {
            place cint_${column}_$row sky130_fd_pr__cap_mim_m3_1 \
                [expr {$column * $cint_pitch}] [expr {$row * $cint_pitch}] w $cint_unit l $cint_unit
        }
    }
    lassign [bounds [shapes_of cint_0_0 metal3]] ux1 uy1 ux2 uy2
    lassign [bounds [shapes_of cint_0_0 metal4]] tx1 ty1 tx2 ty2
    lassign [bounds [shapes_of cint_0_0 mimcapcontact]] px1 py1 px2 py2
    set plate_x [expr {($px1 + $px2) / 2}]
    set gap_x [expr {$cint_pitch - ($ux2 - $ux1)}]
    set gap_y [expr {$cint_pitch - ($uy2 - $uy1)}]

    # ring of dummies at the array's own spacing, both plates joined
    set dummies {}
    for {set column 0} {$column < $cint_columns} {incr column} {
        set x [expr {$column * $cint_pitch}]
        lappend dummies [list bottom_$column $x s $cint_unit $cint_dummy]
        lappend dummies [list top_$column $x n $cint_unit $cint_dummy]
    }
    for {set row 0} {$row < $cint_rows} {incr row} {
        set y [expr {$row * $cint_pitch}]
        lappend dummies [list left_$row $y w $cint_dummy $cint_unit]
        lappend dummies [list right_$row $y e $cint_dummy $cint_unit]
    }
    foreach corner {sw se nw ne} {
        lappend dummies [list $corner 0 $corner $cint_dummy $cint_dummy]
    }
    foreach item $dummies {
        lassign $item tag along side w l
        set name cint_dummy_$tag
        if {[string match {[ns]} $side]} {
            place $name sky130_fd_pr__cap_mim_m3_1 $along 0 w $w l $l
        } else {
            place $name sky130_fd_pr__cap_mim_m3_1 0 $along w $w l $l
        }
        lassign [bounds [shapes_of $name metal3]] x1 y1 x2 y2
        set dx 0
        set dy 0
        if {[string first w $side] >= 0} { set dx [expr {$ux1 - $gap_x - $x2}] }
        if {[string first e $side] >= 0} { set dx [expr {$last_x + $ux2 + $gap_x - $x1}] }
        if {[string first s $side] >= 0} { set dy [expr {$uy1 - $gap_y - $y2}] }
        if {[string first n $side] >= 0} { set dy [expr {$last_y + $uy2 + $gap_y - $y1}] }
        shift $name $dx $dy
        lassign [bounds [shapes_of $name mimcapcontact]] cx1 cy1 cx2 cy2
        lassign [bounds [shapes_of $name via3]] vx1 vy1 vx2 vy2
        rect metal4 $cx1 $cy1 $vx2 $cy2
    }

    # bottom plates of the ring joined on the third metal
    set left [expr {$ux1 - $gap_x - [um $cint_dummy] / 2}]
    set right [expr {$last_x + $ux2 + $gap_x + [um $cint_dummy] / 2}]
    set bottom [expr {$uy1 - $gap_y - [um $cint_dummy] / 2}]
    set top [expr {$last_y + $uy2 + $gap_y + [um $cint_dummy] / 2}]
    wire metal3 400 $left $bottom $right $bottom
    wire metal3 400 $left $top $right $top
    wire metal3 400 $left $bottom $left $top
    wire metal3 400 $right $bottom $right $top

    # collectors beside the ring; P leaves to the left, N to the right
    set west_int [expr {$left - [um $cint_dummy] / 2 - 1000}]
    set east_int [expr {$right + [um $cint_dummy] / 2 + 1000}]
    set west_vg [expr {$west_int - 1000}]
    set east_vg [expr {$east_int + 1000}]

    # bottom plates: a second-metal line in every gap, sides alternating as for the top plates,
    # so that no line runs beside one of the other side; the vias stay on their own plates
    for {set gap 0} {$gap <= $cint_rows} {incr gap} {
        set side [cint_gap_side $gap]
        set y [expr {($gap - 1) * $cint_pitch + $uy2 + $gap_y / 2}]
        if {$side eq "P"} {
            wire metal2 60 $west_int $y [expr {$last_x + $ux2}] $y
        } else {
            wire metal2 60 $ux1 $y $east_int $y
        }
        foreach row [list [expr {$gap - 1}] $gap] {
            if {$row < 0 || $row >= $cint_rows} continue
            for {set column 0} {$column < $cint_columns} {incr column} {
                if {[cint_side $column $row] ne $side} continue
                set x [expr {$column * $cint_pitch + $px2 + 120}]
                set via [expr {$row * $cint_pitch + ($row < $gap ? $uy2 - 200 : $uy1 + 200)}]
                contact 2 $x $via
                wire metal2 60 $x $via $x $y
            }
        }
    }

    # top plates: a fifth-metal line in every gap between rows
    set gap_centre [expr {$uy2 + $gap_y / 2}]
    for {set gap 0} {$gap <= $cint_rows} {incr gap} {
        set y [expr {($gap - 1) * $cint_pitch + $gap_centre}]
        if {[cint_gap_side $gap] eq "P"} {
            wire metal5 400 $west_vg $y [expr {$last_x + $ux2}] $y
        } else {
            wire metal5 400 $ux1 $y $east_vg $y
        }
        foreach row [list [expr {$gap - 1}] $gap] {
            if {$row < 0 || $row >= $cint_rows} continue
            for {set column 0} {$column < $cint_columns} {incr column} {
                if {[cint_side $column $row] ne [cint_gap_side $gap]} continue
                set x [expr {$column * $cint_pitch + $plate_x}]
                set edge [expr {$row * $cint_pitch + ($row < $gap ? $ty2 : $ty1)}]
                wire metal4 300 $x $edge $x $y
                contact 4 $x $y
            }
        }
    }

    set low [expr {$bottom}]
    set high [expr {$top}]
    wire metal2 400 $west_int $low $west_int $high
    wire metal2 400 $east_int $low $east_int $high
    wire metal5 600 $west_vg $low $west_vg $high
    wire metal5 600 $east_vg $low $east_vg $high
    set ::cellpins(cint) [dict create \
        INT_P [list $west_int $low $west_int $high] \
        INT_N [list $east_int $low $east_int $high] \
        VG_P [list $west_vg $low $west_vg $high] \
        VG_N [list $east_vg $low $east_vg $high] \
        DUMMY [list $left $bottom $right $top]]
}
