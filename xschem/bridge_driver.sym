v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PH dir=inout}
T {PH} -75 -47 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -7 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 33 0 0 0.2 0.2 {}
L 7 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SINK_ON dir=inout}
T {SINK_ON} 75 -67 0 1 0.2 0.2 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SINK_OFF dir=inout}
T {SINK_OFF} 75 -27 0 1 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VDD_ON dir=inout}
T {VDD_ON} 75 13 0 1 0.2 0.2 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VDD_OFF dir=inout}
T {VDD_OFF} 75 53 0 1 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SINK_FREE dir=inout}
T {SINK_FREE} -75 -87 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SHORT_ON dir=inout}
T {SHORT_ON} -75 73 0 0 0.2 0.2 {}
T {@symname} -75 -110 0 0 0.3 0.3 {}
T {@name} 75 95 0 1 0.25 0.25 {}
