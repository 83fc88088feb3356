v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DB dir=in}
L 4 -100 20 -80 20 {}
T {DB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CK dir=in}
L 4 -100 40 -80 40 {}
T {CK} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CKB dir=in}
L 4 -100 60 -80 60 {}
T {CKB} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
L 4 80 0 100 0 {}
T {Q} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=out}
L 4 80 20 100 20 {}
T {QB} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=DIV_EN dir=in}
L 4 -100 80 -80 80 {}
T {DIV_EN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IREF dir=inout}
L 4 -100 100 -80 100 {}
T {IREF} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VDD dir=inout}
L 4 -100 120 -80 120 {}
T {VDD} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
L 4 -100 140 -80 140 {}
T {VSS} -75 134 0 0 0.2 0.2 {}
T {@symname} -40 165 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {Q follows D while CK is above CKB} -80 190 0 0 0.15 0.15 {}
T {CK, CKB: AC coupled, any common mode} -80 205 0 0 0.15 0.15 {}
T {DIV_EN: CMOS, high turns the tails on} -80 220 0 0 0.15 0.15 {}
