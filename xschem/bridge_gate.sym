v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=ON dir=inout}
T {ON} -65 -27 0 0 0.2 0.2 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=OFF dir=inout}
T {OFF} -65 13 0 0 0.2 0.2 {}
L 7 90 -20 70 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=VWELL dir=inout}
T {VWELL} 65 -27 0 1 0.2 0.2 {}
L 7 90 20 70 20 {}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
T {VSS} 65 13 0 1 0.2 0.2 {}
L 7 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=A dir=inout}
T {A} 3 -47 0 0 0.2 0.2 {}
L 7 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=B dir=inout}
T {B} 3 33 0 0 0.2 0.2 {}
L 7 -40 -70 -40 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDD dir=inout}
T {VDD} -37 -47 0 0 0.2 0.2 {}
T {@symname} -65 -90 0 0 0.3 0.3 {}
T {@name} 65 75 0 1 0.25 0.25 {}
