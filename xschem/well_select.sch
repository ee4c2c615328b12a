v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -520 2500 -520 {lab=VDD}
N -160 520 2500 520 {lab=VSS}
C {iopin.sym} -160 -520 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -160 520 0 1 {name=p_vss lab=VSS}
C {iopin.sym} -160 -40 0 1 {name=p_ela lab=ELA}
C {iopin.sym} -160 0 0 1 {name=p_elb lab=ELB}
C {iopin.sym} -160 40 0 1 {name=p_wake lab=WAKE}
N -160 -40 -120 -40 {lab=ELA}
C {lab_pin.sym} -120 -40 0 0 {name=l_1 sig_type=std_logic lab=ELA}
N -160 0 -120 0 {lab=ELB}
C {lab_pin.sym} -120 0 0 0 {name=l_2 sig_type=std_logic lab=ELB}
N -160 40 -120 40 {lab=WAKE}
C {lab_pin.sym} -120 40 0 0 {name=l_3 sig_type=std_logic lab=WAKE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -440 0 0 {name=MR1 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -350 0 0 {name=MR2 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -260 0 0 {name=MR3 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -170 0 0 {name=MR4 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -80 0 0 {name=MR5 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -380 0 0 {name=MR6 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -290 0 0 {name=MR7 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MR8 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -110 0 0 {name=MR9 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -20 0 0 {name=MR10 L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -440 -20 -440 {lab=VSS}
C {lab_pin.sym} -20 -440 0 1 {name=l_4 sig_type=std_logic lab=VSS}
N 60 -440 90 -440 {lab=VDD}
C {lab_pin.sym} 90 -440 0 0 {name=l_5 sig_type=std_logic lab=VDD}
N 60 -470 60 -520 {lab=VDD}
N 20 -350 -20 -350 {lab=VSS}
C {lab_pin.sym} -20 -350 0 1 {name=l_6 sig_type=std_logic lab=VSS}
N 60 -350 90 -350 {lab=VDD}
C {lab_pin.sym} 90 -350 0 0 {name=l_7 sig_type=std_logic lab=VDD}
N 60 -410 60 -380 {lab=chain1}
N 20 -260 -20 -260 {lab=VSS}
C {lab_pin.sym} -20 -260 0 1 {name=l_8 sig_type=std_logic lab=VSS}
N 60 -260 90 -260 {lab=VDD}
C {lab_pin.sym} 90 -260 0 0 {name=l_9 sig_type=std_logic lab=VDD}
N 60 -320 60 -290 {lab=chain2}
N 20 -170 -20 -170 {lab=VSS}
C {lab_pin.sym} -20 -170 0 1 {name=l_10 sig_type=std_logic lab=VSS}
N 60 -170 90 -170 {lab=VDD}
C {lab_pin.sym} 90 -170 0 0 {name=l_11 sig_type=std_logic lab=VDD}
N 60 -230 60 -200 {lab=chain3}
N 20 -80 -20 -80 {lab=VSS}
C {lab_pin.sym} -20 -80 0 1 {name=l_12 sig_type=std_logic lab=VSS}
N 60 -80 90 -80 {lab=VDD}
C {lab_pin.sym} 90 -80 0 0 {name=l_13 sig_type=std_logic lab=VDD}
N 60 -140 60 -110 {lab=chain4}
N 280 -380 240 -380 {lab=VSS}
C {lab_pin.sym} 240 -380 0 1 {name=l_14 sig_type=std_logic lab=VSS}
N 320 -380 350 -380 {lab=VDD}
C {lab_pin.sym} 350 -380 0 0 {name=l_15 sig_type=std_logic lab=VDD}
N 60 -50 170 -50 {lab=chain5}
N 170 -50 170 -450 {lab=chain5}
N 170 -450 320 -450 {lab=chain5}
N 320 -450 320 -410 {lab=chain5}
N 280 -290 240 -290 {lab=VSS}
C {lab_pin.sym} 240 -290 0 1 {name=l_16 sig_type=std_logic lab=VSS}
N 320 -290 350 -290 {lab=VDD}
C {lab_pin.sym} 350 -290 0 0 {name=l_17 sig_type=std_logic lab=VDD}
N 320 -350 320 -320 {lab=chain6}
N 280 -200 240 -200 {lab=VSS}
C {lab_pin.sym} 240 -200 0 1 {name=l_18 sig_type=std_logic lab=VSS}
N 320 -200 350 -200 {lab=VDD}
C {lab_pin.sym} 350 -200 0 0 {name=l_19 sig_type=std_logic lab=VDD}
N 320 -260 320 -230 {lab=chain7}
N 280 -110 240 -110 {lab=VSS}
C {lab_pin.sym} 240 -110 0 1 {name=l_20 sig_type=std_logic lab=VSS}
N 320 -110 350 -110 {lab=VDD}
C {lab_pin.sym} 350 -110 0 0 {name=l_21 sig_type=std_logic lab=VDD}
N 320 -170 320 -140 {lab=chain8}
N 280 -20 240 -20 {lab=VSS}
C {lab_pin.sym} 240 -20 0 1 {name=l_22 sig_type=std_logic lab=VSS}
N 320 -20 350 -20 {lab=VDD}
C {lab_pin.sym} 350 -20 0 0 {name=l_23 sig_type=std_logic lab=VDD}
N 320 -80 320 -50 {lab=chain9}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 430 0 0 {name=MBN L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 10 320 370 {lab=nbias}
N 320 370 320 400 {lab=nbias}
N 280 430 260 430 {lab=nbias}
N 260 430 260 370 {lab=nbias}
N 260 370 320 370 {lab=nbias}
N 320 460 320 520 {lab=VSS}
N 320 430 350 430 {lab=VSS}
C {lab_pin.sym} 350 430 0 0 {name=l_24 sig_type=std_logic lab=VSS}
N 320 370 380 370 {lab=nbias}
C {lab_pin.sym} 380 370 0 0 {name=l_25 sig_type=std_logic lab=nbias}
T {10 x W 0.42 L 19.5:\nabout 24 nA asleep at tt,\n12 nA ss_cold, 37 nA ff_hot} -160 -640 0 0 0.22 0.22 {}
T {W 8 L 4: bias diode,\nunit of every mirror} 200 560 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -440 0 0 {name=MRW L=19.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 540 -470 540 -520 {lab=VDD}
N 500 -440 460 -440 {lab=wake_b}
C {lab_pin.sym} 460 -440 0 1 {name=l_26 sig_type=std_logic lab=wake_b}
N 540 -440 570 -440 {lab=VDD}
C {lab_pin.sym} 570 -440 0 0 {name=l_27 sig_type=std_logic lab=VDD}
N 540 -410 580 -410 {lab=nbias}
C {lab_pin.sym} 580 -410 0 0 {name=l_28 sig_type=std_logic lab=nbias}
C {sky130_stdcells/inv_1.sym} 480 -300 0 0 {name=xwake VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 440 -300 420 -300 {lab=WAKE}
C {lab_pin.sym} 420 -300 0 1 {name=l_29 sig_type=std_logic lab=WAKE}
N 520 -300 540 -300 {lab=wake_b}
C {lab_pin.sym} 540 -300 0 0 {name=l_30 sig_type=std_logic lab=wake_b}
T {awake: about 0.25 uA more\ninto the bias diode} 440 -250 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=MCV L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 720 -230 720 -520 {lab=VDD}
N 680 -200 640 -200 {lab=VDD}
C {lab_pin.sym} 640 -200 0 1 {name=l_31 sig_type=std_logic lab=VDD}
N 720 -200 750 -200 {lab=VSS}
C {lab_pin.sym} 750 -200 0 0 {name=l_32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 430 0 0 {name=MT L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 680 430 640 430 {lab=nbias}
C {lab_pin.sym} 640 430 0 1 {name=l_33 sig_type=std_logic lab=nbias}
N 720 430 750 430 {lab=VSS}
C {lab_pin.sym} 750 430 0 0 {name=l_34 sig_type=std_logic lab=VSS}
N 720 460 720 520 {lab=VSS}
N 720 -170 720 300 {lab=tail}
N 720 300 720 400 {lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 430 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 720 300 820 300 {lab=tail}
N 820 300 820 400 {lab=tail}
N 820 460 820 520 {lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l_35 sig_type=std_logic lab=tail}
T {W 4: half the bias\ncurrent, shared by\nthe three inputs} 540 180 0 0 0.22 0.22 {}
T {14 x 14 um, about 0.4 pF: an electrode\nnode that steps above VDD charges it\nthrough its input, and that current\nflips the comparator in about 10 ns} 440 560 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -440 0 0 {name=MPA L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -470 1020 -520 {lab=VDD}
N 1020 -440 1050 -440 {lab=VDD}
C {lab_pin.sym} 1050 -440 0 0 {name=l_36 sig_type=std_logic lab=VDD}
N 980 -440 960 -440 {lab=mirror_a}
C {lab_pin.sym} 960 -440 0 1 {name=l_37 sig_type=std_logic lab=mirror_a}
N 960 -440 960 -390 {lab=mirror_a}
N 960 -390 1020 -390 {lab=mirror_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MCA L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -410 1020 -390 {lab=mirror_a}
N 1020 -390 1020 -230 {lab=mirror_a}
N 980 -200 940 -200 {lab=ELA}
C {lab_pin.sym} 940 -200 0 1 {name=l_38 sig_type=std_logic lab=ELA}
N 1020 -200 1050 -200 {lab=VSS}
C {lab_pin.sym} 1050 -200 0 0 {name=l_39 sig_type=std_logic lab=VSS}
N 1020 -170 1060 -170 {lab=tail}
C {lab_pin.sym} 1060 -170 0 0 {name=l_40 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 430 0 0 {name=MKA L=4 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 980 430 940 430 {lab=nbias}
C {lab_pin.sym} 940 430 0 1 {name=l_41 sig_type=std_logic lab=nbias}
N 1020 430 1050 430 {lab=VSS}
C {lab_pin.sym} 1050 430 0 0 {name=l_42 sig_type=std_logic lab=VSS}
N 1020 460 1020 520 {lab=VSS}
N 1020 400 1020 340 {lab=mirror_a}
C {lab_pin.sym} 1020 340 0 0 {name=l_43 sig_type=std_logic lab=mirror_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -440 0 0 {name=MQA L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -470 1220 -520 {lab=VDD}
N 1220 -440 1250 -440 {lab=VDD}
C {lab_pin.sym} 1250 -440 0 0 {name=l_44 sig_type=std_logic lab=VDD}
N 1180 -440 1140 -440 {lab=mirror_a}
C {lab_pin.sym} 1140 -440 0 1 {name=l_45 sig_type=std_logic lab=mirror_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 430 0 0 {name=MNA L=4 W=3.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1220 -410 1220 100 {lab=above_a}
N 1220 100 1220 300 {lab=above_a}
N 1220 300 1220 400 {lab=above_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 330 0 0 {name=CA model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1220 300 1260 300 {lab=above_a}
N 1260 360 1260 380 {lab=VSS}
C {lab_pin.sym} 1260 380 0 0 {name=l_46 sig_type=std_logic lab=VSS}
N 1180 430 1140 430 {lab=nbias}
C {lab_pin.sym} 1140 430 0 1 {name=l_47 sig_type=std_logic lab=nbias}
N 1220 430 1250 430 {lab=VSS}
C {lab_pin.sym} 1250 430 0 0 {name=l_48 sig_type=std_logic lab=VSS}
N 1220 460 1220 520 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 200 0 0 {name=MEA L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 430 0 0 {name=MHA L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1340 230 1340 400 {lab=hyst_a}
N 1340 170 1340 100 {lab=above_a}
N 1340 100 1220 100 {lab=above_a}
N 1300 200 1260 200 {lab=off_a}
C {lab_pin.sym} 1260 200 0 1 {name=l_49 sig_type=std_logic lab=off_a}
N 1340 200 1370 200 {lab=VSS}
C {lab_pin.sym} 1370 200 0 0 {name=l_50 sig_type=std_logic lab=VSS}
N 1300 430 1260 430 {lab=nbias}
C {lab_pin.sym} 1260 430 0 1 {name=l_51 sig_type=std_logic lab=nbias}
N 1340 430 1370 430 {lab=VSS}
C {lab_pin.sym} 1370 430 0 0 {name=l_52 sig_type=std_logic lab=VSS}
N 1340 460 1340 520 {lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l_53 sig_type=std_logic lab=above_a}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -440 0 0 {name=MPB L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1580 -470 1580 -520 {lab=VDD}
N 1580 -440 1610 -440 {lab=VDD}
C {lab_pin.sym} 1610 -440 0 0 {name=l_54 sig_type=std_logic lab=VDD}
N 1540 -440 1520 -440 {lab=mirror_b}
C {lab_pin.sym} 1520 -440 0 1 {name=l_55 sig_type=std_logic lab=mirror_b}
N 1520 -440 1520 -390 {lab=mirror_b}
N 1520 -390 1580 -390 {lab=mirror_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -200 0 0 {name=MCB L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1580 -410 1580 -390 {lab=mirror_b}
N 1580 -390 1580 -230 {lab=mirror_b}
N 1540 -200 1500 -200 {lab=ELB}
C {lab_pin.sym} 1500 -200 0 1 {name=l_56 sig_type=std_logic lab=ELB}
N 1580 -200 1610 -200 {lab=VSS}
C {lab_pin.sym} 1610 -200 0 0 {name=l_57 sig_type=std_logic lab=VSS}
N 1580 -170 1620 -170 {lab=tail}
C {lab_pin.sym} 1620 -170 0 0 {name=l_58 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 430 0 0 {name=MKB L=4 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1540 430 1500 430 {lab=nbias}
C {lab_pin.sym} 1500 430 0 1 {name=l_59 sig_type=std_logic lab=nbias}
N 1580 430 1610 430 {lab=VSS}
C {lab_pin.sym} 1610 430 0 0 {name=l_60 sig_type=std_logic lab=VSS}
N 1580 460 1580 520 {lab=VSS}
N 1580 400 1580 340 {lab=mirror_b}
C {lab_pin.sym} 1580 340 0 0 {name=l_61 sig_type=std_logic lab=mirror_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -440 0 0 {name=MQB L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1780 -470 1780 -520 {lab=VDD}
N 1780 -440 1810 -440 {lab=VDD}
C {lab_pin.sym} 1810 -440 0 0 {name=l_62 sig_type=std_logic lab=VDD}
N 1740 -440 1700 -440 {lab=mirror_b}
C {lab_pin.sym} 1700 -440 0 1 {name=l_63 sig_type=std_logic lab=mirror_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 430 0 0 {name=MNB L=4 W=3.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1780 -410 1780 100 {lab=above_b}
N 1780 100 1780 300 {lab=above_b}
N 1780 300 1780 400 {lab=above_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 330 0 0 {name=CB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1780 300 1820 300 {lab=above_b}
N 1820 360 1820 380 {lab=VSS}
C {lab_pin.sym} 1820 380 0 0 {name=l_64 sig_type=std_logic lab=VSS}
N 1740 430 1700 430 {lab=nbias}
C {lab_pin.sym} 1700 430 0 1 {name=l_65 sig_type=std_logic lab=nbias}
N 1780 430 1810 430 {lab=VSS}
C {lab_pin.sym} 1810 430 0 0 {name=l_66 sig_type=std_logic lab=VSS}
N 1780 460 1780 520 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 200 0 0 {name=MEB L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 430 0 0 {name=MHB L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1900 230 1900 400 {lab=hyst_b}
N 1900 170 1900 100 {lab=above_b}
N 1900 100 1780 100 {lab=above_b}
N 1860 200 1820 200 {lab=off_b}
C {lab_pin.sym} 1820 200 0 1 {name=l_67 sig_type=std_logic lab=off_b}
N 1900 200 1930 200 {lab=VSS}
C {lab_pin.sym} 1930 200 0 0 {name=l_68 sig_type=std_logic lab=VSS}
N 1860 430 1820 430 {lab=nbias}
C {lab_pin.sym} 1820 430 0 1 {name=l_69 sig_type=std_logic lab=nbias}
N 1900 430 1930 430 {lab=VSS}
C {lab_pin.sym} 1930 430 0 0 {name=l_70 sig_type=std_logic lab=VSS}
N 1900 460 1900 520 {lab=VSS}
C {lab_pin.sym} 1780 100 0 1 {name=l_71 sig_type=std_logic lab=above_b}
T {lvt W 2 L 4: the diode keeps\n0.16 V or more at ff_hot asleep,\nso the copy errs by under 20 %} 1000 -660 0 0 0.22 0.22 {}
T {2 x 2 um MIM on each output: holds it above VSS\nwhile the mirror node falls at a step} 880 650 0 0 0.22 0.22 {}
T {keeper W 0.5 L 4: no mirror\nnode floats while its input\nis off} 880 560 0 0 0.22 0.22 {}
T {sink W 3.2 L 4: 0.8 of the tail; the\nwinning side carries the whole tail} 1260 560 0 0 0.22 0.22 {}
T {hysteresis W 1: the side that is not\nselected sinks 0.25 of the tail more,\nso a node must lead by about 0.1 V\nto win and loses near VDD} 1560 650 0 0 0.22 0.22 {}
C {sky130_stdcells/inv_1.sym} 2100 -380 0 0 {name=xoff_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2060 -380 2040 -380 {lab=above_a}
C {lab_pin.sym} 2040 -380 0 1 {name=l_72 sig_type=std_logic lab=above_a}
N 2140 -380 2160 -380 {lab=off_a}
C {lab_pin.sym} 2160 -380 0 0 {name=l_73 sig_type=std_logic lab=off_a}
C {sky130_stdcells/inv_1.sym} 2260 -380 0 0 {name=xon_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2220 -380 2200 -380 {lab=off_a}
C {lab_pin.sym} 2200 -380 0 1 {name=l_74 sig_type=std_logic lab=off_a}
N 2300 -380 2320 -380 {lab=on_a}
C {lab_pin.sym} 2320 -380 0 0 {name=l_75 sig_type=std_logic lab=on_a}
C {sky130_stdcells/inv_1.sym} 2100 -260 0 0 {name=xoff_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2060 -260 2040 -260 {lab=above_b}
C {lab_pin.sym} 2040 -260 0 1 {name=l_76 sig_type=std_logic lab=above_b}
N 2140 -260 2160 -260 {lab=off_b}
C {lab_pin.sym} 2160 -260 0 0 {name=l_77 sig_type=std_logic lab=off_b}
C {sky130_stdcells/inv_1.sym} 2260 -260 0 0 {name=xon_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2220 -260 2200 -260 {lab=off_b}
C {lab_pin.sym} 2200 -260 0 1 {name=l_78 sig_type=std_logic lab=off_b}
N 2300 -260 2320 -260 {lab=on_b}
C {lab_pin.sym} 2320 -260 0 0 {name=l_79 sig_type=std_logic lab=on_b}
C {sky130_stdcells/nor2_1.sym} 2120 -120 0 0 {name=xon_v VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2060 -140 2040 -140 {lab=on_a}
C {lab_pin.sym} 2040 -140 0 1 {name=l_80 sig_type=std_logic lab=on_a}
N 2060 -100 2040 -100 {lab=on_b}
C {lab_pin.sym} 2040 -100 0 1 {name=l_81 sig_type=std_logic lab=on_b}
N 2180 -120 2200 -120 {lab=on_v}
C {lab_pin.sym} 2200 -120 0 0 {name=l_82 sig_type=std_logic lab=on_v}
C {sky130_stdcells/inv_1.sym} 2280 -120 0 0 {name=xoff_v VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 2240 -120 2220 -120 {lab=on_v}
C {lab_pin.sym} 2220 -120 0 1 {name=l_83 sig_type=std_logic lab=on_v}
N 2320 -120 2340 -120 {lab=off_v}
C {lab_pin.sym} 2340 -120 0 0 {name=l_84 sig_type=std_logic lab=off_v}
T {VWELL takes VDD unless\nELA or ELB wins} 2060 -40 0 0 0.22 0.22 {}
C {xschem/level_shifter.sym} 2560 60 0 0 {name=xshift_a}
N 2480 40 2460 40 {lab=on_a}
C {lab_pin.sym} 2460 40 0 1 {name=l_85 sig_type=std_logic lab=on_a}
N 2480 80 2460 80 {lab=off_a}
C {lab_pin.sym} 2460 80 0 1 {name=l_86 sig_type=std_logic lab=off_a}
C {lab_pin.sym} 2560 0 0 0 {name=l_87 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 2520 0 0 1 {name=l_88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 120 0 0 {name=l_89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 60 0 0 {name=MSA L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2640 60 2780 60 {lab=gate_a}
C {lab_pin.sym} 2780 60 0 1 {name=l_90 sig_type=std_logic lab=gate_a}
N 2820 30 2860 30 {lab=ELA}
C {lab_pin.sym} 2860 30 0 0 {name=l_91 sig_type=std_logic lab=ELA}
N 2820 90 2880 90 {lab=VWELL}
N 2880 90 2900 90 {lab=VWELL}
N 2820 60 2880 60 {lab=VWELL}
N 2880 60 2880 90 {lab=VWELL}
C {xschem/level_shifter.sym} 2560 240 0 0 {name=xshift_b}
N 2480 220 2460 220 {lab=on_b}
C {lab_pin.sym} 2460 220 0 1 {name=l_92 sig_type=std_logic lab=on_b}
N 2480 260 2460 260 {lab=off_b}
C {lab_pin.sym} 2460 260 0 1 {name=l_93 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 2560 180 0 0 {name=l_94 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 2520 180 0 1 {name=l_95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 300 0 0 {name=l_96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 240 0 0 {name=MSB L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2640 240 2780 240 {lab=gate_b}
C {lab_pin.sym} 2780 240 0 1 {name=l_97 sig_type=std_logic lab=gate_b}
N 2820 210 2860 210 {lab=ELB}
C {lab_pin.sym} 2860 210 0 0 {name=l_98 sig_type=std_logic lab=ELB}
N 2820 270 2880 270 {lab=VWELL}
N 2880 270 2900 270 {lab=VWELL}
N 2820 240 2880 240 {lab=VWELL}
N 2880 240 2880 270 {lab=VWELL}
C {xschem/level_shifter.sym} 2560 420 0 0 {name=xshift_v}
N 2480 400 2460 400 {lab=on_v}
C {lab_pin.sym} 2460 400 0 1 {name=l_99 sig_type=std_logic lab=on_v}
N 2480 440 2460 440 {lab=off_v}
C {lab_pin.sym} 2460 440 0 1 {name=l_100 sig_type=std_logic lab=off_v}
C {lab_pin.sym} 2560 360 0 0 {name=l_101 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 2520 360 0 1 {name=l_102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 480 0 0 {name=l_103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 420 0 0 {name=MSV L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2640 420 2780 420 {lab=gate_v}
C {lab_pin.sym} 2780 420 0 1 {name=l_104 sig_type=std_logic lab=gate_v}
N 2820 390 2860 390 {lab=VDD}
C {lab_pin.sym} 2860 390 0 0 {name=l_105 sig_type=std_logic lab=VDD}
N 2820 450 2880 450 {lab=VWELL}
N 2880 450 2900 450 {lab=VWELL}
N 2820 420 2880 420 {lab=VWELL}
N 2880 420 2880 450 {lab=VWELL}
N 2900 90 2900 270 {lab=VWELL}
N 2900 270 2900 450 {lab=VWELL}
N 2900 450 2900 500 {lab=VWELL}
C {iopin.sym} 2900 500 0 0 {name=p_vwell lab=VWELL}
T {W 10 L 0.5: VWELL follows\nthe selected node within\n10 mV once switched} 2840 -80 0 0 0.22 0.22 {}
