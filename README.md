# thorn-quench

thorn-quench is a self-calibrating quench, recharge and hit-latch column for the SPAD pixels of a
digital SiPM in IHP SG13G2. Each of its eight pixels senses its SPAD anode, latches the hit and
recharges the anode with a single NMOS current sink. The sink current sets the dead time, which
runs from the avalanche until the anode is back at 20% of the excess bias. Every time the column
leaves reset it calibrates that current against a ninth, replica pixel at the excess bias then in
use, so that the dead time is 100 ns within 5% at every corner.

```
 iref ──> dac (7-bit, steered cascoded units, half scale) ──> 1:2 PMOS mirror ──> master diode ──┬── bias
                                                                                                 │
   anode[0..7] ──┬─ pixel x8: sink(bias) · sense inverter · hit flip-flop · mask switch         │
                 │  (each sink follows its hold, mask or busy)                                  │
   anode_replica ┴─ pixel (replica), hold = charge ─────────────── inp ┐                        │
   vex ── ladder (rppd, 5 segments) ── tap ─────────────────────── inn ┴─ comparator ─┐         │
                                                                                       │         │
   clk, rst_n, mask[7:0] ──> calibration FSM (SystemVerilog; d_cosim) <── level_down ──┘
                  code, charge, comp_clk_n, hold ──> kit buffers ──> level_up ──> dac, replica, comparator, pixels
   clear ──> kit buffer ──> level_up ──> pixels        pixels ──> level_down ──> hit[7:0]
```

The replica is the ninth instance of the pixel cell. Its mask switch charges the dark replica SPAD
to the full excess bias for one 50 MHz cycle, and then releases it. Exactly five cycles later the
comparator, a PMOS-input StrongARM latch, decides whether the replica anode has already fallen
through the ladder's tap. Seven such decisions, MSB first, set the 7-bit DAC. Pixels and replica
share one bias line, so the code that gives the replica a 100 ns ramp gives every pixel the same
ramp. Release and strobe leave the FSM on the same clock edge and pass through identical level
shifters as the same (falling) transition. The comparator clock is the 50 MHz clock gated to one
strobe per bit, so no idle strobe kicks the replica during its ramp, and the gate stays closed
once the search is done. While a search runs, busy holds every live anode at vex, and each live
pixel's sink follows its hold (mask or busy), so only the replica's sink conducts and no sink
current flows in the rails while the replica is read.

Dead time is measured to 20% of the excess bias, but the tap sits at 19.63% of vex (the bottom
ladder segment is 76.2 um against 78 um). The search keeps the largest code whose replica is
still above the tap at the strobe, so the calibrated dead time lies between its target and one
LSB above it, and the comparator settles a fraction of a nanosecond after the strobe edge. The
lower tap shortens the calibrated dead time by 0.46% at every excess bias and resistor corner,
which centres it.

The DAC (15-unit reference diode, 28-unit base leg, binary legs of 1 to 64 units, every unit
with its own cascode) sets 9.4 to 51.8 uA. It is drawn as a common-centroid array with a ring of
dummies (layout/dac.tcl, doc/dac_layout.rst), and every column run simulates its extracted
netlist. The pixel is drawn as a tile whose rails abut into a stack of eleven tiles, the replica
in the middle and a dummy tile at each end (layout/pixel.tcl, doc/pixel_layout.rst), and the
column's testbenches simulate the extracted tile from then on. The other blocks are simulated
from their schematics. The results below come from runs made before the pixel was drawn, with
the pixel's schematic. doc/pixel_layout.rst gives the drawn tile's own figures.

A Python model of the calibration (thorn_quench/model.py) predicts the calibrated code and dead
time from block simulations at the same corner and excess level, and gives the calibration yield
under mismatch and the count loss against hit rate. The model testbench holds it to a shortened
column on transistors. doc/datasheet.rst is the reference manual for a user of the column.

## Results

