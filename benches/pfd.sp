pfd bench, net pump charge against phase offset over the control window
* ============================================================================
* pfd.sp                    detector and pump charge against phase offset
* ============================================================================

* offset is the delay of the divider edge after the reference edge
.param offset = 0 share = 0.5 tapbit3 = 0 tapbit2 = 1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd      vdd      0        pwl(0 0 200p {vdd})
vdd_pfd  vdd      vdd_pfd  0
vdd_cp   vdd      vdd_cp   0

* ----------------------------------------------------------------------------
* Reference and divider edges
* ----------------------------------------------------------------------------
* div keeps the divider's own timing at 7.5 GHz and N = 30. It falls two ring
* periods (267 ps) before each rising edge and stays high for the rest of the
* period, so the detector's dynamic nodes are held as long as in the loop.
.param low_time = 267p
vref     ref_src  0        pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Nref1_p  ref_n    ref_src  vdd      vdd      pmos_lvt l=20n nfin=2
Nref1_n  ref_n    ref_src  0        0        nmos_lvt l=20n nfin=2
Nref2_p  ref      ref_n    vdd      vdd      pmos_lvt l=20n nfin=2
Nref2_n  ref      ref_n    0        0        nmos_lvt l=20n nfin=2
vdiv     div_src  0        pulse(0 {vdd} {1n + offset} 20p 20p {4n - low_time - 20p} 4n)
Ndiv1_p  div_n    div_src  vdd      vdd      pmos_lvt l=20n nfin=2
Ndiv1_n  div_n    div_src  0        0        nmos_lvt l=20n nfin=2
Ndiv2_p  div      div_n    vdd      vdd      pmos_lvt l=20n nfin=2
Ndiv2_n  div      div_n    0        0        nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Detector reset from the logic
* ----------------------------------------------------------------------------
* rst is high from power-up over the first reference and divider edges, and
* falls 100 ps after the first reference edge, while ref and div are high.
.param release = 1.1n
vrst     rst_src  0        pwl(0 0 200p {vdd} {release} {vdd} {release + 20p} 0)
rrst     rst_src  rst      {1k*rfactor}

* ----------------------------------------------------------------------------
* Static controls: trim 8, enabled, tap at vctrl
* ----------------------------------------------------------------------------
* The tap code follows vctrl, as the preset leaves it in the loop: tap 0,
* 4 or 8 for 0.36, 0.5 or 0.64 of vdd.
vtrim_hi trim_hi  0        {vdd}
vtrim_lo trim_lo  0        0
vtap3    tap3_src 0        {tapbit3*vdd}
vtap2    tap2_src 0        {tapbit2*vdd}
rtrim3   trim_hi  trim3    {1k*rfactor}
rtrim2   trim_lo  trim2    {1k*rfactor}
rtrim1   trim_lo  trim1    {1k*rfactor}
rtrim0   trim_lo  trim0    {1k*rfactor}
ren      trim_hi  en       {1k*rfactor}
rtap3    tap3_src tap3     {1k*rfactor}
rtap2    tap2_src tap2     {1k*rfactor}
rtap1    trim_lo  tap1     {1k*rfactor}
rtap0    trim_lo  tap0     {1k*rfactor}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ncml carries the divider's first cell with its input held, which loads it
* as the divider's tails do.
Xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset     vdd      0        bias
cicp     icp_ref  0        {cwire}
cncml    ncml     0        {cwire}
cvset    vset     0        {cwire}
Xcml     held     held     heldb    held     ncml     cml_p    cml_n    vdd      0        div23_cml
rheld    trim_lo  held     {1k*rfactor}
rheldb   trim_hi  heldb    {1k*rfactor}

* ----------------------------------------------------------------------------
* Detector and pump into a held control voltage
* ----------------------------------------------------------------------------
Xpfd     ref      div      rst      up       upb      dn       dnb      vdd_pfd  0        pfd
Xcp      up       upb      dn       dnb      vctrl    icp_ref  trim3    trim2    trim1    trim0    en       vdd_cp   0        cp
vctrl    vctrl    0        {share*vdd}

* ----------------------------------------------------------------------------
* Known charge for the measurement: 10 uA for 100 ps in each period
* ----------------------------------------------------------------------------
iknown   vdd      known    pulse(0 10u 9.4n 1p 1p 99p 4n)
vknown   known    0        {vdd/2}

