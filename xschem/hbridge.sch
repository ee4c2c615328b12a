v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -480 600 -480 {lab=VDD}
N 600 -480 1000 -480 {lab=VDD}
N 600 -330 600 -480 {lab=VDD}
N 1000 -330 1000 -480 {lab=VDD}
N 600 -190 600 0 {lab=ELA}
N 600 0 600 190 {lab=ELA}
N 1000 -190 1000 0 {lab=ELB}
N 1000 0 1000 190 {lab=ELB}
N 600 0 460 0 {lab=ELA}
N 1000 0 1140 0 {lab=ELB}
N 600 330 600 480 {lab=SINK}
N 600 480 800 480 {lab=SINK}
N 800 480 1000 480 {lab=SINK}
N 1000 480 1000 330 {lab=SINK}
N 800 480 800 540 {lab=SINK}
N 1140 0 1220 0 {lab=ELB}
N 100 -180 300 -180 {lab=cathodic_vdd_on}
N 300 -180 300 -620 {lab=cathodic_vdd_on}
N 300 -620 860 -620 {lab=cathodic_vdd_on}
N 860 -620 860 -280 {lab=cathodic_vdd_on}
N 860 -280 910 -280 {lab=cathodic_vdd_on}
N 100 -140 320 -140 {lab=cathodic_vdd_off}
N 320 -140 320 -600 {lab=cathodic_vdd_off}
N 320 -600 880 -600 {lab=cathodic_vdd_off}
N 880 -600 880 -240 {lab=cathodic_vdd_off}
N 880 -240 910 -240 {lab=cathodic_vdd_off}
N 100 -260 200 -260 {lab=cathodic_sink_on}
N 200 -260 200 240 {lab=cathodic_sink_on}
N 200 240 510 240 {lab=cathodic_sink_on}
N 100 -220 220 -220 {lab=cathodic_sink_off}
N 220 -220 220 280 {lab=cathodic_sink_off}
N 220 280 510 280 {lab=cathodic_sink_off}
N 100 320 260 320 {lab=anodic_vdd_on}
N 260 320 260 -280 {lab=anodic_vdd_on}
N 260 -280 510 -280 {lab=anodic_vdd_on}
N 100 360 280 360 {lab=anodic_vdd_off}
N 280 360 280 -240 {lab=anodic_vdd_off}
N 280 -240 510 -240 {lab=anodic_vdd_off}
N 100 240 160 240 {lab=anodic_sink_on}
N 160 240 160 660 {lab=anodic_sink_on}
N 160 660 860 660 {lab=anodic_sink_on}
N 860 660 860 240 {lab=anodic_sink_on}
N 860 240 910 240 {lab=anodic_sink_on}
N 100 280 180 280 {lab=anodic_sink_off}
N 180 280 180 640 {lab=anodic_sink_off}
N 180 640 880 640 {lab=anodic_sink_off}
N 880 640 880 280 {lab=anodic_sink_off}
N 880 280 910 280 {lab=anodic_sink_off}
N 690 -280 710 -280 {lab=VWELL}
N 690 -240 710 -240 {lab=VSS}
N 690 240 710 240 {lab=VWELL}
N 690 280 710 280 {lab=VSS}
N 1090 -280 1110 -280 {lab=VWELL}
N 1090 -240 1110 -240 {lab=VSS}
N 1090 240 1110 240 {lab=VWELL}
N 1090 280 1110 280 {lab=VSS}
N -100 -200 -120 -200 {lab=VDD}
N -100 -160 -120 -160 {lab=VSS}
N -100 300 -120 300 {lab=VDD}
N -100 340 -120 340 {lab=VSS}
N -100 -240 -200 -240 {lab=PHC}
N -100 260 -200 260 {lab=PHA}
N 1470 -80 1470 -100 {lab=ELA}
N 1530 -80 1530 -100 {lab=ELB}
N 1400 -20 1380 -20 {lab=VDD}
N 1400 20 1380 20 {lab=VSS}
N 1600 0 1680 0 {lab=VWELL}
N 200 720 260 720 {lab=VSS}
N 1500 80 1500 120 {lab=WAKE}
N 1500 120 1680 120 {lab=WAKE}
N -340 840 -280 840 {lab=SHORT}
N -200 840 -100 840 {lab=short_fast}
N -100 840 -100 870 {lab=short_fast}
N -120 900 -140 900 {lab=VSS}
N -100 930 -100 980 {lab=short_rc}
N -100 980 -20 980 {lab=short_rc}
N -20 980 40 980 {lab=short_rc}
N -20 1040 -20 1060 {lab=VSS}
N -100 -280 -120 -280 {lab=sink_free}
N -100 -120 -120 -120 {lab=short_on}
N -100 220 -120 220 {lab=sink_free}
N -100 380 -120 380 {lab=short_on}
C {iopin.sym} 200 -480 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} 200 720 0 1 {name=p_vss lab=VSS}
C {iopin.sym} -200 -240 0 1 {name=p_phc lab=PHC}
C {iopin.sym} -200 260 0 1 {name=p_pha lab=PHA}
C {iopin.sym} 800 540 0 0 {name=p_sink lab=SINK}
C {iopin.sym} 460 0 0 1 {name=p_ela lab=ELA}
C {iopin.sym} 1220 0 0 0 {name=p_elb lab=ELB}
C {iopin.sym} 1680 0 0 0 {name=p_vwell lab=VWELL}
C {iopin.sym} 1680 120 0 0 {name=p_wake lab=WAKE}
C {iopin.sym} -340 840 0 1 {name=p_short lab=SHORT}
C {xschem/bridge_driver.sym} 0 -200 0 0 {name=xcathodic}
C {xschem/bridge_driver.sym} 0 300 0 0 {name=xanodic}
C {lab_pin.sym} 560 -330 0 0 {name=l_vdd_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 190 0 0 {name=l_vdd_2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -330 0 0 {name=l_vdd_3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 190 0 0 {name=l_vdd_4 sig_type=std_logic lab=VDD}
C {xschem/bridge_gate.sym} 600 -260 0 0 {name=xela_vdd}
C {xschem/bridge_gate.sym} 600 260 0 0 {name=xela_sink}
C {xschem/bridge_gate.sym} 1000 -260 0 0 {name=xelb_vdd}
C {xschem/bridge_gate.sym} 1000 260 0 0 {name=xelb_sink}
C {xschem/well_select.sym} 1500 0 0 0 {name=xwell}
C {lab_pin.sym} 710 -280 0 1 {name=l_11 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 710 -240 0 1 {name=l_12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 240 0 1 {name=l_13 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 710 280 0 1 {name=l_14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 -280 0 1 {name=l_15 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 1110 -240 0 1 {name=l_16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 240 0 1 {name=l_17 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 1110 280 0 1 {name=l_18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -200 0 0 {name=l_19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -160 0 0 {name=l_20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 300 0 0 {name=l_21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 340 0 0 {name=l_22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -100 0 0 {name=l_25 sig_type=std_logic lab=ELA}
C {lab_pin.sym} 1530 -100 0 1 {name=l_26 sig_type=std_logic lab=ELB}
C {lab_pin.sym} 1380 -20 0 0 {name=l_27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 20 0 0 {name=l_28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 720 0 1 {name=l_31 sig_type=std_logic lab=VSS}
T {cathodic: PHC closes ELB to VDD, then ELA to SINK} -200 -720 0 0 0.3 0.3 {}
T {anodic: PHA closes ELA to VDD, then ELB to SINK} -200 -680 0 0 0.3 0.3 {}
T {four equal gates, no capacitor on VWELL: the
electrode charges VWELL at the second phase} 1340 200 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_1.sym} -240 840 0 0 {name=xshort_in VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/res_high_po.sym} -100 900 0 0 {name=R W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 1010 0 0 {name=C model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_stdcells/buf_1.sym} 80 980 0 0 {name=xshort_late VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 320 900 0 0 {name=xsink_free VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 320 1060 0 0 {name=xshort_on VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -200 840 0 1 {name=l_32 sig_type=std_logic lab=short_fast}
C {lab_pin.sym} -140 900 0 0 {name=l_33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1060 0 0 {name=l_34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 980 0 1 {name=l_35 sig_type=std_logic lab=short_late}
C {lab_pin.sym} 260 880 0 0 {name=l_36 sig_type=std_logic lab=short_fast}
C {lab_pin.sym} 260 920 0 0 {name=l_37 sig_type=std_logic lab=short_late}
C {lab_pin.sym} 260 1040 0 0 {name=l_38 sig_type=std_logic lab=short_fast}
C {lab_pin.sym} 260 1080 0 0 {name=l_39 sig_type=std_logic lab=short_late}
C {lab_pin.sym} 380 900 0 1 {name=l_40 sig_type=std_logic lab=sink_free}
C {lab_pin.sym} 380 1060 0 1 {name=l_41 sig_type=std_logic lab=short_on}
C {lab_pin.sym} -120 -280 0 0 {name=l_42 sig_type=std_logic lab=sink_free}
C {lab_pin.sym} -120 -120 0 0 {name=l_43 sig_type=std_logic lab=short_on}
C {lab_pin.sym} -120 220 0 0 {name=l_44 sig_type=std_logic lab=sink_free}
C {lab_pin.sym} -120 380 0 0 {name=l_45 sig_type=std_logic lab=short_on}
T {SHORT: one gate input, then a late copy through
100 kOhm and 0.2 pF (about 15 ns). The sink side opens
on SHORT and stays open until the late copy falls. The
VDD side closes only once both are high} -340 700 0 0 0.25 0.25 {}
