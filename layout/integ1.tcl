# buffered first integrator: capacitor array at the bottom, opamp above it, and a row with
# the input resistors, reset switches, bias diode, followers and common-mode feedback; the
# long verticals beside and over the blocks are on fifth metal and meet the top channel

set here [file dirname [file normalize [info script]]]
foreach part {draw cint follower ota1 cmfb1} {
    source [file join $here $part.tcl]
}
file mkdir build/layout
cd build/layout
snap internal

draw_cint
draw_ota1
draw_cmfb1
draw_follower follower_p
draw_follower follower_n

load integ1
array unset ::claims
set cint [put cint 0 0]
set ota [put ota1 500 46500]
select cell [lindex [cellname list instances ota1] 0]
set ota_top [lindex [box values] 3]
select clear

# row over the opamp
set row_y [expr {$ota_top + 3000}]
set x -1000
lassign [resistor_ring 0.35 1002 20] rx1 ry1 rx2 ry2
set rb_pitch [expr {$rx2 - $rx1 + 600}]
foreach name {rb_p rb_n} {
    resistor $name 0.35 1002 20 [expr {$x - $rx1}] [expr {$row_y - $ry1}] up
    incr x $rb_pitch
}
rect metal1 -1340 $row_y [expr {$x - 600}] [expr {$row_y + 46}]
set rb_vss [list -1300 [expr {$row_y + 23}]]

incr x 800
set reset_nmos $x
set x [slots $x $row_y 1100 {
    {rst_inv_n nfet_01v8 0.42 0.15 1}
    {rst_vg_p_n nfet_01v8 2 0.15 1}
    {rst_vg_n_n nfet_01v8 2 0.15 1}
    {rst_out_n nfet_01v8 2 0.15 1}}]
rect metal1 $reset_nmos $row_y [lindex [pin rst_out_n ring] 2] [expr {$row_y + 46}]
tie_source rst_inv_n
set reset_pmos [expr {$x + 300}]
set x [slots $reset_pmos $row_y 1300 {
    {rst_inv_p pfet_01v8 0.84 0.15 1}
    {rst_vg_p_p pfet_01v8_lvt 4 0.35 1}
    {rst_vg_n_p pfet_01v8_lvt 4 0.35 1}
    {rst_out_p pfet_01v8_lvt 4 0.35 1}}]
rect metal1 $reset_pmos $row_y [lindex [pin rst_out_p ring] 2] [expr {$row_y + 46}]
rect nwell $reset_pmos [expr {$row_y - 30}] [lindex [pin rst_out_p ring] 2] [expr {$row_y + 200}]
tie_source rst_inv_p

incr x 400
set x [row $x $row_y bottom 1200 {{ib_diode pfet_01v8_lvt 10 2 4}}]
tie_source ib_diode

# followers side by side in one orientation, each well tied to its own output
set fp [put follower_p [expr {$x + 1300}] [expr {$row_y + 200}]]
set fn [put follower_n [expr {$x + 1300 + 4700}] [expr {$row_y + 200}]]
tie_well $fp OUT
tie_well $fn OUT

set cmfb_x [expr {$x + 1300 + 4700 + 4200}]
set cmfb [put cmfb1 $cmfb_x $row_y]
select cell [lindex [cellname list instances cmfb1] 0]
lassign [box values] cmfb_x1 cmfb_y1 cmfb_x2 cmfb_y2
select clear

# top channel
set names {VG_P VG_N INT_P INT_N OTA_P OTA_N VCMI IB cm_ref BUF_P BUF_N CM_CTRL CM_IN CMFB_P1 CMFB_P2 INT_RST rst_b VDD VSS}
set top [dict create]
set y [expr {$cmfb_y2 + 500}]
foreach name $names {
    dict set top $name $y
    incr y 120
}

