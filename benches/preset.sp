preset settling of the loop filter from the vset buffer
* ============================================================================
* preset.sp                 filter preset settling and switch leakage
* ============================================================================

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
xbias en tap3 tap2 tap1 tap0 icp_ref ncml vset vdd 0 bias
xlpf  vctrl preset vset vdd 0 lpf

* The supplies ramp from zero, so no operating point has to be solved with
* the bias running.
vsup vdd  0 pwl(0 0 1u {vdd})
vaux vaux 0 pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Enable, preset and tap code
* ----------------------------------------------------------------------------
* Each input is driven through 1 kohm from a source with 20 ps edges. en and
* preset follow the ramp and stay high. The code is 0, then 8 at 1200 ns,
* 4 at 1400 ns and 5 at 1600 ns.
ven  en_in  0 pwl(0 0 1u {vdd})
vpre pre_in 0 pwl(0 0 1u {vdd})
vt3  t3_in  0 pwl(0 0 1200n 0 1200.02n {vdd} 1400n {vdd} 1400.02n 0)
vt2  t2_in  0 pwl(0 0 1400n 0 1400.02n {vdd})
vt1  t1_in  0 0
vt0  t0_in  0 pwl(0 0 1600n 0 1600.02n {vdd})

ren  en_in  en     {1k*rfactor} $ driver impedance
rpre pre_in preset {1k*rfactor} $ driver impedance
rt3  t3_in  tap3   {1k*rfactor} $ driver impedance
rt2  t2_in  tap2   {1k*rfactor} $ driver impedance
rt1  t1_in  tap1   {1k*rfactor} $ driver impedance
rt0  t0_in  tap0   {1k*rfactor} $ driver impedance

cen    en     0 {cwire} $ wire load
cpre   preset 0 {cwire} $ wire load
ctap3  tap3   0 {cwire} $ wire load
ctap2  tap2   0 {cwire} $ wire load
ctap1  tap1   0 {cwire} $ wire load
ctap0  tap0   0 {cwire} $ wire load

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
vicp   icp_ref icp_diode 0
Ncp    icp_diode icp_diode 0 0 nmos_lvt l=40n nfin=4   $ stand-in for the pump's reference diode
Ntail  vaux ncml 0 0 nmos_lvt l=40n nfin=2             $ stand-in for the divider's CML tail
Nvco1  0 vctrl 0 0 nmos_lvt l=40n nfin=430             $ stand-in for a ring stage's fine footer
Nvco2  0 vctrl 0 0 nmos_lvt l=40n nfin=430             $ stand-in for a ring stage's fine footer
Nvco3  0 vctrl 0 0 nmos_lvt l=40n nfin=430             $ stand-in for a ring stage's fine footer

* ----------------------------------------------------------------------------
* Leakage fixture
* ----------------------------------------------------------------------------
* A second filter, with preset low, has its vctrl held at tap 8 and its vset
* at tap 0, so the off switches see the whole window. Its supply is on from
* the start, and the operating point at time zero gives the leakage.
xhold   hold preset_off vfix_set vfix 0 lpf
vhold   hold     0 {0.64*vdd}
vfixset vfix_set 0 {0.36*vdd}
vfix    vfix     0 {vdd}
rhold   preset_off 0 {1k*rfactor} $ driver impedance
choldp  preset_off 0 {cwire} $ wire load

.csparam supply = {vdd}
.csparam cscale = {cfactor}
.csparam wire   = {cwire}
.option method=trap

.control
* The step is held to 10 ps. With 25 ps or more, Newton iteration on the
* kit's models (which have no voltage limiting) can fail with "Timestep
* too small" while the bias starts or the tap changes.
setplot const
let c1 = 40p * cscale
let c12 = 42.7p * cscale
echo "preset corner: supply $&supply V, cfactor $&cscale, cwire $&wire F"

tran 1n 1800n 0 10p

* A failed measure keeps its old value, so each one starts from a marker
* that the check below looks for.
foreach name vc_8 pl_8 vc_5 pl_5 pl_4 t_vc_8 t_pl_8 t_vc_5 t_pl_5 t_quarter t_sixteenth v_across v_slope
  let $name = -999
