"""Writes column_waves.txt, a column record with known figures.

Lone frame: pixel k fires at 20 + 150 k ns and its anode falls through
0.2 V (vex 1.0 V) exactly 100 + k ns after the trigger's mid-point, but
pixel 0 at 99 ns.  Burst frame: all seven fire at 1100 ns with 95 + k ns,
but pixel 6 at 92 ns.  Two releases at 300 and
700 ns, strobed 100.3 ns and 99.8 ns after them, with the replica 2 mV and
10 mV below vex 1 ns before them.
"""

from pathlib import Path

VEX = 1.0
VDD = 3.3
PIXELS = 7


def avalanche(points, start, dead):
    cross = start + 0.1 + dead
    points += [(start, 0.0), (start + 1.0, 0.98), (start + 5.0, 0.9), (cross, 0.2), (cross + 10.0, 0.0)]


def pulse(points, start, width):
    points += [(start, 0.0), (start + 0.2, 1.0), (start + width, 1.0), (start + width + 0.2, 0.0)]


def value_at(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def main():
    waves = {}
    for pixel in range(PIXELS):
        trigger, anode = [(0.0, 0.0)], [(0.0, 0.0)]
        lone = 99.0 if pixel == 0 else 100.0 + pixel
        burst = 92.0 if pixel == 6 else 95.0 + pixel
        for start, dead in [(20.0 + 150.0 * pixel, lone), (1100.0, burst)]:
            pulse(trigger, start, 1.0)
            avalanche(anode, start, dead)
        waves[f"v(trig{pixel})"] = trigger + [(1400.0, 0.0)]
        waves[f"v(anode{pixel})"] = anode + [(1400.0, 0.0)]

    release = [(0.0, 0.0)]
    clock = [(0.0, VDD)]
    replica = [(0.0, 0.0)]
    for moment, skew, drop in [(300.0, 0.3, 0.002), (700.0, -0.2, 0.010)]:
        release += [(moment - 20.0, 0.0), (moment - 19.9, VDD), (moment - 0.05, VDD), (moment + 0.05, 0.0)]
        strobe = moment + 100.0 + skew
        clock += [(strobe - 0.05, VDD), (strobe + 0.05, 0.0), (strobe + 9.9, 0.0), (strobe + 10.0, VDD)]
        replica += [(moment - 19.0, VEX - drop), (moment - 0.5, VEX - drop), (moment + 80.0, 0.0)]
    waves["v(anode_replica)"] = replica + [(1400.0, 0.0)]
    waves["v(xcolumn.xcore.charge_hv)"] = release + [(1400.0, 0.0)]
    waves["v(xcolumn.xcore.clock_hv)"] = clock + [(1400.0, VDD)]

    times = sorted({t for points in waves.values() for t, _ in points})
    names = list(waves)
    lines = ["time " + " ".join(names)]
    for moment in times:
        lines.append(f"{moment * 1e-9:.12e} " + " ".join(f"{value_at(waves[name], moment):.9f}" for name in names))
    Path(__file__).with_name("column_waves.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
