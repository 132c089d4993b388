bias start-up, pump reference, CML tail, vset taps and power
* ============================================================================
* bias.sp                   bias start-up, references and vset taps
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 bias

* Both supplies ramp from zero, so the run starts from a trivial operating
* point and the first start-up is the supply ramp itself.
vsup vdd  0 pwl(0 0 1u {vdd})
vaux vaux 0 pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Enable and tap code
* ----------------------------------------------------------------------------
* Each input is driven through 1 kohm from a source with 20 ps edges. en
* follows the ramp, is low from 1150 ns and high again from 1300 ns. The
* code is 4, then 0 at 1450 ns, 8 at 1550 ns and 15 at 1650 ns. preset is
* held low.
ven  en_in  0 pwl(0 0 1000n {vdd} 1150n {vdd} 1150.02n 0 1300n 0 1300.02n {vdd})
vt3  t3_in  0 pwl(0 0 1550n 0 1550.02n {vdd})
vt2  t2_in  0 pwl(0 0 1000n {vdd} 1450n {vdd} 1450.02n 0 1650n 0 1650.02n {vdd})
vt1  t1_in  0 pwl(0 0 1650n 0 1650.02n {vdd})
vt0  t0_in  0 pwl(0 0 1650n 0 1650.02n {vdd})
vpre pre_in 0 0

ren  en_in  en     {1k*rfactor} $ driver impedance
rt3  t3_in  tap3   {1k*rfactor} $ driver impedance
rt2  t2_in  tap2   {1k*rfactor} $ driver impedance
rt1  t1_in  tap1   {1k*rfactor} $ driver impedance
rt0  t0_in  tap0   {1k*rfactor} $ driver impedance
rpre pre_in preset {1k*rfactor} $ driver impedance

cen    en     0 {cwire} $ wire load
ctap3  tap3   0 {cwire} $ wire load
ctap2  tap2   0 {cwire} $ wire load
ctap1  tap1   0 {cwire} $ wire load
ctap0  tap0   0 {cwire} $ wire load
cpre   preset 0 {cwire} $ wire load

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* icp_ref feeds the pump's reference diode. The CML tail copy has its drain
* on vtail, which the second run sets to the ncml voltage of the first, so
* it carries exactly the current of the diode inside the bias.
vicp   icp_ref icp_diode 0
Ncp    icp_diode icp_diode 0 0 nmos_lvt l=40n nfin=4 $ stand-in for the pump's reference diode
Ntail  tail ncml 0 0 nmos_lvt l=40n nfin=2          $ stand-in for the divider's CML tail
vtail  tail 0 0.5
xlpf   vctrl preset vset vaux 0 lpf

.csparam supply = {vdd}
.csparam rscale = {rfactor}
.csparam wire   = {cwire}
.option method=trap

.control
* The step is held to 10 ps. With 25 ps or more, Newton iteration on the
* kit's models (which have no voltage limiting) can fail with "Timestep
* too small" just after en falls or rises, at one corner or another.
setplot const
let rvtoi = 15k * rscale
echo "bias corner: supply $&supply V, rfactor $&rscale, cwire $&wire F"

* ----------------------------------------------------------------------------
* Start-up, power-down and restart
* ----------------------------------------------------------------------------
tran 1n 1750n 0 10p
let itail = -i(vtail)

* A failed measure keeps its old value, so each one starts from a marker
* that the check below looks for.
foreach name icp_ramp tail_ramp icp_off tail_off isup_off icp_en tail_en isup ncml_v vset4 vtap4 vset0 vtap0 vset8 vtap8 vset15
  let $name = -999
end

meas tran icp_ramp   avg i(vicp)  from=1100n to=1150n
meas tran tail_ramp  avg itail    from=1100n to=1150n
meas tran icp_off    avg i(vicp)  from=1250n to=1300n
meas tran tail_off   avg itail    from=1250n to=1300n
meas tran isup_off   avg i(vsup)  from=1250n to=1300n
meas tran icp_en     avg i(vicp)  from=1400n to=1450n
meas tran tail_en    avg itail    from=1400n to=1450n
meas tran isup       avg i(vsup)  from=1400n to=1450n
meas tran ncml_v     avg v(ncml)  from=1100n to=1150n

