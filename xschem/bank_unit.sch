v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_unit.sch : one switched capacitor unit of the bank} -360 -300 0 0 0.4 0.4 {}
T {unit capacitor, its length cap_l
set per bit to even out the carries
of the drawn bank (default 4.11 um,
that of bit 6)} -340 100 0 0 0.2 0.2 {}
T {same as CA, so the
unit stays symmetric} 230 100 0 0 0.2 0.2 {}
T {on-state Q above 30
against off-state
capacitance} 20 -160 0 0 0.2 0.2 {}
T {A and B are biased by the bit's own bank_bias instance.
The plate length cap_l is given per bit by the bank netlist.} -360 -240 0 0 0.2 0.2 {}
N -360 0 -210 0 {}
N 210 0 360 0 {}
N -150 0 -30 0 {}
N 30 0 150 0 {}
N -360 -110 0 -110 {}
N 0 -110 0 -40 {}
N -70 0 -70 80 {}
N -70 80 -360 80 {}
N 70 0 70 80 {}
N 70 80 360 80 {}
N 0 0 0 180 {}
N -360 180 0 180 {}
C {devices/iopin.sym} -360 0 0 1 {name=p1 lab=LOP}
C {devices/iopin.sym} 360 0 0 0 {name=p2 lab=LON}
C {devices/iopin.sym} -360 80 0 1 {name=p3 lab=A}
C {devices/iopin.sym} 360 80 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -360 -110 0 0 {name=p5 lab=SW}
C {devices/iopin.sym} -360 180 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -180 0 3 0 {name=CA w=3.52e-6 l=\{cap_l\} m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 0 1 0 {name=CB w=3.52e-6 l=\{cap_l\} m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 3 1 {name=MSW w=4u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
