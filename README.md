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

RESULTS_TABLE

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

RUNTIME_TABLE
