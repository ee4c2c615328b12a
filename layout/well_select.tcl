# via2 narrowed across a drop, so drops can sit at the kit cells' pin pitch
proc drop_via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    pad metal3 $x $y 0.37
    pad via2 $x $y 0.28
}

# channel tracks on metal3, one a net; drops on metal2 join them at via2
proc track_drop {net x y} {
    global track span
    via1 $x $y
    vwire metal2 $x $y $track($net)
    drop_via2 $x $track($net)
    lassign $span($net) x1 x2
    set span($net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

proc draw_tracks {} {
    global track span
    foreach net [array names span] {
        lassign $span($net) x1 x2
        if {$x1 < $x2} {
            hwire metal3 $track($net) [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
        }
    }
}

# stripe or gate drop of a device to its track
proc stripe_drop {name k net} {
    global dev
    track_drop $net [stripe_x $name $k] $dev($name,y)
}

proc gate_drop {name net {dx 0}} {
    global dev
    set y [expr {[gate_y $name 1] + 0.05}]
    set x [expr {[finger_x $name 0] + $dx}]
    track_drop $net $x $y
}

proc draw_well_select {} {
    global dev port_index current hv_gap hv_ntap_gap track span stdpin bbox
    set port_index 0
    set current well_select
    load well_select -silent
    array unset track
    array unset span
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5

    # bias and comparator devices on the lower line, rings at y 0
    set specs [list \
        [list $nfet MBN w 1 l 2 nf 1 guard 1 viagb 60] \
        [list $nfet MT w 8 l 2 nf 1 guard 1 viagb 60] \
        [list $nfet MNA w 4.8 l 2 nf 1 guard 1 viagb 60] \
        [list $nfet MNB w 4.8 l 2 nf 1 guard 1 viagb 60] \
        [list $nfet MCV w 1 l 1 nf 1 guard 1 viagb 60] \
        [list $nfet MCA w 1 l 1 nf 1 guard 1 viagb 60] \
        [list $nfet MCB w 1 l 1 nf 1 guard 1 viagb 60] \
        [list $nfet MHA w 1.6 l 2 nf 1 guard 1 viagb 60] \
        [list $nfet MEA w 1 l 0.5 nf 1 guard 1 viagb 60] \
        [list $nfet MHB w 1.6 l 2 nf 1 guard 1 viagb 60] \
        [list $nfet MEB w 1 l 0.5 nf 1 guard 1 viagb 60]]
    set nrow [abut_row 0 0 $specs $hv_ntap_gap]
    foreach name $nrow {
        shift_device $name 0 [expr {-[bottom $name]}]
    }
    set y_top 0
    foreach name $nrow {
        set y_top [expr {max($y_top, [top $name])}]
    }
    hwire metal1 [bottom MBN] [expr {[left MBN] + 0.1}] [expr {[right MEB] - 0.1}] 0.23

    set x [expr {[right MEB] + 3.0}]
    device sky130_fd_pr__pfet_01v8 MBP 0 0 w 0.42 l 10 nf 1 guard 1
    shift_device MBP [expr {$x - [left MBP]}] [expr {-[bottom MBP]}]
    set lvt sky130_fd_pr__pfet_01v8_lvt
    set prow [abut_row [expr {[right MBP] + $hv_gap}] 0 [list \
        [list $lvt MPA w 2 l 0.5 nf 1 guard 1] \
        [list $lvt MQA w 2 l 0.5 nf 1 guard 1] \
        [list $lvt MPB w 2 l 0.5 nf 1 guard 1] \
        [list $lvt MQB w 2 l 0.5 nf 1 guard 1]]]
    foreach name $prow {
        shift_device $name 0 [expr {-[bottom $name]}]
    }
    foreach name [concat $nrow MBP $prow] {
        set y_top [expr {max($y_top, [top $name])}]
    }
    set lower_right [right MQB]

    # channel tracks above the lower line
    set nets {VSS net1 net2 net3 net4 net5 net6 net7 net8 net9 net10 net11 net12 hya hyb VDD ELA ELB VWELL}
    set y [expr {$y_top + 1.0}]
    foreach net $nets {
        set track($net) $y
        set span($net) {1e9 -1e9}
        set y [expr {$y + 0.8}]
    }
    set y_upper [expr {$y + 1.0}]

    # sources on the rings, the rest up to the channel
    foreach name {MBN MT MNA MNB} {
        ring_tie $name 0 -1
    }
    foreach spec {
        {MBN net1 net1} {MT net2 net1} {MNA net5 net1} {MNB net6 net1}
    } {
        lassign $spec name drain gate
        stripe_drop $name 1 $drain
        gate_drop $name $gate
    }
    foreach spec {{MCV VDD VDD} {MCA net3 ELA} {MCB net4 ELB}} {
        lassign $spec name drain gate
        stripe_drop $name 0 net2
        stripe_drop $name 1 $drain
        gate_drop $name $gate
    }

    # hysteresis legs, which add pull-down on a mirror output once it has fallen
    foreach spec {{MHA MEA hya net5 net7} {MHB MEB hyb net6 net9}} {
        lassign $spec leg switch mid above off
        stripe_drop $leg 0 $mid
        stripe_drop $leg 1 $above
        gate_drop $leg net1
        ring_tie $switch 0 -1
        stripe_drop $switch 1 $mid
        gate_drop $switch $off -0.2
    }

    ring_tie MBP 0 -1
    stripe_drop MBP 1 net1
    gate_drop MBP VSS
    foreach spec {{MPA net3 net3} {MQA net5 net3} {MPB net4 net4} {MQB net6 net4}} {
        lassign $spec name drain gate
        ring_tie $name 0 -1
        stripe_drop $name 1 $drain
        gate_drop $name $gate -0.2
    }
    # the p rings join VDD through their own n-well, and MBN's ring carries VSS
    set x_ring_vdd [expr {[left MBP] + 0.6}]
    pad mcon $x_ring_vdd [bottom MBP] 0.17
    track_drop VDD $x_ring_vdd [bottom MBP]
    track_drop VSS [expr {[left MBN] + 0.6}] [bottom MBN]
    hwire locali [bottom MPA] [expr {[right MBP] - 0.1}] [expr {[left MPA] + 0.1}] 0.17

    # logic row on the upper line, past the lower line
    set x0 [expr {$lower_right + 3.0}]
    set x_end [cell_row $x0 $y_upper {
        {tapvpwrvgnd_1 tap1} {inv_1 xoff_a} {inv_1 xon_a} {tapvpwrvgnd_1 tap2}
        {inv_1 xoff_b} {inv_1 xon_b} {tapvpwrvgnd_1 tap3} {inv_1 xoff_v}
        {nor2_1 xon_v} {tapvpwrvgnd_1 tap4}
    }]
    foreach spec {
        {xoff_a A net5} {xoff_a Y net7} {xon_a A net7} {xon_a Y net8}
        {xoff_b A net6} {xoff_b Y net9} {xon_b A net9} {xon_b Y net10}
        {xon_v A net8} {xon_v B net10} {xoff_v A net11} {xoff_v Y net12}
    } {
        lassign $spec inst name net
        lassign [cell_via $inst $name] x vy
        vwire metal2 $x $vy $track($net)
        drop_via2 $x $track($net)
        lassign $span($net) x1 x2
        set span($net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }

    # the nor output shares its column with B, so it leaves over the row's end
    lassign [cell_via xon_v Y] x vy
    set y_jog [expr {$y_upper + 3.4}]
    set x_jog [expr {$x_end + 0.8}]
    vwire metal2 $x $vy $y_jog
    via2 $x $y_jog
    hwire metal3 $y_jog [expr {$x - 0.2}] [expr {$x_jog + 0.2}] 0.4
    via2 $x_jog $y_jog
    vwire metal2 $x_jog $track(net11) $y_jog
    via2 $x_jog $track(net11)
    lassign $span(net11) x1 x2
    set span(net11) [list [expr {min($x1, $x_jog)}] [expr {max($x2, $x_jog)}]]

    # rails down to the channel from two taps
    set x [expr {[lindex $stdpin(xoff_a,A) 0] - 0.445 - 0.23}]
    track_drop VSS $x $y_upper
    set x [expr {[lindex $stdpin(xoff_b,A) 0] - 0.445 - 0.23}]
    track_drop VDD $x [expr {$y_upper + 2.72}]

    # three shifters, each with its well switch to the right
    set x [expr {$x_jog + 2.0}]
    lassign $bbox(level_shifter) lx1 ly1 lx2 ly2
    set ls_width [expr {($lx2 - $lx1) / 200.0}]
    set i 0
    foreach spec {{a net8 net7 ELA} {b net10 net9 ELB} {v net11 net12 VDD}} {
        lassign $spec tag in inb out
        incr i
        set inst shift_$tag
        put level_shifter $inst [expr {$x - $lx1 / 200.0}] [expr {$y_upper - $ly1 / 200.0}]
        foreach {name net} [list IN $in INB $inb] {
            lassign [port_at $inst $name] - px py
            vwire metal2 $px $py $track($net)
            via2 $px $track($net)
            lassign $span($net) x1 x2
            set span($net) [list [expr {min($x1, $px)}] [expr {max($x2, $px)}]]
        }
        lassign [port_at $inst VDD] - px py
        track_drop VDD $px $py
        lassign [port_at $inst VSS] - px py
        track_drop VSS [expr {$px - 2.8}] $py
        lassign [port_at $inst VWELL] - x_well y_well
        set x_well [expr {$x_well + 2.0}]

        set name MS[string toupper $tag]
        lassign [inst_box $inst] - - ls_right
        device $pfet $name 0 0 w 10 l 0.5 nf 1 guard 1 viagb 60
        shift_device $name [expr {$ls_right + $hv_gap - [left $name]}] [expr {$y_upper - [bottom $name]}]
        ring_tie $name 0 -1
        stripe_drop $name 1 $out
        set y_ring [ring_metal $name -1]
        set x_ring [expr {[left $name] + 0.4}]
        track_drop VWELL $x_ring $y_ring
        via1 $x_well $y_well
        hwire metal2 $y_well $x_well [expr {$x_ring + 0.15}]
        vwire metal2 $x_ring $y_ring $y_well

        # shifter output over on metal4 to the switch gate
        lassign [port_at $inst OUT] - x_out y_out
        set x_gate [finger_x $name 0]
        set y_gate [expr {[gate_y $name 1] + 0.05}]
        via1 $x_gate $y_gate
        via2 $x_gate $y_gate
        via3 $x_gate $y_out
        via3 $x_out $y_out
        vwire metal3 $x_gate $y_out $y_gate 0.4
        hwire metal4 $y_out [expr {$x_out - 0.2}] [expr {$x_gate + 0.2}] 0.4
        set x [expr {[right $name] + $hv_gap}]
    }

    draw_tracks
    foreach net {VDD VSS ELA ELB VWELL} {
        lassign $span($net) x1
        pin $net metal3 $x1 $track($net)
    }
}
