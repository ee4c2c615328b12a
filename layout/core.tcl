# device sizes, w is per finger
set mirror_w 15
set mirror_l 6
set mirror_nf 2
set mirror_dummy_nf 1
# mirror rows, top first: A for MN1, O for MO, D for a dummy
set mirror_rows {{D O O O A O O D} {D O O A O O O D}}
set cascode_w 5
set cascode_l 1
set cascode_nf 1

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

set row_gap 0.6
set hv_gap 2.0
set hv_ntap_gap 0.7
set channel 5.0

# geometry helpers, all in um
snap internal

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    pad metal1 $x $y 0.32
    pad metal2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.37
    pad metal3 $x $y 0.37
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.4
    pad metal4 $x $y 0.4
    pad via3 $x $y 0.32
}

proc pin {name layer x y} {
    global port_index pins current
    incr port_index
    set pins($current,$name) [list $layer $x $y]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port $name make $port_index
}

# kit devices, recorded by instance name
proc device {type name x y args} {
    global dev
    box values 0 0 0 0
    select clear
    eval [list magic::gencell sky130::$type $name] $args
    set def [instance list celldef $name]
    lassign [cellname property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    set params [dict create w 1 l 1 nf 1]
    foreach {key value} $args {
        dict set params $key $value
    }
    set dev($name,type) $type
    set dev($name,w) [dict get $params w]
    set dev($name,l) [dict get $params l]
    set dev($name,nf) [dict get $params nf]
    set dev($name,fx) [expr {($fx2 - $fx1) / 400.0}]
    set dev($name,fy) [expr {($fy2 - $fy1) / 400.0}]
    set dev($name,x) [expr {-$fx1 / 200.0}]
    set dev($name,y) [expr {-$fy1 / 200.0}]
    shift_device $name [expr {$x - $dev($name,x)}] [expr {$y - $dev($name,y)}]
    return $name
}

# move a placed device by dx, dy
proc shift_device {name dx dy} {
    global dev
    select clear
    select cell $name
    set ix [um $dx]
    set iy [um $dy]
    if {$ix > 0} {move e $ix} elseif {$ix < 0} {move w [expr {-$ix}]}
    if {$iy > 0} {move n $iy} elseif {$iy < 0} {move s [expr {-$iy}]}
    select clear
    set dev($name,x) [expr {$dev($name,x) + $ix / 200.0}]
    set dev($name,y) [expr {$dev($name,y) + $iy / 200.0}]
}

proc pitch {name} {
    global dev
    return [expr {$dev($name,l) + 0.29}]
}

proc stripe_x {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * [pitch $name]}]
}

proc finger_x {name k} {
    global dev
    return [expr {$dev($name,x) + ($k + 0.5 - $dev($name,nf) / 2.0) * [pitch $name]}]
}

# gate contact centre above (side 1) or below (side -1) the channel
proc gate_y {name side} {
    global dev
    set offset 0.275
    if {[string match *pfet* $dev($name,type)]} {set offset 0.32}
    return [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + $offset)}]
}

proc left {name} {
    global dev
    return [expr {$dev($name,x) - $dev($name,fx)}]
}

proc right {name} {
    global dev
    return [expr {$dev($name,x) + $dev($name,fx)}]
}

proc top {name} {
    global dev
    return [expr {$dev($name,y) + $dev($name,fy)}]
}

proc bottom {name} {
    global dev
    return [expr {$dev($name,y) - $dev($name,fy)}]
}

# place devices left to right with their guard rings shared, starting at x
# 5 V nfets need a gap instead, because the tip implant stops short of every p-tap
proc abut_row {x y specs {gap 0}} {
    set names {}
    foreach spec $specs {
        set name [lindex $spec 1]
        eval device [lrange $spec 0 1] 0 $y [lrange $spec 2 end]
        shift_device $name [expr {$x - [left $name]}] 0
        set x [expr {[right $name] + $gap}]
        lappend names $name
    }
    return $names
}

# move a list of devices together
proc shift_all {names dx dy} {
    foreach name $names {
        shift_device $name $dx $dy
    }
}

# via from stripe k of a device to an m2 track at height y
proc stripe_via {name k y} {
    via1 [stripe_x $name $k] $y
}

