"""Calibration model of the column: the replica search and the dead time it gives.

The model is built from block simulations, read from a JSON file of
parameters in SI units (A, V, s). The DAC sets the sink current with the
anode at a reference level, and a shape table scales that current over the
anode swing. Pixel and replica anodes are capacitances, fitted at three codes
each from their block transients, that the sink discharges. The comparator's
rms noise is an estimate from a .noise analysis, because ngspice has no
periodic noise analysis and its devices are silent in transient.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

FRAME = 150e-9
LIVE_PIXELS = 7
WINDOW = (95e-9, 105e-9)
RATES = {"100kcps": 1e5, "1mcps": 1e6, "10mcps": 1e7}
EVENTS = 4_000_000

SECTIONS = {
    "": {"corner", "vex", "threshold_fraction", "clock_period_s", "strobe_cycles", "bits", "dac",
         "sink_shape", "pixel", "replica", "comparator", "release_skew_s", "mismatch"},
    "dac": {"reference_v", "current_a"},
    "sink_shape": {"codes", "anode_v", "ratio"},
    "pixel": {"codes", "dead_time_s", "peak_v", "avalanche_s"},
    "replica": {"codes", "ramp_s", "start_v"},
    "comparator": {"tap_v", "offset_v", "lag_s", "delay_s", "noise_v"},
    "mismatch": {"dac_unit_sigma", "dac_leg_units", "sink_codes", "sink_sigma",
                 "comparator_offset_sigma_v", "samples"},
    "mismatch.samples": {"dac", "sink", "comparator"},
}


class ParameterError(Exception):
    pass


# reading and checking

def _value(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ParameterError(f"{key}: missing")
        node = node[part]
    return node


def _check_sections(data):
    for section, names in SECTIONS.items():
        node = data if not section else _value(data, section)
        where = f"{section}." if section else ""
        if not isinstance(node, dict):
            raise ParameterError(f"{section or 'parameters'}: not an object")
        missing = sorted(names - node.keys())
        if missing:
            raise ParameterError(", ".join(where + name for name in missing) + ": missing")
        unknown = sorted(node.keys() - names)
        if unknown:
            raise ParameterError(", ".join(where + name for name in unknown) + ": unknown parameter")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _limit(key, values, above=None, least=None, below=None, most=None):
    values = np.asarray(values)
    if above is not None and np.any(values <= above):
        raise ParameterError(f"{key}: must be above {above:g}")
    if least is not None and np.any(values < least):
        raise ParameterError(f"{key}: must be at least {least:g}")
    if below is not None and np.any(values >= below):
        raise ParameterError(f"{key}: must be below {below:g}")
    if most is not None and np.any(values > most):
        raise ParameterError(f"{key}: must be at most {most:g}")


def _number(data, key, **limits):
    value = _value(data, key)
    if not _is_number(value):
        raise ParameterError(f"{key}: {value!r} is not a number")
    _limit(key, value, **limits)
    return float(value)


def _integer(data, key, **limits):
    value = _number(data, key, **limits)
    if not value.is_integer():
        raise ParameterError(f"{key}: {value!r} is not an integer")
    return int(value)


def _vector(values, key, length=None, **limits):
    if not isinstance(values, list):
        raise ParameterError(f"{key}: not a list")
    if length is not None and len(values) != length:
        raise ParameterError(f"{key}: {len(values)} values, expected {length}")
    for index, value in enumerate(values):
        if not _is_number(value):
            raise ParameterError(f"{key}[{index}]: {value!r} is not a number")
    values = np.array(values, dtype=float)
    _limit(key, values, **limits)
    return values


def _numbers(data, key, length=None, **limits):
    return _vector(_value(data, key), key, length, **limits)


def _integers(data, key, length, **limits):
    values = _numbers(data, key, length, **limits)
    if not all(value.is_integer() for value in values):
        raise ParameterError(f"{key}: not all integers")
    return values.astype(int)


def _rows(data, key, count, length, **limits):
    rows = _value(data, key)
    if not isinstance(rows, list) or len(rows) != count:
        raise ParameterError(f"{key}: expected {count} rows")
    return np.array([_vector(row, f"{key}[{index}]", length, **limits) for index, row in enumerate(rows)])


def _by_code(key, codes, *columns):
    """Codes and their columns, sorted by code."""
    order = np.argsort(codes, kind="stable")
    if np.any(np.diff(codes[order]) == 0):
        raise ParameterError(f"{key}: a code is repeated")
    return (codes[order],) + tuple(column[order] for column in columns)


def load(path):
    """Model from a parameter file; a missing or garbled parameter raises ParameterError."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return Model(data)


