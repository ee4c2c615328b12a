v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 130 120 160 {lab=NA}
N 80 100 40 100 {lab=IIN}
N 120 70 120 40 {lab=VDD}
N 120 100 160 100 {lab=VDD}
N 480 130 480 160 {lab=IIN}
N 440 100 400 100 {lab=VCP}
N 480 70 480 40 {lab=NA}
N 480 100 520 100 {lab=VDD}
N 840 130 840 160 {lab=NB}
N 800 100 760 100 {lab=IIN}
N 840 70 840 40 {lab=VDD}
N 840 100 880 100 {lab=VDD}
N 1200 130 1200 160 {lab=IOUT}
N 1160 100 1120 100 {lab=VCP}
N 1200 70 1200 40 {lab=NB}
N 1200 100 1240 100 {lab=VDD}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=IIN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VCP}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MP1 L=8 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 160 0 1 {name=l1 sig_type=std_logic lab=NA}
C {lab_pin.sym} 40 100 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 100 0 0 {name=MP3 L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 160 0 1 {name=l5 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 400 100 0 0 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 40 0 1 {name=l7 sig_type=std_logic lab=NA}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 100 0 0 {name=MP2 L=8 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 840 160 0 1 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 840 40 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 100 0 0 {name=MP4 L=1 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 160 0 1 {name=l13 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1120 100 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1200 40 0 1 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1240 100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {input, L 2 for output resistance, IIN above 0.66 V at 24 uA (ss_cold)} 170 60 0 0 0.2 0.2 {}
T {input cascode, shared well on VDD} 530 60 0 0 0.2 0.2 {}
T {output, equal to MP1} 890 60 0 0 0.2 0.2 {}
T {output cascode, equal to MP3} 1250 60 0 0 0.2 0.2 {}
