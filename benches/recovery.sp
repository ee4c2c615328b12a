recovery: charge recovery asleep, SHORT closes both VDD-side gates across the nominal electrode
.include ../spice/channel.spice
.include dac_off.spice
* Cdl voltage at the start, ELA's side positive: the charge of one 50 uA, 200 us phase
.param vcdl=0.1
.option klu method=gear savecurrents

vsupply vdd 0 {vdd}

* bench reference and input, vin through its 10 kOhm source
iref vdd iref 1u
vinput vin_src 0 0.25
rinput vin_src vin 10k

* asleep, both phases off
rwake 0 wake_in 1k
rphc 0 phc_in 1k
rpha 0 pha_in 1k
xbwake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2

* SHORT from 20 to 960 us, so that both of its edges are seen
vshort short_src 0 pwl(0 0 20u 0 20.002u {vdd} 960u {vdd} 960.002u 0)
rshort short_src short_in 1k
xbshort short_in 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

xdac_off vdd 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

* the electrode's higher side starts at VDD, where the last phase left it
.ic v(edl)={vdd + min(vcdl, 0)} v(elb)={vdd - max(vcdl, 0)}

.control
set num_threads=1
* every node and device current, for the sink-side gates and the stress of the core's devices
save all
tran 1u 1m 0 2u
write recovery.raw
let vcdl = v(edl) - v(elb)
meas tran v_start find vcdl at=19u
meas tran v_early find vcdl at=120u
meas tran v_late find vcdl at=920u
let tau_ms = 1e3 * 800u / ln(v_early / v_late)
let start_mv = 1e3 * v_start
print tau_ms start_mv
.endc
.end
