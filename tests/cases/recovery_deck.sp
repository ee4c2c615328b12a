recovery case: two sink-side switches and a cascode below SINK
.subckt core VDD VSS ELA ELB
XSA SINK VDD ELA VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=41 ps=41
XSB ELB VSS SINK VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=81 ps=81
XMC SINK VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=11 ps=11
.ends
.subckt channel VDD VSS ELA ELB
xcore VDD VSS ELA ELB core
.ends
xchannel vdd 0 ela elb channel
.end
