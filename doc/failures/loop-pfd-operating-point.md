# Loop operating point failed with the transistor PFD and pump

With the transistor PFD and pump swapped in and every other block as a
stand-in, ngspice found no operating point for the loop deck: gmin stepping
and source stepping both failed, the transient fallback stopped with a time
step too small, and the run aborted with every supply node at nan. The TSPC
flops of the PFD have no defined state at DC, and the pump's dummy switches
leave internal nodes singular. The loop decks now start the PFD reset (.ic of
up_n and dn_n at vdd, as the PFD testbench does), give icp_ref a nodeset of
0.27 V and set rshunt to 1e12 ohm. The operating point then converges by
dynamic gmin stepping, and the lock run also starts with no pump switch held
on.