* Every run powers up from zero with the supply ramp and skips the operating
* point, which can diverge with the dynamic detector nodes. The bias starts
* from the ramp as it does at power-up.
.options method=trap

* The net charges near zero offset are a few aC, far below the default chgtol
* of 10 fC, so chgtol is lowered until the truncation error sets the step.
.options chgtol=1e-20 reltol=1e-4

.control
set ok = 1
tran 1p 300p uic
let supply = v(vdd)[length(v(vdd)) - 1]
setplot const
let vsup = tran1.supply
echo "corner vdd $&vsup V"
let half = vsup/2
let quarter = vsup/4
let release = 1.1e-9
alterparam release = $&release

* ----------------------------------------------------------------------------
* Offsets at each tap
* ----------------------------------------------------------------------------
* Each tap runs -10, 0 and +10 ps. The static offset estimated from these
* sets six more offsets at 0.5, 1 and 2 ps either side of it. The middle tap
* also runs -50 and +50 ps for the pump sign and the gain. The reset test
* takes the coarse and wide runs, and the sweep the coarse and fine runs.
compose shares values 0.36 0.5 0.64
compose tap3_bits values 0 0 1
compose tap2_bits values 0 1 0
compose coarse values (-10) 0 10
compose steps values (-2) (-1) (-0.5) 0.5 1 2
compose wide values (-50) 50

let coarse_q = vector(9)
let fine_x = vector(18)
let fine_q = vector(18)
let wide_q = vector(2)
let first_coarse = vector(9)
let first_fine = vector(18)
let first_wide = vector(2)
let pulses = vector(3)
let run_faults = vector(29)
let run_count = 0
let sweep_runs = 0
let sweep_faults = 0
let test_runs = 0
let test_faults = 0
let cp_power = 0
let pfd_power = 0

* The loop's own values are made here in the constant plot, because a value
* first made after a transient lives in that transient's plot and is gone
* after the next one.
let tap_index = 0
let point = 0
let points = 0
let k = 0
let estimate = 0
let offset_ps = 0
let shift = 0
let share = 0
let tapbit3 = 0
let tapbit2 = 0

