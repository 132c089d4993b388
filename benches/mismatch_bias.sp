* ============================================================================
* mismatch_bias.sp          bias block, its loads and the pump of one seed
* ============================================================================

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* Each run writes the sources src_* of these inputs. The bias run starts
* them from zero, and the pump run holds them at fixed levels while it
* steps the switches.

rc_en    src_en    en       {1k*rfactor}                 $ logic output resistance
rc_tap3  src_tap3  tap3     {1k*rfactor}                 $ logic output resistance
rc_tap2  src_tap2  tap2     {1k*rfactor}                 $ logic output resistance
rc_tap1  src_tap1  tap1     {1k*rfactor}                 $ logic output resistance
rc_tap0  src_tap0  tap0     {1k*rfactor}                 $ logic output resistance
rc_up    src_up    up       {1k*rfactor}                 $ logic output resistance
rc_upb   src_upb   upb      {1k*rfactor}                 $ logic output resistance
rc_dn    src_dn    dn       {1k*rfactor}                 $ logic output resistance
rc_dnb   src_dnb   dnb      {1k*rfactor}                 $ logic output resistance
rc_trim3 src_trim3 trim3    {1k*rfactor}                 $ logic output resistance
rc_trim2 src_trim2 trim2    {1k*rfactor}                 $ logic output resistance
rc_trim1 src_trim1 trim1    {1k*rfactor}                 $ logic output resistance
rc_trim0 src_trim0 trim0    {1k*rfactor}                 $ logic output resistance

* ----------------------------------------------------------------------------
* Bias and the first divider cell as its tail load
* ----------------------------------------------------------------------------
* The cell sits in a wrapper named as the divider, so that its transistors
* carry the same names, and so the same offsets, as in the divider runs.
* Its input is held. icp_ref feeds the pump through vicp.

.subckt mismatch_cml in swallow swallowb rst ncml outp outn vdd vss
X1       in       swallow  swallowb rst      ncml     outp     outn     vdd      vss      div23_cml
.ends

xbias    en       tap3     tap2     tap1     tap0     icp_ref  ncml     vset     vdd      0        bias
vicp     icp_ref  icp_pump 0
xmmd     held     held     heldb    held     ncml     cml_p    cml_n    vdd      0        mismatch_cml
rheld    0        held     {1k*rfactor}                  $ logic output resistance
rheldb   vdd      heldb    {1k*rfactor}                  $ logic output resistance

* ----------------------------------------------------------------------------
* Pump into a held control voltage
* ----------------------------------------------------------------------------
* Each run writes the source vctrl.

xcp      up       upb      dn       dnb      vctrl    icp_pump trim3    trim2    trim1    trim0    en       vdd      0        cp

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cen      en       0        {cwire}
ctap3    tap3     0        {cwire}
ctap2    tap2     0        {cwire}
ctap1    tap1     0        {cwire}
ctap0    tap0     0        {cwire}
cicp     icp_ref  0        {cwire}
cncml    ncml     0        {2f*cfactor}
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
