.include bench_clock.spice

* sequencer, 200/30/200 clocks at a 2000-clock period, its d_cosim card in the file that includes this one
* one threshold, so that a time point on an edge never reads as unknown: Icarus takes 0-x-1 as two rising edges
* compl is the channel's COMPL output, read straight from its node
aread [clock_buf reset_buf enable_buf compl] [clock_d reset_d enable_d compl_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
asequencer [clock_d reset_d enable_d compl_d] [phc_d pha_d wake_d short_d lost_d] sequencer
adrive [phc_d pha_d wake_d short_d lost_d] [phc_raw pha_raw wake_raw short_raw lost_raw] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xbphc phc_raw 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_raw 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake wake_raw 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort short_raw 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xblost lost_raw 0 0 vdd vdd compliance_lost sky130_fd_sc_hd__buf_2
