PASWO tank frequency against code
* ==============================================================================
* ac.sp : impedance peak at every code, loop gain at code 127
* ==============================================================================

.include ../spice/wires/cml_buffer.spice
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice
.include mixer_load.spice

* Supplies, codes, tank and loads; the core has an enable of its own, so the
* loop gain can turn the pair off while the buffer still loads the tank
.include ac_tank.spice

* Bound of the extraction's parasitics: the kit's pre_layout of every MOS
.param prelayout=0
.csparam bound={prelayout}

* ------------------------------------------------------------------------------
* Sweep of every code
* ------------------------------------------------------------------------------
* The peak is the zero of Im(Y) of the tank admittance. Im(Y) times f is close
* to linear in f, so its zero interpolates to a few kHz on a 20 MHz grid.
.control
save v(lop) v(lon)
setplot const
let freq = vector(128)*0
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
  let freq[code] = fpeak
  destroy
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
setplot const
echo "pre_layout = $&bound"
if vecmin(freq) > 0
  let step = (freq[0,126] - freq[1,127])/1e6
  let max_step = vecmax(step)
  let min_step = vecmin(step)
  let f_code0 = freq[0]/1e9
  let f_code127 = freq[127]/1e9
  echo "max_step_mhz = $&max_step"
  echo "min_step_mhz = $&min_step"
  echo "f_code0_ghz = $&f_code0"
  echo "f_code127_ghz = $&f_code127"
else
  echo "error: a code found no impedance peak"
end

* ------------------------------------------------------------------------------
* Loop gain at code 127
* ------------------------------------------------------------------------------
* Re(Y) at the impedance peak is G_tank - gm/2 with the core on and G_tank
* with the core's enable low, so 1 - G_on/G_off is the small-signal loop gain
* gm Rp / 2 less the pair's own output conductance.
let bit = 0
while bit < 7
  alter vcode$&bit dc = $&supply
  let bit = bit + 1
end
let conductance = vector(2)*0
let state = 0
while state < 2
  ac lin 81 1.8g 2.6g
  let admittance = 1/(v(lop) - v(lon))
  let yimag = imag(admittance)*frequency
  let yreal = real(admittance)
  let floop = -1
  let gpeak = 1e9
  meas ac floop when yimag=0
  if floop > 0
    meas ac gpeak find yreal at=$&floop
  end
  let conductance[state] = gpeak
  destroy
  alter vcore dc = 0
  let state = state + 1
end
setplot const
if conductance[0] < 1e9 and conductance[1] > 0 and conductance[1] < 1e9
  let loop_gain = 1 - conductance[0]/conductance[1]
  echo "loop_gain_code127 = $&loop_gain"
else
  echo "error: no tank loss found with the core off"
end
.endc

.end
