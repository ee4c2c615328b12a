stress case: a subcircuit whose definition is missing
.subckt core VDD VSS A B
XMN B A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xlost VDD VSS A B lost_cell
.ends
xcore vdd 0 a b core
.end
