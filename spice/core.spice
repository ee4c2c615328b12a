* output core: mirror, regulated cascode, bridge
.subckt core VDD VSS IIN VCN VBP PHC PHA ELA ELB X SENSE VWELL WAKE SHORT COMPL
xmirror VSS IIN VCN X Y mirror_n
xcascode VDD VSS VBP X Y SENSE SINK WAKE COMPL rgc
xbridge VDD VSS PHC PHA SINK ELA ELB VWELL WAKE SHORT hbridge
.ends
