# inura-tile datasheet

## 1 Description

inura-tile is a fractional-N ring clock synthesiser for one tile of an AI
accelerator. It produces 5.0 to 7.5 GHz from a 250 MHz reference in steps of
3.8 kHz, on the ASAP7 low-threshold FinFET models, at 0.7 V with 5% either
way, from -40 to 125 C. The IP is the analog top `pll` (`spice/pll.sp`) and
its control logic `pll_ctrl` (`rtl/pll_ctrl.sv`).

The oscillator is a three-stage current-starved inverter ring. Its range
comes from a 5-bit switched MOS-capacitor bank, and the control voltage only
trims within a band, so the gain seen by the loop stays low. The logic
measures each band's centre count and its Kv counts at three points of the
control window and stores them, so a change of channel at the temperature and
supply at which the table was filled needs no search, and the pump trim
follows the ring's gain at each channel's lock point. The divider is a 16 to
63 multi-modulus chain of one CML and four TSPC 2/3 cells, and a MASH 1-1
modulator in the logic sets its modulus.

No analog block has been drawn. Every figure in this datasheet comes from the
schematic, from the loop model whose parameters the model testbench measures
on the schematic, from a stand-in, or from the logic's RTL, and each names the
run of `signoff` that made it.

The analog loop is shown below. The logic sets band, trim, preset, ladder
tap, reset and the divider's modulus, and counts the divider's third-cell
output (cnt8).

```
 ref 250 MHz    +-----+ up/dn +----+ icp   +-----+ vctrl +-----------------+ ring  +-----+
 ---[buffer]--->| PFD |------>| CP |------>| LPF |------>| VCO ring + bank |--+--->| BUF |--> clk_out
                +-----+       +----+       +-----+       +-----------------+  |    +-----+  5.0-7.5 GHz
                   ^  ^ rst     ^ trim[3:0]  ^ preset, vset   ^ band[4:0]       |
                   |  |         |            |                |                 v
                   | div  +-----------+      |                |        +-------------------+
                   +------| MMD 16-63 |<-----+----------------+--------| CML 2/3, TSPC 2/3 |
                          +-----------+  p[4:0], ext from MASH, rst    +-------------------+
                   bias: icp_ref (k VDD/R), CML tail, vset (buffered 9-tap ladder)
```

The blocks of the IP are listed in the following table.

| block | file | function |
| --- | --- | --- |
| pfd | `xschem/pfd.sch` | tristate detector of two dynamic flops with a delayed reset, held clear by rst |
| cp | `xschem/cp.sch` | current-steering pump with a replica amplifier, Icp = I(icp_ref)(24 + trim)/32 |
| lpf | `xschem/lpf.sch` | R1 in series with C1, C2 in shunt, preset switches on vctrl and on C1 |
| vco | `spice/vco.sp` | three stages, MOS-capacitor bank and plate drivers |
| mmd | `spice/mmd.sp` | CML 2/3 cell, converter, four TSPC 2/3 cells, range extension, modulus register |
| bias | `xschem/bias.sch` | beta multiplier, pump reference, CML tail bias, nine-tap ladder and vset buffer |
| buf | `xschem/buf.sch` | tapered inverter chain into the tile clock load |
| pll_ctrl | `rtl/pll_ctrl.sv` | sequencer, band search, Kv counts and trim, code table, lock detection, MASH 1-1 modulator, registers |

## 2 Ports and operating conditions

### 2.1 Analog top

The ports of the subcircuit `pll` are listed in the following table, in the
order of the subcircuit line. Buses are separate ports, most significant bit
first. Every input is a static CMOS level between vss and vdd, set by the
logic on a rising reference edge, except p and ext, which the modulator sets
on divider edges.

| port | direction | level | connects to | function |
| --- | --- | --- | --- | --- |
| ref | input | CMOS, 250 MHz | detector reference input | reference, compared on its rising edge |
| en | input | CMOS | bias enable and pump enable | bias block and pump on while high |
| preset | input | CMOS | filter preset switches | ties vctrl and the plate of C1 to vset while high |
| rst | input | CMOS | detector reset and divider hold | holds both detector flops clear and the divider in the state that follows an output edge while high |
| band4 to band0 | input | CMOS | plate drivers of the ring's bank | band code, band 0 fastest |
| trim3 to trim0 | input | CMOS | pump trim | Icp = I(icp_ref)(24 + trim)/32 |
| tap3 to tap0 | input | CMOS | bias ladder decoder | vset tap, 0 to 8 |
| p4 to p0, ext | input | CMOS | divider's modulus register | N = 16 + p (ext low, p4 low) or N = 32 + p (ext high) |
| clk_out | output | CMOS, 5.0 to 7.5 GHz | output buffer | tile clock |
| div | output | CMOS, 250 MHz in lock | divider output, also the detector's divider input | divided clock for the lock detector and the modulator |
| cnt8 | output | CMOS | divider's third cell | ring frequency over 8 while the divider counts by 32, for the frequency counter |
| vctrl | output | analog, 0.36 to 0.64 of vdd over the taps | pump output, filter and ring control | control voltage, for observation only |
| vdd | supply | 0.665 to 0.735 V | every block | analog supply |
| vss | ground | 0 V | every block | analog ground |

Every net between blocks inside `pll` carries the corner's wire load
`{cwire}`. The subcircuit does not include its children, so a deck must
include `spice/vco.sp`, `spice/mmd.sp` and the leaf netlists of the blocks.

### 2.2 Control logic

The ports of the module `pll_ctrl` are listed in the following table. Every
flop runs on ref_clk except the frequency counter, which counts both edges
of cnt8, and the lock detector's edge counter and the modulator, which run on
div_clk.

