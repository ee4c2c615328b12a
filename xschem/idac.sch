v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 480 440 460 440 {}
N 520 440 550 440 {}
N 520 410 520 390 {}
N 520 470 520 500 {}
N 640 440 620 440 {}
N 680 440 710 440 {}
N 680 410 680 390 {}
N 680 470 680 500 {}
N 40 0 4460 0 {}
N 40 640 4460 640 {}
N 260 540 300 540 {}
N 40 520 140 520 {}
N 40 560 140 560 {}
N 180 120 160 120 {}
N 220 120 250 120 {}
N 220 90 220 0 {}
N 220 150 220 360 {}
N 40 360 440 360 {}
N 400 120 380 120 {}
N 440 120 470 120 {}
N 440 90 440 0 {}
N 440 150 440 230 {}
N 400 260 380 260 {}
N 440 260 470 260 {}
N 440 290 440 360 {}
N 740 120 720 120 {}
N 780 120 810 120 {}
N 780 90 780 0 {}
N 780 150 780 230 {}
N 740 260 720 260 {}
N 780 260 810 260 {}
N 780 290 780 390 {}
N 740 420 720 420 {}
N 780 420 810 420 {}
N 780 450 780 500 {}
N 920 120 900 120 {}
N 960 120 990 120 {}
N 960 90 960 0 {}
N 960 150 960 230 {}
N 920 260 900 260 {}
N 960 260 990 260 {}
N 960 290 960 390 {}
N 920 420 900 420 {}
N 960 420 990 420 {}
N 960 450 960 500 {}
N 1100 120 1080 120 {}
N 1140 120 1170 120 {}
N 1140 90 1140 0 {}
N 1140 150 1140 230 {}
N 1100 260 1080 260 {}
N 1140 260 1170 260 {}
N 1140 290 1140 390 {}
N 1100 420 1080 420 {}
N 1140 420 1170 420 {}
N 1140 450 1140 500 {}
N 1280 120 1260 120 {}
N 1320 120 1350 120 {}
N 1320 90 1320 0 {}
N 1320 150 1320 230 {}
N 1280 260 1260 260 {}
N 1320 260 1350 260 {}
N 1320 290 1320 390 {}
N 1280 420 1260 420 {}
N 1320 420 1350 420 {}
N 1320 450 1320 500 {}
N 1460 120 1440 120 {}
N 1500 120 1530 120 {}
N 1500 90 1500 0 {}
N 1500 150 1500 230 {}
N 1460 260 1440 260 {}
N 1500 260 1530 260 {}
N 1500 290 1500 390 {}
N 1460 420 1440 420 {}
N 1500 420 1530 420 {}
N 1500 450 1500 500 {}
N 1640 120 1620 120 {}
N 1680 120 1710 120 {}
N 1680 90 1680 0 {}
N 1680 150 1680 230 {}
N 1640 260 1620 260 {}
N 1680 260 1710 260 {}
N 1680 290 1680 390 {}
N 1640 420 1620 420 {}
N 1680 420 1710 420 {}
N 1680 450 1680 500 {}
N 1820 120 1800 120 {}
N 1860 120 1890 120 {}
N 1860 90 1860 0 {}
N 1860 150 1860 230 {}
N 1820 260 1800 260 {}
N 1860 260 1890 260 {}
N 1860 290 1860 390 {}
N 1820 420 1800 420 {}
N 1860 420 1890 420 {}
N 1860 450 1860 500 {}
N 2000 120 1980 120 {}
N 2040 120 2070 120 {}
N 2040 90 2040 0 {}
N 2040 150 2040 230 {}
N 2000 260 1980 260 {}
N 2040 260 2070 260 {}
N 2040 290 2040 390 {}
N 2000 420 1980 420 {}
N 2040 420 2070 420 {}
N 2040 450 2040 500 {}
N 2180 120 2160 120 {}
N 2220 120 2250 120 {}
N 2220 90 2220 0 {}
N 2220 150 2220 230 {}
N 2180 260 2160 260 {}
N 2220 260 2250 260 {}
N 2220 290 2220 390 {}
N 2180 420 2160 420 {}
N 2220 420 2250 420 {}
N 2220 450 2220 500 {}
N 2360 120 2340 120 {}
N 2400 120 2430 120 {}
N 2400 90 2400 0 {}
N 2400 150 2400 230 {}
N 2360 260 2340 260 {}
N 2400 260 2430 260 {}
N 2400 290 2400 390 {}
N 2360 420 2340 420 {}
N 2400 420 2430 420 {}
N 2400 450 2400 500 {}
N 2540 120 2520 120 {}
N 2580 120 2610 120 {}
N 2580 90 2580 0 {}
N 2580 150 2580 230 {}
N 2540 260 2520 260 {}
N 2580 260 2610 260 {}
N 2580 290 2580 390 {}
N 2540 420 2520 420 {}
N 2580 420 2610 420 {}
N 2580 450 2580 500 {}
N 2720 120 2700 120 {}
N 2760 120 2790 120 {}
N 2760 90 2760 0 {}
N 2760 150 2760 230 {}
N 2720 260 2700 260 {}
N 2760 260 2790 260 {}
N 2760 290 2760 390 {}
N 2720 420 2700 420 {}
N 2760 420 2790 420 {}
N 2760 450 2760 500 {}
N 2900 120 2880 120 {}
N 2940 120 2970 120 {}
N 2940 90 2940 0 {}
N 2940 150 2940 230 {}
N 2900 260 2880 260 {}
N 2940 260 2970 260 {}
N 2940 290 2940 390 {}
N 2900 420 2880 420 {}
N 2940 420 2970 420 {}
N 2940 450 2940 500 {}
N 3080 120 3060 120 {}
N 3120 120 3150 120 {}
N 3120 90 3120 0 {}
N 3120 150 3120 230 {}
N 3080 260 3060 260 {}
N 3120 260 3150 260 {}
N 3120 290 3120 390 {}
N 3080 420 3060 420 {}
N 3120 420 3150 420 {}
N 3120 450 3120 500 {}
N 3260 120 3240 120 {}
N 3300 120 3330 120 {}
N 3300 90 3300 0 {}
N 3300 150 3300 230 {}
N 3260 260 3240 260 {}
N 3300 260 3330 260 {}
N 3300 290 3300 390 {}
N 3260 420 3240 420 {}
N 3300 420 3330 420 {}
N 3300 450 3300 500 {}
N 3440 120 3420 120 {}
N 3480 120 3510 120 {}
N 3480 90 3480 0 {}
N 3480 150 3480 230 {}
N 3440 260 3420 260 {}
N 3480 260 3510 260 {}
N 3480 290 3480 390 {}
N 3440 420 3420 420 {}
N 3480 420 3510 420 {}
N 3480 450 3480 500 {}
N 3620 120 3600 120 {}
N 3660 120 3690 120 {}
N 3660 90 3660 0 {}
N 3660 150 3660 230 {}
N 3620 260 3600 260 {}
N 3660 260 3690 260 {}
N 3660 290 3660 390 {}
N 3620 420 3600 420 {}
N 3660 420 3690 420 {}
N 3660 450 3660 500 {}
N 3800 120 3780 120 {}
N 3840 120 3870 120 {}
N 3840 90 3840 0 {}
N 3840 150 3840 230 {}
N 3800 260 3780 260 {}
N 3840 260 3870 260 {}
N 3840 290 3840 390 {}
N 3800 420 3780 420 {}
N 3840 420 3870 420 {}
N 3840 450 3840 500 {}
N 3980 120 3960 120 {}
N 4020 120 4050 120 {}
N 4020 90 4020 0 {}
N 4020 150 4020 230 {}
N 3980 260 3960 260 {}
N 4020 260 4050 260 {}
N 4020 290 4020 390 {}
N 3980 420 3960 420 {}
N 4020 420 4050 420 {}
N 4020 450 4020 500 {}
N 780 500 4280 500 {}
N 4240 560 4220 560 {}
N 4280 560 4310 560 {}
N 4280 500 4280 530 {}
N 4280 590 4280 600 {}
N 4280 600 4420 600 {}
N 4420 600 4420 560 {}
N 4420 560 4460 560 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 640 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 360 0 0 {name=p3 lab=IREF4}
C {iopin.sym} 4460 560 0 1 {name=p4 lab=IOUT}
C {iopin.sym} 40 520 0 0 {name=p5 lab=WAKE}
C {iopin.sym} 40 560 0 0 {name=p6 lab=SEL}
C {iopin.sym} 40 720 0 0 {name=p7 lab=DT0}
C {iopin.sym} 40 750 0 0 {name=p8 lab=DT1}
C {iopin.sym} 40 780 0 0 {name=p9 lab=DT2}
C {iopin.sym} 40 810 0 0 {name=p10 lab=DT3}
C {iopin.sym} 40 840 0 0 {name=p11 lab=DT4}
C {iopin.sym} 40 870 0 0 {name=p12 lab=DT5}
C {iopin.sym} 40 900 0 0 {name=p13 lab=DT6}
C {iopin.sym} 40 930 0 0 {name=p14 lab=DT7}
C {iopin.sym} 40 960 0 0 {name=p15 lab=DT8}
C {iopin.sym} 40 990 0 0 {name=p16 lab=DT9}
C {iopin.sym} 40 1020 0 0 {name=p17 lab=DT10}
C {iopin.sym} 40 1050 0 0 {name=p18 lab=DT11}
C {iopin.sym} 40 1080 0 0 {name=p19 lab=DT12}
C {iopin.sym} 40 1110 0 0 {name=p20 lab=DT13}
C {iopin.sym} 40 1140 0 0 {name=p21 lab=DT14}
C {iopin.sym} 340 720 0 0 {name=p22 lab=DB0}
C {iopin.sym} 340 750 0 0 {name=p23 lab=DB1}
C {iopin.sym} 340 780 0 0 {name=p24 lab=DB2}
C {iopin.sym} 340 810 0 0 {name=p25 lab=DB3}
C {iopin.sym} 40 260 0 0 {name=p26 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 440 0 0 {name=MCP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 440 0 0 {name=l1 sig_type=std_logic lab=asleep}
C {lab_pin.sym} 550 440 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 390 0 1 {name=l3 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 520 500 0 1 {name=l4 sig_type=std_logic lab=cascode_gate}
C {sky130_fd_pr/pfet_01v8.sym} 660 440 0 0 {name=MCU L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 440 0 0 {name=l5 sig_type=std_logic lab=awake}
C {lab_pin.sym} 710 440 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 390 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 500 0 1 {name=l8 sig_type=std_logic lab=cascode_gate}
C {sky130_stdcells/nand2_1.sym} 200 540 0 0 {name=xasleep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 340 540 0 0 {name=xawake VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 280 540 0 0 {name=l00 sig_type=std_logic lab=asleep}
C {lab_pin.sym} 380 540 0 1 {name=l9 sig_type=std_logic lab=awake}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MSG L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 120 0 0 {name=l10 sig_type=std_logic lab=awake}
C {lab_pin.sym} 250 120 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 120 0 0 {name=MR L=16 W=2 nf=1 mult=50 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 120 0 0 {name=l12 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 470 120 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MRC L=2 W=0.5 nf=1 mult=50 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 260 0 0 {name=l14 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 470 260 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 120 0 0 {name=MU0 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 120 0 0 {name=l16 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 810 120 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 260 0 0 {name=MC0 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 260 0 0 {name=l18 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 810 260 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 420 0 0 {name=MS0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 420 0 0 {name=l20 sig_type=std_logic lab=DT0}
C {lab_pin.sym} 810 420 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 120 0 0 {name=MU1 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 120 0 0 {name=l22 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 990 120 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 260 0 0 {name=MC1 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 260 0 0 {name=l24 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 990 260 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 420 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 420 0 0 {name=l26 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 990 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 120 0 0 {name=MU2 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 120 0 0 {name=l28 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 1170 120 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 260 0 0 {name=MC2 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 260 0 0 {name=l30 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1170 260 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 420 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 420 0 0 {name=l32 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 1170 420 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 120 0 0 {name=MU3 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 120 0 0 {name=l34 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 1350 120 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=MC3 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 260 0 0 {name=l36 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1350 260 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 420 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 420 0 0 {name=l38 sig_type=std_logic lab=DT3}
C {lab_pin.sym} 1350 420 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 120 0 0 {name=MU4 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 120 0 0 {name=l40 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 1530 120 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 260 0 0 {name=MC4 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 260 0 0 {name=l42 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1530 260 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 420 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 420 0 0 {name=l44 sig_type=std_logic lab=DT4}
C {lab_pin.sym} 1530 420 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 120 0 0 {name=MU5 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 120 0 0 {name=l46 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 1710 120 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 260 0 0 {name=MC5 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 260 0 0 {name=l48 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1710 260 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 420 0 0 {name=MS5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 420 0 0 {name=l50 sig_type=std_logic lab=DT5}
C {lab_pin.sym} 1710 420 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 120 0 0 {name=MU6 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1800 120 0 0 {name=l52 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 1890 120 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 260 0 0 {name=MC6 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1800 260 0 0 {name=l54 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1890 260 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 420 0 0 {name=MS6 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1800 420 0 0 {name=l56 sig_type=std_logic lab=DT6}
C {lab_pin.sym} 1890 420 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 120 0 0 {name=MU7 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 120 0 0 {name=l58 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 2070 120 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 260 0 0 {name=MC7 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 260 0 0 {name=l60 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2070 260 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 420 0 0 {name=MS7 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 420 0 0 {name=l62 sig_type=std_logic lab=DT7}
C {lab_pin.sym} 2070 420 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 120 0 0 {name=MU8 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 120 0 0 {name=l64 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 2250 120 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 260 0 0 {name=MC8 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 260 0 0 {name=l66 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2250 260 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 420 0 0 {name=MS8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 420 0 0 {name=l68 sig_type=std_logic lab=DT8}
C {lab_pin.sym} 2250 420 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 120 0 0 {name=MU9 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 120 0 0 {name=l70 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 2430 120 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 260 0 0 {name=MC9 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 260 0 0 {name=l72 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2430 260 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 420 0 0 {name=MS9 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2340 420 0 0 {name=l74 sig_type=std_logic lab=DT9}
C {lab_pin.sym} 2430 420 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 120 0 0 {name=MU10 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 120 0 0 {name=l76 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 2610 120 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 260 0 0 {name=MC10 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 260 0 0 {name=l78 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2610 260 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 420 0 0 {name=MS10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 420 0 0 {name=l80 sig_type=std_logic lab=DT10}
C {lab_pin.sym} 2610 420 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 120 0 0 {name=MU11 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 120 0 0 {name=l82 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 2790 120 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 260 0 0 {name=MC11 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 260 0 0 {name=l84 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2790 260 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 420 0 0 {name=MS11 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 420 0 0 {name=l86 sig_type=std_logic lab=DT11}
C {lab_pin.sym} 2790 420 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 120 0 0 {name=MU12 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 120 0 0 {name=l88 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 2970 120 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 260 0 0 {name=MC12 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 260 0 0 {name=l90 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2970 260 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 420 0 0 {name=MS12 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2880 420 0 0 {name=l92 sig_type=std_logic lab=DT12}
C {lab_pin.sym} 2970 420 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 120 0 0 {name=MU13 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3060 120 0 0 {name=l94 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 3150 120 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 260 0 0 {name=MC13 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3060 260 0 0 {name=l96 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3150 260 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 420 0 0 {name=MS13 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3060 420 0 0 {name=l98 sig_type=std_logic lab=DT13}
C {lab_pin.sym} 3150 420 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 120 0 0 {name=MU14 L=16 W=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3240 120 0 0 {name=l100 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 3330 120 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 260 0 0 {name=MC14 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3240 260 0 0 {name=l102 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3330 260 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 420 0 0 {name=MS14 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3240 420 0 0 {name=l104 sig_type=std_logic lab=DT14}
C {lab_pin.sym} 3330 420 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 120 0 0 {name=MUB3 L=16 W=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 120 0 0 {name=l106 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 3510 120 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 260 0 0 {name=MCB3 L=2 W=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 260 0 0 {name=l108 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3510 260 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3460 420 0 0 {name=MSB3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 420 0 0 {name=l110 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 3510 420 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 120 0 0 {name=MUB2 L=16 W=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3600 120 0 0 {name=l112 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 3690 120 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 260 0 0 {name=MCB2 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3600 260 0 0 {name=l114 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3690 260 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 420 0 0 {name=MSB2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3600 420 0 0 {name=l116 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3690 420 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 120 0 0 {name=MUB1 L=16 W=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 120 0 0 {name=l118 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 3870 120 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3820 260 0 0 {name=MCB1 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 260 0 0 {name=l120 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3870 260 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3820 420 0 0 {name=MSB1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3780 420 0 0 {name=l122 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 3870 420 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 120 0 0 {name=MUB0 L=16 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 120 0 0 {name=l124 sig_type=std_logic lab=IREF4}
C {lab_pin.sym} 4050 120 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 260 0 0 {name=MCB0 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 260 0 0 {name=l126 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 4050 260 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 420 0 0 {name=MSB0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3960 420 0 0 {name=l128 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 4050 420 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4200 500 0 0 {name=l0 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 560 0 0 {name=MO L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 560 0 0 {name=l130 sig_type=std_logic lab=awake}
C {lab_pin.sym} 4310 560 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {keeps the cascodes' 2.5 pF off} 440 530 0 0 0.2 0.2 {}
T {VCP while idac sleeps} 440 546 0 0 0.2 0.2 {}
T {takes the gate line} 130 170 0 0 0.2 0.2 {}
T {to VDD asleep, L 1} 130 186 0 0 0.2 0.2 {}
T {for low leakage awake} 130 202 0 0 0.2 0.2 {}
T {reference, 50 units} 480 150 0 0 0.2 0.2 {}
T {fed 4 uA by bias} 480 166 0 0 0.2 0.2 {}
T {its cascodes, so the unit} 480 300 0 0 0.2 0.2 {}
T {drains match the groups'} 480 316 0 0 0.2 0.2 {}
T {DT0, 16 units} 730 520 0 0 0.2 0.2 {}
T {DT1, 16 units} 910 520 0 0 0.2 0.2 {}
T {DT2, 16 units} 1090 520 0 0 0.2 0.2 {}
T {DT3, 16 units} 1270 520 0 0 0.2 0.2 {}
T {DT4, 16 units} 1450 520 0 0 0.2 0.2 {}
T {DT5, 16 units} 1630 520 0 0 0.2 0.2 {}
T {DT6, 16 units} 1810 520 0 0 0.2 0.2 {}
T {DT7, 16 units} 1990 520 0 0 0.2 0.2 {}
T {DT8, 16 units} 2170 520 0 0 0.2 0.2 {}
T {DT9, 16 units} 2350 520 0 0 0.2 0.2 {}
T {DT10, 16 units} 2530 520 0 0 0.2 0.2 {}
T {DT11, 16 units} 2710 520 0 0 0.2 0.2 {}
T {DT12, 16 units} 2890 520 0 0 0.2 0.2 {}
T {DT13, 16 units} 3070 520 0 0 0.2 0.2 {}
T {DT14, 16 units} 3250 520 0 0 0.2 0.2 {}
T {DB3, 8 units} 3430 520 0 0 0.2 0.2 {}
T {DB2, 4 units} 3610 520 0 0 0.2 0.2 {}
T {DB1, 2 units} 3790 520 0 0 0.2 0.2 {}
T {DB0, 1 unit} 3970 520 0 0 0.2 0.2 {}
T {units, W 2 L 16 lvt: 1.7 % one sigma at 80 nA over 40 seeds of the kit's mismatch,} 820 40 0 0 0.2 0.2 {}
T {lvt so the gate line sits 0.9 V or more above VSS at ss_cold for the 4 uA sink} 820 56 0 0 0.2 0.2 {}
T {cascodes on VCP awake, W 0.5 L 2 a unit: the unit keeps 0.25 V or more at ss_cold} 820 200 0 0 0.2 0.2 {}
T {and the reference's cascode stays saturated at ff_hot} 820 216 0 0 0.2 0.2 {}
T {group switches, lvt W 1 L 0.5: the source sits on IFOLD near 0.7 V,} 820 364 0 0 0.2 0.2 {}
T {where body effect leaves a 1.8 V svt device little drive} 820 380 0 0 0.2 0.2 {}
T {opens the sum asleep, W 10 L 0.5} 4320 600 0 0 0.2 0.2 {}
T {for 20 uA at code 250 at ss_cold} 4320 616 0 0 0.2 0.2 {}
