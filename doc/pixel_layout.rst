Pixel layout
============

The pixel is drawn as a tile (cell ``pixel``), and eleven abutted tiles are the stack (cell
``pixel_stack``). Both are drawn by ``layout/pixel.tcl``, a Magic script that places the kit's
device generators (``sg13g2::sg13_hv_nmos`` and ``sg13g2::sg13_hv_pmos`` through
``magic::gencell_makecell``) and lays straight straps between them. ``make layout`` writes
``build/layout/pixel.gds`` and ``build/layout/pixel_stack.gds``, and ``make plots`` draws
``doc/plots/pixel_tile.png`` and ``doc/plots/pixel_stack.png`` from them with
``scripts/pixel_png.py``.

``cells/pixel.sch`` is the tile's LVS reference. Its layout key in ``signoff/column.toml`` makes
every testbench of the column simulate the extracted tile, so a short testbench can still use one
pixel and the replica. ``cells/pixel_stack.sch``, eleven instances of ``cells/pixel.sym``, is the
stack's reference, and ``signoff/pixel_stack.toml`` checks the assembled stack.

Tile
----

.. image:: plots/pixel_tile.png

The tile is 5.3 um wide (the pitch) and 109.46 um high, 580 um2. The pitch is set by the widest
devices: the sink M1 and the comparator-input dummies M6 and M41, each two fingers of 2 um length
(5.06 um of diffusion), and the switch pair M8 and M39 side by side in the vex well (4.96 um).
Every well runs on across the tile's sides into the next tile's, so no well enclosure is spent at
the sides, and the diffusion of neighbouring tiles keeps 0.21 um apart. The picture shows the
tile in three lengths, the anode edge at the bottom of the first.

From the anode edge up, the tile holds:

=================  =====================  =================================================
y (um)             Band                   Devices
=================  =====================  =================================================
0 to 22.7          vdd well               M12 above its supply switch M42 (gate on the hold
                                          bar), both turned, M41 and M6, turned, and M9
23.3 to 23.6       substrate tie (vss)
24.1 to 34.1       switch row             M40, M11 and M7, gate contacts on top
35.3 to 35.6       vex tie
36.2 to 64.2       vex well               M8 (three fingers of 28 um), M39 (two of 25 um)
64.6 to 66.2       vex rail
67.5 to 69.5       main vss rail
69.9 to 73.9       sink                   M1
74.7 to 80.7       sink switch row        M3, M2 and M10, under the bias rail
81.6 to 108.5      five logic rows        gate pairs, an n and a p device on one gate
108.5 to 109.5     vdd tie, well edge
=================  =====================  =================================================

From the bottom, the logic rows hold the inverters of sink_on, sense_n and sense, then the nor of
hold and clear with the master latch's inverter, the master latch, the slave latch, and last the
slave latch's reset pair with the output inverter. Each row shares its tie with the next, so the
rows alternate between an n device below and a p device below.

Ports
-----

Every port is labelled on metal in the top cell.

=======  ======  ===============================================================================
Port     Layer   Where
=======  ======  ===============================================================================
vdd      Metal1  tie rails at the anode edge and in the logic rows, joined by a Metal3 trunk
vss      Metal1  the main rail under the sink (2.0 um wide) and four tie rails, joined likewise
vex      Metal1  the rail over the vex well (1.6 um wide) and the tie below the switch's gates
bias     Metal4  a 0.4 um rail over the sink switch row
clear    Metal4  a 0.4 um rail over the nor's row
anode    Metal3  anode edge, x = 2.24 um
dummy    Metal3  anode edge, x = 4.985 um
hold     Metal3  top edge, x = 4.5 um
sink_on  Metal3  top edge, x = 2.65 um
hit      Metal3  top edge, x = 3.3 um
=======  ======  ===============================================================================

The rails run straight across the tile, so abutted tiles join them. Vertical nets run in Metal3
trunks, short horizontal connections in Metal2.

Fingers
-------

