pulse_small_cdl: one pulse at 40 uA into Rs 1k, Cdl 10n, Rdl 10M, sequencer co-simulated
.include ../spice/channel.spice
.include replica.spice
.param named=40e-6
.option klu

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})

* bench reference and vin through its 10 kOhm source
iref vdd iref 1u
rinput vin_src vin 10k

* clock, reset and enable with real edges and source impedance
vclock clock_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_src clock_in 1k
vreset reset_src 0 pwl(0 0 20u 0 20.002u {vdd})
rreset reset_src reset_in 1k
venable enable_src 0 {vdd}
renable enable_src enable_in 1k
xbclock clock_in 0 0 vdd vdd clock_buf sky130_fd_sc_hd__buf_1
xbreset reset_in 0 0 vdd vdd reset_buf sky130_fd_sc_hd__buf_1
xbenable enable_in 0 0 vdd vdd enable_buf sky130_fd_sc_hd__buf_1

* sequencer, 200/30/200 clocks at a 2000-clock period
aread [clock_buf reset_buf enable_buf] [clock_d reset_d enable_d] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
asequencer [clock_d reset_d enable_d] [phc_d pha_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_pulse.vvp"] delay=1n
adrive [phc_d pha_d] [phc_raw pha_raw] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xbphc phc_raw 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_raw 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2

xchannel vdd 0 vin iref phc pha ela elb channel

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 1k
rdl edl elb 10meg
cdl edl elb 10n

.control
save i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src)
tran 20n 500u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src)
.endc
.end
