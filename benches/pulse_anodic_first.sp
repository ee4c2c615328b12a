pulse_anodic_first: the nominal pulse, anodic phase first, then 100 us of charge recovery
.include ../spice/channel.spice
.include dac_off.spice
.include clocked_options.spice

.include nominal_pulse.spice
.include sequencer_anodic.spice

.control
save i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
tran 20n 600u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
.endc
.end
