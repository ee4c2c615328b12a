# spacings shared by the blocks, in um
set row_gap 0.6
set hv_gap 2.0
set hv_ntap_gap 0.7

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

# metal1 over an abutted row's guard ring, which the generator leaves open at every seam
proc ring_metal {names side} {
    global dev
    set first [lindex $names 0]
    set y [expr {$dev($first,y) + $side * $dev($first,fy)}]
    hwire metal1 $y [expr {[left $first] + 0.1}] [expr {[right [lindex $names end]] - 0.1}] 0.23
    return $y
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

# kit standard cells: width and the pin points used, in um from the cell origin
array set kit_cell {
    tapvpwrvgnd_1 {0.46}
    buf_1 {1.38 A {0.23 1.19} X {1.14 1.87}}
    nand2_1 {1.38 B {0.225 1.19} Y {0.685 1.19} A {1.145 1.19}}
    nor2_1 {1.38 B {0.23 1.19} Y {0.235 2.21} A {1.15 1.19}}
    inv_1 {1.38 A {0.445 1.19} Y {0.905 1.19}}
    inv_4 {2.3 A {0.69 1.19} Y {2.07 1.19}}
    nand3_1 {1.84 C {0.22 1.19} B {1.05 1.19} A {1.6 1.16} Y {0.68 2.0}}
    nor3_1 {1.84 C {0.26 1.16} B {0.785 1.16} A {1.62 1.19} Y {0.26 1.95}}
    and2_1 {2.3 A {0.44 1.2} B {1.165 1.2} X {2.09 1.5}}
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
