opamp_loop: loop gain of the V-to-I converter by Tian's method, at 10, 50 and 100 uA and at both ends of the vin range
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param vin_set=0.25

vinput vin_src 0 {vin_set}
vsupply vdd 0 {vdd}
vphc phc_src 0 0
vpha pha_src 0 0

* electrode, idle between phases
rseries ela edl 10k
rdl edl elb 1meg
cdl edl elb 100n

* current injection beside the loop probe inside the converter
iinject 0 xchannel.xvtoi.fb dc 0 ac 0

.control
* kept in the const plot, which outlives the analyses
let resistance = 0
let rail = 0
let point = 0
op
let const.resistance = 0.5 / (-i(vreplica))
echo "r1_ohm = $&const.resistance"
foreach output 10e-6 50e-6 100e-6 0 1
  if $output = 0
    let vin_point = 0.05
  else
    if $output = 1
      let vin_point = 0.5
    else
      let vin_point = $output / 5 * const.resistance
    end
  end
  alter vinput dc = vin_point
  let const.point = const.point + 1
  set name = "$&const.point"
  echo "loop_{$name}: vin $&vin_point V"

  alter v.xchannel.xvtoi.vloop acmag = 1
  alter iinject acmag = 0
  ac dec 20 1 1g
  set voltage_plot = $curplot
  alter v.xchannel.xvtoi.vloop acmag = 0
  alter iinject acmag = 1
  ac dec 20 1 1g
  set current_plot = $curplot

  * Tian: T = (2(AD - BC) - A + D) / (2(BC - AD) + A - D + 1)
  let a = {$voltage_plot}.v(xchannel.xvtoi.fb)
  let b = {$voltage_plot}.i(v.xchannel.xvtoi.vloop)
  let c = -{$current_plot}.v(xchannel.xvtoi.fb)
  let d = -{$current_plot}.i(v.xchannel.xvtoi.vloop)
  let loop_gain = (2 * (a * d - b * c) - a + d) / (2 * (b * c - a * d) + a - d + 1)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  wrdata loop_{$name}.dat gain_db phase_deg
  destroy $voltage_plot $current_plot
end
echo "loop_points = $&point"
.endc
.end
