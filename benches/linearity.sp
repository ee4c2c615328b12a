linearity: vin in held steps over 10 to 100 uA into a held electrode voltage
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include drive.spice
.param named=0
* the well selector's nanoampere nodes let a dc sweep at the default reltol accept a point 5 % off the current
.option reltol=1e-4

* named output current in 5 uA steps from 10 to 100 uA, each held 10 us and read 5 us after its step,
* with vin following it through the replica. A transient, because under the sign-off's ngspice
* behaviour every point of a dc sweep needed gmin stepping and the sweep took minutes
vnamed named_current 0 pwl(0 10u 5u 10u 5.1u 15u 15u 15u 15.1u 20u 25u 20u 25.1u 25u 35u 25u
+ 35.1u 30u 45u 30u 45.1u 35u 55u 35u 55.1u 40u 65u 40u 65.1u 45u 75u 45u 75.1u 50u 85u 50u
+ 85.1u 55u 95u 55u 95.1u 60u 105u 60u 105.1u 65u 115u 65u 115.1u 70u 125u 70u 125.1u 75u 135u 75u
+ 135.1u 80u 145u 80u 145.1u 85u 155u 85u 155.1u 90u 165u 90u 165.1u 95u 175u 95u 175.1u 100u)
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
* the record at the reads alone, every 10 us from the operating point on
tran 10u 180u 0 0.5u
linearize
wrdata linearity.dat v(vin_src) i(vsense)
.endc
.end
