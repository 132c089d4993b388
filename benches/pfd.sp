pfd bench, net pump charge against phase offset
* ============================================================================
* pfd.sp                    detector and pump charge against phase offset
* ============================================================================

* offset is the delay of the divider edge after the reference edge
.param offset = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd      vdd      0        pwl(0 0 200p {vdd})
vdd_pfd  vdd      vdd_pfd  0
vdd_cp   vdd      vdd_cp   0
iref     vdd      icp_ref  {15u*vdd/0.7/rfactor}     $ the bias block's k VDD/R, 15 uA at tt

* ----------------------------------------------------------------------------
* Reference and divider edges
* ----------------------------------------------------------------------------
* The divider pulse is 150 ps wide, the shortest that the divider gives.
vref     ref_src  0        pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Nref1_p  ref_n    ref_src  vdd      vdd      pmos_lvt l=20n nfin=2
Nref1_n  ref_n    ref_src  0        0        nmos_lvt l=20n nfin=2
Nref2_p  ref      ref_n    vdd      vdd      pmos_lvt l=20n nfin=2
Nref2_n  ref      ref_n    0        0        nmos_lvt l=20n nfin=2
vdiv     div_src  0        pulse(0 {vdd} {1n + offset} 20p 20p 130p 4n)
Ndiv1_p  div_n    div_src  vdd      vdd      pmos_lvt l=20n nfin=2
Ndiv1_n  div_n    div_src  0        0        nmos_lvt l=20n nfin=2
Ndiv2_p  div      div_n    vdd      vdd      pmos_lvt l=20n nfin=2
Ndiv2_n  div      div_n    0        0        nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Detector reset from the logic
* ----------------------------------------------------------------------------
* rst is high from power-up over the first reference and divider edges, and
* falls 100 ps after the first reference edge, while ref is still high.
.param release = 1.1n
vrst     rst_src  0        pwl(0 0 200p {vdd} {release} {vdd} {release + 20p} 0)
rrst     rst_src  rst      {1k*rfactor}

* ----------------------------------------------------------------------------
* Static controls: trim 8, enabled
* ----------------------------------------------------------------------------
vtrim_hi trim_hi  0        {vdd}
vtrim_lo trim_lo  0        0
rtrim3   trim_hi  trim3    {1k*rfactor}
rtrim2   trim_lo  trim2    {1k*rfactor}
rtrim1   trim_lo  trim1    {1k*rfactor}
rtrim0   trim_lo  trim0    {1k*rfactor}
ren      trim_hi  en       {1k*rfactor}

* ----------------------------------------------------------------------------
* Detector and pump into a held control voltage
* ----------------------------------------------------------------------------
Xpfd     ref      div      rst      up       upb      dn       dnb      vdd_pfd  0        pfd
Xcp      up       upb      dn       dnb      vctrl    icp_ref  trim3    trim2    trim1    trim0    en       vdd_cp   0        cp
vctrl    vctrl    0        {vdd/2}

* ----------------------------------------------------------------------------
* Known charge for the measurement: 10 uA for 100 ps in each period
* ----------------------------------------------------------------------------
iknown   vdd      known    pulse(0 10u 9.4n 1p 1p 99p 4n)
vknown   known    0        {vdd/2}

* Every run powers up from zero with the supply ramp and skips the operating
* point, which can diverge with the dynamic detector nodes and the ideal 23 uA
* source into a high-impedance node.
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

compose offsets values (-50) (-10) (-2) (-1) (-0.5) 0 0.5 1 2 10 50
let q_fc = vector(11)
let q_known = vector(11)
let q_first = vector(11)
let idle_peak = vector(11)
let faults = vector(11)
let reset_pulse = 0
let cp_power = 0
let pfd_power = 0
let release = 1.1e-9
alterparam release = $&release

