v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos : CML divide-by-4 output to CMOS clock} -200 -480 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 3 0 {name=p1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 1 0 {name=p3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 0 2 0 {name=p4 sig_type=std_logic lab=VSS}
T {M1: input pair, wide for a low Vgs, so the tail keeps 50 mV of headroom at slow} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 3 0 {name=p5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 30 1 0 {name=p7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 0 2 0 {name=p8 sig_type=std_logic lab=VSS}
T {M2: input pair, wide for a low Vgs, so the tail keeps 50 mV of headroom at slow} 260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M9
l=0.26u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 170 3 0 {name=p9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 130 200 0 0 {name=p10 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 170 230 1 0 {name=p11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 200 2 0 {name=p12 sig_type=std_logic lab=VSS}
T {M9: tail, 100 uA, 5 x the local diode M23} 110 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 1 0 {name=p13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p14 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 -230 3 0 {name=p15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -200 2 0 {name=p16 sig_type=std_logic lab=VDD}
T {M3: diode load, 1:1 with M5} -40 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -170 1 0 {name=p17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p18 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 320 -230 3 0 {name=p19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -200 2 0 {name=p20 sig_type=std_logic lab=VDD}
T {M4: diode load, 1:1 with M6} 260 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 1 0 {name=p21 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p22 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 620 -230 3 0 {name=p23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -200 2 0 {name=p24 sig_type=std_logic lab=VDD}
T {M5: pull-up, copy of the INP branch} 560 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 1 0 {name=p25 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 880 -200 0 0 {name=p26 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 920 -230 3 0 {name=p27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -200 2 0 {name=p28 sig_type=std_logic lab=VDD}
T {M6: copy of the INN branch into M7} 860 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 3 0 {name=p29 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 880 0 0 0 {name=p30 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 920 30 1 0 {name=p31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 2 0 {name=p32 sig_type=std_logic lab=VSS}
T {M7: NMOS mirror diode} 860 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 3 0 {name=p33 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 580 0 0 0 {name=p34 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 620 30 1 0 {name=p35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 2 0 {name=p36 sig_type=std_logic lab=VSS}
T {M8: pull-down, matched to the pull-up for 50% duty} 560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 3 0 {name=p37 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 580 200 0 0 {name=p38 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 230 1 0 {name=p39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 200 2 0 {name=p40 sig_type=std_logic lab=VSS}
T {M15: holds AMP low, so OUT is low when disabled} 560 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -170 1 0 {name=p41 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=p42 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 1220 -230 3 0 {name=p43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -200 2 0 {name=p44 sig_type=std_logic lab=VDD}
T {M16: first inverter, threshold near VDD/2} 1160 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 3 0 {name=p45 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p46 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 1220 30 1 0 {name=p47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 2 0 {name=p48 sig_type=std_logic lab=VSS}
T {M17: first inverter, small load on AMP} 1160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -170 1 0 {name=p49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=p50 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1520 -230 3 0 {name=p51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -200 2 0 {name=p52 sig_type=std_logic lab=VDD}
T {M18: drives the flip-flop clock pin and its wire} 1460 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 3 0 {name=p53 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=p54 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1520 30 1 0 {name=p55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 0 2 0 {name=p56 sig_type=std_logic lab=VSS}
T {M19: drives the flip-flop clock pin and its wire} 1460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 3 0 {name=p249 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} -20 500 0 0 {name=p250 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 530 1 0 {name=p251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 2 0 {name=p252 sig_type=std_logic lab=VSS}
T {M10: reference copy, 20 uA, a fifth of the IREF diode, gate never switched} -40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 3 0 {name=p253 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 280 500 0 0 {name=p254 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 320 530 1 0 {name=p255 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 320 500 2 0 {name=p256 sig_type=std_logic lab=VSS}
T {M11: reference switch, in the drain so that DIV_EN moves no charge on IREF} 260 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M20
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 3 0 {name=p257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=p258 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 830 1 0 {name=p259 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 20 800 2 0 {name=p260 sig_type=std_logic lab=VDD}
T {M20: PMOS diode, long for a close copy} -40 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M21
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 770 3 0 {name=p261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=p262 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 320 830 1 0 {name=p263 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 320 800 2 0 {name=p264 sig_type=std_logic lab=VDD}
T {M21: PMOS mirror, 1:1 into the local diode} 260 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 3 0 {name=p265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 800 0 0 {name=p266 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 620 830 1 0 {name=p267 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 620 800 2 0 {name=p268 sig_type=std_logic lab=VDD}
T {M22: holds the PMOS mirror off when disabled} 560 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M23
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 770 3 0 {name=p269 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 880 800 0 0 {name=p270 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 920 830 1 0 {name=p271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 800 2 0 {name=p272 sig_type=std_logic lab=VSS}
T {M23: local diode, 20 uA at the IREF diode density} 860 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 3 0 {name=p65 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 580 500 0 0 {name=p66 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 530 1 0 {name=p67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 500 2 0 {name=p68 sig_type=std_logic lab=VSS}
T {M12: pulls the tail gate to VSS when disabled} 560 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 430 1 0 {name=p69 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 880 400 0 0 {name=p70 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 920 370 3 0 {name=p71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 400 2 0 {name=p72 sig_type=std_logic lab=VDD}
T {M13: DIV_EN inverter, static load only} 860 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 570 3 0 {name=p73 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 880 600 0 0 {name=p74 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 920 630 1 0 {name=p75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 2 0 {name=p76 sig_type=std_logic lab=VSS}
T {M14: DIV_EN inverter, static load only} 860 645 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p100 lab=INP}
C {devices/ipin.sym} -400 -260 0 0 {name=p101 lab=INN}
C {devices/opin.sym} -400 -220 0 0 {name=p102 lab=OUT}
C {devices/ipin.sym} -400 -180 0 0 {name=p103 lab=DIV_EN}
C {devices/iopin.sym} -400 -140 0 0 {name=p104 lab=IREF}
C {devices/iopin.sym} -400 -100 0 0 {name=p105 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p106 lab=VSS}
