DAC layout
==========

The cell ``dac`` (recharge DAC and its mirror bank) is drawn by ``layout/dac.tcl``, a Magic script
that places the kit's device generators (``sg13g2::sg13_hv_nmos`` and ``sg13g2::sg13_hv_pmos``
through ``magic::gencell_makecell``) and lays straight straps between them. ``make layout``
writes ``build/layout/dac.gds``; ``make plots`` draws ``doc/plots/dac_array.png`` from it with
``scripts/dac_array_png.py``. ``cells/dac.sch`` is the LVS reference and is drawn as it stands:
every unit and its cascode is a device of its own, and every steering switch (M7 included) is
one finger of 1u/0.45u, as in the schematic.

.. image:: plots/dac_array.png

Floorplan
---------

From the bottom up (the whole cell is about 167 um by 68 um):

* The unit array: 19 rows by 13 columns of sites at 12.6 um by 1.9 um. A site holds one unit
  (0.5u/8u) and, for the steered legs and the stack, the unit's cascode (0.5u/2u) beside it with
  its diffusion level with the unit's; the mid node between them is a short Metal1 bar of its own.
  The outer ring of sites holds one dummy unit each (gate, source and drain on vss), 60 in all.
  A row of substrate taps runs under every row of sites and above the top one, joined by a tap
  column at each side.
* The buses, above the array.
* Row A: the sum-side switches of legs 6 to 0 and the base leg's M7 (gate on vdd), in slices
  4.33 um apart that end just left of the sum column, which keeps the sum and dump rails short.
  Row B: the dump-side switches of legs 6 to 0, each above its sum-side switch. Above them,
  each leg's local inverter (PMOS 2u/0.45u over NMOS 1u/0.45u) at the left of its switches, and
  the vdd tap rail.
* The PMOS block above the inverters, sharing their well and tap rail: the 1:2 mirror (M52, M53)
  and the dump diode (M55) interdigitated between two end dummies, then M3 and M4. M54, the
  master diode that drives bias, sits beside the block on the right-hand tap column.

Placement map
-------------

