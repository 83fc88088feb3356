PASWO tank impedance peak at every code in both DIV_EN states
* ==============================================================================
* model_ac.sp : tank peak per code, calibration and use states
* ==============================================================================

.include ../spice/wires/cml_buffer.spice
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice
.include mixer_load.spice

* Supplies, codes, tank and loads as in the ac bench
.include ac_tank.spice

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
let supply_v = supply
print supply_v
let code = 0
while code < 128
  print peak_cal[$&code]
  print peak_use[$&code]
  let code = code + 1
end
.endc

.end
