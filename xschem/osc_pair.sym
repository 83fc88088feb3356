v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=LOP dir=inout}
L 4 -100 -30 -80 -30 {}
T {LOP} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LON dir=inout}
L 4 -100 -10 -80 -10 {}
T {LON} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TAIL dir=inout}
L 4 -100 10 -80 10 {}
T {TAIL} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
T {@symname} -70 -75 0 0 0.3 0.3 {}
T {@name} -70 55 0 0 0.2 0.2 {}
