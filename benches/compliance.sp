compliance: dc sweep of the electrode voltage at 100 uA
.include ../spice/channel.spice
.include replica.spice
.include drive.spice
.param named=100e-6
* the well selector's nanoampere nodes let a dc sweep at the default reltol accept a point 5 % off the current
.option reltol=1e-4

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 {vdd}
vphc phc_src 0 {vdd}
vpha pha_src 0 0

* electrode as a swept voltage from ELB down to ELA, cathodic phase
vsense ela ela_s 0
velectrode elb ela_s 0

.control
set num_threads=1
save i(vsense) v(ela) v(elb) v(compl) v(vdd)
* kept in the const plot, which outlives the analyses
let reference = 0
let knee = 0
let start = 0
let stop = 0
dc velectrode 0 1.6 0.02
meas dc current_0v2 find i(vsense) at=0.2
meas dc current_1v0 find i(vsense) at=1.0
meas dc current_1v2 find i(vsense) at=1.2
meas dc current_1v4 find i(vsense) at=1.4
let compliance_error_pct = 100 * abs(current_1v0 / current_0v2 - 1)
let error_1v2_pct = 100 * abs(current_1v2 / current_0v2 - 1)
let error_1v4_pct = 100 * abs(current_1v4 / current_0v2 - 1)
let current_1v0_ua = -1e6 * current_1v0
let current_1v2_ua = -1e6 * current_1v2
let current_1v4_ua = -1e6 * current_1v4
print compliance_error_pct error_1v2_pct error_1v4_pct current_1v0_ua current_1v2_ua current_1v4_ua
wrdata compliance.dat i(vsense)

* the knee again in 2 mV steps, from 60 mV before the first 20 mV point 0.05 % low for good to 100 mV after it
* a 2 mV sweep of the whole range runs past the bench's time, because most points fall back to gmin stepping
let const.reference = current_0v2
let coarse = 100 * (1 - i(vsense) / current_0v2)
let coarse_electrode = v(elb) - v(ela)
let last = length(coarse) - 1
let const.knee = coarse_electrode[last]
let k = last
let searching = 1
while k >= 0
  if searching = 1
    if coarse[k] < 0.05
      let searching = 0
    else
      let const.knee = coarse_electrode[k]
    end
  end
  let k = k - 1
end
let const.start = const.knee - 0.06
let const.stop = const.knee + 0.1
if const.stop > 1.6
  let const.stop = 1.6
end
set start = "$&const.start"
set stop = "$&const.stop"
dc velectrode $start $stop 0.002

* each crossing is the last one, after which the flag stays high or the current stays low, because
* single points that ngspice accepts unconverged can dip by up to 1 % well before the knee
* crossings are found point by point, not by meas, because a meas that finds nothing keeps an old value
let electrode = v(elb) - v(ela)
let shortfall = 100 * (1 - i(vsense) / const.reference)
let flag = v(compl) - 0.5 * v(vdd)
let last = length(electrode) - 1

* a crossing beyond the sweep is reported at its end, one before it at its start
let compl_rise_v = electrode[0]
let compl_error_pct = shortfall[0]
let loss_1pct_v = electrode[0]
let loss_01pct_v = electrode[0]
if flag[last] < 0
  let compl_rise_v = electrode[last]
  let compl_error_pct = shortfall[last]
end
if shortfall[last] < 1
  let loss_1pct_v = electrode[last]
end
if shortfall[last] < 0.1
  let loss_01pct_v = electrode[last]
end
let rise_found = 0
let loss_1pct_found = 0
let loss_01pct_found = 0

let k = last
while k > 0
  let before = k - 1
  if rise_found = 0
    if flag[before] < 0
      if flag[k] >= 0
        let share = flag[before] / (flag[before] - flag[k])
        let compl_rise_v = electrode[before] + share * (electrode[k] - electrode[before])
        let compl_error_pct = shortfall[before] + share * (shortfall[k] - shortfall[before])
      end
      let rise_found = 1
    end
  end
  if loss_1pct_found = 0
    if shortfall[before] < 1
      if shortfall[k] >= 1
        let share = (1 - shortfall[before]) / (shortfall[k] - shortfall[before])
        let loss_1pct_v = electrode[before] + share * (electrode[k] - electrode[before])
      end
      let loss_1pct_found = 1
    end
  end
  if loss_01pct_found = 0
    if shortfall[before] < 0.1
      if shortfall[k] >= 0.1
        let share = (0.1 - shortfall[before]) / (shortfall[k] - shortfall[before])
        let loss_01pct_v = electrode[before] + share * (electrode[k] - electrode[before])
      end
      let loss_01pct_found = 1
    end
  end
  let k = k - 1
end
let compl_margin_v = loss_1pct_v - compl_rise_v
print compl_rise_v loss_1pct_v loss_01pct_v compl_margin_v compl_error_pct
wrdata compliance_flag.dat i(vsense) v(compl)
.endc
.end
