"""Route lengths and wire loads of the column's floorplan, whose loads netlist/column.spice carries.

Coordinates are in um, with the stack's first tile at x = 0 and its anode edge at y = 0.
"""

import argparse

# per-unit capacitance from the kit's Magic extraction rules, nominal variant
# (libs.tech/magic/ihp-sg13g2-extract.tech): area aF/um2, fringe aF/um per edge,
# sidewall coupling cap / (space + offset) aF/um
LAYERS = {
    "Metal2": {"area": 18.180, "fringe": 34.798, "side": (40.981, -0.033)},
    "Metal3": {"area": 11.994, "fringe": 31.352, "side": (37.679, -0.045)},
    "Metal4": {"area": 8.948, "fringe": 29.083, "side": (49.526, 0.004)},
    "Metal5": {"area": 7.136, "fringe": 27.527, "side": (53.129, 0.021)},
}

# overlap of two 0.2 um lines one metal apart, with the fringe of the upper line's edges
CROSSING_FF = 0.04

TILE = 5.3
STACK_TOP = 109.46
PIN = {"sink_on": 2.65, "hit": 3.3, "hold": 4.5}

# channel above the stack: one Metal4 track per slice line, 1.2 um pitch
TRACK_PITCH = 1.2
TRACK_SPACE = 1.0
CHANNEL_BASE = STACK_TOP + 1.0

LEVEL_UP = (11.8, 16.0)
LEVEL_DOWN = (3.0, 16.0)
UP_OUT, UP_OUT_B = 7.8, 9.8
DOWN_IN = 1.0


def per_um(layer, width=0.2, neighbours=()):
    """Wire capacitance in fF/um: area and both fringes to substrate, plus neighbour couplings."""
    rule = LAYERS[layer]
    cap, offset = rule["side"]
    total = width * rule["area"] + 2 * rule["fringe"]
    total += sum(cap / (space + offset) for space in neighbours)
    return total / 1000.0


def tile_x(pixel):
    """Left edge of a live pixel's tile: a dummy tile, pixels 0 to 3, the replica, pixels 4 to 7."""
    return TILE * (pixel + 1 if pixel < 4 else pixel + 2)


def slice_row():
    """Level-shifter row above the channel: slices 0 to 6, the charge level_up over the replica, slice 7."""
    group = LEVEL_UP[0] + LEVEL_DOWN[0]
    charge = 23.2
    cells = {"charge": charge}
    for pixel in range(7):
        cells[pixel] = charge - (7 - pixel) * group
    cells[7] = charge + LEVEL_UP[0]
    return cells


