# Wire loads stretched the reset pulse

With three delay inverters at l=60n the pulse on up and dn was about 38 ps at
tt before the wire loads were added. With {cwire} on every local net the delay
from the AND output to rst was 38 ps at tt and 53 ps at ss, and the pulse grew
to 59 ps at tt (scratch transients of the schematic). A longer pulse adds pump
noise and mismatch charge on every cycle.

The delay inverters now use l=30n. The delay is 24 ps at tt, 33 ps at ss and
18 ps at ff, and the pfd bench found reset pulses of 44, 60 and 33 ps on the
schematic.
