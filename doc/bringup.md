# Closed-loop bring-up

## 1 Design

The closed loop `pll` in `spice/pll.sp` joins the seven blocks as in the block
diagram of the architecture, section 1. The ring output (net `ring`) drives the
divider and the output buffer. The bias supplies the pump reference
(`icp_ref`), the CML tail bias (`ncml`) and the preset voltage (`vset`), and the
filter ties vctrl and the plate of C1 to `vset` while `preset` is high. Every
net between blocks carries `{cwire}`. The parents `spice/vco.sp` and
`spice/mmd.sp` and the leaf cells are included by the deck, never by `pll.sp`.

The ports of `pll` are listed in the following table. Buses are separate
ports, most significant bit first.

| port | direction | function |
| --- | --- | --- |
| ref | in | buffered 250 MHz reference, CMOS levels |
| en | in | bias and pump enable |
| preset | in | ties vctrl and C1 to vset while high |
| band4 to band0 | in | ring band, band 0 fastest |
| trim3 to trim0 | in | pump trim, Icp = I(icp_ref)(24 + trim)/32 |
| tap3 to tap0 | in | ladder tap for vset, 0 to 8 |
| p4 to p0, ext | in | divider modulus (N = 30 is ext 0, p 01110) |
| clk_out | out | buffered ring output into the tile clock load |
| div | out | divider output to the PFD |
| cnt8 | out | third divider cell output, for the counters |
| vctrl | out | control voltage, for observation |
| vdd, vss | supply | analog supply and ground |

## 2 Loop testbench

The command testbench `benches/loop.py` (decks written by
`benches/loop_deck.py`) runs once per corner. It reads the corner header and
the leaf netlist from signoff, prints the corner and every netlist that it
includes, and writes its decks, logs, waveforms and the plot `loop_lock.png`
into `SIGNOFF_DIR`. It exits non-zero when ngspice fails or logs an error, when
a measure or a figure is missing, or when the lock run below does not show the
right count and correction.

The preset codes are measured at the corner by the testbench itself. A
successive approximation over the band at tap 4 is followed by a run of the
two bands around 7.5 GHz at taps 0, 4 and 8, and the band whose window holds
7.5 GHz nearest its middle is kept. Two rings of that band are then run at the
predicted lock voltage and 8 mV below it for four reference periods. This
divider run gives the divider count, the divider delay, the local ring gain and
the measured lock voltage, and the preset tap is the one nearest that voltage.
In every ring run the ring is loaded by the divider and by the buffer with its
tile clock load, as in the loop.

The loop runs use the stimulus listed in the following table.

| item | setting |
| --- | --- |
| channel | N = 30 (ext 0, p 01110), 7.5 GHz |
| reference | 250 MHz pulse with 20 ps edges, 200 ohm, two inverters (2 and 4 fins) |
| phase error | reference delayed by 50 ps |
| control bits | tied to the rails through 1 kohm, trim 8, en high |
| preset | high for 16 reference cycles, then released with a 20 ps edge |
| loads | 50 fF on clk_out, 1 fF on cnt8 |
| length | 280 reference cycles |
| integration | trap, maximum step 2.5 ps, one thread |

The three stage outputs of the transistor ring are set apart for the
operating point, because the balanced point of a ring can hold for the whole
run. The transistor PFD starts reset (internal nodes up_n and dn_n high),
because its operating point otherwise fails to converge. With the transistor
divider no operating point is found for the ring scan and the divider run, so
those start with uic. Every deck sets rshunt to 1e12 ohm.

The figures are listed in the following table. The lock error and the spur
are read over the last 40 reference cycles by `model/lock.py` and
`model/spur.py`.

| figure | definition | unit |
| --- | --- | --- |
| lock_err_ppm | magnitude of the divider frequency error against the reference | ppm |
| spur_dbc | sideband at 250 MHz offset on clk_out | dBc |
| power_mw | average power drawn from the loop supply (the reference inverters have their own) | mW |
| cpu_s | ngspice analysis CPU time, summed over every run of the testbench | s |
| ref_cycles | reference cycles simulated in the loop runs | |
| count_errors | divider periods of the lock run that are not 30 ring periods | |
| correction_mv | change of vctrl over the lock run | mV |

## 3 Two runs in place of one

The whole loop on transistors is too slow for one run per corner. The early
timing runs at the typical corner are listed in the following table. Each is
a `--whole` run with stand-ins for the blocks not named, and the last column
scales its analysis CPU time to 280 reference cycles.

| transistor blocks | reference cycles | analysis CPU (s) | for 280 cycles (min) |
| --- | --- | --- | --- |
| vco (schematic with vco_stage and vco_bank only) | 20 | 146 | 34 |
| vco (schematic with vco_drive added) | 280 | 959 | 16 |
| pfd, cp | 280 | 905 | 15 |

The ring, PFD and pump together already come to about 31 minutes for 280
cycles, before the divider, bias, filter and buffer are added, and the limit is
30 minutes for one corner. The testbench therefore uses the two runs that the
specification, section 11, allows in place of the whole run.