# integral of dV / r over one grid step, with r linear along it

def _segment(length, start, end):
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = (end - start) / start
        factor = np.where(slope == 0, 1.0, np.log1p(slope) / slope)
        return np.where(start > 0, length / start * factor, np.inf)


class Model:
    """Column calibration model from a checked parameter set.

    Every figure that depends only on the code is tabulated once for all
    codes at the nominal DAC current, and the equations index those tables,
    so the same methods serve one column or an array of them.
    """

    def __init__(self, data):
        _check_sections(data)
        corner = _value(data, "corner")
        if not isinstance(corner, str) or not corner:
            raise ParameterError(f"corner: {corner!r} is not a name")
        self.corner = corner
        self.vex = _number(data, "vex", above=0)
        self.threshold_fraction = _number(data, "threshold_fraction", above=0, below=1)
        self.clock_period = _number(data, "clock_period_s", above=0)
        self.strobe_cycles = _integer(data, "strobe_cycles", least=1)
        self.bits = _integer(data, "bits", least=1, most=12)
        self.codes = 2 ** self.bits
        self.threshold = self.threshold_fraction * self.vex
        last = self.codes - 1

        # dac and sink shape
        self.reference_v = _number(data, "dac.reference_v")
        self.current = _numbers(data, "dac.current_a", self.codes, above=0)
        self.grid = _numbers(data, "sink_shape.anode_v")
        if len(self.grid) < 2 or np.any(np.diff(self.grid) <= 0):
            raise ParameterError("sink_shape.anode_v: needs two or more levels in ascending order")
        shape_codes, ratio = _by_code(
            "sink_shape.codes", _integers(data, "sink_shape.codes", 3, least=0, most=last),
            _rows(data, "sink_shape.ratio", 3, len(self.grid), least=0))

        # a zero ratio is allowed at the lowest level only (no sink current at 0 V)
        if np.any(ratio[:, 1:] <= 0):
            raise ParameterError("sink_shape.ratio: must be above 0 except at the lowest level")
        everything = np.arange(self.codes)
        self.ratio_table = np.stack([np.interp(everything, shape_codes, ratio[:, level])
                                     for level in range(len(self.grid))], axis=1)
        steps = _segment(np.diff(self.grid), self.ratio_table[:, :-1], self.ratio_table[:, 1:])
        self.tail_table = np.zeros_like(self.ratio_table)
        self.tail_table[:, :-1] = np.cumsum(steps[:, ::-1], axis=1)[:, ::-1]

        # block runs
        self.pixel_codes, pixel_dead, pixel_peak, pixel_avalanche = _by_code(
            "pixel.codes", _integers(data, "pixel.codes", 3, least=0, most=last),
            _numbers(data, "pixel.dead_time_s", 3, above=0),
            _numbers(data, "pixel.peak_v", 3, above=self.threshold),
            _numbers(data, "pixel.avalanche_s", 3, least=0))
        if np.any(pixel_avalanche >= pixel_dead):
            raise ParameterError("pixel.avalanche_s: must be shorter than the dead time")
        self.replica_codes, replica_ramp, replica_start = _by_code(
            "replica.codes", _integers(data, "replica.codes", 3, least=0, most=last),
            _numbers(data, "replica.ramp_s", 3, above=0),
            _numbers(data, "replica.start_v", 3, above=self.threshold))

        # comparator and timing
        self.tap = _number(data, "comparator.tap_v", above=0, below=self.vex)
        self.offset = _number(data, "comparator.offset_v")
        self.lag = _number(data, "comparator.lag_s")
        self.delay = _number(data, "comparator.delay_s", least=0)
        self.noise = _number(data, "comparator.noise_v", least=0)
        self.release_skew = _number(data, "release_skew_s")

        # mismatch
        self.dac_unit_sigma = _number(data, "mismatch.dac_unit_sigma", least=0)
        self.dac_leg_units = _integers(data, "mismatch.dac_leg_units", self.bits, least=1)
        self.sink_codes, sink_sigma = _by_code(
            "mismatch.sink_codes", _integers(data, "mismatch.sink_codes", 2, least=0, most=last),
            _numbers(data, "mismatch.sink_sigma", 2, least=0))
        self.offset_sigma = _number(data, "mismatch.comparator_offset_sigma_v", least=0)
        self.samples = {name: _integer(data, f"mismatch.samples.{name}", least=2)
                        for name in ("dac", "sink", "comparator")}

        # tables over every code
        self.pixel_capacitance_table = self._by_current(
            "pixel.codes", self.pixel_codes,
            self.pixel_capacitance(self.pixel_codes, pixel_dead, pixel_avalanche, pixel_peak))
        self.avalanche_table = self._by_current("pixel.codes", self.pixel_codes, pixel_avalanche)
        self.peak_table = self._by_current("pixel.codes", self.pixel_codes, pixel_peak)
        self.pixel_integral_table = self.ratio_integral(everything, self.threshold, self.peak_table)
        self.replica_capacitance_table = self._by_current(
            "replica.codes", self.replica_codes,
            self.replica_capacitance(self.replica_codes, replica_ramp, replica_start))
        self.start_table = self._by_current("replica.codes", self.replica_codes, replica_start)
        self.sink_sigma_table = self._by_current("mismatch.sink_codes", self.sink_codes, sink_sigma)

    def _by_current(self, key, codes, values):
        """Values at every code, linear in the DAC current between the given codes and held outside."""
        currents = self.current[codes]
        if np.any(np.diff(currents) <= 0):
            raise ParameterError(f"{key}: the DAC current does not rise from code to code")
        return np.interp(self.current, currents, values)

    def _place(self, volts):
        index = np.clip(np.searchsorted(self.grid, volts, side="right") - 1, 0, len(self.grid) - 2)
        return index, np.clip(volts, self.grid[0], self.grid[-1])

    # sink

    def ratio(self, code, volts):
        """r(c, V) = I(c, V) / I(c, reference_v), linear in V and in code, held outside."""
        code, volts = np.broadcast_arrays(np.asarray(code), np.asarray(volts, dtype=float))
        index, inside = self._place(volts)
        fraction = (inside - self.grid[index]) / (self.grid[index + 1] - self.grid[index])
        low, high = self.ratio_table[code, index], self.ratio_table[code, index + 1]
        return (low + (high - low) * fraction)[()]

    def sink_current(self, code, volts):
        return self.current[code] * self.ratio(code, volts)

    def _tail(self, code, volts):
        """Integral of dV / r from volts up to the top of the shape grid."""
        code, volts = np.broadcast_arrays(np.asarray(code), np.asarray(volts, dtype=float))
        index, inside = self._place(volts)
        start = self.ratio(code, inside)
        if np.any(start <= 0):
            raise ParameterError("sink_shape.ratio: no sink current at an anode level the model integrates from")
        top = self.ratio_table[code, index + 1]
        return _segment(self.grid[index + 1] - inside, start, top) + self.tail_table[code, index + 1] \
            + (inside - volts) / start

    def ratio_integral(self, code, low, high):
        """G(c, V_lo, V_hi) = integral of dV / r(c, V) from V_lo to V_hi, in volts.

        r is piecewise linear in V, so every grid step is integrated in closed
        form and the result is exact to rounding.
        """
        return (self._tail(code, low) - self._tail(code, high))[()]

    # pixel

    def pixel_capacitance(self, code, dead_time, avalanche, peak):
        """C_p = (T_dead - t_av) I_dac / G(c, V_th, V_peak) of a block run."""
        return (dead_time - avalanche) * self.current[code] / self.ratio_integral(code, self.threshold, peak)

    def dead_time(self, code, error=0.0, current=None):
        """T_dead = t_av + C_p G(c, V_th, V_peak) / (I (1 + e)), I the DAC current unless given."""
        current = self.current[code] if current is None else current
        return (self.avalanche_table[code] + self.pixel_capacitance_table[code]
                * self.pixel_integral_table[code] / (current * (1 + error)))

    # replica

    def replica_capacitance(self, code, ramp, start):
        """C_r = T_ramp I_dac / G(c, V_th, V_start) of a block run."""
        return ramp * self.current[code] / self.ratio_integral(code, self.threshold, start)

    def ramp_time(self, code, level, error=0.0, current=None):
        """T_ramp = C_r G(c, V_x, V_start) / (I (1 + e_r)), from release to the fall through level."""
        current = self.current[code] if current is None else current
        return (self.replica_capacitance_table[code]
                * self.ratio_integral(code, level, self.start_table[code]) / (current * (1 + error)))

    # comparator

    @property
    def sampling_time(self):
        """T_s = strobe_cycles * clock_period + release_skew + lag."""
        return self.strobe_cycles * self.clock_period + self.release_skew + self.lag

    def level(self, offset=None, noise=0.0):
        """V_x = tap_v + offset + noise, the threshold that the comparator applies to the anode.

        noise is one sample drawn from the estimated rms noise, 0 for the nominal column.
        """
        return self.tap + (self.offset if offset is None else offset) + noise

    def keeps(self, code, offset=None, noise=0.0, error=0.0, current=None):
        """A trial code is kept if the replica is still above V_x at T_s."""
        return self.ramp_time(code, self.level(offset, noise), error, current) > self.sampling_time

    # mismatch

    def column_current(self, code, leg_errors):
        """I(c) = I_dac[c] + sum over the set bits k of (I_dac[2^k] - I_dac[0]) g_k."""
        code = np.asarray(code)
        weights = 1 << np.arange(self.bits)
        legs = self.current[weights] - self.current[0]
        set_bits = (code[..., None] & weights) > 0
        return self.current[code] + np.sum(set_bits * legs * leg_errors, axis=-1)


