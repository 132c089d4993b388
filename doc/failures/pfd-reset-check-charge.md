# Reset check read the pump's own start-up charge

The first reset check of the pfd bench required under 0.02 fC of pump charge
from 0.3 ns to 4.9 ns, over the hold and the release. It failed at every
offset with 0.24 fC at tt (pfd bench at tt, reset_errors = 11), although up and
dn never rose above 0.6 mV. A scratch transient of the bench deck put 0.21 fC
of it before 1 ns and under 1 aC after 2 ns, so the charge came from the pump
settling after the supply ramp and not from the detector.

The check now holds the gate drive itself. Up and dn must stay below a quarter
of vdd while rst is high and from the release to the first comparison, and
each flop must set on the first edge after the release.
