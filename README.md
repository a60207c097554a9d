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
in the middle and a dummy tile at each end (layout/pixel.tcl, doc/pixel_layout.rst), and every
pixel and the replica in every testbench of the column are the extracted tile. The comparator,
ladder and level shifters are simulated from their schematics with estimated wire loads.

A Python model of the calibration (thorn_quench/model.py) predicts the calibrated code and dead
time from block simulations at the same corner and excess level, and gives the calibration yield
under mismatch and the count loss against hit rate. The model testbench holds it to a shortened
column on transistors. doc/datasheet.rst is the reference manual for a user of the column.

## Results

Each figure below names the testbench and corner that made it and says what it was simulated
from. Unless a paragraph names another run, figures come from the CI run of `.ci/run` on a fresh
clone of commit 35eff63, which carries the column's wire loads from its floorplan and the listed
calibrated codes: every pixel and the replica are the extracted tile, the DAC is the extracted
array, the comparator, ladder and level shifters are schematics with estimated wire loads, and
the FSM runs through d_cosim. Column figures come without mismatch (one run a corner and excess level), matching figures from 40
fixed-seed mismatch samples at typical. DAC figures come from signoff/dac.toml on the extracted
array, the stack's from signoff/pixel_stack.toml on the extracted stack, and logic figures from
the logic scripts.

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench | From |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Mean pixel dead time after calibration | 95 to 105 ns | 1.0 V | 98.82 ns | 100.23 ns | 99.24 ns | column | extracted DAC and tiles |
| | | 2.0 V | 101.52 ns | 101.41 ns | 101.54 ns | column | extracted DAC and tiles |
| Calibrated code | | 1.0 V | 28 | 27 | 28 | column | extracted DAC and tiles |
| | | 2.0 V | 81 | 81 | 81 | column | extracted DAC and tiles |
| Calibration time after reset release | 3000 ns (stretch 2000) | both | 1459.1 ns | 1459.2 ns | 1459.1 ns | column | extracted DAC and tiles |
| Latched hits from 20 avalanches | exactly 20 | 1.0 V | 20 | 20 | 20 | column | extracted DAC and tiles |
| Hits from the masked pixel | 0 | 1.0 V | 0 | 0 | 0 | column | extracted DAC and tiles |
| Static power, all eight pixels masked | 400 uW (typical) | 1.0 V | 170 uW | | | column | extracted DAC and tiles |
| | | 2.0 V | 243 uW | | | column | extracted DAC and tiles |
| Pixel dead-time sigma against the replica | 4% (stretch 2%) | 1.0 V | 1.75% | | | pixel_match | extracted DAC and tiles |
| Comparator offset sigma at the tap | 10 mV | 1.0 V | 5.03 mV | | | comparator_offset | schematic |
| | | 2.0 V | 4.35 mV | | | comparator_offset | schematic |
| Recharge current at code 0 | 10 uA at most | | 9.48 uA | 9.43 uA | 9.52 uA | dac | extracted DAC |
| Recharge current at code 127 | 50 uA at least | | 51.67 uA | 51.51 uA | 51.82 uA | dac | extracted DAC |
| Model against transistors, calibrated dead time | 3% | 1.0 V | 2.37% | 0.35% | 0.36% | model | model, extracted DAC and tile |
| | | 2.0 V | 0.33% | 0.38% | 0.13% | model | model, extracted DAC and tile |
| FSM testbench failures | 0 | | 0 | | | logic_bench | RTL |
| Outputs unknown after reset | 0 | | 0 | | | logic_reset | RTL |
| Setup slack, slow library, 5% derate | 0 ns or more | | 8.666 ns | | | logic_flow | routed FSM |
| Hold slack, fast library, 5% derate | 0 ns or more | | 0.123 ns | | | logic_flow | routed FSM |
| Routing and antenna violations | 0 | | 0 | | | logic_flow | routed FSM |

