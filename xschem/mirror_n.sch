v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 640 2060 640 {}
N 180 200 150 200 {}
N 320 200 350 200 {}
N 40 60 180 60 {}
N 180 60 180 170 {}
N 180 60 320 60 {}
N 320 60 320 170 {}
N 220 200 280 200 {}
N 250 200 250 120 {}
N 250 120 40 120 {}
N 180 230 180 290 {}
N 320 230 320 290 {}
N 40 290 180 290 {}
N 180 290 320 290 {}
N 180 420 150 420 {}
N 320 420 350 420 {}
N 180 390 180 290 {}
N 320 390 320 290 {}
N 220 420 280 420 {}
N 250 420 250 340 {}
N 180 450 180 640 {}
N 320 450 320 640 {}
N 320 60 440 60 {}
N 440 60 440 340 {}
N 250 340 440 340 {}
N 580 420 610 420 {}
N 540 420 540 340 {}
N 580 390 580 300 {}
N 580 450 580 640 {}
N 730 420 760 420 {}
N 690 420 690 340 {}
N 730 390 730 300 {}
N 730 450 730 640 {}
N 880 420 910 420 {}
N 840 420 840 340 {}
N 880 390 880 300 {}
N 880 450 880 640 {}
N 1030 420 1060 420 {}
N 990 420 990 340 {}
N 1030 390 1030 300 {}
N 1030 450 1030 640 {}
N 1180 420 1210 420 {}
N 1140 420 1140 340 {}
N 1180 390 1180 300 {}
N 1180 450 1180 640 {}
N 1330 420 1360 420 {}
N 1290 420 1290 340 {}
N 1330 390 1330 300 {}
N 1330 450 1330 640 {}
N 1480 420 1510 420 {}
N 1440 420 1440 340 {}
N 1480 390 1480 300 {}
N 1480 450 1480 640 {}
N 1630 420 1660 420 {}
N 1590 420 1590 340 {}
N 1630 390 1630 300 {}
N 1630 450 1630 640 {}
N 1780 420 1810 420 {}
N 1740 420 1740 340 {}
N 1780 390 1780 300 {}
N 1780 450 1780 640 {}
N 1930 420 1960 420 {}
N 1890 420 1890 340 {}
N 1930 390 1930 300 {}
N 1930 450 1930 640 {}
N 440 340 540 340 {}
N 540 340 1890 340 {}
N 580 300 1930 300 {}
N 1930 300 2060 300 {}
C {iopin.sym} 40 640 0 0 {name=p1 lab=VSS}
C {iopin.sym} 40 60 0 0 {name=p2 lab=IIN}
C {iopin.sym} 40 120 0 0 {name=p3 lab=VCN}
C {iopin.sym} 2060 300 0 1 {name=p4 lab=X}
C {iopin.sym} 40 290 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 1 {name=MN3_1 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 200 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN3_2 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 1 {name=MN1_1 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 420 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MN1_2 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 0 {name=MO_1 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 610 420 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 710 420 0 0 {name=MO_2 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 420 0 0 {name=MO_3 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 910 420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1010 420 0 0 {name=MO_4 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 420 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 0 {name=MO_5 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1210 420 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1310 420 0 0 {name=MO_6 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1360 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 420 0 0 {name=MO_7 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 420 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1610 420 0 0 {name=MO_8 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1660 420 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 420 0 0 {name=MO_9 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1810 420 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1910 420 0 0 {name=MO_10 L=6 W=30 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 420 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {input cascodes, W 5 L 1,} 380 150 0 0 0.2 0.2 {}
T {their match does not set the ratio} 380 166 0 0 0.2 0.2 {}
T {input, two units} 100 500 0 0 0.2 0.2 {}
T {1 of 10} 550 470 0 0 0.2 0.2 {}
T {2 of 10} 700 470 0 0 0.2 0.2 {}
T {3 of 10} 850 470 0 0 0.2 0.2 {}
T {4 of 10} 1000 470 0 0 0.2 0.2 {}
T {5 of 10} 1150 470 0 0 0.2 0.2 {}
T {6 of 10} 1300 470 0 0 0.2 0.2 {}
T {7 of 10} 1450 470 0 0 0.2 0.2 {}
T {8 of 10} 1600 470 0 0 0.2 0.2 {}
T {9 of 10} 1750 470 0 0 0.2 0.2 {}
T {10 of 10} 1900 470 0 0 0.2 0.2 {}
T {output, ten units equal to MN1 for a 1:5 ratio in a common-centroid array} 560 200 0 0 0.2 0.2 {}
T {W 30 L 6: 36 times the area of W 5 L 1 at the same W/L, so Vdsat stays} 560 216 0 0 0.2 0.2 {}
T {near 0.15 V for the cascode and the ratio error falls to about 0.3 % one sigma} 560 232 0 0 0.2 0.2 {}
