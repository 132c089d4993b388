buf bench, output duty from the ring through the buffer into the tile clock load
* ============================================================================
* buf.sp                    output duty from the ring and the buffer
* ============================================================================

.include $ROOT/spice/vco.sp

* block = 1 builds the buffer alone behind ideal pulses, block = 0 the ring
* with its loads. band_first holds the band lines until t_switch, and
* band_second after it.
.param block       = 0
.param vfrac       = 0.36
.param band_first  = 31
.param band_second = 31
.param t_switch    = 1

.param first4  = {floor(band_first/16)}
.param first3  = {floor(band_first/8)   - 2*floor(band_first/16)}
.param first2  = {floor(band_first/4)   - 2*floor(band_first/8)}
.param first1  = {floor(band_first/2)   - 2*floor(band_first/4)}
.param first0  = {band_first            - 2*floor(band_first/2)}
.param second4 = {floor(band_second/16)}
.param second3 = {floor(band_second/8)  - 2*floor(band_second/16)}
.param second2 = {floor(band_second/4)  - 2*floor(band_second/8)}
.param second1 = {floor(band_second/2)  - 2*floor(band_second/4)}
.param second0 = {band_second           - 2*floor(band_second/2)}

.if (block > 0.5)
* ----------------------------------------------------------------------------
* Buffer alone behind ideal pulses at 5.0 and 7.5 GHz
* ----------------------------------------------------------------------------
* Each source inverter gives the buffer a real edge and source impedance.
.param period_lo = 200p
.param period_hi = {1/7.5g}

vdd      vdd      0        pwl(0 0 200p {vdd})
vbuf_hi  vdd      vdd_hi   0

vclk_lo  clk_lo   0        pulse(0 {vdd} 0 20p 20p {period_lo/2 - 20p} {period_lo})
Ntap_lp  tap_lo   clk_lo   vdd      vdd      pmos_lvt l=20n nfin=2   $ as the buffer's first stage
Ntap_ln  tap_lo   clk_lo   0        0        nmos_lvt l=20n nfin=2   $ as the buffer's first stage
Xbuf_lo  tap_lo   out_lo   vdd      0        buf
Cload_lo out_lo   0        {50f*cfactor}

vclk_hi  clk_hi   0        pulse(0 {vdd} 0 20p 20p {period_hi/2 - 20p} {period_hi})
Ntap_hp  tap_hi   clk_hi   vdd      vdd      pmos_lvt l=20n nfin=2   $ as the buffer's first stage
Ntap_hn  tap_hi   clk_hi   0        0        nmos_lvt l=20n nfin=2   $ as the buffer's first stage
Xbuf_hi  tap_hi   out_hi   vdd_hi   0        buf
Cload_hi out_hi   0        {50f*cfactor}

* Known answers for the duty measurement, and a train with its pulse at 1.6 ns
* left out, which the measurement must reject. A failed measure would void the
* run's figures, so the rejection rests on the period check.
vref40   ref40    0        pulse(0 {vdd} 0 20p 20p {0.4*period_lo - 20p} {period_lo})
vref60   ref60    0        pulse(0 {vdd} 0 20p 20p {0.6*period_hi - 20p} {period_hi})
bgap     gap      0        v = v(ref40)*(1 - u(time - 1.5n)*u(1.7n - time))

.else
* ----------------------------------------------------------------------------
* Ring and buffer into the tile clock load
* ----------------------------------------------------------------------------
xvco     vctrl    band4    band3    band2    band1    band0    out      vdd      0        vco
cout     out      0        {cwire}
vsup     vdd      0        {vdd}
vaux     vaux     0        {vdd}

xbuf     out      clk      vaux     0        buf
cclk     clk      0        {50f*cfactor}

* ----------------------------------------------------------------------------
* Control voltage through the loop filter's series resistor and C2
* ----------------------------------------------------------------------------
vset     vset     0        {vfrac*vdd}
rset     vset     vctrl    {6.4k*rfactor}
cset     vctrl    0        {2.7p*cfactor}

