v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_rail.sch : off-state rail VR of the bank unit nodes} -360 -300 0 0 0.4 0.4 {}
T {Three equal diodes in series, each in its own N-well on its source, so VR is 2/3 VDD at every corner.} -360 -260 0 0 0.2 0.2 {}
T {VDD to VR, w 4 um for 0.6 MOhm
at VR when slow and cold} -60 -140 0 1 0.2 0.2 {}
T {VR to MID, same as MP0} -60 -20 0 1 0.2 0.2 {}
T {MID to VSS, same as MP0} -60 100 0 1 0.2 0.2 {}
T {about 10 pF, holds VR while
the off nodes swing about it} 320 40 0 0 0.2 0.2 {}
N -360 -200 20 -200 {}
N 20 -200 20 -150 {}
N 20 -120 40 -120 {}
N 40 -120 40 -170 {}
N 40 -170 20 -170 {}
N -20 -120 -40 -120 {}
N -40 -120 -40 -60 {}
N -40 -60 20 -60 {}
N 20 -90 20 -30 {}
N 20 0 40 0 {}
N 40 0 40 -45 {}
N 40 -45 20 -45 {}
N -20 0 -40 0 {}
N -40 0 -40 60 {}
N -40 60 20 60 {}
N 20 30 20 90 {}
N 20 120 40 120 {}
N 40 120 40 75 {}
N 40 75 20 75 {}
N -20 120 -40 120 {}
N -40 120 -40 180 {}
N -40 180 20 180 {}
N 20 150 20 220 {}
N -360 220 300 220 {}
N 20 -60 360 -60 {}
N 220 60 180 60 {}
N 180 60 180 -60 {}
N 260 30 300 30 {}
N 300 30 300 220 {}
N 260 60 300 60 {}
N 260 90 260 220 {}
C {devices/iopin.sym} -360 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 360 -60 0 0 {name=p2 lab=VR}
C {devices/iopin.sym} -360 220 0 1 {name=p3 lab=VSS}
C {devices/lab_wire.sym} 20 45 3 0 {name=l1 sig_type=std_logic lab=MID}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP0 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP2 w=4u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MC w=18u l=7.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
