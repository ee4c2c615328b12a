proc draw_level_shifter {} {
    global dev port_index current hv_gap hv_ntap_gap
    set port_index 0
    set current level_shifter
    load level_shifter -silent
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5

    # pull-downs outside, cascodes inside, rings on VSS
    set specs {}
    foreach name {MN1 MC1 MC2 MN2} {
        lappend specs [list $nfet $name w 4 l 0.5 nf 1 guard 1 viagb 60]
    }
    set nrow [abut_row 0 0 $specs $hv_ntap_gap]
    shift_all $nrow [expr {-([left MN1] + [right MN2]) / 2.0}] 0
    set y_vss [ring_metal $nrow -1]

    # cross-coupled loads above, spaced as the row below so the drains line up
    set y_p [expr {[top MN1] + $hv_gap + 1.51}]
    set prow [abut_row 0 $y_p [list \
        [list $pfet MP1 w 1 l 2 nf 1 guard 1 viagt 60] \
        [list $pfet MP2 w 1 l 2 nf 1 guard 1 viagt 60]] $hv_ntap_gap]
    shift_all $prow [expr {-([left MP1] + [right MP2]) / 2.0}] [expr {$y_p - $dev(MP1,y)}]
    set y_p $dev(MP1,y)
    set y_vwell [ring_metal $prow 1]

    # sources on the rings
    ring_tie MN1 0 -1
    ring_tie MN2 1 1
    ring_tie MP1 0 -1
    ring_tie MP2 1 1

    # internal nodes between pull-down and cascode
    set y_mid 0.4
    foreach pair {{MN1 1 MC1 0} {MC2 1 MN2 0}} {
        lassign $pair a ka b kb
        stripe_via $a $ka $y_mid
        stripe_via $b $kb $y_mid
        hwire metal2 $y_mid [stripe_x $a $ka] [stripe_x $b $kb]
    }

    # cascode gates on VDD
    gate_strip {MC1 MC2} 1
    set y_vdd [expr {[gate_y MC1 1] + 0.05}]
    via1 0 $y_vdd

    # OUT and its complement up to the loads, crossing to the opposite gates
    set y_low 1.2
    set y_gate_low [gate_via MP2 0 -1]
    set y_gate_high [gate_via MP1 0 1]
    set x_out [stripe_x MC1 1]
    set x_outb [stripe_x MC2 0]
    foreach spec [list [list MC1 1 MP1 1 $y_gate_low MP2] [list MC2 0 MP2 0 $y_gate_high MP1]] {
        lassign $spec low kl high kh y_cross gate
        set x [stripe_x $low $kl]
        stripe_via $low $kl $y_low
        via2 $x $y_low
        stripe_via $high $kh $y_p
        via2 $x $y_p
        via2 $x $y_cross
        vwire metal3 $x $y_low [expr {max($y_p, $y_cross)}] 0.4
        hwire metal2 $y_cross $x [finger_x $gate 0]
    }

    # inputs below the pull-downs
    set y_in [gate_via MN1 0 -1]
    gate_via MN2 0 -1

    pin VSS metal1 0 $y_vss
    pin VWELL metal1 0 $y_vwell
    pin VDD metal2 0 $y_vdd
    pin IN metal2 [finger_x MN1 0] $y_in
    pin INB metal2 [finger_x MN2 0] $y_in
    pin OUT metal3 $x_out [expr {($y_low + $y_p) / 2.0}]
}
