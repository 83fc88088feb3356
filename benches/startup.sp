PASWO oscillator start-up from enable
* ==============================================================================
* startup.sp : enable to 90% amplitude at codes 0 and 127
* ==============================================================================

.include ../spice/wires/cml_buffer.spice
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice
.include mixer_load.spice

.param vdd=1.2
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vss    vss    0      0
iref   vdd    iref   100u

* ------------------------------------------------------------------------------
* Enable and start-up kick
* ------------------------------------------------------------------------------
* EN rises at 5 ns. The same edge drives 2 fF into LOP and the inverse edge
* 2 fF into LON, so the idle tank gets about 1 mV differential at enable.
ven    en_s   0      pulse(0 {vdd} 5n 100p 100p 1u 2u)
ren    en_s   en     1k
* DIV_EN rises with EN, as the search logic raises both at an event
rdiv   en_s   div_en 1k
vkickp kp_s   0      pulse(0 {vdd} 5n 100p 100p 1u 2u)
vkickn kn_s   0      pulse({vdd} 0 5n 100p 100p 1u 2u)
rkickp kp_s   kp     100
rkickn kn_s   kn     100
ckickp kp     lop    2f
ckickn kn     lon    2f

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

* divider chain, on, as while the search counts
xdiv    outp outn d4p d4n div_en iref vdd vss  prescaler
xconv   d4p d4n div4 div_en iref vdd vss       cml2cmos
xwconv  d4p d4n div4 div_en iref vss           cml2cmos_wires

* one mixer switch pair, held at 0.4 V
xmix    lop lon mixcm vss  mixer_load
vmix    mix_s  0      0.4
rmix    mix_s  mixcm  100

* ------------------------------------------------------------------------------
* Two transients
* ------------------------------------------------------------------------------
* The final amplitude is the largest differential peak over the last 20 ns,
* and t90 runs from EN at VDD/2 to the first peak above 90% of it. The 10 ps
* step limit keeps the run near its budget but costs frequency accuracy, so
* this deck prints no frequency.
.control
save v(lop) v(lon) v(en)
setplot const
let worst = -1
let amp0 = -1
let amp127 = -1
foreach code 0 127
  let level = supply*$code/127
  alter vcode0 dc = $&level
  alter vcode1 dc = $&level
  alter vcode2 dc = $&level
  alter vcode3 dc = $&level
  alter vcode4 dc = $&level
  alter vcode5 dc = $&level
  alter vcode6 dc = $&level
  tran 5p 175n 0 10p
  let diff = v(lop) - v(lon)
  let half = supply/2
  let t_enable = -1
  let final = -1
  let t_reach = -1
  meas tran t_enable when v(en)=half rise=1
  meas tran final max diff from=155n to=175n
  let level90 = 0.9*final
  meas tran t_reach when diff=level90 rise=1
  if t_enable > 0 and final > 0 and t_reach > t_enable
    let t90 = (t_reach - t_enable)*1e9
    echo "t90_code{$code}_ns = $&t90"
    if t90 > worst
      let worst = t90
    end
    if $code = 0
      let amp0 = final*1e3
    else
      let amp127 = final*1e3
    end
  else
    echo "error: no start-up found at code $code"
  end
  destroy
end
if amp0 > 0 and amp127 > 0
  echo "t90_ns = $&worst"
  echo "amp_code0_mv = $&amp0"
  echo "amp_code127_mv = $&amp127"
end
.endc

.end
