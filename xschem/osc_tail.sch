v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_tail.sch : reference diode, tail mirror and enable switch} -700 -420 0 0 0.4 0.4 {}
T {reference diode, 100 uA at
20 uA/um} -520 105 0 0 0.2 0.2 {}
T {enable inverter} -320 -187 0 0 0.2 0.2 {}
T {enable inverter} -320 125 0 0 0.2 0.2 {}
T {gate switch, PMOS half} -160 -80 0 0 0.2 0.2 {}
T {gate switch, settles the
tail gate in ns} 130 -200 0 0 0.2 0.2 {}
T {holds the tail gate at
VSS when off} -60 85 0 0 0.2 0.2 {}
T {5.5 mA tail, 55
fingers of MREF} 340 105 0 0 0.2 0.2 {}
T {0.6 pF, shorts the
second harmonic at
the tail} 480 110 0 0 0.2 0.2 {}
N -700 -320 -340 -320 {}
N -700 260 460 260 {}
N -540 60 -530 60 {}
N -530 60 -530 100 {}
N -530 100 -540 100 {}
N -700 -220 60 -220 {}
N -540 -220 -540 30 {}
N -580 60 -600 60 {}
N -600 60 -600 0 {}
N -600 0 -540 0 {}
N -540 90 -540 260 {}
N -340 -130 -330 -130 {}
N -330 -130 -330 -170 {}
N -330 -170 -340 -170 {}
N -340 80 -330 80 {}
N -330 80 -330 120 {}
N -330 120 -340 120 {}
N -380 -130 -400 -130 {}
N -400 -130 -400 80 {}
N -400 80 -380 80 {}
N -700 -20 -400 -20 {}
N -340 -100 -340 50 {}
N -340 -160 -340 -320 {}
N -340 110 -340 260 {}
N -180 -150 -180 -220 {}
N 60 -150 60 -220 {}
N -180 -90 -180 -50 {}
N -180 -50 60 -50 {}
N 60 -50 60 -90 {}
N -340 -20 -260 -20 {}
N -220 -120 -260 -120 {}
N -260 -120 -260 40 {}
N -180 -120 -170 -120 {}
N -170 -120 -170 -175 {}
N 60 -120 50 -120 {}
N 50 -120 50 -175 {}
N -80 40 -70 40 {}
N -70 40 -70 80 {}
N -70 80 -80 80 {}
N -80 -50 -80 10 {}
N -260 40 -120 40 {}
N -80 70 -80 260 {}
N -380 80 -400 80 {}
N -400 80 -400 200 {}
N -400 200 140 200 {}
N 140 200 140 -120 {}
N 140 -120 100 -120 {}
N 320 60 330 60 {}
N 330 60 330 100 {}
N 330 100 320 100 {}
N 60 -50 260 -50 {}
N 260 -50 260 60 {}
N 260 60 280 60 {}
N 320 90 320 260 {}
N 320 30 320 -20 {}
N 320 -20 460 -20 {}
N 460 -20 460 30 {}
N 460 90 460 260 {}
N 460 -20 580 -20 {}
C {devices/iopin.sym} 580 -20 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -700 -220 0 1 {name=p2 lab=IREF}
C {devices/ipin.sym} -700 -20 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -700 -320 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 260 0 1 {name=p5 lab=VSS}
C {devices/lab_wire.sym} 200 -50 0 0 {name=l1 sig_type=std_logic lab=BIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 60 0 0 {name=MREF w=5u l=0.26u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MTAIL w=275u l=0.26u ng=55 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -120 0 1 {name=MPN w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=MPP w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 40 0 0 {name=MOFF w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -130 0 0 {name=MIP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 80 0 0 {name=MIN w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=CTAIL w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} -170 -175 0 1 {name=s1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 50 -175 0 0 {name=s2 sig_type=std_logic lab=VSS}
