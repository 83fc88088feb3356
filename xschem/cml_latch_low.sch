v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_low : CML D-latch with clocked tails, 1.5 GHz clock} 0 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p0 lab=D}
C {devices/ipin.sym} -200 -170 0 0 {name=p1 lab=DB}
C {devices/ipin.sym} -200 -140 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -200 -50 0 0 {name=p5 lab=QB}
C {devices/ipin.sym} -200 -20 0 0 {name=p6 lab=DIV_EN}
C {devices/iopin.sym} -200 10 0 0 {name=p7 lab=IREF}
C {devices/iopin.sym} -200 40 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 70 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=1e-6
l=7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 sig_type=std_logic lab=Q}
T {load, 1.9 k, hold gain stops racing at fast} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R2
w=1e-6
l=7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 30 0 0 {name=l3 sig_type=std_logic lab=QB}
T {load} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l4 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 0 0 1 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 30 0 0 {name=l6 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {track pair, a larger one beats against the hold pair} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l8 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l9 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l10 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {track pair} 1040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MH1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l12 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l14 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {hold pair, 10 um, keeps the latch from racing below 2 GHz at fast} 1340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MH2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l16 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l17 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l18 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {hold pair} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MC1
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l20 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 180 260 0 1 {name=l21 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 220 290 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 260 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {clocked tail, 200 uA mirror at rest} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MC2
l=0.26u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l24 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 480 260 0 1 {name=l25 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 520 290 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 260 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {clocked tail} 440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=C1
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l28 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 800 290 0 0 {name=l29 sig_type=std_logic lab=GA}
T {clock coupling, about 75 fF, deep enough to stop racing} 740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 260 0 0 {name=C2
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l30 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l31 sig_type=std_logic lab=GB}
T {clock coupling} 1040 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 260 0 0 {name=R3
w=0.5e-6
l=9.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l32 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l33 sig_type=std_logic lab=GA}
T {tail gate bias, 5 k} 1340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 260 0 0 {name=R4
w=0.5e-6
l=9.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l34 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l35 sig_type=std_logic lab=GB}
T {tail gate bias} 1640 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 520 0 1 {name=l37 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 220 550 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 520 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {enable inverter} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 480 520 0 1 {name=l41 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 520 550 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 520 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {enable inverter} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MRM
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l225 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 780 520 0 1 {name=l226 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 820 550 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 520 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {reference copy, 20 uA, a fifth of the IREF diode, gate never switched} 740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MRS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l229 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l230 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l231 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {reference switch, in the drain so that DIV_EN moves no charge on IREF} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l52 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l53 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {tails off when disabled} 1340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=MSP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l57 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 1720 550 0 0 {name=l58 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 1720 520 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {start timer, charged while disabled} 1640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MSN
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 0 {name=l60 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 180 780 0 1 {name=l61 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 810 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 780 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {start timer discharge, not a bias mirror: long L keeps it to a few uA} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 780 0 0 {name=C3
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 750 0 0 {name=l64 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 500 810 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {start timer, MS off 20 to 40 ns after the bias} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MS
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 0 {name=l66 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 780 780 0 1 {name=l67 sig_type=std_logic lab=ENS}
C {devices/lab_pin.sym} 820 810 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 780 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {start state, a few mV on QB} 740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=MPR
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 780 0 1 {name=l234 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1120 810 0 0 {name=l235 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {PMOS diode, long for a close copy} 1040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MPM
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l238 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1420 810 0 0 {name=l239 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {PMOS mirror, 1:1 into the local diode} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 780 0 0 {name=MPU
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 780 0 1 {name=l242 sig_type=std_logic lab=DIV_EN}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l243 sig_type=std_logic lab=REFP}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {holds the PMOS mirror off when disabled} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=MND
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l245 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 1040 0 1 {name=l246 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {local diode at the IREF diode density, 20 uA} 140 1100 0 0 0.2 0.2 {}
T {The clocked tails MC1 and MC2 are the clock switching pair, since there is no stacked tail.
They leave saturation at the clock peaks like any switching pair, so the 50 mV headroom rule
for tail and mirror devices does not apply to them. The tails mirror the local diode MND, whose 20 uA comes from
IREF through MRM and the PMOS mirror. Only the gate of MRM sits on IREF, so enabling the latch
draws no charge from the reference of the oscillator tail.} 0 1300 0 0 0.25 0.25 {}
T {MS unbalances the latch while DIV_EN is low, so every divider leaves the balanced point in the
same phase. ENS stays high until the tails are biased, then MSN drains it and MS turns off.} 0 1400 0 0 0.25 0.25 {}
