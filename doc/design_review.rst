Design review
=============

The plan of the column was reviewed before design work by reviewers who saw only the
requirements and the plan, working concrete cases by hand calculation with the kit's device
data. A second reading of the plan and the specification added the cases R1 and R2. The
table gives each failing case, its severity, the fix, and the run that covers it with its
result where it has run. A second round read the plan's extension to every leaf drawn and to
the dead-time modes, by hand calculation against the landed project, and found S1 to S5; S6
came from reading the calibration sequence against the references. A third round read the
plan's 32-pixel column and its hot-pixel search by hand calculation, with the kit's oxide
thickness and the extracted tile's figures, and found T1 to T5. Results of DR1 to R2 come
from runs before the pixel was drawn, with the extracted DAC array of its first drawing and the
other blocks as schematics. Results of S2 to S5 come from the CI run of ``.ci/run`` on the
drawn pixel tiles and the DAC with one-finger switches, both extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Typical, vex 2.0 V, code 78. A DAC whose legs carry the full recharge current costs
       about 115 uW more than planned, and the column total reaches 400 uW.
     - breaks static_power
     - DAC core at half scale into a 1:2 PMOS mirror and a master diode. The legs now steer
       their current rather than switch it (see DR9), which costs about 34 uW at code 78.
     - static_power row of the column testbench (187 uW at vex 1.0 V and 249 uW at
       2.0 V, typical); vdd current of the dac testbench at codes 0, 78 and 127
   * - DR2
     - Vex 1.0 V. The sink leaves deep triode at the avalanche and pushes its channel
       charge and Cgd vex into the shared bias line, which every sink draws again. A lone
       pixel loses about 1%, and seven pixels firing together lose about 6%.
     - costs margin, breaks the main figure in bursts
     - Sink at Vov 0.25 to 0.37 V with W L of 16 um2; the replica rests at 0 V and is
       charged by a one-cycle pulse ending at release; busy masks every pixel during the
       search; the burst figure is printed.
     - pixel testbench (kick 6.9 fC at vex 1.0 V, 11.3 fC at 2.0 V); column testbench,
       burst frame with all seven live pixels within 1 ns (98.61 ns against 99.81 ns for
       lone pixels, typical); pixel_match without mismatch (pixel 1.02% below the replica
       at vex 1.0 V and 0.68% above at 2.0 V, typical)
   * - DR3
     - Slow_cold, vex 2.0 V. Release by a falling charge and strobe by a rising clock make
       two level shifters switch in opposite directions, and the slow edge trails by 1 to
       2 ns.
     - costs 1 to 2% of margin
     - Release (hold falling) and strobe (clk_n falling) leave the FSM on the same clock
       edge and pass through identical level_up cells as the same transition; the
       switch's PMOS gate comes from a local inverter.
     - release_skew row of the column testbench: 0.05 to 0.39 ns at the three corners
       and both excess levels, against 0.5 ns; level_up mismatch spread at the hardest
       crossing gives about 38 ps between two cells
   * - DR4
     - ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V. The level shifter's input NMOS has about
       0.2 V of overdrive while its keeper is strongest, so a shifter sized for slow_cold
       alone stops switching.
     - breaks every row at a required crossing
     - Pull-down at least three times the keeper there, with mismatch.
     - level_up testbench at that crossing, 40 samples: weakest ratio 5.49, every sample
       switched
   * - DR5
     - CI on 2 cores: six column runs, six model runs that repeat the column, and mismatch
       runs add up to more than the 120 minutes allowed.
     - breaks CI
     - The 20-hit sequence runs at vex 1.0 V only, the 2.0 V run ends after the lone-pixel
       frames, and faults aim at short testbenches.
     - CPU time of each run, read from its log and recorded in the README. The model runs
       a shortened column with one pixel slice, 6 CPU-minutes a corner and excess level, and
       the CI runs took 184 and 191 CPU-minutes and 31 to 34 minutes on 8 cores (doc/failures.rst)
   * - DR6
     - Vex 1.0 V, comparator offset at +1 sigma of the first plan (6.7 mV): every pixel
       moves 0.84%, which on top of the systematic terms misses 5%.
     - costs yield
     - Signed budget with random terms apart; input pair of 8 um2 per side.
     - comparator_offset row (sigma 5.0 mV at vex 1.0 V and 4.4 mV at 2.0 V, 40 samples);
       the model's calibration yield with offset sigma 3.3 to 5.0 mV from 16 comparators:
       99.87% or more of 10,000 columns within 95 to 105 ns at every corner (model_yield
       row at typical)
   * - DR7
     - A masked pixel at vex 1.0 V unmasked mid-frame without an avalanche. Its anode
       falls through the sense threshold while the mask that gated the set path has
       lifted, so a false hit is latched.
     - minor now, serious for hot-pixel masking
     - mask, clear and busy act only through the hit flip-flop's asynchronous clear.
     - pixel testbench (hit after unmask 0 at every corner); unmask_hits row of the column
       testbench, which unmasks seven pixels mid-frame and counts their hits in that frame
       and the next (0 at every corner and both excess levels)
   * - DR8
     - Typical, vex 2.0 V, replica held within 0.5% of vex: the calibrated dead time is
       1.5% long.
     - minor
     - Hold the replica within 0.2% of vex; start level in the signed budget.
     - replica_hold row of the pixel testbench (-0.12% to -0.18% at the three corners);
       the column testbench prints the replica anode 1 ns before each release (-0.23% at
       vex 1.0 V and -0.16% at 2.0 V, typical), where the comparator input and the
       calibrated current load it a little more
   * - DR9
     - The DAC's series switches move unit gate charge at every code step, and the
       reference line recovers with a time constant near 150 ns, so the search decides on
       a current 6 to 9 LSB off 60 ns after the step.
     - breaks calibration
     - Current-steering legs with a dump diode equal to the summing diode, and a cascode
       gate line with a branch of its own.
     - dac testbench: on the schematic every step of the search is within 0.064 LSB 60 ns
       after the edge at all three corners. On the drawn array the 64 to 96 step leaves
       -0.43 LSB at 60 ns and -0.15 LSB at 120 ns (typical), because the wiring of the
       steered nets loads the summing and dump diodes; the dac_settling row holds the error
       at 120 ns within 0.5 LSB, and the column chose the same codes as on the schematic
   * - R1
     - Vex 1.0 V, seven pixels firing together. Each ramp takes six extra kicks from the
       shared bias line, so a burst can shorten the dead time by several percent, while
       the dead_time row measures lone pixels only.
     - can break the main figure in bursts
     - The kick is smaller than estimated (6.9 fC a hit at vex 1.0 V), and the master
       diode holds the line, so no change was needed. The burst and staggered frames' mean
       dead times are held to 95 to 105 ns as rows of the project's own configuration.
     - burst_dead_time and staggered_dead_time rows of the column testbench: 98.61 and
       99.52 ns at typical, 98.67 and 99.44 ns at slow_cold, 98.58 and 99.26 ns at
       fast_hot
   * - R2
     - Typical, vex 2.0 V, no hits, several pixels masked. In the plan a masked pixel's
       sink draws its current from vex through the mask switch, 73 uW each, so three
       masked pixels break the 400 uW limit.
     - breaks static_power for most mask settings
     - mask alone switches the pixel's sink gate from the bias line to ground (busy and
       charge leave it on); the replica has the same switch, always on.
     - static_power row, measured with all eight pixels masked and the comparator clock
       stopped: 187 uW (vex 1.0 V) and 249 uW (vex 2.0 V) at typical
   * - S1
     - dt_sel read as a signed two-bit number holds -2 to +1, so (5 + dt_sel) x 20 ns gives 60
       to 120 ns rather than 80 to 140 ns; at 60 ns and vex 2.0 V the search needs 63 uA and
       saturates at code 127 (about 75 ns, +25%).
     - breaks the 140 ns setting
     - A table of strobe cycles (00 to 5, 01 to 6, 10 to 7, 11 to 4).
     - open: the dead-time settings and recalibration are not built yet
   * - S2
     - Eleven identical tiles with the dummy gates tied inside: the replica carries its
       dummies as well as the comparator's input devices and its route to the comparator, 26
       to 50 fF more than a live anode, and every pixel runs 1.5 to 2% short.
     - costs 2% of margin
     - The dummy gates leave the tile and are tied outside it, to the anode in a live tile and
       to vdd in the replica's; the replica's total anode load, route included, within 5 fF of
       a live anode's.
     - stack extraction: a live anode carries 37.34 fF of wiring, the replica 29.55
       fF; with strap, route and the comparator's input wiring the replica's anode is
       4.1 fF below a live anode's; stack_match rows and dead_time_match on the
       extracted tiles (README)
   * - S3
     - A stack drawn as the only leaf can only be simulated whole, so the shortened column,
       pixel_match and the modes' short column would run on a bare pixel schematic.
     - two specification rows on an unloaded schematic
     - The tile is the column's leaf, with its rails across it so that abutted tiles are the
       stack, which has its own configuration.
     - signoff/column.toml gives the pixel its layout, so every testbench of the column
       simulates the extracted tile; signoff/pixel_stack.toml checks the stack (DRC, LVS,
       extraction, two rows, a planted layout fault)
   * - S4
     - During a search busy holds every live anode at vex with its sink on, so up to 0.4 mA
       flows in vss and vex; 1 mV of vss rise at the replica tile lowers its current by 0.6
       to 0.8%, which no capacitance-only extraction shows.
     - costs 0.6% of margin, untested
     - Each live sink follows its hold (mask or busy), so only the replica's sink conducts
       during a search; the mask level shifters are gone. This replaces the fix of R2, where
       mask alone switched the sink. The rails' drop to the replica tile is calculated from
       the drawn widths.
     - column testbench, live pixels unmasked through calibration: vex draws 17.9 to 18.9 uA at vex 1.0 V and 36.2 to 38.0 uA at 2.0 V
       during the search, the ladder and the replica's charge alone; rail drop with one sink at
       51.8 uA, 0.083 mV (vss) and 0.109 mV (vex) at typical, 0.122 and 0.160 mV at 135
       mohm/sq and 85 C (doc/pixel_layout.rst)
   * - S5
     - CI at 120 CPU-minutes with every leaf extracted: extracted tiles, the other leaves, the
       modes' rows and five more configurations put the sum near 230 to 280 CPU-minutes,
       against 208 at the review.
     - breaks the CI budget
     - 150 CPU-minutes as the limit and 120 as the aim, each saving measured before it
       counts: one-finger DAC switches, no mask level shifters, fewer pixel fingers,
       pixel_match and comparator_offset trimmed to what their figures read, the DAC
       testbench's codes held 0.75 us.
     - met on this machine: the CI run of commit 35eff63 took 99.4 CPU-minutes on two cores
       of the machine where commit 7b4acca took 84.9; the review's machine took 211.9 for
       7b4acca, so about 250 would be expected there, over the limit, not measured.
   * - S6
     - A dark count of the replica during a ramp turns that decision into a keep; a false keep
       of bit 6 at vex 1.0 V ends the search at code 64 (about 62 ns).
     - breaks the main figure in a share of calibrations
     - A kept bit is confirmed, or the result checked and the search repeated, and a search
       that could not be confirmed is flagged.
     - open: not built yet
   * - T1
     - A burst of all 32 pixels within 1 ns at vex 2.0 V, code 81, puts 0.32 pC on about
       1.9 pF of sink gates and lifts the bias line by about 170 mV. A class-A driver with a
       10 uA tail slews for 25 ns, and every pixel runs about 15% short. When busy falls, 32
       sink gates held at vss take about 1 pC from the line, so the first hits after done run
       long.
     - breaks the burst row, leaves the column unready after done
     - A bias driver whose shunt device sinks at least 0.3 mA when the line rises, stable with
       the replica's gate alone and with all 33 gates; done rises 8 cycles after busy falls.
     - open: the bias driver is not built yet
   * - T2
     - 85 C, ordinary pixels at 1e5 counts per second: a fixed threshold of 8 counts in 2^10
       frames masks an ordinary pixel with probability 0.99, so every search fills its mask
       list with good pixels.
     - breaks the hot-pixel search when warm
     - The search window closes once the live pixels have counted 1.5 counts a pixel, or at
       its longest; a pixel at 8 counts by then is hot.
     - open: the hot-pixel search is not built yet
   * - T3
     - The 32-pixel column at typical holds about 3,000 devices over 4.7 us, about 31
       CPU-minutes a run, on top of a CI already near its limit.
     - breaks the CI budget
     - The whole 32-pixel column runs in a make target at three corners; CI holds the burst
       row on a short testbench of under 0.5 us.
     - open: the 32-pixel column is not built yet
   * - T4
     - Typical, the column idle after done with the clock running: the search adds 40
       flip-flops for eight pixels and 160 for 32, 0.1 to 0.7 mW that no row sees, on top of
       the FSM's 79 uW.
     - breaks the power budget, unseen
     - The search's flip-flops are clocked through the kit's integrated clock gate only
       during a search, and the FSM's idle power becomes a row of the flow.
     - open: the search and its clock gate are not built yet
   * - T5
     - A burst of 32 at code 127: a sink copies the master diode's gate, so its error is its
       source's rise against the master diode's source. A feed like the stack of eleven's
       adds 1.4 to 2.1 mV, -0.6 to -0.9% on the pixels near the replica, which a
       capacitance-only extraction cannot show.
     - costs most of the burst row's margin, unseen
     - The master diode's source reaches the top-metal strap at the replica's tile on a line
       of its own; the drop under a burst at code 127 is calculated from the drawn widths.
     - open: the 32-pixel column and its rails are not drawn yet
   * - U1
     - Typical, vex 2.0 V: a second avalanche 104 ns after the first is lost; the
       flip-flop arms at 121 ns.
     - breaks hits after the dead time
     - M12 0.3/1.5 um behind a switch on hold
     - rearm rows, every corner
   * - U2
     - Typical, vex 1.0 V, rst_n released 400 ns after power-up: code 96, dead time 46.7 ns.
     - breaks the main figure after power-up
     - rst_n held low 3 us after power-up, stated in datasheet and README
     - startup rows, make startup