Before mismatch the mean dead time lies within 98.82 to 101.54 ns at the three corners and both
excess levels. The static power row covers the analog column from its supplies in the column
testbench (vdd, vdd_logic and vex, ladder and reference included). The calibration FSM is a
digital model in ngspice, so its power comes from the flow instead: 79 uW at the typical
library, 1.2 V, with the 50 MHz clock running and every input still (logic_flow, routed FSM,
OpenSTA's report_power). The two add up to 249 uW at vex 1.0 V and 322 uW at 2.0 V.

The column testbench calibrates with its live pixels unmasked, as a user leaves them, and vex
then draws 17.77 to 18.78 uA during the search at vex 1.0 V and 35.96 to 37.80 uA at 2.0 V over
the corners: the ladder, and the replica's anode charged to vex once a bit. Seven live sinks
conducting at the calibrated current would add about 130 uA at vex 1.0 V.

The project's own rows:

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench | From |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Burst frame, all seven live pixels within 1 ns, mean dead time | 95 to 105 ns | 1.0 V | 97.86 ns | 99.47 ns | 98.21 ns | column | extracted DAC and tiles |
| Staggered frame, six pixels 15 ns apart, mean dead time | 95 to 105 ns | 1.0 V | 98.69 ns | 100.03 ns | 98.98 ns | column | extracted DAC and tiles |
| Release-to-strobe skew, less five cycles | ±0.5 ns | 1.0 V | -0.039 ns | -0.034 ns | -0.044 ns | column | extracted DAC and tiles |
| | | 2.0 V | 0.038 ns | 0.048 ns | 0.028 ns | column | extracted DAC and tiles |
| Typical code less the listed code (benches/codes.spice) | 0 | both | 0 | | | column | extracted DAC and tiles |
| Hits from seven pixels unmasked mid-frame | 0 | both | 0 | 0 | 0 | column | extracted DAC and tiles |
| Pixel against replica at the calibrated code, no mismatch | -0.25 to 1.2% | 2.0 V | 0.73% | 0.69% | 0.82% | pixel_match | extracted DAC and tiles |
| Sense inverter trip | 0.3 to 0.8 V | 1.0 V | 0.671 V | 0.762 V | 0.578 V | pixel | extracted tile |
| Second avalanche 104 ns after the first, in the next frame, latched | 1 | both | 1 | 1 | 1 | rearm | extracted DAC and tiles |
| Dead time less the time until the flip-flop is armed again | 0 ns or more | 1.0 V | 37.58 ns | 36.65 ns | 38.09 ns | rearm | extracted DAC and tiles |
| | | 2.0 V | 13.52 ns | 18.65 ns | 8.31 ns | rearm | extracted DAC and tiles |
| Replica hold error against vex, sink current flowing | ±0.2% | both | -0.12 to -0.18% over the corners | | | pixel | extracted tile |
| DAC worst DNL, no mismatch | 0.5 LSB | | 0.008 LSB | | | dac_linearity | extracted DAC |
| DAC smallest major-carry step, 40 samples | 0 LSB or more | | 0.32 LSB | | | dac_monotonic | extracted DAC |
| DAC error 120 ns after the 64 to 96 step | ±0.5 LSB | | -0.10 LSB | -0.10 LSB | -0.10 LSB | dac | extracted DAC |
| Model columns with the mean dead time in 95 to 105 ns | 99.7% at least (typical) | 1.0 V | 99.98% | 99.99% | 100.00% | model_yield, model | model |
| | | 2.0 V | 100.00% | 99.95% | 100.00% | model_yield, model | model |
| Stack: end pixel and pixel beside the replica against the replica | -1.9 to -0.6% | 1.0 V | -1.23% | -1.09% | -1.22% | pixel_stack | extracted stack |
| | -0.25 to 1.2% | 2.0 V | +0.90% | +0.55 to +0.58% | +0.98% | pixel_stack | extracted stack |

The release-to-strobe skew was 0.40 to 0.46 ns over the corners in the run before the column
carried its 0.8 ns largest step, and bit 5's strobe came late because the step passed over its
clock edge (doc/failures.rst); with that step every bit reads within 0.05 ns. The replica anode
1 ns before release, printed by the column testbench, is 0.23% below vex at 1.0 V and 0.17% below
at 2.0 V (typical). At vex 1.0 V the pixel's dead time lies 1.1 to 1.2% below the replica's at
the same bias (the stack rows), because the pixel starts from the quenched level 24 mV below vex.
The DAC without mismatch has an INL of 0.18 LSB (dac_linearity, typical, extracted).

Before its clear pulse the stack testbench left the two pixels' hit latches balanced at the
operating point, and at fast_hot, vex 2.0 V, the two pixels read +0.89 and +0.57% in the CI run
of commit 79b3618; they now read within 0.03% of each other at every corner
(doc/failures.rst). The rows held in both runs.

The dac testbench leaves -0.10 LSB 120 ns after the 64 to 96 step at every corner (extracted),
and the 0 to 64 step settles with a time constant of 6.8 to 8.0 ns. One-finger steering switches
cut the wiring of the summing and dump nodes to 22 and 14 fF from 50 and 36 fF, and the drawn
DAC now leaves -0.19 LSB at 60 ns where its first drawing left -0.43 LSB (doc/dac_layout.rst).
The replica ramps between 80 and 180 ns after each trial code's edge.

The pixel tile is 5.3 um wide and 109.46 um high, 49 extracted devices. Each live anode carries
37.3 fF of the tile's wiring and the replica's 29.6 fF (doc/pixel_layout.rst). The column's top
level (netlist/column.spice) adds estimated wire loads between the blocks from a floorplan of the
column beside the stack (doc/pixel_layout.rst, "Column floorplan"): 2.29 fF on the bias line,
3.37 fF of the stack's anode strap on every live anode and 2.10 fF on the replica's, with the
comparator's 5 fF input wiring, the release, strobe, clear and code lines, and 5 to 18 fF on
each slice's hold and hit routes. The extraction counts about 50 fF of the anode's junction twice
(doc/pixel_layout.rst), which the calibrated codes include. They are 28 and 81 at typical, and
pixel and replica carry the same extra load. pixel_match and the stack testbench run at these codes, which benches/codes.spice
lists in one place: the row listed_code holds the typical calibrated code of the column to it at
both excess levels, so a change that moves the typical code fails CI until the file follows it.

### Model

The model testbench (bench `model`, thorn_quench/model_bench.py) runs seven block testbenches
(benches/model/) through the corner's netlists, with the extracted DAC array and tile, builds
the model from their figures and then simulates the shortened column: the column's core with one
pixel slice, the calibration with the FSM through d_cosim and the pixel unmasked, then one lone
pixel. The block testbenches give the sink current at every code with the anode at vex/2 and the
sink's knee at three codes (dac), the pixel and replica ramps at codes 16, 48 and 96 with the
floorplan's loads (ramps), the tap, static offset, aperture lag, decision delay and
release-to-strobe skew under the column's strobe pattern of one strobe a bit every 200 ns
(comparator), the comparator's input-referred noise (comparator_noise, an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in transient), and
three fixed-seed mismatch runs with the kit's mismatch models (three DACs, 32 pixels and 16
comparators with their ladders). Figures from the CI run:

