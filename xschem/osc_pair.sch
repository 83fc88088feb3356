v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_pair.sch : cross-coupled NMOS pair} -420 -220 0 0 0.4 0.4 {}
T {160 um, 2 um fingers: loop gain
above 2 at code 127 when slow and
hot, low Vgs lifts the tail Vds} -130 45 0 1 0.2 0.2 {}
T {matched to M1} 130 45 0 0 0.2 0.2 {}
N -100 -30 -100 -120 {}
N 100 -30 100 -120 {}
N -200 -120 -100 -120 {}
N 100 -120 200 -120 {}
N -60 0 -40 0 {}
N -40 0 40 -60 {}
N 40 -60 100 -60 {}
N 60 0 40 0 {}
N 40 0 -40 -60 {}
N -40 -60 -100 -60 {}
N -100 30 -100 60 {}
N -100 60 100 60 {}
N 100 60 100 30 {}
N 0 60 0 100 {}
N 0 100 20 100 {}
N -100 0 -110 0 {}
N -110 0 -110 140 {}
N 100 0 110 0 {}
N 110 0 110 140 {}
N -200 140 110 140 {}
C {devices/iopin.sym} -200 -120 0 1 {name=p1 lab=LOP}
C {devices/iopin.sym} 200 -120 0 0 {name=p2 lab=LON}
C {devices/iopin.sym} 20 100 0 0 {name=p3 lab=TAIL}
C {devices/iopin.sym} -200 140 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 0 0 1 {name=M1 w=160u l=0.13u ng=80 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=M2 w=160u l=0.13u ng=80 model=sg13_lv_nmos spiceprefix=X}