# join the gate contacts of fingers on one side with metal1
proc gate_strip {names side} {
    global dev
    set x1 1e9
    set x2 -1e9
    foreach name $names {
        set half [expr {$dev($name,l) / 2.0 - 0.02}]
        set x1 [expr {min($x1, [finger_x $name 0] - $half)}]
        set x2 [expr {max($x2, [finger_x $name [expr {$dev($name,nf) - 1}]] + $half)}]
    }
    set y [gate_y [lindex $names 0] $side]
    hwire metal1 $y $x1 $x2 0.23
    return [list $x1 $x2]
}

# via on a gate contact, nudged off the channel to clear the stripe ends
proc gate_via {name k side} {
    set y [expr {[gate_y $name $side] + $side * 0.05}]
    via1 [finger_x $name $k] $y
    return $y
}

# tie the leftmost stripe to the device's own guard ring in local interconnect
proc ring_tie {name {k 0} {side -1}} {
    global dev
    set x [stripe_x $name $k]
    set ring [expr {$side < 0 ? [left $name] : [right $name]}]
    hwire locali $dev($name,y) $ring $x 0.17
}

# gate of a dummy onto its own stripe k
proc dummy_gate {name k side} {
    global dev
    set sx [stripe_x $name $k]
    set gx [finger_x $name 0]
    set inner [expr {$gx + ($sx < $gx ? -1 : 1) * ($dev($name,l) / 2.0 - 0.2)}]
    set y0 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 - 0.3)}]
    set y1 [expr {[gate_y $name $side] + $side * 0.115}]
    set outer [expr {$sx + ($sx < $gx ? -1 : 1) * 0.115}]
    rect metal1 $outer $y0 $inner $y1
}