* ----------------------------------------------------------------------------
* Net charge into vctrl over the fourth reference period, which must agree
* with the third to show that the circuit has settled
* ----------------------------------------------------------------------------
* The second period holds the first comparison after the release, which is
* checked apart. Its reset pulses are about 2.4 ps longer at tt, because the
* node between the series PMOS of the reset gate starts discharged.
while tap_index < 3
  let share = shares[tap_index]
  let tapbit3 = tap3_bits[tap_index]
  let tapbit2 = tap2_bits[tap_index]
  alterparam share = $&share
  alterparam tapbit3 = $&tapbit3
  alterparam tapbit2 = $&tapbit2

  let point = 0
  let points = 9
  if tap_index = 1
    let points = 11
  end
  while point < points
    if point < 3
      let offset_ps = coarse[point]
    end
    if point = 3
      let k = 3*tap_index
      let estimate = -20*coarse_q[k + 1]/(coarse_q[k + 2] - coarse_q[k])
    end
    if point >= 3 and point < 9
      let offset_ps = estimate + steps[point - 3]
    end
    if point >= 9
      let offset_ps = wide[point - 9]
    end
    let shift = offset_ps*1e-12
    alterparam offset = $&shift
    reset
    tran 0.5p 16n 0 10p uic
    let charge = 1
    let charge_early = -1
    let charge_first = 0
    meas tran charge integ i(vctrl) from=12n to=16n
    meas tran charge_early integ i(vctrl) from=8n to=12n
    meas tran charge_first integ i(vctrl) from=4n to=8n
    if abs(charge - charge_early) > 3e-18
      echo "Error: pump charge not settled after the release"
      set ok = 0
    end
    if tap_index = 1 and point = 0
      let charge_known = -1
      meas tran charge_known integ i(vknown) from=12n to=16n
      if abs(charge_known - 1e-15) > 5e-18
        echo "Error: charge measurement misreads the 1 fC reference"
        set ok = 0
      end
    end

    * rst held, then released with ref and div high
    let held_up = vsup
    let held_dn = vsup
    let free_up = vsup
    let free_dn = vsup
    let first_up = 0
    let first_dn = 0
    meas tran held_up max v(up) from=0.3n to=$&release
    meas tran held_dn max v(dn) from=0.3n to=$&release
    meas tran free_up max v(up) from=$&release to=4.9n
    meas tran free_dn max v(dn) from=$&release to=4.9n
    meas tran first_up max v(up) from=4.9n to=5.3n
    meas tran first_dn max v(dn) from=4.9n to=5.3n
    let count = 0
    if held_up > quarter or held_dn > quarter
      echo "reset fault: a pump switch turned on while rst was high"
      let count = count + 1
    end
    if free_up > quarter or free_dn > quarter
      echo "reset fault: a pump switch turned on at the release"
      let count = count + 1
    end
    if first_up < half or first_dn < half
      echo "reset fault: a flop missed its first edge after the release"
      let count = count + 1
    end
    if abs(charge_first - charge) > 5e-18 + 0.1*abs(charge)
      echo "reset fault: first comparison of the wrong size"
      let count = count + 1
    end
    let run_faults[run_count] = count
    let run_count = run_count + 1
    if point < 9
      let sweep_runs = sweep_runs + 1
      let sweep_faults = sweep_faults + count
    end
    if point < 3 or point >= 9
      let test_runs = test_runs + 1
      let test_faults = test_faults + count
    end

    if point < 3
      let k = 3*tap_index + point
      let coarse_q[k] = charge*1e15
      let first_coarse[k] = charge_first*1e15
    end
    if point >= 3 and point < 9
      let k = 6*tap_index + point - 3
      let fine_x[k] = offset_ps
      let fine_q[k] = charge*1e15
      let first_fine[k] = charge_first*1e15
    end
    if point >= 9
      let wide_q[point - 9] = charge*1e15
      let first_wide[point - 9] = charge_first*1e15
    end

    if point = 1
      let up_width = -1
      let dn_width = -1
      meas tran up_width trig v(up) val=$&half rise=1 td=12n targ v(up) val=$&half fall=1 td=12n
      meas tran dn_width trig v(dn) val=$&half rise=1 td=12n targ v(dn) val=$&half fall=1 td=12n
      if up_width < 0 or dn_width < 0
        echo "Error: no reset pulse at zero offset"
        set ok = 0
      end
      let widths = vector(2)
      let widths[0] = up_width
      let widths[1] = dn_width
      let pulses[tap_index] = 1e12*vecmin(widths)
      if tap_index = 1
        meas tran i_cp avg i(vdd_cp) from=12n to=16n
        meas tran i_pfd avg i(vdd_pfd) from=12n to=16n
        let cp_power = i_cp*vsup*1e6
        let pfd_power = i_pfd*vsup*1e6
      end
    end
    let point = point + 1
  end
  let tap_index = tap_index + 1
end

* The figures are made in the constant plot, where the prints below find them.
setplot const

* ----------------------------------------------------------------------------
* Static offset, dead zone and pump sign of each tap
* ----------------------------------------------------------------------------
* The static offset is the zero of the least-squares line through the six
* points around the estimate. A point follows the offset when its charge has
* the sign of its distance from the static offset and at least half the
* charge that the slope between -10 and +10 ps gives there. The dead zone is
* the least distance from which every point follows. The pump sign needs the
* slope between -10 and +10 ps and the charges at both ends to agree, and the
* gain is the slope between -50 and +50 ps. The same code first runs on four
* made-up sets with known figures: linear with a -0.7 ps offset, a 0.6 ps
* dead zone either side, a wrong sign 1.3 ps early only, and a reversed sign.
compose made_coarse values (-0.186) 0.014 0.214 (-0.141) 0 0.141 (-0.1455) 0.0045 0.1545 0.15 0 (-0.15)
compose made_fine_x values (-2.7) (-1.7) (-1.2) (-0.2) 0.3 1.3 (-2) (-1) (-0.5) 0.5 1 2 (-2.3) (-1.3) (-0.8) 0.2 0.7 1.7 (-2) (-1) (-0.5) 0.5 1 2
compose made_fine_q values (-0.04) (-0.02) (-0.01) 0.01 0.02 0.04 (-0.021) (-0.006) 0 0 0.006 0.021 0.005 (-0.015) (-0.0075) 0.0075 0.015 0.03 0.03 0.015 0.0075 (-0.0075) (-0.015) (-0.03)
compose made_wide values (-0.986) 1.014 (-0.741) 0.741 (-0.7455) 0.7545 0.75 (-0.75)
compose static_expected   values (-0.7) 0 (-1) 0
compose zone_expected     values 0.5 2 1.7 100
compose estimate_expected values (-0.7) 0 (-0.3) 0
compose sign_expected     values 1 1 1 (-1)
compose gain_expected     values 20 14.82 15 (-15)

