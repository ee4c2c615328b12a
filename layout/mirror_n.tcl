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
