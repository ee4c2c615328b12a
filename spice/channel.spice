* stimulator channel
.include core.spice

.subckt channel VDD VSS VIN IREF PHC PHA ELA ELB WAKE SHORT COMPL SEL DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DB0 DB1 DB2 DB3
xbias VDD VSS IREF VBP VCP VCN IREF4 WAKE SEL bias
xvtoi VDD VSS VIN VBP I1 WAKE SEL vtoi
xfold VDD VSS I1 VCP IFOLD WAKE SEL mirror_p
xdac VDD VSS IREF4 IFOLD WAKE SEL DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DB0 DB1 DB2 DB3 VCP idac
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
cwire_iref4 IREF4 VSS 80f
.ends
