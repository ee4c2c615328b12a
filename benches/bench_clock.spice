* clock, reset and enable with real edges and source impedance
vclock clock_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_src clock_in 1k
vreset reset_src 0 pwl(0 0 20u 0 20.002u {vdd})
rreset reset_src reset_in 1k
venable enable_src 0 {vdd}
renable enable_src enable_in 1k
xbclock clock_in 0 0 vdd vdd clock_buf sky130_fd_sc_hd__buf_1
xbreset reset_in 0 0 vdd vdd reset_buf sky130_fd_sc_hd__buf_1
xbenable enable_in 0 0 vdd vdd enable_buf sky130_fd_sc_hd__buf_1
