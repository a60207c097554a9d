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
0 to 22.7          vdd well               M12, turned so that its 20 um channel runs along
                                          the tile, M41 and M6, turned, and M9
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
comparator's input and kick-cancel devices. The extracted tile holds 48 devices, against the
schematic's 41 and the 62 fingers before the cut (``signoff extract signoff/column.toml pixel``).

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
anode0 to anode7, each     41.17        vdd 10.1, vex 9.4 to 10.0, vss 8.1, hold 4.1,
                                        sense_n 4.1, hold_n 3.8
anode_replica              34.32        vex 9.4, vss 7.2, vdd 5.4, sense_n 4.1, hold_n 3.8,
                                        hold_replica 3.1
bias, whole stack          9.20         vss 4.0, vdd 0.6, each tile's sink gate 0.14
hold0 to hold7, each       24.20        vex 8.1, vdd 5.3, anode 4.1, vss 2.2
hold_replica               24.20        vex 8.1, vdd 6.5, anode_replica 3.1, vss 2.2
clear, whole stack         19.47        vss 5.2, vdd 4.7, each tile's nor output 0.29
=========================  ===========  =======================================================

A live anode's figure includes its dummy node and the bar that joins them. The anode's wiring is
within the 50 fF allowed on an anode and the bias line's within the 150 fF allowed on the stack.
Neighbouring anodes couple 0.45 to 0.58 fF, so a neighbour's avalanche at vex 2.0 V moves an
anode by under 0.5 mV.

The replica's anode needs a route to the comparator that a live anode does not have. The route
is taken as 100 um of 0.2 um Metal3 from the replica's strap to the comparator's input, its input
wiring included. At 0.063 fF/um (an isolated 100 um Metal3 line extracted by Magic with the kit's
rules) it adds 6.3 fF, and the replica's total of 40.6 fF lies 0.55 fF below a live anode's. The
totals stay within 5 fF of each other for any route from 29 to 188 um, so no live anode needed a
stub. The stack testbench puts the 6.3 fF on the replica's anode.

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
Sense inverter trip                0.587 V           0.587 V           0.3 to 0.8 V
Avalanche latched                  1                 1                 1
Hits after clear, masked, after    0                 0                 0
unmask, after a dead-time clear
Replica hold error                 -0.130%           -0.143%           +-0.2%
Start error at release             -0.085%           -0.134%
Dead time at the bench current     109.01 ns         105.71 ns
Same, schematic                    106.97 ns         104.17 ns
Kick into the bias line            6.0 fC            10.1 fC
=================================  ================  ================  =============

The stack testbench (``benches/pixel_stack.spice``, rows ``stack_match_1v0`` and
``stack_match_2v0`` of ``signoff run signoff/pixel_stack.toml``) feeds bias from a copy of the
pixel sink at the typical calibrated current (19.1 uA at vex 1.0 V, 37.4 uA at 2.0 V), charges
the replica for one cycle and then fires pixel 0 and pixel 3 in turn, with the six other live
pixels unmasked and idle, as after a calibration. Dead times, and each pixel against the replica
(extracted stack, no mismatch):

=========  =====  ========  =====================  =====================
Corner     vex    Replica   Pixel 0                Pixel 3
=========  =====  ========  =====================  =====================
typical    1.0 V  99.05 ns  97.93 ns, -1.134%      97.93 ns, -1.131%
slow_cold  1.0 V  98.75 ns  97.68 ns, -1.090%      97.68 ns, -1.088%
fast_hot   1.0 V  99.29 ns  98.20 ns, -1.098%      98.20 ns, -1.094%
typical    2.0 V  98.69 ns  99.18 ns, +0.497%      99.18 ns, +0.499%
slow_cold  2.0 V  98.62 ns  99.09 ns, +0.472%      99.09 ns, +0.474%
fast_hot   2.0 V  98.78 ns  99.71 ns, +0.945%      99.71 ns, +0.951%
=========  =====  ========  =====================  =====================

The rows hold -1.9 to -0.6% at vex 1.0 V, where the pixel starts from the quenched level below
vex, and -0.25 to 1.2% at 2.0 V, the column's dead_time_match bound. Before each pixel fires the
bias line is within 0.24 mV of its level before the replica's charge. With the six other live
pixels masked, their sinks off, the pixels ran 0.07 to 0.49% longer against the replica at vex
2.0 V (+0.98% at typical) in an earlier run of the same testbench, so the stack testbench and
pixel_match keep the idle pixels on the bias line.

The simulated anode carries about 50 fF more p+ junction than the drawn tile, because the
extracted netlist counts the compensation device's diffusion twice (see the design failure
notes). The pixel and the replica are the same tile, so their matching is not moved.

Run cost
--------

``signoff run signoff/pixel_stack.toml -j 2`` took 237 CPU-seconds (user and system), of which
the six runs of the stack testbench took about 200, about 34 s a run. The pixel testbench on the extracted tile took 74
CPU-seconds for both excess levels. A column run now simulates nine extracted tiles of 48
devices, 432 against the 369 of nine schematic pixels.
