* ============================================================================
* lpf_behav.sp              loop filter stand-in with ideal preset switches
* ============================================================================

.subckt lpf_behav vctrl preset vset vdd vss

* filter
r1     vctrl  zero  {6.4k*rfactor}       $ sets the zero at 0.62 MHz with C1
c1     zero   vss   {40p*cfactor}        $ integrating capacitor
c2     vctrl  vss   {2.7p*cfactor}       $ ripple pole near 9.8 MHz

* preset switches
s1     vctrl  vset  preset  vss  lpf_switch
s2     zero   vset  preset  vss  lpf_switch
cpre   preset vss   {cwire}              $ wire load
cset   vset   vss   {cwire}              $ wire load

* 100 ohm with the 50 ohm vset source leaves 5 R C1 at 30 ns, inside the
* 16-cycle preset at the slow corner.
.model lpf_switch sw (vt={0.5*vdd} vh=0.02 ron=100 roff=1e12)

.ends lpf_behav
