compliance_report: a 100 uA pulse that cannot be held and the nominal pulse, each channel's compliance_lost read before and after its pulse
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.param named=100e-6
.include clocked_options.spice

vsupply vdd 0 pwl(0 0 10u {vdd})

* the held channel: 100 uA through Rs 20k needs 2 V, more than the rail
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))
iref vdd iref 1u
rinput vin_src vin 10k
xdac_off vdd 0 dac_off dac_off
xchannel vdd 0 vin iref phc pha ela elb wake short compl dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel
vsense ela ela_s 0
rseries ela_s edl 20k
rdl edl elb 1meg
cdl edl elb 100n

* the nominal channel, on the same phase, wake and recovery lines
vnominal vin_nominal_src 0 0.25
iref_nominal vdd iref_nominal 1u
rinput_nominal vin_nominal_src vin_nominal 10k
xnominal vdd 0 vin_nominal iref_nominal phc pha ela_nominal elb_nominal wake short compl_nominal dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off dac_off channel
vsense_nominal ela_nominal ela_nominal_s 0
rseries_nominal ela_nominal_s edl_nominal 10k
rdl_nominal edl_nominal elb_nominal 1meg
cdl_nominal edl_nominal elb_nominal 100n

* two sequencers on one clock, one reading each channel's COMPL
.include bench_clock.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_report.vvp"] delay=1n
aread [clock_buf reset_buf enable_buf compl compl_nominal] [clock_d reset_d enable_d compl_d compl_nominal_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)
asequencer [clock_d reset_d enable_d compl_d compl_nominal_d] [phc_d pha_d wake_d short_d lost_d lost_nominal_d] sequencer
adrive [phc_d pha_d wake_d short_d lost_d lost_nominal_d] [phc_raw pha_raw wake_raw short_raw lost_raw lost_nominal_raw] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xbphc phc_raw 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_raw 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake wake_raw 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort short_raw 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xblost lost_raw 0 0 vdd vdd compliance_lost sky130_fd_sc_hd__buf_2
xblost_nominal lost_nominal_raw 0 0 vdd vdd lost_nominal sky130_fd_sc_hd__buf_2

* each report is read 10 us before the anodic phase ends, where it still holds the value from reset,
* and 10 us after, once the pulse's flags are kept: high for the held channel, low for the nominal one
.control
save v(vdd) v(pha) v(compliance_lost) v(lost_nominal) v(compl) v(compl_nominal) i(vsense) i(vsense_nominal)
tran 20n 500u 0 200n
let pha_high = v(pha) - 0.5 * v(vdd)
meas tran rail find v(vdd) at=100u
meas tran pulse_end when pha_high=0 fall=1 td=15u
let before = pulse_end - 10u
let after = pulse_end + 10u
meas tran lost_before find v(compliance_lost) at=$&before
meas tran lost_after find v(compliance_lost) at=$&after
meas tran nominal_before find v(lost_nominal) at=$&before
meas tran nominal_after find v(lost_nominal) at=$&after
meas tran held_ua avg i(vsense) from=$&before to=$&pulse_end
meas tran nominal_ua avg i(vsense_nominal) from=$&before to=$&pulse_end
let half = 0.5 * rail
let wrong_reports = (lost_before gt half) + (lost_after lt half) + (nominal_before gt half) + (nominal_after gt half)
let held_current_ua = 1e6 * held_ua
let nominal_current_ua = 1e6 * nominal_ua
print wrong_reports held_current_ua nominal_current_ua
.endc
.end
