# via2 narrowed across a drop, so drops can sit at the kit cells' pin pitch
proc drop_via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    pad metal3 $x $y 0.37
    pad via2 $x $y 0.28
}

# channel tracks on metal3, one a net; drops on metal2 join them at via2
proc track_drop {net x y} {
    via1 $x $y
    metal2_drop $net $x $y
}

proc metal2_drop {net x y} {
    global track span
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

# stripe ka of a to stripe kb of b on metal2, along a's centre line and then up or down b's stripe
proc stripe_link {a ka b kb} {
    global dev
    set xa [stripe_x $a $ka]
    set xb [stripe_x $b $kb]
    set ya $dev($a,y)
    set yb $dev($b,y)
    via1 $xa $ya
    via1 $xb $yb
    if {$xa != $xb} {
        hwire metal2 $ya [expr {min($xa, $xb) - 0.15}] [expr {max($xa, $xb) + 0.15}]
    }
    if {$ya != $yb} {
        vwire metal2 $xb $ya $yb
    }
}

# both plates of a MIM capacitor down to their tracks below it, the top plate on metal4
# and the bottom plate on its own metal3 past the contact strip
proc cap_drops {name top bottom} {
    global dev
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    set y_low [expr {$dev($name,y) + $fy1 / 200.0}]
    # the landing pads keep 1.34 um from the capm, as the MIM rules ask of any other metal3
    set y [expr {$y_low - 1.4}]
    set x_top [expr {$dev($name,x) + ($fx1 + $fx2) / 400.0}]
    set x_bottom [expr {$dev($name,x) + $fx2 / 200.0 + 1.2}]
    vwire metal4 $x_top $y $dev($name,y) 0.4
    via3 $x_top $y
    via2 $x_top $y
    pad metal3 $x_top $y 0.5
    metal2_drop $top $x_top $y
    vwire metal3 $x_bottom $y [expr {$y_low + 0.5}] 0.4
    via2 $x_bottom $y
    pad metal3 $x_bottom $y 0.5
    metal2_drop $bottom $x_bottom $y
}

# outline of a MIM capacitor's bottom plate, with its contact strip
proc cap_box {name} {
    global dev
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx1 fy1 fx2 fy2
    return [list [expr {$dev($name,x) + $fx1 / 200.0}] [expr {$dev($name,y) + $fy1 / 200.0}] \
        [expr {$dev($name,x) + $fx2 / 200.0 + 1.46}] [expr {$dev($name,y) + $fy2 / 200.0}]]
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
    set lvt sky130_fd_pr__pfet_01v8_lvt

    # bias, comparator, keeper and hysteresis devices on the lower line, rings at y 0
    set specs {}
    foreach spec {
        {MBN 8 4} {MT 4 4} {MCV 1 1} {MCA 1 1} {MCB 1 1}
        {MNA 3.2 4} {MKA 0.5 4} {MHA 1 4} {MEA 1 0.5}
        {MNB 3.2 4} {MKB 0.5 4} {MHB 1 4} {MEB 1 0.5}
    } {
        lassign $spec name w l
        lappend specs [list $nfet $name w $w l $l nf 1 guard 1 viagb 60]
    }
    set nrow [abut_row 0 0 $specs $hv_ntap_gap]
    foreach name $nrow {
        shift_device $name 0 [expr {-[bottom $name]}]
    }
    hwire metal1 0 [expr {[left MBN] + 0.1}] [expr {[right MEB] - 0.1}] 0.23

    set specs {}
    foreach name {MPA MQA MPB MQB} {
        lappend specs [list $lvt $name w 2 l 4 nf 1 guard 1]
    }
    set prow [abut_row [expr {[right MEB] + $hv_gap}] 0 $specs]
    foreach name $prow {
        shift_device $name 0 [expr {-[bottom $name]}]
    }
    set y_top 0
    foreach name [concat $nrow $prow] {
        set y_top [expr {max($y_top, [top $name])}]
    }
    set lower_right [right MQB]

    # channel tracks above the lower line
    # VSS, VDD, ELA, ELB and VWELL must climb in this order, because hbridge turns them up
    # side by side past the cell's right edge
    # WAKE and wake_b are kept apart by VDD: side by side, WAKE's edge kicked wake_b 0.1 V past the rails
    set nets {
        mirror_a mirror_b off_a off_b nbias tail above_a above_b VSS wake_b VDD WAKE
        ELA ELB on_a on_b on_v off_v VWELL
    }
    set y [expr {$y_top + 1.0}]
    foreach net $nets {
        set track($net) $y
        set span($net) {1e9 -1e9}
        set y [expr {$y + 0.8}]
    }
    set y_upper [expr {$y + 1.6}]

    # sources on the rings, the rest up to the channel
    foreach name {MBN MT MNA MNB MKA MKB MHA MHB} {
        ring_tie $name 0 -1
    }
    foreach spec {
        {MBN nbias nbias} {MT tail nbias} {MNA above_a nbias} {MNB above_b nbias}
        {MKA mirror_a nbias} {MKB mirror_b nbias}
    } {
        lassign $spec name drain gate
        stripe_drop $name 1 $drain
        gate_drop $name $gate
    }
    foreach spec {{MCV VDD VDD} {MCA mirror_a ELA} {MCB mirror_b ELB}} {
        lassign $spec name drain gate
        stripe_drop $name 0 tail
        stripe_drop $name 1 $drain
        gate_drop $name $gate
    }

    # hysteresis legs, the switch above the bias device and joined to it beside the rings
    foreach spec {{MHA MEA above_a off_a} {MHB MEB above_b off_b}} {
        lassign $spec leg switch above off
        gate_drop $leg nbias
        stripe_link $leg 1 $switch 0
        stripe_drop $switch 1 $above
        gate_drop $switch $off -0.2
    }

    foreach spec {{MPA mirror_a mirror_a} {MQA above_a mirror_a} {MPB mirror_b mirror_b} {MQB above_b mirror_b}} {
        lassign $spec name drain gate
        ring_tie $name 0 -1
        stripe_drop $name 1 $drain
        gate_drop $name $gate
    }

    # the p rings join VDD through a contact of their own, and MBN's ring carries VSS
    set x_ring_vdd [expr {[left MPA] + 0.6}]
    pad mcon $x_ring_vdd [bottom MPA] 0.17
    track_drop VDD $x_ring_vdd [bottom MPA]
    track_drop VSS [expr {[left MBN] + 0.6}] [bottom MBN]

    # reference chain folded into rows of three from the top, the WAKE device beside the last one
    set chain {{MR1 MR2 MR3} {MR6 MR5 MR4} {MR7 MR8 MR9} {{} MRW MR10}}
    set n_rows [llength $chain]
    set i 0
    foreach row $chain {
        set col 0
        foreach name $row {
            if {$name ne ""} {
                # each starts far off, because a copy made on top of an identical one is dropped
                device $pfet $name 0 [expr {400 + 4 * $i}] w 0.42 l 19.5 nf 1 guard 1
                incr i
                set b [expr {$n_rows - 1 - [lsearch $chain $row]}]
                set x [expr {(2 * $col + 1) * $dev($name,fx)}]
                set y [expr {$y_upper + (2 * $b + 1) * $dev($name,fy)}]
                shift_device $name [expr {$x - $dev($name,x)}] [expr {$y - $dev($name,y)}]
            }
            incr col
        }
    }
    foreach link {
        {MR1 1 MR2 0} {MR2 1 MR3 0} {MR3 1 MR4 1} {MR4 0 MR5 1} {MR5 0 MR6 1}
        {MR6 0 MR7 0} {MR7 1 MR8 0} {MR8 1 MR9 0} {MR9 1 MR10 1} {MRW 1 MR10 0}
    } {
        stripe_link {*}$link
    }
    ring_tie MR1 0 -1
    ring_tie MRW 0 -1

    # chain gates on VSS down one column, the WAKE gate and nbias straight down
    set x_gates [finger_x MR10 0]
    set y_first 0
    foreach row [lrange $chain 0 end-1] {
        foreach name $row {
            set y [gate_via $name 0 -1]
        }
        set y_first [expr {max($y_first, $y)}]
        hwire metal2 $y [finger_x [lindex $row 0] 0] [finger_x [lindex $row end] 0]
    }
    set y [gate_via MR10 0 -1]
    vwire metal2 $x_gates $y $y_first
    track_drop VSS $x_gates $y
    track_drop wake_b [finger_x MRW 0] [gate_via MRW 0 -1]
    track_drop nbias [stripe_x MRW 1] $dev(MRW,y)
    set x_ring_vdd [expr {[left MRW] + 0.6}]
    pad mcon $x_ring_vdd [bottom MRW] 0.17
    track_drop VDD $x_ring_vdd [bottom MRW]

    # output capacitors in the chain's empty corner, the tail capacitor right of the chain
    # CA and CB sit where their plate drops pass between the lower line's drops
    set corner_y [expr {$y_upper + $dev(MRW,fy)}]
    device sky130_fd_pr__cap_mim_m3_1 CA 5.33 $corner_y w 2 l 2
    device sky130_fd_pr__cap_mim_m3_1 CB 10.33 $corner_y w 2 l 2
    device sky130_fd_pr__cap_mim_m3_1 CT 0 0 w 14 l 14
    lassign [cap_box CT] x1 y1
    shift_device CT [expr {[right MR3] + 1.5 - $x1}] [expr {$y_upper - $y1}]
    cap_drops CA above_a VSS
    cap_drops CB above_b VSS
    cap_drops CT tail VSS
    lassign [cap_box CT] - - ct_right

    # logic row on the upper line, past the lower line and the tail capacitor
    set x0 [expr {max($lower_right, $ct_right) + 3.0}]
    set x_end [cell_row $x0 $y_upper {
        {tapvpwrvgnd_1 tap0} {inv_1 xwake} {tapvpwrvgnd_1 tap1} {inv_1 xoff_a} {inv_1 xon_a}
        {tapvpwrvgnd_1 tap2} {inv_1 xoff_b} {inv_1 xon_b} {tapvpwrvgnd_1 tap3} {inv_1 xoff_v}
        {nor2_1 xon_v} {tapvpwrvgnd_1 tap4}
    }]
    foreach spec {
        {xwake A WAKE} {xwake Y wake_b}
        {xoff_a A above_a} {xoff_a Y off_a} {xon_a A off_a} {xon_a Y on_a}
        {xoff_b A above_b} {xoff_b Y off_b} {xon_b A off_b} {xon_b Y on_b}
        {xon_v A on_a} {xon_v B on_b} {xoff_v A on_v} {xoff_v Y off_v}
    } {
        lassign $spec inst name net
        lassign [cell_via $inst $name] x vy
        metal2_drop $net $x $vy
    }

    # the nor output shares its column with B, so it leaves over the row's end
    lassign [cell_via xon_v Y] x vy
    set y_jog [expr {$y_upper + 3.4}]
    set x_jog [expr {$x_end + 0.8}]
    vwire metal2 $x $vy $y_jog
    via2 $x $y_jog
    hwire metal3 $y_jog [expr {$x - 0.2}] [expr {$x_jog + 0.2}] 0.4
    via2 $x_jog $y_jog
    metal2_drop on_v $x_jog $y_jog

    # rails down to the channel from two taps
    set x [expr {[lindex $stdpin(xoff_a,A) 0] - 0.445 - 0.23}]
    track_drop VSS $x $y_upper
    set x [expr {[lindex $stdpin(xoff_b,A) 0] - 0.445 - 0.23}]
    track_drop VDD $x [expr {$y_upper + 2.72}]

    # three shifters, each with its well switch to the right
    set x [expr {$x_jog + 2.0}]
    lassign $bbox(level_shifter) lx1 ly1 lx2 ly2
    foreach spec {{a on_a off_a ELA} {b on_b off_b ELB} {v on_v off_v VDD}} {
        lassign $spec tag in inb out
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

    # WAKE enters at the cell's left edge
    lassign $span(WAKE) x1 x2
    set span(WAKE) [list 0.4 $x2]
    draw_tracks
    foreach net {VDD VSS VWELL ELA ELB WAKE} {
        lassign $span($net) x1
        pin $net metal3 $x1 $track($net)
    }
}
