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
   anode_replica ┴─ pixel (replica), hold = charge ─────────────── inp ┐                        │
   vex ── ladder (rppd, 5 segments) ── tap ─────────────────────── inn ┴─ comparator ─┐         │
                                                                                       │         │
   clk, rst_n ──> calibration FSM (SystemVerilog; d_cosim in simulation) <── level_down ┘
                  code, charge, comp_clk_n, hold ──> kit buffers ──> level_up ──> dac, replica, comparator, pixels
   clear, mask[7:0] ──> kit buffers ──> level_up ──> pixels        pixels ──> level_down ──> hit[7:0]
```

The replica is the ninth instance of the pixel cell. Its mask switch charges the dark replica SPAD
to the full excess bias for one 50 MHz cycle, and then releases it. Exactly five cycles later the
comparator, a PMOS-input StrongARM latch, decides whether the replica anode has already fallen
through the ladder's tap. Seven such decisions, MSB first, set the 7-bit DAC. Pixels and replica
share one bias line, so the code that gives the replica a 100 ns ramp gives every pixel the same
ramp. Release and strobe leave the FSM on the same clock edge and pass through identical level
shifters as the same (falling) transition. The comparator clock is the 50 MHz clock gated to one
strobe per bit, so no idle strobe kicks the replica during its ramp, and the gate stays closed
once the search is done.

Dead time is measured to 20% of the excess bias, but the tap sits at 19.63% of vex (the bottom
ladder segment is 76.2 um against 78 um). The search keeps the largest code whose replica is
still above the tap at the strobe, so the calibrated dead time lies between its target and one
LSB above it, and the comparator settles a fraction of a nanosecond after the strobe edge. The
lower tap shortens the calibrated dead time by 0.46% at every excess bias and resistor corner,
which centres it.

The DAC (15-unit reference diode, 28-unit base leg, binary legs of 1 to 64 units, every unit
with its own cascode) sets 9.4 to 51.8 uA. It is drawn as a common-centroid array with a ring of
dummies (layout/dac.tcl, doc/dac_layout.rst), and every column run simulates its extracted
netlist. The other blocks are simulated from their schematics.

## Results

Each figure below names the testbench and corner that made it and says what it was simulated
from. Column figures come from the column testbench with the extracted DAC array, the other
blocks as schematics and the FSM through d_cosim, without mismatch (`signoff sim
signoff/column.toml column --corner C --at vex=V --samples 0`, one run a corner and excess
level). Matching figures come from 40 fixed-seed mismatch samples at typical in the CI run of
`.ci/run` on a fresh clone, with the extracted DAC array and the other blocks as schematics. DAC
figures come from signoff/dac.toml on the extracted array, and logic figures from the logic
scripts.

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench | From |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Mean pixel dead time after calibration | 95 to 105 ns | 1.0 V | 99.81 ns | 99.67 ns | 99.63 ns | column | extracted DAC |
| | | 2.0 V | 101.77 ns | 100.79 ns | 100.54 ns | column | extracted DAC |
| Calibrated code | | 1.0 V | 29 | 29 | 29 | column | extracted DAC |
| | | 2.0 V | 84 | 85 | 85 | column | extracted DAC |
| Calibration time after reset release | 3000 ns (stretch 2000) | both | 1459.1 ns | 1459.2 ns | 1459.1 ns | column | extracted DAC |
| Latched hits from 20 avalanches | exactly 20 | 1.0 V | 20 | 20 | 20 | column | extracted DAC |
| Hits from the masked pixel | 0 | 1.0 V | 0 | 0 | 0 | column | extracted DAC |
| Static power, all eight pixels masked | 400 uW (typical) | 1.0 V | 187 uW | | | column | extracted DAC |
| | | 2.0 V | 249 uW | | | column | extracted DAC |
| Pixel dead-time sigma against the replica | 4% (stretch 2%) | 1.0 V | 1.61% | | | pixel_match | extracted DAC |
| Comparator offset sigma at the tap | 10 mV | 1.0 V | 5.03 mV | | | comparator_offset | schematic |
| | | 2.0 V | 4.39 mV | | | comparator_offset | schematic |
| Recharge current at code 0 | 10 uA at most | | 9.48 uA | 9.43 uA | 9.53 uA | dac | extracted DAC |
| Recharge current at code 127 | 50 uA at least | | 51.67 uA | 51.51 uA | 51.82 uA | dac | extracted DAC |
| Model against transistors | 3% | both | not built | | | model | |
| FSM testbench failures | 0 | | 0 | | | logic_bench | RTL |
| Outputs unknown after reset | 0 | | 0 | | | logic_reset | RTL |
| Setup slack, slow library, 5% derate | 0 ns or more | | 8.666 ns | | | logic_flow | routed FSM |
| Hold slack, fast library, 5% derate | 0 ns or more | | 0.123 ns | | | logic_flow | routed FSM |
| Routing and antenna violations | 0 | | 0 | | | logic_flow | routed FSM |

The static power row covers the analog column from its supplies in the column testbench (vdd,
vdd_logic and vex, ladder and reference included). The calibration FSM is a digital model in
ngspice, so its power comes from the flow instead: 79 uW at the typical library, 1.2 V, with the
50 MHz clock running and every input still (logic_flow, routed FSM, OpenSTA's report_power). The
two add up to 266 uW at vex 1.0 V and 328 uW at 2.0 V.

The project's own rows:

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench | From |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Burst frame, all seven live pixels within 1 ns, mean dead time | 95 to 105 ns | 1.0 V | 98.61 ns | 98.67 ns | 98.58 ns | column | extracted DAC |
| Staggered frame, six pixels 15 ns apart, mean dead time | 95 to 105 ns | 1.0 V | 99.52 ns | 99.44 ns | 99.26 ns | column | extracted DAC |
| Release-to-strobe skew, less five cycles | ±0.5 ns | 1.0 V | 0.38 ns | 0.39 ns | 0.37 ns | column | extracted DAC |
| | | 2.0 V | 0.06 ns | 0.05 ns | 0.36 ns | column | extracted DAC |
| Hits from seven pixels unmasked mid-frame | 0 | both | 0 | 0 | 0 | column | extracted DAC |
| Pixel against replica at the calibrated code, no mismatch | -0.25 to 1.2% | 2.0 V | 0.68% | 0.24% | 0.75% | pixel_match | extracted DAC |
| Sense inverter trip | 0.3 to 0.8 V | 1.0 V | 0.568 V | 0.680 V | 0.454 V | pixel | schematic |
| Replica hold error against vex, sink current flowing | ±0.2% | both | -0.12 to -0.18% over the corners | | | pixel | schematic |
| DAC worst DNL, no mismatch | 0.5 LSB | | 0.008 LSB | | | dac_linearity | extracted DAC |
| DAC smallest major-carry step, 40 samples | 0 LSB or more | | 0.35 LSB | | | dac_monotonic | extracted DAC |
| DAC error 120 ns after the 64 to 96 step | ±0.5 LSB | | -0.15 LSB | -0.13 LSB | -0.17 LSB | dac | extracted DAC |

The replica anode 1 ns before release, printed by the column testbench, is 0.23% below vex at
1.0 V and 0.16% below at 2.0 V (typical, extracted DAC). At vex 1.0 V the pixel's dead time
lies 1.0 to 1.5% below the replica's at the same code
(pixel_match, no mismatch), because the pixel starts from the quenched level 24 mV below vex.
The DAC without mismatch has an INL of 0.18 LSB (dac_linearity, typical, schematic). Over 40
samples the 63 to 64 carry has a sigma of 0.30 LSB (dac_monotonic, schematic).

The drawn DAC settles more slowly than its schematic. The dac testbench leaves -0.43 LSB 60 ns
after the 64 to 96 step at typical and -0.57 LSB at fast_hot (extracted), against -0.03 LSB on
the schematic, because the wiring of the steered nets loads the summing and dump diodes. The
replica ramps between 80 and 180 ns after each trial code's edge, where the error is -0.15 to
-0.08 LSB. In all six column runs the extracted array gave the same codes as the schematic.

### Crossings

`make crossings` ran the column, the dac and the comparator once at the crossings that the
supply and temperature ranges allow, with the extracted DAC array (benches/crossings.toml,
outside CI, 37.5 CPU-minutes). Every row held:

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
| cells/ | leaf cells as xschem schematics: pixel, dac, comparator, ladder, level_up, level_down |
| layout/ | Magic script that draws the dac |
| netlist/column.spice | the column above the leaf cells, with the FSM as a d_cosim instance |
| rtl/ | calibration FSM, its Icarus testbenches, and its OpenROAD flow settings |
| benches/ | ngspice testbenches and the bench SPAD model |
| thorn_quench/ | dead-time extractor and column post-processing |
| scripts/ | logic testbench, reset test and flow script, each run by signoff; the generator of the layout picture |
| signoff/ | sign-off configurations (column, and the drawn dac), the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | design review, design failures, the dac layout and its picture |

## Use

The project needs ngspice 45 with d_cosim and ivlng, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD-flow-scripts, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command that
judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the column at typical, which prints the calibrated code, the calibration time and the dead times:

    make all && signoff sim signoff/column.toml column --corner typical --at vex=1.0 --samples 0

Run the tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what the tests need and runs `make test` on a fresh clone.

`make layout` draws the dac into build/layout/dac.gds, and `make plots` redraws its picture in
doc/plots. `make crossings` runs the column, the dac and the comparator once at the supply,
temperature and rppd crossings (benches/crossings.toml, outside CI).

## Run time

CPU time of one column run with the extracted DAC array (one thread, KLU, read with
/usr/bin/time from the runs in the results table):

| Corner | vex 1.0 V (3.5 us) | vex 2.0 V (3.1 us) |
| --- | --- | --- |
| typical | 9.7 min | 8.7 min |
| slow_cold | 9.8 min | 8.6 min |
| fast_hot | 9.5 min | 8.5 min |

The slowest column run is within two thirds of its 30-minute limit. The CI run of `.ci/run` on a
fresh clone with an empty HOME took 119 CPU-minutes and 19 minutes on 8 cores. Its one-thread testbench
runs took (wall time of each, read from the run folders) 60 minutes for the six column runs, 26 for pixel_match
(43 runs), 14 for comparator_offset (80 samples), 7.8 for the dac testbench at three corners,
5.5 for dac_monotonic (40 samples on the extracted array), 2.2 for dac_linearity, 1.6 for the
pixel testbench and 0.6 for the planted faults. The flow took about 4.5 CPU-minutes. CPU time of
the same runs varied by up to a fifth between CI runs on this machine. The operating points of
dac_linearity and dac_monotonic start from a .nodeset that spares each its gmin stepping (122 s
and 8 s a run on the extracted array, typical).
