wake: 10 uA phase 30 us after wake rises, against a channel awake throughout
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.param named=10e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})

* the woken copy sleeps for 100 us after power-up, the phase starts 30 us after it wakes
vwake wake_src 0 pwl(0 0 110u 0 110.002u {vdd})
vphc phc_src 0 pwl(0 0 140u 0 140.002u {vdd})
vpha pha_src 0 0

* woken copy
iref_woken vdd iref_woken 1u
rinput_woken vin_src vin_woken 10k
rphc_woken phc_src phc_in_woken 1k
rpha_woken pha_src pha_in_woken 1k
rwake_woken wake_src wake_in_woken 1k
xbphc_woken phc_in_woken 0 0 vdd vdd phc_woken sky130_fd_sc_hd__buf_2
xbpha_woken pha_in_woken 0 0 vdd vdd pha_woken sky130_fd_sc_hd__buf_2
xbwake_woken wake_in_woken 0 0 vdd vdd wake_woken sky130_fd_sc_hd__buf_2
rshort_woken 0 short_in_woken 1k
xbshort_woken short_in_woken 0 0 vdd vdd short_woken sky130_fd_sc_hd__buf_2
xdac_off vdd 0 dac_off dac_off
xwoken vdd 0 vin_woken iref_woken phc_woken pha_woken ela_woken elb_woken wake_woken short_woken compl_woken dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel
xbcompl_woken compl_woken 0 0 vdd vdd compl_buf_woken sky130_fd_sc_hd__buf_1
vsense_woken ela_woken ela_s_woken 0
rseries_woken ela_s_woken edl_woken 10k
rdl_woken edl_woken elb_woken 1meg
cdl_woken edl_woken elb_woken 100n

* copy awake throughout
iref_awake vdd iref_awake 1u
rinput_awake vin_src vin_awake 10k
rphc_awake phc_src phc_in_awake 1k
rpha_awake pha_src pha_in_awake 1k
rwake_awake vdd wake_in_awake 1k
xbphc_awake phc_in_awake 0 0 vdd vdd phc_awake sky130_fd_sc_hd__buf_2
xbpha_awake pha_in_awake 0 0 vdd vdd pha_awake sky130_fd_sc_hd__buf_2
xbwake_awake wake_in_awake 0 0 vdd vdd wake_awake sky130_fd_sc_hd__buf_2
rshort_awake 0 short_in_awake 1k
xbshort_awake short_in_awake 0 0 vdd vdd short_awake sky130_fd_sc_hd__buf_2
xawake vdd 0 vin_awake iref_awake phc_awake pha_awake ela_awake elb_awake wake_awake short_awake compl_awake dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel
xbcompl_awake compl_awake 0 0 vdd vdd compl_buf_awake sky130_fd_sc_hd__buf_1
vsense_awake ela_awake ela_s_awake 0
rseries_awake ela_s_awake edl_awake 10k
rdl_awake edl_awake elb_awake 1meg
cdl_awake edl_awake elb_awake 100n

.control
save i(vsense_woken) i(vsense_awake)
tran 20n 161u 0 100n
meas tran woken avg i(vsense_woken) from=140u to=160u
meas tran awake avg i(vsense_awake) from=140u to=160u
meas tran woken_end find i(vsense_woken) at=160u
meas tran awake_end find i(vsense_awake) at=160u
let settle_error_pct = 100 * abs(woken / awake - 1)
let end_error_pct = 100 * abs(woken_end / awake_end - 1)
print settle_error_pct end_error_pct
.endc
.end
