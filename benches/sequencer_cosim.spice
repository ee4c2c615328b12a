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
