* one whole period of the channel with its sequencer, whose card the including deck names
.include ../spice/channel.spice
.include dac_off.spice
.param vin_set=0.25
.include clocked_options.spice

* supply ramps from zero, and only the channel and its reference draw through vmeter
vsupply vdd 0 pwl(0 0 10u {vdd})
vmeter vdd supply 0

* bench reference and input, vin through its 10 kOhm source
iref supply iref 1u
vinput vin_src 0 {vin_set}
rinput vin_src vin 10k

xdac_off vdd 0 dac_off dac_off
xchannel supply 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode, current sensed from ELA into the electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

* a whole period from one rise of wake to the next after power-up, and the sleep from 100 us after wake falls
* The electrode current counts as delivered only while wake is high. In the recovery window Cdl
* discharges through the two VDD-side gates and its current never passes the meter
.control
save i(vmeter) i(vsense) v(vdd) v(wake) v(short)
tran 50n 2060u 0 200n
let delivered = abs(i(vsense)) * (v(wake) gt (0.5 * v(vdd)))
let overhead = v(vdd) * (i(vmeter) - delivered)
let wake_high = v(wake) - 0.5 * v(vdd)
let short_on = v(short) gt (0.5 * v(vdd))
meas tran wake_first when wake_high=0 rise=1 td=15u
meas tran wake_next when wake_high=0 rise=2 td=15u
meas tran sleep_start when wake_high=0 fall=1 td=$&wake_first
meas tran overhead_mean avg overhead from=$&wake_first to=$&wake_next
let asleep_from = sleep_start + 100u
let asleep_to = sleep_start + 400u
meas tran asleep_mean avg i(vmeter) from=$&asleep_from to=$&asleep_to
let average_power_uw = 1e6 * overhead_mean
let sleep_current_ua = 1e6 * asleep_mean
let period_us = 1e6 * (wake_next - wake_first)
meas tran short_share avg short_on from=$&wake_first to=$&wake_next
let recovery_us = period_us * short_share
print average_power_uw sleep_current_ua period_us recovery_us
.endc
