v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_bias.sch : per-bit DC bias of the bank switch nodes} -360 -370 0 0 0.4 0.4 {}
T {holds A at VR while off, short L
to recharge A within the code
settle, N-well on VDD to keep the
drain junction off at the peaks} -100 -150 0 1 0.2 0.2 {}
T {pulls A to VSS while the
switch is on} -100 105 0 1 0.2 0.2 {}
T {same for B} 110 -117 0 0 0.2 0.2 {}
T {same for B} 100 105 0 0 0.2 0.2 {}
T {One instance per bit, with m equal to the bit's unit count, so the bias scales with the capacitance it sets.
VR is 2/3 VDD from the bank's bank_rail, so an off node swings about VR rather than VDD.} -360 -320 0 0 0.2 0.2 {}
N -360 -220 100 -220 {}
N -360 -160 80 -160 {}
N -360 220 80 220 {}
N -80 -60 -100 -60 {}
N -100 -60 -100 -220 {}
N -80 60 -90 60 {}
N -90 60 -90 100 {}
N -90 100 -80 100 {}
N 80 -60 100 -60 {}
N 100 -60 100 -220 {}
N 80 60 90 60 {}
N 90 60 90 100 {}
N 90 100 80 100 {}
N -80 -90 -80 -160 {}
N -80 90 -80 220 {}
N -80 -30 -80 30 {}
N 80 -90 80 -160 {}
N 80 90 80 220 {}
N 80 -30 80 30 {}
N -40 -60 40 -60 {}
N -40 60 40 60 {}
N 0 -60 0 60 {}
N 0 60 0 160 {}
N -360 160 0 160 {}
N -80 0 -360 0 {}
N 80 0 360 0 {}
C {devices/iopin.sym} -360 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 360 0 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -360 160 0 0 {name=p3 lab=SW}
C {devices/iopin.sym} -360 -160 0 1 {name=p6 lab=VR}
C {devices/iopin.sym} -360 -220 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -360 220 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 60 0 1 {name=MDA w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MDB w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -60 0 1 {name=MUA w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -60 0 0 {name=MUB w=0.15u l=0.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