# verticals on fifth metal from the opamp's side pins and the array's collectors
proc column {net x y1 y2 {low 2} {width 400}} {
    claim m5 $net $x [expr {min($y1, $y2)}] $x [expr {max($y1, $y2)}] 800
    wire metal5 $width $x $y1 $x $y2
    stack $x $y1 $low 5
    stack $x $y2 2 5
}
proc side {net from x} {
    lassign $from fx fy
    wire metal2 52 $fx $fy $x $fy
    return [list $x $fy]
}

lassign [dict get $cint VG_P] vgx vgy1 vgx vgy2
lassign [side VG_P [dict get $ota IN_P] $vgx] ax ay
wire metal5 600 $vgx $vgy2 $vgx [dict get $top VG_P]
stack $vgx $ay 2 5
stack $vgx [dict get $top VG_P] 2 5
lassign [dict get $cint VG_N] vgx vgy1 vgx vgy2
lassign [side VG_N [dict get $ota IN_N] $vgx] ax ay
wire metal5 600 $vgx $vgy2 $vgx [dict get $top VG_N]
stack $vgx $ay 2 5
stack $vgx [dict get $top VG_N] 2 5

lassign [dict get $cint INT_P] ix iy1 ix iy2
column INT_P $ix [expr {$iy2 - 100}] [dict get $top INT_P]
lassign [dict get $cint INT_N] ix iy1 ix iy2
column INT_N $ix [expr {$iy2 - 100}] [dict get $top INT_N]

set columns {OUT_P -5199 OTA_P CM_REF -4399 cm_ref IB -3599 IB OUT_N 53900 OTA_N CM_IN 54700 CM_IN
    RST 55500 INT_RST RST_B 56300 rst_b}
foreach {pin x net} $columns {
    lassign [side $net [dict get $ota $pin] $x] px py
    column $net $px $py [dict get $top $net]
}
lassign [dict get $ota VDD] px py
contact 1 $px $py
lassign [side VDD [list $px $py] -2799] px py
column VDD $px $py [dict get $top VDD]
lassign [dict get $ota VSS] px py
contact 1 $px $py
lassign [side VSS [list $px $py] -1999] px py
# the dummy ring is met above its top row, away from any plate contact
set ring_y [lindex [dict get $cint DUMMY] 3]
set above [expr {$ring_y + [um $cint_dummy] / 2 + 600}]
wire metal3 300 $px $ring_y $px $above
column VSS $px $above [dict get $top VSS] 3
stack $px $py 2 5

# common-mode feedback pins step right before rising
set step 0
foreach {pin net} {IB IB IN_P BUF_P IN_N BUF_N BIAS cm_ref OUT CM_CTRL} {
    lassign [dict get $cmfb $pin] px py
    set to [expr {$px + 300 + $step * 250}]
    wire metal2 52 $px $py $to $py
    dict set cmfb_up $net [list $to $py]
    incr step
}
dict set cmfb_up CMFB_P1 [dict get $cmfb P1]
dict set cmfb_up CMFB_P2 [dict get $cmfb P2]
foreach {pin net} {VDD VDD VSS VSS} {
    lassign [dict get $cmfb $pin] px py
    contact 1 $px $py
    dict set cmfb_up $net [list $px $py]
}

# tracks
set right [expr {$cmfb_x2 + 3000}]
set left -7400
proc end {top net x} { list $x [dict get $top $net] }
track VG_P [dict get $top VG_P] [list [end $top VG_P -6999] [end $top VG_P $left] [pin rb_p a] [pin rst_vg_p_n d] [pin rst_vg_p_p d]]
track VG_N [dict get $top VG_N] [list [end $top VG_N 52905] [end $top VG_N $left] [pin rb_n a] [pin rst_vg_n_n d] [pin rst_vg_n_p d]]
track INT_P [dict get $top INT_P] [list [end $top INT_P -5999] [end $top INT_P $left] [dict get $fp IN]]
track INT_N [dict get $top INT_N] [list [end $top INT_N 51905] [end $top INT_N $left] [dict get $fn IN]]
track OTA_P [dict get $top OTA_P] [list [end $top OTA_P -5199] [end $top OTA_P $left] [pin rst_out_n d] [pin rst_out_p d]]
track OTA_N [dict get $top OTA_N] [list [end $top OTA_N 53900] [end $top OTA_N $left] [pin rst_out_n s] [pin rst_out_p s]]
track VCMI [dict get $top VCMI] [list [end $top VCMI $left] [pin rb_p b] [pin rb_n b] [pin rst_vg_p_n s] [pin rst_vg_p_p s] \
    [pin rst_vg_n_n s] [pin rst_vg_n_p s]]
