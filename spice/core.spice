* output core: mirror, regulated cascode, bridge
.subckt core VDD VSS IIN VCN VBP PHC PHA ELA ELB X SENSE VWELL
xmirror VSS IIN VCN X Y mirror_n
xcascode VDD VSS VBP X Y SENSE SINK rgc
xbridge VDD VSS PHC PHA SINK ELA ELB VWELL hbridge

* estimated wire loads, before layout
cwire_iin IIN VSS 30f
cwire_x X VSS 40f
cwire_sense SENSE VSS 10f
cwire_y Y VSS 20f
cwire_sink SINK VSS 60f
cwire_ela ELA VSS 80f
cwire_elb ELB VSS 80f
cwire_phc PHC VSS 20f
cwire_pha PHA VSS 20f
.ends
