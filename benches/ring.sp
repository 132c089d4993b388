ring oscillator band and control sweep
* ============================================================================
* ring.sp                   ring oscillator tuning over bands and window
* ============================================================================

.include $ROOT/spice/vco.sp

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xvco vctrl band4 band3 band2 band1 band0 out vdd 0 vco
cout out 0 {cwire}

* The loads have their own supply, so that i(vsup) is the ring's alone.
vsup vdd  0 {vdd}
vaux vaux 0 {vdd}

* ----------------------------------------------------------------------------
* Control voltage
* ----------------------------------------------------------------------------
* The source stands for the loop filter, so it drives vctrl through the
* filter's series resistor and carries its shunt capacitor.
.param vfrac = 0.36
vset  vset  0     {vfrac*vdd}
rset  vset  vctrl {6.4k*rfactor}
cset  vctrl 0     {2.7p*cfactor}

* ----------------------------------------------------------------------------
* Output buffer into the tile clock load
* ----------------------------------------------------------------------------
xbuf  out clk vaux 0 buf
cclk  clk 0   {50f*cfactor}

* ----------------------------------------------------------------------------
* First divider cell and its converter
* ----------------------------------------------------------------------------
* The cell divides by 2, with swallow held low and reset released.
xdiv  out swallow swallowb rst ncml divp divn vaux 0 div23_cml
xconv divp divn divout vaux 0 cml2cmos

rswallow  swallow  0        {1k*rfactor}
rswallowb swallowb vaux     {1k*rfactor}
rrst      rst      0        {1k*rfactor}
cswallow  swallow  0        {cwire}
cswallowb swallowb 0        {cwire}
crst      rst      0        {cwire}
cdivout   divout   0        {cwire}

* ----------------------------------------------------------------------------
* CML tail bias
* ----------------------------------------------------------------------------
xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset_out vaux 0 bias
rpump icp_ref  0 {10k*rfactor}     $ stands for the pump input
cncml ncml     0 {cwire}
cvset vset_out 0 {cwire}

ren   en   vaux  {1k*rfactor}
rtap3 tap3 0     {1k*rfactor}
rtap2 tap2 0     {1k*rfactor}
rtap1 tap1 0     {1k*rfactor}
rtap0 tap0 0     {1k*rfactor}
cen   en   0     {cwire}
ctap3 tap3 0     {cwire}
ctap2 tap2 0     {cwire}
ctap1 tap1 0     {cwire}
ctap0 tap0 0     {cwire}

* ----------------------------------------------------------------------------
* Estimated layout loads
* ----------------------------------------------------------------------------
* These add to {cwire} and stay zero unless the wire-load sweep sets them.
.param wire_ring = 0
.param wire_out  = 0
.param wire_cml  = 0
cwire_ring1 xvco.ring1 0 {wire_ring}
cwire_ring2 xvco.ring2 0 {wire_ring}
cwire_ring3 xvco.ring3 0 {wire_ring}
cwire_out   out        0 {wire_out}
cwire_divp  divp       0 {wire_cml}
cwire_divn  divn       0 {wire_cml}

* ----------------------------------------------------------------------------
* Band sequence
* ----------------------------------------------------------------------------
* A ripple counter of ring periods steps the band code every four rising
* edges of out, so one transient sweeps all 32 bands at any corner. Its top
* five bits start at the parameter first_band and wrap from 31 to 0. The band
* lines are driven with 20 ps edges through 1 kohm.
.param first_band = 0
.param start4 = {floor(first_band/16)}
.param start3 = {floor(first_band/8)  - 2*floor(first_band/16)}
.param start2 = {floor(first_band/4)  - 2*floor(first_band/8)}
.param start1 = {floor(first_band/2)  - 2*floor(first_band/4)}
.param start0 = {first_band           - 2*floor(first_band/2)}

acount [out] [edge] sense
aone   one pullup
acnt0  one edge   NULL NULL cnt0 cntb0 low_bit
acnt1  one cntb0  NULL NULL cnt1 cntb1 low_bit
acnt2  one cntb1  NULL NULL bit0 bitb0 band_bit0
acnt3  one bitb0  NULL NULL bit1 bitb1 band_bit1
acnt4  one bitb1  NULL NULL bit2 bitb2 band_bit2
acnt5  one bitb2  NULL NULL bit3 bitb3 band_bit3
acnt6  one bitb3  NULL NULL bit4 bitb4 band_bit4
adrive [bit4 bit3 bit2 bit1 bit0] [drive4 drive3 drive2 drive1 drive0] drive

.model sense     adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model pullup    d_pullup(load=1f)
.model low_bit   d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model band_bit0 d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={start0})
.model band_bit1 d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={start1})
.model band_bit2 d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={start2})
.model band_bit3 d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={start3})
.model band_bit4 d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={start4})
.model drive     dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

