v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
T {@symname} -45 -100 0 0 0.2 0.2 {}
T {@name} -45 85 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=DIV_EN dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=IREF dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 -80 -60 -60 -60 {}
T {INP} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -26 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {OUT} 55 -46 0 1 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {DIV_EN} -55 14 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {IREF} -55 54 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {VDD} 55 -6 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {VSS} 55 34 0 1 0.15 0.15 {}
