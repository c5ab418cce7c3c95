# origin at the lower left corner of the preamp's area, column (17.6, 7.5)
set preamp(width) 30.4
# top edge, column y 54.1, where the frame carries SRN, SRV and CLE on up to the clamp row
set preamp(edge) 46.6
set preamp(srn_x) 20.445
set preamp(srv_x) 26.645
set preamp(cle_x) 12.6
set preamp(xv_x) 2.2
# SN enters and SRN leaves at the left edge, column y 37.2 and 24.3
set preamp(sn_y) 29.7
set preamp(srn_exit_y) 16.8
set preamp(vss_x) 8.0
set preamp(vdd_x) 11.5
set preamp(settle_vss_x) 22.0
set preamp(settle_vdd_x) 25.0

# channel rails and the lanes that drop to them
set preamp(vss_y) -6.9
set preamp(vdd_y) -5.5
set preamp(lanes) {RANGE 0.5 -2.7 SETTLE 1.0 -3.5 VMID 1.5 -1.1}

# every gate on SRV, the end fingers dummies tied to SRV, the others ABBA groups of MDV (A,
# drain SRV) and MOV (B, drain XV) that share their VDD columns
proc verify_row {name x y nf} {
    global preamp
    device $name sky130_fd_pr__pfet_01v8_lvt $x $y w 2 l 2 nf $nf guard 1
    set top [gate_bar $name top]
    set bottom [gate_bar $name bottom]
    set vdd {}
    set xv {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [sd_x $name $i]
        set kind [expr {$i == 0 || $i == $nf ? "srv" : [lindex {srv vdd xv vdd} [expr {($i - 1) % 4}]]}]
        switch $kind {
            srv {
                set x1 [expr {$i == $nf ? $cx - 0.3 : $cx - 0.115}]
                set x2 [expr {$i == 0 ? $cx + 0.3 : $cx + 0.115}]
                rect metal1 $x1 [expr {$y + 0.9}] $x2 [expr {$top + 0.115}]
                rect metal1 $x1 [expr {$bottom - 0.115}] $x2 [expr {$y - 0.9}]
            }
            vdd { via1 $cx [expr {$y - 0.5}]; lappend vdd $cx }
            xv { via1 $cx [expr {$y + 0.5}]; lappend xv $cx }
        }
    }

    # the last SRV column lies under the SRV lane
    via1 [sd_x $name [expr {$nf - 1}]] $y
    lassign [strap_tap $name left] sx
    via1 $sx [expr {$y - 0.5}]
    wire metal2 0.26 $sx [expr {$y - 0.5}] [lindex $vdd end] [expr {$y - 0.5}]
    foreach side {top bottom} { strap_tap $name $side }
    return [lindex $xv end]
}

# one half of MDN (A) and one of MON (B) at the ends of a row, a dummy tied to VDD between them;
# order ab puts A on the left
proc normal_row {name x y order} {
    device $name sky130_fd_pr__pfet_01v8_lvt $x $y w 3.5 l 7 nf 3 guard 1
    foreach side {left top bottom} { strap_tap $name $side }

    # dummy gate to the ring, both dummy columns to the left strap
    lassign [lindex [gates $name top] 1] dx dy
    lassign [tap_side $name top] x1 ty1 x2 ty2
    rect metal1 [expr {$dx - 0.145}] $dy [expr {$dx + 0.145}] [expr {($ty1 + $ty2) / 2.0}]
    foreach i {1 2} { via1 [sd_x $name $i] $y }
    lassign [tap_side $name left] lx1
    set lx [expr {$lx1 + 0.085}]
    via1 $lx $y
    wire metal2 0.26 $lx $y [sd_x $name 2] $y

    if {$order eq "ab"} {
        lassign {0 3 0 2} srn xn a b
    } else {
        lassign {3 0 2 0} srn xn a b
    }

    # the diode half joins its gate pad to its own drain column
    set cx [sd_x $name $srn]
    lassign [lindex [gates $name top] $a] ax ay
    if {$a == 0} {
        rect metal1 [expr {$cx - 0.115}] [expr {$y + 1.5}] [expr {$cx + 0.3}] [expr {$ay + 0.115}]
    } else {
        rect metal1 [expr {$cx - 0.3}] [expr {$y + 1.5}] [expr {$cx + 0.115}] [expr {$ay + 0.115}]
    }
    via1 $cx [expr {$y + 1.0}]
    lassign [lindex [gates $name top] $b] bx by
    via1 $bx $by
    path metal2 0.26 $bx $by $bx [expr {$y + 1.0}] $cx [expr {$y + 1.0}]
    via1 [sd_x $name $xn] [expr {$y - 1.0}]
}