def search(bits, keeps, start=0):
    """Successive approximation, MSB first: code and the decisions (True for a kept bit).

    keeps(trial, step) decides a trial code at search step 0 to bits - 1.
    """
    code = start
    decisions = []
    for step, bit in enumerate(range(bits - 1, -1, -1)):
        trial = code | (1 << bit)
        kept = keeps(trial, step)
        code = np.where(kept, trial, code)
        decisions.append(kept)
    return code, np.stack(decisions, axis=-1)


@dataclass
class Nominal:
    code: int
    decisions: list
    dead_time: float
    replica_ramp: float


def nominal(model):
    """Column without mismatch or noise, at the nominal offset; the replica ramp runs to V_th."""
    code, decisions = search(model.bits, lambda trial, step: model.keeps(trial))
    code = int(code)
    return Nominal(code, [bool(kept) for kept in decisions], float(model.dead_time(code)),
                   float(model.ramp_time(code, model.threshold)))


@dataclass
class Draws:
    leg_errors: np.ndarray
    replica: np.ndarray
    pixels: np.ndarray
    offsets: np.ndarray
    noise: np.ndarray


def draw(model, columns, rng):
    """Mismatch and noise of a number of columns.

    Sink errors are standard normal here and scaled by the sink sigma at the
    current of each code, as a threshold mismatch that stays with its device
    while the search moves the code. The noise is drawn from the rms estimate.
    """
    leg_sigma = model.dac_unit_sigma / np.sqrt(model.dac_leg_units)
    return Draws(
        leg_errors=rng.standard_normal((columns, model.bits)) * leg_sigma,
        replica=rng.standard_normal(columns),
        pixels=rng.standard_normal((columns, LIVE_PIXELS)),
        offsets=rng.normal(model.offset, model.offset_sigma, columns),
        noise=rng.normal(0.0, model.noise, (columns, model.bits)))


