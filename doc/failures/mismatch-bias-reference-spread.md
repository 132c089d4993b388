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

## Attempts

The attempts were made on a trial copy of the bias schematic that also
holds the CML tail on the pump reference (see the note on the divider at
fast and cold with resistors 20% high). The testbench draws one offset for each transistor instance, whatever its
size. A device built of N repeated unit instances, as a matched layout
array builds it, so carries the mean of N offsets, about 15 mV over the
square root of N. That is the basis of every attempt below. The credit
holds only as far as a 1-fin unit has the testbench's 15 mV, because in
silicon a small unit has a larger sigma than a wide device, and the kit
gives no matching coefficient to check it against. The operating-point
screens below solve every seed at taps 0, 4 and 8 without the transient,
and at the 14 seeds of run bm-a1-tt whose vset settled they matched the
testbench's readings within 0.1 mV. They cannot show a swing.

1. Attempt 1 (run bm-a1-tt, schematic) worked on the pump reference and
   the start-up. Nsense_src and Nicp_src became 32 units each of 1 fin at
   800 nm, and Ncml_src 64 of the same units, twice Nsense_src as before.
   One unit at its share of 15 uA has a gm/I of 8.9 per volt at tt against
   20.1 for the 36-fin device, at a Vsg of 0.45 V, which leaves ref_gate at
   0.250 V at tt and 0.217 V at ss. The V-to-I pair became 8 units of 1 fin
   at 60 nm a side, its mirror loads 4 units of 1 fin at 800 nm, and the
   beta-multiplier core and the start-up changed as the note "Start-up
   device left on at one seed" gives. A first try with 24 mirror units and
   2-unit loads lost the V-to-I loop at seed 1, where the loads pulled
   ref_mirror to 0.10 V and put Nref_fb in triode (reference +57%, screen
   bm-dc/a1-tt). With the final sizes the pump reference stayed between
   -4.8% and +6.4% of nominal over the 20 seeds at tt, and between -4.8%
   and +7.0% at ss (screen bm-dc/a1c-ss). bias_failures still read 17 at
   tt, every one from vset: 12 seeds outside the tap or span windows and 5
   (5, 12, 14, 15, 17) with vset swinging by 113 to 157 mV, whose cause the
   note "vset buffer swung with its output devices both off" gives. The run
   took 5021 s of CPU.

2. Attempt 2 (screen bm-dc/a2-tt, schematic) kept attempt 1 and rebuilt
   the vset buffer around one loop, as the note on the buffer gives. Its
   input devices became 16 units of 1 fin at 40 nm each, the mirror loads
   32 units of 1 fin at 20 nm each, the followers 8 units of 1 fin at 40 nm
   and their sources 4 units of 1 fin at 240 nm. The middle tap's shift
   fell from 25.9 mV rms to 6.4 mV rms over the 20 seeds, and only seed 4
   failed, by +13.5 mV against half a tap step of 12.3 mV. The testbench
   was not run on this attempt, because attempt 3 took the run.

3. Attempt 3 (run bm-a3-tt, schematic) doubled the input devices to 32
   units, the loads to 48, the followers to 16 and the follower sources to
   8 units of 1 fin at 480 nm. The screen gave 5.6 mV rms at the middle
   tap, with seed 4 still out at +15.8 mV, because its input pairs and
   followers add in one direction (+5.2 mV from Nnpair_in, +3.9 mV from
   Nnshift_in and +3.0 mV from Nup_set).
   The run stopped at the configuration's 60-minute limit after seeds 0
   to 14, at 6573 s of CPU for 16 bias runs, so the testbench printed no
   figure. Of those 15 seeds only seed 4 failed, by +15.8 mV at the middle
   tap. No seed swung (ripple under 0.01 mV, seeds 5, 12 and 14 included),
   every pump reference stayed within -4.8% to +5.9%, and kick stayed
   under 5 mV. Each reading matched the screen within 0.1 mV, and the
   screen passes seeds 15 to 19, so the 20 seeds are expected to read 1.
   Run bm-a3-tt-s1517 repeated seeds 15 and 17, which swung in attempt 1,
   against the nominal run of bm-a3-tt. Both passed with no swing (771 s
   of CPU), and only seeds 16, 18 and 19 rest on the screen alone.

The best figure is therefore 1 failure in 20 seeds at tt (attempt 3,
schematic), against 17 before. The row stays pending. Bringing seed 4 in
needs the middle tap's error near 4 mV sigma, about twice the units again
in the input pairs and followers, or a trim of the buffer's offset. Neither
has been tried. Attempts 1 and 3 have not been run at ss through the
testbench (screen bm-dc/a1c-ss for the reference only). The rows that use
the bias (pump, the detector's reset test, div) and the preset settling with C1 loaded have
not been run on them, so the single-loop buffer's stability into C1 is not
yet shown. The schematic keeps the bias block as it was, and the trial
copy waits for those runs.
