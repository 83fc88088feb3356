PASWO tank impedance peak at every code in both DIV_EN states
* ==============================================================================
* model_ac.sp : tank peak per code, calibration and use states
* ==============================================================================

.include ../spice/wires/cml_buffer.spice
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice
.include mixer_load.spice

.param vdd=1.2
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies, bias and enables
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    iref   100u
ven    en_s   0      {vdd}
ren    en_s   en     1k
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
xcore   lop lon code0 code1 code2 code3 code4 code5 code6 en iref vdd vss  osc_core
xcoil   lop lon vdd  coil

xbuf    lop lon outp outn en iref vdd vss  cml_buffer
xwbuf   lop lon outp outn en iref vss      cml_buffer_wires

xdiv    outp outn d4p d4n div_en iref vdd vss  prescaler
xconv   d4p d4n div4 div_en iref vdd vss       cml2cmos
xwconv  d4p d4n div4 div_en iref vss           cml2cmos_wires

xmix    lop lon mixcm vss  mixer_load
vmix    mix_s  0      0.4
rmix    mix_s  mixcm  100

iac     lon  lop  dc 0 ac 1

* Direct Newton fails on this operating point at every code, so the deck
* starts with a short gmin ramp.
.option noopiter gminsteps=5

* ------------------------------------------------------------------------------
* Sweep of every code in both states
* ------------------------------------------------------------------------------
* The peak is the zero of Im(Y) times f, as in the ac bench. The peaks are
* printed as peak_cal[CODE] and peak_use[CODE] for the model fit, and -1
* marks a code without a peak.
.control
save v(lop) v(lon)
setplot const
let peak_cal = vector(128)*0 - 1
let peak_use = vector(128)*0 - 1
let state = 1
while state >= 0
  let level = state*supply
  alter vdiv dc = $&level
  let code = 0
  while code < 128
    let rest = code
    let bit = 0
    while bit < 7
      let level = (rest - 2*floor(rest/2))*supply
      alter vcode$&bit dc = $&level
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    ac lin 48 2.0g 2.95g
    let yimag = imag(1/(v(lop) - v(lon)))*frequency
    let fpeak = -1
    meas ac fpeak when yimag=0
    if state = 1
      let peak_cal[code] = fpeak
    else
      let peak_use[code] = fpeak
    end
    destroy
    let code = code + 1
  end
  let state = state - 1
end

setplot const
let code = 0
while code < 128
  print peak_cal[$&code]
  print peak_use[$&code]
  let code = code + 1
end
.endc

.end
