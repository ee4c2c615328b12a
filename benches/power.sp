power: supply power less the delivered current during a 50 uA phase
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.param named=50e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})

* bench reference and vin through its 10 kOhm source
iref vdd iref 1u
rinput vin_src vin 10k

* phase buffers on a rail of their own, so their current is not counted
vlogic logic 0 pwl(0 0 10u {vdd})
vphc phc_src 0 pwl(0 0 20u 0 20.002u {vdd} 220u {vdd} 220.002u 0)
vpha pha_src 0 0
rphc phc_src phc_in 1k
rpha pha_src pha_in 1k
xbphc phc_in 0 0 logic logic phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 logic logic pha sky130_fd_sc_hd__buf_2
rwake logic wake_in 1k
xbwake wake_in 0 0 logic logic wake sky130_fd_sc_hd__buf_2
rshort 0 short_in 1k
xbshort short_in 0 0 logic logic short sky130_fd_sc_hd__buf_2

xdac_off logic 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsupply) i(vsense) v(vdd)
tran 50n 215u 0 500n
meas tran supply_current avg i(vsupply) from=60u to=210u
meas tran delivered avg i(vsense) from=60u to=210u
meas tran rail avg v(vdd) from=60u to=210u
let overhead_uw = 1e6 * rail * (abs(supply_current) - abs(delivered))
print overhead_uw
.endc
.end