proc draw_mirror_n {} {
    global port_index current
    set port_index 0
    set current mirror_n
    global mirror_w mirror_l mirror_nf mirror_dummy_nf mirror_rows
    global cascode_w cascode_l cascode_nf row_gap dev
    load mirror_n -silent
    set nfet sky130_fd_pr__nfet_01v8

    # two unit rows between dummies, bottom row first, gates facing the gap
    set prefix(A) MN1_
    set prefix(O) MO_
    set prefix(D) DUM_
    foreach kind {A O D} {
        set count($kind) 0
    }
    set rows {}
    set y 0
    set side 1
    foreach pattern [lreverse $mirror_rows] {
        set specs {}
        set units {}
        foreach kind $pattern {
            incr count($kind)
            set name $prefix($kind)$count($kind)
            set nf [expr {$kind eq "D" ? $mirror_dummy_nf : $mirror_nf}]
            lappend specs [list $nfet $name w $mirror_w l $mirror_l nf $nf guard 1]
            lappend units [list $name $kind]
        }
        set names [abut_row 0 $y $specs]
        lappend rows [list $units $side]
        set y [expr {$y + 2 * $dev([lindex $names 0],fy) + $row_gap}]
        set side -1
    }
    set x1 [left [lindex $names 0]]
    set x2 [right [lindex $names end]]
    set x_mid [expr {($x1 + $x2) / 2.0}]

    # tracks over each row, VSS away from the gap
    foreach row $rows {
        lassign $row units side
        set active {}
        set y0 $dev([lindex $units 0 0],y)
        set y_vss($side) [expr {$y0 - $side * 0.7}]
        set y_x($side) $y0
        set y_y($side) [expr {$y0 + $side * 0.7}]
        foreach y [list $y_vss($side) $y_x($side) $y_y($side)] {
            hwire metal2 $y $x1 $x2
        }
        foreach unit $units {
            lassign $unit name kind
            for {set k 0} {$k <= $dev($name,nf)} {incr k} {
                if {$k % 2 == 0 || $kind eq "D"} {
                    stripe_via $name $k $y_vss($side)
                } elseif {$kind eq "A"} {
                    stripe_via $name $k $y_y($side)
                } else {
                    stripe_via $name $k $y_x($side)
                }
            }
            ring_tie $name
            if {$kind eq "D"} {
                dummy_gate $name 0 [expr {-$side}]
            } else {
                lappend active $name
            }
        }
        gate_strip [list [lindex $active 0] [lindex $active end]] $side
        set first($side) [lindex $active 0]
    }

    # VSS joined at the left end, X at the right
    set x_join [expr {$x1 + 0.4}]
    via2 $x_join $y_vss(1)
    via2 $x_join $y_vss(-1)
    vwire metal3 $x_join $y_vss(1) $y_vss(-1) 0.4
    set x_join [expr {$x2 - 0.4}]
    via2 $x_join $y_x(1)
    via2 $x_join $y_x(-1)
    vwire metal3 $x_join $y_x(1) $y_x(-1) 0.4

    # cascode row below, MN3 units centred on the array
    set y_casc [expr {[bottom $first(1)] - $row_gap - $cascode_w / 2.0 - 0.785}]
    set cascodes [abut_row 0 $y_casc [list \
        [list $nfet MN3_1 w $cascode_w l $cascode_l nf $cascode_nf guard 1] \
        [list $nfet MN3_2 w $cascode_w l $cascode_l nf $cascode_nf guard 1]]]
    set y_casc_fix [expr {[bottom $first(1)] - $row_gap - $dev(MN3_1,fy)}]
    set cwidth [expr {[right MN3_2] - [left MN3_1]}]
    shift_all $cascodes [expr {$x_mid - $cwidth / 2.0 - [left MN3_1]}] [expr {$y_casc_fix - $dev(MN3_1,y)}]
    set c1 [left MN3_1]
    set c2 [right MN3_2]
    set y_cy [expr {$dev(MN3_1,y) - 0.35}]
    set y_ciin [expr {$dev(MN3_1,y) + 0.35}]
    hwire metal2 $y_cy $c1 $c2
    hwire metal2 $y_ciin $c1 $c2
    foreach name $cascodes {
        for {set k 0} {$k <= $cascode_nf} {incr k} {
            if {$k % 2 == 0} {
                stripe_via $name $k $y_cy
            } else {
                stripe_via $name $k $y_ciin
            }
        }
    }

    # VCN on the lower gate strip of the cascodes
    gate_strip $cascodes -1
    set y_vcn [gate_via MN3_1 0 -1]
    set x_vcn [finger_x MN3_1 0]
    set y_vcn_pin [expr {[bottom MN3_1] - 0.6}]
    vwire metal2 $x_vcn $y_vcn $y_vcn_pin
    pad metal2 $x_vcn $y_vcn_pin 0.32

    # IIN across the gap between the gate strips and down to the cascodes
    set x_iin [finger_x MN3_2 0]
    set y_gate_low [expr {[gate_y $first(1) 1] + 0.05}]
    set y_gate_high [expr {[gate_y $first(-1) -1] - 0.05}]
    via1 $x_iin $y_gate_low
    via1 $x_iin $y_gate_high
    vwire metal2 $x_iin $y_gate_low $y_gate_high
    via2 $x_iin $y_gate_low
    via2 $x_iin $y_ciin
    vwire metal3 $x_iin $y_ciin $y_gate_low 0.4

    # Y from both rows down to the cascodes
    set x_y [finger_x MN3_1 0]
    foreach y [list $y_y(-1) $y_y(1) $y_cy] {
        via2 $x_y $y
    }
    vwire metal3 $x_y $y_cy $y_y(-1) 0.4

    # ports
    pin VSS metal2 [expr {$x1 + 0.3}] $y_vss(1)
    pin X metal2 [expr {$x2 - 0.3}] $y_x(1)
    pin Y metal2 [expr {$x2 - 0.3}] $y_y(1)
    pin IIN metal3 $x_iin [expr {($y_gate_low + $y_ciin) / 2.0}]
    pin VCN metal2 $x_vcn $y_vcn_pin
}

# metal1 over an abutted row's guard ring, which the generator leaves open at every seam
proc ring_metal {names side} {
    global dev
    set first [lindex $names 0]
    set y [expr {$dev($first,y) + $side * $dev($first,fy)}]
    hwire metal1 $y [expr {[left $first] + 0.1}] [expr {[right [lindex $names end]] - 0.1}] 0.23
    return $y
}

proc draw_rgc {} {
    global tail_w tail_l tail_units pair_w pair_l pair_pattern load_w load_l
    global mc_w mc_l mc_nf mk_w mk_l mk_nf cc_w cc_l row_gap hv_gap dev port_index
    global current mark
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

    # ports
    pin VDD metal1 [expr {$x1 + 0.5}] $y_vdd
    pin VSS metal3 $x_vss [expr {$y_vss - 1.0}]
    pin VBP metal3 [expr {$x_pin + 0.3}] $y_vbp
    pin SENSE metal3 [expr {$x_pin + 0.3}] $y_sense
    pin Y metal3 [expr {$x_pin + 0.3}] $y_y
    pin X metal2 [expr {$x3 - 0.7}] $y_x
    pin SINK metal2 [expr {$x4 + 0.7}] $y_x
}

