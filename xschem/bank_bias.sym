v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=A dir=inout}
L 4 -100 -50 -80 -50 {}
T {A} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=B dir=inout}
L 4 -100 -30 -80 -30 {}
T {B} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SW dir=in}
L 4 -100 -10 -80 -10 {}
T {SW} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VR dir=inout}
L 4 -100 10 -80 10 {}
T {VR} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDD dir=inout}
L 4 -100 30 -80 30 {}
T {VDD} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout}
L 4 -100 50 -80 50 {}
T {VSS} -75 44 0 0 0.2 0.2 {}
T {@symname} -70 -95 0 0 0.3 0.3 {}
T {@name} -70 75 0 0 0.2 0.2 {}
