v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_buffer : tank buffer behind a capacitive divider} 0 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p0 lab=INP}
C {devices/ipin.sym} -200 -170 0 0 {name=p1 lab=INN}
C {devices/opin.sym} -200 -140 0 0 {name=p2 lab=OUTP}
C {devices/opin.sym} -200 -110 0 0 {name=p3 lab=OUTN}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -200 -50 0 0 {name=p5 lab=IREF}
C {devices/iopin.sym} -200 -20 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 10 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=GP}
T {divider top, 97 fF, gate at about half the tank swing} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l2 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 30 0 0 {name=l3 sig_type=std_logic lab=GN}
T {divider top, 97 fF} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l4 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {divider bottom, 59 fF plus the pair gate} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C4
model=cap_cmim
w=6.2e-6
l=6.2e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {divider bottom, 59 fF} 1040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R3
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l8 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l9 sig_type=std_logic lab=GP}
T {gate bias, 9.9 k, far above the divider reactance} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R4
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l10 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l11 sig_type=std_logic lab=GN}
T {gate bias, 9.9 k} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l12 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 260 0 1 {name=l13 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 290 0 0 {name=l14 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 220 260 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {pair, wide for a low Vgs, tail headroom} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M2
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l16 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 260 0 1 {name=l17 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 520 290 0 0 {name=l18 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 520 260 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {pair} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=R1
w=2e-6
l=2.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 290 0 0 {name=l21 sig_type=std_logic lab=OUTN}
T {load, 346 ohm for 0.45 V at 1.3 mA} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 260 0 0 {name=R2
w=2e-6
l=2.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l23 sig_type=std_logic lab=OUTP}
T {load} 1040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MT
l=0.26u
w=75u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l24 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {tail, 15 x 5 um fingers as the IREF diode, 1.5 mA} 1340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 260 0 0 {name=C5
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l28 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {holds the tail gate against 2f ripple} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=R5
w=0.5e-6
l=7.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 490 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 550 0 0 {name=l31 sig_type=std_logic lab=VB}
T {bias divider, 4.1 k} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 520 0 0 {name=R6
w=0.5e-6
l=65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 490 0 0 {name=l32 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 500 550 0 0 {name=l33 sig_type=std_logic lab=BOT}
T {bias divider, 33.5 k, VB near 0.89 VDD} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l34 sig_type=std_logic lab=BOT}
C {devices/lab_pin.sym} 780 520 0 1 {name=l35 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 550 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 520 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {opens the divider when disabled} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {enable inverter} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l43 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {enable inverter} 1340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MGN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l47 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l48 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {IREF pass gate} 1640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MGP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 780 0 1 {name=l51 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 810 0 0 {name=l52 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 780 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {IREF pass gate, PMOS side passes IREF near VDD/2} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 750 0 0 {name=l54 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 480 780 0 1 {name=l55 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 520 810 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 780 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {tail gate to VSS when disabled} 440 840 0 0 0.2 0.2 {}
