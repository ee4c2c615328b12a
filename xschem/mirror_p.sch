v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 900 0 {}
N 180 100 150 100 {}
N 320 100 350 100 {}
N 180 240 150 240 {}
N 320 240 350 240 {}
N 180 70 180 0 {}
N 320 70 320 0 {}
N 180 130 180 210 {}
N 320 130 320 210 {}
N 220 100 280 100 {}
N 250 100 250 170 {}
N 250 170 120 170 {}
N 120 170 120 300 {}
N 120 300 180 300 {}
N 220 240 280 240 {}
N 250 240 250 420 {}
N 180 270 180 300 {}
N 180 300 180 360 {}
N 180 360 40 360 {}
N 320 270 320 420 {}
N 320 420 460 420 {}
N 740 200 780 200 {}
N 820 200 850 200 {}
N 820 170 820 0 {}
N 820 230 820 260 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 480 0 0 {name=p6 lab=VSS}
C {iopin.sym} 40 360 0 0 {name=p2 lab=IIN}
C {iopin.sym} 250 420 0 0 {name=p3 lab=VCP}
C {iopin.sym} 460 420 0 1 {name=p4 lab=IOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 1 {name=MP1 L=12 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MP2 L=12 W=120 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 1 {name=MP3 L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 240 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 240 0 0 {name=MP4 L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 240 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 200 0 0 {name=s102 sig_type=std_logic lab=awake}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 850 200 0 1 {name=s101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 1 {name=s102 sig_type=std_logic lab=IIN}
N 40 480 900 480 {}
C {sky130_stdcells/nor2b_1.sym} 700 340 0 0 {name=xawake VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 640 320 0 0 {name=s103 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 640 360 0 0 {name=s104 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 760 340 0 1 {name=s105 sig_type=std_logic lab=awake}
C {iopin.sym} 40 420 0 0 {name=p5 lab=WAKE}
C {iopin.sym} 40 450 0 0 {name=p7 lab=SEL}
T {lvt for headroom, W 120 L 12 (36 times the} 420 50 0 0 0.2 0.2 {}
T {first cut's area) holds the 1:1 copy to 0.3 % one sigma} 420 66 0 0 0.2 0.2 {}
T {equal to MP1} 420 110 0 0 0.2 0.2 {}
T {cascodes, W 20 L 1, shared well on VDD} 420 230 0 0 0.2 0.2 {}
T {takes the mirror gate to VDD asleep,} 860 140 0 0 0.2 0.2 {}
T {L 1 for low leakage awake} 860 156 0 0 0.2 0.2 {}
T {awake with WAKE high and SEL low} 640 390 0 0 0.2 0.2 {}