| Corner | vex | Model code, dead time | Shortened column code, dead time | Error | Yield of the mean | Single pixels in 95 to 105 ns | Sigma of the mean |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 1.0 V | 27, 101.20 ns | 28, 98.86 ns | 2.37% | 99.98% | 99.85% | 1.24% |
| typical | 2.0 V | 81, 101.60 ns | 81, 101.27 ns | 0.33% | 100.00% | 99.79% | 0.86% |
| slow_cold | 1.0 V | 27, 100.66 ns | 27, 100.31 ns | 0.35% | 99.99% | 99.73% | 1.28% |
| slow_cold | 2.0 V | 81, 101.62 ns | 81, 101.23 ns | 0.38% | 99.95% | 99.35% | 0.93% |
| fast_hot | 1.0 V | 28, 99.70 ns | 28, 99.34 ns | 0.36% | 100.00% | 99.95% | 1.23% |
| fast_hot | 2.0 V | 81, 101.61 ns | 81, 101.75 ns | 0.13% | 100.00% | 99.95% | 0.81% |

The yield is the share of 10,000 model columns, each with its own DAC legs, sinks, comparator
offset and noise, whose mean dead time over the seven live pixels lies within 95 to 105 ns. The
row model_yield holds it at typical (at least 99.7%) in its own bench, model_yield, which runs
the block testbenches and the Monte Carlo without the shortened column. The mismatch runs gave
a unit sigma of 2.0 to 2.3% for the DAC, a sink sigma of 0.84 to 1.02% (the larger of the two
codes) and a comparator offset sigma of 3.4 to 5.0 mV over the corners; the comparator's noise
estimate is 0.40 to 0.50 mV rms. With 16 comparators the offset sigma carries its sampling
scatter (4.27 and 3.87 mV at typical, against 5.03 and 4.35 mV from the 40 samples of
comparator_offset).

