pump bench, pump currents against trim and control voltage
* ============================================================================
* pump.sp                   charge pump currents, trim and compliance
* ============================================================================

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdd      vdd      0        pwl(0 0 200p {vdd})

* ----------------------------------------------------------------------------
* Detector inputs
* ----------------------------------------------------------------------------
* Detector a sees reference edges and a quiet divider, so up stays asserted.
* Detector b sees the reverse, so dn stays asserted.
vclk     clk_src  0        pulse(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Nclk1_p  clk_n    clk_src  vdd      vdd      pmos_lvt l=20n nfin=2
Nclk1_n  clk_n    clk_src  0        0        nmos_lvt l=20n nfin=2
Nclk2_p  clk      clk_n    vdd      vdd      pmos_lvt l=20n nfin=2
Nclk2_n  clk      clk_n    0        0        nmos_lvt l=20n nfin=2
vquiet   quiet_src 0       0
Nquiet1_p quiet_n quiet_src vdd     vdd      pmos_lvt l=20n nfin=2
Nquiet1_n quiet_n quiet_src 0       0        nmos_lvt l=20n nfin=2
Nquiet2_p quiet   quiet_n  vdd      vdd      pmos_lvt l=20n nfin=2
Nquiet2_n quiet   quiet_n  0        0        nmos_lvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Trim, tap and enable, static levels through a source resistance
* ----------------------------------------------------------------------------
* The tap code follows vctrl, as the preset leaves it in the loop: tap 0,
* 4 or 8 for 0.36, 0.5 or 0.64 of vdd.
.param bit3 = 1 bit2 = 0 bit1 = 0 bit0 = 0 enable = 1 share = 0.5
.param tapbit3 = 0 tapbit2 = 1
vtrim3   trim3_src 0       {bit3*vdd}
vtrim2   trim2_src 0       {bit2*vdd}
vtrim1   trim1_src 0       {bit1*vdd}
vtrim0   trim0_src 0       {bit0*vdd}
ven      en_src   0        {enable*vdd}
vtap3    tap3_src 0        {tapbit3*vdd}
vtap2    tap2_src 0        {tapbit2*vdd}
rtrim3   trim3_src trim3   {1k*rfactor}
rtrim2   trim2_src trim2   {1k*rfactor}
rtrim1   trim1_src trim1   {1k*rfactor}
rtrim0   trim0_src trim0   {1k*rfactor}
ren      en_src   en       {1k*rfactor}
rtap3    tap3_src tap3     {1k*rfactor}
rtap2    tap2_src tap2     {1k*rfactor}
rtap1    0        tap1     {1k*rfactor}
rtap0    0        tap0     {1k*rfactor}

* ----------------------------------------------------------------------------
* Bias of each pump
* ----------------------------------------------------------------------------
* Each pump has its own bias block. ncml carries the divider's first cell
* with its input held, which loads it as the divider's tails do.
Xbias_a  en       tap3     tap2     tap1     tap0     icp_a    ncml_a   vset_a   vdd      0        bias
cicp_a   icp_a    0        {cwire}
cncml_a  ncml_a   0        {cwire}
cvset_a  vset_a   0        {cwire}
Xcml_a   held     held     heldb    held     ncml_a   cml_ap   cml_an   vdd      0        div23_cml

Xbias_b  en       tap3     tap2     tap1     tap0     icp_b    ncml_b   vset_b   vdd      0        bias
cicp_b   icp_b    0        {cwire}
cncml_b  ncml_b   0        {cwire}
cvset_b  vset_b   0        {cwire}
Xcml_b   held     held     heldb    held     ncml_b   cml_bp   cml_bn   vdd      0        div23_cml

rheld    held     0        {1k*rfactor}
rheldb   vdd      heldb    {1k*rfactor}

* ----------------------------------------------------------------------------
* Detectors and pumps into held control voltages
* ----------------------------------------------------------------------------
Xpfd_a   clk      quiet    hold     up_a     upb_a    dn_a     dnb_a    vdd      0        pfd
Xcp_a    up_a     upb_a    dn_a     dnb_a    vctrl_a  icp_a    trim3    trim2    trim1    trim0    en       vdd      0        cp
vctrl_a  vctrl_a  0        {share*vdd}

Xpfd_b   quiet    clk      hold     up_b     upb_b    dn_b     dnb_b    vdd      0        pfd
Xcp_b    up_b     upb_b    dn_b     dnb_b    vctrl_b  icp_b    trim3    trim2    trim1    trim0    en       vdd      0        cp
vctrl_b  vctrl_b  0        {share*vdd}
rhold    hold     0        {1k*rfactor}     $ detector reset held low

* ----------------------------------------------------------------------------
* Known current for the measurement
* ----------------------------------------------------------------------------
iknown   vdd      known    10u
vknown   known    0        0.35

* Every run powers up from zero with the supply ramp and skips the operating
* point, which can diverge with the dynamic detector nodes. The bias blocks
* start from the ramp as they do at power-up.
.options method=trap

.control
set ok = 1
tran 1p 300p uic
let supply = v(vdd)[length(v(vdd)) - 1]
setplot const
let vsup = tran1.supply
compose trims values 0 8 15
compose shares values 0.36 0.5 0.64
compose tap3_bits values 0 0 1
compose tap2_bits values 0 1 0
let up_ua = vector(9)
let dn_ua = vector(9)
let known_ua = vector(9)
let off_ua = 0
let run = 0
echo "corner vdd $&vsup V"

* ----------------------------------------------------------------------------
* Currents at trim 0, 8 and 15 and at 0.36, 0.5 and 0.64 of vdd
* ----------------------------------------------------------------------------
* Each current is averaged over one reference period, long after the
* detector has latched, so the reference edges cancel in the average. The
* period before it must agree, to show that the gate lines have settled.
* The step ceiling is held at 10 ps, because at 15 and 20 ps the clock
* inverters ring after the supply ramp and runs at ff stop.
let t_index = 0
while t_index < 3
  let code = trims[t_index]
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let s_index = 0
  while s_index < 3
    let share = shares[s_index]
    let tapbit3 = tap3_bits[s_index]
    let tapbit2 = tap2_bits[s_index]
    alterparam tapbit3 = $&tapbit3
    alterparam tapbit2 = $&tapbit2
    alterparam bit3 = $&bit3
    alterparam bit2 = $&bit2
    alterparam bit1 = $&bit1
    alterparam bit0 = $&bit0
    alterparam share = $&share
    reset
    tran 2p 14.5n 0 10p uic
    let i_up = -1
    let i_dn = 1
    let i_up_early = -1
    let i_dn_early = 1
    let i_known = -1
    meas tran i_up avg i(vctrl_a) from=10.5n to=14.5n
    meas tran i_dn avg i(vctrl_b) from=10.5n to=14.5n
    meas tran i_up_early avg i(vctrl_a) from=6.5n to=10.5n
    meas tran i_dn_early avg i(vctrl_b) from=6.5n to=10.5n
    meas tran i_known avg i(vknown) from=10.5n to=14.5n
    if abs(i_up_early/i_up - 1) > 5e-4 or abs(i_dn_early/i_dn - 1) > 5e-4
      echo "Error: pump current not settled after power-up"
      set ok = 0
    end
    let up_ua[run] = i_up*1e6
    let dn_ua[run] = -i_dn*1e6
    let known_ua[run] = i_known*1e6
    let run = run + 1
    let s_index = s_index + 1
  end
  let t_index = t_index + 1
end

* ----------------------------------------------------------------------------
* Enable low, trim 8, mid-window
* ----------------------------------------------------------------------------
alterparam bit3 = 1
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
alterparam share = 0.5
alterparam tapbit3 = 0
alterparam tapbit2 = 1
alterparam enable = 0
reset
tran 2p 14.5n 0 10p uic
let off_up = 1
let off_dn = 1
meas tran off_up avg i(vctrl_a) from=10.5n to=14.5n
meas tran off_dn avg i(vctrl_b) from=10.5n to=14.5n
let offs = vector(2)
let offs[0] = abs(off_up)
let offs[1] = abs(off_dn)
let off_ua = 1e6*vecmax(offs)
setplot const

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Runs 0 to 8 are trim 0, 8, 15, each at 0.36, 0.5 and 0.64 of vdd. The same
* code first runs on two made-up sets with known figures, the worst point
* placed at opposite ends of the window.
compose law values 17.25 17.25 17.25 23 23 23 28.03125 28.03125 28.03125
compose up_case_a values 1.01 1 0.98 1.01 1 0.98 1.01 1 0.98
compose dn_case_a values 0.995 1 1.003 0.995 1 1.003 0.995 1 1.003
compose up_case_b values 0.98 1 1.01 0.98 1 1.01 0.98 1 1.01
compose dn_case_b values 1.003 1 0.995 1.003 1 0.995 1.003 1 0.995
let up_case_a = law*up_case_a
let dn_case_a = law*dn_case_a
let up_case_b = law*up_case_b
let dn_case_b = law*dn_case_b
compose expected values 23 2.631579 4.166667 2.319718 2
let results = vector(5)

let mid_index = vector(9)
let k = 0
while k < 9
  let mid_index[k] = 3*floor(k/3) + 1
  let k = k + 1
end

let set_index = 0
foreach set case_a case_b ua
  let up = up_$set
  let dn = dn_$set
  let icp = (up + dn)/2
  let icp0 = icp[1]
  let icp8 = icp[4]
  let icp15 = icp[7]
  let lsb_low = (icp8 - icp0)/8
  let lsb_high = (icp15 - icp8)/7
  let step_max = 100*lsb_low/icp0
  let step_min = 100*lsb_high/(icp15 - lsb_high)
  let mismatch = vecmax(abs(100*(up - dn)/icp))
  let mid_up = vector(9)
  let mid_dn = vector(9)
  let k = 0
  while k < 9
    let mid_up[k] = up[mid_index[k]]
    let mid_dn[k] = dn[mid_index[k]]
    let k = k + 1
  end
  let change_up = vecmax(abs(100*(up/mid_up - 1)))
  let change_dn = vecmax(abs(100*(dn/mid_dn - 1)))
  let compliance = max(change_up, change_dn)
  let results[0] = icp8
  let results[1] = step_min
  let results[2] = step_max
  let results[3] = mismatch
  let results[4] = compliance
  if set_index < 2 and vecmax(abs(results/expected - 1)) > 1e-5
    echo "Error: pump figures wrong on made-up $set"
    set ok = 0
  end
  let set_index = set_index + 1
end

* ----------------------------------------------------------------------------
* Checks on the measurement
* ----------------------------------------------------------------------------
if vecmax(abs(known_ua - 10)) > 0.01
  echo "Error: current measurement misreads the 10 uA reference"
  set ok = 0
end
let least_ua = 0.5 * 24 / 32 * 15
if vecmin(up_ua) < least_ua or vecmin(dn_ua) < least_ua
  echo "Error: a pump current is missing or has the wrong sign"
  set ok = 0
end

* ngspice keeps no CPU time in a vector, so it is read from the kernel's count
* for this process.
let cpu_ns = `cut -d' ' -f1 /proc/$$/schedstat`
let cpu_s = cpu_ns*1e-9

echo "currents in uA, trim 0 8 15 by 0.36 0.5 0.64 of vdd"
print up_ua dn_ua
if $ok = 1
  echo "icp_trim8_ua = $&icp8"
  echo "trim_step_min_pct = $&step_min"
  echo "trim_step_max_pct = $&step_max"
  echo "updn_mismatch_pct = $&mismatch"
  echo "compliance_err_pct = $&compliance"
  echo "off_current_ua = $&off_ua"
  echo "cpu_s = $&cpu_s"
else
  echo "Error: pump bench failed, no figures"
end
.endc
.end
