.subckt dac_decoder b0 b1 b2 b3 b4 b5 b6 b7 rail dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14
+ db0 db1 db2 db3
* upper four bits into a thermometer of 15 segments, each line a 0.5-code ramp so that a bit's edge stays an edge
bupper upper 0 v = (v(b4) + 2 * v(b5) + 4 * v(b6) + 8 * v(b7)) / v(rail)
bdt0 dt_in0 0 v = v(rail) * min(max(2 * (v(upper) - 0.25), 0), 1)
bdt1 dt_in1 0 v = v(rail) * min(max(2 * (v(upper) - 1.25), 0), 1)
bdt2 dt_in2 0 v = v(rail) * min(max(2 * (v(upper) - 2.25), 0), 1)
bdt3 dt_in3 0 v = v(rail) * min(max(2 * (v(upper) - 3.25), 0), 1)
bdt4 dt_in4 0 v = v(rail) * min(max(2 * (v(upper) - 4.25), 0), 1)
bdt5 dt_in5 0 v = v(rail) * min(max(2 * (v(upper) - 5.25), 0), 1)
bdt6 dt_in6 0 v = v(rail) * min(max(2 * (v(upper) - 6.25), 0), 1)
bdt7 dt_in7 0 v = v(rail) * min(max(2 * (v(upper) - 7.25), 0), 1)
bdt8 dt_in8 0 v = v(rail) * min(max(2 * (v(upper) - 8.25), 0), 1)
bdt9 dt_in9 0 v = v(rail) * min(max(2 * (v(upper) - 9.25), 0), 1)
bdt10 dt_in10 0 v = v(rail) * min(max(2 * (v(upper) - 10.25), 0), 1)
bdt11 dt_in11 0 v = v(rail) * min(max(2 * (v(upper) - 11.25), 0), 1)
bdt12 dt_in12 0 v = v(rail) * min(max(2 * (v(upper) - 12.25), 0), 1)
bdt13 dt_in13 0 v = v(rail) * min(max(2 * (v(upper) - 13.25), 0), 1)
bdt14 dt_in14 0 v = v(rail) * min(max(2 * (v(upper) - 14.25), 0), 1)
xbdt0 dt_in0 0 0 rail rail dt0 sky130_fd_sc_hd__buf_2
xbdt1 dt_in1 0 0 rail rail dt1 sky130_fd_sc_hd__buf_2
xbdt2 dt_in2 0 0 rail rail dt2 sky130_fd_sc_hd__buf_2
xbdt3 dt_in3 0 0 rail rail dt3 sky130_fd_sc_hd__buf_2
xbdt4 dt_in4 0 0 rail rail dt4 sky130_fd_sc_hd__buf_2
xbdt5 dt_in5 0 0 rail rail dt5 sky130_fd_sc_hd__buf_2
xbdt6 dt_in6 0 0 rail rail dt6 sky130_fd_sc_hd__buf_2
xbdt7 dt_in7 0 0 rail rail dt7 sky130_fd_sc_hd__buf_2
xbdt8 dt_in8 0 0 rail rail dt8 sky130_fd_sc_hd__buf_2
xbdt9 dt_in9 0 0 rail rail dt9 sky130_fd_sc_hd__buf_2
xbdt10 dt_in10 0 0 rail rail dt10 sky130_fd_sc_hd__buf_2
xbdt11 dt_in11 0 0 rail rail dt11 sky130_fd_sc_hd__buf_2
xbdt12 dt_in12 0 0 rail rail dt12 sky130_fd_sc_hd__buf_2
xbdt13 dt_in13 0 0 rail rail dt13 sky130_fd_sc_hd__buf_2
xbdt14 dt_in14 0 0 rail rail dt14 sky130_fd_sc_hd__buf_2

* lower four bits straight through
xbdb0 b0 0 0 rail rail db0 sky130_fd_sc_hd__buf_2
xbdb1 b1 0 0 rail rail db1 sky130_fd_sc_hd__buf_2
xbdb2 b2 0 0 rail rail db2 sky130_fd_sc_hd__buf_2
xbdb3 b3 0 0 rail rail db3 sky130_fd_sc_hd__buf_2
.ends

.subckt dac_code code rail dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14
+ db0 db1 db2 db3
* a held code's bits, for benches that apply one code
bbit0 b0 0 v = v(rail) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbit1 b1 0 v = v(rail) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 b2 0 v = v(rail) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 b3 0 v = v(rail) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 b4 0 v = v(rail) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bbit5 b5 0 v = v(rail) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bbit6 b6 0 v = v(rail) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bbit7 b7 0 v = v(rail) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
xdecoder b0 b1 b2 b3 b4 b5 b6 b7 rail dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 dac_decoder
.ends
