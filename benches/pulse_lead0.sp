pulse_lead0: the nominal pulse with wake_lead 0, so the lead is the sequencer's minimum of 20 clocks
.include ../spice/channel.spice
.include dac_off.spice
.include clocked_options.spice

.include nominal_pulse.spice
.include sequencer_lead0.spice

.control
save i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
tran 20n 500u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
.endc
.end
