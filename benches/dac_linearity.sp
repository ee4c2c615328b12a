dac_linearity: DAC code swept from 0 to 255 with SEL high into a held electrode voltage
.include ../spice/channel.spice
.include dac_code.spice
* the well selector's nanoampere nodes let a dc sweep at the default reltol accept a point 5 % off the current
.option reltol=1e-4

vsupply vdd 0 {vdd}
iref vdd iref 1u
vinput vin 0 0

* awake in a cathodic phase, the amplitude from the code
vphc phc_in 0 {vdd}
vpha pha_in 0 0
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake vdd 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort 0 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xbsel vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
vcode code 0 0
xcode code vdd dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 dac_code

xchannel vdd 0 vin iref phc pha ela elb wake short compl sel
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 channel
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode held at 0.4 V on Cdl behind Rs 1k
vsense ela ela_s 0
rseries ela_s edl 1k
vheld elb edl 0.4

.control
save i(vsense) v(code)
dc vcode 0 255 1
wrdata dac_linearity.dat v(code) i(vsense)
.endc
.end
