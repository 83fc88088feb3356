prescaler at 3.0 GHz and 1.95 GHz from the buffer's output resistance
* ==============================================================================
* prescaler.sp : divide-by-4 period check at both band edges
* ==============================================================================
.param vdd=1.2
.param fhigh=3.0e9 flow=1.95e9 amp=0.15 rsource=300
.include ../spice/prescaler.spice
.include ../spice/wires/cml2cmos.spice

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VENIN  en_in   0       pulse(0 {vdd} 1n 100p 100p 1 2)

* ------------------------------------------------------------------------------
* Divider chain at 3.0 GHz
* ------------------------------------------------------------------------------
* Each chain has its own reference diode and enable buffer, so the two
* copies share nothing but the supply.
IREFH  0       irefh   100u
XMREFH irefh   irefh   0 0  sg13_lv_nmos w=5u l=0.26u ng=1
XENH   enh     en_in   vdd 0  sg13g2_buf_1

VCMH   vcmh    0       {vdd-0.25}
VSPH   sph     vcmh    sin(0 {amp} {fhigh})
VSNH   snh     vcmh    sin(0 {-amp} {fhigh})
RSPH   sph     inph    {rsource}
RSNH   snh     innh    {rsource}

XPREH  inph innh outph outnh enh irefh vdd 0  prescaler
XCONVH outph outnh div4_3000 enh irefh vdd 0  cml2cmos
XWCONH outph outnh div4_3000 enh irefh 0      cml2cmos_wires
XFFH   qh qnh div4_3000 qnh vdd vdd 0          sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Divider chain at 1.95 GHz
* ------------------------------------------------------------------------------
IREFL  0       irefl   100u
XMREFL irefl   irefl   0 0  sg13_lv_nmos w=5u l=0.26u ng=1
XENL   enl     en_in   vdd 0  sg13g2_buf_1

VCML   vcml    0       {vdd-0.25}
VSPL   spl     vcml    sin(0 {amp} {flow})
VSNL   snl     vcml    sin(0 {-amp} {flow})
RSPL   spl     inpl    {rsource}
RSNL   snl     innl    {rsource}

XPREL  inpl innl outpl outnl enl irefl vdd 0  prescaler
XCONVL outpl outnl div4_1950 enl irefl vdd 0   cml2cmos
XWCONL outpl outnl div4_1950 enl irefl 0       cml2cmos_wires
XFFL   ql qnl div4_1950 qnl vdd vdd 0           sg13g2_dfrbp_1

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