In this run the model's code equals the shortened column's at five of six points; at typical,
vex 1.0 V, the transistors keep one code more (28 against 27), an error of 2.37% against the
row's 3%. `make sweep` at vex 1.5 V on the same testbenches gave equal codes at every corner (54
at typical and slow_cold, 55 at fast_hot) with errors of 0.46, 0.53 and 0.23%. At vex 1.5 V and
code 54 the rearm testbench latched every second avalanche, with margins of 27.4, 34.4 and 20.0 ns
(typical, slow_cold, fast_hot) and 16.8 ns or more at the four crossings, least at ff_hot_low.

The planted fault tests/faults/sink_quarter_area.patch draws the pixel sink at its W/L with a
quarter of its gate area, in the schematic and the tile alike. The calibration takes up the
shift of its current, but its mismatch grows about threefold. In the CI run the fault's
model_yield fell to 94.38% at vex 1.0 V and 92.03% at 2.0 V (typical), against the row's 99.7%,
while the model's calibrated dead time stayed at 100.64 and 101.97 ns (codes 25 and 72).
tests/faults/sense_pmos_short.patch draws the sense inverter's weak PMOS at 0.45 um rather than
1.5 um, again in both, and the sense trip rose to 0.81 V at slow_cold against the row's 0.8 V.

### Column under mismatch, eight seeds

`make seeds` ran the column testbench with mismatch seeds 1 to 8 at typical, eight runs at once
with one ngspice thread each (benches/seeds.toml, outside CI), on the testbenches of commit
35eff63: the extracted DAC array and tiles, the floorplan's wire loads, the FSM through d_cosim,
and trapezoidal integration at a 0.4 ns largest step. Fifteen of the sixteen runs completed, and
each of them held 95 to 105 ns. Seed 2 at vex 2.0 V stopped with a time step too small at 1.081
us and gives no figure; it stays listed here as a miss. Lone, burst and staggered are the mean
dead times of those frames:

| Seed | vex 1.0 V code | lone | burst | staggered | vex 2.0 V code | lone |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 29 | 100.47 ns | 99.59 ns | 100.29 ns | 82 | 103.22 ns |
| 2 | 26 | 103.07 ns | 102.12 ns | 102.87 ns | stopped | at 1.081 us |
| 3 | 26 | 101.01 ns | 100.09 ns | 100.59 ns | 80 | 101.59 ns |
| 4 | 30 | 98.92 ns | 98.08 ns | 98.56 ns | 85 | 101.05 ns |
| 5 | 29 | 100.02 ns | 99.04 ns | 99.56 ns | 83 | 101.96 ns |
| 6 | 28 | 99.53 ns | 98.66 ns | 99.19 ns | 81 | 101.95 ns |
| 7 | 28 | 97.87 ns | 96.94 ns | 97.70 ns | 81 | 100.78 ns |
| 8 | 28 | 101.10 ns | 100.08 ns | 100.96 ns | 82 | 102.46 ns |
| mean, sigma of the lone mean | 28.0 | 100.25 ns, 1.57% | | | 82.0 (seven) | 101.86 ns, 0.82% |

