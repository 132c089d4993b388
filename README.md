# inura-tile

## 1 Description

inura-tile is a fractional-N clock synthesiser for one tile of an AI
accelerator. It produces 5.0 to 7.5 GHz from a 250 MHz reference in steps of
3.8 kHz, and it relocks quickly whenever the power manager changes the tile's
frequency. It is a pre-layout design on the ASAP7 low-threshold FinFET models,
at 0.7 V with 5% either way, from -40 to 125 C.

The oscillator is a three-stage current-starved inverter ring. Its range comes
from a 5-bit switched MOS-capacitor bank, and the control voltage only trims
within a band, so the gain seen by the loop stays low (Kv/f of 0.48 to 0.59 per
volt over the corners). A small gain keeps control-line ripple and modulator
noise out of the spectrum. Each band's centre count and its Kv counts at three
points of the window are stored, so a change of frequency at the temperature
and supply at which the table was filled needs no search, and the pump trim
follows the ring's gain at each channel's lock point.

## 2 Block diagram

The analog loop is shown below. The logic sets band, trim, preset, ladder tap,
reset and the divider's modulus, and counts the divider's third-cell output.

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

The blocks are listed in the following table. Leaf cells are xschem
schematics in `xschem/`, and the levels above them are SPICE in `spice/`.

| block | file | function |
| --- | --- | --- |
| pfd | `xschem/pfd.sch` | tristate detector of two dynamic flops with a delayed reset, held clear by rst |
| cp | `xschem/cp.sch` | current-steering pump with a replica amplifier, Icp = I(icp_ref)(24 + trim)/32 |
| lpf | `xschem/lpf.sch` | R1 in series with C1, C2 in shunt, preset switches on vctrl and on C1 |
| vco | `spice/vco.sp` | three stages (`vco_stage`), bank (`vco_bank`) and plate drivers (`vco_drive`) |
| mmd | `spice/mmd.sp` | CML 2/3 cell, converter, four TSPC 2/3 cells, range extension, modulus register, rst |
| bias | `xschem/bias.sch` | beta-multiplier, pump reference, CML tail bias, nine-tap ladder and vset buffer |
| buf | `xschem/buf.sch` | tapered inverter chain into the 50 fF tile clock load |
| mash11 | `rtl/mash11.sv` | MASH 1-1 modulator of the divider modulus |
| pll_ctrl | `rtl/pll_ctrl.sv` | control logic: sequencer, band search, Kv count and trim, code table, lock detection, registers |
| model | `model/` | sampled loop model, its plant for the logic testbench, noise and jitter estimates |

## 3 Results

The results at the three corners are listed in the following table, with the
worst value over the corners where the specification judges the row. Each
figure comes from a run of `signoff sim`, named in the last column. The loop
rows come from the two runs of the loop testbench described in
`doc/bringup.md`, and the model rows from the loop model, whose parameters the
model testbench measures on the schematic at each corner. No layout has been
drawn, so no figure comes from a layout. Every transistor of the schematics
carries junction areas from the kit's 27 nm fin pitch (an area of
nfin × 27 nm × 27 nm and a perimeter of (nfin + 2) × 27 nm at each source
and drain), set once in the transistor symbols, and the block testbenches
take their currents from the bias block.

