# the output core: each block's script draws its leaf, this one places and wires them
foreach script {paint mirror_n rgc level_shifter bridge_gate bridge_driver short_delay well_select hbridge} {
    source layout/$script.tcl
}

# space between the leaves, in um
set channel 5.0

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
    # the flag reaches past rgc's right edge above the bridge, so the drop keeps to MK's side
    set rgc_right [expr {$mark(rgc,right) + [lindex $offset(rgc) 0]}]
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

    # WAKE from rgc's foot past the bridge's ground track, then east towards the bridge's drivers
    lassign [at rgc WAKE] - x_wake y_foot
    set y_wake [expr {$y_hb_vss - 10.0}]
    set x_wake_end [expr {$x_mark + 12.0}]
    vwire metal3 $x_wake $y_wake $y_foot 0.4
    hwire metal3 $y_wake [expr {$x_wake - 0.2}] $x_wake_end 0.4

    # hbridge's WAKE onto the track
    lassign [at hbridge WAKE] - x_bridge y_bridge
    hwire metal3 $y_wake [expr {min($x_bridge, $x_wake) - 0.2}] [expr {max($x_bridge, $x_wake) + 0.2}] 0.4
    vwire metal3 $x_bridge [expr {min($y_bridge, $y_wake) - 0.2}] [expr {max($y_bridge, $y_wake) + 0.2}] 0.4

    # ports
    pin X metal2 $x_probe $y_x
    pin SENSE metal4 $x_probe $y_probe
    pin VSS metal2 [expr {$x_vss - 0.5}] $y_vss
    foreach name {VDD VBP COMPL} {
        top_pin rgc $name
    }
    foreach name {IIN VCN} {
        top_pin mirror_n $name
    }
    foreach name {PHC PHA ELA ELB VWELL SHORT} {
        top_pin hbridge $name
    }
    pin WAKE metal3 [expr {$x_wake_end - 0.2}] $y_wake
}

file mkdir build/layout
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
foreach cell {mirror_n rgc level_shifter bridge_gate bridge_driver short_delay well_select hbridge core} {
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