rbit4 drive4 band4 {1k*rfactor}
rbit3 drive3 band3 {1k*rfactor}
rbit2 drive2 band2 {1k*rfactor}
rbit1 drive1 band1 {1k*rfactor}
rbit0 drive0 band0 {1k*rfactor}
cbit4 band4  0     {cwire}
cbit3 band3  0     {cwire}
cbit2 band2  0     {cwire}
cbit1 band1  0     {cwire}
cbit0 band0  0     {cwire}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Every run starts with uic from a set ring state, and the bias and divider
* start from zero. An operating point with the held ring and the loads
* failed at tt. out starts low, because the counter's input bridge takes its
* first state from zero volts and would count a high start as an edge.
.ic v(xvco.ring1)={vdd} v(xvco.ring2)=0 v(xvco.ring3)={vdd} v(out)=0
.ic v(vctrl)={vfrac*vdd}
.ic v(band4)={start4*vdd} v(band3)={start3*vdd} v(band2)={start2*vdd}
.ic v(band1)={start1*vdd} v(band0)={start0*vdd}

.csparam supply = {vdd}
.csparam wire   = {cwire}
.option method=trap

.control
set wr_singlescale
set wr_vecnames

* The counter's XSPICE devices would cut trtol to 1. They act only between
* the measured windows, so the analog default of 7 is restored.
set xtrtol = 7

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
setplot const
let bands    = 32
let per_band = 4
let settle   = 4
let half     = supply / 2
let fracs    = vector(2)
let fracs[0] = 0.36
let fracs[1] = 0.64
let band_col  = vector(64) * 0
let vctrl_col = vector(64) * 0
let freq_col  = vector(64) * 0
let power_col = vector(64) * 0
let failures  = 0
let fastest   = 0
let slowest   = 0
set half = "$&half"
echo "ring corner: supply $&supply V, cwire $&wire F"

* ----------------------------------------------------------------------------
* Fastest point sets the step
* ----------------------------------------------------------------------------
* The tap inverter and converter outputs swing from 80% to 20% of the supply
* in a 30th to a 37th of the band 0 period at the top of the window, from ss
* to ff. The step is held to a 72nd of that period, half of the fastest edge,
* because a step as long as the edge stopped runs at ff with "Timestep too
* small".
alterparam vfrac = 0.64
alterparam first_band = 0
reset
let tstop = 0.8e-9
let t_end = -1
tran 0.8p $&tstop 0 0.8p uic
let const.t_end = time[length(time) - 1]
let t_a = -1
let t_b = -1
meas tran t_a when v(out)=$half rise=1
meas tran t_b when v(out)=$half rise=4
if const.t_end > 0.999 * const.tstop
  if t_a > 0
    if t_b > t_a
      let const.fastest = (t_b - t_a) / 3
    end
  end
end
if const.fastest = 0
  echo "ring failure: band 0 at the top of the window does not oscillate"
  quit 1
end
destroy $curplot
setplot const
let tmax = fastest / 72

* ----------------------------------------------------------------------------
* Slowest point sets the sweep length
* ----------------------------------------------------------------------------
alterparam vfrac = 0.36
alterparam first_band = 31
reset
let tstop = 20 * fastest
let t_end = -1
tran $&tmax $&tstop 0 $&tmax uic
let const.t_end = time[length(time) - 1]
let t_a = -1
let t_b = -1
meas tran t_a when v(out)=$half rise=1
meas tran t_b when v(out)=$half rise=3
if const.t_end > 0.999 * const.tstop
  if t_a > 0
    if t_b > t_a
      let const.slowest = (t_b - t_a) / 2
    end
  end
end
if const.slowest = 0
  echo "ring failure: band 31 at the bottom of the window does not oscillate"
  quit 1
end
destroy $curplot
setplot const

* The period grows almost linearly with the band code.
let sweep = bands * (fastest + slowest) / 2 + settle * slowest
let tstop = 1.1 * per_band * sweep + 4 * slowest
echo "ring step $&tmax s, fastest period $&fastest s, slowest $&slowest s"