The spread of the means sits beside the model's sigma of the mean in the datasheet (1.24% at vex
1.0 V and 0.86% at 2.0 V, typical). Earlier stops of these runs, with gear
integration, are in doc/failures.rst, with the testbench's reset edge, landing bridges and the
bench SPAD's 10 Tohm switch that came from them.

The column on the pixel's schematic, run with a copy of signoff/include/column_cells.toml that
leaves out the pixel's layout (typical, no mismatch), was last run on the pixel before its sense
pull-up was strengthened, with the column testbench at a 0.8 ns step and gear. It completed at both
excess levels: codes 27 and 81, lone mean 99.56 and 100.55 ns, burst 98.79 ns and staggered
99.40 ns at vex 1.0 V, skew -0.057 and 0.029 ns.

### Crossings

`make crossings` ran the column, the dac, the comparator and the rearm testbench once at the
crossings that the supply and temperature ranges allow, on the drawn column (benches/crossings.toml,
outside CI), on commit d6dcd55, whose column testbench took the 0.4 ns step with gear; its
trapezoidal integration since was not run at the crossings. Every row held:

| Figure | vex | ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V | ff, 85 C, vdd 2.97 V, vdd_logic 1.08 V |
| --- | --- | --- | --- |
| Mean pixel dead time (code) | 1.0 V | 98.55 ns (28) | 99.04 ns (28) |
| | 2.0 V | 101.32 ns (81) | 101.43 ns (81) |
| Burst and staggered frame mean dead time | 1.0 V | 97.80 and 98.43 ns | 98.11 and 98.75 ns |
| Calibration time | both | 1459.2 ns | 1459.1 ns |
| Latched hits, masked hits, unmask hits | 1.0 V | 20, 0, 0 | 20, 0, 0 |
| Release-to-strobe skew | 1.0 / 2.0 V | -0.044 / 0.031 ns | -0.034 / 0.050 ns |
| Replica anode against vex before release | 1.0 / 2.0 V | -0.19 / -0.14% | -0.27 / -0.19% |
| Static power, all eight pixels masked | 1.0 / 2.0 V | 186 / 264 uW | 154 / 223 uW |
| Recharge current at code 0 and 127 | | 9.446 and 51.610 uA | 9.506 and 51.725 uA |

The rearm testbench fires one slice twice, 104 ns apart with the frame's clear 50 ns after the
first avalanche, and reads the hit before the next clear; a second slice fires once and gives the
time from its avalanche until its flip-flop's master is set again after the clear. It runs at the
listed codes (28 and 81) at the four crossings of process with supply and temperature. Margin is
the dead time less that re-arm time. At 1.0 V the re-arm time is that of the clear, which ends
60 ns after the avalanche:

| Crossing | vex | Dead time | Armed | Margin | Second avalanche |
| --- | --- | --- | --- | --- | --- |
| ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V | 1.0 V | 98.86 ns | 61.99 ns | 36.87 ns | latched |
| | 2.0 V | 101.62 ns | 80.49 ns | 21.13 ns | latched |
| ff, 85 C, vdd 2.97 V, vdd_logic 1.08 V | 1.0 V | 99.32 ns | 61.44 ns | 37.88 ns | latched |
| | 2.0 V | 102.05 ns | 97.06 ns | 4.98 ns | latched |
| ss, 85 C, vdd 2.97 V, vdd_logic 1.08 V | 1.0 V | 99.13 ns | 62.11 ns | 37.02 ns | latched |
| | 2.0 V | 102.34 ns | 91.19 ns | 11.15 ns | latched |
| ff, -40 C, vdd 3.63 V, vdd_logic 1.32 V | 1.0 V | 98.09 ns | 60.88 ns | 37.21 ns | latched |
| | 2.0 V | 100.88 ns | 86.40 ns | 14.47 ns | latched |

