PASWO transient of the whole analog chain at codes 0, 64 and 127
* ==============================================================================
* tran.sp : span, swing, current, DIV_EN shift and tail headroom
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=40f
.csparam supply={vdd}

* Bound of the extraction's parasitics: the kit's pre_layout of every MOS
.param prelayout=0
.csparam bound={prelayout}

* ------------------------------------------------------------------------------
* Enables and code
* ------------------------------------------------------------------------------
* One run visits codes 0, 64 and 127 in the order of the search logic. At each
* code the calibration state (DIV_EN high) is measured first, then DIV_EN
* falls and the use state is measured. DIV_EN rises again with each code
* change, as the logic raises it with its first code of an event. The
* windows are placed by tran_figures.py from the edges of this run.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 2n 0 2.1n {vdd} 80n {vdd} 80.1n 0 105n 0 105.1n {vdd}
+                           185n {vdd} 185.1n 0 210n 0 210.1n {vdd} 287n {vdd} 287.1n 0)
rdiv    div_s   div_in  100
vhigh   high_s  0       pwl(0 0 105n 0 105.1n {vdd})
vlow    low_s   0       pwl(0 0 210n 0 210.1n {vdd})

rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  low_s   c4_in   100
rcode5  low_s   c5_in   100
rcode6  high_s  c6_in   100

* ------------------------------------------------------------------------------
* Tail headroom sense
* ------------------------------------------------------------------------------
* A copy of the oscillator's tail device sees the tail's gate, drain and
* source voltages through sources that load nothing, so its Vdsat is the
* tail's own, also in the extracted core, whose devices have no schematic
* names to probe.
btailg  tail_g  0       v=v(iref) - v(xdut.xcore.xtail.source)
btaild  tail_d  0       v=v(xdut.xcore.tail) - v(xdut.xcore.xtail.source)
xtailc  tail_d  tail_g  0 0  sg13_lv_nmos w=275u l=0.26u ng=55

* Trapezoidal steps of at most 6 ps keep the run within its time at the
* slowest corner. tran_figures.py removes their frequency error from the
* steps that each window took.
.options method=trap klu

* ------------------------------------------------------------------------------
* Run and table for tran_figures.py
* ------------------------------------------------------------------------------
* Headroom is Vds - Vdsat of every tail and mirror device.
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) v(xdut.bufp) v(xdut.bufn) i(vsup) v(en) v(div_en) v(code0) v(code6)
+ @n.xtailc.nsg13_lv_nmos[vds] @n.xtailc.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuf.xmt.nsg13_lv_nmos[vds] @n.xdut.xbuf.xmt.nsg13_lv_nmos[vdss]
+ @n.xdut.xconv.xm9.nsg13_lv_nmos[vds] @n.xdut.xconv.xm9.nsg13_lv_nmos[vdss]
tran 1p 316n 0 6p

let diff = v(lop) - v(lon)
let prescaler = v(xdut.bufp) - v(xdut.bufn)
let supply_current = -i(vsup)
let core_room = @n.xtailc.nsg13_lv_nmos[vds] - @n.xtailc.nsg13_lv_nmos[vdss]
let buffer_room = @n.xdut.xbuf.xmt.nsg13_lv_nmos[vds] - @n.xdut.xbuf.xmt.nsg13_lv_nmos[vdss]
let converter_room = @n.xdut.xconv.xm9.nsg13_lv_nmos[vds] - @n.xdut.xconv.xm9.nsg13_lv_nmos[vdss]
let enable = v(en)/supply
let divider = v(div_en)/supply
let code = 63*(v(code0) gt 0.5*supply) + 64*(v(code6) gt 0.5*supply)
wrdata tran.dat diff prescaler supply_current core_room buffer_room converter_room enable divider code
echo "pre_layout = $&bound"
.endc

.end
