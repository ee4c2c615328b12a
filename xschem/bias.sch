v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 2420 0 {}
N 40 640 2420 640 {}
N 220 520 190 520 {}
N 40 300 220 300 {}
N 220 300 300 300 {}
N 220 300 220 490 {}
N 300 300 300 380 {}
N 300 380 300 520 {}
N 260 520 300 520 {}
N 220 550 220 640 {}
N 420 100 450 100 {}
N 420 70 420 0 {}
N 420 130 420 160 {}
N 420 160 420 190 {}
N 380 100 380 160 {}
N 380 160 420 160 {}
N 420 220 450 220 {}
N 360 220 380 220 {}
N 420 250 420 350 {}
N 420 380 450 380 {}
N 300 380 380 380 {}
N 420 410 420 490 {}
N 420 520 450 520 {}
N 300 520 380 520 {}
N 420 550 420 640 {}
N 620 100 650 100 {}
N 620 70 620 0 {}
N 620 130 620 160 {}
N 420 160 620 160 {}
N 560 100 580 100 {}
N 820 100 850 100 {}
N 820 70 820 0 {}
N 820 130 820 160 {}
N 820 160 820 190 {}
N 780 100 780 160 {}
N 780 160 820 160 {}
N 820 220 850 220 {}
N 760 220 780 220 {}
N 820 250 820 490 {}
N 820 520 850 520 {}
N 760 520 780 520 {}
N 820 550 820 640 {}
N 1020 100 1050 100 {}
N 1020 70 1020 0 {}
N 1020 130 1020 160 {}
N 820 160 1020 160 {}
N 960 100 980 100 {}
N 1220 100 1250 100 {}
N 1220 70 1220 0 {}
N 1160 100 1180 100 {}
N 1220 130 1220 400 {}
N 1220 400 1220 460 {}
N 1220 460 1220 490 {}
N 1220 520 1250 520 {}
N 1180 520 1180 460 {}
N 1180 460 1220 460 {}
N 1220 550 1220 640 {}
N 1380 520 1410 520 {}
N 1220 400 1380 400 {}
N 1380 400 1380 490 {}
N 1380 550 1380 640 {}
N 1320 520 1340 520 {}
N 940 300 960 300 {}
N 1040 300 1060 300 {}
C {iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 640 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 300 0 0 {name=p3 lab=IREF}
C {iopin.sym} 2500 100 0 1 {name=p4 lab=VBP}
C {iopin.sym} 2500 160 0 1 {name=p5 lab=VCP}
C {iopin.sym} 2500 400 0 1 {name=p6 lab=VCN}
C {iopin.sym} 2500 190 0 1 {name=p8 lab=IREF4}
C {iopin.sym} 40 220 0 0 {name=p7 lab=WAKE}
C {iopin.sym} 40 160 0 0 {name=p9 lab=SEL}
C {lab_pin.sym} 190 520 0 0 {name=s1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 100 0 1 {name=s2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 220 0 1 {name=s3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 220 0 0 {name=s4 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 450 380 0 1 {name=s5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 520 0 1 {name=s6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 100 0 1 {name=s7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 100 0 0 {name=s8 sig_type=std_logic lab=WAKE}
C {lab_wire.sym} 520 160 0 0 {name=s9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 850 100 0 1 {name=s10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 220 0 1 {name=s11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 220 0 0 {name=s12 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 850 520 0 1 {name=s13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 520 0 0 {name=s14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1050 100 0 1 {name=s15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 100 0 0 {name=s16 sig_type=std_logic lab=WAKE}
C {lab_wire.sym} 920 160 0 0 {name=s17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1250 100 0 1 {name=s18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 100 0 0 {name=s19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1250 520 0 1 {name=s20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1410 520 0 1 {name=s21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 520 0 0 {name=s22 sig_type=std_logic lab=sleep}
C {lab_wire.sym} 1300 400 0 0 {name=s23 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 940 300 0 0 {name=s24 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 1060 300 0 1 {name=s25 sig_type=std_logic lab=sleep}
C {sky130_fd_pr/nfet_01v8.sym} 240 520 0 1 {name=MB0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MB5 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MB4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MB6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MB7 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MS5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_stdcells/inv_1.sym} 1000 300 0 0 {name=xsleep VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1620 100 1650 100 {}
N 1580 100 1560 100 {}
N 1620 70 1620 0 {}
N 1620 130 1620 190 {}
N 1620 220 1650 220 {}
N 1580 220 1560 220 {}
N 1560 220 1560 160 {}
N 1560 160 1620 160 {}
N 1620 250 1620 350 {}
N 1620 380 1650 380 {}
N 1580 380 1560 380 {}
N 1560 380 1560 320 {}
N 1560 320 1620 320 {}
N 1620 410 1620 490 {}
N 1620 520 1650 520 {}
N 1580 520 1560 520 {}
N 1620 550 1620 640 {}
N 1980 160 1980 190 {}
N 1980 220 2010 220 {}
N 1940 220 1920 220 {}
N 1980 250 1980 290 {}
N 1980 320 2010 320 {}
N 1940 320 1920 320 {}
N 1980 350 1980 460 {}
N 1980 520 2010 520 {}
N 1940 520 1920 520 {}
N 1980 460 1980 490 {}
N 1980 550 1980 640 {}
N 2100 520 2130 520 {}
N 2060 520 2040 520 {}
N 2100 460 2100 490 {}
N 2100 550 2100 640 {}
N 2220 520 2250 520 {}
N 2180 520 2160 520 {}
N 2220 460 2220 490 {}
N 2220 550 2220 640 {}
N 2340 520 2370 520 {}
N 2300 520 2280 520 {}
N 2340 460 2340 490 {}
N 2340 550 2340 640 {}
N 1980 460 2340 460 {}
C {sky130_stdcells/and2_1.sym} 1700 560 0 0 {name=xdac VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 540 0 0 {name=s201 sig_type=std_logic lab=WAKE}
C {lab_pin.sym} 1640 580 0 0 {name=s202 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1760 560 0 1 {name=s203 sig_type=std_logic lab=dac_on}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MK1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1650 100 0 1 {name=s204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 100 0 0 {name=s205 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 220 0 0 {name=MK2 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1650 220 0 1 {name=s206 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1620 160 0 0 {name=s207 sig_type=std_logic lab=VK}
C {sky130_fd_pr/nfet_01v8.sym} 1600 380 0 0 {name=MK3 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1650 380 0 1 {name=s208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MK4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1650 520 0 1 {name=s209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 520 0 0 {name=s210 sig_type=std_logic lab=dac_on}
C {lab_pin.sym} 1980 160 0 1 {name=s211 sig_type=std_logic lab=IREF4}
C {sky130_fd_pr/nfet_01v8.sym} 1960 220 0 0 {name=MD5 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2010 220 0 1 {name=s212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 220 0 0 {name=s213 sig_type=std_logic lab=dac_on}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 320 0 0 {name=MD4 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2010 320 0 1 {name=s214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 320 0 0 {name=s215 sig_type=std_logic lab=VK}
C {sky130_fd_pr/nfet_01v8.sym} 1960 520 0 0 {name=MD0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2010 520 0 1 {name=s216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 520 0 0 {name=s217 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=MD1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2130 520 0 1 {name=s218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 520 0 0 {name=s219 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=MD2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2250 520 0 1 {name=s220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 520 0 0 {name=s221 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/nfet_01v8.sym} 2320 520 0 0 {name=MD3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2370 520 0 1 {name=s222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 520 0 0 {name=s223 sig_type=std_logic lab=IREF}
T {reference diode,} 60 570 0 0 0.2 0.2 {}
T {long L for matching} 60 586 0 0 0.2 0.2 {}
T {1 uA into the VBP diode} 440 560 0 0 0.2 0.2 {}
T {cascode, holds MB1 near} 440 400 0 0 0.2 0.2 {}
T {the reference's drain voltage} 440 416 0 0 0.2 0.2 {}
T {VBP diode, the 1 uA unit} 230 40 0 0 0.2 0.2 {}
T {of every PMOS source} 230 56 0 0 0.2 0.2 {}
T {opens the branch asleep, its drop} 480 230 0 0 0.2 0.2 {}
T {sits above the cascode} 480 246 0 0 0.2 0.2 {}
T {takes VBP to VDD asleep,} 620 40 0 0 0.2 0.2 {}
T {L 1 for low leakage awake} 620 56 0 0 0.2 0.2 {}
T {1 uA into the VCP diode} 840 560 0 0 0.2 0.2 {}
T {weak lvt diode, MP1 Vsd} 840 120 0 0 0.2 0.2 {}
T {about 0.15 V at 24 uA (ss_cold)} 840 136 0 0 0.2 0.2 {}
T {opens the branch asleep, a few mV} 880 230 0 0 0.2 0.2 {}
T {at 1 uA under the diode} 880 246 0 0 0.2 0.2 {}
T {takes VCP to VDD asleep} 1040 40 0 0 0.2 0.2 {}
T {1 uA unit from VBP, off asleep} 1240 40 0 0 0.2 0.2 {}
T {weak diode, Y 0.18 to 0.3 V} 1240 570 0 0 0.2 0.2 {}
T {over 2 to 24 uA} 1240 586 0 0 0.2 0.2 {}
T {takes VCN to VSS asleep} 1400 530 0 0 0.2 0.2 {}
T {a quarter VBP unit, 0.25 uA} 1640 40 0 0 0.2 0.2 {}
T {MD4 at a sixteenth} 1680 190 0 0 0.2 0.2 {}
T {of its width and current} 1680 206 0 0 0.2 0.2 {}
T {MB0 at a quarter of its width and current,} 1680 330 0 0 0.2 0.2 {}
T {so VK less MD4's Vgs puts the units' drains at IREF's} 1680 346 0 0 0.2 0.2 {}
T {opens the branch} 1680 500 0 0 0.2 0.2 {}
T {asleep} 1680 516 0 0 0.2 0.2 {}
T {opens the sink asleep} 2020 200 0 0 0.2 0.2 {}
T {cascode, the units' drains} 2040 300 0 0 0.2 0.2 {}
T {within 0.1 V of MB0's} 2040 316 0 0 0.2 0.2 {}
T {four units of MB0, 4 uA for idac's reference} 2040 590 0 0 0.2 0.2 {}