* A start counts when icp_ref reaches half of VDD/(2R) and the tail copy
* half of 25 uA. The restart must land on the state that the ramp reached.
let half_icp = 0.25 * supply / rvtoi
let start_ok = 1
if icp_ramp < half_icp
  let start_ok = 0
end
if tail_ramp < 12.5u
  let start_ok = 0
end
if icp_en < half_icp
  let start_ok = 0
end
if tail_en < 12.5u
  let start_ok = 0
end
if abs(icp_en - icp_ramp) > 0.01 * icp_ramp
  let start_ok = 0
end
if abs(icp_off) > 0.1u
  let start_ok = 0
end
if abs(tail_off) > 0.1u
  let start_ok = 0
end

* ----------------------------------------------------------------------------
* Taps against the ideal ladder fractions
* ----------------------------------------------------------------------------
meas tran vset4  avg v(vset)        from=1400n to=1450n
meas tran vtap4  avg v(xbias.vtap)  from=1400n to=1450n
meas tran vset0  avg v(vset)        from=1520n to=1550n
meas tran vtap0  avg v(xbias.vtap)  from=1520n to=1550n
meas tran vset8  avg v(vset)        from=1620n to=1650n
meas tran vtap8  avg v(xbias.vtap)  from=1620n to=1650n
meas tran vset15 avg v(vset)        from=1720n to=1750n

let tap_err0_mv  = 1000 * (vset0 - 0.36 * supply)
let tap_err4_mv  = 1000 * (vset4 - 0.50 * supply)
let tap_err8_mv  = 1000 * (vset8 - 0.64 * supply)
let tap_err15_mv = 1000 * (vset15 - 0.64 * supply)
let offset0_mv   = 1000 * (vset0 - vtap0)
let offset4_mv   = 1000 * (vset4 - vtap4)
let offset8_mv   = 1000 * (vset8 - vtap8)

* ----------------------------------------------------------------------------
* Pump reference and power
* ----------------------------------------------------------------------------
let icp_ua   = 1e6 * icp_en
let icp_k    = icp_en * rvtoi / supply
let power_mw = -1000 * isup * supply
let off_ua   = -1e6 * isup_off

* ----------------------------------------------------------------------------
* Figures of the first run
* ----------------------------------------------------------------------------
let missing = 0
foreach name icp_ramp tail_ramp icp_off tail_off isup_off icp_en tail_en isup ncml_v vset4 vtap4 vset0 vtap0 vset8 vtap8 vset15
  if $name = -999
    let missing = missing + 1
  end
end
if missing > 0
  echo "bias: $&missing measures failed"
  echo "start_ok = 0"
  echo "icp_ua = failed"
  echo "power_mw = failed"
else
  echo "start_ok = $&start_ok"
  echo "icp_ua = $&icp_ua"
  echo "icp_k = $&icp_k"
  echo "tap_err0_mv = $&tap_err0_mv"
  echo "tap_err4_mv = $&tap_err4_mv"
  echo "tap_err8_mv = $&tap_err8_mv"
  echo "tap_err15_mv = $&tap_err15_mv"
  echo "offset0_mv = $&offset0_mv"
  echo "offset4_mv = $&offset4_mv"
  echo "offset8_mv = $&offset8_mv"
  echo "power_mw = $&power_mw"
  echo "off_ua = $&off_ua"
end

* ----------------------------------------------------------------------------
* ncml current through an exact copy
* ----------------------------------------------------------------------------
* The copy's drain now sits at the ncml voltage of the first run, after the
* ramp, which is the state that the restart was checked against.
alter vtail dc = $&ncml_v
tran 1n 1150n 0 10p
let itail = -i(vtail)
let tail_copy = -999
meas tran tail_copy avg itail from=1100n to=1150n
let ncml_ua = 1e6 * tail_copy
if tail_copy = -999
  echo "ncml_ua = failed"
else
  echo "ncml_ua = $&ncml_ua"
end

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s  = cpu_ns * 1e-9
echo "cpu_s = $&cpu_s"
.endc
.end
