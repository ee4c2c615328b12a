v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
T {IN} -55 -27 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INB dir=inout}
T {INB} -55 13 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
T {OUT} 55 -7 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VWELL dir=inout}
T {VWELL} 3 -37 0 0 0.2 0.2 {}
L 7 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 3 23 0 0 0.2 0.2 {}
L 7 -40 -60 -40 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
T {VDD} -37 -37 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.3 0.3 {}
T {@name} 55 65 0 1 0.25 0.25 {}