track IB [dict get $top IB] [list [end $top IB -3599] [end $top IB $left] [pin ib_diode d] [pin ib_diode g] \
    [dict get $fp IB] [dict get $fn IB] [dict get $cmfb_up IB]]
track cm_ref [dict get $top cm_ref] [list [end $top cm_ref -4399] [dict get $cmfb_up cm_ref]]
track BUF_P [dict get $top BUF_P] [list [end $top BUF_P $left] [dict get $fp OUT] [dict get $cmfb_up BUF_P]]
track BUF_N [dict get $top BUF_N] [list [end $top BUF_N $left] [dict get $fn OUT] [dict get $cmfb_up BUF_N]]
track CM_CTRL [dict get $top CM_CTRL] [list [end $top CM_CTRL $left] [dict get $cmfb_up CM_CTRL]]
track CM_IN [dict get $top CM_IN] [list [end $top CM_IN $left] [end $top CM_IN 54700]]
track CMFB_P1 [dict get $top CMFB_P1] [list [end $top CMFB_P1 $left] [dict get $cmfb_up CMFB_P1]]
track CMFB_P2 [dict get $top CMFB_P2] [list [end $top CMFB_P2 $left] [dict get $cmfb_up CMFB_P2]]
track INT_RST [dict get $top INT_RST] [list [end $top INT_RST $left] [end $top INT_RST 55500] [pin rst_inv_n g] \
    [pin rst_inv_p g] [pin rst_vg_p_n g] [pin rst_vg_n_n g] [pin rst_out_n g]]
track rst_b [dict get $top rst_b] [list [end $top rst_b 56300] [pin rst_inv_n d] [pin rst_inv_p d] \
    [pin rst_vg_p_p g] [pin rst_vg_n_p g] [pin rst_out_p g]]
contact 1 {*}$rb_vss
set nmos_vss [list [expr {$reset_nmos - 300}] [expr {$row_y + 23}]]
rect metal1 [expr {$reset_nmos - 340}] $row_y $reset_nmos [expr {$row_y + 46}]
contact 1 {*}$nmos_vss
set pmos_vdd [list [expr {$reset_pmos - 300}] [expr {$row_y + 23}]]
rect metal1 [expr {$reset_pmos - 340}] $row_y $reset_pmos [expr {$row_y + 46}]
contact 1 {*}$pmos_vdd
track VDD [dict get $top VDD] [list [end $top VDD -2799] [end $top VDD $left] [pin rst_inv_p s] [pin ib_diode s] \
    $pmos_vdd [dict get $fp VDD] [dict get $fn VDD] [dict get $cmfb_up VDD]]
track VSS [dict get $top VSS] [list [end $top VSS -1999] [end $top VSS $left] $rb_vss $nmos_vss [pin rst_inv_n s] \
    [dict get $fp VSS] [dict get $fn VSS] [dict get $cmfb_up VSS]]

# ports, in the schematic's order
set index 1
foreach name {VDD VSS IB VCMI VG_P VG_N OTA_P OTA_N INT_P INT_N CM_CTRL CM_IN BUF_P BUF_N CMFB_P1 CMFB_P2 INT_RST} {
    pin_label $name $index metal2 [expr {$left + 100}] [dict get $top $name]
    incr index
}

select top cell
puts "integ1 area [box values]"
gds write integ1
quit -noprompt