| port | width | direction | connects to | function |
| --- | --- | --- | --- | --- |
| ref_clk | 1 | input | reference, as ref of `pll` | logic clock, 250 MHz |
| rst_n | 1 | input | system reset | asynchronous reset, active low, released through two ref_clk flops |
| cnt8 | 1 | input | cnt8 of `pll` | counted on both edges in a reference window |
| div_clk | 1 | input | div of `pll` | lock detector and modulator clock |
| bus_addr | 6 | input | register bus | register address |
| bus_wdata | 16 | input | register bus | write data |
| bus_we | 1 | input | register bus | write on the rising edge of ref_clk while high |
| bus_rdata | 16 | output | register bus | read data, one reference cycle after the address |
| band | 5 | output | band4 to band0 | band in use |
| trim | 4 | output | trim3 to trim0 | pump trim in use |
| tap | 4 | output | tap3 to tap0 | ladder tap in use |
| preset | 1 | output | preset | filter preset |
| pump_en | 1 | output | see below | pump enable, high from the release on |
| pfd_rst | 1 | output | see below | detector hold, high from reset to each release and after a failure |
| div_rst | 1 | output | see below | divider hold, high for the last 4 cycles of the final preset |
| count_mode | 1 | output | none | high while the divider counts by 32 for the frequency counter |
| p | 5 | output | p4 to p0 | modulus from the modulator, clocked by div_clk |
| ext | 1 | output | ext | range extension of the modulus |
| bias_en | 1 | output | see below | bias enable, high from the first command on |
| locked | 1 | output | system | lock flag |
| irq | 1 | output | system | high while any event bit of STATUS is set |

The analog top has one reset and one enable, while the logic drives the
detector hold and the divider hold apart (pfd_rst, div_rst), and the bias
and pump enables apart (bias_en, pump_en). The two holds differ during the
band search and the Kv counts, when the divider must run for cnt8 while the
detector is held. The two enables differ from the bias wait to the release.
No testbench joins the logic to the transistor top, and the loop model and
the logic testbench take the four signals apart, so this connection is open
and is not covered by any figure in section 4.

### 2.3 Operating conditions

The operating conditions of every figure are listed in the following table.
The three corners of section 4 are tt (0.700 V, 25 C), ss (0.665 V, 125 C)
and ff (0.735 V, -40 C), and the resistors and capacitors spread with them.

| condition | tt | ss | ff | unit |
| --- | --- | --- | --- | --- |
| supply vdd | 0.700 | 0.665 | 0.735 | V |
| temperature | 25 | 125 | -40 | C |
| resistor and capacitor factor | 1.0 | 1.2 | 0.8 | |
| wire load on every local net (doubled-load rows 0.30) | 0.15 | 0.15 | 0.15 | fF |
| tile clock load on clk_out (50 fF times the capacitor factor) | 50 | 60 | 40 | fF |

The reference must be a rail-to-rail square wave at 250 MHz. The testbenches
drive ref from a pulse source with 20 ps edges and a duty cycle of 50%
through two inverters, of 2 fins each in the detector testbench and of 2 and
4 fins behind 200 ohm in the loop testbench. The loop testbench drives the
control inputs through 1 kohm and moves the release 200 ps after the
reference source edge with 20 ps edges, which stands for the logic's clock
tree, flop and output. The loop model takes the same 200 ps.

## 3 Programming

### 3.1 Register map

The logic is programmed through a bus synchronous to ref_clk. Every register
is 16 bits wide, and bits not listed read as zero. A write that would place a
value outside its legal range, or a write to a read-only or unused address,
is refused, and the register keeps its value and bad_value is set in STATUS.
The registers are listed in the following table, and the document "Register
map of the control logic" gives the lookup, split and trim rules.

