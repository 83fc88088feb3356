PASWO terminal voltages of every MOS at codes 0 and 127 and across bit 6 turning off
* ==============================================================================
* stress.sp : device voltages and junction bias of the IP
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=40f

* ------------------------------------------------------------------------------
* Enables and code
* ------------------------------------------------------------------------------
* Codes 0 and 127 keep the tran bench's timing, the calibration state first
* and the use state after DIV_EN falls. With DIV_EN low, code 64 follows at
* 210 ns and bit 6 turns off at 270 ns (code 63), after which the run goes
* on for one code settle time.
ven     en_s    0       pwl(0 0 2n 0 2.1n {vdd})
ren     en_s    en_in   100
vdiv    div_s   0       pwl(0 0 2n 0 2.1n {vdd} 80n {vdd} 80.1n 0 105n 0 105.1n {vdd}
+                           185n {vdd} 185.1n 0)
rdiv    div_s   div_in  100
vlow    low_s   0       pwl(0 0 105n 0 105.1n {vdd} 210n {vdd} 210.1n 0 270n 0 270.1n {vdd})
vhigh   high_s  0       pwl(0 0 105n 0 105.1n {vdd} 270n {vdd} 270.1n 0)

rcode0  low_s   c0_in   100
rcode1  low_s   c1_in   100
rcode2  low_s   c2_in   100
rcode3  low_s   c3_in   100
rcode4  low_s   c4_in   100
rcode5  low_s   c5_in   100
rcode6  high_s  c6_in   100

* Same integration and step limit as the tran bench. A tank peak lies at
* most 3 ps from a step, which reads it low by about 1 mV.
.options method=trap klu

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* stress.py adds a .save line for every terminal net of the devices it
* judges and reads the raw file.
.control
tran 1p 335n 0 6p
write stress.raw
.endc

.end
