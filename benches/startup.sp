PASWO oscillator start-up from enable
* ==============================================================================
* startup.sp : enable to 90% amplitude at codes 0 and 127
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=2f
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Enables and code
* ------------------------------------------------------------------------------
* EN rises at 5 ns with DIV_EN, as the search logic raises both at an event,
* and the fixture's kick gives the idle tank about 1 mV differential at that
* edge.
ven     en_s    0       pulse(0 {vdd} 5n 100p 100p 1u 2u)
ren     en_s    en_in   100
rdiv    en_s    div_in  100

vcode0  c0      0       0
vcode1  c1      0       0
vcode2  c2      0       0
vcode3  c3      0       0
vcode4  c4      0       0
vcode5  c5      0       0
vcode6  c6      0       0
rcode0  c0      c0_in   100
rcode1  c1      c1_in   100
rcode2  c2      c2_in   100
rcode3  c3      c3_in   100
rcode4  c4      c4_in   100
rcode5  c5      c5_in   100
rcode6  c6      c6_in   100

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