| row | limit | worst value | corners | source | run |
| --- | --- | --- | --- | --- | --- |
| range_low | at most 5 GHz | 3.873 GHz | tt, ss, ff | schematic | j1-ring-tt, -ss, -ff |
| range_high | at least 7.5 GHz | 8.490 GHz | tt, ss, ff | schematic | j1-ring-tt, -ss, -ff |
| band_overlap | at least 20% | 62.60% | tt, ss, ff | schematic | j1-ring-tt, -ss, -ff |
| range rows with doubled wire loads | as above | 3.872 GHz, 8.487 GHz, 62.66% | tt, ss, ff | schematic | j1-ring-tt, -ss, -ff |
| divider | 0 wrong periods | 0 | tt, ss, ff, both wire loads | schematic, CML tail from the bias block | divbias-div-tt, -ss, -ff |
| divider_release | at most 1 input period | 0.80 | tt, ss, ff, both wire loads | schematic, CML tail from the bias block | divbias-div-tt, -ss, -ff |
| divider_top_wire2x | at least 20% over the ring's top | 53.7% (21.2 against 13.8 GHz at ff) | tt, ss, ff, doubled wire loads | schematic, the first divider cell dividing by 2 and by 3 | w8c-divtop-tt-w2, -ss-w2, -ff-w2 |
| output_duty | at most 5% | 4.07% | tt, ss, ff | schematic, the ring through the buffer | dutyring-buf-tt, -ss, -ff |
| buffer_duty | at most 5% | 0.73% | tt, ss, ff | schematic, the buffer alone | dutyring-buf-tt, -ss, -ff |
| pump_mismatch | at most 2% | 1.61% | tt, ss, ff | schematic | pm-pump-tt, -ss, -ff |
| pump_compliance | at most 2% | 0.87% | tt, ss, ff | schematic | pm-pump-tt, -ss, -ff |
| pfd_dead_zone | at most 1 ps | 0.50 ps | tt, ss, ff | schematic, taps 0, 4 and 8 | pfdbias-pfd4-tt, -ss, -ff |
| pfd_static_offset | at most 10 ps | 7.83 ps | tt, ss, ff | schematic, taps 0, 4 and 8 | pfdbias-pfd4-tt, -ss, -ff |
| pfd_reset | 0 errors | 0 | tt, ss, ff | schematic, the reset test of 11 runs in the detector testbench | clean-clone CI of commit 9eb5755 |
| pfd_reset_sweep | 0 errors | 0 | tt, ss, ff | schematic, the 27 runs of the dead-zone sweep | ci-pfd-after-tt, -ss, -ff |
| modulator_cosim | 0 wrong moduli | 0 | tt, ss, ff | logic in ngspice | j9-mash-tt, with junction areas in the modulator's drivers |
| bandwidth_min | at least 3 MHz | 3.47 MHz | tt, ss, ff | model, every channel with every band that the logic can choose | k1-model-tt, -ss, -ff |
| bandwidth_max | at most 5 MHz | 4.18 MHz | tt, ss, ff | model, as above | k1-model-tt, -ss, -ff |
| phase_margin | at least 50 degrees | 58.4 degrees | tt, ss, ff | model, as above | k1-model-tt, -ss, -ff |
| relock | at most 1.5 us | 1.17 us, lock flag 1.15 us | tt, ss, ff | model, from the register write with the logic's own cycles, from either end of the window | k1-model-tt, -ss, -ff |
| relock_stretch (stretch) | at most 0.8 us | 1.17 us, unmet | tt, ss, ff | model, as above | k1-model-tt, -ss, -ff |
| cold_lock | at most 6 us | 5.14 us, lock flag 5.14 us | tt, ss, ff | model, from the register write with the logic's own cycles | k1-model-tt, -ss, -ff |
| rj_integer | at most 4 ps | 1.47 ps, an estimate | tt, ss, ff | model, from the ring's impulse sensitivity and .noise | k1-model-tt, -ss, -ff |
| jitter_fractional | at most 20 ps | 1.92 ps, an estimate | tt, ss, ff | model, as above with the modulator | k1-model-tt, -ss, -ff |
| lock_typical | at most 10 ppm | 0.194 ppm | tt | settling run: stand-in ring and divider, transistor PFD, pump, filter and bias | k1-loop-tt |
| lock_corners | at most 10 ppm | 0.723 ppm | tt, ss, ff | as above | k1-loop-tt, -ss, -ff |
| lock_fractional | at most 100 ppm | 1.819 ppm | tt | settling run as above, with the modulator in the loop; beside it ten periods of every block as transistors each counted its modulus | k1-frac-tt |
| lock_count | 0 wrong periods | 0 of 20 | tt, ss, ff | schematic, every block, ten cycles in lock and ten after a 20 ps reference step | k1-loop-tt, -ss, -ff |
| lock_placement | at most 30 ps | 0.20 ps | tt, ss, ff | schematic, every block, first compared phase error | k1-loop-tt, -ss, -ff |
| lock_phase_bound | at most 30 ps | 7.93 ps | tt, ss, ff | schematic, every block, ten cycles in lock | k1-loop-tt, -ss, -ff |
| ref_spur | at most -35 dBc | -83.61 dBc | ss | schematic, every block, vctrl ripple over ten cycles in lock | k1-loop-ss |
| ref_spur_edges | at most -35 dBc | -83.34 dBc | ss | schematic, every block, ring edges over ten cycles in lock | k1-loop-ss |
| spur_cross_check | at most 3 dB | 2.73 dB at ff | tt, ss, ff | schematic, every block, ring edges against vctrl ripple | full1 (tt, ss), clean-clone CI of commit 651047b (ff) |
| power | at most 20 mW | 8.391 mW | tt | schematic, every block, 7.5 GHz, ten cycles in lock | k1-loop-tt |
| model_agreement | at most 20% | 18.57% | tt, ss, ff | model against the transistor run after the step (share of its correction) and the settling run (share of its step), the worse | k1-loop-tt, -ss, -ff |
| standin_spread | at most 0.1 ps | 0.017 ps | tt, ss, ff | stand-in | k1-loop-tt, -ss, -ff |
| standin_offset | at most 1 ppm | 0.043 ppm | tt, ss, ff | stand-in | k1-loop-tt, -ss, -ff |
| logic_bench | 0 failed checks | 0 of 25 cases | RTL, no corner | logic around the model's parameter sets, limits of 1500 and 375 cycles from the write | k2-logic |
| logic_reset | 0 unknown outputs | 0 | RTL, no corner | Icarus | k2-logic |

