v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 2260 0 {}
N 40 600 2260 600 {}
N 300 100 270 100 {}
N 400 100 430 100 {}
N 340 100 350 100 {}
N 350 100 360 100 {}
N 350 100 350 60 {}
N 300 70 300 0 {}
N 400 70 400 0 {}
N 300 130 300 170 {}
N 400 130 400 170 {}
N 220 170 300 170 {}
N 300 170 400 170 {}
N 400 170 480 170 {}
N 220 260 250 260 {}
N 480 260 450 260 {}
N 220 230 220 170 {}
N 480 230 480 170 {}
N 40 260 180 260 {}
N 220 420 190 420 {}
N 480 420 510 420 {}
N 220 290 220 330 {}
N 220 330 220 390 {}
N 480 290 480 350 {}
N 480 350 480 390 {}
N 260 420 350 420 {}
N 350 420 440 420 {}
N 350 420 350 350 {}
N 350 350 480 350 {}
N 220 450 220 600 {}
N 480 450 480 600 {}
N 220 330 600 330 {}
N 600 330 600 490 {}
N 640 470 640 490 {}
N 640 410 640 380 {}
N 640 320 640 260 {}
N 660 350 680 350 {}
N 820 100 850 100 {}
N 820 420 850 420 {}
N 780 100 760 100 {}
N 820 70 820 0 {}
N 820 450 820 600 {}
N 820 130 820 260 {}
N 820 260 820 390 {}
N 780 420 780 490 {}
N 1040 100 1070 100 {}
N 1040 420 1070 420 {}
N 1000 100 980 100 {}
N 1040 70 1040 0 {}
N 1040 450 1040 600 {}
N 1040 130 1040 260 {}
N 1040 260 1040 390 {}
N 1000 420 1000 490 {}
N 1260 100 1290 100 {}
N 1260 420 1290 420 {}
N 1220 100 1200 100 {}
N 1260 70 1260 0 {}
N 1260 450 1260 600 {}
N 1260 130 1260 260 {}
N 1260 260 1260 390 {}
N 1220 420 1220 490 {}
N 1480 100 1510 100 {}
N 1480 420 1510 420 {}
N 1440 100 1420 100 {}
N 1480 70 1480 0 {}
N 1480 450 1480 600 {}
N 1480 130 1480 260 {}
N 1480 260 1480 390 {}
N 1440 420 1440 490 {}
N 600 490 640 490 {}
N 640 490 780 490 {}
N 780 490 1000 490 {}
N 1000 490 1220 490 {}
N 1220 490 1440 490 {}
N 640 260 820 260 {}
N 820 260 1040 260 {}
N 1040 260 1260 260 {}
N 1260 260 1480 260 {}
N 1480 260 1580 260 {}
N 1640 420 1670 420 {}
N 1580 260 1580 420 {}
N 1580 420 1600 420 {}
N 1640 390 1640 330 {}
N 1640 330 1700 330 {}
N 1640 450 1640 475 {}
N 1640 475 1640 500 {}
N 1640 560 1640 600 {}
N 1620 530 1590 530 {}
N 1640 475 1740 475 {}
N 1740 475 1740 500 {}
N 1740 560 1780 560 {}
N 1780 560 1780 200 {}
N 1780 200 540 200 {}
N 540 200 540 260 {}
N 540 260 520 260 {}
N 2060 240 2080 240 {}
N 2160 420 2190 420 {}
N 2100 420 2120 420 {}
N 2160 390 2160 360 {}
N 2160 450 2160 600 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 260 0 0 {name=p3 lab=VIN}
C {iopin.sym} 40 60 0 0 {name=p4 lab=VBP}
C {iopin.sym} 1700 330 0 1 {name=p5 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 1 {name=M5a L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 100 0 0 {name=M5b L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 430 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 60 0 0 {name=l3 sig_type=std_logic lab=vbp_amp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=M2 L=12 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 250 260 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 260 0 1 {name=M1 L=12 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 450 260 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 420 0 1 {name=M4 L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 190 420 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 420 0 0 {name=M3 L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 510 420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 440 2 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 640 350 2 0 {name=Rz W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 350 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M7a L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 850 100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 420 0 0 {name=M6a L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 850 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 100 0 0 {name=l11 sig_type=std_logic lab=vbp_amp}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=M7b L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 420 0 0 {name=M6b L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 420 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l14 sig_type=std_logic lab=vbp_amp}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M7c L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1290 100 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 420 0 0 {name=M6c L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1290 420 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 100 0 0 {name=l17 sig_type=std_logic lab=vbp_amp}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=M7d L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 420 0 0 {name=M6d L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1510 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l20 sig_type=std_logic lab=vbp_amp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 420 0 0 {name=MF L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1670 420 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 530 0 0 {name=R1 W=1.41 L=107.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1590 530 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {vsource.sym} 1740 530 0 0 {name=Vloop value=0 savecurrent=false}
C {lab_wire.sym} 1120 200 0 0 {name=l23 sig_type=std_logic lab=fb}
C {lab_wire.sym} 1580 340 0 0 {name=s101 sig_type=std_logic lab=follower_gate}
C {iopin.sym} 40 160 0 0 {name=p6 lab=WAKE}
C {iopin.sym} 40 210 0 0 {name=p7 lab=SEL}
C {sky130_stdcells/or2b_1.sym} 2020 240 0 0 {name=xsleep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 220 0 0 {name=s102 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1960 260 0 0 {name=s107 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 2080 240 0 1 {name=s103 sig_type=std_logic lab=sleep}
C {sky130_fd_pr/nfet_01v8.sym} 2140 420 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2190 420 0 1 {name=s104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 420 0 0 {name=s105 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 2160 360 0 1 {name=s106 sig_type=std_logic lab=follower_gate}
N 1920 70 1920 40 {}
N 1920 130 1920 160 {}
N 1880 100 1860 100 {}
N 1920 100 1950 100 {}
N 2180 70 2180 0 {}
N 2180 130 2180 160 {}
N 2140 100 2120 100 {}
N 2180 100 2210 100 {}
N 2060 140 2080 140 {}
N 1960 140 1980 140 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 40 0 1 {name=s108 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 160 0 1 {name=s109 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1860 100 0 0 {name=s110 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 1950 100 0 1 {name=s111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 100 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 160 0 1 {name=s112 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 2120 100 0 0 {name=s113 sig_type=std_logic lab=awake}
C {lab_pin.sym} 2210 100 0 1 {name=s114 sig_type=std_logic lab=VDD}
C {sky130_stdcells/inv_1.sym} 2020 140 0 0 {name=xawake VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 140 0 0 {name=s115 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 2080 140 0 1 {name=s116 sig_type=std_logic lab=awake}
N 1780 70 1780 40 {}
N 1780 130 1780 160 {}
N 1740 100 1720 100 {}
N 1780 100 1810 100 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 100 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 40 0 1 {name=s117 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1780 160 0 1 {name=s118 sig_type=std_logic lab=vbp_amp}
C {lab_pin.sym} 1720 100 0 0 {name=s119 sig_type=std_logic lab=awake}
C {lab_pin.sym} 1810 100 0 1 {name=s120 sig_type=std_logic lab=VSS}
T {two VBP units, tail 2 uA} 430 60 0 0 0.2 0.2 {}
T {lvt pair, n-well on VDD,} 30 290 0 0 0.2 0.2 {}
T {W 48 L 12 for the offset} 30 306 0 0 0.2 0.2 {}
T {lvt load, W/L 3 keeps d1} 30 480 0 0 0.2 0.2 {}
T {near 0.46 V at ff_hot,} 30 496 0 0 0.2 0.2 {}
T {L 8 for the offset} 30 512 0 0 0.2 0.2 {}
T {matched to M3} 250 560 0 0 0.2 0.2 {}
T {Miller capacitor, 1.8 pF} 520 540 0 0 0.2 0.2 {}
T {about 52 kOhm, its zero offsets} 660 290 0 0 0.2 0.2 {}
T {the lower mirror pole of the L 8 load} 660 306 0 0 0.2 0.2 {}
T {four VBP units, second stage 4 uA} 800 40 0 0 0.2 0.2 {}
T {four units of M3 at four times its current,} 800 540 0 0 0.2 0.2 {}
T {so d2 balances at the d1 voltage} 800 556 0 0 0.2 0.2 {}
T {lvt keeps the gate at 1.28 V for Vin 0.6 at ss_cold,} 1690 370 0 0 0.2 0.2 {}
T {W 20 gives Vdsat 0.1 V at 22 uA} 1690 386 0 0 0.2 0.2 {}
T {R1, 25.0 kOhm at tt and 27 C with its heads} 1480 620 0 0 0.2 0.2 {}
T {0 V probe for the loop-gain bench,} 1800 500 0 0 0.2 0.2 {}
T {minus side on the A1 gate} 1800 516 0 0 0.2 0.2 {}
T {takes the follower gate to VSS asleep,} 2180 490 0 0 0.2 0.2 {}
T {L 1 for low leakage awake} 2180 506 0 0 0.2 0.2 {}
T {pass gate of VBP to the amplifier's sources awake. VBP sits near 0.8 V, where} 1640 180 0 0 0.2 0.2 {}
T {the PMOS alone, body on VDD, is subthreshold and settles in tens of us} 1640 196 0 0 0.2 0.2 {}
T {takes them to VDD asleep, so SEL high} 2100 190 0 0 0.2 0.2 {}
T {stops the 6 uA of both stages} 2100 206 0 0 0.2 0.2 {}