# a leaf placed with its own origin at x, y
proc place {cell x y} {
    global bbox offset
    lassign $bbox($cell) x1 y1
    box values [expr {$x1 + [um $x]}] [expr {$y1 + [um $y]}] [expr {$x1 + [um $x]}] [expr {$y1 + [um $y]}]
    getcell $cell
    set offset($cell) [list $x $y]
}

# a leaf's port position in the top cell
proc at {cell name} {
    global pins offset
    lassign $pins($cell,$name) layer x y
    lassign $offset($cell) dx dy
    return [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]
}

# the leaf's port brought up as a port of the top cell, on the same metal
proc top_pin {cell name} {
    lassign [at $cell $name] layer x y
    pad $layer $x $y [expr {$layer eq "metal1" ? 0.23 : 0.4}]
    pin $name $layer $x $y
}

proc draw_core {} {
    global bbox pins mark port_index current channel offset
    set port_index 0
    set current core
    load core -silent

    # mirror_n on the left, rgc to its right with X on one straight track
    place mirror_n 0 0
    set mirror_right [expr {[lindex $bbox(mirror_n) 2] / 200.0}]
    set rgc_left [expr {[lindex $bbox(rgc) 0] / 200.0}]
    set dx [expr {$mirror_right + $channel - $rgc_left}]
    set dy [expr {[lindex $pins(mirror_n,X) 2] - [lindex $pins(rgc,X) 2]}]
    place rgc $dx $dy

    # channel between the leaves, from the mirror outwards: VSS, X and SENSE, Y
    set x_vss [expr {$mirror_right + 1.0}]
    set x_probe [expr {$mirror_right + 2.2}]
    set x_y [expr {$mirror_right + 3.4}]

    lassign [at mirror_n X] - x_mirror y_x
    lassign [at rgc X] - x_rgc
    hwire metal2 $y_x [expr {$x_mirror - 0.2}] [expr {$x_rgc + 0.2}]

    lassign [at mirror_n Y] - x_mirror y_y
    lassign [at rgc Y] - x_rgc y_bus
    hwire metal2 $y_y [expr {$x_mirror - 0.2}] $x_y
    via2 $x_y $y_y
    vwire metal3 $x_y $y_y [expr {$y_bus + 0.2}] 0.4
    hwire metal3 $y_bus [expr {$x_y - 0.2}] [expr {$x_rgc + 0.2}] 0.4

    lassign [at mirror_n VSS] - x_left y_vss
    lassign $mark(rgc,vss_join) x_join y_join
    lassign $offset(rgc) ox oy
    set x_join [expr {$x_join + $ox}]
    set y_join [expr {$y_join + $oy}]
    hwire metal2 $y_vss [expr {$mirror_right - 0.5}] $x_vss
    via2 $x_vss $y_vss
    vwire metal3 $x_vss $y_vss $y_join 0.4
    via2 $x_vss $y_join
    hwire metal2 $y_join $x_vss $x_join
    via2 $x_join $y_join

    # SENSE on metal4 beside X, where the loop probe joins them one level up
    lassign [at rgc SENSE] - x_sense y_sense
    set y_probe [expr {$y_x + 1.6}]
    via3 $x_sense $y_sense
    hwire metal4 $y_sense [expr {$x_probe - 0.2}] $x_sense 0.4
    vwire metal4 $x_probe $y_probe [expr {$y_sense + 0.2}] 0.4
    pad metal4 $x_probe $y_probe 0.4

    # hbridge right of rgc, its SINK on rgc's SINK track
    lassign [at rgc SINK] - x_sink y_sink
    set mark(core,hbridge) [list [expr {$x_sink + 2.0}] $y_sink]
    lassign $mark(core,hbridge) x_mark y_mark
    lassign $pins(hbridge,SINK) - px py
    place hbridge [expr {$x_mark - $px}] [expr {$y_mark - $py}]
    hwire metal2 $y_sink [expr {$x_sink - 0.2}] [expr {$x_mark + 0.2}]

    # VDD from rgc's ring along its own metal1, down between the leaves
    lassign [at rgc VDD] - x_ring y_ring
    lassign [at hbridge VDD] - x_hb_vdd y_hb_vdd
    set rgc_right [expr {[lindex $bbox(rgc) 2] / 200.0 + [lindex $offset(rgc) 0]}]
    set x_drop [expr {($rgc_right + $x_mark) / 2.0}]
    hwire metal1 $y_ring $x_ring [expr {$x_drop + 0.16}] 0.23
    via1 $x_drop $y_ring
    via2 $x_drop $y_ring
    vwire metal3 $x_drop $y_hb_vdd $y_ring 0.4
    via2 $x_drop $y_hb_vdd
    hwire metal2 $y_hb_vdd $x_drop $x_hb_vdd

    # VSS down the channel and under rgc to the bridge's rail
    lassign [at hbridge VSS] - x_hb_vss y_hb_vss
    vwire metal3 $x_vss $y_hb_vss $y_vss 0.4
    via2 $x_vss $y_hb_vss
    hwire metal2 $y_hb_vss $x_vss [expr {$x_hb_vss + 0.16}]
    via1 $x_hb_vss $y_hb_vss

    # ports
    pin X metal2 $x_probe $y_x
    pin SENSE metal4 $x_probe $y_probe
    pin VSS metal2 [expr {$x_vss - 0.5}] $y_vss
    foreach name {VDD VBP} {
        top_pin rgc $name
    }
    foreach name {IIN VCN} {
        top_pin mirror_n $name
    }
    foreach name {PHC PHA ELA ELB VWELL} {
        top_pin hbridge $name
    }
}

