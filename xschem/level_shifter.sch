v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -140 120 -140 {lab=VWELL}
N 120 -140 160 -140 {lab=VWELL}
N 160 -140 280 -140 {lab=VWELL}
N 280 -140 320 -140 {lab=VWELL}
N 320 -140 380 -140 {lab=VWELL}
N 120 -110 120 -140 {lab=VWELL}
N 320 -110 320 -140 {lab=VWELL}
N 120 -80 160 -80 {lab=VWELL}
N 160 -80 160 -140 {lab=VWELL}
N 320 -80 280 -80 {lab=VWELL}
N 280 -80 280 -140 {lab=VWELL}
N 60 220 120 220 {lab=VSS}
N 120 220 160 220 {lab=VSS}
N 160 220 280 220 {lab=VSS}
N 280 220 320 220 {lab=VSS}
N 320 220 380 220 {lab=VSS}
N 120 190 120 220 {lab=VSS}
N 320 190 320 220 {lab=VSS}
N 120 80 160 80 {lab=VSS}
N 120 160 160 160 {lab=VSS}
N 160 80 160 160 {lab=VSS}
N 160 160 160 220 {lab=VSS}
N 320 80 280 80 {lab=VSS}
N 320 160 280 160 {lab=VSS}
N 280 80 280 160 {lab=VSS}
N 280 160 280 220 {lab=VSS}
N 120 -50 120 -20 {lab=OUT}
N 120 -20 120 20 {lab=OUT}
N 120 20 120 50 {lab=OUT}
N 320 -50 320 -40 {lab=OUTB}
N 320 -40 320 -10 {lab=OUTB}
N 320 -10 320 10 {lab=OUTB}
N 320 10 320 50 {lab=OUTB}
N 80 -80 60 -80 {lab=OUTB}
N 60 -80 60 -40 {lab=OUTB}
N 60 -40 320 -40 {lab=OUTB}
N 360 -80 380 -80 {lab=OUT}
N 380 -80 380 -20 {lab=OUT}
N 380 -20 120 -20 {lab=OUT}
N 120 20 420 20 {lab=OUT}
N 120 110 120 130 {lab=pull}
N 320 110 320 130 {lab=pullb}
N 80 80 20 80 {lab=VDD}
N 360 80 400 80 {lab=VDD}
N 80 160 20 160 {lab=IN}
N 360 160 420 160 {lab=INB}
C {iopin.sym} 20 160 0 1 {name=p_in lab=IN}
C {iopin.sym} 420 160 0 0 {name=p_inb lab=INB}
C {iopin.sym} 420 20 0 0 {name=p_out lab=OUT}
C {iopin.sym} 60 -140 0 1 {name=p_vwell lab=VWELL}
C {iopin.sym} 60 220 0 1 {name=p_vss lab=VSS}
C {iopin.sym} 20 80 0 1 {name=p_vdd lab=VDD}
C {lab_pin.sym} 400 80 0 1 {name=l_vdd sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -80 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -80 0 1 {name=MP2 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 80 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 80 0 1 {name=MC2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 160 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 160 0 1 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 1 L 2: weak, so the
NMOS wins at 1.62 V
with VWELL at 3.9 V} 170 -230 0 0 0.25 0.25 {}
T {gates on VDD: hold the pull-down
drains below VDD, so VWELL steps
do not couple into the 1.8 V drivers} 420 60 0 0 0.25 0.25 {}
T {W 4: pulls a 40 um
gate down in 1 ns} 170 250 0 0 0.25 0.25 {}
