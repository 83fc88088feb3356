PASWO turn-on settling of the tank frequency and the buffer tail
* ==============================================================================
* settle.sp : frequency after EN and after a code step
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=2f
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Enables and code
* ------------------------------------------------------------------------------
* EN and DIV_EN rise together at code 0, as the search logic raises them at
* the start of an event, and the tank starts from about 1 mV. Code 0 is held
* for 300 ns past EN and one window more. Code 63 follows at 312 ns and code
* 64 at 412 ns, the step of the most units, held for 114 ns.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
rdiv    en_s    div_in  100

vlow    low_s   0       pwl(0 0 312n 0 312.1n {vdd} 412n {vdd} 412.1n 0)
vhigh   high_s  0       pwl(0 0 412n 0 412.1n {vdd})
rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  low_s   c4_in   100
rcode5  low_s   c5_in   100
rcode6  high_s  c6_in   100

* Same integration as the tran bench. settle_figures.py removes the
* frequency error of the steps from each window.
.options method=trap klu

* ------------------------------------------------------------------------------
* Run and table for settle_figures.py
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) v(en) v(code0) v(code6) @n.xdut.xbuf.xmt.nsg13_lv_nmos[ids]
tran 1p 526n 0 6p

let diff = v(lop) - v(lon)
let buffer_tail = @n.xdut.xbuf.xmt.nsg13_lv_nmos[ids]
let enable = v(en)/supply
let code = 63*(v(code0) gt 0.5*supply) + 64*(v(code6) gt 0.5*supply)
wrdata settle.dat diff buffer_tail enable code
.endc

.end
