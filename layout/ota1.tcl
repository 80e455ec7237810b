# sizes from the schematic: unit width and length, for the pair also fingers and pattern
set ota1_load {34 20}
set ota1_cm_load {4 16}
set ota1_pair {25 1 10 DABBAD}
set ota1_ref_diode {6 20 1}
set ota1_cm_sense {2.2 5 1}
set ota1_tail_fixed {18 2 12}
set ota1_tail_cm {20 2 2}
set ota1_gap 700
set ota1_pitch 120

# two rows of one unit a device, crossed (B A under A B) with a dummy at each end; every gate
# is on one net, so the lower row's gates meet between the rows and leave at the left
proc crossed_quad {name model w l x y} {
    matched_row ${name}_low $model $w $l 1 DBAD $x $y 700
    lassign [pin ${name}_low ring] left bottom right low_top
    matched_row ${name}_high $model $w $l 1 DABD $x [expr {$low_top + 1000}]
    rect metal1 $left [expr {$low_top - 46}] [expr {$left + 46}] [expr {$low_top + 1046}]
    rect metal1 [expr {$right - 46}] [expr {$low_top - 46}] $right [expr {$low_top + 1046}]
    set low_gates [concat [pin ${name}_low gate_A] [pin ${name}_low gate_B]]
    set gy [lindex $low_gates 0 1]
    set gx [lindex [lsort -integer -index 0 $low_gates] end 0]
    wire metal2 52 [expr {$left - 300}] $gy $gx $gy
    set ::pins($name) [dict create \
        ring [list $left $bottom $right [lindex [pin ${name}_high ring] 3]] \
        gates [concat [pin ${name}_high gate_A] [pin ${name}_high gate_B] [list [list [expr {$left - 300}] $gy]]] \
        drain_A [list [pin ${name}_high drain_A] [pin ${name}_low drain_A]] \
        drain_B [list [pin ${name}_high drain_B] [pin ${name}_low drain_B]]]
}