* ----------------------------------------------------------------------------
* Band sweeps at the two window ends
* ----------------------------------------------------------------------------
* The bias and the divider take up to 5 ns to settle from zero, so each sweep
* starts with the four slowest bands and measures from band 0 on.
let start = bands - settle
alterparam first_band = $&start
let side = 0
while side < 2
  let frac = fracs[side]
  alterparam vfrac = $&frac
  reset
  let t_end = -1
  tran $&tmax $&tstop 0 $&tmax uic
  let const.t_end = time[length(time) - 1]
  if const.t_end < 0.999 * const.tstop
    echo "ring failure: sweep at vctrl share $&frac stopped at $&const.t_end s"
    quit 1
  end

  let band = 0
  while band < const.bands
    let first  = (band + const.settle) * const.per_band + 2
    let middle = first + 1
    let last   = first + 2
    set rise_first  = "$&first"
    set rise_middle = "$&middle"
    set rise_last   = "$&last"

    let t_first = -1
    let t_mid   = -1
    let t_last  = -1
    let v_high  = -1
    let v_low   = -1
    let i_sup   = 1
    meas tran t_first when v(out)=$half rise=$rise_first
    meas tran t_mid   when v(out)=$half rise=$rise_middle
    meas tran t_last  when v(out)=$half rise=$rise_last
    if t_first > 0
      if t_last > t_first
        meas tran v_high max v(out) from=$&t_first to=$&t_last
        meas tran v_low  min v(out) from=$&t_first to=$&t_last
        meas tran i_sup  avg i(vsup) from=$&t_first to=$&t_last
      end
    end

    * The plates take more than one period of the fast bands to settle after
    * the band changes, so the first two periods are left out and the two
    * after them must agree.
    let good = 0
    if t_first > 0
      if t_mid > t_first
        if t_last > t_mid
          let early = t_mid - t_first
          let late  = t_last - t_mid
          if abs(early - late) < 0.005 * late
            if v_high > 0.9 * const.supply
              if v_low < 0.1 * const.supply
                if i_sup < 0
                  let good = 1
                end
              end
            end
          end
        end
      end
    end

    * The divider's period is checked at band 0 only, to within 10%, since
    * its second period may run into band 1.
    if band = 0
      let t_c = -1
      let t_d = -1
      meas tran t_c when v(divout)=$half rise=1 td=$&t_first
      meas tran t_d when v(divout)=$half rise=2 td=$&t_first
      let divided = 0
      if t_c > 0
        if t_d > t_c
          let divided = (t_d - t_c) / (t_last - t_first)
        end
      end
      if abs(divided - 1) > 0.1
        echo "ring failure: the divider cell does not divide by 2 at vctrl share $&frac"
        let good = 0
      end
    end

    let row = 2 * band + const.side
    if good = 1
      let period = (t_last - t_first) / 2
      let const.freq_col[row]  = 1e-9 / period
      let const.power_col[row] = -1e3 * i_sup * const.supply
    else
      let const.failures = const.failures + 1
      let const.freq_col[row]  = 0
      let const.power_col[row] = 0
      echo "ring failure: band $&band at vctrl share $&frac does not oscillate cleanly"
    end
    let const.band_col[row]  = band
    let const.vctrl_col[row] = frac * const.supply
    let band = band + 1
  end

  destroy $curplot
  setplot const
  let side = side + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
setplot new
let run        = vector(64)
let band_code  = const.band_col
let vctrl_volt = const.vctrl_col
let freq_ghz   = const.freq_col
let supply_mw  = const.power_col
wrdata ring_tuning.txt band_code vctrl_volt freq_ghz supply_mw
setplot const

if failures > 0
  echo "ring: $&failures bands failed, no figures"
  quit 1
end

* A band's centre is the mean of its two window ends, and Kv/f is the secant
* over the window.
let fmin = vecmin(freq_col)
let fmax = vecmax(freq_col)
let window = 0.28 * supply
let kv_sign = 1
let kvf_min = 1e9
let kvf_max = -1e9
let overlap = 1e9
let power = 0
let nearest = 1e9
let monotonic = 1
let band = 0
while band < bands
  let f_lo = freq_col[2 * band]
  let f_hi = freq_col[2 * band + 1]
  let centre = (f_lo + f_hi) / 2
  if f_hi <= f_lo
    let kv_sign = -1
  end
  let kvf = (f_hi - f_lo) / (centre * window)
  if kvf < kvf_min
    let kvf_min = kvf
  end
  if kvf > kvf_max
    let kvf_max = kvf
  end
  if band < bands - 1
    let g_lo = freq_col[2 * band + 2]
    let g_hi = freq_col[2 * band + 3]
    let step = centre - (g_lo + g_hi) / 2
    if step > 0
      let share = 100 * (g_hi - f_lo) / step
      if share < overlap
        let overlap = share
      end
    else
      let monotonic = 0
      echo "ring failure: band $&band is not faster than the band after it"
    end
  end
  let side = 0
  while side < 2
    let row = 2 * band + side
    let distance = abs(freq_col[row] - 7.5)
    if distance < nearest
      let nearest = distance
      let power = power_col[row]
      let power_band = band
      let power_freq = freq_col[row]
    end
    let side = side + 1
  end
  let band = band + 1
end

if monotonic = 0
  quit 1
end

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s  = cpu_ns * 1e-9

echo "ring power taken at band $&power_band, $&power_freq GHz"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlap"
echo "kv_sign = $&kv_sign"
echo "kvf_min = $&kvf_min"
echo "kvf_max = $&kvf_max"
echo "power_mw = $&power"
echo "cpu_s = $&cpu_s"
quit 0
.endc

.end
