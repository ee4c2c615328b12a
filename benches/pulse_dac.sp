pulse_dac: one biphasic pulse of the whole channel with SEL high at code 125, sequencer co-simulated with its DAC pins
.include ../spice/channel.spice
.include clocked_options.spice
.include bench_clock.spice

* supply ramps from zero, so power-up is part of every run
vsupply vdd 0 pwl(0 0 10u {vdd})
iref vdd iref 1u
vinput vin_src 0 0
rinput vin_src vin 10k

* sequencer with sleep on, wake_lead 30, dac_select high and amplitude 125
* one threshold, so that a time point on an edge never reads as unknown
aread [clock_buf reset_buf enable_buf compl] [clock_d reset_d enable_d compl_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
* Icarus lists a vector port's bits from its left index, so dac_therm[14] and dac_bin[3] come first
asequencer [clock_d reset_d enable_d compl_d]
+ [phc_d pha_d wake_d short_d lost_d sel_d dt14_d dt13_d dt12_d dt11_d dt10_d dt9_d dt8_d dt7_d dt6_d dt5_d dt4_d dt3_d dt2_d dt1_d dt0_d db3_d db2_d db1_d db0_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_dac.vvp"] delay=1n
adrive [phc_d pha_d wake_d short_d lost_d sel_d dt14_d dt13_d dt12_d dt11_d dt10_d dt9_d dt8_d dt7_d dt6_d dt5_d dt4_d dt3_d dt2_d dt1_d dt0_d db3_d db2_d db1_d db0_d]
+ [phc_raw pha_raw wake_raw short_raw lost_raw sel_raw dt14_raw dt13_raw dt12_raw dt11_raw dt10_raw dt9_raw dt8_raw dt7_raw dt6_raw dt5_raw dt4_raw dt3_raw dt2_raw dt1_raw dt0_raw db3_raw db2_raw db1_raw db0_raw] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xbphc phc_raw 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_raw 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake wake_raw 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort short_raw 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xblost lost_raw 0 0 vdd vdd compliance_lost sky130_fd_sc_hd__buf_2
xbsel sel_raw 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbdt14 dt14_raw 0 0 vdd vdd dt14 sky130_fd_sc_hd__buf_2
xbdt13 dt13_raw 0 0 vdd vdd dt13 sky130_fd_sc_hd__buf_2
xbdt12 dt12_raw 0 0 vdd vdd dt12 sky130_fd_sc_hd__buf_2
xbdt11 dt11_raw 0 0 vdd vdd dt11 sky130_fd_sc_hd__buf_2
xbdt10 dt10_raw 0 0 vdd vdd dt10 sky130_fd_sc_hd__buf_2
xbdt9 dt9_raw 0 0 vdd vdd dt9 sky130_fd_sc_hd__buf_2
xbdt8 dt8_raw 0 0 vdd vdd dt8 sky130_fd_sc_hd__buf_2
xbdt7 dt7_raw 0 0 vdd vdd dt7 sky130_fd_sc_hd__buf_2
xbdt6 dt6_raw 0 0 vdd vdd dt6 sky130_fd_sc_hd__buf_2
xbdt5 dt5_raw 0 0 vdd vdd dt5 sky130_fd_sc_hd__buf_2
xbdt4 dt4_raw 0 0 vdd vdd dt4 sky130_fd_sc_hd__buf_2
xbdt3 dt3_raw 0 0 vdd vdd dt3 sky130_fd_sc_hd__buf_2
xbdt2 dt2_raw 0 0 vdd vdd dt2 sky130_fd_sc_hd__buf_2
xbdt1 dt1_raw 0 0 vdd vdd dt1 sky130_fd_sc_hd__buf_2
xbdt0 dt0_raw 0 0 vdd vdd dt0 sky130_fd_sc_hd__buf_2
xbdb3 db3_raw 0 0 vdd vdd db3 sky130_fd_sc_hd__buf_2
xbdb2 db2_raw 0 0 vdd vdd db2 sky130_fd_sc_hd__buf_2
xbdb1 db1_raw 0 0 vdd vdd db1 sky130_fd_sc_hd__buf_2
xbdb0 db0_raw 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_2

xchannel vdd 0 vin iref phc pha ela elb wake short compl sel
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 channel

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
tran 20n 500u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
.endc
.end
