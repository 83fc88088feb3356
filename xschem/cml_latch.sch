v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_latch : CML D-latch with clocked tails, 3 GHz clock} -1080 -640 0 0 0.5 0.5 {}
T {load} -360 -500 0 0 0.2 0.2 {}
T {load, 1 k, clock swing
for stage 2 at ff,
1.08 V, 85 C} 120 -500 0 0 0.2 0.2 {}
T {track pair, small
against the hold
pair} -560 -250 0 0 0.2 0.2 {}
T {track pair} -120 -260 0 0 0.2 0.2 {}
T {hold pair, regenerates
within a half period at
3 GHz} 20 -292 0 0 0.2 0.2 {}
T {hold pair} 230 -120 0 0 0.2 0.2 {}
T {clocked tail,
300 uA mirror
at rest} -240 60 0 0 0.2 0.2 {}
T {clocked tail} 120 60 0 0 0.2 0.2 {}
T {clock coupling, about
100 fF, 0.7 of the
clock at the gate} -640 40 0 0 0.2 0.2 {}
T {clock
coupling} -200 110 0 1 0.2 0.2 {}
T {tail gate
bias, 5 k} -400 110 0 1 0.2 0.2 {}
T {tail gate bias} 30 150 0 0 0.2 0.2 {}
T {start state,
a few mV on
QB} 420 -60 0 0 0.2 0.2 {}
T {enable
inverter} -1060 380 0 0 0.2 0.2 {}
T {enable
inverter} -1060 620 0 0 0.2 0.2 {}
T {holds the PMOS mirror
off when disabled} -770 320 0 1 0.2 0.2 {}
T {reference switch, in the
drain so that DIV_EN moves
no charge on IREF} -690 600 0 0 0.2 0.2 {}
T {reference copy, 20 uA, a fifth of the
IREF diode, gate never switched} -690 740 0 0 0.2 0.2 {}
T {replica of the oscillator tail switches,
25 uA/um, keeps the copy at 20 uA} -690 890 0 0 0.2 0.2 {}
T {PMOS diode,
long for a
close copy} -540 330 0 1 0.2 0.2 {}
T {PMOS mirror, 1:1
into the local
diode} -320 330 0 0 0.2 0.2 {}
T {local diode at
the IREF diode
density, 20 uA} -320 710 0 0 0.2 0.2 {}
T {tails off
when
disabled} -160 710 0 0 0.2 0.2 {}
T {start timer, charged
while disabled} 60 330 0 0 0.2 0.2 {}
T {start timer
discharge, not a
bias mirror: long L
keeps it to a few uA} 60 670 0 0 0.2 0.2 {}
T {start timer, MS off
20 to 40 ns after
the bias} 230 560 0 0 0.2 0.2 {}
T {The clocked tails MC1 and MC2 are the clock switching pair, since there is no stacked tail. They
leave saturation at the clock peaks like any switching pair, so the 50 mV headroom rule for tail
and mirror devices does not apply to them. The tails mirror the local diode MND, whose 20 uA
comes from IREF through MRM and the PMOS mirror. Only the gate of MRM sits on IREF, so enabling
the latch draws no charge from the reference of the oscillator tail.} -1080 -500 0 0 0.2 0.2 {}
T {MS unbalances the latch while DIV_EN is low, so every divider leaves the balanced point in the
same phase. ENS stays high until the tails are biased, then MSN drains it and MS turns off.} -1080 -390 0 0 0.2 0.2 {}
N -1080 -540 320 -540 {}
N -1080 950 580 950 {}
N -380 -460 -380 -540 {}
N 320 -460 320 -540 {}
N -380 -400 -380 -340 {}
N -380 -340 540 -340 {}
N 320 -400 320 -300 {}
N -180 -300 540 -300 {}
N -340 -160 -330 -160 {}
N -330 -160 -330 -205 {}
N -180 -160 -190 -160 {}
N -190 -160 -190 -205 {}
N -340 -190 -340 -340 {}
N -180 -190 -180 -300 {}
N -1080 -160 -380 -160 {}
N -1080 -60 -100 -60 {}
N -100 -60 -100 -160 {}
N -100 -160 -140 -160 {}
N -340 -130 -340 -90 {}
N -340 -90 -180 -90 {}
N -180 -90 -180 -130 {}
N 0 -160 -10 -160 {}
N -10 -160 -10 -205 {}
N 200 -160 210 -160 {}
N 210 -160 210 -205 {}
N 0 -190 0 -340 {}
N 200 -190 200 -300 {}
N 40 -160 60 -160 {}
N 60 -160 140 -240 {}
N 140 -240 200 -240 {}
N 160 -160 140 -160 {}
N 140 -160 60 -240 {}
N 60 -240 0 -240 {}
N 0 -130 0 -90 {}
N 0 -90 200 -90 {}
N 200 -90 200 -130 {}
N -260 0 -250 0 {}
N -250 0 -250 40 {}
N -250 40 -260 40 {}
N 100 0 110 0 {}
N 110 0 110 40 {}
N 110 40 100 40 {}
N -260 -90 -260 -30 {}
N 100 -90 100 -30 {}
N -260 30 -260 220 {}
N 100 30 100 220 {}
N -1080 0 -490 0 {}
N -430 0 -300 0 {}
N -1080 80 -90 80 {}
N -30 80 40 80 {}
N 40 80 40 0 {}
N 40 0 60 0 {}
N -380 60 -380 160 {}
N 10 140 10 160 {}
N 400 -120 410 -120 {}
N 410 -120 410 -80 {}
N 410 -80 400 -80 {}
N 400 -150 400 -340 {}
N 400 -90 400 220 {}
N -260 220 580 220 {}
N 580 220 580 950 {}
N -1040 -540 -1040 300 {}
N -1040 300 60 300 {}
N -920 400 -910 400 {}
N -910 400 -910 360 {}
N -910 360 -920 360 {}
N -920 580 -910 580 {}
N -910 580 -910 620 {}
N -910 620 -920 620 {}
N -960 400 -980 400 {}
N -980 400 -980 470 {}
N -980 470 -980 580 {}
N -980 580 -960 580 {}
N -1080 470 -980 470 {}
N -920 430 -920 550 {}
N -920 370 -920 300 {}
N -920 610 -920 950 {}
N -700 400 -690 400 {}
N -690 400 -690 360 {}
N -690 360 -700 360 {}
N -700 700 -690 700 {}
N -690 700 -690 670 {}
N -700 560 -690 560 {}
N -690 560 -690 530 {}
N -740 400 -760 400 {}
N -760 400 -760 470 {}
N -760 470 -760 560 {}
N -760 560 -740 560 {}
N -980 470 -760 470 {}
N -700 370 -700 300 {}
N -700 430 -700 530 {}
N -700 590 -700 670 {}
N -1080 700 -740 700 {}
N -500 400 -510 400 {}
N -510 400 -510 360 {}
N -510 360 -500 360 {}
N -320 400 -310 400 {}
N -310 400 -310 360 {}
N -310 360 -320 360 {}
N -500 370 -500 300 {}
N -320 370 -320 300 {}
N -460 400 -360 400 {}
N -410 400 -410 460 {}
N -410 460 -500 460 {}
N -500 430 -500 500 {}
N -500 500 -700 500 {}
N -320 660 -310 660 {}
N -310 660 -310 700 {}
N -310 700 -320 700 {}
N -320 430 -320 580 {}
N -320 580 -320 630 {}
N -360 660 -380 660 {}
N -380 660 -380 600 {}
N -380 600 -320 600 {}
N -320 690 -320 950 {}
N -160 660 -150 660 {}
N -150 660 -150 700 {}
N -150 700 -160 700 {}
N -160 690 -160 950 {}
N -320 580 -160 580 {}
N -160 580 -160 630 {}
N -920 550 -920 500 {}
N -920 500 -840 500 {}
N -840 500 -840 780 {}
N -840 780 -220 780 {}
N -220 780 -220 660 {}
N -220 660 -200 660 {}
N 40 400 50 400 {}
N 50 400 50 360 {}
N 50 360 40 360 {}
N 40 620 50 620 {}
N 50 620 50 660 {}
N 50 660 40 660 {}
N 40 370 40 300 {}
N 40 430 40 590 {}
N 40 650 40 950 {}
N 40 520 160 520 {}
N 160 520 160 600 {}
N 160 660 160 950 {}
N -760 470 -40 470 {}
N -40 470 -40 400 {}
N -40 400 0 400 {}
N -160 580 -80 580 {}
N -80 580 -80 620 {}
N -80 620 0 620 {}
N -80 580 -80 160 {}
N 10 160 -380 160 {}
N 160 520 340 520 {}
N 340 520 340 -120 {}
N 340 -120 360 -120 {}
N -700 850 -690 850 {}
N -690 850 -690 820 {}
N -740 850 -770 850 {}
N -700 880 -700 950 {}
N -700 730 -700 820 {}
C {devices/ipin.sym} -1080 -160 0 0 {name=p0 lab=D}
C {devices/ipin.sym} -1080 -60 0 0 {name=p1 lab=DB}
C {devices/ipin.sym} -1080 0 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -1080 80 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} 540 -300 0 0 {name=p4 lab=Q}
C {devices/opin.sym} 540 -340 0 0 {name=p5 lab=QB}
C {devices/ipin.sym} -1080 470 0 0 {name=p6 lab=DIV_EN}
C {devices/iopin.sym} -1080 700 0 1 {name=p7 lab=IREF}
C {devices/iopin.sym} -1080 -540 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} -1080 950 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 -430 0 0 {name=R1
w=1e-6
l=3.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} -380 -430 0 0 {name=R2
w=1e-6
l=3.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -160 0 0 {name=MD1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -160 0 1 {name=MD2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -160 0 1 {name=MH1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 0 {name=MH2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 0 0 0 {name=MC1
l=0.26u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MC2
l=0.26u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 0 3 0 {name=C1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -60 80 3 0 {name=C2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -380 30 2 0 {name=R3
w=0.5e-6
l=9.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 10 110 2 0 {name=R4
w=0.5e-6
l=9.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 400 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 580 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 700 0 0 {name=MRM
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 560 0 0 {name=MRS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 660 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 400 0 0 {name=MSP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 620 0 0 {name=MSN
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 630 0 0 {name=C3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -120 0 0 {name=MS
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 400 0 1 {name=MPR
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 400 0 0 {name=MPM
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 400 0 0 {name=MPU
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 660 0 0 {name=MND
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -330 -205 0 1 {name=s1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -190 -205 0 0 {name=s2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -10 -205 0 0 {name=s3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 -205 0 1 {name=s4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -690 530 0 1 {name=s5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 850 0 0 {name=MRR
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -690 670 0 1 {name=s6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -690 820 0 1 {name=s7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -770 850 0 0 {name=s8 sig_type=std_logic lab=VDD}
