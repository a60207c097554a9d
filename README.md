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
through the tap at 20% of the excess bias. Seven such decisions, MSB first, set the 7-bit DAC.
Pixels and replica share one bias line, so the code that gives the replica a 100 ns ramp gives
every pixel the same ramp. Release and strobe leave the FSM on the same clock edge and pass
through identical level shifters as the same (falling) transition. The comparator clock is the
50 MHz clock gated to one strobe per bit, so no idle strobe kicks the replica during its ramp, and
the gate stays closed once the search is done.

## Results

Each figure below comes from the named testbench and corner and says what it was simulated from.
Nothing has been drawn or extracted yet: every figure is from the schematic.

The main figure is met at every corner on the schematic. The table gives each row of the
specification with its figure at typical, slow_cold and fast_hot, as the CI run of
`signoff run signoff/column.toml` on a fresh clone printed them (its spec/table.md). Column
figures are from the schematic with the FSM through d_cosim and no mismatch, matching figures
from the named testbench with 40 fixed-seed mismatch samples at typical (schematic), and logic
figures from the logic scripts. The same figures came out of `signoff sim` runs of each corner
before that run.

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench |
| --- | --- | --- | --- | --- | --- | --- |
| Mean pixel dead time after calibration | 95 to 105 ns | 1.0 V | 100.05 ns | 102.06 ns | 100.04 ns | column |
| | | 2.0 V | 103.22 ns | 103.05 ns | 102.93 ns | column |
| Calibrated code | | 1.0 V | 30 | 29 | 30 | column |
| | | 2.0 V | 88 | 88 | 88 | column |
| Calibration time after reset release | 3000 ns (stretch 2000) | both | 1459.1 ns | 1459.2 ns | 1459.1 ns | column |
| Latched hits from 20 avalanches | exactly 20 | 1.0 V | 20 | 20 | 20 | column |
| Hits from the masked pixel | 0 | 1.0 V | 0 | 0 | 0 | column |
| Static power, all eight pixels masked | 400 uW (typical) | 1.0 V | 183 uW | | | column |
| | | 2.0 V | 244 uW | | | column |
| Pixel dead-time sigma against the replica | 4% (stretch 2%) | 1.0 V | 1.82% | | | pixel_match |
| Comparator offset sigma at the tap | 10 mV | 1.0 V | 5.03 mV | | | comparator_offset |
| | | 2.0 V | 4.33 mV | | | comparator_offset |
| Model against transistors | 3% | both | not built | | | model |
| FSM testbench failures | 0 | | 0 | | | logic_bench |
| Outputs unknown after reset | 0 | | 0 | | | logic_reset |
| Setup slack, slow library, 5% derate | 0 ns or more | | 8.666 ns | | | logic_flow |
| Hold slack, fast library, 5% derate | 0 ns or more | | 0.123 ns | | | logic_flow |
| Routing and antenna violations | 0 | | 0 | | | logic_flow |

The project's own rows, from the design review:

| Row | Limit | vex | typical | slow_cold | fast_hot | Testbench |
| --- | --- | --- | --- | --- | --- | --- |
| Burst frame, all seven live pixels within 1 ns, mean dead time | 95 to 105 ns | 1.0 V | 99.45 ns | 101.06 ns | 99.45 ns | column |
| Staggered frame, six pixels 15 ns apart, mean dead time | 95 to 105 ns | 1.0 V | 100.17 ns | 101.86 ns | 100.14 ns | column |
| Release-to-strobe skew, less five cycles | ±0.5 ns | 1.0 V | 0.38 ns | 0.39 ns | 0.37 ns | column |
| | | 2.0 V | 0.30 ns | 0.13 ns | 0.23 ns | column |
| Hits from seven pixels unmasked mid-frame | 0 | both | 0 | 0 | 0 | column |
| Sense inverter trip | 0.3 to 0.8 V | 1.0 V | 0.568 V | 0.680 V | 0.454 V | pixel |
| Replica hold error against vex, sink current flowing | ±0.2% | 1.0 V | -0.13% | -0.14% | -0.12% | pixel |
| | | 2.0 V | -0.14% | -0.18% | -0.12% | pixel |

The replica anode 1 ns before release, printed by the column testbench, is 0.22% below vex at
1.0 V and 0.16% below at 2.0 V (typical). Without mismatch the pixel's dead time lies 0.05%
above the replica's ramp at the typical calibrated code (pixel_match, `--samples 0`). The pixel testbench's hit, clear, mask and unmask
checks pass at every corner and both excess levels. The DAC legs are drawn as one device each,
with m equal to the unit count, so they share one mismatch draw. The schematic therefore shows
no DNL, and the matching rows see the DAC only through its common bias line, which pixel and
replica share.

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
| netlist/column.spice | the column above the leaf cells, with the FSM as a d_cosim instance |
| rtl/ | calibration FSM, its Icarus testbenches, and its OpenROAD flow settings |
| benches/ | ngspice testbenches and the bench SPAD model |
| thorn_quench/ | dead-time extractor and column post-processing |
| scripts/ | logic testbench, reset test and flow script, each run by signoff |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | design review and design failures |

## Use

The project needs ngspice 45 with d_cosim and ivlng, xschem, Icarus Verilog, Yosys, OpenROAD-flow-scripts,
the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command that
judges every figure against the specification. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Run the column at typical, which prints the calibrated code, the calibration time and the dead times:

    make all && signoff sim signoff/column.toml column --corner typical --at vex=1.0 --samples 0

Run the tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what the tests need and runs `make test` on a fresh clone.

## Run time

CPU time of one column run (one thread, read from the runs above with /usr/bin/time):

| Corner | vex 1.0 V (3.5 us) | vex 2.0 V (3.1 us) |
| --- | --- | --- |
| typical | 10.7 min | 9.6 min |
| slow_cold | 17.9 min | 16.1 min |
| fast_hot | 10.7 min | 9.4 min |

Every column run is over the plan's budget of 5 CPU-minutes at vex 1.0 V (doc/failures.rst
gives the cause). The six column runs take about 74 CPU-minutes. The other testbenches add
about 27 CPU-minutes for the comparator offset (80 samples), 15 for pixel_match (40 samples),
3 for the pixel testbench, 2.5 for the flow and 2 for the planted faults. The CI run on a fresh
clone (`.ci/run`, 8 cores) took 117 CPU-minutes and 19 minutes, within the 150 CPU-minutes
budgeted; on 2 cores that is about an hour.
