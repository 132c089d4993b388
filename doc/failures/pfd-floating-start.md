# Operating point of the detector did not converge

The TSPC flops are dynamic. With both inputs low, up_n and dn_n have no DC
path, and the first operating point of a deck with the detector failed with
"timestep too small". Setting up_n and dn_n to vdd with .ic and adding
rshunt=1e12 ohm cured tt, ss and ff, but at ss and -40 C the operating point
still diverged to NaN before the first time step (scratch run of the pfd bench
on the schematic).

The buf, pump and pfd benches now ramp the supply from zero over 200 ps and
start each transient with uic, so no operating point is solved. Each pump and
pfd measurement is compared with the reference period before it, and a
difference fails the bench. A deck that holds the detector can do the same.
