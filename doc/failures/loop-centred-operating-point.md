# Settling run found no operating point at the fast corner after centring

With the pump reference lowered to 7.7 uA, the settling run at ff stopped at
its first time point (run lc-loop0-ff). Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and every node came out as nan. The
loop decks gave icp_ref a nodeset of 0.27 V, near its voltage at 23 uA. At
7.7 uA the pump reference's diode sits at 0.19 V (ss), 0.23 V (tt) and
0.25 V (ff). Operating points of the same deck from nodesets of 0.21 to
0.23 V converged by dynamic gmin stepping at all three corners, 0.24 V failed
at tt and 0.25 V failed at ff (scratch decks in lc-dev). The loop decks now
set 0.22 V, and the settling run at ff finished (run lc-loop-ff).