Magic extracts every finger as a device of its own, so the tile's devices carry as few fingers as
its pitch allows. The fingers were cut in ``cells/pixel.sch`` with every W and L kept: M7 from 4
to 2, M8 from 7 to 3, M39 from 4 to 2, M40 from 4 to 1, and M9, M10 and M11 from 2 to 1. M1 keeps
two fingers as a copy of the DAC's master diode, and M6 and M41 keep two as copies of the
comparator's input and kick-cancel devices. The extracted tile holds 49 devices, against the
schematic's 42 and the 62 fingers before the cut (``signoff extract signoff/column.toml pixel``).

Stack
-----

.. image:: plots/pixel_stack.png

Eleven tiles stand in one row in one orientation: a dummy tile, live pixels 0 to 3, the replica
(outlined), live pixels 4 to 7 and a dummy tile. The stack is 58.3 um wide and 111.46 um high,
the anode straps included. Its top cell draws only straps, ties and labels:

* every anode leaves the anode edge by the same strap, 2.0 um of 0.2 um Metal3, labelled at its
  end (anode0 to anode3, anode_replica, anode4 to anode7)
* a live tile's dummy node is joined to its own anode by a Metal2 bar 0.6 um below the edge
* the replica's dummy node is tied to the vdd rail at the anode edge, and its sink_on to the vdd
  tie at the top
* a dummy tile's anode is tied to the vex rail, its hold to vdd, its sink_on to vss and its dummy
  node to its anode, so that its switch holds the anode at vex and its sink stays off

The stack's ports are vdd, vss, vex, bias and clear, anode0 to anode7 and anode_replica, hold0 to
hold7 and hold_replica, sink_on0 to sink_on7, and hit0 to hit7 and hit_replica. The replica's
sink_on is tied inside, and the rails are labelled at the stack's left end.

What matches what, and why
--------------------------

* Every tile draws the sink M1 and its gate switch M2 and M3 in the same place and orientation,
  and no tile is mirrored, so every sink has the same surroundings and the sinks differ only by
  their place along the stack.
* A dummy tile at each end gives the end pixels 0 and 7 the same neighbours as the inner ones.
  The stack testbench finds the end pixel and the pixel beside the replica within 0.01% of each
  other at every corner.
* The comparator-input dummies' gates leave the tile, so a live tile ties them to its anode in
  the stack's top cell and the replica ties them to vdd. The replica's anode then carries the
  comparator's input devices in their place, and no tile carries both.
* The bias rail runs over the sink switch row, 1.1 um beyond the top of the sink's drain stripe,
  the nearest anode metal. The anode's coupling to bias is 0.011 fF in every tile, and its coupling to the sink's
  gate, which M2 joins to bias while the sink is on, 0.37 fF.
* hold and hold_n reach the switch devices from opposite sides of the anode trunk. A live anode
  couples 4.12 fF to hold and 3.75 fF to hold_n, and the replica 3.07 and 3.75 fF. At release
  hold falls as hold_n rises, so the two largely cancel. The replica's wiring adds 2.2 fC at
  release, 0.95 mV on its anode, and the stack testbench includes it.

Extracted figures
-----------------

Wiring capacitance of the stack's nets, from the netlist that ``signoff extract
signoff/pixel_stack.toml pixel_stack`` writes (Magic, capacitance only), summed per net with
``python3 -m thorn_quench.netcap``. A net's wiring is the sum of Magic's capacitors on it, to the
substrate and to every other net:

=========================  ===========  =======================================================
Net                        Wiring (fF)  Largest couplings (fF)
=========================  ===========  =======================================================
anode0 to anode7, each     37.34        vex 9.4 to 9.9, vss 7.8, vdd 7.0, sense_n 4.7,
                                        hold 3.9, hold_n 3.0
anode_replica              29.55        vex 9.4, vss 6.9, sense_n 4.7, hold_n 3.0,
                                        hold_replica 2.9, vdd 1.4
bias, whole stack          9.20         vss 4.0, vdd 0.6, each tile's sink gate 0.14
hold0 to hold7, each       24.46        vex 8.1, vdd 5.5, anode 3.9, vss 2.2
hold_replica               24.46        vex 8.1, vdd 6.7, anode_replica 2.9, vss 2.2
clear, whole stack         19.47        vss 5.2, vdd 4.7, each tile's nor output 0.29
=========================  ===========  =======================================================

