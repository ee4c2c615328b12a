* bench reference and vin through its 10 kOhm source
iref vdd iref 1u
rinput vin_src vin 10k

* phase controls through 1 kOhm and kit buffers on VDD
rphc phc_src phc_in 1k
rpha pha_src pha_in 1k
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2

* awake throughout
rwake vdd wake_in 1k
xbwake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2

* charge recovery off
rshort 0 short_in 1k
xbshort short_in 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

xdac_off vdd 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1
