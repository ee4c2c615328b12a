.subckt dac_code code rail dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14
+ db0 db1 db2 db3
* upper four bits as a thermometer of 15 segments, lower four binary, each line through a kit buffer
bupper upper 0 v = floor((v(code) + 0.5) / 16)
blower lower 0 v = floor(v(code) + 0.5) - 16 * v(upper)
bdt0 dt_in0 0 v = v(rail) * u(v(upper) - 0.5)
bdt1 dt_in1 0 v = v(rail) * u(v(upper) - 1.5)
bdt2 dt_in2 0 v = v(rail) * u(v(upper) - 2.5)
bdt3 dt_in3 0 v = v(rail) * u(v(upper) - 3.5)
bdt4 dt_in4 0 v = v(rail) * u(v(upper) - 4.5)
bdt5 dt_in5 0 v = v(rail) * u(v(upper) - 5.5)
bdt6 dt_in6 0 v = v(rail) * u(v(upper) - 6.5)
bdt7 dt_in7 0 v = v(rail) * u(v(upper) - 7.5)
bdt8 dt_in8 0 v = v(rail) * u(v(upper) - 8.5)
bdt9 dt_in9 0 v = v(rail) * u(v(upper) - 9.5)
bdt10 dt_in10 0 v = v(rail) * u(v(upper) - 10.5)
bdt11 dt_in11 0 v = v(rail) * u(v(upper) - 11.5)
bdt12 dt_in12 0 v = v(rail) * u(v(upper) - 12.5)
bdt13 dt_in13 0 v = v(rail) * u(v(upper) - 13.5)
bdt14 dt_in14 0 v = v(rail) * u(v(upper) - 14.5)
bdb0 db_in0 0 v = v(rail) * (floor(v(lower) / 1 + 0.01) - 2 * floor(v(lower) / 2 + 0.01))
bdb1 db_in1 0 v = v(rail) * (floor(v(lower) / 2 + 0.01) - 2 * floor(v(lower) / 4 + 0.01))
bdb2 db_in2 0 v = v(rail) * (floor(v(lower) / 4 + 0.01) - 2 * floor(v(lower) / 8 + 0.01))
bdb3 db_in3 0 v = v(rail) * (floor(v(lower) / 8 + 0.01) - 2 * floor(v(lower) / 16 + 0.01))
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
xbdb0 db_in0 0 0 rail rail db0 sky130_fd_sc_hd__buf_2
xbdb1 db_in1 0 0 rail rail db1 sky130_fd_sc_hd__buf_2
xbdb2 db_in2 0 0 rail rail db2 sky130_fd_sc_hd__buf_2
xbdb3 db_in3 0 0 rail rail db3 sky130_fd_sc_hd__buf_2
.ends
