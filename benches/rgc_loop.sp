rgc_loop: loop gain of the regulated cascode by Tian's method over current and electrode load
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param vin_set=0.25 rs=10k cdl_value=100n rdl_value=1meg held=0

vinput vin_src 0 {vin_set}
vsupply vdd 0 {vdd}
vphc phc_src 0 {vdd}
vpha pha_src 0 0

* electrode, its mid-phase Cdl voltage held through a choke that is open in the ac runs
rseries ela edl {rs}
rdl edl elb {rdl_value}
cdl edl elb {cdl_value}
lchoke edl held 1e9
vheld held elb {held}

* the flag starts low, as the regulated sink holds it, and every node has a 1 TOhm shunt, because
* without both the operating point at 10 uA into Rs 20k fails in gmin and source stepping and in the
* transient fallback. The shunt carries 2 pA at the rail, against nanoamperes in the well selector.
.nodeset v(compl)=0
.option rshunt=1e12

* current injection beside the loop probe of the cascode
iinject 0 xchannel.sense dc 0 ac 0

.control
set num_threads=1
* kept in the const plot, which outlives the analyses
let resistance = 0
let rail = 0
let point = 0
op
let const.resistance = 0.5 / (-i(vreplica))
let const.rail = v(vdd)
foreach output 10e-6 50e-6 100e-6
  foreach rs_value 1e3 20e3
    foreach cdl_point 10e-9 1e-6
      foreach rdl_point 1e5 1e7
        * compliance: cathodic electrode voltage 100 us into a 200 us phase, 0.57 V kept for the sink
        let cdl_volts = $output * $rdl_point * (1 - exp(-100e-6 / ($rdl_point * $cdl_point)))
        let sink_volts = const.rail - $output * $rs_value - cdl_volts - 0.05
        if sink_volts >= 0.57
          let vin_point = $output / 5 * const.resistance
          let held_volts = -cdl_volts
          alterparam vin_set = $&vin_point
          alterparam rs = $rs_value
          alterparam cdl_value = $cdl_point
          alterparam rdl_value = $rdl_point
          alterparam held = $&held_volts
          reset
          let const.point = const.point + 1
          set name = "$&const.point"
          echo "loop_{$name}: output $output A, Rs $rs_value, Cdl $cdl_point, Rdl $rdl_point, sink about $&sink_volts V"

          alter v.xchannel.vloop acmag = 1
          alter iinject acmag = 0
          ac dec 20 10 10g
          set voltage_plot = $curplot
          alter v.xchannel.vloop acmag = 0
          alter iinject acmag = 1
          ac dec 20 10 10g
          set current_plot = $curplot

          * Tian: T = (2(AD - BC) - A + D) / (2(BC - AD) + A - D + 1)
          let a = {$voltage_plot}.v(xchannel.sense)
          let b = {$voltage_plot}.i(v.xchannel.vloop)
          let c = -{$current_plot}.v(xchannel.sense)
          let d = -{$current_plot}.i(v.xchannel.vloop)
          let loop_gain = (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)
          let gain_db = db(loop_gain)
          let phase_deg = 180 / pi * cph(loop_gain)
          wrdata loop_{$name}.dat gain_db phase_deg
          destroy $voltage_plot $current_plot
        end
      end
    end
  end
end
echo "loop_points = $&point"
.endc
.end
