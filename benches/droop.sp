droop: 80 uA phase, current at its end against 20 us in
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=80e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})
vphc phc_src 0 pwl(0 0 20u 0 20.002u {vdd} 220u {vdd} 220.002u 0)
vpha pha_src 0 0

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsense)
tran 50n 225u 0 200n
meas tran early find i(vsense) at=40u
meas tran late find i(vsense) at=219.5u
let droop_pct = 100 * abs(late / early - 1)
print droop_pct
.endc
.end
