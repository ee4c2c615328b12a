v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 70 120 40 {lab=Y}
N 80 100 40 100 {lab=IIN}
N 120 130 120 160 {lab=VSS}
N 120 100 160 100 {lab=VSS}
N 480 70 480 40 {lab=Y}
N 440 100 400 100 {lab=IIN}
N 480 130 480 160 {lab=VSS}
N 480 100 520 100 {lab=VSS}
N 840 70 840 40 {lab=IIN}
N 800 100 760 100 {lab=VCN}
N 840 130 840 160 {lab=Y}
N 840 100 880 100 {lab=VSS}
N 1200 70 1200 40 {lab=IIN}
N 1160 100 1120 100 {lab=VCN}
N 1200 130 1200 160 {lab=Y}
N 1200 100 1240 100 {lab=VSS}
N 120 290 120 260 {lab=X}
N 80 320 40 320 {lab=IIN}
N 120 350 120 380 {lab=VSS}
N 120 320 160 320 {lab=VSS}
N 480 290 480 260 {lab=X}
N 440 320 400 320 {lab=IIN}
N 480 350 480 380 {lab=VSS}
N 480 320 520 320 {lab=VSS}
N 840 290 840 260 {lab=X}
N 800 320 760 320 {lab=IIN}
N 840 350 840 380 {lab=VSS}
N 840 320 880 320 {lab=VSS}
N 1200 290 1200 260 {lab=X}
N 1160 320 1120 320 {lab=IIN}
N 1200 350 1200 380 {lab=VSS}
N 1200 320 1240 320 {lab=VSS}
N 120 510 120 480 {lab=X}
N 80 540 40 540 {lab=IIN}
N 120 570 120 600 {lab=VSS}
N 120 540 160 540 {lab=VSS}
N 480 510 480 480 {lab=X}
N 440 540 400 540 {lab=IIN}
N 480 570 480 600 {lab=VSS}
N 480 540 520 540 {lab=VSS}
N 840 510 840 480 {lab=X}
N 800 540 760 540 {lab=IIN}
N 840 570 840 600 {lab=VSS}
N 840 540 880 540 {lab=VSS}
N 1200 510 1200 480 {lab=X}
N 1160 540 1120 540 {lab=IIN}
N 1200 570 1200 600 {lab=VSS}
N 1200 540 1240 540 {lab=VSS}
N 120 730 120 700 {lab=X}
N 80 760 40 760 {lab=IIN}
N 120 790 120 820 {lab=VSS}
N 120 760 160 760 {lab=VSS}
N 480 730 480 700 {lab=X}
N 440 760 400 760 {lab=IIN}
N 480 790 480 820 {lab=VSS}
N 480 760 520 760 {lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 40 0 0 {name=p2 lab=IIN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VCN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=X}
C {iopin.sym} -200 160 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1_1 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 40 0 1 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 160 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=MN1_2 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 40 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 480 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MN3_1 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 40 0 1 {name=l9 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 840 160 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN3_2 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 40 0 1 {name=l13 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1120 100 0 0 {name=l14 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1200 160 0 1 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MO_1 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 260 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 40 320 0 0 {name=l18 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=MO_2 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 260 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 320 0 0 {name=l22 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 480 380 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=MO_3 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 260 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 760 320 0 0 {name=l26 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 840 380 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 320 0 0 {name=MO_4 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 260 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 320 0 0 {name=l30 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1200 380 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MO_5 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 480 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 40 540 0 0 {name=l34 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 600 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 540 0 0 {name=MO_6 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 480 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 540 0 0 {name=l38 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 480 600 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 540 0 0 {name=MO_7 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 480 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 760 540 0 0 {name=l42 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 840 600 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 540 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 540 0 0 {name=MO_8 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 480 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 540 0 0 {name=l46 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 1200 600 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 540 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=MO_9 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 700 0 1 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 40 760 0 0 {name=l50 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 820 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 760 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 760 0 0 {name=MO_10 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 700 0 1 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 760 0 0 {name=l54 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 480 820 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 760 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {input unit 1 of 2, Vov 0.14 V at 10 uA} 170 60 0 0 0.2 0.2 {}
T {input unit 2 of 2, Vov 0.14 V at 10 uA} 530 60 0 0 0.2 0.2 {}
T {input cascode unit 1 of 2} 890 60 0 0 0.2 0.2 {}
T {input cascode unit 2 of 2} 1250 60 0 0 0.2 0.2 {}
T {output unit 1 of 10, equal to MN1} 170 280 0 0 0.2 0.2 {}
T {output unit 2 of 10, equal to MN1} 530 280 0 0 0.2 0.2 {}
T {output unit 3 of 10, equal to MN1} 890 280 0 0 0.2 0.2 {}
T {output unit 4 of 10, equal to MN1} 1250 280 0 0 0.2 0.2 {}
T {output unit 5 of 10, equal to MN1} 170 500 0 0 0.2 0.2 {}
T {output unit 6 of 10, equal to MN1} 530 500 0 0 0.2 0.2 {}
T {output unit 7 of 10, equal to MN1} 890 500 0 0 0.2 0.2 {}
T {output unit 8 of 10, equal to MN1} 1250 500 0 0 0.2 0.2 {}
T {output unit 9 of 10, equal to MN1} 170 720 0 0 0.2 0.2 {}
T {output unit 10 of 10, equal to MN1} 530 720 0 0 0.2 0.2 {}