The pump's reference cascode grew from 256 to 272 fins after the k1, j1
and divbias runs. The whole sign-off run full1 of the changed schematic,
stopped before it ended, gives the same verdict on every row that it ran:
the ring, divider, buffer and detector reset rows at every corner, the
detector's sweep at tt and ss, the pump at tt, the loop at tt and ss and
the model at tt and ss. Runs pm-pump-ss and -ff give the pump at ss and
ff, and run v2-model-ff the model at ff, with the same verdict. The
datasheet (`doc/datasheet.md`, section 4) gives these figures at each
corner.

The mismatch rows are unmet. The mismatch testbench of the sign-off run
reads 89 wrong divisions of the first divider cells at 7 of 20 seeds and
18 of 20 seeds outside a bias window at tt (run c4-mm-tt, schematic), the
same seven seeds at which the whole divider failed (run mm-mismatch-tt).
The rows of the logic's flow wait for a routed run inside the
sign-off run's time-out (document "Layout flow of the control logic"). They
are listed in `signoff/pending` with the reason, together with the open
findings of the centred loop and of the wire-load estimate. `signoff run` in CI runs every row again on each change.
The register map of the logic is in `doc/register_map.md`.

The lock transient of the settling run at the typical corner (stand-in ring
and divider) is shown in `doc/plots/lock_transient.png`, and the
all-transistor run at the same corner, ten cycles in lock and ten after the
reference step, in `doc/plots/transistor_lock.png` (both from run
k1-loop-tt). The tuning curves are in `doc/plots/tuning.png` (runs
j1-ring-tt, -ss and -ff), and the estimated phase noise by source at the
slow corner in `doc/plots/phase_noise.png` (run k1-model-ss). The model's
relock transient at the typical corner is in `doc/plots/relock_transient.png`
(parameter set of run j4-model-tt).

## 4 Use

The project is built and checked with two commands.

| command | effect |
| --- | --- |
| `make` | netlists the leaf cells, lints and compiles the logic, and runs the loop testbench at the typical corner, which writes `doc/plots/lock_transient.png` (settling run) and `doc/plots/transistor_lock.png` (all-transistor run) |
| `make check` | runs the tests and `signoff run signoff/pll.toml`, whole |

Longer sweeps are make targets of their own, whose results are recorded in
`doc/`. `make plots` redraws the tuning curves and the relock transient, `make
flow` runs the logic through the stock OpenROAD flow, and `make div-long` runs the
long divider sequence at every corner. `make area` writes the area and
wire-load estimate, `make wire-sweep` sweeps the estimated loads, `make
mismatch-whole` runs the mismatch testbench over the whole divider at every
corner, and `make crossings`
runs each block's shortest testbench at the crossings of the corners.

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`), together with ngspice with OSDI, xschem, Icarus Verilog,
Verilator, Yosys and Python 3 with the packages of `requirements.txt`,
and `make flow` needs OpenROAD with its flow scripts in `$FLOW_HOME`. The
ASAP7 kit is read from `$PDK_ROOT`. `.ci/run` checks that the tools are
there, installs the Python packages and runs `make check`.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the pending list
`signoff/pending`, which `.ci/run` prints.

## 5 Documents

The datasheet, `doc/datasheet.md`, is the document of record of the IP. It
holds the ports, the register map, the start-up and channel-change
sequences and the electrical characteristics at every corner, each figure
with its run. The documents of the design are listed in the following table.

| document | content |
| --- | --- |
| `doc/bringup.md` | the closed loop, its testbench and the two runs that stand in for one |
| `doc/loop_cost.md` | CPU time of the loop runs and the length of the settling runs |
| `doc/run_cost.md` | CPU time of every testbench in the sign-off run against its share |
| `doc/mismatch.md` | the mismatch testbench, seed by seed beside the whole-divider sweep |
| `doc/register_map.md` | registers, start-up and channel change of the control logic |
| `doc/datasheet.md` | the datasheet, the document of record: ports, registers, sequences, electrical characteristics, margins, mismatch, area and plots |
| `doc/area.md` | area and wire-load estimate, generated by `make area` |
| `doc/wire_loads.md` | the wire-load sweep and the loop run with doubled wire loads |
| `doc/divider_long_run.md` | the long divider sequence at every corner |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `doc/failures/` | one note for each design failure met, with its cause and fix |
