pulse: one biphasic pulse of the whole channel, sequencer co-simulated
.include ../spice/channel.spice
.param vin_set=0.25
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option klu method=gear

* supply ramps from zero, so power-up is part of every run
vsupply vdd 0 pwl(0 0 10u {vdd})

* bench reference and input, vin through its 10 kOhm source
iref vdd iref 1u
vinput vin_src 0 {vin_set}
rinput vin_src vin 10k

.include sequencer.spice

xchannel vdd 0 vin iref phc pha ela elb wake channel

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf)
tran 20n 500u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf)
.endc
.end