Each figure below names the testbench and corner that made it and says what it was simulated
from. Unless a paragraph names another run, figures come from the CI run of `.ci/run` on a fresh
clone of the commit that draws the pixel tile and cuts the DAC's steering switches to one finger
each: every pixel and the replica are the extracted tile, the DAC is the extracted array, the
comparator, ladder and level shifters are schematics with estimated wire loads, and the FSM runs
through d_cosim. Column figures come without mismatch (one run a corner and excess level),
matching figures from 40 fixed-seed mismatch samples at typical. DAC figures come from
signoff/dac.toml on the extracted array, the stack's from signoff/pixel_stack.toml on the
extracted stack, and logic figures from the logic scripts.

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench | From |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Mean pixel dead time after calibration | 95 to 105 ns | 1.0 V | 99.47 ns | 99.40 ns | 99.43 ns | column | extracted DAC and tiles |
| | | 2.0 V | 101.60 ns | 101.56 ns | 100.83 ns | column | extracted DAC and tiles |
| Calibrated code | | 1.0 V | 28 | 28 | 28 | column | extracted DAC and tiles |
| | | 2.0 V | 81 | 81 | 82 | column | extracted DAC and tiles |
| Calibration time after reset release | 3000 ns (stretch 2000) | both | 1459.1 ns | 1459.2 ns | 1459.1 ns | column | extracted DAC and tiles |
| Latched hits from 20 avalanches | exactly 20 | 1.0 V | 20 | 20 | 20 | column | extracted DAC and tiles |
| Hits from the masked pixel | 0 | 1.0 V | 0 | 0 | 0 | column | extracted DAC and tiles |
| Static power, all eight pixels masked | 400 uW (typical) | 1.0 V | 186 uW | | | column | extracted DAC and tiles |
| | | 2.0 V | 246 uW | | | column | extracted DAC and tiles |
| Pixel dead-time sigma against the replica | 4% (stretch 2%) | 1.0 V | 1.55% | | | pixel_match | extracted DAC and tiles |
| Comparator offset sigma at the tap | 10 mV | 1.0 V | 5.03 mV | | | comparator_offset | schematic |
| | | 2.0 V | 4.39 mV | | | comparator_offset | schematic |
| Recharge current at code 0 | 10 uA at most | | 9.48 uA | 9.43 uA | 9.52 uA | dac | extracted DAC |
| Recharge current at code 127 | 50 uA at least | | 51.67 uA | 51.51 uA | 51.82 uA | dac | extracted DAC |
| Model against transistors, calibrated dead time | 3% | 1.0 V | 0.04% | 0.22% | 0.65% | model | model, extracted DAC and tile |
| | | 2.0 V | 0.07% | 0.02% | 0.04% | model | model, extracted DAC and tile |
| FSM testbench failures | 0 | | 0 | | | logic_bench | RTL |
| Outputs unknown after reset | 0 | | 0 | | | logic_reset | RTL |
| Setup slack, slow library, 5% derate | 0 ns or more | | 8.666 ns | | | logic_flow | routed FSM |
| Hold slack, fast library, 5% derate | 0 ns or more | | 0.123 ns | | | logic_flow | routed FSM |
| Routing and antenna violations | 0 | | 0 | | | logic_flow | routed FSM |

