compliance: slow ramp of the electrode voltage at 100 uA
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=100e-6
* the current is compared at the 0.01 % level
.option reltol=1e-4

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 {vdd}
vphc phc_src 0 {vdd}
vpha pha_src 0 0

* electrode voltage from ELB down to ELA, cathodic phase: held at 0.2 and 1.0 V, then a ramp of 0.05 mV/us
* through the knee. A dc sweep needed gmin stepping at almost every point and took minutes at each corner
vsense ela ela_s 0
velectrode elb ela_s pwl 0 0 10u 0.2 20u 0.2 40u 1.0 60u 1.0 160u 1.1 8160u 1.5 8180u 1.6

.control
set num_threads=1
save i(vsense) v(ela) v(elb) v(compl) v(vdd)
tran 0.1u 8180u 0 4u
meas tran current_0v2 find i(vsense) at=19u
meas tran current_1v0 find i(vsense) at=59u
meas tran current_1v2 find i(vsense) at=2160u
meas tran current_1v4 find i(vsense) at=6160u
let compliance_error_pct = 100 * abs(current_1v0 / current_0v2 - 1)
let error_1v2_pct = 100 * abs(current_1v2 / current_0v2 - 1)
let error_1v4_pct = 100 * abs(current_1v4 / current_0v2 - 1)
let current_1v0_ua = -1e6 * current_1v0
let current_1v2_ua = -1e6 * current_1v2
let current_1v4_ua = -1e6 * current_1v4
print compliance_error_pct error_1v2_pct error_1v4_pct current_1v0_ua current_1v2_ua current_1v4_ua

* records against the electrode voltage, which rises throughout
let electrode = v(elb) - v(ela)
setscale electrode
wrdata compliance.dat i(vsense)

* each crossing is the last one, after which the flag stays high or the current stays low
* crossings are found point by point, not by meas, because a meas that finds nothing keeps an old value
let shortfall = 100 * (1 - i(vsense) / current_0v2)
let flag = v(compl) - 0.5 * v(vdd)
let last = length(electrode) - 1

* a crossing beyond the ramp is reported at its end, one before it at its start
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
