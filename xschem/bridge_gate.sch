v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -30 220 -80 {lab=A}
N 380 -30 380 -80 {lab=A}
N 220 -80 300 -80 {lab=A}
N 300 -80 380 -80 {lab=A}
N 300 -80 300 -120 {lab=A}
N 220 30 220 80 {lab=B}
N 380 30 380 80 {lab=B}
N 220 80 300 80 {lab=B}
N 300 80 380 80 {lab=B}
N 300 80 300 120 {lab=B}
N 220 0 260 0 {lab=VSS}
N 380 0 340 0 {lab=VWELL}
N -200 0 -140 0 {lab=ON}
N -140 0 180 0 {lab=ON}
N -140 0 -140 200 {lab=ON}
N -140 200 -80 200 {lab=ON}
N -200 240 -80 240 {lab=OFF}
N 80 220 480 200 {lab=gate_p}
N 480 200 480 0 {lab=gate_p}
N 480 0 420 0 {lab=gate_p}
N 0 160 0 140 {lab=VWELL}
N 0 280 0 300 {lab=VSS}
N -200 340 -140 340 {lab=VWELL}
N -200 380 -140 380 {lab=VSS}
C {iopin.sym} -200 0 0 1 {name=p_on lab=ON}
C {iopin.sym} -200 240 0 1 {name=p_off lab=OFF}
C {iopin.sym} -200 340 0 1 {name=p_vwell lab=VWELL}
C {iopin.sym} -200 380 0 1 {name=p_vss lab=VSS}
C {iopin.sym} -200 420 0 1 {name=p_vdd lab=VDD}
C {lab_pin.sym} -40 160 0 0 {name=l_vdd sig_type=std_logic lab=VDD}
C {iopin.sym} 300 -120 0 0 {name=p_a lab=A}
C {iopin.sym} 300 120 0 0 {name=p_b lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MN L=0.5 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 1 {name=MP L=0.5 W=40 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {xschem/level_shifter.sym} 0 220 0 0 {name=xshift}
C {lab_pin.sym} 260 0 0 0 {name=l_5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l_6 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 0 140 0 0 {name=l_9 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} 0 300 0 0 {name=l_10 sig_type=std_logic lab=VSS}
T {W 20 L 0.5: sink side works as a
follower from VDD, so wider adds
SINK capacitance and little else} 20 -60 0 0 0.22 0.22 {}
T {W 40 L 0.5: 0.58 kOhm at 1.62 V
(ss), 58 mV at 100 uA on the
VDD side, and carries the sink
side while it is above VDD} 500 -60 0 0 0.22 0.22 {}
T {PMOS gate swings VSS to VWELL} 120 250 0 0 0.22 0.22 {}
C {lab_pin.sym} -140 340 0 1 {name=l_15 sig_type=std_logic lab=VWELL}
C {lab_pin.sym} -140 380 0 1 {name=l_17 sig_type=std_logic lab=VSS}
