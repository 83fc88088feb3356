PASWO divider periods after the largest code step
* ==============================================================================
* codestep.sp : DIV4 periods after code 63 to 64 and back
* ==============================================================================

.include ../spice/paswo.spice
.include mixer_load.spice

.param vdd=1.2
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsup    sup     0       {vdd}
rsup    sup     vdd     0.1
vdrv    vdrv    0       {vdd}
vss     vss     0       0
iref    vdrv    iref    100u

* ------------------------------------------------------------------------------
* Enables and code through kit buffers
* ------------------------------------------------------------------------------
* EN and DIV_EN rise together, as at a calibration event. Code 63 holds until
* 150 ns, code 64 until 325 ns, then code 63 again. Every bit line moves at
* the same edge, as the search logic's code register does.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
xben    en      en_in   vdrv vss  sg13g2_buf_1
xbdiv   div_en  en_in   vdrv vss  sg13g2_buf_1

vlow    low_s   0       pwl(0 {vdd} 150n {vdd} 150.1n 0 325n 0 325.1n {vdd})
vhigh   high_s  0       pwl(0 0 150n 0 150.1n {vdd} 325n {vdd} 325.1n 0)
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

* The judge counts tank edges inside each DIV4 period of this same run, so
* the step limit only has to resolve each tank period, not its frequency.
.options method=trap reltol=1e-3

* ------------------------------------------------------------------------------
* Run and table for the period judge
* ------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) v(div4) v(code0) v(code6)
tran 5p 500n 0 20p
let diff = v(lop) - v(lon)
let divided = v(div4)/supply
let code = 63*(v(code0) gt 0.5*supply) + 64*(v(code6) gt 0.5*supply)
wrdata codestep.dat diff divided code
.endc

.end
