core_droop: the core alone, an 80 uA phase at 1.62 V, current at its end against 20 us in
.param named=80e-6
* gear, because trapezoidal steps of 200 ns rang by 2 % of the current at ff, 85 C
.option method=gear

vsupply vdd 0 pwl(0 0 10u {vdd})

* input current from a cascoded-mirror-like source, 20 MOhm and 100 fF
iinput vdd iin {named / 5}
rinput vdd iin 20meg
cinput iin 0 100f

* biases from bench diodes on 1 uA, sized as in the bias block
iref_cn vdd vcn 1u
xdiode_cn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
iref_bp vbp 0 1u
xdiode_bp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase controls through 1 kOhm and kit buffers
vphc phc_src 0 pwl(0 0 20u 0 20.002u {vdd} 220u {vdd} 220.002u 0)
vpha pha_src 0 0
rphc phc_src phc_in 1k
rpha pha_src pha_in 1k
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha pha_in 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
rwake vdd wake_in 1k
xbwake wake_in 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
rshort 0 short_in 1k
xbshort short_in 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

xcore vdd 0 iin vcn vbp phc pha ela elb x sense vwell wake short compl core
vloop x sense 0

* compliance flag into one logic input
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode
vsense ela ela_s 0
rseries ela_s edl 10k
rdl edl elb 1meg
cdl edl elb 100n

.control
save i(vsense)
tran 50n 225u 0 200n
meas tran early find i(vsense) at=40u
meas tran late find i(vsense) at=219.5u
let droop_pct = 100 * abs(late / early - 1)
let early_ua = -1e6 * early
print droop_pct early_ua
.endc
.end
