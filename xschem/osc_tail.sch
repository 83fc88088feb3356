v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_tail.sch : reference diode, tail mirror and tail switch} -720 -460 0 0 0.4 0.4 {}
T {enable inverter,
keeps the EN pin
light} -700 -240 0 0 0.2 0.2 {}
T {switch driver, about
0.6 pF of switch gate
in well under 1 ns} -470 -240 0 0 0.2 0.2 {}
T {reference diode,
100 uA at 20 uA/um} -100 -60 0 0 0.2 0.2 {}
T {always-on copy of
one switch finger,
keeps the ratio} -100 160 0 0 0.2 0.2 {}
T {5.5 mA tail, 55
fingers of MREF} 340 -60 0 0 0.2 0.2 {}
T {tail switch, 55
fingers of MREP,
about 15 mV drop} 340 160 0 0 0.2 0.2 {}
T {0.6 pF, shorts the
second harmonic at
the tail} 470 110 0 0 0.2 0.2 {}
N -720 -340 640 -340 {}
N -720 300 640 300 {}
N -540 -340 -540 -150 {}
N -540 -120 -530 -120 {}
N -530 -120 -530 -160 {}
N -530 -160 -540 -160 {}
N -540 -90 -540 70 {}
N -540 100 -530 100 {}
N -530 100 -530 140 {}
N -530 140 -540 140 {}
N -540 130 -540 300 {}
N -580 -120 -600 -120 {}
N -600 -120 -600 100 {}
N -600 100 -580 100 {}
N -720 -10 -600 -10 {}
N -380 -340 -380 -150 {}
N -380 -120 -370 -120 {}
N -370 -120 -370 -160 {}
N -370 -160 -380 -160 {}
N -380 -90 -380 70 {}
N -380 100 -370 100 {}
N -370 100 -370 140 {}
N -370 140 -380 140 {}
N -380 130 -380 300 {}
N -420 -120 -440 -120 {}
N -440 -120 -440 100 {}
N -440 100 -420 100 {}
N -540 -10 -440 -10 {}
N -380 -10 -300 -10 {}
N -300 -10 -300 240 {}
N -300 240 260 240 {}
N 260 240 260 100 {}
N 260 100 280 100 {}
N -240 -260 -160 -260 {}
N -160 -260 -160 -150 {}
N -160 -200 -100 -200 {}
N -100 -200 -100 -120 {}
N -120 -120 280 -120 {}
N -160 -90 -160 70 {}
N -160 130 -160 300 {}
N -160 100 -150 100 {}
N -150 100 -150 140 {}
N -150 140 -160 140 {}
N -200 100 -220 100 {}
N -160 -120 -170 -120 {}
N -170 -120 -170 -175 {}
N 320 -150 320 -220 {}
N 320 -220 640 -220 {}
N 320 -90 320 70 {}
N 320 -120 330 -120 {}
N 330 -120 330 -175 {}
N 320 130 320 300 {}
N 320 100 330 100 {}
N 330 100 330 140 {}
N 330 140 320 140 {}
N 480 -220 480 30 {}
N 480 90 480 300 {}
C {devices/iopin.sym} 640 -220 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -240 -260 0 1 {name=p2 lab=IREF}
C {devices/ipin.sym} -720 -10 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -720 -340 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -720 300 0 1 {name=p5 lab=VSS}
C {devices/lab_wire.sym} -490 -10 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 60 240 0 0 {name=l2 sig_type=std_logic lab=ENL}
C {devices/lab_wire.sym} -160 -70 3 0 {name=l3 sig_type=std_logic lab=REPLICA}
C {devices/lab_wire.sym} 320 -60 3 0 {name=l4 sig_type=std_logic lab=SOURCE}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -120 0 0 {name=MIP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 100 0 0 {name=MIN w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -120 0 0 {name=MDP w=8u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MDN w=4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -120 0 1 {name=MREF w=5u l=0.26u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 100 0 0 {name=MREP w=4u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MTAIL w=275u l=0.26u ng=55 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MSW w=220u l=0.13u ng=55 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 60 0 0 {name=CTAIL w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -170 -175 0 0 {name=s1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 100 0 0 {name=s2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 330 -175 0 1 {name=s3 sig_type=std_logic lab=VSS}
