PASWO whole circuit with the search logic co-simulated
* ==============================================================================
* whole.sp : start-up and two search steps at transistor level
* ==============================================================================

.include chain.spice

.param vdd=1.2
.param kick=2f
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Bench clock, reset and start
* ------------------------------------------------------------------------------
* The clock passes through a kit buffer at transistor level to the logic.
vclk    clk_s   0       pulse(0 {vdd} 5n 200p 200p 12.3n 25n)
rclk    clk_s   clk_in  100
xclk    clk_b   clk_in  vdrv vss  sg13g2_buf_1
vrst    rst_s   0       pwl(0 0 3n 0 3.2n {vdd})
rrst    rst_s   rst_a   100
vstart  start_s 0       pwl(0 0 35n 0 35.2n {vdd} 65n {vdd} 65.2n 0)
rstart  start_s start_a 100
von     on_s    0       0
ron     on_s    on_a    100

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------
* Only the bridges are ideal. Their delays are set, because XSPICE defaults
* to 1 ns.
abin    [clk_b rst_a start_a on_a div4] [clk rst_n start osc_on div4_d]  bridge_in
.model  bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

acal    [clk rst_n start osc_on div4_d]
+       [d6 d5 d4 d3 d2 d1 d0 osc_en_d div_en_d busy done
+        n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 gate]  paswo_cal
.model  paswo_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/paswo_cal_whole.vvp"] delay=1p

aout    [d6 d5 d4 d3 d2 d1 d0 osc_en_d div_en_d]
+       [c6_in c5_in c4_in c3_in c2_in c1_in c0_in en_in div_in]  bridge_out
amon    [gate n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0]
+       [gate_a n12_a n11_a n10_a n9_a n8_a n7_a n6_a n5_a n4_a n3_a n2_a n1_a n0_a]  bridge_out
.model  bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Run and table for the step judge
* ------------------------------------------------------------------------------
* The XSPICE bridges hold trtol at 1 (an explicit trtol=7 changes nothing),
* so the local error sets most time points below the 20 ps limit. reltol 4e-3
* with the KLU solver takes 22% fewer time points than 2e-3 on the first
* 250 ns at typical and reads the tank 0.22% lower there, with the same
* start-up time. The judge compares the counter with the tank edges of this
* same run, so their agreement does not rest on the step, and a trial's
* frequency moves by far more than the integration error between trials.
.options method=trap reltol=4e-3 klu

.control
set wr_singlescale
set wr_vecnames
save v(lop) v(lon) v(en) v(gate_a) v(c0_in) v(c1_in) v(c2_in) v(c3_in) v(c4_in) v(c5_in) v(c6_in)
+ v(n0_a) v(n1_a) v(n2_a) v(n3_a) v(n4_a) v(n5_a) v(n6_a) v(n7_a) v(n8_a) v(n9_a) v(n10_a) v(n11_a) v(n12_a)
tran 5p 680n 0 20p

meas tran t_enable when v(en)=half rise=1
meas tran t_gate when v(gate_a)=half rise=2
let gate_ns = t_gate*1e9
let enable_ns = t_enable*1e9
print enable_ns gate_ns

let diff = v(lop) - v(lon)
let code = (v(c0_in) gt half) + 2*(v(c1_in) gt half) + 4*(v(c2_in) gt half) + 8*(v(c3_in) gt half)
+ + 16*(v(c4_in) gt half) + 32*(v(c5_in) gt half) + 64*(v(c6_in) gt half)
let count = (v(n0_a) gt half) + 2*(v(n1_a) gt half) + 4*(v(n2_a) gt half) + 8*(v(n3_a) gt half)
+ + 16*(v(n4_a) gt half) + 32*(v(n5_a) gt half) + 64*(v(n6_a) gt half) + 128*(v(n7_a) gt half)
+ + 256*(v(n8_a) gt half) + 512*(v(n9_a) gt half) + 1024*(v(n10_a) gt half)
+ + 2048*(v(n11_a) gt half) + 4096*(v(n12_a) gt half)
let window = v(gate_a) gt half
let enable = v(en) gt half
wrdata whole.dat diff code count window enable
.endc

.end
