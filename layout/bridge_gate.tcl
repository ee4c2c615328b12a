proc draw_bridge_gate {} {
    global dev port_index current hv_gap bbox mark
    set port_index 0
    set current bridge_gate
    load bridge_gate -silent

    # level shifter on the left, switch pair to its right
    put level_shifter shift 0 0
    lassign [inst_box shift] - ls_bottom ls_right ls_top
    set y_vss [inst_y shift VSS]
    device sky130_fd_pr__nfet_g5v0d10v5 MN 0 0 w 10 l 0.5 nf 2 guard 1 viagb 60
    shift_device MN [expr {$ls_right + $hv_gap - [left MN]}] [expr {$y_vss - [bottom MN]}]
    set y_dev $dev(MN,y)
    device sky130_fd_pr__pfet_g5v0d10v5 MP 0 0 w 10 l 0.5 nf 4 guard 1 viagt 60
    shift_device MP [expr {[right MN] + $hv_gap - [left MP]}] [expr {$y_dev - $dev(MP,y)}]
    ring_metal MN -1
    hwire metal1 $y_vss [inst_x shift VSS] [expr {[left MN] + 0.2}] 0.23
    set y_ring [ring_metal MP 1]

    # A and B across both devices
    set y_a [expr {$y_dev + 2.5}]
    set y_b [expr {$y_dev - 2.5}]
    set x1 [stripe_x MN 0]
    set x2 [expr {[right MP] + 0.8}]
    hwire metal2 $y_a $x1 $x2 0.5
    hwire metal2 $y_b $x1 $x2 0.5
    foreach name {MN MP} {
        for {set k 0} {$k <= $dev($name,nf)} {incr k} {
            stripe_via $name $k [expr {$k % 2 ? $y_b : $y_a}]
        }
    }

    # ON to both the shifter and the switch gate, OFF to the shifter
    gate_strip MN -1
    gate_strip MP -1
    set y_on [expr {$ls_bottom - 1.0}]
    set y_off [expr {$ls_bottom - 2.0}]
    lassign [port_at shift IN] - x_in y_in
    lassign [port_at shift INB] - x_inb
    set x_mn [finger_x MN 0]
    set y_mn_gate [gate_via MN 0 -1]
    vwire metal2 $x_in $y_on $y_in
    vwire metal2 $x_mn $y_on $y_mn_gate
    via2 $x_in $y_on
    via2 $x_mn $y_on
    hwire metal3 $y_on [expr {$x_in - 0.2}] [expr {$x_mn + 0.2}] 0.4
    vwire metal2 $x_inb $y_off $y_in
    pad metal2 $x_inb $y_off 0.32
    set mark(bridge_gate,on) [list $x_in $y_on]

    # shifter output over the switch on metal4, down to the p-gate
    lassign [port_at shift OUT] - x_out y_out
    set x_mp [finger_x MP 1]
    set y_mp_gate [gate_via MP 1 -1]
    via2 $x_mp $y_mp_gate
    via3 $x_out $y_out
    via3 $x_mp $y_out
    hwire metal4 $y_out [expr {$x_out - 0.2}] [expr {$x_mp + 0.2}] 0.4
    vwire metal3 $x_mp $y_mp_gate $y_out 0.4

    # VDD up between the shifter's outputs, VWELL over to the p ring
    lassign [port_at shift VDD] - x_vdd y_vdd
    set y_vdd_pin [expr {$ls_top + 1.0}]
    via2 $x_vdd $y_vdd
    vwire metal3 $x_vdd $y_vdd $y_vdd_pin 0.4
    lassign [port_at shift VWELL] - - y_well
    set x_well [expr {$x_vdd + 2.0}]
    set x_ring [expr {[right MP] - 0.5}]
    via1 $x_well $y_well
    via1 $x_ring $y_ring
    hwire metal2 $y_well $x_well [expr {$x_ring + 0.15}]
    vwire metal2 $x_ring $y_well $y_ring

    pin VSS metal1 [expr {[left MN] + 1.0}] $y_vss
    pin VWELL metal1 $x_ring $y_ring
    pin VDD metal3 $x_vdd $y_vdd_pin
    pin ON metal3 [expr {($x_in + $x_mn) / 2.0}] $y_on
    pin OFF metal2 $x_inb $y_off
    pin A metal2 $x2 $y_a
    pin B metal2 $x2 $y_b
}
