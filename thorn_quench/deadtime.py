"""Pixel dead time from simulated trigger and anode waveforms.

The dead time of an avalanche runs from the trigger's rising edge to the
anode's fall through a fraction (0.2) of the excess bias.  Waveform files
are the text written by ngspice's wrdata with wr_singlescale and
wr_vecnames set: one header line of names, then one row of numbers a time
point, time first.
"""

import argparse
import math
import sys


class WaveformError(Exception):
    pass


def read_waveforms(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None

    rows = [line for line in lines if line.strip()]
    if not rows:
        raise WaveformError(f"{path} is empty")
    names = rows[0].split()
    if not names or names[0].lower() != "time":
        raise WaveformError(f"{path}: the first line must name the columns, time first")

    columns = {name: [] for name in names}
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}, line {number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns[names[0]]
    if len(time) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def dead_times(time, trigger, anode, vex, fraction=0.2, trigger_level=None):
    """One (trigger time, dead time) pair for each trigger rising edge.

    An edge whose anode does not rise through the threshold and fall back
    through it before the next edge (or the end of the record) gives a dead
    time of None: no avalanche, or no recharge.
    """
    if vex <= 0:
        raise WaveformError("the excess bias must be positive")
    if not len(time) == len(trigger) == len(anode):
        raise WaveformError("trigger, anode and time differ in length")
    if trigger_level is None:
        trigger_level = 0.5 * (min(trigger) + max(trigger))
    threshold = fraction * vex

    edges = crossings(time, trigger, trigger_level, rising=True)
    ups = crossings(time, anode, threshold, rising=True)
    downs = crossings(time, anode, threshold, rising=False)

    results = []
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else math.inf
        up = next((t for t in ups if edge <= t < end), None)
        down = next((t for t in downs if up is not None and t > up and t < end), None)
        results.append((edge, None if down is None else down - edge))
    return results


def summary(values):
    """Mean and the value farthest from it, of a list of dead times."""
    if not values:
        raise WaveformError("no dead time to summarise")
    mean = sum(values) / len(values)
    worst = max(values, key=lambda value: abs(value - mean))
    return mean, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", help="wrdata file with a header line")
    parser.add_argument("--vex", type=float, required=True, help="excess bias in V")
    parser.add_argument("--fraction", type=float, default=0.2)
    parser.add_argument("--pair", action="append", required=True, metavar="TRIGGER:ANODE",
                        help="column names of one pixel's trigger and anode")
    parser.add_argument("--prefix", default="dead_time", help="name of the printed figures")
    arguments = parser.parse_args(argv)

    try:
        columns = read_waveforms(arguments.waveforms)
        time = columns[next(iter(columns))]
        measured = []
        for pair in arguments.pair:
            trigger_name, _, anode_name = pair.partition(":")
            for name in (trigger_name, anode_name):
                if name not in columns:
                    raise WaveformError(f"no column {name!r} in {arguments.waveforms}")
            found = dead_times(time, columns[trigger_name], columns[anode_name],
                               arguments.vex, arguments.fraction)
            if not found:
                raise WaveformError(f"{trigger_name} has no rising edge")
            for edge, value in found:
                if value is None:
                    raise WaveformError(f"{anode_name}: no dead time after the edge at {edge * 1e9:.2f} ns")
                print(f"{arguments.prefix}_{anode_name}_ns = {value * 1e9:.4f}")
                measured.append(value)
        mean, worst = summary(measured)
    except WaveformError as error:
        print(f"deadtime: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.prefix}_mean_ns = {mean * 1e9:.4f}")
    print(f"{arguments.prefix}_worst_ns = {worst * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
