v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -60 60 -60 {lab=PH}
N 60 -60 390 -60 {lab=PH}
N 390 -60 390 40 {lab=PH}
N 390 40 420 40 {lab=PH}
N 60 -60 60 10 {lab=PH}
N 390 40 390 160 {lab=PH}
N 390 160 420 160 {lab=PH}
N 40 40 20 40 {lab=VSS}
N 60 70 60 120 {lab=slow}
N 60 120 140 120 {lab=slow}
N 140 120 200 120 {lab=slow}
N 140 180 140 200 {lab=VSS}
N 280 120 360 120 {lab=late}
N 360 120 360 0 {lab=late}
N 360 0 420 0 {lab=late}
N 360 120 360 200 {lab=late}
N 360 200 420 200 {lab=late}
N 540 0 580 0 {lab=SINK_OFF}
N 580 0 620 0 {lab=SINK_OFF}
N 580 0 580 60 {lab=SINK_OFF}
N 580 60 760 60 {lab=SINK_OFF}
N 700 0 760 0 {lab=SINK_ON}
N 540 200 580 200 {lab=VDD_OFF}
N 580 200 620 200 {lab=VDD_OFF}
N 580 200 580 260 {lab=VDD_OFF}
N 580 260 760 260 {lab=VDD_OFF}
N 700 200 760 200 {lab=VDD_ON}
C {iopin.sym} -40 -60 0 1 {name=p_ph lab=PH}
C {iopin.sym} -40 300 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -40 340 0 1 {name=p_vss lab=VSS}
C {iopin.sym} 760 0 0 0 {name=p_sink_on lab=SINK_ON}
C {iopin.sym} 760 60 0 0 {name=p_sink_off lab=SINK_OFF}
C {iopin.sym} 760 200 0 0 {name=p_vdd_on lab=VDD_ON}
C {iopin.sym} 760 260 0 0 {name=p_vdd_off lab=VDD_OFF}
C {iopin.sym} -40 380 0 1 {name=p_sink_free lab=SINK_FREE}
C {iopin.sym} -40 420 0 1 {name=p_short_on lab=SHORT_ON}
C {sky130_fd_pr/res_high_po.sym} 60 40 0 0 {name=R W=0.35 L=107 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 150 0 0 {name=C model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_stdcells/buf_1.sym} 240 120 0 0 {name=xlate VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand3_1.sym} 480 0 0 0 {name=xsink VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor3_1.sym} 480 200 0 0 {name=xvdd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 660 0 0 0 {name=xsink_on VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_4.sym} 660 200 0 0 {name=xvdd_on VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 20 40 0 0 {name=l_8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 200 0 0 {name=l_9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -40 0 0 {name=l_10 sig_type=std_logic lab=SINK_FREE}
C {lab_pin.sym} 420 240 0 0 {name=l_11 sig_type=std_logic lab=SHORT_ON}
T {100 kOhm and 0.2 pF: about 15 ns from
PH to late, the break-before-make
separation. An RC keeps the 1.8 V
nodes inside the rails, where long-L
inverters kicked them 0.66 V past} -60 -200 0 0 0.22 0.22 {}
T {SINK_FREE and SHORT_ON take the
inputs next to the output, so the stack
node that they leave floating starts
near the output and is not kicked
past a rail} 420 320 0 0 0.22 0.22 {}
T {sink side: PH and late, unless SHORT or its late copy} 420 -80 0 0 0.22 0.22 {}
T {VDD side: PH or late, or SHORT and its late copy} 420 280 0 0 0.22 0.22 {}
