stress case: two levels of subcircuits around kit devices
.subckt leaf VDD VSS IN OUT WELL
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMP OUT IN HIGH WELL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
.ends
.subckt core VDD VSS A B VWELL
xfirst VDD VSS A mid VWELL leaf
* a second copy, its output on the port B
xsecond VDD VSS mid B VWELL leaf
.ends
.subckt channel VDD VSS A B
xcore VDD VSS A B VWELL core
.ends
xchannel vdd 0 a b channel
.end
