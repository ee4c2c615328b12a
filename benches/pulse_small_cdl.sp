pulse_small_cdl: one pulse at 40 uA into Rs 1k, Cdl 10n, Rdl 10M, then 300 us of charge recovery, sequencer co-simulated
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.param named=40e-6
.include clocked_options.spice

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))

vsupply vdd 0 pwl(0 0 10u {vdd})

* bench reference and vin through its 10 kOhm source
iref vdd iref 1u
rinput vin_src vin 10k

.include sequencer_small_cdl.spice

xdac_off vdd 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 1k
rdl edl elb 10meg
cdl edl elb 10n

.control
* every node, for the terminal voltages of the core's devices
save all
tran 20n 800u 0 200n
wrdata pulse.dat i(vsense) v(ela) v(elb) v(phc) v(pha) v(vin_src) v(clock_buf) v(short)
write stress.raw
.endc
.end
