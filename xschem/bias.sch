v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 1100 0 {}
N 40 560 1100 560 {}
N 220 420 190 420 {}
N 420 420 450 420 {}
N 420 260 450 260 {}
N 420 100 450 100 {}
N 40 200 300 200 {}
N 300 200 300 260 {}
N 300 260 300 340 {}
N 300 340 300 360 {}
N 300 360 300 420 {}
N 260 420 300 420 {}
N 300 420 380 420 {}
N 220 390 220 360 {}
N 220 360 300 360 {}
N 300 260 380 260 {}
N 220 450 220 560 {}
N 420 450 420 560 {}
N 420 390 420 290 {}
N 420 70 420 0 {}
N 420 130 420 160 {}
N 420 160 420 230 {}
N 380 100 380 160 {}
N 380 160 420 160 {}
N 620 420 650 420 {}
N 620 100 650 100 {}
N 300 340 560 340 {}
N 560 340 560 420 {}
N 560 420 580 420 {}
N 620 450 620 560 {}
N 620 70 620 0 {}
N 620 130 620 160 {}
N 620 160 620 300 {}
N 620 300 620 390 {}
N 580 100 580 160 {}
N 580 160 620 160 {}
N 920 100 950 100 {}
N 920 420 950 420 {}
N 420 180 840 180 {}
N 840 180 840 100 {}
N 840 100 880 100 {}
N 920 70 920 0 {}
N 920 450 920 560 {}
N 920 130 920 250 {}
N 920 250 920 360 {}
N 920 360 920 390 {}
N 880 420 880 360 {}
N 880 360 920 360 {}
N 840 180 840 40 {}
N 840 40 1100 40 {}
N 620 300 1100 300 {}
N 920 250 1100 250 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 560 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 200 0 0 {name=p3 lab=IREF}
C {iopin.sym} 1100 40 0 1 {name=p4 lab=VBP}
C {iopin.sym} 1100 300 0 1 {name=p5 lab=VCP}
C {iopin.sym} 1100 250 0 1 {name=p6 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 240 420 0 1 {name=MB0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 190 420 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 420 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MB4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 650 420 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=MB5 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 650 100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MB6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 950 100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=MB7 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 950 420 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {reference diode,} 60 470 0 0 0.2 0.2 {}
T {long L for matching} 60 486 0 0 0.2 0.2 {}
T {1 uA into the VBP diode} 470 440 0 0 0.2 0.2 {}
T {cascode, holds MB1 near} 470 280 0 0 0.2 0.2 {}
T {the reference's drain voltage} 470 296 0 0 0.2 0.2 {}
T {VBP diode, the 1 uA unit} 230 60 0 0 0.2 0.2 {}
T {of every PMOS source} 230 76 0 0 0.2 0.2 {}
T {1 uA into the VCP diode} 670 440 0 0 0.2 0.2 {}
T {weak lvt diode, MP1 Vsd} 640 200 0 0 0.2 0.2 {}
T {about 0.15 V at 24 uA (ss_cold)} 650 216 0 0 0.2 0.2 {}
T {1 uA unit from VBP} 960 180 0 0 0.2 0.2 {}
T {weak diode, Y 0.18 to 0.3 V} 970 440 0 0 0.2 0.2 {}
T {over 2 to 24 uA} 970 456 0 0 0.2 0.2 {}
