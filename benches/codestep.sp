PASWO divider periods after the largest code step
* ==============================================================================
* codestep.sp : tail at DIV_EN and DIV4 periods after code steps
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=40f
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Enables and code
* ------------------------------------------------------------------------------
* The tank starts at code 63 with DIV_EN low. At 80 ns DIV_EN rises with the
* tank running and the code held, as at an event that starts while osc_on
* keeps the oscillator on. Code 64 follows at 125 ns and code 63 again at
* 275 ns. Every bit line moves at the same edge, as the search logic's code
* register does.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 80n 0 80.1n {vdd})
rdiv    div_s   div_in  100

vlow    low_s   0       pwl(0 {vdd} 125n {vdd} 125.1n 0 275n 0 275.1n {vdd})
vhigh   high_s  0       pwl(0 0 125n 0 125.1n {vdd} 275n {vdd} 275.1n 0)
rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  low_s   c4_in   100
rcode5  low_s   c5_in   100
rcode6  high_s  c6_in   100

* The judge counts tank edges inside each DIV4 period of this same run, so
* the step limit only has to resolve each tank period, not its frequency.
.options method=trap reltol=1e-3

* ------------------------------------------------------------------------------
* Run, tail current and table for the period judge
* ------------------------------------------------------------------------------
* The tail current is the coil's DC current. It flows out of the centre tap,
* against the direction of the coil's branch currents, and is averaged over
* two tank periods at a time for 30 ns after DIV_EN rises. A failed measure
* keeps its old value, so each starts from -1.
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) v(div4) v(code0) v(code6) l.xdut.xcoil.l1#branch l.xdut.xcoil.l2#branch
tran 5p 425n 0 20p

let tail = -(l.xdut.xcoil.l1#branch + l.xdut.xcoil.l2#branch)
let settled = -1
meas tran settled avg tail from=60n to=80n
let dip_max = -1
let pair = 0
while pair < 40
  let pair_start = -1
  let pair_stop = -1
  let first = 2*pair + 1
  let last = 2*pair + 3
  meas tran pair_start when v(lop)=v(lon) rise=$&first td=80n
  meas tran pair_stop when v(lop)=v(lon) rise=$&last td=80n
  if pair_start > 0 and pair_stop > pair_start and settled > 0
    meas tran pair_avg avg tail from=$&pair_start to=$&pair_stop
    let dip = 100*abs(pair_avg - settled)/settled
    let dip_max = max(dip_max, dip)
  else
    let dip_max = 1e9
  end
  let pair = pair + 1
end
let settled_ma = 1e3*settled
echo "tail_settled_ma = $&settled_ma"
echo "tail_dip_pct = $&dip_max"

let diff = v(lop) - v(lon)
let divided = v(div4)/supply
let code = 63*(v(code0) gt 0.5*supply) + 64*(v(code6) gt 0.5*supply)
wrdata codestep.dat diff divided code
.endc

.end