* ----------------------------------------------------------------------------
* First divider cell, converter and CML bias
* ----------------------------------------------------------------------------
* The cell divides by 2, with swallow held low and reset released.
xdiv      out      swallow  swallowb rst      ncml     divp     divn     vaux     0        div23_cml
xconv     divp     divn     divout   vaux     0        cml2cmos
rswallow  swallow  0        {1k*rfactor}
rswallowb swallowb vaux     {1k*rfactor}
rrst      rst      0        {1k*rfactor}
cswallow  swallow  0        {cwire}
cswallowb swallowb 0        {cwire}
crst      rst      0        {cwire}
cdivout   divout   0        {cwire}

xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset_out vaux     0        bias
rpump    icp_ref  0        {10k*rfactor}
cncml    ncml     0        {cwire}
cvset    vset_out 0        {cwire}
ren      en       vaux     {1k*rfactor}
rtap3    tap3     0        {1k*rfactor}
rtap2    tap2     0        {1k*rfactor}
rtap1    tap1     0        {1k*rfactor}
rtap0    tap0     0        {1k*rfactor}
cen      en       0        {cwire}
ctap3    tap3     0        {cwire}
ctap2    tap2     0        {cwire}
ctap1    tap1     0        {cwire}
ctap0    tap0     0        {cwire}

* ----------------------------------------------------------------------------
* Band lines with 20 ps edges through 1 kohm
* ----------------------------------------------------------------------------
vbit4    drive4   0        pwl(0 {first4*vdd} {t_switch} {first4*vdd} {t_switch + 20p} {second4*vdd})
vbit3    drive3   0        pwl(0 {first3*vdd} {t_switch} {first3*vdd} {t_switch + 20p} {second3*vdd})
vbit2    drive2   0        pwl(0 {first2*vdd} {t_switch} {first2*vdd} {t_switch + 20p} {second2*vdd})
vbit1    drive1   0        pwl(0 {first1*vdd} {t_switch} {first1*vdd} {t_switch + 20p} {second1*vdd})
vbit0    drive0   0        pwl(0 {first0*vdd} {t_switch} {first0*vdd} {t_switch + 20p} {second0*vdd})
rbit4    drive4   band4    {1k*rfactor}
rbit3    drive3   band3    {1k*rfactor}
rbit2    drive2   band2    {1k*rfactor}
rbit1    drive1   band1    {1k*rfactor}
rbit0    drive0   band0    {1k*rfactor}
cbit4    band4    0        {cwire}
cbit3    band3    0        {cwire}
cbit2    band2    0        {cwire}
cbit1    band1    0        {cwire}
cbit0    band0    0        {cwire}

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Every run starts with uic from a set ring state, with the bias and the
* divider at zero, as in the ring testbench.
.ic v(xvco.ring1)={vdd} v(xvco.ring2)=0 v(xvco.ring3)={vdd} v(out)=0
.ic v(vctrl)={vfrac*vdd}
.ic v(band4)={first4*vdd} v(band3)={first3*vdd} v(band2)={first2*vdd}
.ic v(band1)={first1*vdd} v(band0)={first0*vdd}
.endif

.csparam supply = {vdd}
.options method=trap

.control
set ok = 1
setplot const
let half = supply/2
set half = "$&half"
echo "buf corner: supply $&supply V"

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* A point is measured over count ring periods, after settle periods that
* follow a band change. The bias and the divider take up to 5 ns to settle
* from zero, so the first band of each run is measured from t_bias on. Run
* lengths carry a margin over the expected periods, and a wider one for band
* 0, whose period at the bottom of the window is up to 12% above the fastest.
let count       = 16
let settle      = 6
let t_bias      = 5e-9
let margin      = 1.1
let margin_fast = 1.3
let fracs       = vector(2)
let fracs[0]    = 0.36
let fracs[1]    = 0.64
let targets     = vector(2)
let targets[0]  = 5.0e9
let targets[1]  = 7.5e9

