PASWO transient frequency at the model's fitting and comparison codes
* ==============================================================================
* model_tran.sp : whole chain at codes 0, 16, 64, 112 and 127, both states
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=40f
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Enables and code
* ------------------------------------------------------------------------------
* Codes 0, 16, 64, 112 and 127 follow each other every 105 ns, with the
* tran bench's timing at each code. The calibration state (DIV_EN high) comes
* first, then DIV_EN falls and the use state follows, as after a search.
* DIV_EN rises again with each code change, as at the start of an event.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 2n 0 2.1n {vdd}
+                           80n {vdd} 80.1n 0 105n 0 105.1n {vdd}
+                           185n {vdd} 185.1n 0 210n 0 210.1n {vdd}
+                           290n {vdd} 290.1n 0 315n 0 315.1n {vdd}
+                           395n {vdd} 395.1n 0 420n 0 420.1n {vdd}
+                           500n {vdd} 500.1n 0)
rdiv    div_s   div_in  100
vlow    low_s   0       pwl(0 0 420n 0 420.1n {vdd})
vbit4   bit4_s  0       pwl(0 0 105n 0 105.1n {vdd} 210n {vdd} 210.1n 0 315n 0 315.1n {vdd})
vbit5   bit5_s  0       pwl(0 0 315n 0 315.1n {vdd})
vbit6   bit6_s  0       pwl(0 0 210n 0 210.1n {vdd})

rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  bit4_s  c4_in   100
rcode5  bit5_s  c5_in   100
rcode6  bit6_s  c6_in   100

* Same integration as the tran bench, so the model is fitted and judged on
* one definition of transient frequency.
.options method=trap klu

* ------------------------------------------------------------------------------
* Run and table for the model bench
* ------------------------------------------------------------------------------
* The model bench places the windows from the edges of this run, as the tran
* bench does, and prints the supply of the run, which it holds to the
* corner's.
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) v(sup) v(en) v(div_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 1p 525n 0 6p

let diff = v(lop) - v(lon)
let enable = v(en)/supply
let divider = v(div_en)/supply
let code = (v(code0) gt 0.5*supply) + 2*(v(code1) gt 0.5*supply) + 4*(v(code2) gt 0.5*supply)
+ + 8*(v(code3) gt 0.5*supply) + 16*(v(code4) gt 0.5*supply) + 32*(v(code5) gt 0.5*supply)
+ + 64*(v(code6) gt 0.5*supply)
wrdata model_tran.dat diff enable divider code

let supply_avg = -1
meas tran supply_avg avg v(sup)
let supply_v = supply_avg
print supply_v
.endc

.end
