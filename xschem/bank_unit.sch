v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_unit.sch : one switched capacitor unit of the bank} -400 -470 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=LOP}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=LON}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=SW}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {A and B are biased by the bit's own bank_bias instance.} -400 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA w=3.52e-6 l=3.84e-6 m=1 model=cap_cmim spiceprefix=X}
N 0 -30 0 -50 {lab=LOP}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l0c0 sig_type=std_logic lab=LOP}
N 0 30 0 50 {lab=A}
C {devices/lab_pin.sym} 0 50 0 0 {name=l0c1 sig_type=std_logic lab=A}
T {unit capacitor, lengthened to carry the drawn A and B load} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB w=3.52e-6 l=3.84e-6 m=1 model=cap_cmim spiceprefix=X}
N 200 -30 200 -50 {lab=LON}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l1c0 sig_type=std_logic lab=LON}
N 200 30 200 50 {lab=B}
C {devices/lab_pin.sym} 200 50 0 0 {name=l1c1 sig_type=std_logic lab=B}
T {same as CA, so the unit stays symmetric} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSW w=4u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
N 420 -30 420 -50 {lab=A}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l2D sig_type=std_logic lab=A}
N 380 0 360 0 {lab=SW}
C {devices/lab_pin.sym} 360 0 0 1 {name=l2G sig_type=std_logic lab=SW}
N 420 30 420 50 {lab=B}
C {devices/lab_pin.sym} 420 50 0 0 {name=l2S sig_type=std_logic lab=B}
N 420 0 440 0 {lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l2B sig_type=std_logic lab=VSS}
T {on-state Q above 30 against off-state capacitance} 440 45 0 0 0.2 0.2 {}
