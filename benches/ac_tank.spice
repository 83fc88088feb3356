* ==============================================================================
* ac_tank.spice : biased core, coil and real loads for impedance sweeps
* ==============================================================================
.param vdd=1.2
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies, bias and enable
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    iref   100u
ven    en_s   0      {vdd}
ren    en_s   en     1k
vcore  core_s 0      {vdd}
rcore  core_s core_en 1k
vdiv   div_s  0      {vdd}
rdiv   div_s  div_en 1k

* ------------------------------------------------------------------------------
* Code inputs
* ------------------------------------------------------------------------------
vcode0  c0  0  0
vcode1  c1  0  0
vcode2  c2  0  0
vcode3  c3  0  0
vcode4  c4  0  0
vcode5  c5  0  0
vcode6  c6  0  0
rcode0  c0  code0  1k
rcode1  c1  code1  1k
rcode2  c2  code2  1k
rcode3  c3  code3  1k
rcode4  c4  code4  1k
rcode5  c5  code5  1k
rcode6  c6  code6  1k

* ------------------------------------------------------------------------------
* Tank, coil and loads
* ------------------------------------------------------------------------------
* The core has an enable of its own here, so the loop gain can turn the pair
* off while the buffer still loads the tank.
xcore   lop lon code0 code1 code2 code3 code4 code5 code6 core_en iref vdd vss  osc_core
xcoil   lop lon vdd  coil

xbuf    lop lon outp outn en iref vdd vss  cml_buffer
xwbuf   lop lon outp outn en iref vss      cml_buffer_wires

* divider chain, on, as while the search counts
xdiv    outp outn d4p d4n div_en iref vdd vss  prescaler
xconv   d4p d4n div4 div_en iref vdd vss       cml2cmos
xwconv  d4p d4n div4 div_en iref vss           cml2cmos_wires

* one mixer switch pair
* The port is rated with the mixer's common mode at 0.7 V, which keeps that
* pair within the kit's 1.5 V for sg13_lv up to a tank peak of 2.2 V.
xmix    lop lon mixcm vss  mixer_load
vmix    mix_s  0      0.7
rmix    mix_s  mixcm  100

* unit differential test current
iac     lon  lop  dc 0 ac 1

* Direct Newton fails on this operating point at every code and gmin stepping
* then costs a second each, so the deck starts with a gmin ramp instead. With
* 5 steps one slow mismatch sample failed at code 109 and fell back to a
* transient operating point that never ended, so the ramp has 10.
.option noopiter gminsteps=10

* With the core's enable low, the tail's source sits between two devices
* that are both off, so its voltage is set by leakage alone and at -40 C the
* operating point can fail to converge. A 1 Tohm shunt on every node defines
* it and loads the tank by 1 pS against its 3 mS.
.option rshunt=1e12