* results: known answers 0 and 1, ideal pulses 2 and 3, ring points 4 to 11
* (bands 31, 0, nearest 5.0 GHz and nearest 7.5 GHz at each window end)
let duty_col   = vector(12)*0
let period_col = vector(12)*0
let out_col    = vector(12)*0
let band_col   = vector(12)*0
let frac_col   = vector(12)*0
let fastest    = 0
let power      = 0
let slowest    = 0

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Run 0 is the buffer behind ideal pulses. Runs 1 and 2 find the fastest and
* slowest periods, which set the step and the run lengths. At each window
* end, runs 3 and 5 measure bands 31 and 0, and runs 4 and 6 measure the
* bands nearest 5.0 and 7.5 GHz, chosen from bands 31 and 0 on a period
* that grows linearly with the band code.
let run = 0
while run < 7
  setplot const
  if $ok = 0
    break
  end
  let side = 0
  if run > 4.5
    let side = 1
  end
  let frac = fracs[side]
  let tmax = fastest/72
  let slot = 4 + 4*side

  * block run
  if run = 0
    alterparam block = 1
    reset
    let tmax = 1e-12
    let tstop = 5e-9
    set sigs = ( ref40 ref60 out_lo out_hi gap )
    let tds = vector(5)*0 + 1e-9
    let slots = vector(5)
    let kinds = vector(5)*0
    let kinds[4] = 2
  end

  * fastest and slowest periods
  if run = 1
    alterparam block = 0
    alterparam vfrac = 0.64
    alterparam band_first = 0
    alterparam band_second = 0
    alterparam t_switch = 1
    reset
    let tmax = 0.8e-12
    let tstop = 0.8e-9
  end
  if run = 2
    alterparam vfrac = 0.36
    alterparam band_first = 31
    alterparam band_second = 31
    reset
    let tstop = 20*fastest
  end

  * bands 31 and 0
  if run = 3 or run = 5
    let switch = t_bias + (count + 3)*margin*slowest
    let tstop = switch + (settle + count + 3)*margin_fast*fastest
    alterparam vfrac = $&frac
    alterparam band_first = 31
    alterparam band_second = 0
    alterparam t_switch = $&switch
    reset
    set sigs = ( clk out clk out )
    let tds = vector(4)
    let tds[0] = t_bias
    let tds[1] = t_bias
    let tds[2] = switch + settle*margin_fast*fastest
    let tds[3] = tds[2]
    let kinds = vector(4) - 2*floor(vector(4)/2)
    let slots = vector(4)*0 + slot
    let slots[2] = slot + 1
    let slots[3] = slot + 1
    let band_col[slot] = 31
    let band_col[slot + 1] = 0
    let frac_col[slot] = frac
    let frac_col[slot + 1] = frac
  end

  * bands nearest 5.0 and 7.5 GHz
  if run = 4 or run = 6
    let period_0 = period_col[slot + 1]
    let period_31 = period_col[slot]
    let chosen = vector(2)
    let k = 0
    while k < 2
      let share = (1/targets[k] - period_0)/(period_31 - period_0)
      if share < 0 or share > 1
        let goal = targets[k]
        echo "Error: $&goal Hz lies outside bands 31 and 0 at vctrl share $&frac"
        set ok = 0
      end
      let chosen[k] = floor(31*share + 0.5)
      if chosen[k] < 0
        let chosen[k] = 0
      end
      if chosen[k] > 31
        let chosen[k] = 31
      end
      let k = k + 1
    end
    let lap = (period_31 - period_0)/31
    let guess_5g0 = period_0 + chosen[0]*lap
    let guess_7g5 = period_0 + chosen[1]*lap
    let switch = t_bias + (count + 3)*margin*guess_5g0
    let tstop = switch + (settle + count + 3)*margin*guess_7g5
    let band_5g0 = chosen[0]
    let band_7g5 = chosen[1]
    alterparam vfrac = $&frac
    alterparam band_first = $&band_5g0
    alterparam band_second = $&band_7g5
    alterparam t_switch = $&switch
    reset
    set sigs = ( clk out clk out )
    let tds = vector(4)
    let tds[0] = t_bias
    let tds[1] = t_bias
    let tds[2] = switch + settle*margin*guess_7g5
    let tds[3] = tds[2]
    let kinds = vector(4) - 2*floor(vector(4)/2)
    let slots = vector(4)*0 + slot + 2
    let slots[2] = slot + 3
    let slots[3] = slot + 3
    let band_col[slot + 2] = chosen[0]
    let band_col[slot + 3] = chosen[1]
    let frac_col[slot + 2] = frac
    let frac_col[slot + 3] = frac
  end

  if $ok = 0
    break
  end

  * ------------------------------------------------------------------------
  * Transient
  * ------------------------------------------------------------------------
  let t_end = -1
  tran $&tmax $&tstop 0 $&tmax uic
  let const.t_end = time[length(time) - 1]
  if const.t_end < 0.999*const.tstop
    echo "Error: run $&const.run stopped at $&const.t_end s"
    set ok = 0
    break
  end

  if const.run = 1 or const.run = 2
    let t_a = -1
    let t_b = -1
    meas tran t_a when v(out)=$half rise=1
    meas tran t_b when v(out)=$half rise=3
    let probe = 0
    if t_a > 0
      if t_b > t_a
        let probe = (t_b - t_a)/2
      end
    end
    if probe = 0
      echo "Error: the ring does not oscillate in run $&const.run"
      set ok = 0
      break
    end
    if const.run = 1
      let const.fastest = probe
    else
      let const.slowest = probe
    end
  end

  * ------------------------------------------------------------------------
  * Duty over count periods, from crossings at half the supply
  * ------------------------------------------------------------------------
  * Each window starts at its first rise after td. The mean periods of its
  * two halves must agree, so a band that is still settling fails. Kind 0 is
  * a figure, kind 1 the ring's own output kept beside it, and kind 2 a
  * signal that the measurement must reject.
  if const.run = 0 or const.run > 2.5
    let index = 0
    foreach sig $sigs
      let td = const.tds[index]
      let where = const.slots[index]
      let kind = const.kinds[index]
      let bad = 0
      let high = 0
      let t_first = -1
      let t_mid = -1
      let t_last = -1
      let mid = const.count/2 + 1
      let last = const.count + 1
      meas tran t_first when v($sig)=$half rise=1 td=$&td
      meas tran t_mid when v($sig)=$half rise=$&mid td=$&td
      meas tran t_last when v($sig)=$half rise=$&last td=$&td
      if t_first < 0 or t_mid le t_first or t_last le t_mid
        echo "measure: too few edges on $sig in run $&const.run"
        let bad = 1
      else
        let k = 1
        while k le const.count
          let t_rise = -1
          let t_fall = -1
          meas tran t_rise when v($sig)=$half rise=$&k td=$&td
          meas tran t_fall when v($sig)=$half fall=1 td=$&t_rise
          if t_rise < 0 or t_fall le t_rise
            echo "measure: missing edge on $sig in run $&const.run"
            let bad = 1
          end
          let high = high + t_fall - t_rise
          let k = k + 1
        end
        let early = t_mid - t_first
        let late = t_last - t_mid
        if abs(early - late) > 0.005*late
          echo "measure: $sig has not settled in run $&const.run"
          let bad = 1
        end
        let duty = 100*high/(t_last - t_first)
        if kind = 1
          let const.out_col[where] = duty
        end
        if kind = 0
          let const.duty_col[where] = duty
          let const.period_col[where] = (t_last - t_first)/const.count
        end

        * full swing into the tile load
        if const.run > 2.5 and kind = 0
          let v_high = -1
          let v_low = -1
          meas tran v_high max v(clk) from=$&t_first to=$&t_last
          meas tran v_low min v(clk) from=$&t_first to=$&t_last
          if v_high < 0.9*const.supply or v_low > 0.1*const.supply
            echo "measure: clk does not swing rail to rail in run $&const.run"
            let bad = 1
          end
        end

        * buffer power at 7.5 GHz
        if const.run = 0 and index = 3
          let ibuf = 0
          meas tran ibuf avg i(vbuf_hi) from=$&t_first to=$&t_last
          let const.power = 1e3*ibuf*const.supply
        end
      end

      if kind = 2 and bad = 0
        echo "Error: the measurement accepts a missing pulse on $sig"
        set ok = 0
      end
      if kind < 2 and bad = 1
        echo "Error: no duty from $sig in run $&const.run"
        set ok = 0
      end
      let index = index + 1
    end
  end

  setplot const
  let run = run + 1
