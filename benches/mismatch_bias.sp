* ============================================================================
* mismatch_bias.sp          bias start-up and pump currents of one seed
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and tap code
* ----------------------------------------------------------------------------
* The supply ramps in 10 ns with en low, and en rises at 40 ns, as the
* sequencer enables the bias after reset. The tap is 4 until 120 ns, 0
* until 160 ns, 8 until 200 ns, then 4 again.

vsup     vdd      0        pwl(0 0 10n {vdd})
vhigh    high_src 0        pwl(0 0 10n {vdd})
ven      en_src   0        pwl(0 0 40n 0 41n {vdd})
ren      en_src   en       {1k*rfactor}                  $ logic output resistance
vtap3    tap3_src 0        pwl(0 0 160n 0 160.02n {vdd} 200n {vdd} 200.02n 0)
vtap2    tap2_src 0        pwl(0 0 10n {vdd} 120n {vdd} 120.02n 0 200n 0 200.02n {vdd})
rtap3    tap3_src tap3     {1k*rfactor}                  $ logic output resistance
rtap2    tap2_src tap2     {1k*rfactor}                  $ logic output resistance
rtap1    0        tap1     {1k*rfactor}                  $ logic output resistance
rtap0    0        tap0     {1k*rfactor}                  $ logic output resistance

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
* ncml carries the divider's first cell with its input held, which loads
* it as the divider's tails do. icp_ref feeds the pump through vicp.

xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset     vdd      0        bias
vicp     icp_ref  icp_pump 0
xcml     held     held     heldb    held     ncml     cml_p    cml_n    vdd      0        div23_cml
rheld    0        held     {1k*rfactor}                  $ logic output resistance
rheldb   vdd      heldb    {1k*rfactor}                  $ logic output resistance

* ----------------------------------------------------------------------------
* Pump at trim 8 into a held control voltage
* ----------------------------------------------------------------------------
* Both switches are off until 200 ns. up is on from 200 to 240 ns and dn
* from 240 to 280 ns, and both are off again until the end at 320 ns, the
* state in which the detector run starts.

vup      up_src   0        pwl(0 0 200n 0 200.02n {vdd} 240n {vdd} 240.02n 0)
vupb     upb_src  0        pwl(0 0 10n {vdd} 200n {vdd} 200.02n 0 240n 0 240.02n {vdd})
vdn      dn_src   0        pwl(0 0 240n 0 240.02n {vdd} 280n {vdd} 280.02n 0)
vdnb     dnb_src  0        pwl(0 0 10n {vdd} 240n {vdd} 240.02n 0 280n 0 280.02n {vdd})
rup      up_src   up       {1k*rfactor}                  $ logic output resistance
rupb     upb_src  upb      {1k*rfactor}                  $ logic output resistance
rdn      dn_src   dn       {1k*rfactor}                  $ logic output resistance
rdnb     dnb_src  dnb      {1k*rfactor}                  $ logic output resistance
rtrim3   high_src trim3    {1k*rfactor}                  $ logic output resistance
rtrim2   0        trim2    {1k*rfactor}                  $ logic output resistance
rtrim1   0        trim1    {1k*rfactor}                  $ logic output resistance
rtrim0   0        trim0    {1k*rfactor}                  $ logic output resistance

xcp      up       upb      dn       dnb      vpump    icp_pump trim3    trim2    trim1    trim0    en       vdd      0        cp
vpump    vpump    0        {0.5*vdd}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cen      en       0        {cwire}
ctap3    tap3     0        {cwire}
ctap2    tap2     0        {cwire}
ctap1    tap1     0        {cwire}
ctap0    tap0     0        {cwire}
cicp     icp_ref  0        {cwire}
cncml    ncml     0        {cwire}
cvset    vset     0        {cwire}
cheld    held     0        {cwire}
cheldb   heldb    0        {cwire}
cup      up       0        {cwire}
cupb     upb      0        {cwire}
cdn      dn       0        {cwire}
cdnb     dnb      0        {cwire}
ctrim3   trim3    0        {cwire}
ctrim2   trim2    0        {cwire}
ctrim1   trim1    0        {cwire}
ctrim0   trim0    0        {cwire}