* ----------------------------------------------------------------------------
* Net charge into vctrl over the fourth reference period, which must agree
* with the third to show that the circuit has settled
* ----------------------------------------------------------------------------
* The second period holds the first comparison after the release, which is
* checked apart. Its reset pulses are about 2.4 ps longer at tt, because the
* node between the series PMOS of the reset gate starts discharged.
let index = 0
while index < 11
  let shift = offsets[index]*1e-12
  alterparam offset = $&shift
  reset
  tran 0.5p 16n 0 10p uic
  let charge = 1
  let charge_early = -1
  let charge_first = 0
  let charge_known = -1
  meas tran charge integ i(vctrl) from=12n to=16n
  meas tran charge_early integ i(vctrl) from=8n to=12n
  meas tran charge_first integ i(vctrl) from=4n to=8n
  meas tran charge_known integ i(vknown) from=12n to=16n
  if abs(charge - charge_early) > 3e-18
    echo "Error: pump charge not settled after the release"
    set ok = 0
  end
  let q_fc[index] = charge*1e15
  let q_known[index] = charge_known*1e15
  let q_first[index] = charge_first*1e15

  * rst held, then released with ref high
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
  let peaks = vector(4)
  let peaks[0] = held_up
  let peaks[1] = held_dn
  let peaks[2] = free_up
  let peaks[3] = free_dn
  let idle_peak[index] = vecmax(peaks)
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
  if abs(offsets[index]) >= 2 and charge_first*offsets[index] <= 0
    echo "reset fault: first comparison of the wrong sign"
    let count = count + 1
  end
  if abs(charge_first - charge) > 5e-18 + 0.1*abs(charge)
    echo "reset fault: first comparison of the wrong size"
    let count = count + 1
  end
  let faults[index] = count
  if offsets[index] = 0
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
    let reset_pulse = 1e12*vecmin(widths)
    meas tran i_cp avg i(vdd_cp) from=12n to=16n
    meas tran i_pfd avg i(vdd_pfd) from=12n to=16n
    let cp_power = i_cp*vsup*1e6
    let pfd_power = i_pfd*vsup*1e6
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The dead zone is the least offset from which every larger offset, either
* way, gives charge of the right sign. The same code first runs on four
* made-up sets with known figures: linear with a 0.2 ps offset, a 10 ps dead
* zone, a wrong sign at -2 ps only, and a reversed sign.
let case_linear = 0.023*(offsets + 0.2)
compose case_dead values (-1.1) (-0.18) 0.001 0.001 0 0 0 (-0.001) 0.001 0.18 1.1
compose case_late values (-1.1) (-0.2) 0.01 (-0.02) (-0.01) 0 0.01 0.02 0.04 0.2 1.1
let case_reversed = -0.023*offsets
compose zone_expected values 0.5 10 10 100
compose sign_expected values 1 1 1 (-1)
compose gain_expected values 23 22 22 (-23)
compose static_expected values (-0.2) 0 0 0

let set_index = 0
foreach charges case_linear case_dead case_late case_reversed q_fc
  let q = $charges
  let zone = 100
  let j = 5
  while j > 0
    if q[5 + j] > 0 and q[5 - j] < 0
      let zone = offsets[5 + j]
    else
      let j = 0
    end
    let j = j - 1
  end
  let sign = 0
  if q[10] > 0 and q[9] > 0 and q[1] < 0 and q[0] < 0
    let sign = 1
  end
  if q[10] < 0 and q[9] < 0 and q[1] > 0 and q[0] > 0
    let sign = -1
  end
  let gain = (q[10] - q[0])/100*1e3
  let slope = (q[9] - q[1])/20
  let static_offset = -q[5]/slope
  if set_index < 4
    let bad = 0
    if zone ne zone_expected[set_index] or sign ne sign_expected[set_index]
      let bad = 1
    end
    if abs(gain/gain_expected[set_index] - 1) > 1e-6 or abs(static_offset - static_expected[set_index]) > 1e-6
      let bad = 1
    end
    if bad = 1
      echo "Error: detector figures wrong on made-up $charges"
      set ok = 0
    end
  end
  let set_index = set_index + 1
end

* ----------------------------------------------------------------------------
* Checks on the measurement
* ----------------------------------------------------------------------------
if vecmax(abs(q_known - 1)) > 0.005
  echo "Error: charge measurement misreads the 1 fC reference"
  set ok = 0
end
if zone > 50
  echo "Error: no offset gives charge of the right sign"
  set ok = 0
end

let reset_errors = mean(faults)*length(faults)

echo "net charge per cycle in fC against offset in ps"
print offsets q_fc q_first
echo "peak of up and dn in V before the first comparison, and reset faults"
print offsets idle_peak faults

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9

if $ok = 1
  let q = q_fc[0]
  echo "qnet_m50ps_fc = $&q"
  let q = q_fc[1]
  echo "qnet_m10ps_fc = $&q"
  let q = q_fc[2]
  echo "qnet_m2ps_fc = $&q"
  let q = q_fc[5]
  echo "qnet_0ps_fc = $&q"
  let q = q_fc[8]
  echo "qnet_p2ps_fc = $&q"
  let q = q_fc[9]
  echo "qnet_p10ps_fc = $&q"
  let q = q_fc[10]
  echo "qnet_p50ps_fc = $&q"
  echo "reset_pulse_ps = $&reset_pulse"
  echo "deadzone_ps = $&zone"
  echo "static_offset_ps = $&static_offset"
  echo "pfd_gain_ua = $&gain"
  echo "pump_sign = $&sign"
  echo "cp_power_uw = $&cp_power"
  echo "pfd_power_uw = $&pfd_power"
  echo "reset_errors = $&reset_errors"
  echo "cpu_s = $&cpu_s"
else
  echo "Error: pfd bench failed, no figures"
end
.endc
.end