Before mismatch the mean dead time lies within 99.40 to 101.60 ns at the three corners and both
excess levels. The static power row covers the analog column from its supplies in the column
testbench (vdd, vdd_logic and vex, ladder and reference included). The calibration FSM is a
digital model in ngspice, so its power comes from the flow instead: 79 uW at the typical
library, 1.2 V, with the 50 MHz clock running and every input still (logic_flow, routed FSM,
OpenSTA's report_power). The two add up to 265 uW at vex 1.0 V and 325 uW at 2.0 V.

The column testbench calibrates with its live pixels unmasked, as a user leaves them, and vex
then draws 17.9 to 18.9 uA during the search at vex 1.0 V and 36.2 to 38.0 uA at 2.0 V over
the corners: the ladder, and the replica's anode charged to vex once a bit. Seven live sinks
conducting at the calibrated current would add about 130 uA at vex 1.0 V.

The project's own rows:

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench | From |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Burst frame, all seven live pixels within 1 ns, mean dead time | 95 to 105 ns | 1.0 V | 98.70 ns | 98.79 ns | 98.62 ns | column | extracted DAC and tiles |
| Staggered frame, six pixels 15 ns apart, mean dead time | 95 to 105 ns | 1.0 V | 99.31 ns | 99.23 ns | 99.27 ns | column | extracted DAC and tiles |
| Release-to-strobe skew, less five cycles | ±0.5 ns | 1.0 V | 0.40 ns | 0.41 ns | 0.15 ns | column | extracted DAC and tiles |
| | | 2.0 V | 0.45 ns | 0.46 ns | 0.43 ns | column | extracted DAC and tiles |
| Hits from seven pixels unmasked mid-frame | 0 | both | 0 | 0 | 0 | column | extracted DAC and tiles |
| Pixel against replica at the calibrated code, no mismatch | -0.25 to 1.2% | 2.0 V | 0.60% | 0.68% | 0.67% | pixel_match | extracted DAC and tiles |
| Sense inverter trip | 0.3 to 0.8 V | 1.0 V | 0.587 V | 0.700 V | 0.472 V | pixel | extracted tile |
| Replica hold error against vex, sink current flowing | ±0.2% | both | -0.12 to -0.18% over the corners | | | pixel | extracted tile |
| DAC worst DNL, no mismatch | 0.5 LSB | | 0.008 LSB | | | dac_linearity | extracted DAC |
| DAC smallest major-carry step, 40 samples | 0 LSB or more | | 0.32 LSB | | | dac_monotonic | extracted DAC |
| DAC error 120 ns after the 64 to 96 step | ±0.5 LSB | | -0.10 LSB | -0.10 LSB | -0.10 LSB | dac | extracted DAC |
| Model columns with the mean dead time in 95 to 105 ns | 99.7% at least (typical) | 1.0 V | 100.00% | 99.98% | 100.00% | model_yield, model | model |
| | | 2.0 V | 100.00% | 99.99% | 100.00% | model_yield, model | model |
| Stack: end pixel and pixel beside the replica against the replica | -1.9 to -0.6% | 1.0 V | -1.13% | -1.09% | -1.10% | pixel_stack | extracted stack |
| | -0.25 to 1.2% | 2.0 V | +0.50% | +0.47% | +0.95% | pixel_stack | extracted stack |

The release-to-strobe skew grew from at most 0.39 ns on the schematic pixel to 0.46 ns on the
extracted tile (slow_cold, vex 2.0 V), within the row's 0.5 ns. The replica anode 1 ns before
release, printed by the column testbench, is 0.23% below vex at 1.0 V and 0.17% below at 2.0 V
(typical). At vex 1.0 V the pixel's dead time lies 1.1% below the replica's at the same code
(pixel_match at typical, no mismatch, run by hand on the same netlists: -1.105%), because the
pixel starts from the quenched level 24 mV below vex. The DAC without mismatch has an INL of 0.18
LSB (dac_linearity, typical, extracted).

The dac testbench leaves -0.19 LSB 60 ns after the 64 to 96 step and -0.10 LSB at 120 ns at
every corner (extracted), and the 0 to 64 step settles with a time constant of 6.8 to 8.0 ns.
One-finger steering switches cut the wiring of the summing and dump nodes to 22 and 14 fF from
50 and 36 fF, and the drawn DAC now leaves -0.19 LSB at 60 ns where its first drawing left
-0.43 LSB (doc/dac_layout.rst). The replica ramps between 80 and 180 ns after
each trial code's edge.

The pixel tile is 5.3 um wide and 109.46 um high, 48 extracted devices. Each live anode carries
41.2 fF of wiring, the replica's 34.3 fF plus an assumed 6.3 fF route to the comparator, and the
bias line 9.2 fF over the stack (doc/pixel_layout.rst). The extraction counts about 50 fF of the
anode's junction twice (doc/failures.rst), which the calibrated codes include. They are 28 and
81, against 29 and 84 on the schematic pixel with its 100 fF estimated anode load, and pixel
and replica carry the same extra load.

### Model

The model testbench (bench `model`, thorn_quench/model_bench.py) runs seven block testbenches
(benches/model/) through the corner's netlists, with the extracted DAC array and tile, builds
the model from their figures and then simulates the shortened column: the column's core with one
pixel slice, the calibration with the FSM through d_cosim and the pixel unmasked, then one lone
pixel. The block testbenches give the sink current at every code with the anode at vex/2 and the
sink's knee at three codes (dac), the pixel and replica ramps at codes 16, 48 and 96 (ramps), the
tap, static offset, aperture lag, decision delay and release-to-strobe skew under the column's
strobe pattern of one strobe a bit every 200 ns (comparator), the comparator's input-referred
noise (comparator_noise, an estimate from .noise, because ngspice has no periodic noise analysis
and its devices are silent in transient), and three fixed-seed mismatch runs with the kit's
mismatch models (three DACs, 32 pixels and 16 comparators with their ladders). Figures from the
CI run:

| Corner | vex | Model code, dead time | Shortened column code, dead time | Error | Yield of the mean | Single pixels in 95 to 105 ns | Sigma of the mean |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 1.0 V | 28, 99.81 ns | 28, 99.77 ns | 0.04% | 100.00% | 99.95% | 1.17% |
| typical | 2.0 V | 81, 101.91 ns | 81, 101.83 ns | 0.07% | 100.00% | 99.90% | 0.80% |
| slow_cold | 1.0 V | 28, 99.69 ns | 28, 99.47 ns | 0.22% | 99.98% | 99.87% | 1.19% |
| slow_cold | 2.0 V | 81, 101.85 ns | 81, 101.87 ns | 0.02% | 99.99% | 99.72% | 0.86% |
| fast_hot | 1.0 V | 28, 100.14 ns | 28, 99.50 ns | 0.65% | 100.00% | 99.97% | 1.18% |
| fast_hot | 2.0 V | 82, 100.84 ns | 82, 100.80 ns | 0.04% | 100.00% | 99.99% | 0.76% |

The yield is the share of 10,000 model columns, each with its own DAC legs, sinks, comparator
offset and noise, whose mean dead time over the seven live pixels lies within 95 to 105 ns. The
row model_yield holds it at typical (at least 99.7%) in its own bench, model_yield, which runs
the block testbenches and the Monte Carlo without the shortened column. The mismatch runs gave
a unit sigma of 1.9 to 2.3% for the DAC, a sink sigma of 0.77 to 0.92% (the larger of the two
codes) and a comparator offset sigma of 3.3 to 5.0 mV over the corners; the comparator's noise
estimate is 0.40 to 0.50 mV rms. With 16 comparators the offset sigma carries its sampling
scatter (4.27 and 3.87 mV at typical, against 5.03 and 4.39 mV from the 40 samples of
comparator_offset).

In this run the model's code equals the shortened column's at all six points. In the run before
the pixel was drawn the column kept one code more than the model in two of six points, and in
all three points of `make sweep` at vex 1.5 V; the sweep on the drawn tile is in the datasheet.

The planted fault tests/faults/sink_quarter_area.patch draws the pixel sink at its W/L with a
quarter of its gate area, in the schematic and the tile alike. The calibration takes up the
shift of its current, but its mismatch grows about threefold (sink sigma 2.50% against 0.84%).
In the CI run the fault's model_yield fell to 92.12% at vex 1.0 V and 90.72% at 2.0 V
(typical), against the row's 99.7%, while the model's calibrated dead time stayed at 99.84 and
102.29 ns (codes 26 and 72). tests/faults/sense_pmos_short.patch draws the sense inverter's weak
PMOS at 0.45 um rather than 20 um, again in both, and the sense trip rose to 0.84 V at
slow_cold against the row's 0.8 V.

### Column under mismatch, eight seeds

`make seeds` ran the column testbench (extracted DAC array, FSM through d_cosim) with mismatch
seeds 1 to 8 at typical, eight runs at once with one ngspice thread each (benches/seeds.toml,
outside CI). These runs come from the design before the pixel was drawn: the pixel schematic with
its estimated wire loads, the DAC's first drawing with steering switches of 2^k fingers, and
sinks that followed the mask alone. They have not been run again on the drawn tile. Every sample
held 95 to 105 ns:

| Seed | vex 1.0 V code | vex 1.0 V mean dead time | vex 2.0 V code | vex 2.0 V mean dead time |
| --- | --- | --- | --- | --- |
| 1 | 31 | 100.47 ns | 87 | 102.46 ns |
| 2 | 30 | 99.21 ns | 87 | 100.65 ns |
| 3 | 28 | 100.83 ns | 83 | 101.95 ns |
| 4 | 30 | 96.78 ns | 85 | 99.92 ns |
| 5 | 29 | 98.07 ns | 84 | 100.10 ns |
| 6 | 30 | 98.45 ns | 86 | 100.42 ns |
| 7 | 29 | 98.93 ns | 83 | 101.56 ns |
| 8 | 30 | 99.23 ns | 86 | 101.29 ns |
| mean, sigma | 29.6 | 99.00 ns, 1.30% | 85.1 | 101.04 ns, 0.90% |

Seed 6 at vex 1.0 V and seed 1 at 2.0 V first stopped in the bench SPAD (doc/failures.rst) and
were run again with its 1 fF capacitor; the other fourteen come from the run before it, which the
capacitor moves by about 0.005%. The spread of the eight means sits beside the model's sigma of
the mean in the datasheet. Their codes lie 0.8 (vex 1.0 V) and 0.9 (2.0 V) above the model's
Monte Carlo mean code, 2.5 and 1.6 standard errors of an eight-sample mean, and their mean dead
time 1.5% and 0.6% below the model's. Eight samples do not settle whether that is a term the
model lacks.

### Crossings

`make crossings` ran the column, the dac and the comparator once at the crossings that the
supply and temperature ranges allow, with the extracted DAC array (benches/crossings.toml,
outside CI, 37.5 CPU-minutes). Like the seeds, these runs come from the design before the pixel
was drawn and have not been run again on the drawn tile. Every row held:

| Figure | vex | ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V | ff, 85 C, vdd 2.97 V, vdd_logic 1.08 V |
| --- | --- | --- | --- |
| Mean pixel dead time (code) | 1.0 V | 99.86 ns (29) | 98.95 ns (29) |
| | 2.0 V | 100.64 ns (85) | 100.79 ns (85) |
| Burst frame mean dead time | 1.0 V | 98.89 ns | 98.25 ns |
| Calibration time | both | 1459.2 ns | 1459.1 ns |
| Latched hits, masked hits, unmask hits | 1.0 V | 20, 0, 0 | 20, 0, 0 |
| Release-to-strobe skew | 1.0 / 2.0 V | 0.38 / 0.22 ns | 0.18 / 0.32 ns |
| Replica anode against vex before release | 1.0 / 2.0 V | -0.19 / -0.14% | -0.27 / -0.19% |
| Recharge current at code 0 and 127 | | 9.45 and 51.61 uA | 9.51 and 51.72 uA |

The mask switch's injection at the second crossing, 0.34% of vex at vex 2.0 V in an earlier
run of the pixel testbench there (schematic), leaves the replica 0.19% below vex before release in the column, and the dead time
there is 100.79 ns.

The ladder and comparator ran with rppd at the opposite corner to the transistors, without
mismatch (comparator_offset testbench):

| Corner | Offset at vex 1.0 / 2.0 V | Decision delay at 1.0 / 2.0 V |
| --- | --- | --- |
| ss, -40 C, vdd 2.97 V, rppd bcs | 0.01 / -0.85 mV | 5.48 / 5.47 ns |
| ff, 85 C, vdd 3.63 V, rppd wcs | 0.03 / 1.10 mV | 5.52 / 5.49 ns |

The level_up testbench ran earlier at ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V with 40 samples
(weakest pull-down against keeper 5.49), and level_up has not changed since.

## Ports

| Port | Direction | Level | Use |
| --- | --- | --- | --- |
| vdd | supply | 3.3 V ±10% | sg13_hv circuits |
| vdd_logic | supply | 1.2 V ±10% | FSM, level-shifter inputs, level_down |
| vss | supply | 0 V | ground and substrate |
| vex | supply | 1.0 to 2.0 V | excess bias: mask switches, ladder |
| iref | input | 2.5 µA | reference current into the DAC |
| anode0 to anode7, anode_replica | analog | 0 to vex | SPAD anodes; the cathodes sit at breakdown plus vex |
| clk | input | 1.2 V | 50 MHz clock |
| rst_n | input | 1.2 V | column reset, active low; calibration starts at its release |
| clear | input | 1.2 V | clears the hit flip-flops at the end of each frame |
| mask0 to mask7 | input | 1.2 V | 1 masks a pixel and switches its sink off |
| hit0 to hit7 | output | 1.2 V | latched hits |
| done | output | 1.2 V | calibration finished, code held |
| saturated | output | 1.2 V | calibration ended at code 0 or 127 |
| code0 to code6 | output | 1.2 V | calibrated code, for test |

## Files

| Path | Contents |
| --- | --- |
| cells/ | leaf cells as xschem schematics (pixel, dac, comparator, ladder, level_up, level_down), the pixel's symbol and the stack of eleven pixels |
| layout/ | Magic scripts that draw the dac, and the pixel tile with its stack |
| netlist/column.spice | the column above the leaf cells, with the FSM as a d_cosim instance |
| rtl/ | calibration FSM, its Icarus testbenches, and its OpenROAD flow settings |
| benches/ | ngspice testbenches and the bench SPAD model; benches/model/ holds the model's block testbenches and the shortened column |
| thorn_quench/ | dead-time extractor, column post-processing, the calibration model and its testbench, wiring capacitance per net |
| scripts/ | logic testbench, reset test and flow script, each run by signoff; the generators of the layout pictures |
| signoff/ | sign-off configurations (column, and the drawn dac and pixel stack), the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, design failures, the dac and pixel layouts, and the plots with their generators in scripts/ |

## Use

The project needs ngspice 45 with d_cosim and ivlng, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD-flow-scripts, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command that
judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the column at typical, which prints the calibrated code, the calibration time and the dead times:

    make all && signoff sim signoff/column.toml column --corner typical --at vex=1.0 --samples 0

Run the tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what the tests need and runs `make test` on a fresh clone.

Run the model against the shortened column at typical, which prints both codes and dead times,
the yield and the count loss:

    signoff sim signoff/column.toml model --corner typical --at vex=1.0 --samples 0

`make layout` draws the dac into build/layout/dac.gds. `make crossings` runs the column, the
dac and the comparator once at the supply, temperature and rppd crossings (benches/crossings.toml),
`make seeds` the column with eight mismatch seeds (benches/seeds.toml) and `make sweep` the model
testbench at vex 1.5 V, all outside CI. `make plots` installs matplotlib from PyPI and redraws
doc/plots from the runs of `make test` and `make sweep` (PLOT_RUNS and PLOT_SWEEP name other run
folders).

## Run time

CPU time of one column run with the extracted DAC array (one thread, KLU, read with
/usr/bin/time from the runs in the results table):

| Corner | vex 1.0 V (3.5 us) | vex 2.0 V (3.1 us) |
| --- | --- | --- |
| typical | 9.7 min | 8.7 min |
| slow_cold | 9.8 min | 8.6 min |
| fast_hot | 9.5 min | 8.5 min |

CPU time of the model testbench in the CI run, block testbenches and shortened column as the
testbench prints them:

| Corner | vex 1.0 V | vex 2.0 V |
| --- | --- | --- |
| typical | 137 s and 239 s | 139 s and 229 s |
| slow_cold | 184 s and 232 s | 166 s and 243 s |
| fast_hot | 131 s and 228 s | 132 s and 231 s |

The six model runs took 38 CPU-minutes, against the 25 that were planned for them, and
model_yield 4.3 CPU-minutes for its two runs at typical (doc/failures.rst). The CI run of
`.ci/run` on a fresh clone with an empty HOME took 184 CPU-minutes (user and system time of the
whole script, read with /usr/bin/time) and 34 minutes on 8 cores, over the 150 CPU-minutes set
for it. The three runs of `make sweep` shared the machine with it for its first 18 minutes. A
second run on a fresh clone of the commit with the datasheet, alone on the machine, gave the same
figures and took 191 CPU-minutes and 31 minutes. The
previous CI run, before the model, took 119 to 125 CPU-minutes: 60 minutes for the six column
runs, 26 for pixel_match (43 runs), 14 for comparator_offset (80 samples), 7.8 for the dac
testbench at three corners, 5.5 for dac_monotonic, 2.2 for dac_linearity, 1.6 for the pixel
testbench, 0.6 for the planted faults and about 4.5 for the flow. CPU time of the same runs
varied by up to a fifth between CI runs on this machine.
