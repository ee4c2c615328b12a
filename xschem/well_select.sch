v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -60 -60 {lab=VSS}
N -60 -60 -60 180 {lab=VSS}
N -60 180 20 180 {lab=VSS}
N 20 -90 20 -160 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 60 -60 60 -160 {lab=VDD}
N 20 -30 20 60 {lab=nbias}
N 20 60 20 90 {lab=nbias}
N 20 60 -40 60 {lab=nbias}
N -40 60 -40 120 {lab=nbias}
N -40 120 -20 120 {lab=nbias}
N 20 150 20 280 {lab=VSS}
N 20 120 60 120 {lab=VSS}
N 60 120 60 280 {lab=VSS}
N 20 60 140 60 {lab=nbias}
N 140 60 140 200 {lab=nbias}
N 140 200 180 200 {lab=nbias}
N 220 230 220 280 {lab=VSS}
N 220 200 260 200 {lab=VSS}
N 260 200 260 280 {lab=VSS}
N 220 170 220 140 {lab=tail}
N 220 110 220 140 {lab=tail}
N 420 110 420 140 {lab=tail}
N 620 110 620 140 {lab=tail}
N 220 140 420 140 {lab=tail}
N 420 140 620 140 {lab=tail}
N 220 80 250 80 {lab=VSS}
N 420 80 450 80 {lab=VSS}
N 620 80 650 80 {lab=VSS}
N 220 50 220 -160 {lab=VDD}
N 180 80 160 80 {lab=VDD}
N 160 80 160 -120 {lab=VDD}
N 160 -120 220 -120 {lab=VDD}
N 380 80 340 80 {lab=ELA}
N 580 80 540 80 {lab=ELB}
N 420 -100 440 -100 {lab=VDD}
N 440 -100 440 -160 {lab=VDD}
N 520 -100 500 -100 {lab=VDD}
N 500 -100 500 -160 {lab=VDD}
N 620 -100 640 -100 {lab=VDD}
N 640 -100 640 -160 {lab=VDD}
N 720 -100 700 -100 {lab=VDD}
N 700 -100 700 -160 {lab=VDD}
N 420 -130 420 -160 {lab=VDD}
N 520 -130 520 -160 {lab=VDD}
N 620 -130 620 -160 {lab=VDD}
N 720 -130 720 -160 {lab=VDD}
N -100 -160 20 -160 {lab=VDD}
N 20 -160 60 -160 {lab=VDD}
N 60 -160 220 -160 {lab=VDD}
N 220 -160 420 -160 {lab=VDD}
N 420 -160 440 -160 {lab=VDD}
N 440 -160 500 -160 {lab=VDD}
N 500 -160 520 -160 {lab=VDD}
N 520 -160 620 -160 {lab=VDD}
N 620 -160 640 -160 {lab=VDD}
N 640 -160 700 -160 {lab=VDD}
N 700 -160 720 -160 {lab=VDD}
N 220 -120 220 -160 {lab=VDD}
N 420 -70 420 -40 {lab=mirror_a}
N 420 -40 420 50 {lab=mirror_a}
N 380 -100 370 -100 {lab=mirror_a}
N 370 -100 370 -40 {lab=mirror_a}
N 370 -40 420 -40 {lab=mirror_a}
N 560 -100 560 -140 {lab=mirror_a}
N 560 -140 370 -140 {lab=mirror_a}
N 370 -140 370 -100 {lab=mirror_a}
N 620 -70 620 -40 {lab=mirror_b}
N 620 -40 620 50 {lab=mirror_b}
N 580 -100 570 -100 {lab=mirror_b}
N 570 -100 570 -40 {lab=mirror_b}
N 570 -40 620 -40 {lab=mirror_b}
N 760 -100 760 -150 {lab=mirror_b}
N 760 -150 570 -150 {lab=mirror_b}
N 570 -150 570 -100 {lab=mirror_b}
N 520 -70 520 -20 {lab=above_a}
N 520 -20 820 -20 {lab=above_a}
N 820 -20 820 50 {lab=above_a}
N 720 -70 720 -40 {lab=above_b}
N 720 -40 920 -40 {lab=above_b}
N 920 -40 920 50 {lab=above_b}
N 820 110 820 280 {lab=VSS}
N 820 80 850 80 {lab=VSS}
N 920 110 920 280 {lab=VSS}
N 920 80 950 80 {lab=VSS}
N -100 280 20 280 {lab=VSS}
N 20 280 60 280 {lab=VSS}
N 60 280 220 280 {lab=VSS}
N 220 280 260 280 {lab=VSS}
N 260 280 820 280 {lab=VSS}
N 820 280 920 280 {lab=VSS}
N 780 80 760 80 {lab=nbias}
N 760 80 760 240 {lab=nbias}
N 880 80 860 80 {lab=nbias}
N 860 80 860 240 {lab=nbias}
N 140 200 140 240 {lab=nbias}
N 140 240 760 240 {lab=nbias}
N 760 240 860 240 {lab=nbias}
N 820 -20 1000 -20 {lab=above_a}
N 1000 -20 1000 -40 {lab=above_a}
N 1000 -40 1020 -40 {lab=above_a}
N 920 -40 980 -40 {lab=above_b}
N 980 -40 980 120 {lab=above_b}
N 980 120 1020 120 {lab=above_b}
N 1100 -40 1130 -40 {lab=off_a}
N 1130 -40 1160 -40 {lab=off_a}
N 1130 -40 1130 20 {lab=off_a}
N 1130 20 1460 20 {lab=off_a}
N 1460 20 1460 -40 {lab=off_a}
N 1460 -40 1480 -40 {lab=off_a}
N 1240 -40 1260 -40 {lab=on_a}
N 1260 -40 1260 -80 {lab=on_a}
N 1260 -80 1480 -80 {lab=on_a}
N 1260 -40 1260 0 {lab=on_a}
N 1260 0 1120 0 {lab=on_a}
N 1120 0 1120 280 {lab=on_a}
N 1120 280 1160 280 {lab=on_a}
N 1100 120 1130 120 {lab=off_b}
N 1130 120 1160 120 {lab=off_b}
N 1130 120 1130 180 {lab=off_b}
N 1130 180 1460 180 {lab=off_b}
N 1460 180 1460 160 {lab=off_b}
N 1460 160 1480 160 {lab=off_b}
N 1240 120 1280 120 {lab=on_b}
N 1280 120 1480 120 {lab=on_b}
N 1280 120 1280 220 {lab=on_b}
N 1280 220 1140 220 {lab=on_b}
N 1140 220 1140 320 {lab=on_b}
N 1140 320 1160 320 {lab=on_b}
N 1280 300 1300 300 {lab=on_v}
N 1300 300 1300 320 {lab=on_v}
N 1300 320 1480 320 {lab=on_v}
N 1300 300 1300 380 {lab=on_v}
N 1300 380 1340 380 {lab=on_v}
N 1420 380 1460 380 {lab=off_v}
N 1460 380 1460 360 {lab=off_v}
N 1460 360 1480 360 {lab=off_v}
N 1640 -60 1760 -60 {lab=gate_a}
N 1640 140 1760 140 {lab=gate_b}
N 1640 340 1760 340 {lab=gate_v}
N 1800 -90 1800 -140 {lab=ELA}
N 1800 110 1800 60 {lab=ELB}
N 1800 310 1800 260 {lab=VDD}
N 1800 -60 1860 -60 {lab=VWELL}
N 1800 -30 1860 -30 {lab=VWELL}
N 1800 140 1860 140 {lab=VWELL}
N 1800 170 1860 170 {lab=VWELL}
N 1800 340 1860 340 {lab=VWELL}
N 1800 370 1860 370 {lab=VWELL}
N 1860 -60 1860 -30 {lab=VWELL}
N 1860 -30 1860 140 {lab=VWELL}
N 1860 140 1860 170 {lab=VWELL}
N 1860 170 1860 340 {lab=VWELL}
N 1860 340 1860 370 {lab=VWELL}
N 1860 370 1860 420 {lab=VWELL}
N 1560 -120 1560 -130 {lab=VWELL}
N 1560 0 1560 10 {lab=VSS}
N 1560 80 1560 70 {lab=VWELL}
N 1560 200 1560 210 {lab=VSS}
N 1560 280 1560 270 {lab=VWELL}
N 1560 400 1560 410 {lab=VSS}
N -100 400 -40 400 {lab=ELA}
N -100 440 -40 440 {lab=ELB}
N 1020 170 1020 150 {lab=above_a}
N 980 200 960 200 {lab=nbias}
N 1020 200 1040 200 {lab=VSS}
N 1020 230 1020 250 {lab=hysteresis_a}
N 980 280 960 280 {lab=off_a}
N 1020 280 1040 280 {lab=VSS}
N 1020 310 1020 330 {lab=VSS}
N 1020 390 1020 370 {lab=above_b}
N 980 420 960 420 {lab=nbias}
N 1020 420 1040 420 {lab=VSS}
N 1020 450 1020 470 {lab=hysteresis_b}
N 980 500 960 500 {lab=off_b}
N 1020 500 1040 500 {lab=VSS}
N 1020 530 1020 550 {lab=VSS}
C {iopin.sym} -100 -160 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -100 280 0 1 {name=p_vss lab=VSS}
C {iopin.sym} 1860 420 0 0 {name=p_vwell lab=VWELL}
C {iopin.sym} -100 400 0 1 {name=p_ela lab=ELA}
C {iopin.sym} -100 440 0 1 {name=p_elb lab=ELB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MBP L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MBN L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MT L=2 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 80 0 0 {name=MCV L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 80 0 0 {name=MCA L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=MCB L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 250 80 0 0 {name=l_6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 80 0 0 {name=l_7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 80 0 0 {name=l_8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 80 0 1 {name=l_9 sig_type=std_logic lab=ELA}
C {lab_pin.sym} 540 80 0 1 {name=l_10 sig_type=std_logic lab=ELB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -100 0 1 {name=MQA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MPB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -100 0 1 {name=MQB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 80 0 0 {name=MNA L=2 W=4.8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 80 0 0 {name=MNB L=2 W=4.8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 850 80 0 0 {name=l_18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 80 0 0 {name=l_19 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 1060 -40 0 0 {name=xoff_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1200 -40 0 0 {name=xon_a VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1060 120 0 0 {name=xoff_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1200 120 0 0 {name=xon_b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1220 300 0 0 {name=xon_v VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1380 380 0 0 {name=xoff_v VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1520 -120 0 0 {name=l_vdd_a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 80 0 0 {name=l_vdd_b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 280 0 0 {name=l_vdd_v sig_type=std_logic lab=VDD}
C {xschem/level_shifter.sym} 1560 -60 0 0 {name=xshift_a}
C {xschem/level_shifter.sym} 1560 140 0 0 {name=xshift_b}
C {xschem/level_shifter.sym} 1560 340 0 0 {name=xshift_v}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -60 0 0 {name=MSA L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 140 0 0 {name=MSB L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 340 0 0 {name=MSV L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1800 -140 0 0 {name=l_33 sig_type=std_logic lab=ELA}
C {lab_pin.sym} 1800 60 0 0 {name=l_34 sig_type=std_logic lab=ELB}
C {lab_pin.sym} 1800 260 0 0 {name=l_35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -130 0 1 {name=l_37 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 1560 10 0 1 {name=l_38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 70 0 1 {name=l_39 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 1560 210 0 1 {name=l_40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 270 0 1 {name=l_41 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 1560 410 0 1 {name=l_42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 400 0 1 {name=l_44 sig_type=std_logic lab=ELA}
C {lab_pin.sym} -40 440 0 1 {name=l_46 sig_type=std_logic lab=ELB}
T {L 10: about 1 uA
from VDD at tt} -160 -40 0 0 0.22 0.22 {}
T {tail 8x the bias,
about 6 uA, so the
selector settles in
about 5 ns} 250 190 0 0 0.22 0.22 {}
T {equal inputs: ELA or ELB must
exceed VDD by about 20 mV
to win 60 % of the tail} 240 20 0 0 0.22 0.22 {}
T {lvt 1:1 mirrors keep
the input drains at
1.62 V, ss} 740 -240 0 0 0.22 0.22 {}
T {W 4.8: 0.6 of the tail, so
at most one node wins} 740 150 0 0 0.22 0.22 {}
T {VWELL takes VDD unless
ELA or ELB wins} 1160 420 0 0 0.22 0.22 {}
T {W 10: VWELL follows a
10 ns step with 10 mV
of lag once selected} 1880 -180 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MHA L=2 W=1.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 280 0 0 {name=MEA L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 150 0 1 {name=l_h1 sig_type=std_logic lab=above_a}
C {lab_pin.sym} 960 200 0 0 {name=l_h2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 200 0 1 {name=l_h3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 280 0 0 {name=l_h4 sig_type=std_logic lab=off_a}
C {lab_pin.sym} 1040 280 0 1 {name=l_h5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 330 0 1 {name=l_h6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 420 0 0 {name=MHB L=2 W=1.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MEB L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 370 0 1 {name=l_h7 sig_type=std_logic lab=above_b}
C {lab_pin.sym} 960 420 0 0 {name=l_h8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 420 0 1 {name=l_h9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 500 0 0 {name=l_h10 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 1040 500 0 1 {name=l_h11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 550 0 1 {name=l_h12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -40 0 0 {name=l_h13 sig_type=std_logic lab=above_a}
C {lab_pin.sym} 1130 20 0 0 {name=l_h14 sig_type=std_logic lab=off_a}
C {lab_pin.sym} 980 120 0 0 {name=l_h15 sig_type=std_logic lab=above_b}
C {lab_pin.sym} 1130 180 0 0 {name=l_h16 sig_type=std_logic lab=off_b}
C {lab_pin.sym} 760 240 0 0 {name=l_h17 sig_type=std_logic lab=nbias}
T {hysteresis: the side that is not selected
sinks a third more, so a node must lead
further to win than to keep winning, and
the selector cannot ring at the threshold} 1060 480 0 0 0.22 0.22 {}
