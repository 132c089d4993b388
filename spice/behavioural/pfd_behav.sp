* ============================================================================
* pfd_behav.sp              tristate PFD stand-in in XSPICE logic
* ============================================================================

.subckt pfd_behav ref div rst up upb dn dnb vdd vss

* input sampling
aref   [ref div rst]  [dref ddiv drst]  pfd_adc

* flops and reset
ahigh  one                          pfd_one
aup    one dref  null clear  qup  null  pfd_dff
adn    one ddiv  null clear  qdn  null  pfd_dff
aboth  [qup qdn]  both              pfd_and
aclear [both drst]  clear           pfd_or

* outputs
adac   [qup ~qup qdn ~qdn]  [upi upbi dni dnbi]  pfd_dac
rup    upi   up    {200*rfactor}      $ about a two-fin driver
rupb   upbi  upb   {200*rfactor}      $ about a two-fin driver
rdn    dni   dn    {200*rfactor}      $ about a two-fin driver
rdnb   dnbi  dnb   {200*rfactor}      $ about a two-fin driver
cup    up    vss   {cwire}            $ wire load
cupb   upb   vss   {cwire}            $ wire load
cdn    dn    vss   {cwire}            $ wire load
cdnb   dnb   vss   {cwire}            $ wire load

* The reset delay keeps both pump switches on for about 30 ps at every phase
* error, as the transistor PFD does, so that the stand-in has no dead zone.
.model pfd_adc  adc_bridge (in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01}
+                           rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one  d_pullup   (load=1e-15)
.model pfd_dff  d_dff      (clk_delay=15e-12 set_delay=5e-12 reset_delay=5e-12
+                           ic=0 rise_delay=1e-12 fall_delay=1e-12
+                           data_load=1e-15 clk_load=1e-15 set_load=1e-15
+                           reset_load=1e-15)
.model pfd_and  d_and      (rise_delay=24e-12 fall_delay=4e-12 input_load=1e-15)
.model pfd_or   d_or       (rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model pfd_dac  dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                           input_load=1e-15 t_rise=15e-12 t_fall=15e-12)

.ends pfd_behav
