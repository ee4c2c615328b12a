* SEL and the DAC code held low through one kit buffer, as the sequencer's buffers hold them between pulses
.subckt dac_off VDD VSS LOW
xbuffer VSS VSS VSS VDD VDD LOW sky130_fd_sc_hd__buf_2
.ends
