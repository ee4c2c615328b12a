dac_linearity: DAC code counted from 0 to 255 with SEL high into a held electrode voltage
.include ../spice/channel.spice
.include dac_code.spice
* the well selector's nanoampere nodes let a sweep at the default reltol accept a point 5 % off the current.
* trtol 70 gives the step control back the default reltol's error budget, and with KLU the count takes half
* the time, each code within 5 nA (0.012 LSB) of the run without them at tt. Device bypass, faster again,
* started 7 of 20 mismatch samples from a false operating point
.option reltol=1e-4 trtol=70 method=gear klu
.param hold=10u

vsupply vdd 0 {vdd}
iref vdd iref 1u
vinput vin 0 0

* awake in a cathodic phase, the amplitude from the code
vphc phc_in 0 {vdd}
xbphc phc_in 0 0 vdd vdd phc sky130_fd_sc_hd__buf_2
xbpha 0 0 0 vdd vdd pha sky130_fd_sc_hd__buf_2
xbwake vdd 0 0 vdd vdd wake sky130_fd_sc_hd__buf_2
xbshort 0 0 0 vdd vdd short sky130_fd_sc_hd__buf_2
xbsel vdd 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* code 1 from the operating point on, counted up by one every hold to 255, each bit a pulse source with 10 ns
* edges, and read 8 us after each step. Code 0 follows at an operating point of its own, because from an
* empty IFOLD the 80 nA of code 1 take tens of microseconds to charge mirror_n's gates. A transient, because
* under the sign-off's ngspice behaviour every point of a dc sweep of the code needed gmin stepping, and 104
* of the 256 points took 10 minutes at tt
vb0 b0 0 pulse({vdd} 0 {0.2*hold} 10n 10n {hold - 10n} {2*hold})
vb1 b1 0 pulse(0 {vdd} {0.2*hold} 10n 10n {2*hold - 10n} {4*hold})
vb2 b2 0 pulse(0 {vdd} {2.2*hold} 10n 10n {4*hold - 10n} {8*hold})
vb3 b3 0 pulse(0 {vdd} {6.2*hold} 10n 10n {8*hold - 10n} {16*hold})
vb4 b4 0 pulse(0 {vdd} {14.2*hold} 10n 10n {16*hold - 10n} {32*hold})
vb5 b5 0 pulse(0 {vdd} {30.2*hold} 10n 10n {32*hold - 10n} {64*hold})
vb6 b6 0 pulse(0 {vdd} {62.2*hold} 10n 10n {64*hold - 10n} {128*hold})
vb7 b7 0 pulse(0 {vdd} {126.2*hold} 10n 10n {128*hold - 10n} {256*hold})
bcode code 0 v = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5) + 64 * v(b6) + 128 * v(b7)) / {vdd}
xdecoder b0 b1 b2 b3 b4 b5 b6 b7 vdd dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14
+ db0 db1 db2 db3 dac_decoder

xchannel vdd 0 vin iref phc pha ela elb wake short compl sel
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 channel
xbcompl compl 0 0 vdd vdd compl_buf sky130_fd_sc_hd__buf_1

* electrode held at 0.4 V on Cdl behind Rs 1k
vsense ela ela_s 0
rseries ela_s edl 1k
vheld elb edl 0.4

.control
save i(vsense) v(code)
* the record at the reads alone, every hold from the operating point on
tran 10u 2540u 0 2u
linearize
wrdata dac_linearity.dat v(code) i(vsense)

* code 0
alter @vb0[pulse] = [ 0 0 0 10n 10n 1 2 ]
op
wrdata dac_zero.dat v(code) i(vsense)
.endc
.end
