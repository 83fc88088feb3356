IREF and oscillator tail current when DIV_EN rises with the tank running
* ==============================================================================
* div_en_bias.sp : IREF step, tail current and divider bias settling
* ==============================================================================

.include ../spice/paswo.spice
.include mixer_load.spice

.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsup    vdd     0       {vdd}
vdrv    vdrv    0       {vdd}
vss     vss     0       0
iref    vdrv    iref    100u

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* EN rises at 2 ns and DIV_EN at 120 ns, once the tank and its tail have
* settled. The code stays at 0, where the tank swings most.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 120n 0 120.1n {vdd})
rdiv    div_s   div_in  100
xben    en      en_in   vdrv vss  sg13g2_buf_1
xbdiv   div_en  div_in  vdrv vss  sg13g2_buf_1

rcode0  vss     code0   1k
rcode1  vss     code1   1k
rcode2  vss     code2   1k
rcode3  vss     code3   1k
rcode4  vss     code4   1k
rcode5  vss     code5   1k
rcode6  vss     code6   1k

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* A 40 fF kick from the EN edge starts the tank from about 20 mV, to shorten
* the run. This bench judges no start-up figure.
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

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The tail current is averaged over 2 ns windows (about five periods of its
* second-harmonic ripple) stepped by 1 ns. Every measured vector is reset
* before its measure, because a failed measure keeps its old value, and a
* settling time that cannot be measured reads as one second.
.control
save v(vdd) v(iref) v(div_en) @n.xdut.xcore.xtail.xmtail.nsg13_lv_nmos[ids]
+ v(xdut.xdiv.xm1.nb) v(xdut.xdiv.xm2.nb) v(xdut.xconv.nbias)
tran 5p 180n 0 20p

let tail = @n.xdut.xcore.xtail.xmtail.nsg13_lv_nmos[ids]

* levels before DIV_EN
let tail_before = 0
let iref_before = 0
meas tran tail_before avg tail from=110n to=120n
meas tran iref_before avg v(iref) from=110n to=120n
let tail_before_ma = 1e3*tail_before
let iref_before_mv = 1e3*iref_before
echo "tail_before_ma = $&tail_before_ma"
echo "iref_before_mv = $&iref_before_mv"

* IREF after DIV_EN
let iref_low = 0
let iref_high = 0
meas tran iref_low min v(iref) from=120n to=180n
meas tran iref_high max v(iref) from=120n to=180n
let iref_step_mv = 1e3*max(iref_before - iref_low, iref_high - iref_before)
let iref_low_mv = 1e3*iref_low
echo "iref_low_mv = $&iref_low_mv"
echo "iref_step_mv = $&iref_step_mv"

* tail current after DIV_EN
let worst = 0
let worst_at = 0
let windows = 0
let from = 120e-9
while from < 177.5e-9
  let window = 0
  let to = from + 2e-9
  meas tran window avg tail from=$&from to=$&to
  let deviation = 100*abs(window - tail_before)/tail_before
  if deviation > worst
    let worst = deviation
    let worst_at = from
  end
  let windows = windows + 1
  let from = from + 1e-9
end
let worst_at_ns = 1e9*worst_at
echo "tail_windows = $&windows"
echo "tail_deviation_pct = $&worst"
echo "tail_deviation_at_ns = $&worst_at_ns"

* divider bias settling, to within 5 mV of its level at the end
let enabled = 0
let half = 0.5*mean(v(vdd))
meas tran enabled when v(div_en)=half rise=1
foreach stage 1 2
  let final = 0
  let settled = 1
  meas tran final avg v(xdut.xdiv.xm{$stage}.nb) from=170n to=180n
  let target = final - 5e-3
  meas tran settled when v(xdut.xdiv.xm{$stage}.nb)=target rise=1 td=120n
  let settle_ns = 1e9*(settled - enabled)
  echo "settle_stage{$stage}_ns = $&settle_ns"
end
let final = 0
let settled = 1
meas tran final avg v(xdut.xconv.nbias) from=170n to=180n
let target = final - 5e-3
meas tran settled when v(xdut.xconv.nbias)=target rise=1 td=120n
let settle_ns = 1e9*(settled - enabled)
echo "settle_converter_ns = $&settle_ns"
.endc

.end
