proc draw_hbridge {} {
    global port_index current bbox pins mark offset
    set port_index 0
    set current hbridge
    load hbridge -silent
    lassign $bbox(bridge_gate) gx1 - gx2
    set gx1 [expr {$gx1 / 200.0}]
    set gx2 [expr {$gx2 / 200.0}]

    # gate row about SINK at x 0, the ELB pair the mirror image of the ELA pair
    set half_sink 2.0
    set channel_vdd 3.2
    set x_sink_gate [expr {-$half_sink - $gx2}]
    set ela_vdd_right [expr {$x_sink_gate + $gx1 - $channel_vdd}]
    set x_vdd_gate [expr {$ela_vdd_right - $gx2}]
    put bridge_gate xela_sink $x_sink_gate 0
    put bridge_gate xela_vdd $x_vdd_gate 0
    put bridge_gate xelb_sink [expr {-$x_sink_gate - $gx1 - $gx2}] 0 1
    put bridge_gate xelb_vdd [expr {-$x_vdd_gate - $gx1 - $gx2}] 0 1
    set gates {xela_vdd xela_sink xelb_sink xelb_vdd}
    set x_left [expr {$x_vdd_gate + $gx1 - 1.0}]
    set x_right [expr {-$x_left}]

    # vertical buses between the gates, metal3
    set x_ela_s -1.2
    set x_elb_s 1.2
    set x_ela_v [expr {$ela_vdd_right + 0.9}]
    set x_vdd_a [expr {$ela_vdd_right + 2.1}]
    set x_elb_v [expr {-$x_ela_v}]
    set x_vdd_b [expr {-$x_vdd_a}]

    # tracks over the row, metal2
    set y_well 10.2
    set y_vdd 11.8
    set y_sink 12.6
    set y_ela 13.4
    set y_elb 14.2
    set y_vdd_low -0.5

    # switch terminals over to the buses
    foreach spec [list \
        [list xela_vdd A $x_vdd_a] [list xela_vdd B $x_ela_v] \
        [list xela_sink A $x_ela_s] [list xela_sink B 0] \
        [list xelb_sink A $x_elb_s] [list xelb_sink B 0] \
        [list xelb_vdd A $x_vdd_b] [list xelb_vdd B $x_elb_v]] {
        lassign $spec inst name x
        lassign [port_at $inst $name] - px py
        set dir [expr {$x > $px ? 1 : -1}]
        hwire metal2 $py $px [expr {$x + $dir * 0.2}] 0.5
        via2 $x $py
    }
    set y_a [inst_y xela_sink A]
    set y_b [inst_y xela_sink B]
    vwire metal3 $x_ela_v $y_b $y_ela 0.4
    vwire metal3 $x_ela_s $y_a $y_ela 0.4
    vwire metal3 0 $y_b $y_sink 0.4
    vwire metal3 $x_elb_s $y_a $y_elb 0.4
    vwire metal3 $x_elb_v $y_b $y_elb 0.4
    foreach x [list $x_vdd_a $x_vdd_b] {
        vwire metal3 $x $y_vdd_low $y_vdd 0.4
        via2 $x $y_vdd_low
        via2 $x $y_vdd
    }
    foreach spec [list [list $x_ela_v $y_ela] [list $x_ela_s $y_ela] [list 0 $y_sink] \
        [list $x_elb_s $y_elb] [list $x_elb_v $y_elb]] {
        via2 {*}$spec
    }

    # right-hand zone where the tracks turn down to the well selector
    set x_zone [expr {$x_right + 1.5}]
    set x_down(VWELL) $x_zone
    set x_down(ELB) [expr {$x_zone + 0.8}]
    set x_down(ELA) [expr {$x_zone + 1.6}]
    set x_down(VDD) [expr {$x_zone + 2.4}]
    set x_down(VSS) [expr {$x_zone + 3.4}]

    # gate supplies: VDD and VWELL up to their tracks
    set x_well_first 1e9
    foreach inst $gates {
        lassign [port_at $inst VDD] - x y
        vwire metal3 $x $y $y_vdd 0.4
        via2 $x $y_vdd
        lassign [port_at $inst VWELL] - x y
        vwire metal2 $x $y $y_well
        set x_well_first [expr {min($x_well_first, $x)}]
    }
    hwire metal2 $y_well [expr {$x_well_first - 0.15}] [expr {$x_down(VWELL) + 0.15}]
    hwire metal2 $y_vdd $x_left [expr {$x_down(VDD) + 0.15}]
    hwire metal2 $y_sink $x_left 0.15
    hwire metal2 $y_ela [expr {$x_ela_v - 0.15}] [expr {$x_down(ELA) + 0.15}]
    hwire metal2 $y_elb [expr {$x_elb_s - 0.15}] [expr {$x_down(ELB) + 0.15}]

    # VSS rail under the row, metal1
    set y_vss_rail -6.0
    foreach inst $gates {
        lassign [port_at $inst VSS] - x y
        vwire metal1 $x $y_vss_rail $y
    }
    hwire metal1 $y_vss_rail $x_left [expr {$x_down(VSS) + 0.15}] 0.48

    # drivers below a channel of ON and OFF tracks, cathodic for ela_sink and elb_vdd
    lassign $bbox(bridge_driver) - - - dy2
    set y_track0 -6.8
    set pitch 0.8
    set n_tracks 9
    set y_driver [expr {$y_track0 - $n_tracks * $pitch - $dy2 / 200.0}]
    put bridge_driver xcathodic -29.0 $y_driver
    put bridge_driver xanodic 18.0 $y_driver

    # SHORT's delay on the drivers' row, midway between them
    lassign $bbox(bridge_driver) dx1 - dx2
    lassign $bbox(short_delay) sx1 - sx2
    set x_gap_mid [expr {(-29.0 + $dx2 / 200.0 + 18.0 + $dx1 / 200.0) / 2.0}]
    put short_delay xshort [expr {$x_gap_mid - ($sx1 + $sx2) / 400.0}] $y_driver

    # driver outputs and VDD taken up on metal2
    set track_index 0
    foreach spec {
        {xcathodic SINK_ON xela_sink ON} {xcathodic SINK_OFF xela_sink OFF}
        {xcathodic VDD_ON xelb_vdd ON} {xcathodic VDD_OFF xelb_vdd OFF}
        {xanodic SINK_ON xelb_sink ON} {xanodic SINK_OFF xelb_sink OFF}
        {xanodic VDD_ON xela_vdd ON} {xanodic VDD_OFF xela_vdd OFF}
    } {
        lassign $spec driver out gate in
        set y [expr {$y_track0 - $track_index * $pitch}]
        incr track_index
        lassign [port_at $driver $out] - xd yd
        if {$in eq "ON"} {
            lassign [inst_point $gate {*}$mark(bridge_gate,on)] xg yg
        } else {
            lassign [port_at $gate OFF] - xg yg
        }
        vwire metal2 $xd $yd $y
        vwire metal2 $xg $yg $y
        via2 $xd $y
        via2 $xg $y
        hwire metal3 $y [expr {min($xd, $xg) - 0.2}] [expr {max($xd, $xg) + 0.2}] 0.4
    }
    set y [expr {$y_track0 - $track_index * $pitch}]
    set xs [list $x_vdd_a $x_vdd_b]
    foreach x $xs {
        vwire metal2 $x $y $y_vdd_low
        via2 $x $y
    }
    foreach driver {xcathodic xanodic xshort} {
        lassign [port_at $driver VDD] - x yd
        via1 $x $yd
        vwire metal2 $x $yd $y
        via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.4

    # driver grounds up to the rail, clear of the VDD rail's end
    foreach driver {xcathodic xanodic xshort} {
        set cell [lindex $offset($driver) 0]
        lassign [inst_point $driver {*}$mark($cell,vss)] x yd
        vwire metal1 $x $yd $y_vss_rail
    }

    # SHORT's lines: down beside the delay, then along each driver's own pair
    lassign [port_at xshort SINK_FREE] - x_free_left y_free_top
    lassign [port_at xshort SHORT_ON] - x_on_left y_on_top
    lassign [inst_point xshort {*}$mark(short_delay,free_right)] x_free_right
    lassign [inst_point xshort {*}$mark(short_delay,on_right)] x_on_right
    lassign [port_at xcathodic SINK_FREE] - x_cathodic_free y_free
    lassign [port_at xcathodic SHORT_ON] - x_cathodic_on y_on
    lassign [inst_point xanodic {*}$mark(bridge_driver,free_left)] x_anodic_free
    lassign [inst_point xanodic {*}$mark(bridge_driver,short_left)] x_anodic_on
    foreach spec [list \
        [list $x_free_left -0.6 $y_free_top $y_free $x_cathodic_free] \
        [list $x_on_left -2.0 $y_on_top $y_on $x_cathodic_on] \
        [list $x_free_right 0.6 $y_free_top $y_free $x_anodic_free] \
        [list $x_on_right 2.0 $y_on_top $y_on $x_anodic_on]] {
        lassign $spec x_from step y_top y_low x_to
        set x [expr {$x_from + $step}]
        hwire metal3 $y_top [expr {min($x, $x_from) - 0.2}] [expr {max($x, $x_from) + 0.2}] 0.4
        via2 $x $y_top
        vwire metal2 $x $y_low $y_top
        via2 $x $y_low
        hwire metal3 $y_low [expr {min($x, $x_to) - 0.2}] [expr {max($x, $x_to) + 0.2}] 0.4
    }

    # the drivers' ground lines carried under SINK_FREE to the delay
    lassign [inst_point xcathodic {*}$mark(bridge_driver,shield_right)] x_from y_shield
    hwire metal3 $y_shield [expr {$x_from - 0.2}] [expr {$x_free_left - 0.6}] 0.4
    lassign [inst_point xanodic {*}$mark(bridge_driver,shield_left)] x_to
    hwire metal3 $y_shield [expr {$x_free_right + 0.6}] [expr {$x_to + 0.2}] 0.4

    # well selector below the drivers, its tracks carried out past its right side
    lassign $bbox(well_select) - - wx2 wy2
    set driver_bottom [expr {$y_driver + [lindex $bbox(bridge_driver) 1] / 200.0}]
    set y_well_select [expr {$driver_bottom - 2.4 - $wy2 / 200.0}]
    put well_select xwell [expr {$x_right - $wx2 / 200.0}] $y_well_select
    foreach net {VWELL ELB ELA VDD VSS} {
        lassign [port_at xwell $net] - x y
        set x_end $x_down($net)
        hwire metal3 $y [expr {$x - 0.2}] [expr {$x_end + 0.2}] 0.4
        if {$net eq "VSS"} {
            via2 $x_end $y
            via1 $x_end $y
            vwire metal1 $x_end $y $y_vss_rail
        } else {
            set y_top [dict get [list VWELL $y_well ELB $y_elb ELA $y_ela VDD $y_vdd] $net]
            via2 $x_end $y
            via2 $x_end $y_top
            vwire metal3 $x_end $y $y_top 0.4
        }
    }

    # WAKE out past the selector's left edge and up to the level of the core's WAKE track
    lassign [port_at xwell WAKE] - x y
    lassign [inst_box xwell] x_box
    set x_wake [expr {$x_box - 1.0}]
    set y_wake [expr {$y_vss_rail - 10.0}]
    hwire metal3 $y [expr {$x_wake - 0.2}] [expr {$x + 0.2}] 0.4
    vwire metal3 $x_wake $y $y_wake 0.4

    # ports
    pin SINK metal2 [expr {$x_left + 0.2}] $y_sink
    pin VDD metal2 [expr {$x_left + 0.2}] $y_vdd
    pin VSS metal1 [expr {$x_left + 0.2}] $y_vss_rail
    pin VWELL metal2 [expr {$x_down(VWELL) - 1.0}] $y_well
    pin ELA metal2 [expr {$x_down(ELA) - 1.0}] $y_ela
    pin ELB metal2 [expr {$x_down(ELB) - 1.0}] $y_elb
    pin WAKE metal3 $x_wake [expr {$y_wake - 0.2}]
    # the inputs labelled on a pad of this cell's own, over the leaf's port
    foreach spec {{xshort SHORT SHORT} {xcathodic PH PHC} {xanodic PH PHA}} {
        lassign $spec leaf port name
        lassign [port_at $leaf $port] - x y
        pad metal3 $x $y 0.4
        pin $name metal3 $x $y
    }
}
