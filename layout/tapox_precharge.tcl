set precharge(left) 1.2
set precharge(right) 17.1
set precharge(top) 77.6
set precharge(edge) 78.1
set precharge(x_x) 8.4
set precharge(sn_x) 13.8
set precharge(pre_x) 1.5
set precharge(cle_x) 1.5
set precharge(vmid_x) 16.8
set precharge(vdd_x) 8.7
set precharge(vss_x) 10.5
set precharge(sn_jog_y) 65.0

proc draw_precharge {} {
    global precharge inv
    set vdd_x $precharge(vdd_x)
    set vss_x $precharge(vss_x)

    # delay chains: CLE to AZB in the upper row, AZB to AZ, RSTB and RST along the lower one
    set top1 72.5
    lassign [inverter_row {
        {md1 pfet_01v8 0.42 1 nfet_01v8 0.42 1}
        {md2 pfet_01v8 0.42 1 nfet_01v8 0.42 1}
    } $precharge(left) $top1] bottom1 mid1
    set top2 [expr {$bottom1 - 0.83}]
    lassign [inverter_row {
        {md3 pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15}
        {md4 pfet_01v8 0.42 1 nfet_01v8 0.42 1}
        {md5 pfet_01v8 0.84 1 nfet_01v8 0.42 1}
    } $precharge(left) $top2] bottom2 mid2
    set bottom [expr {$bottom2 - 0.5}]
    set precharge(bottom) $bottom
    link md1 md2 $mid1
    link md3 md4 $mid2
    link md4 md5 $mid2

    # chain supplies to the straps
    foreach y [list $top1 $top2] {
        wire metal1 0.29 6.0 $y $vdd_x $y
        via123 $vdd_x $y
    }
    foreach y [list $bottom1 $bottom2] {
        wire metal1 0.29 6.0 $y $vss_x $y
        via123 $vss_x $y
    }

    # AZB back between the rows, left of MD3 so that it clears the link to MD4
    set azb_y [expr {$bottom1 - 0.415}]
    set azb_x 1.95
    path metal2 0.26 $inv(md2,out) $inv(md2,n) $inv(md2,out) $azb_y $azb_x $azb_y $azb_x $mid2
    via1 $azb_x $mid2
    rect metal1 [expr {$azb_x - 0.13}] [expr {$mid2 - 0.16}] [expr {$inv(md3,x) + 0.115}] [expr {$mid2 + 0.16}]

    # RSTB over MD5's drain and under the VDD via, then up to the PMOS switches
    set rstb_x 9.5
    set rstb_low [expr {$top2 - 0.48}]
    path metal2 0.26 $inv(md4,out) $inv(md4,p) $inv(md4,out) $rstb_low $rstb_x $rstb_low

    # RST from MD5 up to the NMOS switches
    set rst_x 10.0
    set rst_y $inv(md5,n)
    wire metal2 0.26 $inv(md5,out) $rst_y $rst_x $rst_y

    # CLE from the clamp row, under the capacitor's bottom plate to MD1
    set cle_x $precharge(cle_x)
    set cle_y 74.4
    set xv [expr {$inv(md1,x) - 0.45}]
    bar metal2 0.26 $cle_x $precharge(edge) $cle_x $cle_y
    path metal2 0.26 $cle_x $cle_y $xv $cle_y $xv $mid1
    via1 $xv $mid1
    rect metal1 [expr {$xv - 0.16}] [expr {$mid1 - 0.16}] [expr {$xv + 0.16}] [expr {$mid1 + 0.16}]
    wire metal1 0.23 $xv $mid1 $inv(md1,x) $mid1

    # PRE up the left lane, then on metal1 across CLE to the follower gate
    set pre_x $precharge(pre_x)
    set pre_y 73.6
    bar metal2 0.26 $pre_x $bottom $pre_x $pre_y
    via1 $pre_x $pre_y

    # AZ down to the latch, jogged below the lower row to the latch's x
    set az_x 3.325
    set az_y [expr {$bottom2 - 0.2}]
    path metal2 0.26 $inv(md3,out) $inv(md3,n) $inv(md3,out) $az_y $az_x $az_y
    bar metal2 0.26 $az_x $bottom $az_x $az_y
    set precharge(az_x) $az_x

    # follower MD, drain to VDD, source on X straight below the clamp
    device md sky130_fd_pr__nfet_01v8 [expr {$precharge(x_x) - 0.22}] 75.3 w 2 l 0.15 nf 1 guard 1 topc 0
    set sy [sd_y md 0]
    via1 $precharge(x_x) [expr {$sy + 0.5}]
    bar metal2 0.26 $precharge(x_x) [expr {$sy + 0.5}] $precharge(x_x) $precharge(edge)
    via12 [sd_x md 0] 75.4
    wire metal3 0.5 [sd_x md 0] 75.4 $vdd_x 75.4
    via3_landed $vdd_x 75.4
    lassign [lindex [gates md bottom] 0] gx gy
    path metal1 0.23 $pre_x $pre_y 7.6 $pre_y 7.6 $gy $gx $gy
    lassign [strap_tap md right] sx y1 sx y2
    path metal1 0.29 $sx $y1 $sx 73.6 $vss_x 73.6
    via12 $vss_x 73.6

    # switches, PMOS row: MHP (SN to SH) and MRP (SN to VMID) share a ring side
    set py 75.45
    device mhp sky130_fd_pr__pfet_01v8_lvt 11.06 $py w 2 l 0.35 nf 1 guard 1 topc 0
    device mrp sky130_fd_pr__pfet_01v8_lvt 13.8 $py w 2 l 0.35 nf 4 guard 1 topc 0
    lassign [lindex [gates mhp bottom] 0] x rstb_y
    wire metal1 0.23 $x $rstb_y [lindex [gates mrp bottom] end 0] $rstb_y
    wire metal2 0.26 $rstb_x $rstb_low $rstb_x $rstb_y
    via1 $rstb_x $rstb_y
    wire metal1 0.23 $rstb_x $rstb_y $x $rstb_y

    # switches, NMOS row, tops aligned so that one bar takes RST
    set ny 70.4
    device mrn sky130_fd_pr__nfet_01v8_lvt 13.58 $ny w 2 l 0.15 nf 1 guard 1 botc 0
    device mhn sky130_fd_pr__nfet_01v8_lvt 11.47 [expr {$ny + 0.5}] w 1 l 0.15 nf 1 guard 1 botc 0
    lassign [lindex [gates mrn top] 0] x rst_bar
    wire metal2 0.26 $rst_x $rst_y $rst_x $rst_bar
    via1 $rst_x $rst_bar
    wire metal1 0.23 $rst_x $rst_bar $x $rst_bar

    # SN down the whole block, with the switch columns joined to it
    set sn_x $precharge(sn_x)
    bar metal2 0.26 $sn_x $bottom $sn_x $precharge(edge)
    set sn_y 74.9
    foreach column {0 2 4} { via1 [sd_x mrp $column] $sn_y }
    via1 [sd_x mhp 1] $sn_y
    wire metal2 0.26 [sd_x mhp 1] $sn_y [sd_x mrp 4] $sn_y
    via1 $sn_x [expr {[sd_y mrn 1] - 0.4}]
    set y [expr {[sd_y mhn 1] - 0.3}]
    via1 [sd_x mhn 1] $y
    wire metal2 0.26 [sd_x mhn 1] $y $sn_x $y
    bar metal2 0.26 $sn_x $precharge(sn_jog_y) $precharge(right) $precharge(sn_jog_y)

    # VMID from its metal3 lane on the right
    set vmid_x $precharge(vmid_x)
    set vy 76.0
    foreach column {1 3} { via12 [sd_x mrp $column] $vy }
    wire metal3 0.3 [sd_x mrp 1] $vy $vmid_x $vy
    set y [expr {[sd_y mrn 0] + 0.8}]
    via12 [sd_x mrn 0] $y
    wire metal3 0.3 [sd_x mrn 0] $y $vmid_x $y
    bar metal3 0.3 $vmid_x $bottom $vmid_x $vy

    # SH on metal3 over the follower to the hold capacitor
    device ch sky130_fd_pr__cap_mim_m3_1 4.3 75.0 w 3 l 3
    set sh_x [sd_x mhn 0]
    set sh_y 76.2
    via12 [sd_x mhp 0] $sh_y
    set y [expr {[sd_y mhn 0] + 0.3}]
    via12 $sh_x $y
    wire metal3 0.3 $sh_x $y $sh_x $sh_y
    wire metal3 0.5 $sh_x $sh_y 7.4 $sh_y
    via3_landed 7.4 $sh_y
    path metal4 0.3 7.4 $sh_y 7.4 77.35 3.3 77.35 3.3 76.0
    bar metal2 0.26 $sh_x $bottom $sh_x $y
    set precharge(sh_x) $sh_x

    # capacitor bottom plate to VSS
    wire metal3 0.3 6.5 73.6 $vss_x 73.6
    via3_landed $vss_x 73.6

    # switch rings
    lassign [strap_tap mrp top] x1 ry
    via12 $x1 $ry
    wire metal3 0.3 $x1 $ry $vdd_x $ry
    via3_landed $vdd_x $ry
    lassign [strap_tap mrn bottom] x1 ry
    path metal1 0.29 $x1 $ry $vss_x $ry $vss_x $bottom1

    # pieces of the column's supply straps, so that the block is whole on its own
    rect metal4 [expr {$vdd_x - 0.6}] $bottom [expr {$vdd_x + 0.6}] $precharge(top)
    rect metal4 [expr {$vss_x - 0.6}] $bottom [expr {$vss_x + 0.6}] $precharge(top)

    set low [expr {$bottom + 0.2}]
    pin X metal2 $precharge(x_x) [expr {$precharge(edge) - 0.2}]
    pin SN metal2 $sn_x [expr {$precharge(edge) - 0.2}]
    pin SH metal2 $sh_x $low
    pin VMID metal3 $vmid_x $low
    pin PRE metal2 $pre_x $low
    pin CLE metal2 $cle_x [expr {$precharge(edge) - 0.2}]
    pin AZ metal2 $az_x $low
    pin VDD metal4 $vdd_x $low
    pin VSS metal4 $vss_x $low
}
