block_current: supply current of each block, asleep after 100 us of sleep and awake in a 50 uA phase
.include ../spice/channel.spice
.include dac_off.spice
.include replica.spice
.include ../build/xschem/mirror_n.spice
.include ../build/xschem/rgc.spice
.include ../build/xschem/hbridge.spice
.param named=50e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

* the channel with every block on a 0 V meter of its own. The bridge is taken apart as hbridge joins it,
* so that its drivers, gate level shifters and well selector, and the current delivered through the
* VDD-side gates, each have a meter
.subckt channel_metered VDD VSS VIN IREF PHC PHA ELA ELB WAKE SHORT COMPL SEL DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DB0 DB1 DB2 DB3
viref VDD VDD_IREF 0
vbias VDD VDD_BIAS 0
vvtoi VDD VDD_VTOI 0
vfold VDD VDD_FOLD 0
vdac VDD VDD_DAC 0
vrgc VDD VDD_RGC 0
vdrivers VDD VDD_DRIVERS 0
vshifters VDD VDD_SHIFTERS 0
vwell VDD VDD_WELL 0
vdelivered VDD VDD_DELIVERED 0
iref VDD_IREF IREF 1u
xbias VDD_BIAS VSS IREF VBP VCP VCN IREF4 WAKE SEL bias
xvtoi VDD_VTOI VSS VIN VBP I1 WAKE SEL vtoi
xfold VDD_FOLD VSS I1 VCP IFOLD WAKE SEL mirror_p
xdac VDD_DAC VSS IREF4 IFOLD WAKE SEL DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DB0 DB1 DB2 DB3 VCP idac
xmirror VSS IFOLD VCN X Y mirror_n
xcascode VDD_RGC VSS VBP X Y SENSE SINK WAKE COMPL rgc
vloop X SENSE 0
xcathodic PHC VDD_DRIVERS VSS SINK_ON_C SINK_OFF_C VDD_ON_C VDD_OFF_C SINK_FREE SHORT_ON bridge_driver
xanodic PHA VDD_DRIVERS VSS SINK_ON_A SINK_OFF_A VDD_ON_A VDD_OFF_A SINK_FREE SHORT_ON bridge_driver
xela_vdd VDD_ON_A VDD_OFF_A VWELL VSS VDD_DELIVERED ELA VDD_SHIFTERS bridge_gate
xela_sink SINK_ON_C SINK_OFF_C VWELL VSS ELA SINK VDD_SHIFTERS bridge_gate
xelb_vdd VDD_ON_C VDD_OFF_C VWELL VSS VDD_DELIVERED ELB VDD_SHIFTERS bridge_gate
xelb_sink SINK_ON_A SINK_OFF_A VWELL VSS ELB SINK VDD_SHIFTERS bridge_gate
xwell VDD_WELL VSS VWELL ELA ELB WAKE well_select
xshort_in SHORT VSS VSS VDD_DRIVERS VDD_DRIVERS SHORT_FAST sky130_fd_sc_hd__buf_1
xrshort SHORT_RC SHORT_FAST VSS sky130_fd_pr__res_high_po W=0.35 L=107 mult=1 m=1
xcshort SHORT_RC VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xshort_late SHORT_RC VSS VSS VDD_DRIVERS VDD_DRIVERS SHORT_LATE sky130_fd_sc_hd__buf_1
xsink_free SHORT_FAST SHORT_LATE VSS VSS VDD_DRIVERS VDD_DRIVERS SINK_FREE sky130_fd_sc_hd__nor2_1
xshort_on SHORT_LATE SHORT_FAST VSS VSS VDD_DRIVERS VDD_DRIVERS SHORT_ON sky130_fd_sc_hd__and2_1
.ends

* vin that makes five times I1 the named current at this corner
bvinput vin_src 0 v = {named} / 5 * 0.5 / abs(i(vreplica))
rinput vin_src vin 10k

vsupply vdd 0 pwl(0 0 10u {vdd})

* asleep from power-up, wake at 150 us, a cathodic phase from 180 to 380 us
vwake wake_src 0 pwl(0 0 150u 0 150.002u {vdd})
vphc phc_src 0 pwl(0 0 180u 0 180.002u {vdd} 380u {vdd} 380.002u 0)
vpha pha_src 0 0
rphc phc_src phc_in 1k
rpha pha_src pha_in 1k
rwake wake_src wake_in 1k
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
rshort 0 short_in 1k
xbshort short_in 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

xchannel vdd 0 vin iref phc pha ela elb wake short compl channel_metered

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save v(vdd) i(vsense) i(v.xchannel.viref) i(v.xchannel.vbias) i(v.xchannel.vvtoi) i(v.xchannel.vfold) i(v.xchannel.vdac)
+ i(v.xchannel.vrgc) i(v.xchannel.vdrivers) i(v.xchannel.vshifters) i(v.xchannel.vwell) i(v.xchannel.vdelivered)
tran 50n 385u 0 200n
foreach block iref bias vtoi fold dac rgc drivers shifters well delivered
    meas tran {$block}_asleep avg i(v.xchannel.v{$block}) from=110u to=150u
    meas tran {$block}_awake avg i(v.xchannel.v{$block}) from=200u to=375u
    let {$block}_asleep_ua = 1e6 * {$block}_asleep
    let {$block}_awake_ua = 1e6 * {$block}_awake
    print {$block}_asleep_ua {$block}_awake_ua
end
.endc
.end
