v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_buffer : tank buffer behind a capacitive divider} -1080 -700 0 0 0.5 0.5 {}
T {divider top, 97 fF, gate
at about half the tank
swing} -900 -380 0 0 0.2 0.2 {}
T {divider top,
97 fF} -1040 -126 0 0 0.2 0.2 {}
T {gate bias, 9.9 k,
far above the
divider reactance} -720 -360 0 0 0.2 0.2 {}
T {gate bias,
9.9 k} -640 -60 0 0 0.2 0.2 {}
T {bias divider,
4.1 k} -420 -470 0 1 0.2 0.2 {}
T {bias divider,
33.5 k, VB
near 0.89 VDD} -420 -26 0 1 0.2 0.2 {}
T {pair, wide for
a low Vgs,
tail headroom} -380 -340 0 0 0.2 0.2 {}
T {pair} 40 -280 0 0 0.2 0.2 {}
T {load, 346 ohm for
0.45 V at 1.3 mA} -210 -530 0 0 0.2 0.2 {}
T {load} 0 -530 0 0 0.2 0.2 {}
T {tail, 15 x 5 um
fingers as the IREF
diode, 1.5 mA} -100 65 0 0 0.2 0.2 {}
T {divider bottom,
59 fF} 80 70 0 0 0.2 0.2 {}
T {divider bottom, 59 fF
plus the pair gate} -290 -126 0 0 0.2 0.2 {}
T {enable
inverter} -1060 40 0 0 0.2 0.2 {}
T {enable
inverter} -1060 280 0 0 0.2 0.2 {}
T {IREF pass gate, PMOS side
passes IREF near VDD/2} -750 -40 0 0 0.2 0.2 {}
T {IREF pass
gate} -520 40 0 0 0.2 0.2 {}
T {tail gate to VSS
when disabled} -740 345 0 0 0.2 0.2 {}
T {opens the
divider when
disabled} -380 180 0 0 0.2 0.2 {}
T {holds the tail
gate against 2f
ripple} -240 300 0 0 0.2 0.2 {}
N -1080 -600 -20 -600 {}
N -1080 460 60 460 {}
N -1080 -240 -850 -240 {}
N -1080 -80 -850 -80 {}
N -700 -180 -700 -160 {}
N -700 -160 -400 -160 {}
N -620 -100 -620 -80 {}
N -400 -470 -400 -600 {}
N -400 -410 -400 -160 {}
N -400 -160 -400 -10 {}
N -220 -240 -210 -240 {}
N -210 -240 -210 -285 {}
N -20 -240 -30 -240 {}
N -30 -240 -30 -285 {}
N -220 -450 -220 -600 {}
N -20 -450 -20 -600 {}
N -220 -390 -220 -270 {}
N -20 -390 -20 -270 {}
N -20 -350 340 -350 {}
N -220 -320 340 -320 {}
N -790 -240 -260 -240 {}
N -220 -210 -220 -170 {}
N -220 -170 -20 -170 {}
N -20 -170 -20 -210 {}
N -120 20 -110 20 {}
N -110 20 -110 60 {}
N -110 60 -120 60 {}
N -120 -170 -120 -10 {}
N -120 50 -120 460 {}
N -790 -80 60 -80 {}
N 60 -80 60 -240 {}
N 60 -240 20 -240 {}
N 60 -80 60 -10 {}
N 60 50 60 460 {}
N -300 -200 -300 -240 {}
N -300 -140 -300 460 {}
N -920 80 -910 80 {}
N -910 80 -910 40 {}
N -910 40 -920 40 {}
N -920 240 -910 240 {}
N -910 240 -910 280 {}
N -910 280 -920 280 {}
N -960 80 -980 80 {}
N -980 80 -980 160 {}
N -980 160 -980 240 {}
N -980 240 -960 240 {}
N -1080 160 -980 160 {}
N -920 110 -920 210 {}
N -920 50 -920 -600 {}
N -920 270 -920 460 {}
N -760 80 -750 80 {}
N -750 80 -750 135 {}
N -560 80 -570 80 {}
N -570 80 -570 35 {}
N -1080 0 -560 0 {}
N -760 50 -760 0 {}
N -560 50 -560 0 {}
N -760 110 -760 190 {}
N -760 190 -560 190 {}
N -560 190 -560 110 {}
N -920 160 -840 160 {}
N -840 160 -840 80 {}
N -840 80 -800 80 {}
N -760 300 -750 300 {}
N -750 300 -750 340 {}
N -750 340 -760 340 {}
N -760 270 -760 190 {}
N -840 160 -840 300 {}
N -840 300 -800 300 {}
N -760 330 -760 460 {}
N -400 120 -390 120 {}
N -390 120 -390 160 {}
N -390 160 -400 160 {}
N -400 50 -400 90 {}
N -400 150 -400 460 {}
N -980 240 -980 400 {}
N -980 400 -470 400 {}
N -470 400 -470 120 {}
N -470 120 -470 80 {}
N -470 80 -520 80 {}
N -470 120 -440 120 {}
N -560 190 -180 190 {}
N -180 190 -180 20 {}
N -180 20 -160 20 {}
N -260 190 -260 230 {}
N -260 290 -260 460 {}
C {devices/ipin.sym} -1080 -240 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -1080 -80 0 0 {name=p1 lab=INN}
C {devices/opin.sym} 340 -350 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} 340 -320 0 0 {name=p3 lab=OUTN}
C {devices/ipin.sym} -1080 160 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -1080 0 0 1 {name=p5 lab=IREF}
C {devices/iopin.sym} -1080 -600 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -1080 460 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -820 -240 3 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -820 -80 3 0 {name=C2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -170 0 0 {name=C3
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 20 0 0 {name=C4
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -700 -210 2 0 {name=R3
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -620 -130 0 0 {name=R4
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -240 0 0 {name=M1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 1 {name=M2
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -220 -420 0 0 {name=R1
w=2e-6
l=2.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -20 -420 0 0 {name=R2
w=2e-6
l=2.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 20 0 0 {name=MT
l=0.26u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 260 0 0 {name=C5
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 -440 0 0 {name=R5
w=0.5e-6
l=7.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -400 20 0 0 {name=R6
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 120 0 0 {name=MS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 80 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 240 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 80 0 1 {name=MGN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 80 0 0 {name=MGP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 300 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -210 -285 0 1 {name=s1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -30 -285 0 0 {name=s2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -750 135 0 1 {name=s3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -570 35 0 0 {name=s4 sig_type=std_logic lab=VSS}
