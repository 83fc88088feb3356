PASWO tank phase noise estimate
* ==============================================================================
* noise.sp : phase noise at 1 MHz offset, code 64, from .noise
* ==============================================================================

.include ../spice/wires/cml_buffer.spice
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice
.include mixer_load.spice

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
vdiv   div_s  0      {vdd}
rdiv   div_s  div_en 1k

* Code 64, mid band
vhigh   code_high  0  {vdd}
vlow    code_low   0  0
rcode0  code_low   code0  1k
rcode1  code_low   code1  1k
rcode2  code_low   code2  1k
rcode3  code_low   code3  1k
rcode4  code_low   code4  1k
rcode5  code_low   code5  1k
rcode6  code_high  code6  1k

* ------------------------------------------------------------------------------
* Tank, coil and loads
* ------------------------------------------------------------------------------
xcore   lop lon code0 code1 code2 code3 code4 code5 code6 en iref vdd vss  osc_core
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

* The biased tank is started by about 1 mV differential charge at 1 ns.
vkickp kp_s   0      pulse(0 {vdd} 1n 100p 100p 1u 2u)
vkickn kn_s   0      pulse({vdd} 0 1n 100p 100p 1u 2u)
rkickp kp_s   kp     100
rkickn kn_s   kn     100
ckickp kp     lop    2f
ckickn kn     lon    2f

* differential test current, the noise input
iac     lon  lop  dc 0 ac 1

* ------------------------------------------------------------------------------
* Estimate
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate. The core's differential noise current at
* f0 comes from .noise with the core biased at its balanced operating point,
* and the amplitude from a transient in this deck:
*   L(df) = i_n^2 Rp^2 (f0 / (2 Q df))^2 / Vpeak^2
* For a parallel tank Rp / Q = 2 pi f0 L, with L the 2 nH differential coil.
* The default sparse solver is kept, because KLU breaks .noise.
.control
save v(lop) v(lon)
setplot const
let f0 = 0
let vpeak = 0
tran 5p 45n 0 10p
let diff = v(lop) - v(lon)
meas tran amplitude max diff from=37n to=45n
meas tran t_cross0 when diff=0 rise=1 td=37n
meas tran t_cross16 when diff=0 rise=17 td=37n
let f0 = 16/(t_cross16 - t_cross0)
let vpeak = amplitude
destroy
delete all
let f_low = f0*0.9999
let f_high = f0*1.0001
noise v(lop,lon) iac lin 3 $&f_low $&f_high
setplot noise1
let in_density = inoise_spectrum[1]
let offset = 1e6
let coil = 2e-9
let rp_over_q = 2*pi*f0*coil
let z_offset = rp_over_q*f0/(2*offset)
let pn = 10*log10(in_density^2*z_offset^2/vpeak^2)
let f0_ghz = f0/1e9
let vpeak_mv = vpeak*1e3
let in_pa = in_density*1e12
echo "f0_ghz = $&f0_ghz"
echo "vpeak_mv = $&vpeak_mv"
echo "in_pa_rthz = $&in_pa"
echo "pn_1mhz_dbc = $&pn"
.endc

.end
