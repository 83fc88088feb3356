PASWO transient frequency at the model's fitting and comparison codes
* ==============================================================================
* model_tran.sp : whole chain at codes 0, 16, 64, 112 and 127, both states
* ==============================================================================

.include ../spice/paswo.spice
.include mixer_load.spice

.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsup    sup     0       {vdd}
rsup    sup     vdd     0.1
vdrv    vdrv    0       {vdd}
vss     vss     0       0
iref    vdrv    iref    100u

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Codes 0, 16, 64, 112 and 127 follow each other every 56 ns from 108 ns.
* At each code the calibration state (DIV_EN high) is measured first, then
* DIV_EN falls and the use state is measured, as after a search. DIV_EN rises
* again with each code change, as at the start of an event.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 2n 0 2.1n {vdd}
+                           92n {vdd} 92.1n 0 108n 0 108.1n {vdd}
+                           144n {vdd} 144.1n 0 164n 0 164.1n {vdd}
+                           200n {vdd} 200.1n 0 220n 0 220.1n {vdd}
+                           256n {vdd} 256.1n 0 276n 0 276.1n {vdd}
+                           312n {vdd} 312.1n 0)
rdiv    div_s   div_in  100
vlow    low_s   0       pwl(0 0 276n 0 276.1n {vdd})
vbit4   bit4_s  0       pwl(0 0 108n 0 108.1n {vdd} 164n {vdd} 164.1n 0 220n 0 220.1n {vdd})
vbit5   bit5_s  0       pwl(0 0 220n 0 220.1n {vdd})
vbit6   bit6_s  0       pwl(0 0 164n 0 164.1n {vdd})
xben    en      en_in   vdrv vss  sg13g2_buf_1
xbdiv   div_en  div_in  vdrv vss  sg13g2_buf_1

rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  bit4_s  c4_in   100
rcode5  bit5_s  c5_in   100
rcode6  bit6_s  c6_in   100
xb0     code0   c0_in   vdrv vss  sg13g2_buf_1
xb1     code1   c1_in   vdrv vss  sg13g2_buf_1
xb2     code2   c2_in   vdrv vss  sg13g2_buf_1
xb3     code3   c3_in   vdrv vss  sg13g2_buf_1
xb4     code4   c4_in   vdrv vss  sg13g2_buf_1
xb5     code5   c5_in   vdrv vss  sg13g2_buf_1
xb6     code6   c6_in   vdrv vss  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* A 40 fF kick from the EN edge starts the tank from about 20 mV, to shorten
* the run. It is the tran bench's kick, because a larger one loads the tank
* enough to move the frequencies by 0.09%. This bench judges no start-up
* figure.
xinv    en_n    en_in   vdrv vss  sg13g2_inv_1
ckickp  en      lop     40f
ckickn  en_n    lon     40f

* ------------------------------------------------------------------------------
* PASWO and its loads
* ------------------------------------------------------------------------------
xdut    vdd vss iref en div_en code0 code1 code2 code3 code4 code5 code6 lop lon div4  paswo
xmix    lop lon mixcm vss  mixer_load
vmix    mix_s   0       0.4
rmix    mix_s   mixcm   100
xflop   q qn div4 qn vdrv vdrv vss  sg13g2_dfrbp_1

* Same integration as the tran bench, so the model is fitted and judged on
* one definition of transient frequency.
.options method=trap klu

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each window holds 24 tank periods, from 22 ns after a code change in the
* calibration state and from 4 ns after DIV_EN falls in the use state. The
* frequencies are printed as tran_cal[CODE] and tran_use[CODE], and -1 marks
* a window without 24 periods.
.control
save v(lop) v(lon)
tran 1p 332n 0 6p

let tran_cal = vector(128)*0 - 1
let tran_use = vector(128)*0 - 1
foreach code 0 16 64 112 127
  if $code = 0
    let cal_at = 80e-9
    let use_at = 96e-9
  else
    let cal_at = 130e-9 + 56e-9*(($code gt 16) + ($code gt 64) + ($code gt 112))
    let use_at = cal_at + 18e-9
  end
  foreach state 1 0
    if $state = 1
      let window_at = cal_at
    else
      let window_at = use_at
    end
    let first = -1
    let last = -1
    meas tran first when v(lop)=v(lon) rise=1 td=$&window_at
    meas tran last when v(lop)=v(lon) rise=25 td=$&window_at
    let frequency = -1
    if first > 0 and last > first
      let frequency = 24/(last - first)
    end
    if $state = 1
      let tran_cal[$code] = frequency
    else
      let tran_use[$code] = frequency
    end
  end
  print tran_cal[$code]
  print tran_use[$code]
end
.endc

.end