| address | name | bits | access | reset | function |
| --- | --- | --- | --- | --- | --- |
| 0x00 | CONTROL | 0 | W | 0 | go: start, or change to the channel in CHANNEL_INT and CHANNEL_FRAC |
| 0x00 | CONTROL | 1 | W | 0 | fill: measure all 32 bands into the code table |
| 0x01 | CHANNEL_INT | 4:0 | RW | 25 | integer part N_int of the channel, 20 to 30 |
| 0x02 | CHANNEL_FRAC | 15:0 | RW | 0 | fraction F, N = N_int + F/65536 |
| 0x03 | STATUS | 15:0 | R, W1C | 0 | status bits, in the table below |
| 0x04 | STATE | 3:0 | R | 0 | sequencer state, as in sections 3.2 and 3.3 (5 is the fill's centre count, 11 failed) |
| 0x05 | CODE | 4:0 | R | 16 | band in use (a higher code runs slower) |
| 0x05 | CODE | 8:5 | R | 8 | pump trim in use |
| 0x05 | CODE | 12:9 | R | 4 | ladder tap in use |
| 0x06 | TRIM_TARGET | 15:0 | RW | 1725 | trim target with 8 fraction bits (6.74), zero refused |
| 0x07 | KV_MIN | 15:0 | RW | 23 | least Kv count difference from tap 0 to tap 8 per centre count, 8 fraction bits (0.090), zero refused |
| 0x08 | SEARCH_TAP | 3:0 | RW | 4 | ladder tap of the band search and the centre count, 0 to 8; a write clears every centre count's valid bit |
| 0x09 | TABLE_INDEX | 4:0 | RW | 0 | band whose table entry is read at 0x0A to 0x0D and 0x0F |
| 0x0A | TABLE_CODE | 15 | R | 0 | Kv counts valid |
| 0x0A | TABLE_CODE | 14 | R | 0 | centre count valid |
| 0x0B | TABLE_CENTRE | 11:0 | R | 0 | centre count, both edges of cnt8 over 64 cycles at the search tap |
| 0x0C | TABLE_LOW | 11:0 | R | 0 | Kv count at tap 0, both edges of cnt8 over 128 cycles |
| 0x0D | TABLE_HIGH | 11:0 | R | 0 | Kv count at tap 8 |
| 0x0E | LAST_COUNT | 11:0 | R | 0 | latest frequency count |
| 0x0F | TABLE_MIDDLE | 11:0 | R | 0 | Kv count at tap 4 |

A go is refused when CHANNEL_INT is 30 and CHANNEL_FRAC is not zero. The
table has one read port, which the sequencer takes during a lookup, so the
table registers must be read while busy is clear.

Bits 0 to 3 of STATUS show the present condition, and bits 4 to 14 are set
by an event and held until a one is written to them. The bits are listed in
the following table.

| bit | name | meaning |
| --- | --- | --- |
| 0 | locked | loop locked |
| 1 | busy | a sequence is running |
| 2 | filling | the table fill is running |
| 3 | failed | the sequence stopped on a failure and waits for a new command |
| 4 | lock_done | lock was reached |
| 5 | fill_done | the table fill ended |
| 6 | cal_sign | the Kv counts at taps 0, 4 and 8 did not rise |
| 7 | cal_small | the Kv count difference from tap 0 to tap 8 was below KV_MIN |
| 8 | unreachable | the chosen band cannot reach the channel within taps 0 to 8 |
| 9 | bad_value | a register write or a go was refused |
| 10 | modulus_error | at release the modulus pins did not hold the channel's word |
| 11 | divider_stall | the divider gave too few edges after the modulator release |
| 12 | fallback | a relock from the table failed and the search ran |
| 13 | lock_lost | a slip was seen while locked, and the loop relocks |
| 14 | lock_timeout | no lock within 1024 cycles after a fresh search |

A calibration failure, an unreachable band, a divider stall and a lock
timeout stop the sequence with failed set, the pump off and locked low.

### 3.2 Start-up

After reset the bias is off and the sequencer waits in state 0. The host
writes N_int to CHANNEL_INT and the fraction to CHANNEL_FRAC, then writes 1
to CONTROL. The steps of the first start are listed in the following table,
with their lengths in reference cycles and in time at 250 MHz. The counts
are those of `rtl/pll_pkg.sv`, and the logic testbench checks the time from
the write to the release against their sum.

| step | STATE | cycles | time | from the write |
| --- | --- | --- | --- | --- |
| write registered and passed to the sequencer | 0 | 2 | 8 ns | 8 ns |
| bias wait | 1 | 64 | 256 ns | 264 ns |
| lookup, no stored entry | 2 | 2 | 8 ns | 272 ns |
| search preset at SEARCH_TAP, then the first step | 3 | 16 + 1 | 68 ns | 340 ns |
| band search, five SAR steps and the neighbour step of 8 + 64 + 6 cycles each | 4 | 468 | 1.872 us | 2.212 us |
| Kv counts at taps 0, 4 and 8, 16 + 128 + 6 cycles each | 6 | 450 | 1.800 us | 4.012 us |
| checks, lock tap and trim | 7 | 7 | 28 ns | 4.040 us |
| final preset at the lock tap | 8 | 16 | 64 ns | 4.104 us |
| release of preset, detector and divider, pump on | 9 | | | 1026 cycles, 4.104 us |
| lock detection, the first divider edge and four clean windows of 64 cycles | 9 | 4 + 256 | 1.040 us | 1286 cycles, 5.144 us |

During the final preset the modulator takes the channel's word in reset and
leaves reset 2 cycles later, at least 4 divider edges before the divider is
held, and the detector and divider are held for the last 4 cycles. Preset,
detector hold and divider hold are released together on one reference edge,
on which the pump is enabled. If the 4 divider edges have not come by cycle
11 of the preset, the preset waits for up to 64 more cycles and then stops
with divider_stall. The lock flag is set after four clean windows and cleared
by one slip, which also sets lock_lost and starts a relock.

The table fill (CONTROL bit 1) measures all 32 bands at the search tap and
at taps 0, 4 and 8, and takes about 70 us. A change asked for during the fill
waits until it ends, and the loop then relocks to the current channel from
the table.

### 3.3 Channel change

A channel change is a write of the new channel followed by a go. It uses a
stored entry only where its band is the one that the search would choose and
its Kv counts are valid. The trim and the preset tap are then worked out
afresh for the channel from the stored counts. Otherwise the band search and
the Kv counts run again, and every count that they take is stored. The two
cases are listed in the following table.

| step | STATE | stored entry, cycles | stored entry, time | no entry, cycles | no entry, time |
| --- | --- | --- | --- | --- | --- |
| write registered and passed to the sequencer | unchanged | 2 | 8 ns | 2 | 8 ns |
| lookup | 2 | 2 | 8 ns | 2 | 8 ns |
| search preset and band search | 3, 4 | | | 485 | 1.940 us |
| Kv counts | 6 | | | 450 | 1.800 us |
| checks, lock tap and trim | 7 | 7 | 28 ns | 7 | 28 ns |
| final preset | 8 | 16 | 64 ns | 16 | 64 ns |
| release from the write | | 27 | 108 ns | 962 | 3.848 us |
| lock flag from the write, loop slipping no cycle | 10 | 287 | 1.148 us | 1222 | 4.888 us |

The lock flag counts divider edges against the reference and does not read
the frequency error. The settling time from the write, within 100 ppm, which
the relock and cold-lock rows judge, is given in section 4.2. A
relock from the table that is not locked 1024 cycles (4.096 us) after its
release invalidates the entry, sets fallback and runs the search.

The stored counts hold at the temperature and supply at which they were
taken, and the band is not changed while the loop is locked. A drift of
either can carry a locked channel out of its band's control window. The loop
then loses lock, the relock from the stale entry fails, and the search runs.
A table filled at tt, 25 C and 0.70 V loses lock on channel 30 when the
conditions move to -40 C and 0.735 V (loop model around the logic, with the
ring and ladder of the schematic). A fill after a change of temperature or
supply renews the table.

## 4 Electrical characteristics

Every figure of this section at tt, ss and ff comes from the sign-off run
full1, the whole `signoff run` of commit b63c0aa, unless its row names
another run. The source column says what the figure was computed on. A
schematic figure comes from a transistor testbench of the schematic with its
0.15 fF wire loads and junction areas. A model figure comes from the loop
model on the parameter set that the model testbench measured on the
schematic at the same corner in the same run. A stand-in figure comes from
the phase-domain ring and divider of the loop testbench. The limit column
gives the specification's limit where a row of the sign-off configuration
judges the figure.

Run full1 was stopped before the loop testbench at ff, the fractional
testbench, the pump testbench at ss and ff, the detector testbench at ff,
the modulator co-simulation and the first divider cell's top-frequency
testbench had ended, and its model testbench failed at ff. Those cells carry
the figure of the earlier run that the README or another document gives,
named in the run column, or read "no value" where no document gives the
corner's own figure. The loop's figures at ff come from the clean-clone CI run of commit
651047b (run ci-651047b), whose schematic is that of full1.

### 4.1 Oscillator

The ring's range and gain are listed in the following table. The ring
testbench measures all 32 bands at both ends of the control window, 0.36 and
0.64 of vdd, with the ring loaded by the buffer and the first divider cell.
Kv/f is the secant over the window divided by the band's centre frequency.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bands | none | 32 | 32 | 32 | | design | |
| lowest frequency over the bands and the window | at most 5.0 | 3.435 | 2.820 | 3.873 | GHz | schematic | full1, ring |
| highest frequency over the bands and the window | at least 7.5 | 11.072 | 8.490 | 13.831 | GHz | schematic | full1, ring |
| least overlap of adjacent bands | at least 20 | 73.8 | 62.6 | 77.5 | % | schematic | full1, ring |
| least Kv/f over the bands | none | 0.525 | 0.477 | 0.576 | 1/V | schematic | full1, ring |
| greatest Kv/f over the bands | none | 0.527 | 0.481 | 0.580 | 1/V | schematic | full1, ring |
| lowest frequency, wire loads doubled | at most 5.0 | 3.434 | 2.820 | 3.872 | GHz | schematic | full1, ring |
| highest frequency, wire loads doubled | at least 7.5 | 11.069 | 8.487 | 13.828 | GHz | schematic | full1, ring |
| least overlap, wire loads doubled | at least 20 | 73.8 | 62.7 | 77.6 | % | schematic | full1, ring |

The ring's power at the band and window end nearest 7.5 GHz is given in
section 4.6.

### 4.2 Loop dynamics

The loop's small-signal figures and its settling times are listed in the
following table. Each comes from the loop model at every channel from 20 to
30 (every half and 240 fractions between) with every band that the search or
the lookup can choose for it, with the trim and preset tap of the logic's own
rules. Relock is timed at the temperature and supply of the table fill, from
the register write of a stored change, with the logic's 27 cycles, and cold
lock from the first write, with its 1026 cycles. Both settle from either end
of the window, with the preset half a tap either side of the lock voltage and
at the logic's own tap, with the release phase both ways. Each ends when
every later reference period holds the ring cycles of a locked run within 100
ppm of N.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| least closed-loop bandwidth | at least 3 | 3.46 | 3.53 | 3.89 | MHz | model | full1, model (ff v2-model-ff) |
| greatest closed-loop bandwidth | at most 5 | 4.07 | 4.08 | 4.18 | MHz | model | full1, model (ff v2-model-ff) |
| least phase margin | at least 50 | 60.5 | 58.5 | 59.0 | degrees | model | full1, model (ff v2-model-ff) |
| relock from the write | at most 1.5 (stretch 0.8) | 0.960 | 1.172 | 0.696 | us | model | full1, model (ff v2-model-ff) |
| cold lock from the first write | at most 6 | 4.956 | 5.136 | 4.688 | us | model | full1, model (ff v2-model-ff) |
| lock flag from the write, stored change | none | 1.148 | 1.148 | 1.148 | us | logic's cycle counts | |
| lock flag from the first write | none | 5.144 | 5.144 | 5.144 | us | logic's cycle counts | |

The model testbench at ff failed in full1, because its pump deck lost its
operating point at trim 6 (failure note "Pump operating point lost at ff in
the model testbench"). The ff figures come from run v2-model-ff, the same
testbench with the pump deck on KLU, on the schematic of commit b63c0aa.

The model covered 301 states of channel and band at tt and 293 at ss. The
slowest relock is channel 27.057 in band 9 at tt and channel 21.057 in band
10 at ss, each entered from the bottom of the window with the preset at the
logic's own tap. With a finer ladder of 17 taps the integer and half
channels relock in 0.844 us at tt and 0.944 us at ss (same runs). The
relock stretch row, 0.8 us, is unmet at tt and ss and stands in the pending
list. Section 8 plots the relock transient.

### 4.3 Lock

The loop testbench runs the integer channel N = 30 (7.5 GHz) in two runs
that stand in for one (document "Closed-loop bring-up", sections 2 and 3).
The settling run has the phase-domain stand-in for the ring and the divider
and the bias, filter, detector and pump as transistors, and settles for 500,
600 and 350 reference cycles at tt, ss and ff after the release. The
all-transistor run has every block as transistors for ten reference cycles
in lock and ten after a 20 ps reference step. Their figures are listed in
the following table.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| lock error over the last 40 cycles, settling run | at most 10 | 0.069 | 0.611 | 0.006 | ppm | stand-in ring and divider, other blocks schematic | full1, loop (ff ci-651047b) |
| lock error, fractional channel 26 + 23130/65536, 300 cycles after the release | at most 100 (tt) | 1.819 | no row | no row | ppm | as above, with the modulator in the loop | k1-frac-tt |
| divider periods of 20 not counting 30 ring periods, all-transistor run | 0 | 0 | 0 | 0 | | schematic | full1, loop (ff ci-651047b) |
| first compared phase error | at most 30 | 0.16 | 0.20 | 0.15 | ps | schematic | full1, loop (ff ci-651047b) |
| largest phase error in lock | at most 30 | 7.49 | 7.68 | 7.84 | ps | schematic | full1, loop (ff ci-651047b) |
| correction after the 20 ps step, ten cycles | none | 8.05 | 9.39 | 9.01 | ps | schematic | full1, loop (ff ci-651047b) |
| model against the loop, worse of the two comparisons | at most 20 | 16.12 | 8.64 | 18.64 | % | model against schematic and stand-in | full1, loop (ff ci-651047b) |
| stand-in period spread at a held vctrl | at most 0.1 | 0.0152 | 0.0141 | 0.0174 | ps | stand-in | full1, loop |
| stand-in offset read back | at most 1 | 0.0068 | 0.0432 | 0.0297 | ppm | stand-in | full1, loop |

The fractional testbench runs at tt only, and full1 was stopped before it
ended. In run k1-frac-tt its ten periods with every block as transistors and
the modulator in ngspice each counted their own modulus (document
"Closed-loop bring-up", section 8).

### 4.4 Jitter

The jitter figures are estimates. ngspice has no periodic noise analysis, so
the model testbench takes the ring's impulse sensitivity function from small
charge kicks in one transient and the device noise from .noise at points of
the cycle, and the pump, bias, divider and detector noise from .noise of
each block, and the loop model shapes them. The figures are listed in the
following table, integrated from 10 kHz to 100 MHz.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| random jitter, worst integer channel | at most 4 | 1.23 | 1.47 | 0.97 | ps rms | model, estimate | full1, model (ff v2-model-ff) |
| jitter of the worse of channels 20.371 and 29.613, with the modulator | at most 20 | 1.72 | 1.77 | 1.92 | ps rms | model, estimate | full1, model (ff v2-model-ff) |
| free-running ring phase noise at 1 MHz offset | none | -96.4 | -93.7 | -98.9 | dBc/Hz | schematic, estimate | full1, model (ff v2-model-ff) |

The integer-channel figure is the worst over the integer channels, channel
20 at tt and ss, and its parts by source are listed in the following table
(full1, model, estimates).

| source | tt | ss | ff | unit |
| --- | --- | --- | --- | --- |
| ring | 0.612 | 0.880 | 0.405 | ps rms |
| pump | 0.348 | 0.409 | 0.283 | ps rms |
| bias | 0.255 | 0.384 | 0.181 | ps rms |
| divider and detector | 0.054 | 0.087 | 0.032 | ps rms |
| filter R1 | 0.974 | 1.031 | 0.819 | ps rms |

### 4.5 Reference spur

The reference spur at 250 MHz offset is read in the all-transistor run over
its ten cycles in lock, once from the vctrl ripple and the local gain and
once from the ring's edges, and in the settling run. The figures are listed
in the following table. The specification judges the spur at ss.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| spur from the vctrl ripple, in lock | at most -35 (ss) | -95.54 | -84.26 | -86.78 | dBc | schematic | full1, loop (ff ci-651047b) |
| spur from the ring's edges, in lock | at most -35 (ss) | -95.09 | -84.43 | -84.05 | dBc | schematic | full1, loop (ff ci-651047b) |
| difference of the two readings | at most 3 | 0.45 | 0.17 | 2.73 | dB | schematic | full1, loop (ff ci-651047b) |
| spur of the settling run | none | -102.50 | -101.01 | -101.54 | dBc | stand-in ring and divider | full1, loop (ff ci-651047b) |
| resolution floor from the vctrl ripple | none | -129.83 | -140.89 | -127.40 | dBc | schematic | full1, loop (ff ci-651047b) |
| resolution floor from the ring's edges | none | -110.88 | -124.85 | -108.66 | dBc | schematic | full1, loop (ff ci-651047b) |

### 4.6 Power

The power of the whole loop and of the blocks that have a testbench of
their own is listed in the following table. The bias block and the divider
have no power figure of their own at these corners. The filter is passive.

| block | limit | tt | ss | ff | unit | condition | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| whole loop | at most 20 (tt) | 8.391 | 5.515 | 13.306 | mW | 7.5 GHz, ten cycles in lock, clk_out into 50 fF | schematic | full1, loop (ff ci-651047b) |
| ring | none | 7.774 | 4.785 | 12.962 | mW | band and window end nearest 7.5 GHz | schematic | full1, ring |
| output buffer | none | 0.269 | 0.271 | 0.267 | mW | 7.5 GHz into the tile clock load | schematic | full1, buf |
| charge pump | none | 68.6 | 52.7 | no value | uW | tap 4, trim 8, zero phase offset | schematic | full1, pfd (tt, ss) |
| phase detector | none | 2.0 | 1.9 | no value | uW | as above | schematic | full1, pfd (tt, ss) |

The bias testbench is not part of the sign-off run. At the four corner
crossings it read 0.095 to 0.230 mW (document "Corner crossings", runs
cross-bias-ss-cold, -ff-hot-low, -ff-rc-high and -ss-rc-low). The divider was
never run on its own for power. The earlier loop runs with a stand-in
divider read 7.7, 4.9 and 12.7 mW at tt, ss and ff against 8.50, 5.53 and
13.61 mW with the transistor divider (document "Closed-loop bring-up",
section 6, bring-up steps 7 to 9 and runs loop-tt, -ss and -ff), but those
runs differ in more than the divider.

### 4.7 Pump and detector

The figures of the pump and of the detector are listed in the following
table. The pump testbench sweeps the output over the control window at trims
0, 8 and 15. The detector testbench sweeps the phase offset at taps 0, 4 and
8 with the pump at trim 8, and 11 further runs of the same testbench check
the hold and the pump's sign. Run full1 had these 11 runs in a testbench of
their own, `pfd_reset`, whose figures the merged testbench repeats to the
last digit at tt (runs c2-pfd-tt and c2-pfdreset-before-tt, schematic).

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pump current at trim 8 | none | 15.03 | 12.01 | 19.71 | uA | schematic | full1, pump (ss pm-pump-ss, ff pm-pump-ff) |
| least trim step | none | 2.63 | 2.62 | 2.63 | % | schematic | full1, pump (ss pm-pump-ss, ff pm-pump-ff) |
| greatest trim step | none | 4.17 | 4.15 | 4.17 | % | schematic | full1, pump (ss pm-pump-ss, ff pm-pump-ff) |
| up against down current over the window | at most 2 | 1.33 | 1.46 | 1.61 | % | schematic | full1, pump (ss pm-pump-ss, ff pm-pump-ff) |
| change of current over the window | at most 2 | 0.68 | 0.70 | 0.87 | % | schematic | full1, pump (ss pm-pump-ss, ff pm-pump-ff) |
| current with the pump off | none | 0.0753 | 0.1712 | 0.0530 | uA | schematic | full1, pump (ss pm-pump-ss, ff pm-pump-ff) |
| dead zone | at most 1 | 0.50 | 0.48 | no value | ps | schematic | full1, pfd (tt, ss) |
| static phase offset, worst tap | at most 10 | 3.76 | 7.38 | no value | ps | schematic | full1, pfd (tt, ss) |
| reset pulse width | none | 54.4 | 76.6 | no value | ps | schematic | full1, pfd (tt, ss) |
| detector and pump gain | none | 14.76 | 11.90 | 19.19 | uA | schematic | full1, pfd_reset (own testbench then) |
| reset errors, reset test of 11 runs | 0 | 0 | 0 | 0 | | schematic | full1, pfd_reset (own testbench then) |
| reset errors, the 27 runs of the offset sweep | 0 | 0 | 0 | no value | | schematic | full1, pfd (tt, ss) |
| pump polarity, a reference edge ahead raises vctrl | 1 | 1 | 1 | 1 | | schematic | full1, pfd_reset (own testbench then) |

Over tt, ss and ff the earlier runs read at worst 1.61% of up against down
current and 0.87% of change over the window (runs pm-pump-tt, -ss and -ff),
and a dead zone of 0.50 ps and a static offset of 7.83 ps (runs
pfdbias-pfd4-tt, -ss and -ff), as the README gives them.

### 4.8 Divider

The divider's figures are listed in the following table. The divider
testbench counts the output periods over moduli 19 to 32 and times the
release, with the CML tail from the bias block, at both wire loads. The first
cell's top input frequency, dividing by 2 and by 3, is measured with doubled
wire loads against the ring's top at band 0 and tap 8.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| wrong output periods | 0 | 0 | 0 | 0 | | schematic | full1, div |
| wrong output periods, wire loads doubled | 0 | 0 | 0 | 0 | | schematic | full1, div |
| release to the first output edge against N input periods and the delay | at most 1 | 0.648 | 0.559 | 0.799 | input periods | schematic | full1, div |
| the same, wire loads doubled | at most 1 | 0.641 | 0.551 | 0.735 | input periods | schematic | full1, div |
| ring's top at band 0 and tap 8, divider testbench | none | 11.06 | 8.49 | 13.80 | GHz | schematic | full1, div |
| first cell's top input frequency, wire loads doubled | none | 28.6 | 23.0 | 21.2 | GHz | schematic | w8c-divtop-tt-w2, -ss-w2, -ff-w2 |
| its margin over the ring's top, wire loads doubled | at least 20 | 159 | 171 | 53.7 | % | schematic | w8c-divtop-tt-w2, -ss-w2, -ff-w2 |
| wrong moduli of the modulator in ngspice | 0 | 0 | 0 | 0 | | logic in ngspice | j9-mash-tt, with the corners as README gives them |

The first cell's top frequency comes from the runs of section 5.1, and the
modulator's co-simulation from the README, because full1 was stopped before
either ended.

The divider testbench now also runs every modulus 19 to 32 as one unbroken
sequence, a new modulus after every output edge, at 7.5 GHz after the last
release and on the ring's top. At tt and ss, with both wire loads, it
counts no wrong period, reads 14 moduli unbroken at each frequency and
gives every figure of the table to the last digit (runs c3-div-tt and
c3-div-ss, schematic).

### 4.9 Output

The duty-cycle error of clk_out is listed in the following table. It is the
distance of the duty cycle from 50%, worst over the ring's test points
through the buffer, and over 50% pulses at 5.0 and 7.5 GHz fed to the buffer
alone through a two-fin inverter, both into the tile clock load.

| figure | limit | tt | ss | ff | unit | source | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| duty-cycle error, ring through the buffer | at most 5 | 3.77 | 3.94 | 4.07 | % | schematic | full1, buf |
| duty-cycle error, buffer alone | at most 5 | 0.62 | 0.73 | 0.69 | % | schematic | full1, buf |
| duty cycle of the buffer alone at 5.0 GHz | none | 49.59 | 49.55 | 49.54 | % | schematic | full1, buf |
| duty cycle of the buffer alone at 7.5 GHz | none | 49.38 | 49.27 | 49.31 | % | schematic | full1, buf |

### 4.10 Control logic

The logic testbench runs the RTL in Icarus around the loop model's parameter
sets, which hold the corners themselves, so it has no corner of its own. Its
figures are listed in the following table.

| figure | limit | result | source | run |
| --- | --- | --- | --- | --- |
| failed checks | 0 | 0 | RTL | full1, logic |
| unknown outputs after reset | 0 | 0 | RTL | full1, logic |

## 5 Wire-load margins and corner crossings

### 5.1 Wire-load margins

Every local net of the schematic carries 0.15 fF, and the rows of the ring
and the divider also run with 0.30 fF. On top of that, the estimated layout
load of the nets that matter was added in steps by `make wire-sweep`
(documents "Area and wire-load estimate" and "Wire loads"). The estimate
puts 280 fF on each ring node, 2.6 fF on the ring output, 5.3 fF on each
output of the first divider cell and 67 fF on vctrl. Most of the ring
node's estimate is the gates' fringe to the contacts, which the transistor
models leave out and the kit's extracted cells hold.

Each margin at the nominal and the doubled wire load, and the added load at
which it runs out, are listed in the following table. Every figure comes
from the schematic, except bandwidth, phase margin and relock, which come
from the model.

| margin | limit | corner | nominal | cwire doubled | runs out at | runs |
| --- | --- | --- | --- | --- | --- | --- |
| ring top (range_high) | at least 7.5 GHz | ss | 8.490 GHz | 8.487 GHz | 0.20 of the estimate, 56 fF on each ring node | j1-ring-ss, wire-ring-ss-0.1, -0.2, -0.5, -1 |
| ring bottom (range_low) | at most 5.0 GHz | ff | 3.873 GHz | 3.873 GHz | not reached, 3.367 GHz at the whole estimate | j1-ring-ff, wire-ring-ff-1 |
| band overlap | at least 20% | ss | 62.60% | 62.66% | not reached, 172.6% at the whole estimate | j1-ring-ss, wire-ring-ss-1 |
| first divider cell's top input frequency over the ring's top | at least 20% | ff | not run | 53.7% (21.2 against 13.8 GHz) | not swept | w8c-divtop-ff-w2 |
| first divider cell at the ring's top | 0 wrong periods | ss | 0 at 8.487 GHz | 0 at 8.484 GHz | 1.5 to 2 times the estimate | divbias-div-ss, wire-div-ss-1, -1.5, -2 |
| first divider cell at 7.5 GHz | 0 wrong periods | ss | 0 | 0 | 2 to 4 times the estimate | divbias-div-ss, wire-div-ss-2, -4 |
| divider release | at most 1 input period | ss | 0.559 | 0.551 | not reached, 0.799 at twice the estimate | divbias-div-ss, wire-div-ss-2 |
| least bandwidth | at least 3 MHz | ss | 3.538 MHz | 3.517 MHz | 0.20 to 0.25 of the estimate, where channel 30 leaves the range | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.2, -0.25 |
| phase margin | at least 50 degrees | ss | 58.45 degrees | 58.43 degrees | as the least bandwidth | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.25, wire-vctrl-ss-4 |
| relock | at most 1.5 us | ss | 1.172 us | 1.180 us | as the least bandwidth | k1-model-ss, w8-model-ss-wire2x, wire-model-ss-0.2, -0.25 |
| model agreement | at most 20% | tt | 15.91% | 23.64%, missed | not swept | k1-loop-tt, w8-loop-tt-wire2x |
| spur cross-check | at most 3 dB | tt | 0.01 dB | 5.33 dB, missed | not swept | k1-loop-tt, w8-loop-tt-wire2x |
| reference spur from the ring's edges | at most -35 dBc | tt | -93.89 dBc | -86.50 dBc | not swept | k1-loop-tt, w8-loop-tt-wire2x |

The first divider cell's top input frequency with doubled wire loads is
28.6 GHz at tt and 23.0 GHz at ss, 159% and 171% above the ring's top
there (runs w8c-divtop-tt-w2 and w8c-divtop-ss-w2). The row
divider_top_wire2x holds it in every sign-off run.

The ring's top is the first margin to go. It runs out at a fifth of the
estimate, while the routed wire alone is 0.09 of it, so the ring needs an
extraction of one stage and its bank before the range can be stated for a
layout. The first divider cell holds 1.5 times its estimate at the ring's
top. The loop model's margins hold until the range runs out. With every
local net doubled, the loop at tt still locks with every divider period
right, but its model agreement and its spur cross-check miss their limits.
The loop testbench takes about 2500 s of CPU a corner, too long for a row of
its own at doubled wire loads in every sign-off run, so its run at tt
stands recorded here and in the pending list.

### 5.2 Corner crossings

Each block's shortest testbench ran once at the four crossings that the
specification's ranges allow. These are slow process at -40 C and 0.665 V,
fast process at 125 C and 0.665 V, fast process at -40 C and 0.735 V with
resistors and capacitors 20% high, and slow process at 125 C and 0.665 V
with them 20% low (`make crossings`, schematic). The document "Corner
crossings", which `benches/crossings.py` writes from the runs, gives every
figure with its run and CPU time.

The result of each testbench at each crossing is listed in the following
table. An entry gives the worst figure against its row, and each run is
named cross-BENCH-CROSSING.

| testbench | ss, -40 C | ff, 125 C, 0.665 V | ff, -40 C, passives +20% | ss, 125 C, passives -20% |
| --- | --- | --- | --- | --- |
| ring, range and overlap | met, 3.56 to 10.25 GHz, 89.5% | met, 2.90 to 10.19 GHz, 40.5% | missed, the first divider cell does not divide by 2 at band 0 | met, 2.82 to 8.49 GHz, 62.6% |
| divider, moduli 19 to 32 | met, 0 errors, release 0.64 | met, 0 errors, release 0.79 | missed, no output edge | missed, no output edge |
| output buffer, duty from the ring | met, 4.37% | met, 3.31% | met, 4.24% | met, 3.37% |
| pump, up against down | met, 1.78% | met, 1.77% | met, 1.46% | met, 1.10% |
| detector, dead zone and static offset | met, 0.49 and 3.53 ps | met, 0.50 and 5.17 ps | met, 0.41 and 2.23 ps | met, 0.50 and 6.96 ps |
| modulator in ngspice | met, 0 wrong moduli | met | met | met |

The bias testbench has no row of its own. Its start and currents at each
crossing are figures of the same document.

The divider is the block that the crossings find short. At fast and cold
with passives 20% high its CML tail, a copy of the beta multiplier, falls
while the load resistors rise, so the swing drops to 0.71 of that at tt
and the cells stop. At slow and hot with passives 20% low the first cell's
latches lose their regeneration. At slow and cold its rows are met, but
with doubled wire loads the release at modulus 32 reads 1.63 input periods
against the limit of 1 (same run). A tail taken from the pump reference
mends the first and third cases, and it was tried and then kept out of the
design, because the loop testbench's band sweep failed with it at tt. The
three cases stand in the pending list. The failure notes "Divider stops
at fast and cold with resistors 20% high", "First divider cell stops
latching at slow and hot with resistors 20% low" and "Band sweep unsettled
with the CML tail on the pump reference" give the runs.

At fast, hot and low supply the pump's up current exceeded its down
current by 2.15%. The upper device of the PMOS reference now has 272 fins
in place of 256, which centres the spread. The pump then reads 1.77% there
and 1.61% at worst over tt, ss and ff (runs cross-pump-ff-hot-low and
pm-pump-tt, -ss and -ff).

The pump and detector runs first ran past the sign-off command's 30-minute
time-out on a host loaded to about 14 runs on 8 cores, so the crossing
configuration now triples every time-out.

## 6 Mismatch

The mismatch testbench gives every transistor of the bias block, detector,
pump and divider its own threshold offset from a seeded Gaussian of 15 mV
sigma, over 20 fixed seeds. It runs in the sign-off run at tt, ss and ff.
Each seed runs the bias block, the pump and the detector on their own, and
the divider's first CML cell with its converter and first TSPC cell at the
corner's top input frequency and at 7.5 GHz, started from a settled state
(document "Mismatch testbench"). The following table gives its figures
(runs c4-mm-tt, -ss and -ff, schematic).

| figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| wrong divisions of the first cells | 0 | 89 | 83 | 118 |
| seeds with wrong divisions | 0 | 7 | 8 | 8 |
| seeds outside a bias window | 0 | 18 | 16 | 18 |
| CPU time of the testbench (s) | | 388.9 | 369.9 | 399.6 |

At tt the short testbench finds wrong divisions at exactly the seeds where
the whole divider over every modulus found them, seeds 2, 3, 7, 8, 9, 12
and 14 (run mm-mismatch-tt, 183 wrong periods, and run c4-whole-tt, 168 by
today's count). The whole-divider sweep is the make target
`mismatch-whole`. A bias seed fails when it leaves any of four windows:
its start from zero, the loop gain that the pump reference and the counted
span set together, each tap against the line through the counted taps, and
the pump's compliance over the shifted window. The loop gain decides 17 of
the 18 failures at tt (failure note, Bias windows missed under threshold
offsets). Both rows, divider_mismatch and bias_mismatch, are unmet and
stand in the pending list.

Three attempts on the bias block were made on a trial copy of its
schematic. Mirrors built of one-fin units at a higher overdrive, a
beta-multiplier core of one-fin units and a single-loop vset buffer left
one failing seed in 20. Of these, 17 seeds ran through the testbench and 3
were screened at their operating points (runs bm-a1-tt, bm-a3-tt and
bm-a3-tt-s1517, schematic). The trial copy is not in the
design, because the rows that use the bias have not been run on it. The
failure notes "Divider stopped or miscounted under threshold offsets",
"Pump reference and vset spread under threshold offsets" and "vset buffer
swung with its output devices both off" give the causes and the attempts.

Two attempts on the divider's CML tail were made on a trial copy. The tail
taken from the pump reference still stopped at two seeds (run dm-mm-tt).
A replica swing loop, which holds the drop across a replica of the CML load
at 0.47 of the supply, divided right at 19 of the 20 seeds at tt and left 8
wrong periods at seed 9, whose first cell never divided by three (run
dm-a1-tt20, schematic). It has not been run at ss or ff, and it is not in
the design.

## 7 Estimated area

The estimated area of each analog block is listed in the following table.
It comes from the device count and the kit's fin and gate pitch, with a
routing factor of 2, and from the filter's capacitors at 2 fF/um2 (document
"Area and wire-load estimate", sections 1 and 2, made by `make area`).

| block | transistors | area (um2) |
| --- | --- | --- |
| ring with bank and drive | 94 | 344.5 |
| divider | 453 | 91.2 |
| output buffer | 8 | 1.5 |
| phase detector | 42 | 2.3 |
| charge pump | 71 | 84.4 |
| bias | 92 | 59.7 |
| loop filter | 6 | 18626.9 |
| all analog blocks | 766 | 19210.5 |

The filter's capacitors take 97% of the area. Their density is an
assumption for finger capacitors in the lower metals, since the kit has no
capacitor of its own.

## 8 Plots

The plots in `doc/plots` are listed in the following table, each with its
source and run.

| plot | content | source | run |
| --- | --- | --- | --- |
| `tuning.png` | ring frequency over the 32 bands at both ends of the control window, at tt, ss and ff | schematic | j1-ring-tt, -ss, -ff |
| `lock_transient.png` | lock transient of the settling run at tt | stand-in ring and divider, transistor detector, pump, filter and bias | k1-loop-tt |
| `transistor_lock.png` | phase error of the all-transistor run at tt, ten cycles in lock and ten after a 20 ps reference step | schematic, every block | k1-loop-tt |
| `phase_noise.png` | output phase noise by source at ss, an estimate from the ring's impulse sensitivity function and .noise | model, sources from the schematic | k1-model-ss |
| `relock_transient.png` | frequency error in each reference period from the register write, for the worst relock over every channel and band | model, on the parameter set `tests/cases/logic_tt.json` | j4-model-tt (the set's run), drawn by `doc/plots/plot_relock.py` |

`make plots` draws the relock transient with the functions of `model/`
that the model testbench uses for the relock row. It searches every channel
and band that the logic can choose, from either end of the window, with the
preset half a tap either side of the lock voltage and at the logic's own
tap, and with the release phase both ways, and draws the slowest. On the set
of run j4-model-tt that is channel 27.057 in band 9, entered from tap 0 with
the logic's own tap, which settles within 100 ppm 0.960 us after the write.
The first 11 cycles from the write (lookup and trim) are not modelled and
are shaded.