The sense trip falls with temperature and supply, and fast and hot with the low supply leaves the
least margin. Before the sense pull-up was strengthened the second avalanche was lost at 2.0 V at
the first three of these crossings (doc/failures.rst).

The ladder and comparator ran with rppd at the opposite corner to the transistors, without
mismatch (comparator_offset testbench):

| Corner | Offset at vex 1.0 / 2.0 V | Decision delay at 1.0 / 2.0 V |
| --- | --- | --- |
| ss, -40 C, vdd 2.97 V, rppd bcs | 0.01 / -0.84 mV | 5.48 / 5.47 ns |
| ff, 85 C, vdd 3.63 V, rppd wcs | 1.01 / 1.07 mV | 5.52 / 5.49 ns |

The level_up testbench ran earlier at ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V with 40 samples
(weakest pull-down against keeper 5.49), and level_up has not changed since.

### Start-up

`make startup` runs the column from zero, once outside CI (benches/startup.toml and
benches/startup.spice): vdd, vdd_logic, vex, the SPAD cathodes and iref ramp together from 0 in
20 ns, the transient starts with no operating point, rst_n is held low by its driver and
released 3 us after the ramp, and pixels 0 and 1 fire one lone frame each after done. The row
startup_code holds the calibrated code to the one that the column testbench reaches from the
operating point (the CI run above), startup_dead_time holds the two pixels' mean to 95 to
105 ns. Run on commit db847ef with the extracted DAC and tiles, the other cells from their
schematics and the FSM through d_cosim; both rows held at every corner and excess level:

| Figure | vex | typical | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Code (from the operating point) | 1.0 V | 28 (28) | 27 (27) | 28 (28) |
| | 2.0 V | 81 (81) | 81 (81) | 81 (81) |
| Mean dead time of pixels 0 and 1 | 1.0 V | 98.74 ns | 100.25 ns | 99.24 ns |
| | 2.0 V | 101.50 ns | 101.46 ns | 101.41 ns |
| Calibration time after the release | both | 1459.3 ns | 1459.3 ns | 1459.3 ns |
| Last time outside 1% of its level at the release: reference node iref | both | 1.46 us | 1.58 us | 1.28 us |
| Last time outside 1 mV of its level at the release: recharge bias line (code 0) | both | 1.88 us | 1.98 us | 1.77 us |

Times are from the end of the ramp. The bias line stays low until the DAC's cascode gate line,
charged through a copy of iref, has risen; it reaches 90% of its level 0.80 to 1.04 us after the
ramp. The reference node then overshoots its level by 1.10 to 2.38%, most at slow_cold, 1.09 to
1.18 us after the ramp. At slow_cold the cascode gate line was still rising 1.6 us after the ramp
(read from the waveforms of a run of the same deck to 1.6 us that saved it). The post's release
skew and replica start figures also print; at slow_cold they read a high level of charge_hv
during the supply ramp, and no row reads them.

The same testbench on the same commit with shorter waits (`--at wait=`), vex 1.0 V, gave the calibrated code and the
mean dead time of pixels 0 and 1:

| Wait after the ramp | typical | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 0.4 us | 96, 46.70 ns | 112, 41.30 ns | 64, 61.99 ns |
| 0.6 us | stopped at 0.874 us, time step too small | 96, 46.21 ns | 64, 62.01 ns |
| 0.8 us | 27, 100.49 ns | 64, 61.20 ns | 28, 99.23 ns |
| 1.0 us | 27, 100.49 ns | 27, 100.25 ns | 28, 99.24 ns |
| 1.5 us | 28, 98.74 ns | 27, 100.25 ns | |
| 2.0 us | 28, 98.73 ns | | |
| 3.0 us | 28, 98.74 ns | 27, 100.25 ns | 28, 99.24 ns |

