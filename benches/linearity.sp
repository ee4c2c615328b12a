linearity: dc sweep of vin over 10 to 100 uA into a held electrode voltage
.include ../spice/channel.spice
.include replica.spice
.include drive.spice
.param named=0
* the well selector's nanoampere nodes let a dc sweep at the default reltol accept a point 5 % off the current
.option reltol=1e-4

* named output current, swept, with vin following it through the replica
vnamed named_current 0 0
bvlinear vin_src 0 v = v(named_current) / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 {vdd}
vphc phc_src 0 {vdd}
vpha pha_src 0 0

* electrode held at 0.4 V on Cdl behind Rs 1k
vsense ela ela_s 0
rseries ela_s edl 1k
vheld elb edl 0.4

.control
save i(vsense) v(vin_src)
dc vnamed 10e-6 100.1e-6 5e-6
wrdata linearity.dat v(vin_src) i(vsense)
.endc
.end
