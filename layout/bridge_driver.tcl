proc draw_bridge_driver {} {
    global dev port_index current stdpin mark
    set port_index 0
    set current bridge_driver
    load bridge_driver -silent

    # logic row with taps, one between buf_1 and nand2_1 to part their pin drops
    set x_end [cell_row 0 0 {
        {tapvpwrvgnd_1 tap_left} {buf_1 xlate} {tapvpwrvgnd_1 tap_mid} {nand3_1 xsink} {nor3_1 xvdd}
        {inv_4 xsink_on} {inv_4 xvdd_on} {tapvpwrvgnd_1 tap_right}
    }]

    # tracks above and below the row
    set y_sink_off 3.6
    set y_vdd_off 4.3
    set y_out 5.0
    set y_late -0.9
    set y_ph -1.6
    set y_rc -2.3
    set y_free -3.0
    set y_short -4.4

    set x1 [cell_drop xsink Y $y_sink_off]
    set x2 [cell_drop xsink_on A $y_sink_off]
    hwire metal3 $y_sink_off [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    set x_sink_off $x1
    set x1 [cell_drop xvdd Y $y_vdd_off]
    set x2 [cell_drop xvdd_on A $y_vdd_off]
    hwire metal3 $y_vdd_off [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    set x_vdd_off $x1
    foreach inst {xsink_on xvdd_on} {
        lassign [cell_via $inst Y] x vy
        vwire metal2 $x $vy $y_out
        set x_on($inst) $x
    }

    set x1 [cell_drop xlate X $y_late]
    cell_drop xsink B $y_late
    set x2 [cell_drop xvdd B $y_late]
    hwire metal3 $y_late [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    cell_drop xsink C $y_ph
    set x2 [cell_drop xvdd A $y_ph]
    set x_rc [cell_drop xlate A $y_rc]
    cell_drop xsink A $y_free
    cell_drop xvdd C $y_short

    # filter resistor folded to the left of the row, both ends at its foot
    set res_nx 8
    # the extractor counts each bend about one width short, so the fingers are lengthened to keep L 107
    set res_l [expr {round((107.0 + ($res_nx - 1) * 0.364) / $res_nx * 100) / 100.0}]
    device sky130_fd_pr__res_high_po_0p35 XR 0 0 w 0.35 l $res_l nx $res_nx snake 1 guard 1
    shift_device XR [expr {-1.0 - [right XR]}] [expr {$y_rc - 1.0 - [top XR]}]
    set y_term [expr {[bottom XR] + 1.645}]
    set x_term_rc [expr {[left XR] + 0.74}]
    set x_term_ph [expr {[right XR] - 0.74}]
    foreach spec [list [list $x_term_rc $y_rc] [list $x_term_ph $y_ph]] {
        lassign $spec x y
        pad mcon $x $y_term 0.17
        via1 $x $y_term
        vwire metal2 $x $y_term $y
        via2 $x $y
    }
    hwire metal3 $y_ph [expr {$x_term_ph - 0.2}] [expr {$x2 + 0.2}] 0.4

    # filter capacitor under the row and SHORT's lines, top plate up on metal4
    device sky130_fd_pr__cap_mim_m3_1 XC 0 0 w 10 l 10
    lassign [cellname property [instance list celldef XC] FIXED_BBOX] fx1 fy1 fx2 fy2
    shift_device XC [expr {0.5 - $dev(XC,x) - $fx1 / 200.0}] [expr {$y_short - 2.0 - $dev(XC,y) - $fy2 / 200.0}]
    set x_cap $dev(XC,x)
    set cap_right [expr {$dev(XC,x) + $fx2 / 200.0}]
    hwire metal3 $y_rc [expr {$x_term_rc - 0.2}] [expr {$x_cap + 0.2}] 0.4
    via3 $x_cap $y_rc
    vwire metal4 $x_cap $dev(XC,y) $y_rc 0.4

    # bottom plate over to the ground rail
    set x_vss [expr {max($cap_right, $x_end) + 1.0}]
    hwire metal3 $dev(XC,y) [expr {$cap_right - 0.5}] [expr {$x_vss + 0.2}] 0.4
    via2 $x_vss $dev(XC,y)
    vwire metal2 $x_vss $dev(XC,y) 0
    via1 $x_vss 0
    hwire metal1 0 [expr {$x_end - 0.2}] [expr {$x_vss + 0.16}] 0.48
    set mark(bridge_driver,vss) [list $x_vss 0]

    # SHORT's two lines run the whole width, so that either driver takes them from its own side
    # a ground line between them keeps either from kicking the other past VSS when it falls
    set x_line_left [expr {[left XR] + 0.2}]
    set x_line_right [expr {$x_vss + 0.8}]
    set y_shield [expr {($y_free + $y_short) / 2.0}]
    foreach y [list $y_free $y_shield $y_short] {
        hwire metal3 $y $x_line_left $x_line_right 0.4
    }
    via2 $x_vss $y_shield
    set mark(bridge_driver,shield_left) [list [expr {$x_line_left + 0.2}] $y_shield]
    set mark(bridge_driver,shield_right) [list [expr {$x_line_right - 0.2}] $y_shield]
    set mark(bridge_driver,free_left) [list [expr {$x_line_left + 0.2}] $y_free]
    set mark(bridge_driver,short_left) [list [expr {$x_line_left + 0.2}] $y_short]

    hwire metal1 2.72 [expr {$x_end - 0.2}] [expr {$x_end + 0.6}] 0.48
    pin VSS metal1 [expr {$x_end + 0.3}] 0
    pin VDD metal1 [expr {$x_end + 0.3}] 2.72
    pin PH metal3 [expr {$x_term_ph - 0.1}] $y_ph
    pin SINK_OFF metal3 $x_sink_off $y_sink_off
    pin VDD_OFF metal3 $x_vdd_off $y_vdd_off
    pin SINK_ON metal2 $x_on(xsink_on) $y_out
    pin VDD_ON metal2 $x_on(xvdd_on) $y_out
    pin SINK_FREE metal3 [expr {$x_line_right - 0.2}] $y_free
    pin SHORT_ON metal3 [expr {$x_line_right - 0.2}] $y_short
}
