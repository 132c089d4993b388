* ============================================================================
* mismatch_pfd.sp           detector and pump of one seed
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, controls and bias
* ----------------------------------------------------------------------------
* Trim 8 and tap 4, with the pump into a held control voltage at the tap.
* The bias nodes start from the state that the same seed's bias run reached.

vsup     vdd      0        {vdd}
rc_en    vdd      en       {1k*rfactor}                  $ logic output resistance
rc_tap3  0        tap3     {1k*rfactor}                  $ logic output resistance
rc_tap2  vdd      tap2     {1k*rfactor}                  $ logic output resistance
rc_tap1  0        tap1     {1k*rfactor}                  $ logic output resistance
rc_tap0  0        tap0     {1k*rfactor}                  $ logic output resistance
rc_trim3 vdd      trim3    {1k*rfactor}                  $ logic output resistance
rc_trim2 0        trim2    {1k*rfactor}                  $ logic output resistance
rc_trim1 0        trim1    {1k*rfactor}                  $ logic output resistance
rc_trim0 0        trim0    {1k*rfactor}                  $ logic output resistance
rc_rst   0        rst      {1k*rfactor}                  $ logic output resistance
xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset     vdd      0        bias
xcml     held     held     heldb    held     ncml     cml_p    cml_n    vdd      0        div23_cml
rheld    0        held     {1k*rfactor}                  $ logic output resistance
rheldb   vdd      heldb    {1k*rfactor}                  $ logic output resistance

* ----------------------------------------------------------------------------
* Reference and divider edges
* ----------------------------------------------------------------------------
* Both come through 200 ohm and two inverters. The reference is a 250 MHz
* clock. The divider edge source is written for each run, with its
* rising edges at the chosen offsets and its low time of two ring periods.

vref     ref_src  0        pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
rref     ref_src  ref_in   {200*rfactor}                 $ source impedance
Nref1p   ref_mid  ref_in   vdd      vdd      pmos_lvt l=20n nfin=4   $ drives the second stage
Nref1n   ref_mid  ref_in   0        0        nmos_lvt l=20n nfin=4   $ drives the second stage
Nref2p   ref      ref_mid  vdd      vdd      pmos_lvt l=20n nfin=16  $ drives the detector input
Nref2n   ref      ref_mid  0        0        nmos_lvt l=20n nfin=16  $ drives the detector input
rdiv     div_src  div_in   {200*rfactor}                 $ source impedance
Ndiv1p   div_mid  div_in   vdd      vdd      pmos_lvt l=20n nfin=4   $ drives the second stage
Ndiv1n   div_mid  div_in   0        0        nmos_lvt l=20n nfin=4   $ drives the second stage
Ndiv2p   div      div_mid  vdd      vdd      pmos_lvt l=20n nfin=16  $ drives the detector input
Ndiv2n   div      div_mid  0        0        nmos_lvt l=20n nfin=16  $ drives the detector input

* ----------------------------------------------------------------------------
* Detector and pump
* ----------------------------------------------------------------------------

xpfd     ref      div      rst      up       upb      dn       dnb      vdd      0        pfd
xcp      up       upb      dn       dnb      vctrl    icp_ref  trim3    trim2    trim1    trim0    en       vdd      0        cp
vctrl    vctrl    0        {0.5*vdd}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cen      en       0        {cwire}
ctap3    tap3     0        {cwire}
ctap2    tap2     0        {cwire}
ctap1    tap1     0        {cwire}
ctap0    tap0     0        {cwire}
ctrim3   trim3    0        {cwire}
ctrim2   trim2    0        {cwire}
ctrim1   trim1    0        {cwire}
ctrim0   trim0    0        {cwire}
crst     rst      0        {cwire}
cicp     icp_ref  0        {cwire}
cncml    ncml     0        {cwire}
cvset    vset     0        {cwire}
cheld    held     0        {cwire}
cheldb   heldb    0        {cwire}
cref_in  ref_in   0        {cwire}
cref_mid ref_mid  0        {cwire}
cref     ref      0        {cwire}
cdiv_in  div_in   0        {cwire}
cdiv_mid div_mid  0        {cwire}
cdiv     div      0        {cwire}
cup      up       0        {cwire}
cupb     upb      0        {cwire}
cdn      dn       0        {cwire}
cdnb     dnb      0        {cwire}
