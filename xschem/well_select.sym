v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
T {VDD} -75 -27 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 13 0 0 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VWELL dir=inout}
T {VWELL} 75 -7 0 1 0.2 0.2 {}
L 7 -30 -80 -30 -60 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=ELA dir=inout}
T {ELA} -27 -57 0 0 0.2 0.2 {}
L 7 30 -80 30 -60 {}
B 5 27.5 -82.5 32.5 -77.5 {name=ELB dir=inout}
T {ELB} 33 -57 0 0 0.2 0.2 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=WAKE dir=inout}
T {WAKE} -15 43 0 0 0.2 0.2 {}
T {@symname} -75 -100 0 0 0.3 0.3 {}
T {@name} 75 65 0 1 0.25 0.25 {}