A live anode's figure includes its dummy node and the bar that joins them. The anode's wiring is
within the 50 fF allowed on an anode and the bias line's within the 150 fF allowed on the stack.
Neighbouring anodes couple 0.45 to 0.48 fF, so a neighbour's avalanche at vex 2.0 V moves an
anode by under 0.5 mV.

The replica's anode needs a route to the comparator that a live anode does not have. In the
column's floorplan (below) the comparator sits under the replica's anode strap, so the route is
4 um of Metal3 (0.26 fF), and the comparator's own input wiring to its input pair and
kick-cancel gates is taken as 5 fF, the wiring of the tile's dummy node that reaches the same four
gate fingers. With the stack's strap and neighbours (1.84 fF) the replica's anode carries 36.7 fF
of wiring against a live anode's 40.7 fF (37.34 fF in the tile and 3.37 fF of strap, bar and
neighbours), 4.1 fF lighter, within the 5 fF allowed, so no live anode carries a stub.

Column floorplan
----------------

The column's blocks sit around the stack. The inter-block routes carry no extracted wiring, so
netlist/column.spice puts an estimated load on each, from the floorplan below and the kit's Magic
extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech, nominal: Metal3 11.99 aF/um2 and 31.35
aF/um a fringe, Metal4 8.95 and 29.08, Metal2 18.18 and 34.80). ``python3
scripts/floorplan_routes.py`` prints the route table. Coordinates are in um, with the stack's
first tile at x = 0 and its anode edge at y = 0.

================================  ==============  =================  ==========================
Block                             Size (um)       Lower left (um)    Size from
================================  ==============  =================  ==========================
stack of eleven tiles             58.3 x 111.5    0, -2.0            drawn
DAC array with the master diode   167.6 x 67.8    -175.6, 8.2        drawn, bias end level
                                                                     with the stack's bias rail
code level_ups (7) and clear      94.4 x 16       -102.9, 85.0       estimated, 11.8 x 16 a cell
channel, 24 Metal4 tracks         139 x 30.8      -80.4, 110.5
slice row: 8 slices and charge    130.2 x 16      -80.4, 141.3       estimated
comparator                        22 x 17         18.2, -23.0        estimated
clock level_up                    11.8 x 16       40.2, -22.0        estimated
ladder, seven rppd units          11.8 x 82       23.3, -106.0       estimated
tap capacitor (MIM, 36 x 36)      37.2 x 37.2     -15.0, -61.2       estimated
FSM                               81.6 x 79.4     -175.6, -84.4      routed core of the flow
================================  ==============  =================  ==========================

The comparator and the ladder sit under the replica's anode strap, and the clock's level shifter
beside the comparator, so the replica's route and the strobe line are short. The charge level
shifter sits in the slice row above the replica's tile. The estimated cells follow their devices'
diffusion grown by 0.6 um a side, a rule that gives the drawn tile within 1%.

================================  ======================  =============================  ==========
Route                             Node                    Length and layer               Load (fF)
================================  ======================  =============================  ==========
master diode to the stack         bias                    8.3 um Metal4, 0.4 um wide     0.81
replica's strap to comparator     anode_replica           4.0 um Metal3                  0.26
ladder to comparator and MIM      tap                     10 um Metal2, 0.3 um wide      0.75
release                           charge_hv               31.8 um Metal3, 9 crossings    2.43
strobe                            clock_hv                3.0 um Metal2                  0.22
clear to the stack                clear_hv                8.5 um Metal4, 0.4 um wide     0.82
code lines                        code_hv0 to code_hv6    22 to 44 um Metal3 and Metal4  1.61 to 5.17
hold, slice 0 to 7                hold_hv                 114 to 41 um in the channel    17.65 to 6.07
hold_n, slice 0 to 7              hold_hv_b               110 to 37 um                   17.04 to 5.46
hit, slice 0 to 7                 hit_hv                  108 to 35 um                   16.67 to 5.09
comparator to its level_down      above                   3 um Metal2                    0.22
decision to the FSM               comp                    133 um Metal2                  9.72
================================  ======================  =============================  ==========

