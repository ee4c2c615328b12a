v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 2480 0 {}
N 40 560 2480 560 {}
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
N 1800 70 1800 0 {}
N 1800 130 1800 170 {}
N 1740 170 1880 170 {}
N 1740 170 1740 210 {}
N 1880 170 1880 210 {}
N 1740 270 1740 390 {}
N 1880 270 1880 390 {}
N 1700 420 1700 340 {}
N 1700 340 1740 340 {}
N 1740 340 1840 340 {}
N 1840 340 1840 420 {}
N 1740 450 1740 560 {}
N 1880 450 1880 560 {}
N 1880 310 1980 310 {}
N 1980 310 1980 420 {}
N 1980 420 2020 420 {}
N 2060 70 2060 0 {}
N 2060 130 2060 390 {}
N 2060 450 2060 560 {}
N 2060 240 2200 240 {}
N 2200 240 2200 390 {}
N 2200 450 2200 560 {}
N 2200 240 2220 240 {}
N 2220 240 2300 240 {}
N 2220 170 2220 240 {}
N 2260 140 2260 170 {}
N 2260 170 2260 200 {}
N 2260 170 2290 170 {}
N 2380 240 2440 240 {}
N 1800 100 1830 100 {}
N 1740 240 1770 240 {}
N 1880 240 1850 240 {}
N 1740 420 1770 420 {}
N 1880 420 1910 420 {}
N 2060 100 2090 100 {}
N 2060 420 2090 420 {}
N 2200 420 2230 420 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=MFT L=5 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 100 0 0 {name=s106 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1830 100 0 1 {name=s107 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 240 0 0 {name=MFY L=4 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 240 0 0 {name=s108 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1770 240 0 1 {name=s109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 240 0 1 {name=MFX L=4 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 240 0 1 {name=s110 sig_type=std_logic lab=X}
C {lab_pin.sym} 1850 240 0 0 {name=s111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1720 420 0 0 {name=MFD L=20 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 420 0 1 {name=s112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 420 0 0 {name=MFM L=16.8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1910 420 0 1 {name=s113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2040 100 0 0 {name=MFS L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 100 0 0 {name=s114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2090 100 0 1 {name=s115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 420 0 0 {name=MFG L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2090 420 0 1 {name=s116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 420 0 0 {name=MFZ L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 420 0 0 {name=s117 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 2230 420 0 1 {name=s118 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 2340 240 0 0 {name=xflag VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {iopin.sym} 2440 240 0 1 {name=p9 lab=COMPL}
C {lab_wire.sym} 1840 170 0 0 {name=s119 sig_type=std_logic lab=flag_tail}
C {lab_wire.sym} 1790 340 0 0 {name=s120 sig_type=std_logic lab=flag_diode}
C {lab_wire.sym} 1940 310 0 0 {name=s121 sig_type=std_logic lab=flag_first}
C {lab_wire.sym} 2130 240 0 0 {name=s122 sig_type=std_logic lab=flag_second}
T {compliance flag} 1700 -60 0 0 0.3 0.3 {}
T {tail about 0.14 uA from VBP} 1840 60 0 0 0.2 0.2 {}
T {draws only while the flag is high} 2100 60 0 0 0.2 0.2 {}
T {MFM 1.19 times MFD by length, so the pair balances with X} 1600 600 0 0 0.2 0.2 {}
T {9 to 11 mV below Y, where without mismatch the current is 0.1 to 1 % low} 1600 616 0 0 0.2 0.2 {}
T {one sigma of the trip 1.7 mV in the kit's mismatch model, 30 samples at tt} 1600 632 0 0 0.2 0.2 {}
T {pair drawn X Y Y X in units of W 5; long loads, L 20 is the longest the kit's models take} 1600 660 0 0 0.2 0.2 {}
T {asleep VBP is at VDD, MFZ takes the second stage low} 2140 600 0 0 0.2 0.2 {}
T {and COMPL high, the level it has between phases, so} 2140 616 0 0 0.2 0.2 {}
T {COMPL keeps one level from a phase's end to the next phase} 2140 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 170 0 0 {name=MFC L=3.2 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2290 170 0 1 {name=s123 sig_type=std_logic lab=VDD}
T {W 1 L 6, half the tail current on a small gate,} 2100 12 0 0 0.2 0.2 {}
T {a narrow device being stronger than its W/L,} 2100 28 0 0 0.2 0.2 {}
T {so VBP falling at wake pulls little charge off flag_second} 2100 44 0 0 0.2 0.2 {}
T {hold capacitor to VDD, W 5 L 3.2,} 2240 280 0 0 0.2 0.2 {}
T {0.12 pF while flag_second is low, so the charge} 2240 296 0 0 0.2 0.2 {}
T {at wake takes it only millivolts below VSS} 2240 312 0 0 0.2 0.2 {}
T {W 0.42 L 0.5, little channel charge} 2240 470 0 0 0.2 0.2 {}
T {to let go onto flag_second when WAKE rises} 2240 486 0 0 0.2 0.2 {}