# an instance of a drawn leaf with its own origin at x, y, mirrored about a vertical axis if flip
proc put {cell inst x y {flip 0}} {
    global bbox offset
    lassign $bbox($cell) x1 y1
    box values [expr {$x1 + [um $x]}] [expr {$y1 + [um $y]}] [expr {$x1 + [um $x]}] [expr {$y1 + [um $y]}]
    select clear
    if {$flip} {
        getcell $cell h
    } else {
        getcell $cell
    }
    identify $inst
    select clear
    set offset($inst) [list $cell $x $y $flip]
}

# a port of an instance in the parent's coordinates
proc port_at {inst name} {
    global pins offset bbox
    lassign $offset($inst) cell dx dy flip
    lassign $pins($cell,$name) layer x y
    if {$flip} {
        lassign $bbox($cell) x1 - x2
        set x [expr {($x1 + $x2) / 200.0 - $x}]
    }
    return [list $layer [expr {$x + $dx}] [expr {$y + $dy}]]
}

# a point given in an instance's own coordinates, in the parent's
proc inst_point {inst x y} {
    global offset bbox
    lassign $offset($inst) cell dx dy flip
    if {$flip} {
        lassign $bbox($cell) x1 - x2
        set x [expr {($x1 + $x2) / 200.0 - $x}]
    }
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc inst_x {inst name} {
    return [lindex [port_at $inst $name] 1]
}

proc inst_y {inst name} {
    return [lindex [port_at $inst $name] 2]
}

# outline of an instance in um
proc inst_box {inst} {
    global offset bbox
    lassign $offset($inst) cell dx dy
    lassign $bbox($cell) x1 y1 x2 y2
    return [list [expr {$x1 / 200.0 + $dx}] [expr {$y1 / 200.0 + $dy}] [expr {$x2 / 200.0 + $dx}] [expr {$y2 / 200.0 + $dy}]]
}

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

# kit standard cells: width and the pin points used, in um from the cell origin
array set kit_cell {
    tapvpwrvgnd_1 {0.46}
    buf_1 {1.38 A {0.23 1.19} X {1.14 1.87}}
    nand2_1 {1.38 B {0.225 1.19} Y {0.685 1.19} A {1.145 1.19}}
    nor2_1 {1.38 B {0.23 1.19} Y {0.235 2.21} A {1.15 1.19}}
    inv_1 {1.38 A {0.445 1.19} Y {0.905 1.19}}
    inv_4 {2.3 A {0.69 1.19} Y {2.07 1.19}}
}

# a row of kit cells from x, y, abutted; returns the instance names
proc cell_row {x y cells} {
    global kit_cell stdpin
    set names {}
    foreach spec $cells {
        lassign $spec type inst
        set width [lindex $kit_cell($type) 0]
        box values [um $x] [um $y] [um $x] [um $y]
        select clear
        getcell sky130_fd_sc_hd__$type
        identify $inst
        select clear
        foreach {name point} [lrange $kit_cell($type) 1 end] {
            lassign $point px py
            set stdpin($inst,$name) [list [expr {$x + $px}] [expr {$y + $py}] $y]
        }
        set x [expr {$x + $width}]
        lappend names $inst
    }
    return $x
}

# a kit cell's pin taken up to metal2; the via keeps clear of the rails
proc cell_via {inst name} {
    global stdpin
    lassign $stdpin($inst,$name) x y row_y
    set vy [expr {min(max($y, $row_y + 0.6), $row_y + 2.12)}]
    pad mcon $x $y 0.17
    rect metal1 [expr {$x - 0.145}] [expr {min($y, $vy) - 0.115}] [expr {$x + 0.145}] [expr {max($y, $vy) + 0.115}]
    via1 $x $vy
    return [list $x $vy]
}

# metal2 drop from a kit cell pin to a metal3 track at y
proc cell_drop {inst name y} {
    lassign [cell_via $inst $name] x vy
    vwire metal2 $x $vy $y
    via2 $x $y
    return $x
}

proc draw_bridge_driver {} {
    global dev port_index current stdpin mark
    set port_index 0
    set current bridge_driver
    load bridge_driver -silent

    # logic row with taps, one between buf_1 and nand2_1 to part their pin drops
    set x_end [cell_row 0 0 {
        {tapvpwrvgnd_1 tap_left} {buf_1 xlate} {tapvpwrvgnd_1 tap_mid} {nand2_1 xsink} {nor2_1 xvdd}
        {inv_4 xsink_on} {inv_4 xvdd_on} {tapvpwrvgnd_1 tap_right}
    }]

    # tracks above and below the row
    set y_sink_off 3.6
    set y_vdd_off 4.3
    set y_out 5.0
    set y_late -0.9
    set y_ph -1.6
    set y_rc -2.3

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
    set x3 [cell_drop xsink A $y_late]
    set x2 [cell_drop xvdd B $y_late]
    hwire metal2 $y_late $x3 $x2 0.37
    hwire metal3 $y_late [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
    set x_ph [cell_drop xsink B $y_ph]
    set x2 [cell_drop xvdd A $y_ph]
    set x_rc [cell_drop xlate A $y_rc]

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

    # filter capacitor under the row, top plate up on metal4
    device sky130_fd_pr__cap_mim_m3_1 XC 0 0 w 10 l 10
    lassign [cellname property [instance list celldef XC] FIXED_BBOX] fx1 fy1 fx2 fy2
    shift_device XC [expr {0.5 - $dev(XC,x) - $fx1 / 200.0}] [expr {$y_rc - 2.5 - $dev(XC,y) - $fy2 / 200.0}]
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

    hwire metal1 2.72 [expr {$x_end - 0.2}] [expr {$x_end + 0.6}] 0.48
    pin VSS metal1 [expr {$x_end + 0.3}] 0
    pin VDD metal1 [expr {$x_end + 0.3}] 2.72
    pin PH metal3 [expr {$x_term_ph - 0.1}] $y_ph
    pin SINK_OFF metal3 $x_sink_off $y_sink_off
    pin VDD_OFF metal3 $x_vdd_off $y_vdd_off
    pin SINK_ON metal2 $x_on(xsink_on) $y_out
    pin VDD_ON metal2 $x_on(xvdd_on) $y_out
}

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
    foreach driver {xcathodic xanodic} {
        lassign [port_at $driver VDD] - x yd
        via1 $x $yd
        vwire metal2 $x $yd $y
        via2 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.4

    # driver grounds up to the rail, clear of the VDD rail's end
    foreach driver {xcathodic xanodic} {
        lassign [inst_point $driver {*}$mark(bridge_driver,vss)] x yd
        vwire metal1 $x $yd $y_vss_rail
    }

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

    # ports
    pin SINK metal2 [expr {$x_left + 0.2}] $y_sink
    pin VDD metal2 [expr {$x_left + 0.2}] $y_vdd
    pin VSS metal1 [expr {$x_left + 0.2}] $y_vss_rail
    pin VWELL metal2 [expr {$x_down(VWELL) - 1.0}] $y_well
    pin ELA metal2 [expr {$x_down(ELA) - 1.0}] $y_ela
    pin ELB metal2 [expr {$x_down(ELB) - 1.0}] $y_elb
    foreach spec {{xcathodic PHC} {xanodic PHA}} {
        lassign $spec driver name
        lassign [port_at $driver PH] - x y
        pad metal3 $x $y 0.4
        pin $name metal3 $x $y
    }
}

file mkdir build/layout
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
foreach cell {mirror_n rgc level_shifter bridge_gate bridge_driver well_select hbridge core} {
    array unset dev
    draw_$cell
    select top cell
    set bbox($cell) [box values]
    puts "$cell box [box values]"
    drc check
    drc catchup
    puts "$cell drc [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] [lrange $boxes 0 1]"
    }
    gds write build/layout/$cell.gds
}
quit -noprompt
