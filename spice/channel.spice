* stimulator channel
.include core.spice

.subckt channel VDD VSS VIN IREF PHC PHA ELA ELB WAKE SHORT COMPL
xbias VDD VSS IREF VBP VCP VCN WAKE bias
xvtoi VDD VSS VIN VBP I1 WAKE vtoi
xfold VDD I1 VCP IFOLD WAKE mirror_p
xcore VDD VSS IFOLD VCN VBP PHC PHA ELA ELB X SENSE VWELL WAKE SHORT COMPL core

* loop probe of the regulated cascode, outside the drawn core
vloop X SENSE 0

* estimated wire loads, before layout
cwire_vin VIN VSS 20f
cwire_i1 I1 VSS 30f
cwire_ifold IFOLD VSS 60f
cwire_vbp VBP VSS 40f
cwire_vcp VCP VSS 20f
cwire_vcn VCN VSS 30f
.ends
