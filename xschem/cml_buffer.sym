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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
L 4 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 4 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
L 4 -100 40 -80 40 {}
T {EN} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IREF dir=inout}
L 4 -100 60 -80 60 {}
T {IREF} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
L 4 -100 80 -80 80 {}
T {VDD} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
L 4 -100 100 -80 100 {}
T {VSS} -75 94 0 0 0.2 0.2 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -80 -40 0 0 0.2 0.2 {}
T {INP, INN: tank nodes, divider inside} -80 150 0 0 0.15 0.15 {}
T {EN: CMOS, high turns the tail on} -80 165 0 0 0.15 0.15 {}
T {IREF: 100 uA mirror reference} -80 180 0 0 0.15 0.15 {}
