# switched-capacitor common-mode feedback: nmos switch row, pmos switch row, capacitors on top

set cmfb1_gap 1600
set cmfb1_pitch 120

proc cmfb1_switches {type} {
    set devices {}
    foreach side {p n} {
        if {$type eq "n"} {
            set model {nfet_01v8 1 0.15 1}
        } else {
            set model {pfet_01v8_lvt 2 0.35 1}
            lappend devices [concat charge_high_$side $model]
        }
        foreach name {charge_low charge_bottom share_high share_low share_bottom} {
            lappend devices [concat tg_${name}_${side}_$type $model]
        }
    }
    return $devices
}

proc draw_cmfb1 {} {
    global cmfb1_gap cmfb1_pitch
    draw_follower replica
    load cmfb1
    array unset ::claims

    # replica follower at the left, then the nmos row
    set replica [put replica 0 0]
    set x [expr {[lindex [dict get $replica VSS] 0] + 1200}]
    set nmos_left $x
    set x [slots $x 0 $cmfb1_gap [concat {
        {inv_p1_n nfet_01v8 0.42 0.15 1}
        {inv_p2_n nfet_01v8 0.42 0.15 1}} [cmfb1_switches n]]]
    set nmos_right [lindex [pin tg_share_bottom_n_n ring] 2]
    set nmos_top 0
    foreach device [concat {{inv_p1_n} {inv_p2_n}} [cmfb1_switches n]] {
        set name [lindex $device 0]
        set nmos_top [expr {max($nmos_top, [lindex [pin $name ring] 3])}]
    }
    tie_source inv_p1_n
    tie_source inv_p2_n
    rect metal1 $nmos_left 0 $nmos_right 46

    set names {VSS IB low_ref P1 P2 p1_b p2_b BIAS OUT IN_P IN_N high_p low_p bottom_p high_n low_n bottom_n}
    set ch1 [cmfb1_channel [expr {max($nmos_top, 2600) + 300}] $names]
    set ch1_top [expr {[dict get $ch1 bottom_n] + 300}]

    # pmos row; every source and drain goes down, the gates up
    set pmos_bottom [expr {$ch1_top + 200}]
    set x [slots [expr {$nmos_left - $cmfb1_gap / 2}] $pmos_bottom $cmfb1_gap [concat {
        {inv_p1_p pfet_01v8 0.84 0.15 1}
        {inv_p2_p pfet_01v8 0.84 0.15 1}} [cmfb1_switches p]]]
    set pmos_right [lindex [pin tg_share_bottom_n_p ring] 2]
    set pmos_top 0
    set pmos_names [concat inv_p1_p inv_p2_p [lmap device [cmfb1_switches p] {lindex $device 0}]]
    foreach name $pmos_names {
        set pmos_top [expr {max($pmos_top, [lindex [pin $name ring] 3])}]
    }
    foreach name {inv_p1_p inv_p2_p charge_high_p charge_high_n} { tie_source $name }
    rect metal1 -400 $pmos_bottom $pmos_right [expr {$pmos_bottom + 46}]
    rect metal1 $nmos_left 0 $nmos_right 46
    set ch2 [cmfb1_channel [expr {$pmos_top + 300}] {P1 P2 p1_b p2_b}]
    set ch2_top [expr {[dict get $ch2 p2_b] + 300}]

    # replica: supplies, gate on VSS, output on low_ref, well on its output
    lassign [dict get $replica VDD] vx vy
    contact 1 $vx $vy
    rect metal1 [expr {$vx - 50}] $vy [expr {$vx + 50}] [expr {$pmos_bottom + 46}]
    rect metal1 [expr {$vx - 50}] $pmos_bottom $nmos_left [expr {$pmos_bottom + 46}]
    lassign [dict get $replica VSS] gx gy
    contact 1 $gx $gy
    rect metal1 [expr {$gx - 50}] 0 [expr {$gx + 50}] $gy
    rect metal1 [expr {$gx - 50}] 0 $nmos_left 46
    tie_well $replica OUT

    # risers for the clocks between the channels, at the right
    set east [expr {max($nmos_right, $pmos_right, $nmos_left + 400 + 2 * 5200 + 4 * 2200) + 1000}]
    set risers [dict create P1 $east P2 [expr {$east + 300}] p1_b [expr {$east + 600}] p2_b [expr {$east + 900}]]
    dict for {net rx} $risers {
        riser $net $rx [dict get $ch1 $net] [dict get $ch2 $net]
    }

    # first channel
    track VSS [dict get $ch1 VSS] [list [dict get $replica IN] [dict get $replica VSS]]
    track IB [dict get $ch1 IB] [list [dict get $replica IB] [list [expr {$east + 1400}] [dict get $ch1 IB]]]
    track low_ref [dict get $ch1 low_ref] [list [dict get $replica OUT] \
        [pin tg_charge_low_p_n s] [pin tg_charge_low_n_n s] [pin tg_charge_low_p_p s] [pin tg_charge_low_n_p s]]
    set side_nets {}
    foreach side {p n} {
        dict lappend side_nets BIAS [pin tg_charge_bottom_${side}_n s] [pin tg_charge_bottom_${side}_p s]
        dict lappend side_nets OUT [pin tg_share_bottom_${side}_n s] [pin tg_share_bottom_${side}_p s]
        dict lappend side_nets IN_[string toupper $side] [pin tg_share_high_${side}_n s] [pin tg_share_high_${side}_p s] \
            [pin tg_share_low_${side}_n s] [pin tg_share_low_${side}_p s]
        dict lappend side_nets high_$side [pin tg_share_high_${side}_n d] [pin tg_share_high_${side}_p d] [pin charge_high_$side d]
        dict lappend side_nets low_$side [pin tg_charge_low_${side}_n d] [pin tg_charge_low_${side}_p d] \
            [pin tg_share_low_${side}_n d] [pin tg_share_low_${side}_p d]
        dict lappend side_nets bottom_$side [pin tg_charge_bottom_${side}_n d] [pin tg_charge_bottom_${side}_p d] \
            [pin tg_share_bottom_${side}_n d] [pin tg_share_bottom_${side}_p d]
        foreach name {charge_low charge_bottom} {
            dict lappend side_nets P1 [pin tg_${name}_${side}_n g]
            dict lappend side_nets p1_b [pin tg_${name}_${side}_p g]
        }
        dict lappend side_nets p1_b [pin charge_high_$side g]
        foreach name {share_high share_low share_bottom} {
            dict lappend side_nets P2 [pin tg_${name}_${side}_n g]
            dict lappend side_nets p2_b [pin tg_${name}_${side}_p g]
        }
    }
    dict lappend side_nets P1 [pin inv_p1_n g] [list [dict get $risers P1] [dict get $ch1 P1]]
    dict lappend side_nets P2 [pin inv_p2_n g] [list [dict get $risers P2] [dict get $ch1 P2]]
    dict lappend side_nets p1_b [pin inv_p1_n d] [pin inv_p1_p d]
    dict lappend side_nets p2_b [pin inv_p2_n d] [pin inv_p2_p d]
    foreach edge_net {BIAS OUT IN_P IN_N} {
        dict lappend side_nets $edge_net [list [expr {$east + 1400}] [dict get $ch1 $edge_net]]
    }
    dict for {net points} $side_nets {
        set lower {}
        set upper {}
        foreach point $points {
            if {[lindex $point 1] > $pmos_top} { lappend upper $point } else { lappend lower $point }
        }
        if {$net in {p1_b p2_b}} {
            lappend lower [list [dict get $risers $net] [dict get $ch1 $net]]
            lappend upper [list [dict get $risers $net] [dict get $ch2 $net]]
        }
        track $net [dict get $ch1 $net] $lower
        if {[llength $upper]} { track $net [dict get $ch2 $net] $upper }
    }
    track P1 [dict get $ch2 P1] [list [pin inv_p1_p g] [list [dict get $risers P1] [dict get $ch2 P1]]]
    track P2 [dict get $ch2 P2] [list [pin inv_p2_p g] [list [dict get $risers P2] [dict get $ch2 P2]]]

    # capacitors over the second channel, plates taken down to the first on fourth metal
    set x [expr {$nmos_left + 400}]
    set cap_bottom [expr {$ch2_top + 600 + 8 * 400}]
    set ::jog [expr {$cap_bottom - 400}]
    set x [expr {$nmos_left + 400}]
    set plates {}
    foreach {name size top bottom} {
        sense_p 22.2 IN_P OUT high_p 7.75 high_p bottom_p low_p 7.75 low_p bottom_p
        low_n 7.75 low_n bottom_n high_n 7.75 high_n bottom_n sense_n 22.2 IN_N OUT} {
        place $name sky130_fd_pr__cap_mim_m3_1 0 0 w $size l $size
        lassign [bounds [shapes_of $name metal3]] x1 y1 x2 y2
        shift $name [expr {$x - $x1}] [expr {$cap_bottom - $y1}]
        lassign [bounds [shapes_of $name mimcapcontact]] cx1 cy1 cx2 cy2
        lassign [bounds [shapes_of $name via3]] vx1 vy1 vx2 vy2
        set plate_x [expr {($cx1 + $cx2) / 2}]
        set strip_x [expr {($vx1 + $vx2) / 2}]
        set plate_x [plate_down $top $plate_x [expr {$cy1 + 100}] [dict get $ch1 $top]]
        set strip_x [plate_down $bottom $strip_x $vy1 [dict get $ch1 $bottom]]
        join_track $top [dict get $ch1 $top] [list $plate_x [dict get $ch1 $top]]
        join_track $bottom [dict get $ch1 $bottom] [list $strip_x [dict get $ch1 $bottom]]
        set x [expr {$x + $x2 - $x1 + 600}]
    }


    set edge [expr {$east + 1400}]
    set ports [list \
        VDD 1 metal1 [list -300 [expr {$pmos_bottom + 23}]] \
        VSS 2 metal1 [list [expr {$nmos_left - 100}] 23] \
        IB 3 metal2 [list $edge [dict get $ch1 IB]] \
        IN_P 4 metal2 [list $edge [dict get $ch1 IN_P]] \
        IN_N 5 metal2 [list $edge [dict get $ch1 IN_N]] \
        BIAS 6 metal2 [list $edge [dict get $ch1 BIAS]] \
        OUT 7 metal2 [list $edge [dict get $ch1 OUT]] \
        P1 8 metal2 [list [dict get $risers P1] [dict get $ch1 P1]] \
        P2 9 metal2 [list [dict get $risers P2] [dict get $ch1 P2]]]
    set ::cellpins(cmfb1) [dict create]
    foreach {name index layer point} $ports {
        pin_label $name $index $layer {*}$point
        dict set ::cellpins(cmfb1) $name $point
    }
}

proc cmfb1_channel {y names} {
    set tracks [dict create]
    foreach name $names {
        dict set tracks $name $y
        incr y $::cmfb1_pitch
    }
    return $tracks
}