proc draw_ota1 {} {
    global ota1_load ota1_cm_load ota1_pair ota1_ref_diode ota1_cm_sense ota1_tail_fixed ota1_tail_cm
    global ota1_gap ota1_pitch
    load ota1
    array unset ::claims

    # nmos row, sources and rings on VSS
    set x 0
    set x [row $x 0 bottom $ota1_gap [list \
        {sink_p nfet_01v8_lvt 10 0.5 4} \
        {push_sense_n nfet_01v8_lvt 2.6 0.5 1} \
        [concat cm_sense nfet_01v8 $ota1_cm_sense] \
        [concat ref_diode nfet_01v8 $ota1_ref_diode]]]
    crossed_quad load nfet_01v8 {*}$ota1_load $x 0
    set x [expr {[lindex [pin load ring] 2] + $ota1_gap + 1300}]
    crossed_quad cm_load nfet_01v8_lvt {*}$ota1_cm_load $x 0
    set x [expr {[lindex [pin cm_load ring] 2] + $ota1_gap + 1300}]
    set x [row $x 0 bottom $ota1_gap {
        {rst_first_n nfet_01v8 1 0.15 1}
        {push_sense_p nfet_01v8_lvt 2.6 0.5 1}
        {sink_n nfet_01v8_lvt 10 0.5 4}}]
    set nmos_right [expr {$x - $ota1_gap}]
    set nmos_top 0
    foreach name {sink_p push_sense_n cm_sense ref_diode load cm_load rst_first_n push_sense_p sink_n} {
        set nmos_top [expr {max($nmos_top, [lindex [pin $name ring] 3])}]
        if {$name ni {load cm_load rst_first_n}} { tie_source $name }
    }
    rect metal1 0 0 $nmos_right 46

    # first channel
    # quiet nets between the two sides of each differential pair of tracks
    set names {OUT_P CM_REF OUT_N first_mean first_p RST first_n cm_gate push_p CM_IN push_n}
    set ch1 [channel [expr {$nmos_top + 300}] $names]
    set ch1_top [expr {[dict get $ch1 push_n] + 300}]

    # input pair, rings on the tail
    lassign $ota1_pair w l nf pattern
    set pair_width [expr {$nf * ([um $l] + 58) * 4 + 2000}]
    matched_row pair pfet_01v8_lvt $w $l $nf $pattern [expr {($nmos_right - $pair_width) / 2}] [expr {$ch1_top + 200}]
    set pair_top [lindex [pin pair ring] 3]
    set ch2 [channel [expr {$pair_top + 300}] {tail IN_P IN_N}]
    set ch2_top [expr {[dict get $ch2 IN_N] + 300}]

    # pmos row, sources and rings on VDD
    set pmos_bottom [expr {$ch2_top + 200}]
    set x [row 0 $pmos_bottom bottom $ota1_gap [list \
        {source_p pfet_01v8_lvt 15 2 8} \
        {push_p pfet_01v8_lvt 10 0.5 2} \
        {push_diode_p pfet_01v8_lvt 2 0.5 1} \
        [concat tail_fixed pfet_01v8_lvt $ota1_tail_fixed] \
        [concat tail_cm pfet_01v8_lvt $ota1_tail_cm] \
        {cm_diode pfet_01v8_lvt 8 2 1} \
        {ref_source pfet_01v8_lvt 12 2 1} \
        {rst_first_p pfet_01v8_lvt 2 0.35 1} \
        {push_diode_n pfet_01v8_lvt 2 0.5 1} \
        {push_n pfet_01v8_lvt 10 0.5 2} \
        {source_n pfet_01v8_lvt 15 2 8}]]
    set pmos_top 0
    foreach name {source_p push_p push_diode_p tail_fixed tail_cm cm_diode ref_source rst_first_p push_diode_n push_n source_n} {
        set pmos_top [expr {max($pmos_top, [lindex [pin $name ring] 3])}]
        if {$name ne "rst_first_p"} { tie_source $name }
    }
    rect metal1 -800 $pmos_bottom [expr {$x - $ota1_gap}] [expr {$pmos_bottom + 46}]
    set pmos_right [expr {$x - $ota1_gap}]
    set ch3 [channel [expr {$pmos_top + 300}] {OUT_P OUT_N push_p push_n IB cm_gate CM_REF first_p first_n RST_B first_mean comp_p comp_n}]
    set ch3_top [expr {[dict get $ch3 comp_n] + 300}]

    # resistors over the third channel, rings on VSS, between the miller capacitors
    set res_bottom [expr {$ch3_top + 200 + 4 * 400}]
    set x [expr {max($nmos_right, $pmos_right) / 2 - 8600}]
    foreach {name width total segments} {mean_p 0.35 1002 40 zero_p 1.41 13 2 zero_n 1.41 13 2 mean_n 0.35 1002 40} {
        lassign [resistor_ring $width $total $segments] rx1 ry1
        resistor $name $width $total $segments [expr {$x - $rx1}] [expr {$res_bottom - $ry1}]
        set x [expr {[lindex [pin $name ring] 2] + 600}]
    }
    rect metal1 [expr {[lindex [pin mean_p ring] 0]}] $res_bottom [lindex [pin mean_n ring] 2] [expr {$res_bottom + 46}]

    # risers at both sides between the first and third channels
    set west -1200
    set east [expr {max($nmos_right, $pmos_right) + 1200}]
    set risers [dict create OUT_P $west first_p [expr {$west - 300}] push_n [expr {$west - 600}] \
        CM_REF [expr {$west - 900}] cm_gate [expr {$west - 1200}] first_mean [expr {$west - 1500}] \
        OUT_N $east first_n [expr {$east + 300}] push_p [expr {$east + 600}]]
    dict for {net x} $risers {
        riser $net $x [dict get $ch1 $net] [dict get $ch3 $net]
    }

    # first channel
    track OUT_P [dict get $ch1 OUT_P] [list [pin sink_p d] [at $risers $ch1 OUT_P]]
    track OUT_N [dict get $ch1 OUT_N] [list [pin sink_n d] [at $risers $ch1 OUT_N]]
    track first_p [dict get $ch1 first_p] [concat [list [pin sink_p g] [pin push_sense_n g] \
        [pin rst_first_n d] [pin pair drain_B] [at $risers $ch1 first_p]] [pin load drain_A] [pin cm_load drain_A]]
    track first_n [dict get $ch1 first_n] [concat [list [pin rst_first_n s] [pin push_sense_p g] [pin sink_n g] \
        [pin pair drain_A] [at $risers $ch1 first_n]] [pin load drain_B] [pin cm_load drain_B]]
    track push_p [dict get $ch1 push_p] [list [pin push_sense_p d] [at $risers $ch1 push_p]]
    track push_n [dict get $ch1 push_n] [list [pin push_sense_n d] [at $risers $ch1 push_n]]
    track cm_gate [dict get $ch1 cm_gate] [list [pin cm_sense d] [at $risers $ch1 cm_gate]]
    track CM_IN [dict get $ch1 CM_IN] [list [pin cm_sense g] [list $east [dict get $ch1 CM_IN]]]
    track CM_REF [dict get $ch1 CM_REF] [concat [list [pin ref_diode d] [pin ref_diode g] [at $risers $ch1 CM_REF]] \
        [pin load gates]]
    track first_mean [dict get $ch1 first_mean] [concat [pin cm_load gates] [list [at $risers $ch1 first_mean]]]
    track RST [dict get $ch1 RST] [list [pin rst_first_n g] [list $east [dict get $ch1 RST]]]

    # second channel
    track tail [dict get $ch2 tail] [list [pin pair s] [pin tail_fixed d] [pin tail_cm d]]
    track IN_P [dict get $ch2 IN_P] [concat [pin pair gate_A] [list [list $west [dict get $ch2 IN_P]]]]
    track IN_N [dict get $ch2 IN_N] [concat [pin pair gate_B] [list [list $east [dict get $ch2 IN_N]]]]

    # third channel
    track OUT_P [dict get $ch3 OUT_P] [list [pin source_p d] [pin push_p d] [at $risers $ch3 OUT_P]]
    track OUT_N [dict get $ch3 OUT_N] [list [pin source_n d] [pin push_n d] [at $risers $ch3 OUT_N]]
    track push_p [dict get $ch3 push_p] [list [pin push_p g] [pin push_diode_p d] [pin push_diode_p g] [at $risers $ch3 push_p]]
    track push_n [dict get $ch3 push_n] [list [pin push_n g] [pin push_diode_n d] [pin push_diode_n g] [at $risers $ch3 push_n]]
    track IB [dict get $ch3 IB] [list [pin source_p g] [pin tail_fixed g] [pin ref_source g] [pin source_n g] \
        [list $west [dict get $ch3 IB]]]
    track cm_gate [dict get $ch3 cm_gate] [list [pin tail_cm g] [pin cm_diode d] [pin cm_diode g] [at $risers $ch3 cm_gate]]
    track CM_REF [dict get $ch3 CM_REF] [list [pin ref_source d] [at $risers $ch3 CM_REF]]
    track first_p [dict get $ch3 first_p] [list [pin rst_first_p d] [pin mean_p a] [pin zero_p a] [at $risers $ch3 first_p]]
    track first_n [dict get $ch3 first_n] [list [pin rst_first_p s] [pin mean_n a] [pin zero_n a] [at $risers $ch3 first_n]]
    track RST_B [dict get $ch3 RST_B] [list [pin rst_first_p g] [list $east [dict get $ch3 RST_B]]]
    track first_mean [dict get $ch3 first_mean] [list [pin mean_p b] [pin mean_n b] [at $risers $ch3 first_mean]]

    # miller capacitors beside the resistors, bottom plates on the outputs
    set ::jog [expr {$res_bottom - 400}]
    lassign [lrange [pin mean_p ring] 0 1] left
    set right [lindex [pin mean_n ring] 2]
    foreach {side sign edge} [list p -1 [expr {$left - 600}] n 1 [expr {$right + 600}]] {
        set out [string toupper OUT_$side]
        foreach k {0 1} {
            set name comp_${side}$k
            place $name sky130_fd_pr__cap_mim_m3_1 0 0 w 29 l 29
            lassign [bounds [shapes_of $name metal3]] x1 y1 x2 y2
            set dx [expr {$sign < 0 ? $edge - $x2 : $edge - $x1}]
            shift $name $dx [expr {$res_bottom - $y1}]
            lassign [bounds [shapes_of $name metal3]] x1 y1 x2 y2
            set edge [expr {$sign < 0 ? $x1 - 600 : $x2 + 600}]
            lassign [bounds [shapes_of $name mimcapcontact]] cx1 cy1 cx2 cy2
            lassign [bounds [shapes_of $name via3]] vx1 vy1 vx2 vy2
            set plate_x [plate_down comp_$side [expr {($cx1 + $cx2) / 2}] [expr {$cy1 + 100}] [dict get $ch3 comp_$side]]
            set strip_x [plate_down $out [expr {($vx1 + $vx2) / 2}] $vy1 [dict get $ch3 $out]]
            join_track comp_$side [dict get $ch3 comp_$side] [list $plate_x [dict get $ch3 comp_$side]]
            join_track $out [dict get $ch3 $out] [list $strip_x [dict get $ch3 $out]]
        }
    }
    join_track comp_p [dict get $ch3 comp_p] [pin zero_p b]
    join_track comp_n [dict get $ch3 comp_n] [pin zero_n b]

    # VSS of the resistor rings joins the nmos row beyond the risers
    set spine [expr {$west - 2000}]
    rect metal1 [expr {$spine - 100}] 0 0 46
    rect metal1 [expr {$spine - 100}] $res_bottom [lindex [pin mean_p ring] 0] [expr {$res_bottom + 46}]
    rect metal1 [expr {$spine - 100}] 0 [expr {$spine + 100}] [expr {$res_bottom + 46}]

    set ports [list \
        VDD 1 metal1 [list -700 [expr {$pmos_bottom + 23}]] \
        VSS 2 metal1 [list $spine 23] \
        IB 3 metal2 [list $west [dict get $ch3 IB]] \
        IN_P 4 metal2 [list $west [dict get $ch2 IN_P]] \
        IN_N 5 metal2 [list $east [dict get $ch2 IN_N]] \
        OUT_P 6 metal2 [at $risers $ch1 OUT_P] \
        OUT_N 7 metal2 [at $risers $ch1 OUT_N] \
        CM_IN 8 metal2 [list $east [dict get $ch1 CM_IN]] \
        CM_REF 9 metal2 [at $risers $ch1 CM_REF] \
        RST 10 metal2 [list $east [dict get $ch1 RST]] \
        RST_B 11 metal2 [list $east [dict get $ch3 RST_B]]]
    set ::cellpins(ota1) [dict create]
    foreach {name index layer point} $ports {
        pin_label $name $index $layer {*}$point
        dict set ::cellpins(ota1) $name $point
    }
    puts "ota1 rows: nmos to $nmos_right, pmos to $pmos_right"
}

# where a riser meets a channel's track
proc at {risers ch net} {
    return [list [dict get $risers $net] [dict get $ch $net]]
}

# track heights of a channel from its lowest edge
proc channel {y names} {
    set tracks [dict create]
    foreach name $names {
        dict set tracks $name $y
        incr y $::ota1_pitch
    }
    return $tracks
}
