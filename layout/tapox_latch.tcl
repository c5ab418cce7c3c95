set latch(left) 1.2
set latch(right) 17.1
set latch(bottom) 7.06
set latch(top) 61.15
set latch(vdd_x) 8.7
set latch(vss_x) 10.5
set latch(sn_x) 13.8
set latch(sh_x) 11.25
set latch(az_x) 3.325
set latch(vmid_x) 16.8
set latch(stb_x) 1.95
set latch(dout_x) 2.45
set latch(srn_y) 12.34

# six segments of this length extract as 63.99 um, the schematic's load is 64 um
set latch(rl_segment) 11.25

# place a device by the top edge of its ring
proc hang {name generator x top args} {
    global dev
    device $name $generator $x 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set dy [expr {$top - [um $y2]}]
    select cell $name
    move to $x1 [expr {$y1 + [iu $dy]}]
    select clear
    foreach key {sd gate} {
        set moved {}
        foreach item $dev($name,$key) {
            lset item 1 [expr {[lindex $item 1] + $dy}]
            if {$key eq "sd"} { lset item 2 [expr {[lindex $item 2] + $dy}] }
            lappend moved $item
        }
        set dev($name,$key) $moved
    }
    foreach key {tap res} {
        set moved {}
        foreach item $dev($name,$key) {
            lassign $item a b c d
            lappend moved [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
        }
        set dev($name,$key) $moved
    }
    lassign $dev($name,center) cx cy
    set dev($name,center) [list $cx [expr {$cy + $dy}]]
}

# metal4 line down to a metal1 landing, through every via on the way
proc land {x y} {
    via3_landed $x $y
    via12 $x $y
}

proc gate_y {name side} {
    return [lindex [gates $name $side] 0 1]
}

proc draw_latch {} {
    global latch dev inv
    set vdd_x $latch(vdd_x)
    set vss_x $latch(vss_x)

    # load resistors RLB and RLA side by side, both ends at the bottom
    set top [expr {$latch(top) - 0.15}]
    foreach {name x} {rlb 6.52 rla 12.68} {
        hang $name sky130_fd_pr__res_high_po_0p35 $x $top l $latch(rl_segment) nx 6 snake 1 guard 1
        foreach r $dev($name,res) {
            lassign $r x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            foreach dy {-0.6 0 0.6} { mcon $x [expr {$y + $dy}] }
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.8}] [expr {$x + 0.145}] [expr {$y + 0.8}]
            lappend ends $x
        }
        lassign [strap_tap $name bottom] x1 ring_y
    }
    set end_y $y
    lassign $ends gb_x vdd1 vdd2 ga_x
    wire metal1 0.29 $vdd1 $end_y $vdd2 $end_y
    via123 $vdd_x $end_y
    wire metal1 0.29 4.0 $ring_y 15.2 $ring_y
    via123 $vss_x $ring_y

    # coupling capacitors over the resistors, clear of the supply straps
    set cap_y 55.0
    device ccb sky130_fd_pr__cap_mim_m3_1 5.1 $cap_y w 3.5 l 3.5
    device cca sky130_fd_pr__cap_mim_m3_1 13.8 $cap_y w 3.5 l 3.5
    set tap_y 51.6
    rect metal4 [expr {$gb_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$gb_x + 0.3}] $cap_y
    land $gb_x $tap_y
    set ga_tap 14.2
    rect metal4 [expr {$ga_tap - 0.3}] [expr {$tap_y - 0.3}] [expr {$ga_tap + 0.3}] $cap_y
    land $ga_tap $tap_y
    set lb_x 7.45
    set la_x 11.75
    set la_jog 50.6

    # Kick capacitors above them, mirrored so that their bottom-plate contacts face the VSS strap.
    # The bottom plates are VSS, one metal3 piece under the VDD strap, and the top plates are LB
    # and LA, joined on metal4 to the contact lines of CCB and CCA. They stay 1.34 um from
    # unrelated metal3 (the plates of CCB and CCA, the VMID lane) and end at y 62.8.
    set kick_y 60.45
    device clb sky130_fd_pr__cap_mim_m3_1 4.52 $kick_y w 3.7 l 4.3
    device cla sky130_fd_pr__cap_mim_m3_1 12.62 $kick_y w 3.7 l 4.3
    foreach name {clb cla} {
        select cell $name
        sideways
        select clear
    }
    rect metal3 7.2 58.1 9.95 59.0
    rect metal4 7.28 56.85 7.76 59.2
    rect metal4 6.6 57.0 7.76 59.2
    rect metal4 15.98 56.85 16.46 59.2
    rect metal4 14.6 57.0 16.46 59.2

    # gain row: pair MGB and MGA sharing a ring side, bias diode MGBN
    set row_top 47.55
    hang mgb sky130_fd_pr__nfet_01v8_lvt 8.635 $row_top w 2 l 0.5 nf 1 guard 1
    hang mga sky130_fd_pr__nfet_01v8_lvt 10.565 $row_top w 2 l 0.5 nf 1 guard 1
    hang mgbn sky130_fd_pr__nfet_01v8 13.275 $row_top w 2 l 1 nf 1 guard 1 topc 0
    set gy [sd_y mga 0]
    set gate_top [gate_y mga top]
    set gate_bottom [gate_y mgbn bottom]

    # GB and GA from the drains to the resistor ends and the capacitor top plates
    set drain_y [expr {$gy + 0.5}]
    via1 [sd_x mgb 0] $drain_y
    path metal2 0.26 [sd_x mgb 0] $drain_y $gb_x $drain_y $gb_x $tap_y
    via1 $gb_x $end_y
    via1 [sd_x mga 1] $drain_y
    path metal2 0.26 [sd_x mga 1] $drain_y $ga_x $drain_y $ga_x $tap_y $ga_tap $tap_y
    via1 $ga_x $end_y

    # GT, from the tail MGT at the bottom
    set tail_y [expr {$gy - 0.5}]
    set gt_x 4.4
    foreach {name column} {mgb 1 mga 0} { via1 [sd_x $name $column] $tail_y }
    wire metal2 0.26 $gt_x $tail_y [sd_x mga 0] $tail_y
    via2 $gt_x $tail_y

    # NB on the bottom gate, MGBN as a diode
    set gx [lindex [gates mgbn bottom] 0 0]
    via1 $gx $gate_bottom
    set x [sd_x mgbn 0]
    rect metal1 [expr {$x - 0.13}] [expr {$gate_bottom - 0.16}] $gx [sd_y mgbn 0]
    via1 $x $gate_bottom
    set nb_x 16.15
    wire metal2 0.26 $x $gate_bottom $nb_x $gate_bottom
    via2 $nb_x $gate_bottom

    # gain row sources and rings to VSS, MGBN through its upper ring side
    foreach name {mgb mga} { lassign [strap_tap $name bottom] x1 row_vss }
    lassign [strap_tap mgbn top] x1 y
    set x [sd_x mgbn 1]
    wire metal1 0.23 $x [sd_y mgbn 1] $x $y
    wire metal1 0.29 3.9 $row_vss 14.6 $row_vss

    # MGBN's ring only abuts MGA's ring, so tie it down to the rail
    lassign [strap_tap mgbn right] x y1 x y2
    wire metal1 0.29 $x $row_vss $x $y1
    via123 $vss_x $row_vss

    # SN and SH from the upper edge, down between the capacitors to the gates, with a VSS
    # line between them that keeps the held SH from following SN
    set sn_run 10.05
    set sh_run 9.15
    bar metal2 0.26 9.6 [expr {$gate_top + 0.5}] 9.6 59.8
    via1 9.6 $ring_y
    bar metal2 0.26 $latch(sn_x) 60.1 $latch(sn_x) $latch(top)
    path metal2 0.26 $latch(sn_x) 60.1 $sn_run 60.1 $sn_run [expr {$gate_top + 0.3}]
    bar metal2 0.26 $latch(sh_x) 60.6 $latch(sh_x) $latch(top)
    path metal2 0.26 $latch(sh_x) 60.6 $sh_run 60.6 $sh_run [expr {$gate_top + 0.3}]
    set y [expr {$gate_top + 0.3}]
    foreach {x name} [list $sn_run mga $sh_run mgb] {
        set gx [lindex [gates $name top] 0 0]
        via1 $x $y
        rect metal1 [expr {min($x - 0.13, $gx - 0.23)}] [expr {$gate_top - 0.115}] [expr {max($x + 0.13, $gx + 0.23)}] [expr {$y + 0.16}]
    }

    # AZB inverter left of the gain row
    set inv_bottom [expr {$row_top - 0.84 - 0.42 - 3.5}]
    inverter mzi 3.0 $row_top $inv_bottom pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15
    wire metal1 0.29 2.3 $row_top 3.7 $row_top
    wire metal1 0.29 2.3 $inv_bottom 3.7 $inv_bottom
    via12 2.6 $row_top
    wire metal3 0.3 2.6 $row_top $vdd_x $row_top
    via3_landed $vdd_x $row_top
    strap_tap mzin right
    set inv_mid [expr {($row_top - 0.84 - 0.795 + $inv_bottom + 0.42 + 0.75) / 2.0}]

    # AZ from the upper edge down the left lane, which STB uses below the switches
    set lane $latch(stb_x)
    bar metal2 0.26 $latch(az_x) 60.85 $latch(az_x) $latch(top)
    path metal2 0.26 $latch(az_x) 60.85 $lane 60.85 $lane 40.2 9.6 40.2
    set xv [expr {3.0 - 0.45}]
    wire metal2 0.26 $lane $inv_mid $xv $inv_mid
    via1 $xv $inv_mid
    rect metal1 [expr {$xv - 0.16}] [expr {$inv_mid - 0.16}] [expr {$xv + 0.16}] [expr {$inv_mid + 0.16}]
    wire metal1 0.23 $xv $inv_mid 3.0 $inv_mid

    # auto-zero switches: MZBP, MZBN and MZAN sharing a ring side, MZAP
    set row_top 42.85
    hang mzbp sky130_fd_pr__pfet_01v8_lvt 6.165 $row_top w 0.84 l 0.35 nf 1 guard 1 topc 0
    hang mzbn sky130_fd_pr__nfet_01v8_lvt 8.81 $row_top w 0.84 l 0.15 nf 1 guard 1 topc 0
    hang mzan sky130_fd_pr__nfet_01v8_lvt 10.39 $row_top w 0.84 l 0.15 nf 1 guard 1 topc 0
    hang mzap sky130_fd_pr__pfet_01v8_lvt 13.035 $row_top w 0.84 l 0.35 nf 1 guard 1 topc 0
    set zy [sd_y mzbn 0]

    # VMID to the outer P and inner N columns
    foreach {name column} {mzbp 0 mzbn 1 mzan 0 mzap 1} { via1 [sd_x $name $column] $zy }
    wire metal2 0.26 [sd_x mzbp 0] $zy $latch(vmid_x) $zy

    # LB and LA bridges with the landings of the metal4 lines from the capacitors
    set bridge_y [expr {$zy + 0.5}]
    foreach {p pc n nc x} [list mzbp 1 mzbn 0 $lb_x mzap 0 mzan 1 $la_x] {
        set xp [sd_x $p $pc]
        set xn [sd_x $n $nc]
        wire metal1 0.23 $xp $zy $xp $bridge_y
        wire metal1 0.23 $xn $zy $xn $bridge_y
        wire metal1 0.29 $xp $bridge_y $xn $bridge_y
        land $x $bridge_y
    }

    # AZB to the P gates, AZ to the N gates
    set pg [gate_y mzbp bottom]
    set ng [gate_y mzbn bottom]
    wire metal2 0.26 $inv(mzi,out) $inv(mzi,n) $inv(mzi,out) $pg
    wire metal2 0.26 $inv(mzi,out) $pg [lindex [gates mzap bottom] 0 0] $pg
    foreach name {mzbp mzap} { via1 [lindex [gates $name bottom] 0 0] $pg }
    wire metal1 0.23 [lindex [gates mzbn bottom] 0 0] $ng [lindex [gates mzan bottom] 0 0] $ng
    wire metal1 0.23 9.6 $ng 9.6 40.2
    via1 9.6 40.2

    # switch rings: N pair up to the gain row rail, P rings to VDD on metal3
    lassign [tap_side mzbn top] x1 y1 x2 y2
    set ty [expr {($y1 + $y2) / 2.0}]
    mcon 9.6 $ty
    wire metal1 0.29 9.6 $ty 9.6 $row_vss
    # above the rings, because AZB runs under their lower ends
    set vdd_y 43.0
    foreach {name side} {mzbp left mzap right} {
        lassign [strap_tap $name $side] x y1 x y2
        wire metal1 0.29 $x $y2 $x $vdd_y
        via12 $x $vdd_y
        wire metal3 0.3 $x $vdd_y $vdd_x $vdd_y
    }
    via3_landed $vdd_x $vdd_y

    # StrongARM input row: MNA MA MT MB MNB, ring tops on one VSS rail
    set row_top 39.95
    hang mna sky130_fd_pr__nfet_01v8 5.03 $row_top w 1 l 0.15 nf 1 guard 1 topc 0
    hang ma sky130_fd_pr__nfet_01v8_lvt 7.315 $row_top w 4 l 0.5 nf 1 guard 1 botc 0
    hang mt sky130_fd_pr__nfet_01v8 9.6 $row_top w 2 l 0.15 nf 1 guard 1 topc 0
    hang mb sky130_fd_pr__nfet_01v8_lvt 11.885 $row_top w 4 l 0.5 nf 1 guard 1 botc 0
    hang mnb sky130_fd_pr__nfet_01v8 14.17 $row_top w 1 l 0.15 nf 1 guard 1 topc 0
    foreach name {mna ma mt mb mnb} { lassign [strap_tap $name top] x1 sa_vss }
    wire metal1 0.29 4.2 $sa_vss 15.0 $sa_vss
    via123 $vss_x $sa_vss
    set x [sd_x mt 1]
    wire metal1 0.23 $x [sd_y mt 1] $x $sa_vss

    # LB and LA down to the input gates
    set ig [gate_y ma top]
    foreach {x name} [list $lb_x ma $la_x mb] {
        land $x [expr {$ig + 0.04}]
        wire metal1 0.23 $x $ig [lindex [gates $name top] 0 0] $ig
    }
    path metal4 0.3 $lb_x 53.5 $lb_x $ig
    path metal4 0.3 16.22 53.5 16.22 $la_jog $la_x $la_jog $la_x $ig

    # TAIL, XA and XB
    set link_y 38.4
    foreach {name column} {ma 1 mt 0 mb 0} { via1 [sd_x $name $column] $link_y }
    wire metal2 0.26 [sd_x ma 1] $link_y [sd_x mb 0] $link_y
    wire metal1 0.29 [sd_x mna 1] $link_y [sd_x ma 0] $link_y
    wire metal1 0.29 [sd_x mb 1] $link_y [sd_x mnb 0] $link_y
    via1 [sd_x mna 1] $link_y
    via1 [sd_x mnb 0] $link_y

    # StrongARM load row: MRXA MRA | MPA MPB | MRB MRXB, equal neighbours sharing a ring side
    set row_bottom 28.9
    foreach {name w x} {mrxa 0.84 5.12 mra 0.84 6.7 mpa 1 8.81 mpb 1 10.39 mrb 0.84 12.5 mrxb 0.84 14.08} {
        set h [expr {$w + 1.84}]
        hang $name sky130_fd_pr__pfet_01v8 $x [expr {$row_bottom + $h}] w $w l 0.15 nf 1 guard 1 botc 0
        lassign [strap_tap $name bottom] x1 sa_vdd
    }
    wire metal1 0.29 4.3 $sa_vdd 14.9 $sa_vdd
    via123 8.4 $sa_vdd
    foreach {name column} {mrxa 0 mra 0 mpa 1 mpb 0 mrb 1 mrxb 1} {
        set x [sd_x $name $column]
        wire metal1 0.23 $x [sd_y $name $column] $x $sa_vdd
    }
    set py 30.1

    # XA and XB down to the reset switches
    set x [sd_x mna 1]
    path metal2 0.26 $x $link_y $x [sd_y mrxa 1] [sd_x mrxa 1] [sd_y mrxa 1]
    via1 [sd_x mrxa 1] [sd_y mrxa 1]
    set x [sd_x mnb 0]
    path metal2 0.26 $x $link_y $x [sd_y mrxb 0] [sd_x mrxb 0] [sd_y mrxb 0]
    via1 [sd_x mrxb 0] [sd_y mrxb 0]

    # OA on metal3 at oa_y, OB at ob_y, crossing between the rows
    set oa_y 32.6
    set ob_y 33.4
    set out_y 38.9
    via1 [sd_x mna 0] $out_y
    path metal2 0.26 [sd_x mna 0] $out_y 3.85 $out_y 3.85 $oa_y
    via2 3.85 $oa_y
    via1 [sd_x mnb 1] $out_y
    path metal2 0.26 [sd_x mnb 1] $out_y 15.35 $out_y 15.35 $ob_y
    via2 15.35 $ob_y
    set ng [gate_y mna bottom]
    path metal1 0.23 5.03 $ng 5.03 $ob_y 4.4 $ob_y
    via12 4.4 $ob_y
    path metal1 0.23 14.17 $ng 14.17 $oa_y 14.8 $oa_y
    via12 14.8 $oa_y

    # load drains: OA from MRA and MPA, OB from MPB and MRB
    foreach {name column} {mra 1 mpa 0 mpb 1 mrb 0} { via1 [sd_x $name $column] $py }
    wire metal2 0.26 6.78 $py [sd_x mpa 0] $py
    wire metal2 0.26 [sd_x mpb 1] $py 12.64 $py
    wire metal2 0.26 7.75 $py 7.75 $oa_y
    via2 7.75 $oa_y
    wire metal2 0.26 11.45 $py 11.45 $ob_y
    via2 11.45 $ob_y

    # cross-coupled load gates
    set lg [gate_y mpa top]
    wire metal1 0.23 8.81 $lg 8.81 $ob_y
    via12 8.81 $ob_y
    wire metal1 0.23 10.39 $lg 10.39 $oa_y
    via12 10.39 $oa_y
    wire metal3 0.3 3.85 $oa_y 14.8 $oa_y
    wire metal3 0.3 4.4 $ob_y 15.35 $ob_y

    # STB from the lower edge to the tail and reset gates
    set stb_y 31.9
    set rg [gate_y mra top]
    wire metal1 0.23 5.12 $rg 6.7 $rg
    wire metal1 0.23 12.5 $rg 14.08 $rg
    bar metal2 0.26 $latch(stb_x) $latch(bottom) $latch(stb_x) $stb_y
    via2 $latch(stb_x) $stb_y
    wire metal3 0.3 $latch(stb_x) $stb_y 13.3 $stb_y
    foreach x {5.9 13.3} {
        via12 $x $stb_y
        wire metal1 0.23 $x $rg $x $stb_y
    }
    set tg [gate_y mt bottom]
    path metal1 0.23 9.6 $tg 9.6 33.0 9.5 33.0 9.5 $stb_y
    via12 9.5 $stb_y

    # first logic row: OA and OB through two inverters each
    lassign [inverter_row {
        {mia1 pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15}
        {mia2 pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15}
        {mib2 pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15}
        {mib1 pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15}
    } 6.175 28.4] bottom1 mid1
    set mid1 [expr {round($mid1 * 100) / 100.0}]
    link mia1 mia2 $mid1
    link mib1 mib2 $mid1
    foreach {x gate} {6.78 mia1 12.64 mib1} {
        wire metal2 0.26 $x $py $x $mid1
        via1 $x $mid1
        rect metal1 [expr {$x - 0.16}] [expr {$mid1 - 0.16}] [expr {$x + 0.16}] [expr {$mid1 + 0.16}]
        wire metal1 0.23 $x $mid1 $inv($gate,x) $mid1
    }
    via123 11.35 $bottom1

    # output buffer MO2 MO1 left of the first logic row, on its VDD rail
    set buffer_bottom [expr {28.4 - 2 - 1 - 3.5}]
    inverter mo2 2.84 28.4 $buffer_bottom pfet_01v8 2 0.15 nfet_01v8 1 0.15
    inverter mo1 4.95 28.4 $buffer_bottom pfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15
    wire metal1 0.29 2.1 28.4 6.475 28.4
    wire metal1 0.29 2.1 $buffer_bottom 5.65 $buffer_bottom
    link mo1 mo2 [expr {$buffer_bottom + 3.19}]

    # the first logic row and the buffer take VDD from the load row above, and all three
    # need one well because they sit closer than the n-well spacing of 1.27 um
    wire metal1 0.23 [sd_x mpa 1] $sa_vdd [sd_x mpa 1] 28.4
    rect nwell 1.8 28.3 15.1 29.0
    rect nwell 5.9 25.985 6.3 28.665

    # second logic row: QB = NAND(AS, Q), Q = NAND(BS, QB), over MGBP and right of MGT
    set top2 22.81
    set bottom2 16.31
    set nand_x 8.8
    nand mqb $nand_x $top2 $bottom2
    nand mq [expr {$nand_x + 4 * [stripe 0.15]}] $top2 $bottom2
    set nand_right [expr {$inv(mq,xb) + 0.755}]
    wire metal1 0.29 [expr {$nand_x - 0.755}] $top2 $nand_right $top2
    via123 8.3 $top2
    via123 $vss_x $bottom2

    # AS and BS down on metal3, QB across on metal3, Q back on metal2
    foreach {from y gate} {mia2 20.6 mqb mib2 19.8 mq} {
        set xo $inv($from,out)
        set x [expr {$inv($gate,x) + 0.6}]
        via2 $xo $inv($from,n)
        path metal3 0.3 $xo $inv($from,n) $xo $y $x $y
        via12 $x $y
        wire metal1 0.23 $x $y $inv($gate,x) $y
    }
    set qb_y 19.0
    set x [expr {$inv(mq,x) + 1.0}]
    via2 $inv(mqb,out) $qb_y
    wire metal3 0.3 $inv(mqb,out) $qb_y $x $qb_y
    via12 $x $qb_y
    wire metal1 0.23 $x $qb_y $inv(mq,xb) $qb_y
    set q_y 20.2
    set xv [expr {$inv(mqb,xb) + 0.45}]
    wire metal2 0.26 $inv(mq,out) $q_y $xv $q_y
    via1 $xv $q_y
    rect metal1 [expr {$xv - 0.16}] [expr {$q_y - 0.16}] [expr {$xv + 0.16}] [expr {$q_y + 0.16}]
    wire metal1 0.23 $xv $q_y $inv(mqb,xb) $q_y

    # Q to MO1 on metal2 between the NAND rail and the first logic row, under AS and BS
    set q_y 22.35
    set gate_y 24.3
    set xv [expr {$inv(mo1,out) + 0.45}]
    path metal2 0.26 $inv(mq,out) $inv(mq,p) $inv(mq,out) $q_y $xv $q_y $xv $gate_y
    via1 $xv $gate_y
    rect metal1 [expr {$xv - 0.16}] [expr {$gate_y - 0.16}] [expr {$xv + 0.16}] [expr {$gate_y + 0.16}]
    wire metal1 0.23 $xv $gate_y $inv(mo1,x) $gate_y

    # DOUT down the left edge over the ring of MGT
    set y [expr {$buffer_bottom - 1.4}]
    path metal2 0.26 $inv(mo2,out) $inv(mo2,n) $inv(mo2,out) $y $latch(dout_x) $y
    bar metal2 0.26 $latch(dout_x) $latch(bottom) $latch(dout_x) $y

    # tail MGT and bias PMOS MGBP side by side along the lower edge, both with their gates
    # at the bottom
    hang mgt sky130_fd_pr__nfet_01v8 4.99 18.85 w 10 l 1 nf 3 guard 1 topc 0
    hang mgbp sky130_fd_pr__pfet_01v8_lvt 12.38 15.9 w 7 l 7 nf 1 guard 1 topc 0

    # MGT sources to its ring, the ring to the NAND rail and to the buffer rail
    lassign [strap_tap mgt top] x1 tail_vss
    foreach column {0 2} {
        set x [sd_x mgt $column]
        wire metal1 0.23 $x [sd_y mgt $column] $x $tail_vss
    }
    lassign [strap_tap mgt right] x
    wire metal1 0.29 $x $bottom2 $nand_right $bottom2
    wire metal1 0.29 4.0 $tail_vss 4.0 $buffer_bottom

    # GT up to the gain pair. It leaves metal4 below the lower end of the LB line, because
    # beside that line it added 0.25 fF to LB and nothing to LA.
    set y 17.6
    foreach column {1 3} { via1 [sd_x mgt $column] $y }
    wire metal2 0.26 [sd_x mgt 1] $y [sd_x mgt 3] $y
    via2 $gt_x $y
    via3 $gt_x $y
    set turn_y 37.5
    wire metal4 0.3 $gt_x $y $gt_x $turn_y
    via3_landed $gt_x $turn_y
    wire metal3 0.3 $gt_x $turn_y $gt_x $tail_y

    # NB from the drain of MGBP to the gates of MGT and up the right side to MGBN
    set gy [gate_bar mgt bottom]
    set gx [lindex [gates mgt bottom] end 0]
    set x [sd_x mgbp 0]
    set y 13.5
    via1 $gx $gy
    via1 $x $y
    path metal2 0.26 $gx $gy $x $gy $x $y $nb_x $y
    via2 $nb_x $y
    wire metal3 0.3 $nb_x $y $nb_x $gate_bottom

    # SRN from the right edge down to the gate contact of MGBP, its source to VDD
    set gy [lindex [gates mgbp bottom] 0 1]
    set x 14.5
    via12 $x $gy
    wire metal3 0.3 $x $gy $x $latch(srn_y)
    bar metal3 0.3 $x $latch(srn_y) $latch(right) $latch(srn_y)
    lassign [strap_tap mgbp top] x1 bias_vdd
    via123 $vdd_x $bias_vdd
    set x [sd_x mgbp 1]
    wire metal1 0.23 $x [sd_y mgbp 1] $x $bias_vdd

    # VMID lane, metal2 inside the latch and metal3 at the upper edge
    set vmid_x $latch(vmid_x)
    bar metal2 0.26 $vmid_x $latch(bottom) $vmid_x 60.9
    via2 $vmid_x 60.9
    bar metal3 0.3 $vmid_x 60.9 $vmid_x $latch(top)

    # pieces of the column's supply straps
    rect metal4 [expr {$vdd_x - 0.6}] $latch(bottom) [expr {$vdd_x + 0.6}] $latch(top)
    rect metal4 [expr {$vss_x - 0.6}] $latch(bottom) [expr {$vss_x + 0.6}] $latch(top)

    set high [expr {$latch(top) - 0.1}]
    set low [expr {$latch(bottom) + 0.1}]
    pin SN metal2 $latch(sn_x) $high
    pin SH metal2 $latch(sh_x) $high
    pin AZ metal2 $latch(az_x) $high
    pin VMID metal3 $vmid_x $high
    pin SRN metal3 [expr {$latch(right) - 0.1}] $latch(srn_y)
    pin STB metal2 $latch(stb_x) $low
    pin DOUT metal2 $latch(dout_x) $low
    pin VDD metal4 $vdd_x $low
    pin VSS metal4 $vss_x $low
}
