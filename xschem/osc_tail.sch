v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_tail.sch : reference diode, tail mirror and enable switch} -400 -470 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TAIL}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=IREF}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF w=5u l=0.26u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=IREF}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0D sig_type=std_logic lab=IREF}
N -20 0 -40 0 {lab=IREF}
C {devices/lab_pin.sym} -40 0 0 1 {name=l0G sig_type=std_logic lab=IREF}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0S sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0B sig_type=std_logic lab=VSS}
T {reference diode, 100 uA at 20 uA/um} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MTAIL w=275u l=0.26u ng=55 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 220 -50 {lab=TAIL}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l1D sig_type=std_logic lab=TAIL}
N 180 0 160 0 {lab=BIAS}
C {devices/lab_pin.sym} 160 0 0 1 {name=l1G sig_type=std_logic lab=BIAS}
N 220 30 220 50 {lab=VSS}
C {devices/lab_pin.sym} 220 50 0 0 {name=l1S sig_type=std_logic lab=VSS}
N 220 0 240 0 {lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l1B sig_type=std_logic lab=VSS}
T {5.5 mA tail, 55 fingers of MREF} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPN w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 420 -50 {lab=IREF}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l2D sig_type=std_logic lab=IREF}
N 380 0 360 0 {lab=EN}
C {devices/lab_pin.sym} 360 0 0 1 {name=l2G sig_type=std_logic lab=EN}
N 420 30 420 50 {lab=BIAS}
C {devices/lab_pin.sym} 420 50 0 0 {name=l2S sig_type=std_logic lab=BIAS}
N 420 0 440 0 {lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l2B sig_type=std_logic lab=VSS}
T {gate switch, settles the tail gate in ns} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPP w=4u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -30 620 -50 {lab=IREF}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l3S sig_type=std_logic lab=IREF}
N 580 0 560 0 {lab=ENB}
C {devices/lab_pin.sym} 560 0 0 1 {name=l3G sig_type=std_logic lab=ENB}
N 620 30 620 50 {lab=BIAS}
C {devices/lab_pin.sym} 620 50 0 0 {name=l3D sig_type=std_logic lab=BIAS}
N 620 0 640 0 {lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l3B sig_type=std_logic lab=VDD}
T {gate switch, PMOS half} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MOFF w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 20 170 20 150 {lab=BIAS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l4D sig_type=std_logic lab=BIAS}
N -20 200 -40 200 {lab=ENB}
C {devices/lab_pin.sym} -40 200 0 1 {name=l4G sig_type=std_logic lab=ENB}
N 20 230 20 250 {lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l4S sig_type=std_logic lab=VSS}
N 20 200 40 200 {lab=VSS}
C {devices/lab_pin.sym} 40 200 0 0 {name=l4B sig_type=std_logic lab=VSS}
T {holds the tail gate at VSS when off} 40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MIP w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 220 170 220 150 {lab=VDD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l5S sig_type=std_logic lab=VDD}
N 180 200 160 200 {lab=EN}
C {devices/lab_pin.sym} 160 200 0 1 {name=l5G sig_type=std_logic lab=EN}
N 220 230 220 250 {lab=ENB}
C {devices/lab_pin.sym} 220 250 0 0 {name=l5D sig_type=std_logic lab=ENB}
N 220 200 240 200 {lab=VDD}
C {devices/lab_pin.sym} 240 200 0 0 {name=l5B sig_type=std_logic lab=VDD}
T {enable inverter} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIN w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 420 170 420 150 {lab=ENB}
C {devices/lab_pin.sym} 420 150 0 0 {name=l6D sig_type=std_logic lab=ENB}
N 380 200 360 200 {lab=EN}
C {devices/lab_pin.sym} 360 200 0 1 {name=l6G sig_type=std_logic lab=EN}
N 420 230 420 250 {lab=VSS}
C {devices/lab_pin.sym} 420 250 0 0 {name=l6S sig_type=std_logic lab=VSS}
N 420 200 440 200 {lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6B sig_type=std_logic lab=VSS}
T {enable inverter} 440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CTAIL w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
N 600 170 600 150 {lab=TAIL}
C {devices/lab_pin.sym} 600 150 0 0 {name=l7c0 sig_type=std_logic lab=TAIL}
N 600 230 600 250 {lab=VSS}
C {devices/lab_pin.sym} 600 250 0 0 {name=l7c1 sig_type=std_logic lab=VSS}
T {0.6 pF, shorts the second harmonic at the tail} 640 245 0 0 0.2 0.2 {}
