rise: 100 uA phase from a collapsed sink
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=100e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})
vphc phc_src 0 pwl(0 0 30u 0 30.002u {vdd})
vpha pha_src 0 0

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsense) v(phc)
tran 2n 45u 0 20n
wrdata rise.dat i(vsense) v(phc)
.endc
.end
