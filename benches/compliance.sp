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
save i(vsense)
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
.endc
.end
