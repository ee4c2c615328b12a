v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 1580 0 {}
N 40 560 1580 560 {}
N 320 100 350 100 {}
N 40 100 280 100 {}
N 320 70 320 0 {}
N 320 130 320 170 {}
N 220 240 250 240 {}
N 420 240 390 240 {}
N 220 170 420 170 {}
N 220 210 220 170 {}
N 420 210 420 170 {}
N 220 420 250 420 {}
N 420 420 450 420 {}
N 220 270 220 390 {}
N 420 270 420 390 {}
N 180 420 180 340 {}
N 180 340 220 340 {}
N 220 340 380 340 {}
N 380 340 380 420 {}
N 220 450 220 560 {}
N 420 450 420 560 {}
N 720 420 750 420 {}
N 720 300 750 300 {}
N 720 330 720 360 {}
N 720 360 720 390 {}
N 420 310 600 310 {}
N 600 310 600 420 {}
N 600 420 680 420 {}
N 680 300 640 300 {}
N 640 300 640 0 {}
N 720 270 720 200 {}
N 720 200 820 200 {}
N 720 450 720 500 {}
N 720 500 820 500 {}
N 600 420 600 440 {}
N 600 500 600 560 {}
N 180 240 120 240 {}
N 460 240 540 240 {}
N 1320 240 1360 240 {}
N 1440 240 1460 240 {}
N 1500 420 1530 420 {}
N 1440 420 1460 420 {}
N 1500 390 1500 360 {}
N 1500 450 1500 560 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 560 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 100 0 0 {name=p3 lab=VBP}
C {iopin.sym} 820 500 0 1 {name=p4 lab=X}
C {iopin.sym} 120 240 0 0 {name=p5 lab=Y}
C {iopin.sym} 540 240 0 1 {name=p6 lab=SENSE}
C {iopin.sym} 820 200 0 1 {name=p7 lab=SINK}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MT L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 350 100 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 250 240 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 240 0 1 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 390 240 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 250 420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 420 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 420 0 0 {name=MC L=1 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MK L=0.5 W=30 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 300 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 720 360 0 0 {name=l8 sig_type=std_logic lab=KD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 470 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_wire.sym} 640 420 0 0 {name=s101 sig_type=std_logic lab=cascode_gate}
C {iopin.sym} 1320 240 0 0 {name=p8 lab=WAKE}
C {sky130_stdcells/inv_1.sym} 1400 240 0 0 {name=xsleep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 240 0 1 {name=s102 sig_type=std_logic lab=sleep}
C {sky130_fd_pr/nfet_01v8.sym} 1480 420 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1530 420 0 1 {name=s103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 420 0 0 {name=s104 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1500 360 0 1 {name=s105 sig_type=std_logic lab=cascode_gate}
T {one VBP unit, 1 uA tail} 350 60 0 0 0.2 0.2 {}
T {matched to MP1} 90 290 0 0 0.2 0.2 {}
T {standard vth lifts the output ceiling,} 520 180 0 0 0.2 0.2 {}
T {L 2 for gain at 0.5 uA} 520 196 0 0 0.2 0.2 {}
T {L 8 for gain, A2 about 48 dB,} 30 460 0 0 0.2 0.2 {}
T {mirror pole near 8 MHz} 30 476 0 0 0.2 0.2 {}
T {matched to MN1} 460 470 0 0 0.2 0.2 {}
T {lvt, Vdsat 0.12 to 0.15 V at 100 uA,} 900 404 0 0 0.2 0.2 {}
T {L 1 for gm ro near 80} 900 420 0 0 0.2 0.2 {}
T {5 V with its gate on VDD, keeps MC's drain below VDD} 900 276 0 0 0.2 0.2 {}
T {when SINK follows the electrode up to 3 V} 900 292 0 0 0.2 0.2 {}
T {W 30 drops 64 to 132 mV at 100 uA, a wider MK} 900 308 0 0 0.2 0.2 {}
T {moves the compliance edge by only 10 mV} 900 324 0 0 0.2 0.2 {}
T {0.2 pF, crossover near 2.5 MHz} 450 520 0 0 0.2 0.2 {}
T {takes the MC gate to VSS asleep,} 1320 480 0 0 0.2 0.2 {}
T {L 1 for low leakage awake} 1320 496 0 0 0.2 0.2 {}
