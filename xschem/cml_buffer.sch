v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_buffer : tank buffer behind a capacitive divider} -1100 -780 0 0 0.5 0.5 {}
T {divider top, 97 fF, gate
at about half the tank
swing} -720 -380 0 0 0.2 0.2 {}
T {divider top,
97 fF} 660 -260 0 0 0.2 0.2 {}
T {divider bottom, 59 fF
plus the pair gate} -450 -140 0 0 0.2 0.2 {}
T {divider bottom,
59 fF} 330 -140 0 0 0.2 0.2 {}
T {gate bias, 9.9 k,
far above the
divider reactance} -290 -170 0 0 0.2 0.2 {}
T {gate bias,
9.9 k} 200 -170 0 0 0.2 0.2 {}
T {bias divider,
2.4 k} -880 -190 0 0 0.2 0.2 {}
T {bias divider,
33.5 k, VB near
0.93 VDD, lifts the
tail above its
switch drop} -880 -60 0 0 0.2 0.2 {}
T {opens the
divider when
disabled} -580 80 0 0 0.2 0.2 {}
T {load, 346 ohm for
0.45 V at 1.3 mA} -400 -600 0 0 0.2 0.2 {}
T {load} 300 -600 0 0 0.2 0.2 {}
T {pair, wide for
a low Vgs,
tail headroom} -370 -380 0 0 0.2 0.2 {}
T {pair} 250 -380 0 0 0.2 0.2 {}
T {tail, 15 x 5 um
fingers as the IREF
diode, 1.5 mA} 100 30 0 0 0.2 0.2 {}
T {tail switch, 15 fingers
of the core's replica,
same current density} 100 190 0 0 0.2 0.2 {}
T {enable
inverter} -1050 130 0 0 0.2 0.2 {}
T {switch
driver} -860 130 0 0 0.2 0.2 {}
N -1100 -680 760 -680 {}
N -1100 560 760 560 {}
N -150 -680 -150 -570 {}
N -150 -510 -150 -310 {}
N -150 -280 -140 -280 {}
N -140 -280 -140 -330 {}
N -150 -250 -150 -220 {}
N 150 -680 150 -570 {}
N 150 -510 150 -310 {}
N 150 -280 140 -280 {}
N 140 -280 140 -330 {}
N 150 -250 150 -220 {}
N -150 -220 150 -220 {}
N -150 -460 760 -460 {}
N 150 -430 760 -430 {}
N 0 -220 0 10 {}
N 0 40 10 40 {}
N 10 40 10 -10 {}
N 0 70 0 170 {}
N 0 200 10 200 {}
N 10 200 10 240 {}
N 10 240 0 240 {}
N 0 230 0 560 {}
N -1100 40 -40 40 {}
N -1100 -280 -590 -280 {}
N -530 -280 -190 -280 {}
N -460 -280 -460 -250 {}
N -460 -190 -460 -170 {}
N -300 -280 -300 -260 {}
N -300 -200 -300 -100 {}
N 590 -280 640 -280 {}
N 640 -280 640 480 {}
N 640 480 -1100 480 {}
N 530 -280 190 -280 {}
N 460 -280 460 -250 {}
N 460 -190 460 -170 {}
N 300 -280 300 -260 {}
N 300 -200 300 -100 {}
N -700 -100 300 -100 {}
N -700 -140 -700 -100 {}
N -700 -100 -700 -70 {}
N -700 -10 -700 70 {}
N -700 100 -690 100 {}
N -690 100 -690 140 {}
N -690 140 -700 140 {}
N -700 130 -700 160 {}
N -1060 300 -1060 100 {}
N -1060 100 -740 100 {}
N -1100 300 -1000 300 {}
N -980 240 -1000 240 {}
N -1000 240 -1000 360 {}
N -1000 360 -980 360 {}
N -940 270 -940 330 {}
N -940 210 -940 170 {}
N -940 390 -940 430 {}
N -940 240 -930 240 {}
N -930 240 -930 200 {}
N -930 200 -940 200 {}
N -940 360 -930 360 {}
N -930 360 -930 400 {}
N -930 400 -940 400 {}
N -840 240 -860 240 {}
N -860 240 -860 360 {}
N -860 360 -840 360 {}
N -800 270 -800 330 {}
N -800 210 -800 170 {}
N -800 390 -800 430 {}
N -800 240 -790 240 {}
N -790 240 -790 200 {}
N -790 200 -800 200 {}
N -800 360 -790 360 {}
N -790 360 -790 400 {}
N -790 400 -800 400 {}
N -940 300 -860 300 {}
N -800 300 -760 300 {}
N -760 300 -760 200 {}
N -760 200 -40 200 {}
C {devices/ipin.sym} -1100 -280 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -1100 480 0 0 {name=p1 lab=INN}
C {devices/opin.sym} 760 -430 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} 760 -460 0 0 {name=p3 lab=OUTN}
C {devices/ipin.sym} -1100 300 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -1100 40 0 1 {name=p5 lab=IREF}
C {devices/iopin.sym} -1100 -680 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -1100 560 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} -150 -540 0 0 {name=R1
w=2e-6
l=2.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 150 -540 0 1 {name=R2
w=2e-6
l=2.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 -280 0 0 {name=M1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 170 -280 0 1 {name=M2
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MT
l=0.26u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MSW
l=0.13u
w=60u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -560 -280 3 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 -220 0 0 {name=C3
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 -230 2 1 {name=R3
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 560 -280 1 0 {name=C2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -220 0 1 {name=C4
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -230 2 0 {name=R4
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -700 -170 0 0 {name=R5
w=0.5e-6
l=4.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -700 -40 0 0 {name=R6
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 100 0 0 {name=MS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 240 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 360 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 240 0 0 {name=MDP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 360 0 0 {name=MDN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -140 -330 0 1 {name=s1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 -330 0 0 {name=s2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10 -10 0 1 {name=s3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 0 90 3 0 {name=l1 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} -460 -170 0 0 {name=s4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -170 0 1 {name=s5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -700 -200 0 0 {name=s6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -700 160 0 0 {name=s7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -940 170 0 1 {name=s8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -940 430 0 1 {name=s9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -800 170 0 1 {name=s10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -800 430 0 1 {name=s11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -900 300 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} -400 200 0 0 {name=l3 sig_type=std_logic lab=ENL}
