v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 130 120 160 {lab=TAIL}
N 80 100 40 100 {lab=VBP}
N 120 70 120 40 {lab=VDD}
N 120 100 160 100 {lab=VDD}
N 480 130 480 160 {lab=GATE}
N 440 100 400 100 {lab=SENSE}
N 480 70 480 40 {lab=TAIL}
N 480 100 520 100 {lab=VDD}
N 840 130 840 160 {lab=DIODE}
N 800 100 760 100 {lab=Y}
N 840 70 840 40 {lab=TAIL}
N 840 100 880 100 {lab=VDD}
N 1200 70 1200 40 {lab=DIODE}
N 1160 100 1120 100 {lab=DIODE}
N 1200 130 1200 160 {lab=VSS}
N 1200 100 1240 100 {lab=VSS}
N 120 290 120 260 {lab=GATE}
N 80 320 40 320 {lab=DIODE}
N 120 350 120 380 {lab=VSS}
N 120 320 160 320 {lab=VSS}
N 480 290 480 260 {lab=KD}
N 440 320 400 320 {lab=GATE}
N 480 350 480 380 {lab=X}
N 480 320 520 320 {lab=VSS}
N 820 290 820 260 {lab=GATE}
N 820 350 820 380 {lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VBP}
C {iopin.sym} -200 120 0 0 {name=p4 lab=X}
C {iopin.sym} -200 160 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 240 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -200 200 0 0 {name=p6 lab=SINK}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MT L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 160 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 160 0 1 {name=l5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 480 40 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 160 0 1 {name=l9 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 840 40 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 880 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 40 0 1 {name=l13 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1120 100 0 0 {name=l14 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 1200 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=MN2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 260 0 1 {name=l17 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 40 320 0 0 {name=l18 sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 120 380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 320 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 320 0 0 {name=MC L=1 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 260 0 1 {name=l21 sig_type=std_logic lab=KD}
C {lab_pin.sym} 400 320 0 0 {name=l22 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 480 380 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 320 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 260 0 1 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 380 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {one VBP unit, 1 uA tail} 170 60 0 0 0.2 0.2 {}
T {standard vth lifts the output ceiling to 1.25 V or more, L=2 for gain at 0.5 uA} 530 60 0 0 0.2 0.2 {}
T {matched to XMP1} 890 60 0 0 0.2 0.2 {}
T {L=8 for gain, A2 about 48 dB, mirror pole near 8 MHz} 1250 60 0 0 0.2 0.2 {}
T {matched to XMN1} 170 280 0 0 0.2 0.2 {}
T {lvt, Vdsat 0.12 to 0.15 V at 100 uA so SINK can fall to 0.5 V, L=1 for gm ro near 80} 530 280 0 0 0.2 0.2 {}
T {about 0.2 pF, crossover near 3.5 MHz with 75 degrees of margin} 850 280 0 0 0.2 0.2 {}
N 1200 290 1200 260 {lab=SINK}
N 1160 320 1120 320 {lab=VDD}
N 1200 350 1200 380 {lab=KD}
N 1200 320 1240 320 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 320 0 0 {name=MK L=0.5 W=30 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 260 0 1 {name=l27 sig_type=std_logic lab=SINK}
C {lab_pin.sym} 1120 320 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 380 0 1 {name=l29 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1240 320 0 1 {name=l30 sig_type=std_logic lab=VSS}