@dataclass
class MonteCarlo:
    codes: np.ndarray
    dead_times: np.ndarray
    column_means: np.ndarray
    yield_mean: float
    yield_pixel: float
    mean: float
    sigma: float
    code_counts: np.ndarray


def _within(values):
    return (values >= WINDOW[0]) & (values <= WINDOW[1])


def monte_carlo(model, columns=10000, seed=1):
    """Calibration of many columns, each with its own DAC legs, sinks and offset.

    Each decision takes its own sample of the comparator noise, whose rms is
    an estimate. Every column runs its own search, and its seven live pixels
    take the code it finds. Yields are shares of columns (mean of the seven
    pixels) and of single pixels within 95 to 105 ns.
    """
    if columns < 2:
        raise ValueError("a Monte Carlo run needs two or more columns")
    draws = draw(model, columns, np.random.default_rng(seed))

    def keeps(trial, step):
        current = model.column_current(trial, draws.leg_errors)
        error = draws.replica * model.sink_sigma_table[trial]
        return model.keeps(trial, draws.offsets, draws.noise[:, step], error, current)

    codes, _ = search(model.bits, keeps, np.zeros(columns, dtype=int))
    current = model.column_current(codes, draws.leg_errors)
    errors = draws.pixels * model.sink_sigma_table[codes][:, None]
    dead_times = model.dead_time(codes[:, None], errors, current[:, None])
    means = dead_times.mean(axis=1)
    return MonteCarlo(codes, dead_times, means, float(_within(means).mean()), float(_within(dead_times).mean()),
                      float(means.mean()), float(means.std(ddof=1)), np.bincount(codes, minlength=model.codes))


# count loss

