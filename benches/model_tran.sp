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
* Codes 0, 16, 64, 112 and 127 follow each other every 38 ns from 76 ns.
* At each code the calibration state (DIV_EN high) is measured first, then
* DIV_EN falls and the use state is measured, as after a search. DIV_EN rises
* again with each code change, as at the start of an event.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 2n 0 2.1n {vdd}
+                           66n {vdd} 66.1n 0 76n 0 76.1n {vdd}
+                           102n {vdd} 102.1n 0 114n 0 114.1n {vdd}
+                           140n {vdd} 140.1n 0 152n 0 152.1n {vdd}
+                           178n {vdd} 178.1n 0 190n 0 190.1n {vdd}
+                           216n {vdd} 216.1n 0)
rdiv    div_s   div_in  100
vlow    low_s   0       pwl(0 0 190n 0 190.1n {vdd})
vbit4   bit4_s  0       pwl(0 0 76n 0 76.1n {vdd} 114n {vdd} 114.1n 0 152n 0 152.1n {vdd})
vbit5   bit5_s  0       pwl(0 0 152n 0 152.1n {vdd})
vbit6   bit6_s  0       pwl(0 0 114n 0 114.1n {vdd})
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
* Each window holds 16 tank periods, four DIV4 periods, so the divider's
* kickback on the tank averages out. At slow, bit 6 switches about 8 ns after
* its code edge and the tank settles about 10 ns later, so the calibration
* window opens 18 ns after a code change and the use window 3 ns after DIV_EN
* falls. The frequencies are printed as
* tran_cal[CODE] and tran_use[CODE], and -1 marks a window without 16 periods.
.control
save v(lop) v(lon) v(sup)
tran 1p 228n 0 6p

let tran_cal = vector(128)*0 - 1
let tran_use = vector(128)*0 - 1
foreach code 0 16 64 112 127
  if $code = 0
    let cal_at = 58e-9
  else
    let cal_at = 94e-9 + 38e-9*(($code gt 16) + ($code gt 64) + ($code gt 112))
  end
  let use_at = cal_at + 11e-9
  foreach state 1 0
    if $state = 1
      let window_at = cal_at
    else
      let window_at = use_at
    end
    let first = -1
    let last = -1
    meas tran first when v(lop)=v(lon) rise=1 td=$&window_at
    meas tran last when v(lop)=v(lon) rise=17 td=$&window_at
    let frequency = -1
    if first > 0 and last > first
      let frequency = 16/(last - first)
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

* supply of the run, which the model bench holds to the corner's
let supply_avg = -1
meas tran supply_avg avg v(sup)
let supply_v = supply_avg
print supply_v
.endc

.end
