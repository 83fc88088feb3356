v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_bias.sch : per-bit DC bias of the bank switch nodes} -400 -470 0 0 0.4 0.4 {}
T {One instance per bit, with m equal to the bit's unit count, so the bias scales with the capacitance it sets.} -400 -440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=SW}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDA w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -50 {lab=A}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l0T sig_type=std_logic lab=A}
N -20 0 -40 0 {lab=SW}
C {devices/lab_pin.sym} -40 0 0 1 {name=l0G sig_type=std_logic lab=SW}
N 20 30 20 50 {lab=VSS}
C {devices/lab_pin.sym} 20 50 0 0 {name=l0S sig_type=std_logic lab=VSS}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l0B sig_type=std_logic lab=VSS}
T {pulls A to VSS while the switch is on} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MDB w=0.15u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -30 220 -50 {lab=B}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l1T sig_type=std_logic lab=B}
N 180 0 160 0 {lab=SW}
C {devices/lab_pin.sym} 160 0 0 1 {name=l1G sig_type=std_logic lab=SW}
N 220 30 220 50 {lab=VSS}
C {devices/lab_pin.sym} 220 50 0 0 {name=l1S sig_type=std_logic lab=VSS}
N 220 0 240 0 {lab=VSS}
C {devices/lab_pin.sym} 240 0 0 0 {name=l1B sig_type=std_logic lab=VSS}
T {same for B} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MUA w=0.15u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -30 420 -50 {lab=VDD}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l2T sig_type=std_logic lab=VDD}
N 380 0 360 0 {lab=SW}
C {devices/lab_pin.sym} 360 0 0 1 {name=l2G sig_type=std_logic lab=SW}
N 420 30 420 50 {lab=A}
C {devices/lab_pin.sym} 420 50 0 0 {name=l2S sig_type=std_logic lab=A}
N 420 0 440 0 {lab=VDD}
C {devices/lab_pin.sym} 440 0 0 0 {name=l2B sig_type=std_logic lab=VDD}
T {holds A at VDD while off, long L for little tank loss} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MUB w=0.15u l=2u ng=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -30 620 -50 {lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l3T sig_type=std_logic lab=VDD}
N 580 0 560 0 {lab=SW}
C {devices/lab_pin.sym} 560 0 0 1 {name=l3G sig_type=std_logic lab=SW}
N 620 30 620 50 {lab=B}
C {devices/lab_pin.sym} 620 50 0 0 {name=l3S sig_type=std_logic lab=B}
N 620 0 640 0 {lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l3B sig_type=std_logic lab=VDD}
T {same for B} 640 45 0 0 0.2 0.2 {}