def main():
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args()

    coupled_m3 = per_um("Metal3", neighbours=(TRACK_SPACE, TRACK_SPACE))
    coupled_m4 = per_um("Metal4", neighbours=(TRACK_SPACE, TRACK_SPACE))
    lone_m2 = per_um("Metal2")
    lone_m3 = per_um("Metal3")
    rail_m4 = per_um("Metal4", width=0.4)
    feed_crossings = 3 * 0.1

    routes = []

    def add(net, node, scope, length, layer, width, cap, note=""):
        routes.append((net, node, scope, length, layer, width, cap, note))

    # bias: DAC's Metal3 end at x = -8.27, level with the stack's Metal4 rail, over the feed gap
    length = 8.27
    add("bias", "bias", "column_core", length, "Metal4", 0.4, length * rail_m4 + feed_crossings,
        "DAC corner to the stack's bias rail, crosses the three feed straps")

    # replica anode: strap end (28.74, -2.0) straight down to the comparator's inp at y = -6.0
    length = 4.0
    add("anode_replica", "anode_replica", "column_core", length, "Metal3", 0.2, length * lone_m3,
        "strap end to the comparator's top edge")
    add("anode_replica", "anode_replica", "column_core", 0.0, "comparator", 0.0, 5.0,
        "comparator inp wiring to XM2 and XM20, estimated from the tile's dummy node")

    # tap: ladder's R5-R6 end 2 um below the comparator's inn, 8 um over to the MIM's top plate
    length = 10.0
    add("tap", "tap", "column_core", length, "Metal2", 0.3,
        length * per_um("Metal2", width=0.3), "ladder to inn and to the MIM")
    add("tap", "tap", "column_core", 0.0, "comparator", 0.0, 5.0,
        "comparator inn wiring, equal to inp")

    # release and strobe
    row_base = CHANNEL_BASE + 25 * TRACK_PITCH + 0.8
    length = row_base - STACK_TOP
    add("release", "charge_hv", "column_core", length, "Metal3", 0.2,
        length * lone_m3 + 9 * CROSSING_FF, "charge level_up straight down to the replica's hold, "
        "crossing the tracks of slices 4 to 6")
    length = 3.0
    add("strobe", "clock_hv", "column_core", length, "Metal2", 0.2, length * lone_m2,
        "clock level_up beside the comparator to its clk_n")

    # clear_hv: clear level_up's right edge to the stack's Metal4 clear rail at the left end
    length = 8.5
    add("clear_hv", "clear_hv", "column_core", length, "Metal4", 0.4,
        length * rail_m4 + feed_crossings, "clear level_up to the stack's clear rail")

    # code lines: out pins on the code row's lower edge (y 85), 7-track bus at y 76.5 to 83.7,
    # down to the DAC's Metal3 pins at y 64.915
    code_pins = [126.68, 122.35, 118.02, 113.69, 109.36, 105.03, 100.7]
    for bit in range(7):
        pin = code_pins[bit] - 175.3
        out = -102.9 + (6 - bit) * LEVEL_UP[0] + UP_OUT
        track = 76.5 + TRACK_PITCH * bit
        vertical = (85.0 - track) + (track - 64.915)
        horizontal = abs(out - pin)
        cap = vertical * lone_m3 + horizontal * coupled_m4
        add(f"code{bit}", f"code_hv{bit}", "column_core", vertical + horizontal, "Metal3/Metal4",
            0.2, cap, f"{vertical:.1f} vertical, {horizontal:.1f} in the code bus")

    # slices: each line rises from its tile pin to a track, runs to its cell's pin and rises into it
    row = slice_row()
    lines = []
    for pixel in range(8):
        x0 = tile_x(pixel)
        up = row[pixel]
        down = up + LEVEL_UP[0]
        lines.append((pixel, "hold", x0 + PIN["hold"], up + UP_OUT))
        lines.append((pixel, "hold_n", x0 + PIN["sink_on"], up + UP_OUT_B))
        lines.append((pixel, "hit", x0 + PIN["hit"], down + DOWN_IN))
    lines.sort(key=lambda line: line[2])
    for track, (pixel, kind, start, end) in enumerate(lines):
        y = CHANNEL_BASE + TRACK_PITCH * track
        rise = y - STACK_TOP
        climb = row_base - y
        run = abs(end - start)
        cap = (rise + climb) * coupled_m3 + run * coupled_m4
        node = {"hold": "hold_hv", "hold_n": "hold_hv_b", "hit": "hit_hv"}[kind]
        add(f"{kind}{pixel}", node, f"xslice{pixel}", rise + climb + run, "Metal3/Metal4", 0.2,
            cap, f"{rise + climb:.1f} vertical, {run:.1f} on track {track}")

    # the decision: level_down left of the comparator, its inv_1 to the FSM below the DAC
    length = 3.0
    add("above", "above", "column_core", length, "Metal2", 0.2, length * lone_m2,
        "comparator out to its level_down")
    length = 132.7
    add("comp", "comp", "column_core", length, "Metal2", 0.2, length * lone_m2,
        "inv_1 to the FSM's input")

    print(f"per um: Metal3 alone {lone_m3 * 1000:.1f} aF, Metal2 alone {lone_m2 * 1000:.1f} aF, "
          f"Metal4 0.4 um {rail_m4 * 1000:.1f} aF, Metal3 and Metal4 with two neighbours at "
          f"{TRACK_SPACE} um {coupled_m3 * 1000:.1f} and {coupled_m4 * 1000:.1f} aF")
    print(f"slice row at y {row_base:.2f}; cells: " +
          ", ".join(f"{key} {value:.1f}" for key, value in row.items()))
    print()
    print(f"{'net':<16}{'node':<16}{'scope':<13}{'um':>7}  {'layer':<14}{'w':>5}{'fF':>8}  note")
    for net, node, scope, length, layer, width, cap, note in routes:
        print(f"{net:<16}{node:<16}{scope:<13}{length:>7.1f}  {layer:<14}{width:>5.1f}{cap:>8.2f}  {note}")



if __name__ == "__main__":
    main()