An empty cell was not run. The stop at typical, 0.6 us, came 243 ns after the release, in the
first bit's replica ramp.

A search released while the bias line is still low keeps its high bits on a current that is too
small and ends high (dead times of 41 to 62 ns); released while the reference overshoots (typical, 0.8
and 1.0 us), it ended one code low. Typical, which the column testbench puts near a code boundary (the model
keeps 27 there), needs the longest wait, between 1.0 and 1.5 us. The datasheet's 3 us is twice
that and 1.0 us longer than the bias line's settling at slow_cold. Each run of make startup took
11.1 to 11.8 clock minutes on one core (file times of its run folders, six runs beside two
others on this machine's eight cores), 68.0 in all, more than CI's budget leaves, so it stays
outside CI.

### Convergence in time step and tolerance

`make convergence` runs the column testbench at typical, vex 1.0 V, once with reltol=1e-4 and
once with a largest step of 0.04 ns, a tenth of CI's each (benches/convergence_reltol.toml and
convergence_step.toml). It has not been run on the current pixel. Its last run was on the pixel
before the sense pull-up was strengthened, when CI's largest step was 0.8 ns and the step run
took 0.08 ns, beside the same run with CI's settings of then:

| Figure | CI (reltol 1e-3, 0.8 ns) | reltol 1e-4 | largest step 0.08 ns |
| --- | --- | --- | --- |
| Code | 28 | 28 | 28 |
| Lone mean dead time | 99.704 ns | 99.671 ns (-0.033%) | 99.711 ns (+0.007%) |
| Lone worst dead time | 99.653 ns | 99.638 ns (-0.015%) | 99.651 ns (-0.002%) |
| Burst frame mean | 98.887 ns | 98.854 ns (-0.033%) | 98.887 ns (0.000%) |
| Staggered frame mean | 99.539 ns | 99.492 ns (-0.047%) | 99.501 ns (-0.038%) |
| Release-to-strobe skew | -0.0372 ns | -0.0372 ns | -0.0371 ns |

Every dead time lies within 0.05% of CI's and the skew within 0.001 ns. The bench SPAD quenches
at the first time point after its current falls below the latching current, so its quench level
follows the time step; the staggered frame, whose pixels fire at different phases of the step,
moves most.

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
| rst_n | input | 1.2 V | column reset, active low; calibration starts at its release. Hold rst_n low for at least 3 us after vdd, vdd_logic and iref have reached their levels: the DAC's reference node and its cascode gate line are charged by iref alone, and a search released sooner ends at a wrong code while done is asserted |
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
| benches/ | ngspice testbenches, the bench SPAD model and benches/codes.spice, the typical calibrated codes at which pixel_match and the stack testbench run (the row listed_code holds the column to them); benches/model/ holds the model's block testbenches and the shortened column |
| thorn_quench/ | dead-time extractor, column post-processing, the calibration model and its testbench, wiring capacitance per net |
| scripts/ | logic testbench, reset test and flow script, each run by signoff; the generators of the layout pictures; floorplan_routes.py, which prints the route table whose loads netlist/column.spice carries |
| signoff/ | sign-off configurations (column, and the drawn dac and pixel stack), signoff/include/column_cells.toml with the drawn cells that the column, the seeds and the crossings share, the locked limits and the pending list |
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

