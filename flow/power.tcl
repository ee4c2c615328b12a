# the routed sequencer's power from the activity of its RTL over one steady period, at the typical
# and slow Liberty corners
set results $::env(POWER_RESULTS)

define_corners typical slow
read_liberty -corner typical $::env(POWER_TYPICAL_LIB)
read_liberty -corner slow $::env(POWER_SLOW_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef -corner typical $results/6_final.spef
read_spef -corner slow $results/6_final.spef

# read_vcd matches only port and instance pin names, which leaves every register of the RTL
# unannotated, so the same VCD's toggle counts are also set on the nets that keep their RTL
# names and carried through the buffers that the flow put on them
read_vcd -scope sequencer_activity/sequencer $::env(POWER_ACTIVITY)

set annotated [dict create]

proc is_buffer {instance} {
    return [string match {*__*buf*} [get_property [get_lib_cells -of_objects $instance] name]]
}

proc annotate_net {net activity duty} {
    foreach pin [get_pins -quiet -of_objects $net] {
        if {[dict exists $::annotated $pin]} {
            continue
        }
        dict set ::annotated $pin 1
        set_power_activity -pins $pin -activity $activity -duty $duty
        set instance [get_cells -of_objects $pin]
        if {![is_buffer $instance]} {
            continue
        }
        foreach other [get_pins -of_objects $instance -filter "direction != [get_property $pin direction]"] {
            set next [get_nets -quiet -of_objects $other]
            if {[llength $next] == 1} {
                annotate_net $next $activity $duty
            }
        }
    }
}

proc net_activity {name activity duty} {
    set net [get_nets -quiet $name]
    if {[llength $net] == 1} {
        annotate_net $net $activity $duty
    }
}

source $::env(POWER_NET_ACTIVITY)

set registers 0
set covered 0
foreach register [all_registers -cells] {
    incr registers
    foreach pin [get_pins -of_objects $register -filter "direction == output"] {
        if {[dict exists $annotated $pin]} {
            incr covered
            break
        }
    }
}
puts "registers with RTL activity $covered of $registers"

foreach corner {typical slow} {
    report_power -scene $corner
}

set figures [open $::env(POWER_FIGURES) w]
puts $figures "registers annotated $covered"
puts $figures "registers total $registers"
foreach corner {typical slow} {
    puts $figures "$corner power_w [lindex [sta::design_power [sta::find_scene $corner]] 3]"
}
close $figures