let statics = vector(3)
let zones = vector(3)
let estimates = vector(3)
let signs = vector(3)
let gain = 0
let sign_faults = 0
let test_sign_faults = 0
let set_index = 0
while set_index < 7
  let c = vector(3)
  let fx = vector(6)
  let fq = vector(6)
  let w = vector(2)
  let k = 0
  while k < 6
    if set_index < 4
      let fx[k] = made_fine_x[6*set_index + k]
      let fq[k] = made_fine_q[6*set_index + k]
    else
      let fx[k] = fine_x[6*(set_index - 4) + k]
      let fq[k] = fine_q[6*(set_index - 4) + k]
    end
    if k < 3 and set_index < 4
      let c[k] = made_coarse[3*set_index + k]
    end
    if k < 3 and set_index >= 4
      let c[k] = coarse_q[3*(set_index - 4) + k]
    end
    if k < 2 and set_index < 4
      let w[k] = made_wide[2*set_index + k]
    end
    if k < 2 and set_index = 5
      let w[k] = wide_q[k]
    end
    let k = k + 1
  end

  * estimate, line and static offset
  let slope = (c[2] - c[0])/20
  let estimate = -c[1]/slope
  if vecmax(abs(fx - estimate - steps)) > 1e-6
    echo "Error: offsets around the static offset do not follow its estimate"
    set ok = 0
  end
  let mx = mean(fx)
  let mq = mean(fq)
  let line = mean((fx - mx)*(fq - mq))/mean((fx - mx)*(fx - mx))
  let static = mx - mq/line

  * points that follow the offset
  let distance = vector(9)
  let follows = vector(9)
  let worst_miss = 0
  let k = 0
  while k < 9
    if k < 3
      let x = coarse[k]
      let q = c[k]
    else
      let x = fx[k - 3]
      let q = fq[k - 3]
    end
    let r = x - static
    let distance[k] = abs(r)
    let follows[k] = 0
    if slope > 0 and abs(r) > 1e-6
      if q*r > 0
        if q/r >= 0.5*slope
          let follows[k] = 1
        end
      end
    end
    if follows[k] = 0 and distance[k] > worst_miss
      let worst_miss = distance[k]
    end
    let k = k + 1
  end
  let zone = 100
  let k = 0
  while k < 9
    if follows[k] = 1 and distance[k] > worst_miss and distance[k] < zone
      let zone = distance[k]
    end
    let k = k + 1
  end

  * pump sign and gain
  let sign = 0
  if slope > 0 and c[2] > 0 and c[0] < 0
    let sign = 1
  end
  if slope < 0 and c[2] < 0 and c[0] > 0
    let sign = -1
  end
  let set_gain = (w[1] - w[0])/100*1e3

  if set_index < 4
    let bad = 0
    if abs(zone - zone_expected[set_index]) > 1e-6
      let bad = 1
    end
    if abs(static - static_expected[set_index]) > 1e-6
      let bad = 1
    end
    if abs(estimate - estimate_expected[set_index]) > 1e-6
      let bad = 1
    end
    if sign ne sign_expected[set_index]
      let bad = 1
    end
    if abs(set_gain/gain_expected[set_index] - 1) > 1e-6
      let bad = 1
    end
    if bad = 1
      echo "Error: detector figures wrong on made-up set $&set_index"
      set ok = 0
    end
  else
    let tap_index = set_index - 4
    let statics[tap_index] = static
    let zones[tap_index] = zone
    let estimates[tap_index] = estimate
    let signs[tap_index] = sign
    if set_index = 5
      let gain = set_gain
    end

    * first comparison after the release, 2 ps or more from the static offset
    let k = 0
    while k < 9
      if k < 3
        let x = coarse[k]
        let first_q = first_coarse[3*tap_index + k]
      end
      if k >= 3
        let x = fine_x[6*tap_index + k - 3]
        let first_q = first_fine[6*tap_index + k - 3]
      end
      let r = x - static
      if abs(r) >= 2 and first_q*r <= 0
        echo "reset fault: first comparison of the wrong sign"
        let sign_faults = sign_faults + 1
      end
      let k = k + 1
    end

    * the same for the reset test, 2 ps or more from the estimate
    let last = 3
    if set_index = 5
      let last = 5
    end
    let k = 0
    while k < last
      if k < 3
        let x = coarse[k]
        let first_q = first_coarse[3*tap_index + k]
      else
        let x = wide[k - 3]
        let first_q = first_wide[k - 3]
      end
      let r = x - estimate
      if abs(r) >= 2 and first_q*r <= 0
        echo "reset fault: first comparison of the wrong sign"
        let test_sign_faults = test_sign_faults + 1
      end
      let k = k + 1
    end
  end
  let set_index = set_index + 1
