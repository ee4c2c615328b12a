pulse: one biphasic pulse of the whole channel, sequencer co-simulated with sleep on
.include ../spice/channel.spice
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
* bypass: a transistor whose terminals moved less than the tolerances is not evaluated again; every
* clock edge re-solves the whole channel, and bypass cuts such a run by about 45 %
.option klu method=gear bypass=1

.include nominal_pulse.spice
.include sequencer.spice

.control
save i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
tran 20n 500u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
.endc
.end
