# pmos source follower: current source in a supply well, follower in a well of its own

proc draw_follower {cell} {
    load $cell
    mos ${cell}_source pfet_01v8_lvt 0 0 6 2 4
    set ring [pin ${cell}_source ring]
    set right [expr {[lindex $ring 2] + 600}]
    lassign [mos_ring pfet_01v8_lvt 2 0.35 2] fx1 fy1
    mos ${cell}_follower pfet_01v8_lvt [expr {$right - $fx1}] [expr {[lindex $ring 1] - $fy1}] 2 0.35 2

    # source and body of the current source on the supply
    lassign [pin ${cell}_source s] vx vy
    contact 1 [expr {[lindex $ring 0] + 23}] $vy

    # output between the two wells
    lassign [pin ${cell}_source d] dx dy
    lassign [pin ${cell}_follower s] sx sy
    set middle [expr {($dx + $sx) / 2}]
    jog $dx $dy $sx $sy $middle

    lassign [pin ${cell}_follower ring] fx1 fy1 fx2 fy2
    set ::cellpins($cell) [dict create \
        VDD [list $vx $vy] \
        IB [pin ${cell}_source g] \
        IN [pin ${cell}_follower g] \
        VSS [pin ${cell}_follower d] \
        OUT [list $middle [expr {$fy1 + 700}]] \
        WELL [list [expr {$fx1 + 23}] [expr {$fy1 + 400}]] \
        SUPPLY_RING [list [expr {[lindex $ring 2] - 23}] [expr {$fy1 + 400}]]]
}

# the well of the follower is tied where the cell is placed, on a strap below the output pin
proc tie_well {pins net} {
    lassign [dict get $pins WELL] wx wy
    set nx [lindex [dict get $pins $net] 0]
    set ny $wy
    contact 1 $wx $wy
    wire metal2 52 $wx $wy $nx $ny
    if {$net eq "OUT"} {
        contact 2 $nx $ny
    } else {
        contact 1 $nx $ny
    }
}
