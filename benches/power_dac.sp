power_dac: supply power less the delivered current during a 50 uA phase with SEL high at code 125
.include ../spice/channel.spice
.include dac_code.spice
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})
iref vdd iref 1u
vinput vin 0 0

* logic on a rail of its own, so its current is not counted
vlogic logic 0 pwl(0 0 10u {vdd})
vphc phc_src 0 pwl(0 0 20u 0 20.002u {vdd} 220u {vdd} 220.002u 0)
rphc phc_src phc_in 1k
xbphc phc_in 0 0 logic logic phc sky130_fd_sc_hd__buf_2
xbpha 0 0 0 logic logic pha sky130_fd_sc_hd__buf_2
xbwake logic 0 0 logic logic wake sky130_fd_sc_hd__buf_2
xbshort 0 0 0 logic logic short sky130_fd_sc_hd__buf_2
xbsel logic 0 0 logic logic sel sky130_fd_sc_hd__buf_2
vcode code 0 125
xcode code logic dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 dac_code

xchannel vdd 0 vin iref phc pha ela elb wake short compl sel
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 channel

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
let delivered_ua = 1e6 * abs(delivered)
print overhead_uw delivered_ua
.endc
.end
