PASWO transient of the whole analog chain at codes 0, 64 and 127
* ==============================================================================
* tran.sp : span, swing, current, DIV_EN shift and tail headroom
* ==============================================================================

.include ../spice/paswo.spice
.include mixer_load.spice

.param vdd=1.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The IP has its own supply, so vsup carries only the core, buffer,
* prescaler and converter. Bench drivers and loads sit on vdrv.
vsup    sup     0       {vdd}
rsup    sup     vdd     0.1
vdrv    vdrv    0       {vdd}
vss     vss     0       0
iref    vdrv    iref    100u

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* One run visits codes 0, 64 and 127 in the order of the search logic. At each
* code the calibration state (DIV_EN high) is measured first, then DIV_EN
* falls and the use state is measured. DIV_EN rises again with each code
* change, as the logic raises it with its first code of an event. The tank
* gets 60 ns after each code change, 10 ns more than the logic's settle, and
* 64 ns after EN for code 0, where it has settled by 60 ns at slow.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 2n 0 2.1n {vdd} 77n {vdd} 77.1n 0 100n 0 100.1n {vdd}
+                           172n {vdd} 172.1n 0 196n 0 196.1n {vdd} 269n {vdd} 269.1n 0)
rdiv    div_s   div_in  100
vhigh   high_s  0       pwl(0 0 100n 0 100.1n {vdd})
vlow    low_s   0       pwl(0 0 196n 0 196.1n {vdd})
xben    en      en_in   vdrv vss  sg13g2_buf_1
xbdiv   div_en  div_in  vdrv vss  sg13g2_buf_1

rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  low_s   c4_in   100
rcode5  low_s   c5_in   100
rcode6  high_s  c6_in   100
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
* Tail headroom sense
* ------------------------------------------------------------------------------
* A copy of the oscillator's tail device sees its gate and drain voltages
* through sources that load nothing, so its Vdsat is the tail's own, also in
* the extracted core, whose devices have no schematic names to probe.
btailg  tail_g  0       v=v(xdut.xcore.xtail.bias)
btaild  tail_d  0       v=v(xdut.xcore.tail)
xtailc  tail_d  tail_g  0 0  sg13_lv_nmos w=275u l=0.26u ng=55

* Trapezoidal integration at 5 ps keeps the frequency error near 0.07%, where
* gear at the same step reads 0.25% low. A 6 ps step adds about 0.03% and runs
* the bench within its time on the slowest corner, and KLU takes 12% off.
.options method=trap klu

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Each window holds 24 tank periods, six DIV4 periods, and the use window
* opens 12 ns after DIV_EN falls. Headroom is Vds - Vdsat of every tail and
* mirror device over the code-0 calibration window, where the tank swings most.
* Every measure starts from -1, because a failed meas keeps the value of the
* code before.
.control
save v(lop) v(lon) v(xdut.bufp) v(xdut.bufn) i(vsup)
+ @n.xtailc.nsg13_lv_nmos[vds] @n.xtailc.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuf.xmt.nsg13_lv_nmos[vds] @n.xdut.xbuf.xmt.nsg13_lv_nmos[vdss]
+ @n.xdut.xconv.xm9.nsg13_lv_nmos[vds] @n.xdut.xconv.xm9.nsg13_lv_nmos[vdss]
tran 1p 294n 0 6p

let prescaler_in = v(xdut.bufp) - v(xdut.bufn)
let swing_min = 1e9
let shift_max = 0
let idd_max = 0
let windows = 0
foreach code 0 64 127
  if $code = 0
    let cal_at = 66n
    let use_at = 89n
  end
  if $code = 64
    let cal_at = 160n
    let use_at = 184n
  end
  if $code = 127
    let cal_at = 256n
    let use_at = 281n
  end
  let cal_start = -1
  let cal_stop = -1
  let use_start = -1
  let use_stop = -1
  meas tran cal_start when v(lop)=v(lon) rise=1 td=$&cal_at
  meas tran cal_stop when v(lop)=v(lon) rise=25 td=$&cal_at
  meas tran use_start when v(lop)=v(lon) rise=1 td=$&use_at
  meas tran use_stop when v(lop)=v(lon) rise=25 td=$&use_at
  if cal_start > 0 and cal_stop > cal_start and use_start > 0 and use_stop > use_start
    let f_cal = 24/(cal_stop - cal_start)
    let f_use = 24/(use_stop - use_start)
    let f_ghz = f_use/1e9
    let f_cal_ghz = f_cal/1e9
    let shift = abs(f_use - f_cal)/1e6
    echo "f_code{$code}_ghz = $&f_ghz"
    echo "fcal_code{$code}_ghz = $&f_cal_ghz"
    echo "shift_code{$code}_mhz = $&shift"

    meas tran in_max max prescaler_in from=$&cal_start to=$&cal_stop
    meas tran in_min min prescaler_in from=$&cal_start to=$&cal_stop
    let swing = 1e3*(in_max - in_min)/2
    echo "swing_code{$code}_mv = $&swing"

    meas tran supply_avg avg i(vsup) from=$&cal_start to=$&cal_stop
    let idd = -1e3*supply_avg
    echo "idd_code{$code}_ma = $&idd"

    let swing_min = min(swing_min, swing)
    let shift_max = max(shift_max, shift)
    let idd_max = max(idd_max, idd)
    let windows = windows + 1
  else
    echo "error: the tank has no 24 periods in a window at code $code"
  end
end

let core_room = @n.xtailc.nsg13_lv_nmos[vds] - @n.xtailc.nsg13_lv_nmos[vdss]
let buffer_room = @n.xdut.xbuf.xmt.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmt.nsg13_lv_nmos[vdss]
let converter_room = @n.xdut.xconv.xm9.nsg13_lv_nmos[vds] - @n.xdut.xconv.xm9.nsg13_lv_nmos[vdss]
meas tran core_low min core_room from=66n to=76n
meas tran buffer_low min buffer_room from=66n to=76n
meas tran converter_low min converter_room from=66n to=76n
let core_mv = 1e3*core_low
let buffer_mv = 1e3*buffer_low
let converter_mv = 1e3*converter_low
echo "headroom_core_mv = $&core_mv"
echo "headroom_buffer_mv = $&buffer_mv"
echo "headroom_converter_mv = $&converter_mv"

if windows = 3
  let headroom = min(core_mv, min(buffer_mv, converter_mv))
  echo "swing_min_mv = $&swing_min"
  echo "div_en_shift_mhz = $&shift_max"
  echo "idd_ma = $&idd_max"
  echo "tail_headroom_mv = $&headroom"
end
.endc

.end
