ring oscillator band and control sweep
* ============================================================================
* ring.sp                   ring oscillator tuning over bands and window
* ============================================================================

.include $ROOT/spice/vco.sp

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xvco vctrl band4 band3 band2 band1 band0 out vdd 0 vco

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
* Band code
* ----------------------------------------------------------------------------
.param bit4 = 0 bit3 = 0 bit2 = 0 bit1 = 0 bit0 = 0
vbit4 drive4 0     {bit4*vdd}
vbit3 drive3 0     {bit3*vdd}
vbit2 drive2 0     {bit2*vdd}
vbit1 drive1 0     {bit1*vdd}
vbit0 drive0 0     {bit0*vdd}
rbit4 drive4 band4 {1k*rfactor}
rbit3 drive3 band3 {1k*rfactor}
rbit2 drive2 band2 {1k*rfactor}
rbit1 drive1 band1 {1k*rfactor}
rbit0 drive0 band0 {1k*rfactor}

* ----------------------------------------------------------------------------
* Load on out
* ----------------------------------------------------------------------------
* Stand-in for the output buffer and the first divider cell until those
* leaves exist: one inverter of four fins, on its own supply.
Nloadp load out vaux vaux pmos_lvt l=20n nfin=4 $ four fins, stand-in load
Nloadn load out 0    0    nmos_lvt l=20n nfin=4 $ four fins, stand-in load
cload  load 0 {cwire}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The ring starts from a set state with uic. An operating point with one ring
* node held failed to converge at the fast corner.
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0
.ic v(vctrl)={vfrac*vdd}
.ic v(band4)={bit4*vdd} v(band3)={bit3*vdd} v(band2)={bit2*vdd}
.ic v(band1)={bit1*vdd} v(band0)={bit0*vdd}

.csparam supply = {vdd}
.csparam wire   = {cwire}
.option method=trap

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
setplot const
let bands   = 32
let first   = 6
let cycles  = 10
let steps   = 50
let ceiling = 2e-12
let half    = supply / 2
let middle  = first + cycles / 2
let last    = first + cycles
set half        = "$&half"
set rise_first  = "$&first"
set rise_middle = "$&middle"
set rise_last   = "$&last"
let fracs   = vector(2)
let fracs[0] = 0.36
let fracs[1] = 0.64
let guess   = vector(2)
let guess[0] = 1/8e9
let guess[1] = 1/8e9
let band_col  = vector(64) * 0
let vctrl_col = vector(64) * 0
let freq_col  = vector(64) * 0
let power_col = vector(64) * 0
let failures  = 0
echo "ring corner: supply $&supply V, cwire $&wire F"

* ----------------------------------------------------------------------------
* Bands and window ends
* ----------------------------------------------------------------------------
let band = 0
while band < bands
  let rest = band
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  let side = 0
  while side < 2
    let frac = fracs[side]
    alterparam vfrac = $&frac
    reset

    * The previous band's period, stretched, sets the step and the length.
    * The step is held to 2 ps because a tap inverter that swings rail to rail
    * inside one step stops Newton iteration on the kit's models.
    let tmax  = guess[side] / steps
    if tmax > ceiling
      let tmax = ceiling
    end
    let tstop = (last + 3) * guess[side] * 1.1
    tran $&tmax $&tstop 0 $&tmax uic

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

    * every measure must have succeeded, with a full swing and a settled period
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

    let row = 2 * const.band + const.side
    if good = 1
      let period = (t_last - t_first) / const.cycles
      let const.freq_col[row]  = 1e-9 / period
      let const.power_col[row] = -1e3 * i_sup * const.supply
      let const.guess[const.side] = 1.1 * period
    else
      let const.failures = const.failures + 1
      let const.freq_col[row]  = 0
      let const.power_col[row] = 0
      echo "ring failure: band $&const.band at vctrl share $&frac does not oscillate cleanly"
    end
    let const.band_col[row]  = const.band
    let const.vctrl_col[row] = frac * const.supply
    destroy $curplot
    setplot const
    let side = side + 1
  end
  let band = band + 1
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
  echo "ring: $&failures runs failed, no figures"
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

echo "ring power taken at band $&power_band, $&power_freq GHz"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlap"
echo "kv_sign = $&kv_sign"
echo "kvf_min = $&kvf_min"
echo "kvf_max = $&kvf_max"
echo "power_mw = $&power"
quit 0
.endc

.end