A column run simulates nine lone tiles rather than the stack, so the netlist also adds the wiring
that the stack's top cell and end tiles give each net (the stack's extraction less nine tiles'):
1.48 fF on bias, 3.50 fF on clear_hv, 3.37 fF on each live anode, 1.84 fF on the replica's anode
and 1.43 fF on each hold. Crossings count 0.04 fF each, and the lines' loads are lumped to vss.
The release line carries 3.6 fF more than the strobe line, a skew estimated at a few ps from
level_up's drive and not simulated apart; the column's skew row reads -0.044 to 0.048 ns over the
corners with these loads (CI run of commit 35eff63). pixel_match and the model's ramps testbench put the same estimates on the bias line and on
the anodes, and the stack testbench the replica's route and the comparator's input wiring.

Rails
-----

The column feeds vss and vex at the stack's left end, beside the column core. During a search only
the replica's sink conducts, and at the top code it carries 51.8 uA. The drop from the feed to the
replica tile is calculated along the drawn Metal1 rails alone, the other rails and ties in parallel
left out. Sheet resistances are from the kit's process specification, section 2.13 (Metal1 110
mohm/sq typical, 135 at most, 3400 ppm/K).

=====  =======================================  ===========  ==========  =======================
Rail   Path                                     Width (um)   Squares     Drop at 51.8 uA
=====  =======================================  ===========  ==========  =======================
vss    feed to the replica sink's sources,      2.0          14.6        0.083 mV typical,
       29.15 um (the farther source taking                               0.122 mV at 135 mohm/sq
       half the current)                                                 and 85 C
vex    feed to the replica's vex trunk,         1.6          19.1        0.109 mV typical,
       30.50 um                                                          0.160 mV at 135 mohm/sq
                                                                         and 85 C
=====  =======================================  ===========  ==========  =======================

Both stay under the 0.3 mV allowed. A vss rise of 0.122 mV moves the replica's current by about
0.08% at an overdrive of 0.3 V, and the vex drop lowers its hold level by 0.016% of vex at 1.0 V.
The sources of M1 join the vss rail in Metal1 and M8's vex stripes the vex rail, with no via in
the path.

Results on the extracted tile
-----------------------------

The pixel testbench on the extracted tile (``signoff sim signoff/column.toml pixel --corner
typical --samples 0 --at vex=1.0,2.0``, no mismatch), beside the same testbench on the schematic
with the same fingers:

=================================  ================  ================  =============
Figure                             vex 1.0 V         vex 2.0 V         Limit
=================================  ================  ================  =============
Sense inverter trip                0.671 V           0.671 V           0.3 to 0.8 V
Avalanche latched                  1                 1                 1
Hits after clear, masked, after    0                 0                 0
unmask, after a dead-time clear
Replica hold error                 -0.130%           -0.143%           +-0.2%
Start error at release             -0.097%           -0.161%
Dead time at the bench current     107.71 ns         105.26 ns
Same, schematic                    105.55 ns         103.81 ns
Kick into the bias line            6.0 fC            10.0 fC
=================================  ================  ================  =============

