prescaler at 3.0 GHz and 1.95 GHz from the buffer's output resistance
* ==============================================================================
* prescaler.sp : divide-by-4 period check at both band edges
* ==============================================================================
.param vdd=1.2
.param fhigh=3.0e9 flow=1.95e9 amp=0.15 rsource=300
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice

* ------------------------------------------------------------------------------
* One divider chain
* ------------------------------------------------------------------------------
* Each chain has its own reference diode, enable buffer and source at the
* buffer's output common mode and resistance, so the two copies share nothing
* but the supply and the enable edge.
.subckt divider_chain div4 en_in vdd fin=3.0e9
IREF   0       iref    100u
XMREF  iref    iref    0 0  sg13_lv_nmos w=5u l=0.26u ng=1
XEN    en      en_in   vdd 0  sg13g2_buf_1

VCM    vcm     0       {vdd-0.25}
VSP    sp      vcm     sin(0 {amp} {fin})
VSN    sn      vcm     sin(0 {-amp} {fin})
RSP    sp      inp     {rsource}
RSN    sn      inn     {rsource}

XPRE   inp inn outp outn en iref vdd 0  prescaler
XCONV  outp outn div4 en iref vdd 0     cml2cmos
XWCON  outp outn div4 en iref 0         cml2cmos_wires
XFF    q qn div4 qn vdd vdd 0           sg13g2_dfrbp_1
.ends divider_chain

* ------------------------------------------------------------------------------
* Supply, enable and both chains
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VENIN  en_in   0       pulse(0 {vdd} 1n 100p 100p 1 2)
XHIGH  div4_3000 en_in vdd  divider_chain fin={fhigh}
XLOW   div4_1950 en_in vdd  divider_chain fin={flow}

.save v(div4_3000) v(div4_1950) v(vdd)
.tran 5p 52n

* ------------------------------------------------------------------------------
* Period count
* ------------------------------------------------------------------------------
* The bias settles within about 20 ns of DIV_EN at every corner, so the count
* starts at 28 ns. A missing edge stretches a period, and a short record adds
* the periods it lacks, so either one counts as wrong.
.control
run
linearize v(div4_3000) v(div4_1950) v(vdd)
let start     = 28e-9
let stop      = 52e-9
let threshold = 0.5*mean(v(vdd))
let points    = length(time)

foreach mhz 3000 1950
  let fin       = $mhz*1e6
  let nominal   = 4/fin
  let tolerance = 0.25/fin
  let level     = v(div4_$mhz)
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
  if $mhz = 3000
    echo "wrong_periods = $&wrong"
    echo "periods_checked = $&checked"
  else
    echo "wrong_periods_1950mhz = $&wrong"
    echo "periods_checked_1950mhz = $&checked"
  end
end
.endc
.end