The settling run has the ring and the divider replaced by stand-ins fitted at
the corner. The ring law is centred on the lock point measured by the divider
run, with the curvature of the scan, and the divider delay is the measured one.
The bias, filter, PFD, pump and buffer stay as transistors. This run gives
lock_err_ppm and spur_dbc. The lock run has every block as transistors. It
starts with vctrl at the measured lock voltage, the PFD reset and the reference
50 ps behind the first divider edge, and lasts ten reference cycles. It gives
power_mw, count_errors and correction_mv. Because the divider leads, the pump
must lower vctrl, so correction_mv must be negative and count_errors must be
zero, and otherwise the testbench fails. The option `--whole` replaces both
runs by one settling run of the blocks as chosen.

## 4 Stand-ins

The stand-ins in `spice/behavioural/` have the ports of the blocks that they
replace. They serve bring-up and the settling run, never the IP. The XSPICE
delays are all set explicitly. They are listed in the following table.

| subcircuit | model |
| --- | --- |
| pfd_behav | two XSPICE flip-flops with an AND reset of 25 ps, outputs through 200 ohm |
| cp_behav | B-source currents I(icp_ref)(24 + trim)/32, fading within 50 mV of either rail |
| lpf_behav | R1, C1 and C2 with 100 ohm preset switches |
| vco_behav | phase integrator (XSPICE int) with a quadratic law in vctrl and a bank law in band |
| mmd_behav | XSPICE down counter that loads N. The rising edge of out is the input edge, gated by the count and delayed by a lossless line (parameter delay) |
| bias_behav | 23 uA scaled by VDD and 1/rfactor, ladder tap on vset through 50 ohm |
| buf_behav | B-source stage through 100 ohm |

## 5 Bring-up record

Each transistor block was swapped in as its schematic appeared, with the rest
as stand-ins, in the order in which the blocks appeared. The runs are listed
in the following table. Every figure comes from the schematics of the blocks
named, and cpu_s is the testbench total.

| step | corner | transistor blocks | options | lock_err_ppm | ref cycles | cpu_s |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | tt | none | `--whole --behavioural all` | 0.70 | 280 | 75 |
| 2 | tt | vco | `--whole --behavioural bias,lpf,pfd,cp,mmd,buf` | 15.3 | 280 | 1069 |
| 3 | tt | pfd, cp | `--whole --behavioural bias,lpf,vco,mmd,buf` | 0.31 | 280 | 907 |
| 4 | tt | vco, pfd, cp, buf | `--behavioural bias,lpf,mmd` | 8.82 | 291 | 1004 |
| 5 | ss | vco, pfd, cp, buf | `--behavioural bias,lpf,mmd` | 39.8 | 291 | 888 |
| 6 | ff | vco, pfd, cp, buf | `--behavioural bias,lpf,mmd` | 0.07 | 291 | 1273 |
| 7 | tt | vco, pfd, cp, buf, bias, lpf | `--behavioural mmd` | 8.33 | 291 | 1573 |
| 8 | ss | vco, pfd, cp, buf, bias, lpf | `--behavioural mmd` | 38.5 | 291 | 1448 |
| 9 | ff | vco, pfd, cp, buf, bias, lpf | `--behavioural mmd` | 0.11 | 291 | 2231 |

In steps 1 and 3 the ring stand-in has its default law, so the preset tap
sits at the lock voltage and only the 50 ps phase error is left to settle.
With the transistor ring, the lock voltage at the typical corner is 0.341 V
in band 7, so the preset at tap 4 (0.350 V) starts the loop 0.5% fast, and
the local gain there is 4.5 GHz/V (Kv/f of 0.60 per volt, not 0.45). At trim
8 the loop is then overdamped. A hand calculation with that gain, 23 uA and
the filter gives a damping factor of 1.23 and a slow closed-loop pole at
0.74 MHz. At the slow corner R1 C1 is 1.44 times longer and the preset error
is 0.45%. An exponential fitted to the phase error after 0.7 us of the
settling runs has a time constant of 348 ns in step 4 and 317 ns in step 5,
and it reaches 10 ppm over 40 cycles after about 256 cycles at the typical
corner and 358 cycles at the slow corner (5 ppm after 316 and 413). The lock
error after 280 cycles therefore misses the specification's limit of 10 ppm at the slow
corner, and lies close to it at the typical corner, where it also depends on
the phase at release (15.3 ppm in step 2 against 8.8 ppm in step 4).

In steps 4 to 9 the lock run counted 30 ring periods in each of its ten
divider periods and lowered vctrl by 1.05 to 1.13 mV, which is the right sign.
The power of those lock runs (7.6 mW at tt, 4.8 mW at ss and 12.5 mW at ff in
steps 4 to 6, and 7.7, 4.9 and 12.7 mW in steps 7 to 9) leaves out the
divider, which was a stand-in throughout. The settling run alone took 1346 s,
1263 s and 1847 s in steps 7 to 9, and the spur was -85.6, -81.2 and
-80.7 dBc.

The divider schematic was not in the project when these runs were made, so no
run has yet had every block as transistors, and none of them gives a figure
for the lock, spur or power rows of the specification.

## 6 Options

The options of `benches/loop.py` are listed in the following table. Signoff
runs it without options.

| option | effect |
| --- | --- |
| `--behavioural LIST` | runs the blocks in LIST (comma-separated, or `all`) as stand-ins |
| `--whole` | one settling run of the blocks as chosen, in place of the two runs |
| `--cycles N` | reference cycles of the settling run (280) |
| `--trim T` | pump trim (8) |
| `--band B --tap T` | preset codes as given, skipping the ring scan (with `--whole`) |

A `--whole` run of fewer than 96 cycles prints only cpu_s and ref_cycles,
which serves the early timing runs.
