"""Model testbenches at one corner and excess level: the block runs, the model built from them, and
either the shortened column on transistors that the model is held to or the Monte Carlo yield.

signoff runs each once for each corner and excess level, with the corner's header and cell netlists
in SIGNOFF_HEADER and SIGNOFF_NETLIST and a run folder in SIGNOFF_DIR.
"""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

from thorn_quench import model as column_model
from thorn_quench import spice

BENCHES = spice.ROOT / "benches" / "model"

# the FSM strobes five cycles of its 50 MHz clock after each release, and the dead time ends at 20% of vex
CLOCK_PERIOD = 20e-9
STROBE_CYCLES = 5
BITS = 7
THRESHOLD_FRACTION = 0.2

# one fixed seed for every mismatch run
SEED = 1

COLUMNS = 10000


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"{name} is not set")
    return value


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parameters(corner, vex, blocks):
    """The model's parameter set from the block runs' figures."""
    def take(deck, *names):
        missing = [name for name in names if name not in blocks[deck]]
        if missing:
            raise spice.SimulationError(f"{deck} printed no {', '.join(missing)}")
        return [blocks[deck][name] for name in names]

    reference, current, shape_codes, grid = take("dac", "reference_v", "dac_current_a", "shape_code", "shape_anode_v")
    ratios = take("dac", "shape_ratio_0", "shape_ratio_1", "shape_ratio_2")
    ramp_codes, dead, peak, avalanche, ramp, start = take(
        "ramps", "ramp_code", "pixel_dead_time_s", "pixel_peak_v", "pixel_avalanche_s",
        "replica_ramp_s", "replica_start_v")
    tap, offset, lag, delay, skew = take(
        "comparator", "tap_v", "comparator_offset_v", "comparator_lag_s", "comparator_delay_s", "release_skew_s")
    unit_sigma, leg_units, dac_samples = take("dac_mismatch", "dac_unit_sigma", "dac_leg_units", "dac_mismatch_samples")
    sink_codes, sink_sigma, sink_samples = take("sink_mismatch", "sink_codes", "sink_sigma", "sink_mismatch_samples")
    offset_sigma, comparator_samples = take(
        "comparator_mismatch", "comparator_offset_sigma_v", "comparator_mismatch_samples")
    noise, = take("comparator_noise", "comparator_noise_v")

    return {
        "corner": corner, "vex": vex,
        "threshold_fraction": THRESHOLD_FRACTION,
        "clock_period_s": CLOCK_PERIOD, "strobe_cycles": STROBE_CYCLES, "bits": BITS,
        "dac": {"reference_v": reference, "current_a": current},
        "sink_shape": {"codes": [int(code) for code in shape_codes], "anode_v": grid, "ratio": ratios},
        "pixel": {"codes": [int(code) for code in ramp_codes], "dead_time_s": dead, "peak_v": peak,
                  "avalanche_s": avalanche},
        "replica": {"codes": [int(code) for code in ramp_codes], "ramp_s": ramp, "start_v": start},
        "comparator": {"tap_v": tap, "offset_v": offset, "lag_s": lag, "delay_s": delay,
                       "noise_v": noise},
        "release_skew_s": skew,
        "mismatch": {"dac_unit_sigma": unit_sigma, "dac_leg_units": [int(units) for units in leg_units],
                     "sink_codes": [int(code) for code in sink_codes], "sink_sigma": sink_sigma,
                     "comparator_offset_sigma_v": offset_sigma,
                     "samples": {"dac": int(dac_samples), "sink": int(sink_samples),
                                 "comparator": int(comparator_samples)}},
    }


def main():
    parser = argparse.ArgumentParser(description="Model testbench at the corner and excess level that signoff sets.")
    parser.add_argument("--no-column", action="store_true", help="block runs and the Monte Carlo alone")
    arguments = parser.parse_args()

    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    vex = float(environment("SIGNOFF_VEX"))
    figures = {}

    # block runs
    blocks = {}
    for deck, seed in (("dac", None), ("ramps", None), ("comparator", None), ("comparator_noise", None),
                       ("dac_mismatch", SEED), ("sink_mismatch", SEED), ("comparator_mismatch", SEED)):
        blocks[deck] = spice.run(BENCHES / f"{deck}.spice", folder / deck, header, netlist, seed=seed)
    figures["block_cpu_s"] = child_seconds()

    data = parameters(corner, vex, blocks)
    (folder / "parameters.json").write_text(json.dumps(data, indent=1) + "\n")

    # model
    built = column_model.Model(data)
    column = column_model.nominal(built)
    spread = column_model.monte_carlo(built, COLUMNS, SEED)
    figures.update({
        "model_code": column.code,
        "model_dead_time_ns": column.dead_time * 1e9,
        "model_replica_ramp_ns": column.replica_ramp * 1e9,
        "yield_mean_pct": spread.yield_mean * 100,
        "yield_pixel_pct": spread.yield_pixel * 100,
        "mean_dead_time_ns": spread.mean * 1e9,
        "mean_dead_time_sigma_pct": spread.sigma / spread.mean * 100,
        "columns": COLUMNS,
        "comparator_noise_estimate_uv": data["comparator"]["noise_v"] * 1e6,
        "comparator_offset_mv": data["comparator"]["offset_v"] * 1e3,
        "comparator_offset_sigma_mv": data["mismatch"]["comparator_offset_sigma_v"] * 1e3,
        "comparator_lag_ns": data["comparator"]["lag_s"] * 1e9,
        "release_skew_ns": data["release_skew_s"] * 1e9,
        "sink_sigma_pct": max(data["mismatch"]["sink_sigma"]) * 100,
        "dac_unit_sigma_pct": data["mismatch"]["dac_unit_sigma"] * 100,
    })
    figures.update(column_model.loss_figures(column.dead_time, spread.dead_times, SEED))

    # shortened column on transistors
    if not arguments.no_column:
        before = child_seconds()
        transistors = spice.run(BENCHES / "column.spice", folder / "column", header, netlist)
        figures["column_cpu_s"] = child_seconds() - before
        missing = [name for name in ("code", "dead_time_ns", "calibration_ns") if name not in transistors]
        if missing:
            raise spice.SimulationError(f"the shortened column printed no {', '.join(missing)}")
        figures.update({
            "dead_time_error_pct": abs(column.dead_time * 1e9 - transistors["dead_time_ns"])
            / transistors["dead_time_ns"] * 100,
            "column_dead_time_ns": transistors["dead_time_ns"],
            "column_code": transistors["code"],
            "column_calibration_ns": transistors["calibration_ns"],
        })

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, column_model.ParameterError) as error:
        print(f"model testbench: {error}", file=sys.stderr)
        sys.exit(1)