Check the drawn stack (DRC, LVS, extraction, the stack's own rows and its planted fault):

    signoff run signoff/pixel_stack.toml

Run the model against the shortened column at typical, which prints both codes and dead times,
the yield and the count loss:

    signoff sim signoff/column.toml model --corner typical --at vex=1.0 --samples 0

`make layout` draws the dac, the pixel tile and the stack into build/layout/. `make crossings` runs the column, the
dac, the comparator and the rearm testbench once at the supply, temperature and rppd crossings (benches/crossings.toml),
`make seeds` the column with eight mismatch seeds (benches/seeds.toml), `make convergence` the
column at a tenth of CI's reltol and of its largest step, `make startup` the column from zero
supplies at the three corners with rst_n released 3 us after the ramp (benches/startup.toml), and
`make sweep` the model testbench at vex 1.5 V, all outside CI. `make plots` installs matplotlib from PyPI and redraws
doc/plots from the runs of `make test` and `make sweep` (PLOT_RUNS and PLOT_SWEEP name other run
folders).

## Run time

The CI run of `.ci/run` on a fresh clone of commit 35eff63 with an empty HOME, held to two cores
of this machine (taskset), took 99.4 CPU-minutes (5,916 s user and 48 s system, read with GNU
time) and 57.6 minutes, against the 150 CPU-minutes set for it and the 120 aimed at. For part
of the run make seeds and make sweep held the machine's other six cores, so the figure may read
high. The column testbench now takes a 0.4 ns largest step with trapezoidal integration,
where the CI run of commit 3eb5308 took 86.0 CPU-minutes (5,117 s and 43 s) and 44.2 minutes
with a 0.8 ns step and gear. The design review's machine measured 211.9 CPU-minutes (two cores)
for commit 7b4acca, which took 84.9 here, 2.5 times this machine's figure; by that ratio this run
would take about 250 CPU-minutes there, over the limit, which was not measured. The CI run of commit
c311ada, which changes only comments, a test bug's context and documents since 35eff63, ran alone
on all eight cores and took 113.5 CPU-minutes (6,755 s user and 53 s system) and 17.4 minutes,
with the same column figures. The CI run of commit a06e530, which adds only the startup
testbench outside CI and documents, held to two cores (taskset) with the machine otherwise idle,
took 96.0 CPU-minutes (5,716 s user and 47 s system) and 49.5 minutes, with the same column
figures. Split by testbench for the run of commit 35eff63, from the run folders' file times (`run-times`, clock minutes of each run
while two shared the cores):

| Configuration and testbench | Runs | Minutes | Per run |
| --- | --- | --- | --- |
| column: column | 6 | 52.8 | 8.81 |
| column: model | 6 | 22.7 | 3.79 |
| column: pixel_match | 43 | 10.5 | 0.24 |
| column: comparator_offset | 80 | 8.0 | 0.10 |
| column: model_yield | 2 | 2.9 | 1.43 |
| dac: dac | 3 | 2.8 | 0.95 |
| dac: dac_monotonic | 40 | 2.1 | 0.05 |
| pixel_stack: pixel_stack | 6 | 1.4 | 0.23 |
| column: pixel | 6 | 1.4 | 0.23 |
| column: logic_flow | 1 | 1.0 | 0.95 |
| column: rearm | 6 | 0.9 | 0.14 |
| dac: dac_linearity | 1 | 0.8 | 0.83 |
| all | 202 | 107.3 | |

The column configuration's three planted faults took 143 s on the clock. The model testbench
prints its own CPU time: 56 to 98 s for the block testbenches and 118 to 130 s for the shortened
column at each corner and excess level. The six column runs and the six model points are two
thirds of the total; their number is fixed by the specification's corners and both excess
levels, and their length by the calibration's 1.46 us and the frames that the rows read.

Against commit 7b4acca the column testbench costs about 10% more Newton iterations for its
0.8 ns largest step (59,520 against 54,158 at typical, vex 1.0 V, before the wire loads), which
the skew needs, and the landing bridges about 3% more CPU (369.8 against 359.8 s at typical,
vex 1.0 V); comparator_offset stops at its first decision after strobe 21 (0.75% fewer
iterations), and pixel_match and the ramps testbench hold their seven idle pixels as one
instance. Savings that were tried and left out, with their figures, are in doc/failures.rst:
the FSM's clock made in the digital domain (16% of the column's CPU, but the co-simulation then
stepped back in time at strobe edges), fewer flat strobes in comparator_offset (5 to 9%, but one
seed's offset moved by 1.2 mV), and a coarser step, looser tolerances or fewer samples or
corners, which the figures or the specification forbid.

