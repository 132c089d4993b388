# Gap parameter set had no gap

The unreachable-band case found no channel between two bands in its derived
set. Band steps at typical are about 4% rather than the 6% assumed, so a fine
range cut to 0.6 of its value (6.3%) with band steps 2% wider still overlapped.
The set now widens the band steps by 4%, which leaves a gap of about 2% between
neighbouring bands.