# metal1 between the top strap of one device and the bottom strap of the one above, over
# the width they share
proc bridge {lower upper} {
    lassign [tap_side $lower top] ax1 ay1 ax2 ay2
    lassign [tap_side $upper bottom] bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]
    set x2 [expr {min($ax2, $bx2)}]
    rect metal1 $x1 [expr {($ay1 + $ay2) / 2.0 - 0.145}] $x2 [expr {($by1 + $by2) / 2.0 + 0.145}]
    return [expr {($ay1 + $ay2 + $by1 + $by2) / 4.0}]
}

# logic gate column: the PMOS above with its gate pad below, the NMOS with its pad above, one
# metal1 gate line between them; sources go to the straps at the outer sides
proc logic_pair {name x source_p source_n {wide 0}} {
    global logic
    device ${name}p sky130_fd_pr__pfet_01v8 $x $logic(p_y) w 0.84 l 0.15 nf 1 guard 1 topc 0
    if {$wide} {
        device ${name}n sky130_fd_pr__nfet_01v8 $x [expr {$logic(n_bottom) + 1.135}] w 0.84 l 0.15 nf 1 guard 1 botc 0
    } else {
        device ${name}n sky130_fd_pr__nfet_01v8 $x [expr {$logic(n_bottom) + 0.925}] w 0.42 l 0.15 nf 1 guard 1 botc 0
    }
    lassign [lindex [gates ${name}p bottom] 0] gx gy
    lassign [lindex [gates ${name}n top] 0] nx ny
    rect metal1 [expr {$x - 0.115}] [expr {$ny - 0.115}] [expr {$x + 0.115}] [expr {$gy + 0.115}]
    lassign [strap_tap ${name}p top] x1 ty
    lassign [strap_tap ${name}n bottom] x1 by
    if {$source_p >= 0} { wire metal1 0.23 [sd_x ${name}p $source_p] [sd_y ${name}p $source_p] [sd_x ${name}p $source_p] $ty }
    if {$source_n >= 0} { wire metal1 0.23 [sd_x ${name}n $source_n] [sd_y ${name}n $source_n] [sd_x ${name}n $source_n] $by }
    set logic($name,x) $x
}

# input of a logic column from a metal3 track: a metal1 tab to the left of the gate line
proc logic_input {name y} {
    global logic
    set x $logic($name,x)
    wire metal1 0.23 [expr {$x - 0.5}] $y $x $y
    via12 [expr {$x - 0.5}] $y
}

# metal1 between two columns at the height of a device, across the ring sides between them
proc column_link {a i b j} {
    wire metal1 0.23 [sd_x $a $i] [sd_y $a $i] [sd_x $b $j] [sd_y $b $j]
}

# join the given straps of several devices into one metal1 line
proc strap_line {side names} {
    set xs {}
    foreach name $names {
        lassign [strap_tap $name $side] x1 y1 x2 y2
        lappend xs $x1 $x2
    }
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$y1 - 0.145}] [tcl::mathfunc::max {*}$xs] [expr {$y1 + 0.145}]
    return $y1
}

# a metal1 riser from a gate pad to a via1 above or below it
proc pad_via {name side to} {
    lassign [lindex [gates $name $side] 0] x y
    riser $x $y $to
    via1 $x $to
    return $x
}

