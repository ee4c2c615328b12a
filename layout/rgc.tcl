# device sizes, w is per finger
set tail_w 4
set tail_l 1
set tail_units 2
set pair_w 4
set pair_l 2
set pair_pattern {A B B A}
set load_w 1
set load_l 8
set mc_w 5
set mc_l 1
set mc_nf 8
set mk_w 5
set mk_l 0.5
set mk_nf 6
set cc_w 10
set cc_l 10
set ms_w 1
set ms_l 1
set flag_pair_w 5
set flag_pair_l 4
set flag_tail_l 5
# a small MFS, a short MFZ and the hold capacitor MFC keep the second stage within millivolts of VSS at wake
set flag_source_w 1
set flag_source_l 6
set flag_load_w 4
set flag_diode_l 20
set flag_mirror_l 16.8
set flag_gain_w 1
set flag_gain_l 8
set flag_sleep_w 0.42
set flag_sleep_l 0.5
set flag_hold_w 5
set flag_hold_l 3.2

proc draw_rgc {} {
    global tail_w tail_l tail_units pair_w pair_l pair_pattern load_w load_l
    global mc_w mc_l mc_nf mk_w mk_l mk_nf cc_w cc_l ms_w ms_l row_gap hv_gap dev port_index
    global current mark
    global flag_pair_w flag_pair_l flag_tail_l flag_source_l flag_load_w flag_diode_l flag_mirror_l
    global flag_gain_w flag_gain_l flag_source_w flag_sleep_w flag_sleep_l flag_hold_w flag_hold_l
    set port_index 0
    set current rgc
    load rgc -silent
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # A2 input pair between the tail halves, one ring
    set unit_w [expr {double($pair_w) / [llength $pair_pattern] * 2}]
    set tail_unit_w [expr {double($tail_w) / $tail_units}]
    if {$tail_unit_w != $unit_w} {
        error "tail and pair units share one ring, so their widths must match"
    }
    set specs {}
    set tails {}
    for {set i 1} {$i <= $tail_units / 2} {incr i} {
        lappend specs [list $pfet MT_$i w $tail_unit_w l $tail_l nf 1 guard 1 viagt 60]
        lappend tails MT_$i
    }
    set count(A) 0
    set count(B) 0
    set pairs {}
    foreach kind $pair_pattern {
        incr count($kind)
        set name [expr {$kind eq "A" ? "MP1" : "MP2"}]_$count($kind)
        lappend specs [list $pfet $name w $unit_w l $pair_l nf 1 guard 1 viagt 60]
        lappend pairs [list $name $kind]
    }
    for {set i [expr {$tail_units / 2 + 1}]} {$i <= $tail_units} {incr i} {
        lappend specs [list $pfet MT_$i w $tail_unit_w l $tail_l nf 1 guard 1 viagt 60]
        lappend tails MT_$i
    }
    set prow [abut_row 0 0 $specs]
    set x1 [left [lindex $prow 0]]
    set x2 [right [lindex $prow end]]
    set y_vdd [ring_metal $prow 1]

    set y_tail -0.55
    set y_gate 0.0
    set y_diode 0.55
    foreach y [list $y_tail $y_gate $y_diode] {
        hwire metal2 $y $x1 $x2
    }
    foreach name $tails {
        ring_tie $name
        stripe_via $name 1 $y_tail
    }
    foreach pair $pairs {
        lassign $pair name kind
        stripe_via $name 0 $y_tail
        stripe_via $name 1 [expr {$kind eq "A" ? $y_gate : $y_diode}]
    }

    # gate buses above the ring: VBP, SENSE, Y
    set y_vbp [expr {$y_vdd + 0.9}]
    set y_sense [expr {$y_vdd + 1.7}]
    set y_y [expr {$y_vdd + 2.5}]
    set x_pin [expr {$x1 - 1.0}]
    set stubs {}
    foreach name $tails {
        lappend stubs [list $name $y_vbp]
    }
    set ynames {}
    foreach pair $pairs {
        lassign $pair name kind
        if {$kind eq "A"} {
            lappend stubs [list $name $y_sense]
        } else {
            lappend ynames $name
        }
    }
    gate_strip $ynames 1
    lappend stubs [list [lindex $ynames 0] $y_y]
    foreach stub $stubs {
        lassign $stub name y_bus
        set x [finger_x $name 0]
        set y0 [gate_via $name 0 1]
        vwire metal2 $x $y0 $y_bus
        via2 $x $y_bus
    }
    set x_bus_end [expr {max([finger_x [lindex $tails end] 0], [finger_x [lindex $pairs end 0] 0])}]
    foreach y [list $y_vbp $y_sense $y_y] {
        hwire metal3 $y $x_pin $x_bus_end 0.4
    }

    # A2 mirror load below the pair
    set y_load [expr {[bottom [lindex $prow 0]] - $row_gap - $load_w / 2.0 - 0.785}]
    set nrow [abut_row $x1 $y_load [list \
        [list $nfet MN1 w $load_w l $load_l nf 1 guard 1 viagb 60] \
        [list $nfet MN2 w $load_w l $load_l nf 1 guard 1 viagb 60]]]
    set y_shift [expr {[bottom [lindex $prow 0]] - $row_gap - [top MN1]}]
    shift_all $nrow 0 $y_shift
    set y_load $dev(MN1,y)
    set y_vss [ring_metal $nrow -1]
    ring_tie MN1
    ring_tie MN2
    dummy_gate MN1 1 1
    gate_strip $nrow 1
    hwire metal2 $y_load [finger_x [lindex $pairs 0 0] 0] [stripe_x MN2 1]
    stripe_via MN2 1 $y_load

    # MC and MK, the 5 V device in its own ring past the thick-oxide spacing
    set x_vdd [left [lindex $prow end]]
    set y_row [expr {[bottom MN1] - $row_gap}]
    device sky130_fd_pr__nfet_g5v0d10v5 MK $x_vdd 0 w $mk_w l $mk_l nf $mk_nf guard 1
    shift_device MK 0 [expr {$y_row - [top MK]}]
    device sky130_fd_pr__nfet_01v8_lvt MC 0 0 w $mc_w l $mc_l nf $mc_nf guard 1
    shift_device MC [expr {[left MK] - $hv_gap - [right MC]}] [expr {$dev(MK,y) - $dev(MC,y)}]
    set y_x [expr {$dev(MC,y) - 1.0}]
    set y_kd [expr {$dev(MC,y) + 1.0}]
    set x3 [expr {min([left MC], $x1)}]
    set x4 [expr {max([right MK], $x2)}]
    hwire metal2 $y_x [expr {$x3 - 1.0}] [stripe_x MC $mc_nf]
    hwire metal2 $y_kd [stripe_x MC 1] [stripe_x MK [expr {$mk_nf - 1}]]
    hwire metal2 $y_x [stripe_x MK 0] [expr {$x4 + 1.0}]
    for {set k 0} {$k <= $mc_nf} {incr k} {
        stripe_via MC $k [expr {$k % 2 ? $y_kd : $y_x}]
    }
    for {set k 0} {$k <= $mk_nf} {incr k} {
        stripe_via MK $k [expr {$k % 2 ? $y_kd : $y_x}]
    }
    gate_strip MC 1
    gate_strip MK 1

    # compensation capacitor under MC
    device sky130_fd_pr__cap_mim_m3_1 CC 0 0 w $cc_w l $cc_l
    lassign [cellname property [instance list celldef CC] FIXED_BBOX] fx1 fy1 fx2 fy2
    set cc_left [expr {$dev(CC,x) + $fx1 / 200.0}]
    set cc_top [expr {$dev(CC,y) + $fy2 / 200.0}]
    shift_device CC [expr {$x3 - $cc_left}] [expr {[bottom MC] - 2.5 - $cc_top}]
    set cc_top [expr {$dev(CC,y) + $fy2 / 200.0}]

    # GATE from the pair down to MN2, MC and the capacitor top plate
    set x_gate [finger_x [lindex $pairs 0 0] 0]
    set y_mc_gate [expr {[gate_y MC 1] + 0.05}]
    set y_via3 [expr {$cc_top + 1.6}]
    via2 $x_gate $y_gate
    via2 $x_gate $y_load
    via1 $x_gate $y_mc_gate
    via2 $x_gate $y_mc_gate
    vwire metal3 $x_gate $y_via3 $y_gate 0.4
    via3 $x_gate $y_via3
    vwire metal4 $x_gate [expr {$dev(CC,y)}] $y_via3 0.4

    # DIODE from MP2 down to the load gates
    set x_diode [finger_x [lindex $ynames 0] 0]
    set y_load_gate [expr {[gate_y MN1 1] + 0.05}]
    via1 $x_diode $y_load_gate
    via2 $x_diode $y_load_gate
    via2 $x_diode $y_diode
    vwire metal3 $x_diode $y_load_gate $y_diode 0.4

    # VDD from the pair's ring to the MK gates
    set y_mk_gate [expr {[gate_y MK 1] + 0.05}]
    via1 $x_vdd $y_vdd
    via2 $x_vdd $y_vdd
    via1 $x_vdd $y_mk_gate
    via2 $x_vdd $y_mk_gate
    vwire metal3 $x_vdd $y_mk_gate $y_vdd 0.4

    # VSS from the load's ring to the capacitor bottom plate
    set x_vss [expr {$x3 + 1.0}]
    via1 $x_vss $y_vss
    via2 $x_vss $y_vss
    vwire metal3 $x_vss [expr {$cc_top - 0.5}] $y_vss 0.4

    set mark(rgc,vss_join) [list $x_vss [expr {$dev(MC,y) + 2.0}]]
    set mark(rgc,right) [expr {$x4 + 1.0}]

    # sleep switch and its inverter right of the capacitor
    # the row sits 4 um further down for its own height and the marker's overhang, so it keeps hv_gap from MK
    # the plate's contact strip reaches 1.5 um past the capacitor's outline
    set cc_right [expr {$dev(CC,x) + $fx2 / 200.0}]
    set y_row [expr {[bottom MK] - $hv_gap - 4.0}]
    device $nfet MS1 0 0 w $ms_w l $ms_l nf 1 guard 1 viagb 60
    shift_device MS1 [expr {$cc_right + 2.0 - [left MS1]}] [expr {$y_row - [bottom MS1]}]
    set x_row [expr {[right MS1] + 1.2}]
    cell_row $x_row $y_row {{tapvpwrvgnd_1 tap_left} {inv_1 xsleep} {tapvpwrvgnd_1 tap_right}}

    # source and body to the row's ground rail, and the rail over to the capacitor's bottom plate
    ring_tie MS1
    set y_ring [ring_metal MS1 -1]
    set x_tie [expr {([right MS1] + $x_row) / 2.0}]
    hwire metal1 $y_ring [expr {[right MS1] - 0.2}] [expr {$x_row + 0.2}]
    via1 $x_tie $y_ring
    via2 $x_tie $y_ring
    hwire metal3 $y_ring [expr {$cc_right + 1.0}] $x_tie 0.4

    # VDD down past MK to the row's supply rail
    set y_rail [expr {$y_row + 2.72}]
    via1 $x_vdd $y_rail
    via2 $x_vdd $y_rail
    vwire metal3 $x_vdd $y_rail $y_mk_gate 0.4

    # drain up to the MC gate line on metal4
    set x_drain [stripe_x MS1 1]
    stripe_via MS1 1 $dev(MS1,y)
    via2 $x_drain $dev(MS1,y)
    vwire metal3 $x_drain $dev(MS1,y) $y_via3 0.4
    via3 $x_drain $y_via3
    hwire metal4 $y_via3 [expr {$x_gate - 0.2}] [expr {$x_drain + 0.2}] 0.4

    # inverter output to the switch gate
    gate_strip MS1 1
    set y_sleep [gate_via MS1 0 1]
    lassign [cell_via xsleep Y] x_out y_out
    vwire metal2 $x_out $y_out $y_sleep
    hwire metal2 $y_sleep [finger_x MS1 0] [expr {$x_out + 0.15}]

    # compliance flag right of the pair, over the bridge: its pair row level with A2's
    # MFS's shorter ring sits in the row with its top on the row's, between MFX_2 and the second stage's
    # hold capacitor MFC, and its sides carry no contacts, which would partly overlap its neighbours'
    set x_flag [expr {$x4 + 4.5}]
    set prow [abut_row $x_flag 0 [list \
        [list $pfet MFT w $flag_pair_w l $flag_tail_l nf 1 guard 1 viagt 60] \
        [list $pfet MFX_1 w $flag_pair_w l $flag_pair_l nf 1 guard 1 viagt 60] \
        [list $pfet MFY_1 w $flag_pair_w l $flag_pair_l nf 1 guard 1 viagt 60] \
        [list $pfet MFY_2 w $flag_pair_w l $flag_pair_l nf 1 guard 1 viagt 60] \
        [list $pfet MFX_2 w $flag_pair_w l $flag_pair_l nf 1 guard 1 viagt 60] \
        [list $pfet MFS w $flag_source_w l $flag_source_l nf 1 guard 1 viagt 60 glc 0 grc 0] \
        [list $pfet MFC w $flag_hold_w l $flag_hold_l nf 1 guard 1 viagt 60]]]
    shift_device MFS 0 [expr {[top MFT] - [top MFS]}]
    set y_top [ring_metal $prow 1]
    ring_tie MFT
    ring_tie MFS
    ring_tie MFC
    ring_tie MFC 1 1

    # tail, X-side and Y-side drains inside the row
    set y_ftail -1.3
    set y_ffirst 0.0
    set y_fdiode 1.3
    hwire metal2 $y_ftail [stripe_x MFT 1] [stripe_x MFX_2 0]
    hwire metal2 $y_ffirst [stripe_x MFX_1 1] [stripe_x MFX_2 1]
    hwire metal2 $y_fdiode [stripe_x MFY_1 1] [stripe_x MFY_2 1]
    stripe_via MFT 1 $y_ftail
    foreach name {MFX_1 MFY_1 MFY_2 MFX_2} {
        stripe_via $name 0 $y_ftail
    }
    foreach name {MFX_1 MFX_2} {
        stripe_via $name 1 $y_ffirst
    }
    foreach name {MFY_1 MFY_2} {
        stripe_via $name 1 $y_fdiode
    }

    # VDD from A2's ring over to the flag's ring
    hwire metal1 $y_vdd [expr {$x2 - 0.2}] [expr {$x_flag + 0.23}] 0.23
    vwire metal1 [expr {$x_flag + 0.12}] [expr {$y_vdd - 0.115}] [expr {$y_top + 0.115}] 0.23

    # gate buses VBP, X, Y above the row, joined to A2's buses past their ends
    set y_fvbp [expr {$y_top + 0.9}]
    set y_fx [expr {$y_top + 1.7}]
    set y_fy [expr {$y_top + 2.5}]
    set x_join_y [expr {$x4 + 1.4}]
    set x_join_vbp [expr {$x4 + 2.4}]
    set x_join_x [expr {$x4 + 3.4}]
    hwire metal3 $y_vbp [expr {$x_bus_end - 0.2}] [expr {$x_join_vbp + 0.2}] 0.4
    vwire metal3 $x_join_vbp $y_vbp $y_fvbp 0.4
    hwire metal3 $y_y [expr {$x_bus_end - 0.2}] [expr {$x_join_y + 0.2}] 0.4
    vwire metal3 $x_join_y $y_y $y_fy 0.4
    set stubs [list [list MFT $y_fvbp] [list MFS $y_fvbp] [list MFX_1 $y_fx] [list MFX_2 $y_fx] \
        [list MFY_1 $y_fy] [list MFY_2 $y_fy]]
    foreach stub $stubs {
        lassign $stub name y_bus
        set x [finger_x $name 0]
        set y0 [gate_via $name 0 1]
        vwire metal2 $x $y0 $y_bus
        via2 $x $y_bus
    }
    hwire metal3 $y_fvbp [expr {$x_join_vbp - 0.2}] [expr {[finger_x MFS 0] + 0.2}] 0.4
    hwire metal3 $y_fx [expr {$x_join_x - 0.2}] [expr {[finger_x MFX_2 0] + 0.2}] 0.4
    hwire metal3 $y_fy [expr {$x_join_y - 0.2}] [expr {[finger_x MFX_2 0] + 0.2}] 0.4

    # X from its track in MC up on metal4 and across to the flag's X bus
    set x_xup [expr {$x_vss + 0.9}]
    via2 $x_xup $y_x
    via3 $x_xup $y_x
    pad metal3 $x_xup $y_x 0.5
    vwire metal4 $x_xup $y_x $y_fx 0.4
    hwire metal4 $y_fx [expr {$x_xup - 0.2}] [expr {$x_join_x + 0.2}] 0.4
    via3 $x_join_x $y_fx

    # mirror load above the buses, the diode at the left
    set y_band [expr {$y_fy + 0.8}]
    set nrow [abut_row $x_flag 0 [list \
        [list $nfet MFD w $flag_load_w l $flag_diode_l nf 1 guard 1 viagb 60] \
        [list $nfet MFM w $flag_load_w l $flag_mirror_l nf 1 guard 1 viagb 60]]]
    shift_all $nrow 0 [expr {$y_band - [bottom MFD]}]
    set y_fvss [ring_metal $nrow -1]
    ring_tie MFD
    ring_tie MFM
    dummy_gate MFD 1 1
    gate_strip $nrow 1
    set y_load_gate [expr {[gate_y MFD 1] + 0.05}]
    set x_fdiode [stripe_x MFY_2 1]
    vwire metal2 $x_fdiode $y_fdiode $y_load_gate
    via1 $x_fdiode $y_load_gate
    set y_fmirror $dev(MFM,y)
    set x_ffirst [stripe_x MFX_2 1]
    vwire metal2 $x_ffirst $y_ffirst $y_fmirror
    stripe_via MFM 1 $y_fmirror

    # second stage and the output inverter right of the pair
    set x_frow [expr {[right MFC] + 2.0}]
    set y_frow [expr {$y_top - 2.72}]
    set x_frow_end [cell_row $x_frow $y_frow {{tapvpwrvgnd_1 flag_tap_left} {inv_1 xflag} {tapvpwrvgnd_1 flag_tap_right}}]
    hwire metal1 $y_top [expr {[right MFC] - 0.2}] [expr {$x_frow + 0.2}] 0.23
    set grow [abut_row [expr {$x_frow_end + 1.2}] 0 [list \
        [list $nfet MFG w $flag_gain_w l $flag_gain_l nf 1 guard 1 viagb 60] \
        [list $nfet MFZ w $flag_sleep_w l $flag_sleep_l nf 1 guard 1 viagb 60 glc 0]]]
    shift_all $grow 0 [expr {$y_frow - [bottom MFG]}]
    # MFZ's shorter ring with its bottom on MFG's, so the row's ground metal covers both
    shift_device MFZ 0 [expr {[bottom MFG] - [bottom MFZ]}]
    set y_gring [ring_metal $grow -1]
    ring_tie MFG
    ring_tie MFZ 1 1
    hwire metal1 $y_frow [expr {$x_frow_end - 0.2}] [expr {[left MFG] + 0.2}] 0.23
    set y_gx [expr {[right MFZ] + 1.0}]
    hwire metal1 $y_gring [expr {[right MFZ] - 0.2}] $y_gx 0.23

    # second-stage node: MFS, MFC's gate, the inverter input, MFG and MFZ on one metal2 line clear of the gate vias
    set y_fsecond [expr {[gate_y MFG 1] + 0.6}]
    set y_sdrain $dev(MFS,y)
    stripe_via MFS 1 $y_sdrain
    vwire metal2 [stripe_x MFS 1] $y_sdrain $y_fsecond
    gate_strip MFC 1
    set y_cgate [gate_via MFC 0 1]
    vwire metal2 [finger_x MFC 0] $y_cgate $y_fsecond 0.32
    lassign [cell_via xflag A] x_fin y_fin
    vwire metal2 $x_fin $y_fin $y_fsecond
    foreach drain {{MFG 1} {MFZ 0}} {
        lassign $drain name k
        stripe_via $name $k $dev($name,y)
        vwire metal2 [stripe_x $name $k] $dev($name,y) $y_fsecond
    }
    hwire metal2 $y_fsecond [expr {[stripe_x MFS 1] - 0.15}] [expr {[stripe_x MFZ 0] + 0.15}]
    # output stub to the right, so a pad on the port keeps clear of the input's drop
    lassign [cell_via xflag Y] x_out_flag y_compl
    set x_compl [expr {$x_out_flag + 0.5}]
    hwire metal2 $y_compl [expr {$x_out_flag - 0.15}] [expr {$x_compl + 0.15}]

    # MFG gate from the X-side drain line, on metal3 down past the second-stage line
    gate_strip MFG 1
    set y_ggate [gate_via MFG 0 1]
    set x_ggate [finger_x MFG 0]
    hwire metal2 $y_fmirror [expr {$x_ffirst - 0.15}] [expr {$x_ggate + 0.15}]
    via2 $x_ggate $y_fmirror
    via2 $x_ggate $y_ggate
    vwire metal3 $x_ggate $y_ggate $y_fmirror 0.4

    # sleep from the switch's inverter up on metal4 to MFZ
    # MFZ's gate is taken from below, since at L 0.5 a gate via above would crowd its drain's metal2
    set x_sleep_up [expr {$x4 + 1.4}]
    set y_sleep_flag [expr {$y_top + 0.5}]
    hwire metal2 $y_sleep [expr {$x_out - 0.15}] $x_sleep_up
    via2 $x_sleep_up $y_sleep
    via3 $x_sleep_up $y_sleep
    pad metal3 $x_sleep_up $y_sleep 0.5
    vwire metal4 $x_sleep_up $y_sleep $y_sleep_flag 0.4
    gate_strip MFZ -1
    set y_zgate [gate_via MFZ 0 -1]
    set x_zgate [finger_x MFZ 0]
    hwire metal4 $y_sleep_flag [expr {$x_sleep_up - 0.2}] [expr {$x_zgate + 0.2}] 0.4
    via3 $x_zgate $y_sleep_flag
    via2 $x_zgate $y_zgate
    vwire metal3 $x_zgate $y_zgate $y_sleep_flag 0.4

    # VSS up the left edge on metal4, over the load and down to the second stage's ring
    set y_fvss_top [expr {[top MFD] + 1.0}]
    via3 $x_vss $y_vss
    vwire metal4 $x_vss $y_vss $y_fvss_top 0.4
    hwire metal4 $y_fvss_top [expr {$x_vss - 0.2}] [expr {$y_gx + 0.2}] 0.4
    set x_load_vss [expr {[left MFD] + 0.4}]
    foreach point [list [list $x_load_vss $y_fvss] [list $y_gx $y_gring]] {
        lassign $point x y
        via1 $x $y
        via2 $x $y
        via3 $x $y
        pad metal3 $x $y 0.5
        vwire metal4 $x $y $y_fvss_top 0.4
    }

    # WAKE down to the cell's bottom edge, onto metal3 below the row to clear the output's drop
    lassign [cell_via xsleep A] x_wake y_wake
    set y_bottom [expr {$dev(CC,y) + $fy1 / 200.0}]
    set y_turn [expr {$y_row - 0.8}]
    vwire metal2 $x_wake $y_turn $y_wake
    via2 $x_wake $y_turn
    vwire metal3 $x_wake $y_bottom $y_turn 0.4

    # ports
    pin VDD metal1 [expr {$x1 + 0.5}] $y_vdd
    pin VSS metal3 $x_vss [expr {$y_vss - 1.0}]
    pin VBP metal3 [expr {$x_pin + 0.3}] $y_vbp
    pin SENSE metal3 [expr {$x_pin + 0.3}] $y_sense
    pin Y metal3 [expr {$x_pin + 0.3}] $y_y
    pin X metal2 [expr {$x3 - 0.7}] $y_x
    pin SINK metal2 [expr {$x4 + 0.7}] $y_x
    pin WAKE metal3 $x_wake [expr {$y_bottom + 0.3}]
    pin COMPL metal2 $x_compl $y_compl
}
