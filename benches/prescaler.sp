prescaler at 3.0 GHz from the buffer's output resistance
* ==============================================================================
* prescaler.sp : divide-by-4 period check from DIV_EN rising
* ==============================================================================
.param vdd=1.2
.param fin=3.0e9 amp=0.15 rsource=300
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice

* ------------------------------------------------------------------------------
* Supplies, bias and enable
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
IREF   0       iref    100u
XMREF  iref    iref    0 0  sg13_lv_nmos w=5u l=0.26u ng=1
VENIN  en_in   0       pulse(0 {vdd} 1n 100p 100p 1 2)
XENBUF div_en  en_in   vdd 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Source at the buffer's output common mode and resistance
* ------------------------------------------------------------------------------
VCM    vcm  0    {vdd-0.25}
VSP    sp   vcm  sin(0 {amp} {fin})
VSN    sn   vcm  sin(0 {-amp} {fin})
RSP    sp   inp  {rsource}
RSN    sn   inn  {rsource}

* ------------------------------------------------------------------------------
* Prescaler, converter and flip-flop load
* ------------------------------------------------------------------------------
XPRE   inp inn outp outn div_en iref vdd 0  prescaler
XCONV  outp outn div4 div_en iref vdd 0     cml2cmos
XWCONV outp outn div4 div_en iref 0         cml2cmos_wires
XFF    q qn div4 qn vdd vdd 0               sg13g2_dfrbp_1

.save v(div4) v(vdd)
.tran 5p 52n

* ------------------------------------------------------------------------------
* Period count
* ------------------------------------------------------------------------------
* The bias settles within about 20 ns of DIV_EN at every corner, so the count
* starts at 28 ns. A missing edge stretches a period, and a short record adds
* the periods it lacks, so either one counts as wrong.
.control
run
linearize v(div4) v(vdd)
let fin       = 3.0e9
let start     = 28e-9
let stop      = 52e-9
let nominal   = 4/fin
let tolerance = 0.25/fin
let threshold = 0.5*mean(v(vdd))
let level     = v(div4)
let points    = length(time)
let last      = -1
let checked   = 0
let wrong     = 0
let index     = floor(start/(time[1] - time[0]))
while index < points
  if time[index] > start
    if (level[index] >= threshold) & (level[index-1] < threshold)
      let fraction = (threshold - level[index-1])/(level[index] - level[index-1])
      let edge = time[index-1] + fraction*(time[index] - time[index-1])
      if last > 0
        let checked = checked + 1
        if abs(edge - last - nominal) > tolerance
          let wrong = wrong + 1
        end
      end
      let last = edge
    end
  end
  let index = index + 1
end
let expected = floor((stop - start)/nominal) - 1
if checked < expected
  let wrong = wrong + expected - checked
end
echo "wrong_periods = $&wrong"
echo "periods_checked = $&checked"
.endc
.end