proc draw_preamp {} {
    global preamp dev logic

    # verify mirror: three rows, the SRV column of every row under the SRV lane
    set row_x [expr {$preamp(srv_x) - 9.16}]
    foreach {name y nf x} [list mv1 2.3 10 $row_x mv2 6.55 10 $row_x mv3 10.8 6 [expr {$preamp(srv_x) - 4.58}]] {
        set last [verify_row $name $x $y $nf]
        wire metal2 0.26 $preamp(xv_x) [expr {$y + 0.5}] $last [expr {$y + 0.5}]
    }
    bar metal2 0.26 $preamp(srv_x) 2.17 $preamp(srv_x) $preamp(edge)

    # verify catch beside the short row, XV on its odd columns
    device mcv sky130_fd_pr__pfet_01v8_lvt 9.665 10.8 w 1.5 l 0.5 nf 10 guard 1
    for {set i 0} {$i <= 10} {incr i} {
        via1 [sd_x mcv $i] [expr {$i % 2 ? 11.3 : 10.3}]
    }
    wire metal2 0.26 [sd_x mcv 0] 10.3 [sd_x mcv 10] 10.3
    set gy [gate_bar mcv top]
    foreach side {top bottom left} { strap_tap mcv $side }
    via2 $preamp(vss_x) 10.3
    via3 $preamp(vss_x) 10.3

    # normal mirror, cross-quad: B A over A B
    normal_row mr2 14.6 15.8 ab
    normal_row mr1 14.6 21.53 ba
    set xn_x [expr {[sd_x mr1 3] - 1.9}]
    path metal2 0.26 [sd_x mr2 3] 14.8 $xn_x 14.8 $xn_x 20.53 [sd_x mr1 0] 20.53
    bar metal2 0.26 $preamp(srn_x) 22.4 $preamp(srn_x) $preamp(edge)
    via2 $preamp(srn_x) 22.53
    via2 $preamp(srn_x) 16.8
    wire metal3 0.3 $preamp(srn_x) 16.8 $preamp(srn_x) 22.53
    set srn_column [sd_x mr2 0]
    via2 $srn_column $preamp(srn_exit_y)
    bar metal3 0.3 0 $preamp(srn_exit_y) $srn_column $preamp(srn_exit_y)

    # one well and one VDD net for all mirror rings
    rect nwell 4.88 0.2 29.78 12.9
    rect nwell 2.83 12.8 26.37 24.38
    foreach {lower upper} {mv1 mv2 mv2 mv3 mv2 mcv mv3 mr2 mcv mr2 mr2 mr1} {
        set y [bridge $lower $upper]
        if {$lower ne "mv2" || $upper eq "mcv"} { via123 $preamp(vdd_x) $y }
    }
    via123 $preamp(vdd_x) [lindex [tap_side mv1 bottom] 1]

    # lanes from the channel, RANGE going on up on metal3 above the turns
    foreach {net x y} $preamp(lanes) { via2 $x $y }
    wire metal2 0.26 0.5 -2.7 0.5 27.0
    via2 0.5 27.0
    wire metal2 0.26 1.0 -3.5 1.0 25.9
    via2 1.0 25.9
    wire metal2 0.26 1.5 -1.1 1.5 25.1
    via2 1.5 25.1
    wire metal2 0.26 $preamp(xv_x) 2.8 $preamp(xv_x) 28.7

    # VMID to the verify catch
    lassign [lindex [gates mcv top] 0] gx
    via12 $gx $gy
    via2 1.5 $gy
    wire metal3 0.3 1.5 $gy $gx $gy

    # supply straps from the channel rails, with the block's own piece of each rail
    bar metal3 1.0 0 $preamp(vss_y) $preamp(width) $preamp(vss_y)
    bar metal3 1.0 0 $preamp(vdd_y) $preamp(width) $preamp(vdd_y)
    foreach {x rail} [list $preamp(vss_x) $preamp(vss_y) $preamp(vdd_x) $preamp(vdd_y) \
                      $preamp(settle_vss_x) $preamp(vss_y) $preamp(settle_vdd_x) $preamp(vdd_y)] {
        rect metal3 [expr {$x - 0.3}] [expr {$rail - 0.3}] [expr {$x + 0.3}] [expr {$rail + 0.3}]
        via3 $x $rail
        rect metal4 [expr {$x - 0.4}] [expr {$rail - 0.3}] [expr {$x + 0.4}] 45.2
    }

    # output switches, SN on the upper track of the row
    set y 29.2
    device mvn1 sky130_fd_pr__nfet_01v8 3.2 $y w 2 l 0.15 nf 1 guard 1
    device mvn2 sky130_fd_pr__nfet_01v8 5.3 $y w 2 l 0.15 nf 1 guard 1
    device mvp sky130_fd_pr__pfet_01v8_lvt 7.95 $y w 2 l 0.35 nf 2 guard 1
    device mvg sky130_fd_pr__nfet_01v8_lvt 10.6 $y w 0.42 l 0.15 nf 1 guard 1 botc 0
    device mnn sky130_fd_pr__nfet_01v8 12.7 $y w 1 l 0.15 nf 1 guard 1
    device mnp sky130_fd_pr__pfet_01v8_lvt 15.03 $y w 1 l 0.35 nf 1 guard 1
    device mcn sky130_fd_pr__pfet_01v8_lvt 17.79 $y w 2.5 l 0.5 nf 2 guard 1 botc 0
    foreach name {mvn1 mvn2 mvp mnn mnp} { pad_patch $name bottom }

    foreach {name column track} {mvn1 0 28.7 mvp 0 28.7 mvn1 1 29.2 mvn2 0 29.2 mvp 1 29.2
                                 mvn2 1 29.7 mvp 2 29.7 mnn 0 29.5 mnp 0 29.5 mnn 1 28.9 mnp 1 28.9 mcn 1 28.7} {
        via1 [sd_x $name $column] $track
    }
    via1 [sd_x mvg 0] [sd_y mvg 0]
    wire metal2 0.26 $preamp(xv_x) 28.7 [sd_x mvp 0] 28.7
    wire metal2 0.26 [sd_x mvn1 1] 29.2 [sd_x mvg 0] 29.2
    wire metal2 0.26 [sd_x mnn 1] 28.7 [sd_x mcn 1] 28.7
    wire metal2 0.26 -0.37 $preamp(sn_y) [sd_x mnp 0] $preamp(sn_y)

    # XN climbs from the upper mirror row
    set xn_x 13.7
    via2 $xn_x 20.53
    wire metal3 0.3 $xn_x 20.53 $xn_x 24.35
    via2 $xn_x 24.35
    wire metal2 0.26 $xn_x 24.35 $xn_x 28.7

    # VMID to the guard switch, the normal catch and the settle block. SETTLE and VMID cross SRN
    # here, once each on metal3, because the settle block sits between SRN and SRV. SETTLE only
    # changes at wake.
    set vmid_y 25.1
    set settle_y 25.9
    wire metal3 0.3 1.5 $vmid_y 24.0 $vmid_y
    wire metal3 0.3 1.0 $settle_y 23.0 $settle_y
    set gx [sd_x mvg 1]
    wire metal1 0.23 $gx [sd_y mvg 1] $gx 27.9
    via1 $gx 27.9
    via2 $gx $vmid_y
    wire metal2 0.26 $gx $vmid_y $gx 27.9
    set top [gate_bar mcn top]
    lassign [lindex [gates mcn top] end] gx
    set vx 19.8
    via1 [expr {$gx + 0.1}] $top
    via2 $vx $vmid_y
    path metal2 0.26 $vx $vmid_y $vx $top [expr {$gx + 0.1}] $top

    # VSS bar below the switch row, VDD bar above
    set vss_bar 26.75
    set vdd_bar 31.8
    rect metal1 2.3 [expr {$vss_bar - 0.15}] 19.0 [expr {$vss_bar + 0.15}]
    rect metal1 6.5 [expr {$vdd_bar - 0.15}] 19.0 [expr {$vdd_bar + 0.15}]
    foreach name {mvn1 mvn2 mnn} {
        lassign [strap_tap $name bottom] x1 sy
        set cx [lindex $dev($name,center) 0]
        wire metal1 0.29 $cx $sy $cx $vss_bar
    }
    lassign [strap_tap mvg left] sx sy1 sx sy2
    wire metal1 0.29 $sx $sy1 $sx $vss_bar
    foreach i {0 2} { wire metal1 0.23 [sd_x mcn $i] [sd_y mcn $i] [sd_x mcn $i] $vss_bar }
    foreach name {mvp mcn} {
        lassign [strap_tap $name top] x1 sy
        set cx [expr {[lindex $dev($name,center) 0] + ($name eq "mvp" ? 0.5 : 0.0)}]
        wire metal1 0.29 $cx $sy $cx $vdd_bar
    }
    # the normal PMOS switch takes its gate over the top of its ring, so its strap is on the side
    lassign [strap_tap mnp right] sx sy1 sx sy2
    wire metal1 0.29 $sx $sy1 $sx $vdd_bar
    via123 $preamp(vss_x) $vss_bar
    via123 $preamp(vdd_x) $vdd_bar

    # select logic
    set logic(n_bottom) 37.5
    set logic(p_y) 43.46
    set t1 40.4
    set t2 41.1
    set t3 41.8
    logic_pair sv1 1.6 0 -1 1
    logic_pair sv2 3.9 1 1 1
    logic_pair svi 6.2 0 0
    logic_pair ri 8.5 0 0
    logic_pair sn1 10.8 0 -1 1
    logic_pair sn2 13.1 1 1 1
    logic_pair sni 15.4 0 0
    rect nwell 0.4 42.1 16.6 44.8
    column_link sv1p 1 sv2p 0
    column_link sv1n 1 sv2n 0
    column_link sn1p 1 sn2p 0
    column_link sn1n 1 sn2n 0
    strap_line top {sv1p sv2p svip rip sn1p sn2p snip}
    set nb [strap_line bottom {sv1n sv2n svin rin sn1n sn2n snin}]
    via123 $preamp(vdd_x) [lindex [tap_side rip top] 1]
    via123 [expr {$preamp(vss_x) - 0.65}] $nb

    # inputs: RANGE and SELNB on t1, CLE on t2, SELVB and RANGEB on t3
    foreach {name track} [list sv1 $t1 sv2 $t2 svi $t3 ri $t1 sn1 $t3 sn2 $t2 sni $t1] {
        logic_input $name $track
    }
    wire metal3 0.3 0.5 27.0 0.5 $t1
    rect metal3 0.35 [expr {$t1 - 0.25}] [expr {$logic(sv1,x) - 0.25}] [expr {$t1 + 0.25}]
    wire metal3 0.3 0.5 $t1 [expr {$logic(ri,x) - 0.5}] $t1
    wire metal3 0.3 [expr {$logic(sv2,x) - 0.5}] $t2 [expr {$logic(sn2,x) - 0.5}] $t2
    bar metal2 0.26 $preamp(cle_x) [expr {$t2 - 0.19}] $preamp(cle_x) $preamp(edge)

    # NAND outputs, the PMOS drains joined on metal1 and taken down past the NMOS drain
    set sel(selvb) 35.4
    set sel(selv) 36.1
    set sel(seln) 36.1
    set sel(selnb) 37.0
    foreach {p n name} {sv1p sv1n selvb sn1p sn1n selnb} {
        set track $sel($name)
        set px [sd_x $p 1]
        set nx [sd_x $n 0]
        via1 $px [sd_y $p 1]
        via1 $nx [sd_y $n 0]
        path metal2 0.26 $px [sd_y $p 1] $px 39.9 $nx 39.9 $nx $track
        via2 $nx $track
        set out($name) $px
        set drop($name) $nx
    }
    via2 $out(selvb) $t3
    wire metal3 0.3 $out(selvb) $t3 [expr {$logic(svi,x) - 0.5}] $t3
    via2 $out(selnb) $t1
    wire metal3 0.3 $out(selnb) $t1 [expr {$logic(sni,x) - 0.5}] $t1

    # inverter outputs
    set drop(selv) [sd_x svip 1]
    set drop(seln) [sd_x snip 1]
    foreach {name track} [list svi $sel(selv) ri $t3 sni $sel(seln)] {
        set x [sd_x ${name}p 1]
        via1 $x [sd_y ${name}p 1]
        via1 [sd_x ${name}n 1] [sd_y ${name}n 1]
        wire metal2 0.26 $x [sd_y ${name}p 1] $x [expr {min($track, [sd_y ${name}n 1])}]
        via2 $x $track
    }
    wire metal3 0.3 [sd_x rip 1] $t3 [expr {$logic(sn1,x) - 0.5}] $t3

    # select lines down to the switch gates, whose pads sit just above the SN track
    set gy [gate_bar mvp top]
    via1 [sd_x mvp 1] $gy
    set gates [list selvb [sd_x mvp 1] $gy selvb [pad_via mvg top 30.45] 30.45 \
                   selv [pad_via mvn1 top 30.6] 30.6 selv [pad_via mvn2 top 30.6] 30.6 \
                   seln [pad_via mnn top 30.45] 30.45 selnb [pad_via mnp top 30.45] 30.45]
    foreach net {selvb selv seln selnb} {
        set xs [list $drop($net)]
        foreach {name x low} $gates { if {$name eq $net} { lappend xs $x } }
        wire metal3 0.3 [tcl::mathfunc::min {*}$xs] $sel($net) [tcl::mathfunc::max {*}$xs] $sel($net)
    }
    foreach {net x low} $gates {
        via2 $x $sel($net)
        wire metal2 0.26 $x $low $x $sel($net)
    }

    # settle block between SRN and SRV: the inverter, the NMOS pair, the PMOS pair
    set xl 22.0
    set xr 25.0
    set y 27.6
    device mwin sky130_fd_pr__nfet_01v8 $xl $y w 0.42 l 0.15 nf 1 guard 1 topc 0
    device mwip sky130_fd_pr__pfet_01v8 $xr $y w 0.84 l 0.15 nf 1 guard 1 topc 0
    lassign [lindex [gates mwin bottom] 0] x1 y1
    lassign [lindex [gates mwip bottom] 0] x2 y2
    set bar $y1
    path metal1 0.23 $x1 $y1 23.6 $y1 23.6 $y2 $x2 $y2
    column_link mwin 1 mwip 0
    set settleb [sd_y mwip 0]
    foreach {name column} {mwin 0 mwip 1} {
        lassign [strap_tap $name top] x1 sy
        wire metal1 0.23 [sd_x $name $column] [sd_y $name $column] [sd_x $name $column] $sy
    }
    via123 $preamp(settle_vss_x) [lindex [tap_side mwin top] 1]
    via123 $preamp(settle_vdd_x) [lindex [tap_side mwip top] 1]

    set y 31.6
    device mwn sky130_fd_pr__nfet_01v8 $xl $y w 2 l 0.15 nf 1 guard 1
    device mwvn sky130_fd_pr__nfet_01v8 $xr $y w 2 l 0.15 nf 1 guard 1
    set lower [lindex [gates mwn bottom] 0 1]
    wire metal1 0.23 $xl $lower $xr $lower
    foreach name {mwn mwvn} { pad_patch $name top }
    set sy [strap_line top {mwn mwvn}]
    via123 [expr {$preamp(settle_vss_x) + 0.4}] $sy
    foreach {name column track} {mwn 0 32.1 mwn 1 31.1 mwvn 0 31.1 mwvn 1 32.1} {
        via1 [sd_x $name $column] $track
    }
    wire metal2 0.26 $preamp(srn_x) 32.1 [sd_x mwn 0] 32.1
    wire metal2 0.26 [sd_x mwvn 1] 32.1 $preamp(srv_x) 32.1
    wire metal2 0.26 [sd_x mwn 1] 31.1 [sd_x mwvn 0] 31.1

    set y 36.0
    device mwp sky130_fd_pr__pfet_01v8_lvt 23.5 $y w 2 l 0.35 nf 2 guard 1
    set gy [gate_bar mwp bottom]
    pad_patch mwp top
    lassign [strap_tap mwp top] x1 sy
    wire metal1 0.29 $x1 $sy $preamp(settle_vdd_x) $sy
    via123 $preamp(settle_vdd_x) $sy
    foreach {column track} {0 36.5 1 35.5 2 36.5} { via1 [sd_x mwp $column] $track }
    wire metal2 0.26 $preamp(srn_x) 36.5 [sd_x mwp 0] 36.5
    wire metal2 0.26 [sd_x mwp 2] 36.5 $preamp(srv_x) 36.5

    # SETTLE up the middle, SETTLEB on metal3 beside it, VMID to both pairs
    set x 23.0
    via2 $x $settle_y
    via1 $x $bar
    via1 $x $lower
    wire metal2 0.26 $x $settle_y $x $lower
    set x 23.5
    via12 $x $settleb
    via12 $x $gy
    wire metal3 0.3 $x $settleb $x $gy
    set x 24.0
    via2 $x $vmid_y
    path metal2 0.26 $x $vmid_y $x 35.5 [sd_x mwp 1] 35.5

    # the sense nets and CLE at the block edges, the controls and supplies on the channel rails
    pin SN metal2 -0.45 $preamp(sn_y)
    pin SRN metal2 $preamp(srn_x) [expr {$preamp(edge) - 0.1}]
    pin SRV metal2 $preamp(srv_x) [expr {$preamp(edge) - 0.1}]
    pin CLE metal2 $preamp(cle_x) [expr {$preamp(edge) - 0.1}]
    foreach {net x y} $preamp(lanes) { pin $net metal3 $x $y }
    pin VDD metal3 $preamp(vdd_x) $preamp(vdd_y)
    pin VSS metal3 $preamp(vss_x) $preamp(vss_y)
}
