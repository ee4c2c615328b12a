overdrive: vin taken to the rail in mid-phase and back, the current during and after
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=50e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin for the named current, then the full rail from 60 to 100 us
vset vin_set 0 pwl(0 0 60u 0 60.1u {vdd} 100u {vdd} 100.1u 0)
bvinput vin_src 0 v = v(vin_set) + (1 - v(vin_set) / {vdd}) * {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})
vphc phc_src 0 pwl(0 0 20u 0 20.002u {vdd})
vpha pha_src 0 0

* electrode with a large Cdl, so the sink stays in compliance at the overdriven current
vsense ela ela_s 0
rseries ela_s edl 1k
rdl edl elb 1meg
cdl edl elb 1u

.control
save i(vsense)
tran 50n 160u 0 200n
meas tran before avg i(vsense) from=45u to=58u
meas tran during avg i(vsense) from=80u to=99u
meas tran after avg i(vsense) from=140u to=158u
let overdrive_ua = -1e6 * during
let before_ua = -1e6 * before
let after_ua = -1e6 * after
let recovery_error_pct = 100 * abs(after / before - 1)
print before_ua overdrive_ua after_ua recovery_error_pct
wrdata overdrive.dat i(vsense)
.endc
.end