end

* ----------------------------------------------------------------------------
* Figures over the window
* ----------------------------------------------------------------------------
* reset_errors holds the 27 runs of the sweep, and reset_test_errors the 11
* runs at -10, 0 and +10 ps on every tap and -50 and +50 ps on tap 4.
let deadzone = vecmax(zones)
let static_offset = vecmax(abs(statics))
let reset_pulse = vecmin(pulses)
let reset_errors = sweep_faults + sign_faults
let reset_test_errors = test_faults + test_sign_faults
let pump_sign = 0
if vecmin(signs) = 1 and wide_q[1] > 0 and wide_q[0] < 0
  let pump_sign = 1
end
if vecmax(signs) = -1 and wide_q[1] < 0 and wide_q[0] > 0
  let pump_sign = -1
end

* ----------------------------------------------------------------------------
* Checks on the measurement
* ----------------------------------------------------------------------------
if run_count ne 29
  echo "Error: $&run_count runs, 29 expected"
  set ok = 0
end
if sweep_runs ne 27 or test_runs ne 11
  echo "Error: $&sweep_runs runs in the sweep and $&test_runs in the reset test, 27 and 11 expected"
  set ok = 0
end
if deadzone > 50
  echo "Error: no offset gives charge of the right sign"
  set ok = 0
end

echo "net charge per cycle in fC at -10, 0 and +10 ps, taps 0, 4 and 8"
print coarse_q
echo "offsets in ps around the static offset and their charge in fC, taps 0, 4 and 8"
print fine_x fine_q
echo "net charge per cycle in fC at -50 and +50 ps, tap 4"
print wide_q
echo "static offset and dead zone in ps, reset pulse in ps, taps 0, 4 and 8"
print statics zones pulses
echo "estimated static offset in ps and pump sign, taps 0, 4 and 8"
print estimates signs
echo "reset faults of each run, taps 0, 4 and 8, tap 4 ending at -50 and +50 ps"
print run_faults

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9

if $ok = 1
  let q = coarse_q[3]
  echo "qnet_m10ps_fc = $&q"
  let q = coarse_q[4]
  echo "qnet_0ps_fc = $&q"
  let q = coarse_q[5]
  echo "qnet_p10ps_fc = $&q"
  let q = wide_q[0]
  echo "qnet_m50ps_fc = $&q"
  let q = wide_q[1]
  echo "qnet_p50ps_fc = $&q"
  let value = statics[0]
  echo "static_offset_tap0_ps = $&value"
  let value = statics[1]
  echo "static_offset_tap4_ps = $&value"
  let value = statics[2]
  echo "static_offset_tap8_ps = $&value"
  let value = zones[0]
  echo "deadzone_tap0_ps = $&value"
  let value = zones[1]
  echo "deadzone_tap4_ps = $&value"
  let value = zones[2]
  echo "deadzone_tap8_ps = $&value"
  echo "deadzone_ps = $&deadzone"
  echo "static_offset_ps = $&static_offset"
  echo "reset_pulse_ps = $&reset_pulse"
  echo "cp_power_uw = $&cp_power"
  echo "pfd_power_uw = $&pfd_power"
  echo "pfd_gain_ua = $&gain"
  echo "pump_sign = $&pump_sign"
  echo "reset_errors = $&reset_errors"
  echo "reset_test_errors = $&reset_test_errors"
  echo "cpu_s = $&cpu_s"
else
  echo "Error: pfd bench failed, no figures"
end
.endc
.end
