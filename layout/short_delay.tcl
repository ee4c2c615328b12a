proc draw_short_delay {} {
    global dev port_index current stdpin mark
    set port_index 0
    set current short_delay
    load short_delay -silent

    # logic row with taps between the buffers' pin drops
    set x_end [cell_row 0 0 {
        {tapvpwrvgnd_1 tap_left} {buf_1 xshort_in} {tapvpwrvgnd_1 tap_inner} {buf_1 xshort_late} {tapvpwrvgnd_1 tap_mid}
        {nor2_1 xsink_free} {and2_1 xshort_on} {tapvpwrvgnd_1 tap_right}
    }]

    # outputs above the row, inputs below
    set y_free 3.6
    set y_on 5.0
    set y_fast -0.9
    set y_late -1.6
    set y_rc -2.3
    set y_short -3.0

    lassign [cell_via xsink_free Y] x_free vy
    vwire metal2 $x_free $vy $y_free
    via2 $x_free $y_free
    lassign [cell_via xshort_on X] x_on vy
    vwire metal2 $x_on $vy $y_on
    via2 $x_on $y_on

    set x1 [cell_drop xshort_in X $y_fast]
    cell_drop xsink_free A $y_fast
    set x_fast_end [cell_drop xshort_on A $y_fast]
    set x1 [cell_drop xshort_late X $y_late]
    cell_drop xsink_free B $y_late
    set x2 [cell_drop xshort_on B $y_late]
    hwire metal3 $y_late [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    set x_rc [cell_drop xshort_late A $y_rc]
    set x_short [cell_drop xshort_in A $y_short]
    hwire metal3 $y_short [expr {$x_short - 0.35}] [expr {$x_short + 0.35}] 0.4

    # filter resistor folded to the left of the row, both ends at its foot
    set res_nx 8
    # the extractor counts each bend about one width short, so the fingers are lengthened to keep L 107
    set res_l [expr {round((107.0 + ($res_nx - 1) * 0.364) / $res_nx * 100) / 100.0}]
    device sky130_fd_pr__res_high_po_0p35 XR 0 0 w 0.35 l $res_l nx $res_nx snake 1 guard 1
    shift_device XR [expr {-1.0 - [right XR]}] [expr {$y_rc - 1.0 - [top XR]}]
    set y_term [expr {[bottom XR] + 1.645}]
    set x_term_rc [expr {[left XR] + 0.74}]
    set x_term_fast [expr {[right XR] - 0.74}]
    foreach spec [list [list $x_term_rc $y_rc] [list $x_term_fast $y_fast]] {
        lassign $spec x y
        pad mcon $x $y_term 0.17
        via1 $x $y_term
        vwire metal2 $x $y_term $y
        via2 $x $y
    }
    hwire metal3 $y_fast [expr {$x_term_fast - 0.2}] [expr {$x_fast_end + 0.2}] 0.4

    # filter capacitor under the row, top plate up on metal4
    device sky130_fd_pr__cap_mim_m3_1 XC 0 0 w 10 l 10
    lassign [cellname property [instance list celldef XC] FIXED_BBOX] fx1 fy1 fx2 fy2
    shift_device XC [expr {0.5 - $dev(XC,x) - $fx1 / 200.0}] [expr {$y_rc - 2.5 - $dev(XC,y) - $fy2 / 200.0}]
    set x_cap $dev(XC,x)
    set cap_right [expr {$dev(XC,x) + $fx2 / 200.0}]
    hwire metal3 $y_rc [expr {$x_term_rc - 0.2}] [expr {max($x_cap, $x_rc) + 0.2}] 0.4
    via3 $x_cap $y_rc
    vwire metal4 $x_cap $dev(XC,y) $y_rc 0.4

    # bottom plate over to the ground rail
    set x_vss [expr {max($cap_right, $x_end) + 1.0}]
    hwire metal3 $dev(XC,y) [expr {$cap_right - 0.5}] [expr {$x_vss + 0.2}] 0.4
    via2 $x_vss $dev(XC,y)
    vwire metal2 $x_vss $dev(XC,y) 0
    via1 $x_vss 0
    hwire metal1 0 [expr {$x_end - 0.2}] [expr {$x_vss + 0.16}] 0.48
    set mark(short_delay,vss) [list $x_vss 0]

    # output tracks across the cell, so the bridge takes them from either side, a ground line between them
    set x_left [expr {[left XR] + 0.2}]
    set x_right [expr {$x_vss + 0.8}]
    set y_shield [expr {($y_free + $y_on) / 2.0}]
    foreach y [list $y_free $y_shield $y_on] {
        hwire metal3 $y $x_left $x_right 0.4
    }
    vwire metal1 $x_vss 0 $y_shield
    via1 $x_vss $y_shield
    via2 $x_vss $y_shield

    hwire metal1 2.72 [expr {$x_end - 0.2}] [expr {$x_end + 0.6}] 0.48
    pin VSS metal1 [expr {$x_end + 0.3}] 0
    pin VDD metal1 [expr {$x_end + 0.3}] 2.72
    pin SHORT metal3 $x_short $y_short
    pin SINK_FREE metal3 $x_left $y_free
    pin SHORT_ON metal3 $x_left $y_on
    set mark(short_delay,free_right) [list $x_right $y_free]
    set mark(short_delay,on_right) [list $x_right $y_on]
}
