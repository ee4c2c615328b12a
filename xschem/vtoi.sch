v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 130 120 160 {lab=tail}
N 80 100 40 100 {lab=VBP}
N 120 70 120 40 {lab=VDD}
N 120 100 160 100 {lab=VDD}
N 480 130 480 160 {lab=tail}
N 440 100 400 100 {lab=VBP}
N 480 70 480 40 {lab=VDD}
N 480 100 520 100 {lab=VDD}
N 840 130 840 160 {lab=d1}
N 800 100 760 100 {lab=fb}
N 840 70 840 40 {lab=tail}
N 840 100 880 100 {lab=VDD}
N 1200 130 1200 160 {lab=d2}
N 1160 100 1120 100 {lab=VIN}
N 1200 70 1200 40 {lab=tail}
N 1200 100 1240 100 {lab=VDD}
N 120 290 120 260 {lab=d1}
N 80 320 40 320 {lab=d1}
N 120 350 120 380 {lab=VSS}
N 120 320 160 320 {lab=VSS}
N 480 290 480 260 {lab=d2}
N 440 320 400 320 {lab=d1}
N 480 350 480 380 {lab=VSS}
N 480 320 520 320 {lab=VSS}
N 840 290 840 260 {lab=gate}
N 800 320 760 320 {lab=d2}
N 840 350 840 380 {lab=VSS}
N 840 320 880 320 {lab=VSS}
N 1200 290 1200 260 {lab=gate}
N 1160 320 1120 320 {lab=d2}
N 1200 350 1200 380 {lab=VSS}
N 1200 320 1240 320 {lab=VSS}
N 120 510 120 480 {lab=gate}
N 80 540 40 540 {lab=d2}
N 120 570 120 600 {lab=VSS}
N 120 540 160 540 {lab=VSS}
N 480 510 480 480 {lab=gate}
N 440 540 400 540 {lab=d2}
N 480 570 480 600 {lab=VSS}
N 480 540 520 540 {lab=VSS}
N 840 570 840 600 {lab=gate}
N 800 540 760 540 {lab=VBP}
N 840 510 840 480 {lab=VDD}
N 840 540 880 540 {lab=VDD}
N 1200 570 1200 600 {lab=gate}
N 1160 540 1120 540 {lab=VBP}
N 1200 510 1200 480 {lab=VDD}
N 1200 540 1240 540 {lab=VDD}
N 120 790 120 820 {lab=gate}
N 80 760 40 760 {lab=VBP}
N 120 730 120 700 {lab=VDD}
N 120 760 160 760 {lab=VDD}
N 480 790 480 820 {lab=gate}
N 440 760 400 760 {lab=VBP}
N 480 730 480 700 {lab=VDD}
N 480 760 520 760 {lab=VDD}
N 820 730 820 700 {lab=d2}
N 820 790 820 820 {lab=mid}
N 1180 730 1180 700 {lab=mid}
N 1180 790 1180 820 {lab=gate}
N 1160 760 1120 760 {lab=VSS}
N 120 950 120 920 {lab=IOUT}
N 80 980 40 980 {lab=gate}
N 120 1010 120 1040 {lab=src}
N 120 980 160 980 {lab=VSS}
N 460 950 460 920 {lab=src}
N 460 1010 460 1040 {lab=VSS}
N 440 980 400 980 {lab=VSS}
N 820 950 820 920 {lab=src}
N 820 1010 820 1040 {lab=fb}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VBP}
C {iopin.sym} -200 160 0 0 {name=p5 lab=IOUT}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M5a L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 160 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=M5b L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 160 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 40 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 100 0 0 {name=M1 L=8 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 160 0 1 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 840 40 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 100 0 0 {name=M2 L=8 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 160 0 1 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1120 100 0 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1200 40 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 320 0 0 {name=M3 L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 260 0 1 {name=l17 sig_type=std_logic lab=d1}
C {lab_pin.sym} 40 320 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 320 0 0 {name=M4 L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 260 0 1 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 320 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 380 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 320 0 0 {name=M6a L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 260 0 1 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 760 320 0 0 {name=l26 sig_type=std_logic lab=d2}
C {lab_pin.sym} 840 380 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 320 0 0 {name=M6b L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 260 0 1 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 320 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1200 380 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 540 0 0 {name=M6c L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 480 0 1 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 40 540 0 0 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 120 600 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 540 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 540 0 0 {name=M6d L=8 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 480 0 1 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 540 0 0 {name=l38 sig_type=std_logic lab=d2}
C {lab_pin.sym} 480 600 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 540 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 820 540 0 0 {name=M7a L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 600 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 760 540 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 840 480 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 540 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 540 0 0 {name=M7b L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 600 0 1 {name=l45 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 540 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1200 480 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 540 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=M7c L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 820 0 1 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 40 760 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 700 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 760 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=M7d L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 820 0 1 {name=l53 sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 760 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 480 700 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 760 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 760 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 700 0 1 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 820 0 1 {name=l58 sig_type=std_logic lab=mid}
C {sky130_fd_pr/res_high_po.sym} 1180 760 0 0 {name=Rz W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 700 0 1 {name=l59 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1180 820 0 1 {name=l60 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 760 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 980 0 0 {name=MF L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 920 0 1 {name=l62 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 40 980 0 0 {name=l63 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 1040 0 1 {name=l64 sig_type=std_logic lab=src}
C {lab_pin.sym} 160 980 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 980 0 0 {name=R1 W=1.41 L=107.34 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 920 0 1 {name=l66 sig_type=std_logic lab=src}
C {lab_pin.sym} 460 1040 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 980 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {vsource.sym} 820 980 0 0 {name=Vloop value=0 savecurrent=false}
C {lab_pin.sym} 820 920 0 1 {name=l69 sig_type=std_logic lab=src}
C {lab_pin.sym} 820 1040 0 1 {name=l70 sig_type=std_logic lab=fb}
T {tail} 60 10 0 0 0.3 0.3 {layer=8}
T {one vbp unit, 1 ua} 170 60 0 0 0.2 0.2 {}
T {second vbp unit, tail 2 ua} 530 60 0 0 0.2 0.2 {}
T {input pair} 780 10 0 0 0.3 0.3 {layer=8}
T {the n-well goes to vdd, not to the source. body effect then holds the source between 0.66 and 1.34 v over the vin range.} 780 -15 0 0 0.3 0.3 {layer=8}
T {lvt in weak inversion at 1 ua, l=2 for output resistance near the low vin end} 890 60 0 0 0.2 0.2 {}
T {matched to m1} 1250 60 0 0 0.2 0.2 {}
T {mirror load} 60 230 0 0 0.3 0.3 {layer=8}
T {lvt with w/l of 3 keeps d1 near 0.46 v at ff_hot, leaving the pair 0.28 v at vin 0.04} 170 280 0 0 0.2 0.2 {}
T {matched to m3} 530 280 0 0 0.2 0.2 {}
T {second stage} 780 230 0 0 0.3 0.3 {layer=8}
T {four units of m3 at four times its current, so d2 balances at the d1 voltage} 890 280 0 0 0.2 0.2 {}
T {unit 2 of 4} 1250 280 0 0 0.2 0.2 {}
T {unit 3 of 4} 170 500 0 0 0.2 0.2 {}
T {unit 4 of 4} 530 500 0 0 0.2 0.2 {}
T {vbp unit, 1 ua} 890 500 0 0 0.2 0.2 {}
T {vbp unit, 1 ua} 1250 500 0 0 0.2 0.2 {}
T {vbp unit, 1 ua} 170 720 0 0 0.2 0.2 {}
T {vbp unit, second stage 4 ua} 530 720 0 0 0.2 0.2 {}
T {compensation} 780 670 0 0 0.3 0.3 {layer=8}
T {1.8 pf, loop crossover 0.55 to 1 mhz} 850 720 0 0 0.2 0.2 {}
T {19 kohm, about 1.2/gm6, puts the zero in the left half plane} 1210 720 0 0 0.2 0.2 {}
T {follower and r1} 60 890 0 0 0.3 0.3 {layer=8}
T {lvt keeps the gate at 1.28 v for vin 0.6 at ss_cold (1.41 v with nfet_01v8), w=20 gives vdsat 0.1 v at 22 ua} 170 940 0 0 0.2 0.2 {}
T {25.0 kohm at tt and 27 c including the heads, measured} 490 940 0 0 0.2 0.2 {}
T {0 v probe for the loop-gain bench, minus side on the a1 gate} 850 940 0 0 0.2 0.2 {}
