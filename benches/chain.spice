* ==============================================================================
* chain.spice : PASWO in its transient test fixture
* ==============================================================================
* Each bench drives en_in, div_in and c0_in to c6_in and sets .param kick.
.include ../spice/paswo.spice
.include mixer_load.spice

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
xben    en      en_in   vdrv vss  sg13g2_buf_1
xbdiv   div_en  div_in  vdrv vss  sg13g2_buf_1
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
* A charge of kick coulombs moves from LON to LOP while EN rises, about 1 mV
* differential for 2 fC at code 0. The source is a current source that
* follows the rising edge of the bench's own EN drive, so once that edge has
* passed it carries no current and loads neither the tank nor the EN pin.
bkick   lon     lop     i={kick/vdd}*max(ddt(v(en_in)), 0)

* ------------------------------------------------------------------------------
* PASWO and its loads
* ------------------------------------------------------------------------------
xdut    vdd vss iref en div_en code0 code1 code2 code3 code4 code5 code6 lop lon div4  paswo

* one mixer switch pair
* The port is rated with the mixer's common mode at 0.7 V, which keeps that
* pair within the kit's 1.5 V for sg13_lv up to a tank peak of 2.2 V.
xmix    lop lon mixcm vss  mixer_load
vmix    mix_s   0       0.7
rmix    mix_s   mixcm   100

* DIV4 clocks a kit flip-flop, as the static divide-by-2 of the logic does
xflop   q qn div4 qn vdrv vdrv vss  sg13g2_dfrbp_1

* While EN is low only leakage sets the tail sources, as in the ac fixture,
* so every node gets a 1 Tohm shunt for the operating point.
.option rshunt=1e12