The core is 17 rows by 11 columns (rows listed from the top, as in the script's ``map`` table):

.. code-block:: text

   5 B C 5 6 B 6 B 5 4 6
   6 S 6 3 6 R 5 6 5 6 B
   4 6 5 6 4 R 4 2 S R 6
   B R 6 B 6 B 6 5 6 C 3
   6 R 1 6 3 6 R 4 6 5 6
   6 2 6 5 B 6 C 6 5 S B
   4 5 3 6 S 6 B 5 B 6 R
   B 6 5 6 4 D 6 B 4 5 6
   5 C 6 B 5 0 5 B 6 C 5
   6 5 4 B 6 R 4 6 5 6 B
   R 6 B 5 B 6 S 6 3 5 4
   B S 5 6 C 6 B 5 6 2 6
   6 5 6 4 R 6 3 6 1 R 6
   3 C 6 5 6 B 6 B 6 R B
   6 R S 2 4 R 4 6 5 6 4
   B 6 5 6 5 R 6 3 6 S 6
   6 4 5 B 6 B 6 5 C B 5

R: reference diode (15 units). C: copy (8). S: stack diode with its cascode diode (8). B: base
leg (28). 0 to 6: binary leg k (2^k). D: a dummy unit.

What matches what, and why
--------------------------

* Every leg is point-symmetric about the centre site: a unit at (row, column) has a unit of the
  same leg at the mirrored site. A linear gradient of threshold or oxide across the array then
  cancels within each leg, and the ratio of every leg to the reference diode (the current that
  the whole DAC copies) holds. Leg 0, a single unit, takes the centre.
* 187 sites hold 186 units, and two legs (the reference's 15 and leg 0's 1) are odd, so point
  symmetry leaves one site over. The reference's fifteenth unit sits just below the centre and a
  dummy just above it; the reference's centroid is 0.13 um below the centre, which moves every
  leg's current by the same factor. Every other leg's centroid is at the centre.
* The pairs were dealt to the legs so that each leg's units spread over the whole array: each
  leg's rms distance from the centre is within 4% of the array's (39.8 um in x, 9.3 um in
  y), leg 1's two units excepted, so a quadratic gradient also moves the legs alike.
* The copy (C) and the stack (S) sit in the same array, so the cascode line that they set follows
  the units' own threshold, and the copy's 8:15 ratio to the reference matches like the legs.
* The reference and copy sites leave the cascode slot empty. Each unit has a diffusion of its own
  with the same contacts at the same distance from its gate, so the empty slot changes nothing
  that the unit's model sees.
* The ring of dummies gives the outer units the same neighbours as the inner ones. The 60 ring
  dummies and the one inside cost 61 of the 453 transistors of the extracted netlist.
* The PMOS mirror row is ``dummy M53 M52 M55 M53 M53 M55 M52 M53 dummy``: M52 (the summing
  diode) and M53 (its 1:2 copy into the master diode) share one centroid, so the 1:2 ratio that
  sets the sink current holds under a gradient, and the dump diode M55 sits between them so that
  both mirror devices see the same neighbours.
* The steering switches sit outside the array: they carry no matching, only switching. Each
  unit's own cascode keeps the switch's drop off the unit, so a switch need not scale with its
  leg and only has to leave the cascode saturated. The headroom is smallest at slow_cold, where
  leg 6's switch drops 49 mV at code 127 and its cascode keeps 0.62 V against the 0.11 V that it
  needs (operating point of the schematic with the dac testbench's sinks). The drop of every
  switch is written beside it in the schematic.

Wiring and shielding
--------------------

The steered nets move with every code, because each leg's switch node follows the summing or
the dump diode. The routing is layered so that they never run beside iref or the cascode line:

* Metal1: the units' gate strips joined along each row (iref), bridged in Metal2 over the stack
  units and the dummy, whose gates are on other nets; the vss tap rows.
* Metal2: the cascodes' gate line of each row (cascode), joined by a Metal3 spine in the
  right-hand ring column; the iref spine in the left-hand one.
* Metal3: a vss sheet over every core row, with a hole around each site's output via.
* Metal4: each site's output stub, above the sheet, to its net's track.
* Metal5: ten tracks over each core column, one for each of copy, stack, steer_base and
  steer_0 to steer_6, spread 1.26 um apart over the whole site.
* Metal4 buses above the array, 1.2 um apart, join each net's tracks; the steering rows reach
  them with Metal3 columns.

Extracted figures
-----------------

Figures of the extracted netlist that signoff writes for every simulation of the drawn dac (the
pex item of ``signoff run signoff/dac.toml``, or ``signoff extract signoff/dac.toml dac``; Magic,
capacitance only), from the layout as committed. Wiring capacitance is the sum of Magic's
capacitors on the net, to the substrate and to every other net:

=========  ============  =========  ===============================================
Net        Wiring (fF)   To vss     Largest couplings
=========  ============  =========  ===============================================
bias       13.8          4.8        sum 4.3, dump 1.9, vdd 1.6
iref       738           623        cascode 72, stack 5.6, steer_6 3.8, steer_5 1.9
cascode    406           297        iref 72, steer_6 11.0, steer_5 5.5, steer_base 4.7
sum        22.4          3.3        vdd 9.2, bias 4.3, dump 0.8
dump       14.0          3.9        vdd 3.8, bias 1.9, sum 0.8
=========  ============  =========  ===============================================

Most of iref's load is the Metal1 gate lines under the vss sheet; it is static, since every unit
conducts at every code. bias is the dac's own part of that net; the column adds its sinks and
wiring. All the steered nets together couple 9.6 fF into iref and 26.6 fF into the cascode line.
The steered nets carry 12 fF (steer_0) to 106 fF (steer_6) each.

The dac testbench on the extracted netlist (dac row of ``signoff run signoff/dac.toml``, one
corner a run) gives the range and the error in LSB after the code edge of the steps 64 to 96 and
0 to 64:

==========  ===========  =============  ===============  ================  ==============
Corner      Code 0 (uA)  Code 127 (uA)  64 to 96, 60 ns  64 to 96, 120 ns  0 to 64, 60 ns
==========  ===========  =============  ===============  ================  ==============
typical     9.477        51.670         -0.18            -0.10             0.13
slow_cold   9.426        51.505         -0.18            -0.09             0.13
fast_hot    9.524        51.822         -0.18            -0.10             0.11
==========  ===========  =============  ===============  ================  ==============

Both range rows hold at every corner. The settling is slower than the schematic's (-0.01 LSB
60 ns after the 64 to 96 step, ``signoff sim signoff/dac.toml dac --schematic``, typical),
because of the wiring capacitance that the extracted netlist adds. The error of the 64 to 96
step falls to -0.06 LSB by 180 ns (typical), and the other steps of the testbench leave at most
0.13 LSB at 60 ns (0 to 64, slow_cold).

The extracted netlist holds 453 transistors against the schematic's 384 instances: 186 units,
163 cascodes, 61 dummies, 15 steering switches, M54's 2 fingers, 14 in the inverters and 12 PMOS
in the mirror block.
