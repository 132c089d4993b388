# Pump reference and vset spread under threshold offsets

With a threshold offset of 15 mV sigma on every transistor, the mismatch
bench at tt (run mm-mismatch-tt, schematic) found the bias block's pump
reference between 0.39 and 2.75 times its 14.99 uA without offsets over the
20 seeds. Only 7 seeds stayed inside the window of -13% to +19% that the
bandwidth rows leave. vset at the middle tap moved by -64 to +66 mV (28.6 mV
sigma) against half a tap step of 12.3 mV, and the half spans of the ladder,
which the Kv count reads, moved the bandwidth further. 17 seeds failed, so
bias_failures read 17 against its limit of 0. At ss (run mm-mismatch-ss)
the reference ranged from 0.49 to 2.25 times its 11.93 uA, and 16 seeds
failed.

The reference leaves the cell through Nicp_src, a copy of Nsense_src. Each
has 36 fins at 100 nm and carries 15 uA, below strong inversion. A fit over
the 20 seeds gives the logarithm of the reference 19 per volt of the
difference of their two offsets, which alone accounts for 97% of the
spread's variance, so a 15 mV offset moves the current by about a third.
No device size helps, because the offsets do not shrink with area. The
vset buffer's four input pairs and their mirror loads put their offsets on
every tap in the same way.

The vset buffer also oscillated at five of the seeds at tt (5, 12, 14, 15
and 17), with vset swinging by 70 to 160 mV in every tap window, read from
the same run's waveforms. That adds seed 5 to the failures under the
bench's check of vset's swing, which came after the run, so the bench as it
stands counts 18 at tt on these waveforms. At ff seed 5 oscillated by
0.24 V. The cause has not been isolated. The offsets move the quiescent
current of the 240-fin and 160-fin output devices, whose gates the input
pairs' loads set, and with it the output pole that the 40 fF Miller
capacitors were sized against, which is the likely path.

The pump's own mirrors sit in weak inversion too. At trim 8 its up current
ranged from 3.8 to 44.8 uA and its down current from 5.9 to 43.0 uA over
the seeds, against 15.1 and 15.0 uA without offsets, so the loop bandwidth
moves with the pump as well as with its reference.

The pump trim follows the counted Kv and never sees the current, so it
cannot take up either spread. A calibration that measures the product of
pump current and gain, for example the ring's count step after a known
number of pump pulses into the filter, with a trim range of about four to
one, would take up both. It has not been designed or run, and the circuit
is unchanged.