The stack testbench (``benches/pixel_stack.spice``, rows ``stack_match_1v0`` and
``stack_match_2v0`` of ``signoff run signoff/pixel_stack.toml``) feeds bias from a copy of the
pixel sink at the current of the typical calibrated codes that benches/codes.spice lists (codes 28
and 81, 18.78 uA at vex 1.0 V and 36.39 uA at 2.0 V on the DAC's typical line), charges the
replica for one cycle and then fires pixel 0 and pixel 3 in turn, with the six other live pixels
unmasked and idle, as after a calibration. A clear pulse in the first 5 ns sets every hit latch,
which the operating point leaves balanced. Dead times, and each pixel against the replica
(extracted stack, no mismatch, CI run of commit 35eff63):

=========  =====  =========  =====================  =====================
Corner     vex    Replica    Pixel 0                Pixel 3
=========  =====  =========  =====================  =====================
typical    1.0 V  99.80 ns   98.57 ns, -1.233%      98.57 ns, -1.232%
slow_cold  1.0 V  99.30 ns   98.22 ns, -1.090%      98.22 ns, -1.089%
fast_hot   1.0 V  100.39 ns  99.16 ns, -1.220%      99.16 ns, -1.221%
typical    2.0 V  100.77 ns  101.67 ns, +0.896%     101.67 ns, +0.897%
slow_cold  2.0 V  100.62 ns  101.20 ns, +0.576%     101.18 ns, +0.552%
fast_hot   2.0 V  100.94 ns  101.93 ns, +0.978%     101.93 ns, +0.980%
=========  =====  =========  =====================  =====================

Without the clear pulse (CI run of commit 79b3618) the two pixels read +0.885 and +0.574% at
fast_hot, vex 2.0 V, and -1.69% at fast_hot, vex 1.0 V; with the pulse they lie within 0.03% of
each other at every corner.

The rows hold -1.9 to -0.6% at vex 1.0 V, where the pixel starts from the quenched level below
vex, and -0.25 to 1.2% at 2.0 V, the column's dead_time_match bound. Before each pixel fires the
bias line is within 0.27 mV of its level before the replica's charge. With the six other live
pixels masked, their sinks off, the pixels ran 0.07 to 0.49% longer against the replica at vex
2.0 V (+0.98% at typical) in an earlier run of the same testbench, so the stack testbench and
pixel_match keep the idle pixels on the bias line.

Junction area in the extracted netlists
---------------------------------------

The extracted netlists give each device terminal a diffusion area and perimeter, and the kit's
MOS subcircuits turn them into junction capacitance. Every net that more than one device terminal
shares was counted: the areas and perimeters that the netlist of ``signoff extract
signoff/column.toml pixel`` (and ``dac``) assigns to the net, against the source and drain
diffusion drawn on it (active less gate poly, taps left out, read from Magic's flattened layout).
Where a terminal's area is 0 the kit computes it from the width (0.34 um a side), which the count
follows. The excess is converted at zero bias with the typical model's bottom and STI-edge
capacitance (sg13g2_moshv_parm.lib: 0.810 fF/um2 and 42.6 aF/um for the PMOS, 0.859 fF/um2 and
24.6 aF/um for the NMOS).

=============================  =========  ================  ================  ===========
Net, junction                  Terminals  Drawn um2 / um    Extracted         Excess
=============================  =========  ================  ================  ===========
anode, p+ in the vex well      7          46.66 / 265.6     93.34 / 653.6     54.3 fF
anode, n+                      6          14.10 / 85.5      14.10 / 85.5      0
vss, p+ in the vdd well        4          2.12 / 14.1       33.58 / 191.0     33.0 fF to vdd
every other net of the tile                                 as drawn          0
DAC: bias, sum, dump,                                       as drawn          0
cascode, iref, stack, copy,
steering and mid nodes
=============================  =========  ================  ================  ===========

Two terminals carry the whole excess. Magic writes the anode's Metal1 area and perimeter (47.68
um2 and 388.1 um) as the source of one finger of the compensation device M39, in place of its p+
diffusion, and gives M39's other finger an area of 0, which the kit then computes from its width
(8.5 um2 a side against 4.75 drawn). The same happens on the vss node of the dummy devices in the
vdd well, where the excess only decouples vss from vdd. Supply nets shorted to their own wells
carry no junction voltage and are left out. An AC run of the tile with those two fingers given
their drawn areas shows the anode 54.3 fF lighter at zero junction bias (anode at vex), 45.9 fF at
0.5 V and 42.9 fF at 0.2 V. Every pixel and the replica carry the same excess, so matching and the
calibrated dead time are not moved, but the calibrated current is about 2% above what the drawn
junctions need. The extraction is the sign-off tool's, and the figures stand as extracted.

Run cost
--------

``signoff run signoff/pixel_stack.toml -j 2`` took 237 CPU-seconds (user and system), of which
the six runs of the stack testbench took about 200, about 34 s a run. The pixel testbench on the extracted tile took 74
CPU-seconds for both excess levels. A column run now simulates nine extracted tiles of 48
devices, 432 against the 369 of nine schematic pixels.
