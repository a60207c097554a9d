"""Figures of a column run from the waveforms that its deck writes.

Prints the lone-pixel dead times (the main figure), the burst and staggered
frames' dead times, the skew between each replica release and its strobe
(the strobe comes a nominal five clock cycles later, on the same kind of
edge), and the replica's start level just before each release.
"""

import argparse
import os
import sys
from pathlib import Path

from thorn_quench.deadtime import WaveformError, crossings, dead_times, read_waveforms, summary

PIXELS = 7


def parse_window(text):
    start, _, stop = text.partition(":")
    try:
        return float(start), float(stop)
    except ValueError:
        raise argparse.ArgumentTypeError(f"a window is START:STOP in seconds, not {text!r}") from None


def window_dead_times(columns, vex, window):
    time = columns["time"]
    start, stop = window
    found = []
    for pixel in range(PIXELS):
        trigger = columns[f"v(trig{pixel})"]
        anode = columns[f"v(anode{pixel})"]
        for edge, value in dead_times(time, trigger, anode, vex):
            if not start <= edge < stop:
                continue
            if value is None:
                raise WaveformError(f"pixel {pixel}: no dead time after the trigger at {edge * 1e9:.2f} ns")
            found.append(value)
    if not found:
        raise WaveformError(f"no trigger between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return found


def release_skews(time, release, strobe, level, interval):
    """Strobe minus release minus the nominal interval, for each release and the first strobe after it."""
    releases = crossings(time, release, level, rising=False)
    strobes = crossings(time, strobe, level, rising=False)
    if not releases:
        raise WaveformError("the replica is never released")
    skews = []
    for moment in releases:
        edge = next((edge for edge in strobes if edge > moment), None)
        if edge is None:
            raise WaveformError(f"no strobe after the release at {moment * 1e9:.2f} ns")
        skews.append(edge - moment - interval)
    return skews


def start_levels(time, release, anode, level, before):
    """The anode a given time before each release."""
    levels = []
    for moment in crossings(time, release, level, rising=False):
        target = moment - before
        index = next((i for i, t in enumerate(time) if t >= target), None)
        if index is None or index == 0:
            raise WaveformError(f"no sample {before * 1e9:.1f} ns before the release at {moment * 1e9:.2f} ns")
        fraction = (target - time[index - 1]) / (time[index] - time[index - 1])
        levels.append(anode[index - 1] + fraction * (anode[index] - anode[index - 1]))
    return levels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", help="wrdata file (default: column_waves.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vex", type=float, help="excess bias (default: $SIGNOFF_VEX)")
    parser.add_argument("--vdd", type=float, help="3.3 V supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--strobe-delay", type=float, default=100e-9,
                        help="nominal time from release to strobe, five clock cycles")
    parser.add_argument("--lone", type=parse_window, required=True)
    parser.add_argument("--burst", type=parse_window)
    parser.add_argument("--staggered", type=parse_window)
    arguments = parser.parse_args(argv)

    try:
        waves = arguments.waves or Path(os.environ["SIGNOFF_DIR"]) / "column_waves.txt"
        vex = arguments.vex if arguments.vex is not None else float(os.environ["SIGNOFF_VEX"])
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"column_post: no waveform file, excess bias or supply given ({error})", file=sys.stderr)
        return 1

    try:
        columns = read_waveforms(waves)
        for name in ["v(anode_replica)", "v(xcolumn.xcore.charge_hv)", "v(xcolumn.xcore.clock_hv)"]:
            if name not in columns:
                raise WaveformError(f"no column {name!r} in {waves}")
        time = columns["time"]

        figures = {}
        for label, window in [("dead_time", arguments.lone), ("burst_dead_time", arguments.burst),
                              ("staggered_dead_time", arguments.staggered)]:
            if window is None:
                continue
            if window[0] >= time[-1]:
                print(f"column_post: no {label} figures, the run ends before {window[0] * 1e9:.0f} ns", file=sys.stderr)
                continue
            mean, worst = summary(window_dead_times(columns, vex, window))
            figures[f"{label}_mean_ns"] = mean * 1e9
            figures[f"{label}_worst_ns"] = worst * 1e9

        release = columns["v(xcolumn.xcore.charge_hv)"]
        skews = release_skews(time, release, columns["v(xcolumn.xcore.clock_hv)"], vdd / 2,
                              arguments.strobe_delay)
        figures["release_skew_ns"] = max(skews, key=abs) * 1e9
        levels = start_levels(time, release, columns["v(anode_replica)"], vdd / 2, 1e-9)
        errors = [100 * (level - vex) / vex for level in levels]
        figures["replica_start_error_pct"] = max(errors, key=abs)
    except (KeyError, WaveformError) as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