def _latched_frames(rate, dead_times, frame, frames, rng):
    """Frames with a latched hit, a pixel, for a stationary non-paralysable pixel."""
    duration = frame * frames
    wait = 1.0 / rate
    live = rng.random(len(dead_times)) < 1.0 / (1.0 + rate * dead_times)
    first = rng.exponential(wait, len(dead_times)) + np.where(live, 0.0, rng.random(len(dead_times)) * dead_times)
    expected = duration / (dead_times.min() + wait)
    count = int(expected + 6 * math.sqrt(expected) + 10)
    times = first[:, None]
    while times[:, -1].min() < duration:
        gaps = dead_times[:, None] + rng.exponential(wait, (len(dead_times), count))
        times = np.concatenate([times, times[:, -1:] + np.cumsum(gaps, axis=1)], axis=1)
    index = np.floor(times / frame)
    latched = times < duration
    latched[:, 1:] &= index[:, 1:] != index[:, :-1]
    return latched.sum(axis=1)


def column_count_loss(rate, dead_times, frame=FRAME, frames=100000, seed=1):
    """Share of photons lost by pixels with the given dead times, each over its own frames.

    Photons arrive as a Poisson process at rate (1/s) on every pixel. A
    pixel is insensitive for its dead time after each avalanche that it makes
    and is sensitive again at its end (non-paralysable). Photons that arrive
    during the recharge are lost without retriggering the pixel, which is not
    modelled. The hit latch takes at most one hit a frame and is cleared at
    the frame's end. Because arrivals are Poisson, the wait from the end of a
    dead time to the next photon is exponential, so avalanches are drawn as
    dead time plus exponential wait. Each pixel starts in its stationary
    state. The loss is 1 - (frames with a latched hit) / (rate * frame * frames).
    """
    if rate <= 0:
        raise ValueError("the photon rate must be positive")
    dead_times = np.asarray(dead_times, dtype=float).ravel()
    if len(dead_times) == 0 or np.any(dead_times < 0):
        raise ValueError("dead times must be given and not negative")
    rng = np.random.default_rng(seed)
    per_pixel = frames * rate * frame / (1.0 + rate * dead_times.min()) + 10
    chunk = max(1, int(2_000_000 // per_pixel))
    latched = sum(int(_latched_frames(rate, dead_times[first:first + chunk], frame, frames, rng).sum())
                  for first in range(0, len(dead_times), chunk))
    return 1.0 - latched / (rate * frame * frames * len(dead_times))


def count_loss(rate, dead_time, frame=FRAME, frames=100000, seed=1):
    """Share of photons lost by one pixel; see column_count_loss, which it runs on one dead time."""
    return column_count_loss(rate, [dead_time], frame, frames, seed)


def loss_figures(dead_time, dead_times, seed=1):
    """Count loss of one pixel at the nominal dead time and of the Monte Carlo pixels, in percent.

    Each figure takes frames for about four million avalanches at any rate, so the low-rate loss is
    not lost in noise.
    """
    figures = {}
    for name, rate in RATES.items():
        frames = math.ceil(EVENTS * (1 + rate * dead_time) / (rate * FRAME))
        figures[f"count_loss_{name}_pct"] = count_loss(rate, dead_time, FRAME, frames, seed) * 100
        pixel_frames = math.ceil(frames / np.size(dead_times))
        figures[f"column_count_loss_{name}_pct"] = column_count_loss(rate, dead_times, FRAME, pixel_frames, seed) * 100
    return figures


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="JSON file written by the model testbench")
    parser.add_argument("--columns", type=int, default=10000, help="Monte Carlo columns")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.columns < 2:
        parser.error("--columns must be 2 or more")

    try:
        model = load(arguments.parameters)
        column = nominal(model)
        run = monte_carlo(model, arguments.columns, arguments.seed)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "code": column.code,
        "dead_time_ns": column.dead_time * 1e9,
        "replica_ramp_ns": column.replica_ramp * 1e9,
        "sampling_time_ns": model.sampling_time * 1e9,
        "comparator_noise_estimate_mv": model.noise * 1e3,
        "columns": arguments.columns,
        "yield_mean_pct": run.yield_mean * 100,
        "yield_pixel_pct": run.yield_pixel * 100,
        "mean_dead_time_ns": run.mean * 1e9,
        "mean_dead_time_sigma_pct": run.sigma / run.mean * 100,
        "saturated_pct": (run.code_counts[0] + run.code_counts[-1]) / arguments.columns * 100,
    }
    for code in np.flatnonzero(run.code_counts):
        figures[f"code_{code}_pct"] = run.code_counts[code] / arguments.columns * 100

    figures.update(loss_figures(column.dead_time, run.dead_times, arguments.seed))

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
