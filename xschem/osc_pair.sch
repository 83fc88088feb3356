v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_pair.sch : cross-coupled NMOS pair} -400 -470 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=LOP}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=LON}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=TAIL}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=160u l=0.13u ng=80 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=LOP}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0D sig_type=std_logic lab=LOP}
N -20 0 -40 0 {lab=LON}
C {devices/lab_pin.sym} -40 0 0 1 {name=l0G sig_type=std_logic lab=LON}
N 20 30 20 50 {lab=TAIL}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0S sig_type=std_logic lab=TAIL}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0B sig_type=std_logic lab=VSS}
T {160 um, 2 um fingers: loop gain above 2 at code 127 when slow and hot, low Vgs lifts the tail Vds} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 w=160u l=0.13u ng=80 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 220 -50 {lab=LON}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l1D sig_type=std_logic lab=LON}
N 180 0 160 0 {lab=LOP}
C {devices/lab_pin.sym} 160 0 0 1 {name=l1G sig_type=std_logic lab=LOP}
N 220 30 220 50 {lab=TAIL}
C {devices/lab_pin.sym} 220 50 0 0 {name=l1S sig_type=std_logic lab=TAIL}
N 220 0 240 0 {lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l1B sig_type=std_logic lab=VSS}
T {matched to M1} 240 45 0 0 0.2 0.2 {}