end
setplot const

* ----------------------------------------------------------------------------
* Checks on the measurement
* ----------------------------------------------------------------------------
let per_lo = 200p
let per_hi = 1/7.5g
if abs(duty_col[0] - 40) > 0.2 or abs(duty_col[1] - 60) > 0.2
  echo "Error: duty measurement fails its 40% and 60% references"
  set ok = 0
end
if abs(period_col[0]/per_lo - 1) > 0.005 or abs(period_col[2]/per_lo - 1) > 0.005
  echo "Error: 5.0 GHz period not seen"
  set ok = 0
end
if abs(period_col[1]/per_hi - 1) > 0.005 or abs(period_col[3]/per_hi - 1) > 0.005
  echo "Error: 7.5 GHz period not seen"
  set ok = 0
end

* worst of two values, checked in both orders
compose check_a values 44 53
compose check_b values 53 44
if vecmax(abs(check_a - 50)) ne 6 or vecmax(abs(check_b - 50)) ne 6
  echo "Error: worst-case selection"
  set ok = 0
end

* ----------------------------------------------------------------------------
* Ring points
* ----------------------------------------------------------------------------
* The chosen bands must land within 4% of 5.0 and 7.5 GHz.
let errors = vector(8)*0
let k = 0
while k < 8
  let where = 4 + k
  let freq = 0
  if period_col[where] > 0
    let freq = 1e-9/period_col[where]
  end
  let band = band_col[where]
  let vctrl = frac_col[where]*supply
  let duty = duty_col[where]
  let duty_out = out_col[where]
  let errors[k] = abs(duty - 50)
  let error = errors[k]
  echo "point band $&band vctrl $&vctrl V: $&freq GHz, duty $&duty % at clk and $&duty_out % at out, error $&error points"
  let kind = k - 4*floor(k/4)
  if kind > 1.5
    let goal = targets[kind - 2]*1e-9
    if abs(freq/goal - 1) > 0.04
      echo "Error: band $&band gives $&freq GHz, not near $&goal GHz"
      set ok = 0
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let block_duty = vector(2)
let block_duty[0] = duty_col[2]
let block_duty[1] = duty_col[3]
let block_lo = duty_col[2]
let block_hi = duty_col[3]
let block_worst = vecmax(abs(block_duty - 50))
let worst = vecmax(errors)

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9

if $ok = 1
  echo "block_duty_5g0_pct = $&block_lo"
  echo "block_duty_7g5_pct = $&block_hi"
  echo "block_duty_err_pct = $&block_worst"
  echo "duty_err_pct = $&worst"
  echo "power_mw = $&power"
  echo "cpu_s = $&cpu_s"
else
  echo "Error: buf bench failed, no figures"
  echo "cpu_s = $&cpu_s"
end
.endc
.end
