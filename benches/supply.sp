supply: 50 uA phase at 1.62 V and again at 1.98 V with the same vin
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=50e-6 rail=1.62
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {rail})
vphc phc_src 0 pwl(0 0 20u 0 20.002u {rail} 220u {rail} 220.002u 0)
vpha pha_src 0 0

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsense)
tran 50n 225u 0 500n
meas tran amplitude_low avg i(vsense) from=40u to=210u
set low = "$&amplitude_low"
alterparam rail = 1.98
reset
tran 50n 225u 0 500n
meas tran amplitude_high avg i(vsense) from=40u to=210u
let amplitude_change_pct = 100 * abs(amplitude_high / $low - 1)
print amplitude_change_pct
.endc
.end