end

* ----------------------------------------------------------------------------
* Settling after each step
* ----------------------------------------------------------------------------
* The final value is the mean of the last 20 ns before the next step, and a
* node has settled when it last leaves a band of 1 mV about it.
meas tran vc_8 avg v(vctrl)       from=1380n to=1400n
meas tran pl_8 avg v(xlpf.plate)  from=1380n to=1400n
meas tran vc_5 avg v(vctrl)       from=1780n to=1800n
meas tran pl_5 avg v(xlpf.plate)  from=1780n to=1800n
meas tran pl_4 avg v(xlpf.plate)  from=1580n to=1600n

let err_vc_8 = abs(v(vctrl) - vc_8)
let err_pl_8 = abs(v(xlpf.plate) - pl_8)
let err_vc_5 = abs(v(vctrl) - vc_5)
let err_pl_5 = abs(v(xlpf.plate) - pl_5)

meas tran t_vc_8 when err_vc_8=1m fall=last from=1200n to=1400n
meas tran t_pl_8 when err_pl_8=1m fall=last from=1200n to=1400n
meas tran t_vc_5 when err_vc_5=1m fall=last from=1600n to=1800n
meas tran t_pl_5 when err_pl_5=1m fall=last from=1600n to=1800n

let settle = vector(4)
let settle[0] = t_vc_8 - 1200n
let settle[1] = t_pl_8 - 1200n
let settle[2] = t_vc_5 - 1600n
let settle[3] = t_pl_5 - 1600n
let preset_settle_ns = 1e9 * vecmax(settle)
let settle_full_ns = 1e9 * vecmax(settle[0,1])
let settle_tap_ns = 1e9 * vecmax(settle[2,3])

* ----------------------------------------------------------------------------
* Plate switch resistance, and the preset resistance with the buffer
* ----------------------------------------------------------------------------
* Both are taken on the one-tap step, where the plate error falls through a
* quarter of the step. The switch carries C1's current there, as R1 takes
* under 2% of it. The preset resistance is the time constant of the error
* between a quarter and a sixteenth of the step, over C1.
let step = abs(pl_5 - pl_4)
let err_quarter = step / 4
let err_sixteenth = step / 16
let slope = deriv(v(xlpf.plate))
let across = v(vset) - v(xlpf.plate)
meas tran t_quarter when err_pl_5=$&err_quarter fall=last from=1600n to=1800n
meas tran t_sixteenth when err_pl_5=$&err_sixteenth fall=last from=1600n to=1800n
meas tran v_across find across at=$&t_quarter
meas tran v_slope find slope at=$&t_quarter
let ron_ohm = v_across / (c1 * v_slope)
let tau = (t_sixteenth - t_quarter) / ln(4)
let rpreset_ohm = tau / c1

* ----------------------------------------------------------------------------
* Leakage with preset low
* ----------------------------------------------------------------------------
* Current that leaves the held node counts as positive.
let ihold = i(vhold)[0]
let leak_pa = -1e12 * ihold
let drift_uv = -1e6 * ihold * 1u / c12

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let missing = 0
foreach name vc_8 pl_8 vc_5 pl_5 pl_4 t_vc_8 t_pl_8 t_vc_5 t_pl_5 t_quarter t_sixteenth v_across v_slope
  if $name = -999
    let missing = missing + 1
  end
end
echo "leak_pa = $&leak_pa"
echo "drift_uv = $&drift_uv"
if missing > 0
  echo "preset: $&missing measures failed"
  echo "preset_settle_ns = failed"
  echo "ron_ohm = failed"
else
  echo "preset_settle_ns = $&preset_settle_ns"
  echo "settle_full_ns = $&settle_full_ns"
  echo "settle_tap_ns = $&settle_tap_ns"
  echo "ron_ohm = $&ron_ohm"
  echo "rpreset_ohm = $&rpreset_ohm"
end
.endc
.end
