* the nominal pulse's supply, reference, input and electrode around the channel
.param vin_set=0.25

* supply ramps from zero, so power-up is part of every run
vsupply vdd 0 pwl(0 0 10u {vdd})

* bench reference and input, vin through its 10 kOhm source
iref vdd iref 1u
vinput vin_src 0 {vin_set}
rinput vin_src vin 10k

xdac_off vdd 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n
