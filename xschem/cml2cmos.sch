v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos : CML divide-by-4 output to CMOS clock} -760 -580 0 0 0.5 0.5 {}
T {M3: diode load,
1:1 with M5} -450 -440 0 1 0.2 0.2 {}
T {M1: input pair, wide for a
low Vgs, so the tail keeps
50 mV of headroom at slow} -700 -250 0 0 0.2 0.2 {}
T {M4: diode load,
1:1 with M6} -220 -440 0 1 0.2 0.2 {}
T {M2: input pair, wide for a low
Vgs, so the tail keeps 50 mV
of headroom at slow} -250 -50 0 0 0.2 0.2 {}
T {M9: tail, 100 uA,
5 x the local
diode M23} -340 60 0 1 0.2 0.2 {}
T {M6: copy of the
INN branch into M7} 0 -440 0 0 0.2 0.2 {}
T {M7: NMOS
mirror
diode} 30 -110 0 0 0.2 0.2 {}
T {M5: pull-up, copy
of the INP branch} 180 -440 0 0 0.2 0.2 {}
T {M8: pull-down,
matched to the
pull-up for 50%
duty} 170 -100 0 0 0.2 0.2 {}
T {M15: holds AMP
low, so OUT is
low when
disabled} 300 -100 0 0 0.2 0.2 {}
T {M16: first
inverter,
threshold near
VDD/2} 420 -440 0 0 0.2 0.2 {}
T {M17: first
inverter, small
load on AMP} 420 -100 0 0 0.2 0.2 {}
T {M18: drives the
flip-flop clock
pin and its wire} 580 -440 0 0 0.2 0.2 {}
T {M19: drives the
flip-flop clock
pin and its wire} 580 -100 0 0 0.2 0.2 {}
T {M13: DIV_EN
inverter,
static load
only} -740 200 0 0 0.2 0.2 {}
T {M14: DIV_EN
inverter,
static load
only} -740 550 0 0 0.2 0.2 {}
T {M22: holds the PMOS
mirror off when
disabled} -470 190 0 1 0.2 0.2 {}
T {M11: reference switch, in
the drain so that DIV_EN
moves no charge on IREF} -390 540 0 0 0.2 0.2 {}
T {M10: reference copy, 20 uA, a
fifth of the IREF diode, gate
never switched} -390 680 0 0 0.2 0.2 {}
T {M24: replica of the oscillator
tail switches, 25 uA/um, keeps
the copy at 20 uA} -390 850 0 0 0.2 0.2 {}
T {M20: PMOS diode,
long for a close
copy} -220 190 0 1 0.2 0.2 {}
T {M21: PMOS mirror,
1:1 into the local
diode} 0 190 0 0 0.2 0.2 {}
T {M23: local
diode, 20 uA at
the IREF diode
density} -20 650 0 0 0.2 0.2 {}
T {M12: pulls the
tail gate to VSS
when disabled} 160 650 0 0 0.2 0.2 {}
N -760 -480 560 -480 {}
N -760 920 660 920 {}
N -400 -360 -390 -360 {}
N -390 -360 -390 -400 {}
N -390 -400 -400 -400 {}
N -200 -360 -210 -360 {}
N -210 -360 -210 -400 {}
N -210 -400 -200 -400 {}
N -400 -160 -390 -160 {}
N -390 -160 -390 -205 {}
N -200 -160 -210 -160 {}
N -210 -160 -210 -205 {}
N -400 -390 -400 -480 {}
N -200 -390 -200 -480 {}
N -400 -330 -400 -190 {}
N -200 -330 -200 -190 {}
N -440 -360 -460 -360 {}
N -460 -360 -460 -300 {}
N -460 -300 -400 -300 {}
N -760 -160 -440 -160 {}
N -760 -60 -120 -60 {}
N -120 -60 -120 -160 {}
N -120 -160 -160 -160 {}
N -400 -130 -400 -90 {}
N -400 -90 -200 -90 {}
N -200 -90 -200 -130 {}
N -320 20 -330 20 {}
N -330 20 -330 60 {}
N -330 60 -320 60 {}
N -320 -90 -320 -10 {}
N -320 50 -320 110 {}
N -20 -360 -10 -360 {}
N -10 -360 -10 -400 {}
N -10 -400 -20 -400 {}
N -20 -160 -30 -160 {}
N -30 -160 -30 -120 {}
N -30 -120 -20 -120 {}
N -160 -360 -60 -360 {}
N -120 -360 -120 -300 {}
N -120 -300 -200 -300 {}
N -20 -390 -20 -480 {}
N -20 -330 -20 -190 {}
N -20 -130 -20 110 {}
N 160 -360 170 -360 {}
N 170 -360 170 -400 {}
N 170 -400 160 -400 {}
N 160 -160 170 -160 {}
N 170 -160 170 -120 {}
N 170 -120 160 -120 {}
N 20 -160 120 -160 {}
N 60 -160 60 -220 {}
N 60 -220 -20 -220 {}
N -400 -260 100 -260 {}
N 100 -260 100 -360 {}
N 100 -360 120 -360 {}
N 160 -390 160 -480 {}
N 160 -330 160 -190 {}
N 160 -130 160 110 {}
N 280 -160 290 -160 {}
N 290 -160 290 -120 {}
N 290 -120 280 -120 {}
N 160 -260 280 -260 {}
N 280 -260 280 -190 {}
N 280 -130 280 110 {}
N 400 -360 410 -360 {}
N 410 -360 410 -400 {}
N 410 -400 400 -400 {}
N 400 -160 410 -160 {}
N 410 -160 410 -120 {}
N 410 -120 400 -120 {}
N 360 -360 340 -360 {}
N 340 -360 340 -160 {}
N 340 -160 360 -160 {}
N 280 -260 340 -260 {}
N 400 -330 400 -190 {}
N 400 -390 400 -480 {}
N 400 -130 400 110 {}
N 560 -360 570 -360 {}
N 570 -360 570 -400 {}
N 570 -400 560 -400 {}
N 560 -160 570 -160 {}
N 570 -160 570 -120 {}
N 570 -120 560 -120 {}
N 520 -360 500 -360 {}
N 500 -360 500 -160 {}
N 500 -160 520 -160 {}
N 400 -260 500 -260 {}
N 560 -330 560 -190 {}
N 560 -390 560 -480 {}
N 560 -130 560 110 {}
N 560 -260 720 -260 {}
N -320 110 660 110 {}
N 660 110 660 920 {}
N -720 -480 -720 170 {}
N -720 170 0 170 {}
N -600 300 -590 300 {}
N -590 300 -590 260 {}
N -590 260 -600 260 {}
N -600 500 -590 500 {}
N -590 500 -590 540 {}
N -590 540 -600 540 {}
N -640 300 -660 300 {}
N -660 300 -660 390 {}
N -660 390 -660 500 {}
N -660 500 -640 500 {}
N -760 390 -660 390 {}
N -600 330 -600 470 {}
N -600 270 -600 170 {}
N -600 530 -600 920 {}
N -400 300 -390 300 {}
N -390 300 -390 260 {}
N -390 260 -400 260 {}
N -400 640 -390 640 {}
N -390 640 -390 610 {}
N -400 500 -390 500 {}
N -390 500 -390 470 {}
N -440 300 -460 300 {}
N -460 300 -460 390 {}
N -460 390 -460 500 {}
N -460 500 -440 500 {}
N -660 390 -460 390 {}
N -400 270 -400 170 {}
N -400 330 -400 470 {}
N -400 530 -400 610 {}
N -760 640 -440 640 {}
N -200 300 -210 300 {}
N -210 300 -210 260 {}
N -210 260 -200 260 {}
N -20 300 -10 300 {}
N -10 300 -10 260 {}
N -10 260 -20 260 {}
N -200 270 -200 170 {}
N -20 270 -20 170 {}
N -160 300 -60 300 {}
N -110 300 -110 360 {}
N -110 360 -200 360 {}
N -200 330 -200 420 {}
N -200 420 -400 420 {}
N -20 600 -10 600 {}
N -10 600 -10 640 {}
N -10 640 -20 640 {}
N -20 330 -20 520 {}
N -20 520 -20 570 {}
N -60 600 -80 600 {}
N -80 600 -80 540 {}
N -80 540 -20 540 {}
N -20 630 -20 920 {}
N 160 600 170 600 {}
N 170 600 170 640 {}
N 170 640 160 640 {}
N -20 520 160 520 {}
N 160 520 160 570 {}
N 160 630 160 920 {}
N 160 520 240 520 {}
N 240 520 240 20 {}
N 240 20 -280 20 {}
N -600 470 -600 440 {}
N -600 440 -540 440 {}
N -540 440 -540 740 {}
N -540 740 100 740 {}
N 100 740 100 600 {}
N 100 600 120 600 {}
N 100 740 200 740 {}
N 200 740 200 -160 {}
N 200 -160 240 -160 {}
N -400 810 -390 810 {}
N -390 810 -390 780 {}
N -440 810 -470 810 {}
N -400 840 -400 920 {}
N -400 670 -400 780 {}
C {devices/ipin.sym} -760 -160 0 0 {name=p100 lab=INP}
C {devices/ipin.sym} -760 -60 0 0 {name=p101 lab=INN}
C {devices/opin.sym} 720 -260 0 0 {name=p102 lab=OUT}
C {devices/ipin.sym} -760 390 0 0 {name=p103 lab=DIV_EN}
C {devices/iopin.sym} -760 640 0 1 {name=p104 lab=IREF}
C {devices/iopin.sym} -760 -480 0 1 {name=p105 lab=VDD}
C {devices/iopin.sym} -760 920 0 1 {name=p106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -160 0 0 {name=M1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -160 0 1 {name=M2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 20 0 1 {name=M9
l=0.26u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -360 0 0 {name=M3
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -360 0 1 {name=M4
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -360 0 0 {name=M5
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -360 0 0 {name=M6
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 1 {name=M7
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -160 0 0 {name=M8
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -360 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -160 0 0 {name=M17
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -360 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -160 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 640 0 0 {name=M10
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 500 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 300 0 1 {name=M20
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 300 0 0 {name=M21
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 300 0 0 {name=M22
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 600 0 0 {name=M23
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 600 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 300 0 0 {name=M13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 500 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -390 -205 0 1 {name=s1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -210 -205 0 0 {name=s2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -390 470 0 1 {name=s3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 810 0 0 {name=M24
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -390 610 0 1 {name=s4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -390 780 0 1 {name=s5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -470 810 0 0 {name=s6 sig_type=std_logic lab=VDD}
