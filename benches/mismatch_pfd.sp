* ============================================================================
* mismatch_pfd.sp           detector pulses of one seed
* ============================================================================

* ----------------------------------------------------------------------------
* Reference and divider edges
* ----------------------------------------------------------------------------
* Both come through 200 ohm and two inverters. Each run writes the sources
* src_ref, src_div and src_rst.

vsup     vdd      0        {vdd}
rref     src_ref  ref_in   {200*rfactor}                 $ source impedance
Nref1p   ref_mid  ref_in   vdd      vdd      pmos_lvt l=20n nfin=4   $ drives the second stage
Nref1n   ref_mid  ref_in   0        0        nmos_lvt l=20n nfin=4   $ drives the second stage
Nref2p   ref      ref_mid  vdd      vdd      pmos_lvt l=20n nfin=16  $ drives the detector input
Nref2n   ref      ref_mid  0        0        nmos_lvt l=20n nfin=16  $ drives the detector input
rdiv     src_div  div_in   {200*rfactor}                 $ source impedance
Ndiv1p   div_mid  div_in   vdd      vdd      pmos_lvt l=20n nfin=4   $ drives the second stage
Ndiv1n   div_mid  div_in   0        0        nmos_lvt l=20n nfin=4   $ drives the second stage
Ndiv2p   div      div_mid  vdd      vdd      pmos_lvt l=20n nfin=16  $ drives the detector input
Ndiv2n   div      div_mid  0        0        nmos_lvt l=20n nfin=16  $ drives the detector input
rc_rst   src_rst  rst      {1k*rfactor}                  $ logic output resistance

* ----------------------------------------------------------------------------
* Detector and the pump's switch gates
* ----------------------------------------------------------------------------
* Each output drives 24 p-type and 16 n-type fins of switch and dummy gates
* in the pump.

xpfd     ref      div      rst      up       upb      dn       dnb      vdd      0        pfd
Nupp     upload   up       vdd      vdd      pmos_lvt l=20n nfin=24  $ pump switch gates
Nupn     upload   up       0        0        nmos_lvt l=20n nfin=16  $ pump switch gates
Nupbp    upbload  upb      vdd      vdd      pmos_lvt l=20n nfin=24  $ pump switch gates
Nupbn    upbload  upb      0        0        nmos_lvt l=20n nfin=16  $ pump switch gates
Ndnp     dnload   dn       vdd      vdd      pmos_lvt l=20n nfin=24  $ pump switch gates
Ndnn     dnload   dn       0        0        nmos_lvt l=20n nfin=16  $ pump switch gates
Ndnbp    dnbload  dnb      vdd      vdd      pmos_lvt l=20n nfin=24  $ pump switch gates
Ndnbn    dnbload  dnb      0        0        nmos_lvt l=20n nfin=16  $ pump switch gates

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

crst     rst      0        {cwire}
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
cupl     upload   0        {cwire}
cupbl    upbload  0        {cwire}
cdnl     dnload   0        {cwire}
cdnbl    dnbload  0        {cwire}
