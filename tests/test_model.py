import copy
import json
import math
import re

import numpy as np
import pytest

from thorn_quench import model

LSB = 0.25e-6
BASE = 10e-6
LEGS = [1, 2, 4, 8, 16, 32, 64]


def linear_dac(missing_step=None):
    currents = [BASE + code * LSB for code in range(128)]
    if missing_step is not None:
        currents = [value - LSB if code >= missing_step else value for code, value in enumerate(currents)]
    return currents


def ideal(currents=None):
    """Ideal column: flat sink, no offset, noise, lag or skew.

    The pixel is 2.00 pF peaking at 0.98 V with a 1 ns avalanche, and the
    replica is 2.01 pF released from 1.0 V, so their block runs follow from
    the DAC currents alone.
    """
    currents = linear_dac() if currents is None else currents
    codes = [0, 64, 127]
    return {
        "corner": "typical", "vex": 1.0, "threshold_fraction": 0.2,
        "clock_period_s": 20e-9, "strobe_cycles": 5, "bits": 7,
        "dac": {"reference_v": 0.5, "current_a": currents},
        "sink_shape": {"codes": [0, 64, 127], "anode_v": [0.0, 0.5, 1.0], "ratio": [[1.0, 1.0, 1.0]] * 3},
        "pixel": {"codes": codes, "dead_time_s": [1e-9 + 2.00e-12 * 0.78 / currents[code] for code in codes],
                  "peak_v": [0.98] * 3, "avalanche_s": [1e-9] * 3},
        "replica": {"codes": codes, "ramp_s": [2.01e-12 * 0.8 / currents[code] for code in codes],
                    "start_v": [1.0] * 3},
        "comparator": {"tap_v": 0.2, "offset_v": 0.0, "lag_s": 0.0, "delay_s": 5e-9, "noise_v": 0.0},
        "release_skew_s": 0.0,
        "mismatch": {"dac_unit_sigma": 0.0, "dac_leg_units": LEGS, "sink_codes": [16, 96],
                     "sink_sigma": [0.0, 0.0], "comparator_offset_sigma_v": 0.0,
                     "samples": {"dac": 40, "sink": 40, "comparator": 80}},
    }


# typical-looking column: sink knee widening with code, output slope 8%/V

SHAPE_CODES = [0, 64, 127]
GRID = np.linspace(0.0, 1.0, 41)


def knee_rows():
    rows = []
    for knee in (0.05, 0.08, 0.12):
        shape = np.tanh(GRID / knee) * (1 + 0.08 * (GRID - 0.5))
        rows.append(shape / np.tanh(0.5 / knee))
    return np.array(rows)


def fine_integral(rows, codes, code, low, high, points=200001):
    """G by the trapezoid rule on the interpolated shape, independent of the model's closed form."""
    row = np.array([np.interp(code, codes, rows[:, level]) for level in range(len(GRID))])
    volts = np.linspace(low, high, points)
    inverse = 1.0 / np.interp(volts, GRID, row)
    return np.sum((inverse[1:] + inverse[:-1]) * np.diff(volts)) / 2


def typical():
    codes = np.arange(128)
    currents = 9.45e-6 + 0.3335e-6 * codes + 2e-9 * codes * (127 - codes) / 127
    rows = knee_rows()
    pixel_codes, peaks, avalanches = [16, 48, 96], [0.976, 0.975, 0.974], [1.2e-9, 1.1e-9, 1.0e-9]
    replica_codes, starts = [20, 40, 80], [0.9977, 0.9976, 0.9975]
    pixel_dead = [avalanche + (2.40e-12 + 1e-9 * currents[code]) * fine_integral(rows, SHAPE_CODES, code, 0.2, peak)
                  / currents[code] for code, peak, avalanche in zip(pixel_codes, peaks, avalanches)]
    replica_ramp = [2.45e-12 * fine_integral(rows, SHAPE_CODES, code, 0.2, start) / currents[code]
                    for code, start in zip(replica_codes, starts)]
    return {
        "corner": "typical", "vex": 1.0, "threshold_fraction": 0.2,
        "clock_period_s": 20e-9, "strobe_cycles": 5, "bits": 7,
        "dac": {"reference_v": 0.5, "current_a": currents.tolist()},
        "sink_shape": {"codes": SHAPE_CODES, "anode_v": GRID.tolist(), "ratio": rows.tolist()},
        "pixel": {"codes": pixel_codes, "dead_time_s": pixel_dead, "peak_v": peaks,
                  "avalanche_s": avalanches},
        "replica": {"codes": replica_codes, "ramp_s": replica_ramp, "start_v": starts},
        "comparator": {"tap_v": 0.1963, "offset_v": 0.1e-3, "lag_s": 0.55e-9, "delay_s": 5.5e-9, "noise_v": 0.3e-3},
        "release_skew_s": 0.38e-9,
        "mismatch": {"dac_unit_sigma": 0.027, "dac_leg_units": LEGS, "sink_codes": [20, 90],
                     "sink_sigma": [0.012, 0.009], "comparator_offset_sigma_v": 5.03e-3,
                     "samples": {"dac": 40, "sink": 40, "comparator": 80}},
    }


def phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def test_ideal_column_by_hand():
    # T_ramp = 2.01 pF * 0.8 V / I and T_s = 100 ns, so a trial is kept while
    # I < 16.08 uA, that is for codes up to 24 (16.00 uA, 100.5 ns).
    # trials 64, 32 cleared, 16 kept, 24 kept, 28, 26, 25 cleared
    # pixel at 16.00 uA: 1 ns + 2.00 pF * 0.78 V / 16 uA = 98.5 ns
    column = model.Model(ideal())
    result = model.nominal(column)
    assert result.code == 24
    assert result.decisions == [False, False, True, True, False, False, False]
    assert result.dead_time == pytest.approx(98.5e-9, rel=1e-9, abs=0)
    assert result.replica_ramp == pytest.approx(100.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("step, code", [(10, 25), (20, 25), (25, 25), (26, 24)])
def test_missing_dac_step(step, code):
    # from the missing step up every code carries one LSB less, so code 25
    # gives 16.00 uA and is kept when the step lies at or below it; a step
    # at 26 leaves codes 24 and 25 as they were. Either way the code found
    # gives 16.00 uA, so the dead time stays at 98.5 ns.
    column = model.Model(ideal(linear_dac(missing_step=step)))
    result = model.nominal(column)
    assert result.code == code
    assert column.current[code] == pytest.approx(16e-6, rel=1e-12, abs=0)
    assert result.dead_time == pytest.approx(98.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("offset, code, dead_time", [(10e-3, 23, 100.0476e-9), (-10e-3, 25, 97.0e-9)])
def test_comparator_offset_moves_dead_time(offset, code, dead_time):
    # a positive offset raises V_x to 0.21 V, so the replica reaches it sooner,
    # more trials look fast and are cleared, and the lower code gives a longer
    # dead time: kept while I < 2.01 pF * 0.79 V / 100 ns = 15.88 uA, code 23.
    # a negative one lowers V_x to 0.19 V: I < 16.28 uA, code 25 (16.25 uA)
    data = ideal()
    data["comparator"]["offset_v"] = offset
    result = model.nominal(model.Model(data))
    assert result.code == code
    assert result.dead_time == pytest.approx(dead_time, rel=1e-5, abs=0)
    assert (result.dead_time > 98.5e-9) == (offset > 0)


@pytest.mark.parametrize("lag, skew, code", [(1e-9, 0.0, 23), (0.0, -1e-9, 24), (1e-9, -1e-9, 24), (-2e-9, 0.0, 25)])
def test_lag_and_skew_move_the_strobe(lag, skew, code):
    # T_s = 100 ns + skew + lag; kept while 1.608 pF V / I > T_s
    # 101 ns: I < 15.92 uA, code 23; 99 ns: I < 16.24 uA, code 24; 98 ns: I < 16.41 uA, code 25
    data = ideal()
    data["comparator"]["lag_s"] = lag
    data["release_skew_s"] = skew
    column = model.Model(data)
    assert column.sampling_time == pytest.approx(100e-9 + lag + skew, abs=1e-18)
    assert model.nominal(column).code == code


def test_replica_sink_error_sign():
    # a replica sink 1% strong ramps code 24 in 99.5 ns and clears it
    column = model.Model(ideal())
    assert not column.keeps(24, error=0.01)
    assert column.keeps(24, error=-0.01)


def test_flat_and_scaled_shape_integral():
    data = ideal()
    data["sink_shape"] = {"codes": [10, 50, 100], "anode_v": [0.0, 0.5, 1.0],
                          "ratio": [[0.9] * 3, [1.0] * 3, [1.2] * 3]}
    column = model.Model(data)
    assert column.ratio(50, 0.3) == pytest.approx(1.0, abs=1e-15)
    assert column.ratio(30, 0.3) == pytest.approx(0.95, abs=1e-15)
    assert column.ratio(75, 0.3) == pytest.approx(1.1, abs=1e-15)
    assert column.ratio(0, 0.3) == pytest.approx(0.9, abs=1e-15)
    assert column.ratio(127, 0.3) == pytest.approx(1.2, abs=1e-15)
    assert column.ratio_integral(50, 0.2, 0.98) == pytest.approx(0.78, abs=1e-15)
    assert column.ratio_integral(30, 0.2, 0.98) == pytest.approx(0.78 / 0.95, rel=1e-13, abs=0)
    assert column.ratio_integral(30, 0.98, 0.2) == pytest.approx(-0.78 / 0.95, rel=1e-13, abs=0)
    assert column.sink_current(75, 0.3) == pytest.approx(1.1 * (BASE + 75 * LSB), rel=1e-13, abs=0)


def test_linear_shape_integral_and_hold_above_the_grid():
    # r = 0.5 + V on 0..1 V: G(0.2, 0.8) = ln(1.3 / 0.7); above 1 V r holds at 1.5
    data = ideal()
    data["sink_shape"] = {"codes": [0, 64, 127], "anode_v": [0.0, 1.0], "ratio": [[0.5, 1.5]] * 3}
    column = model.Model(data)
    assert column.ratio_integral(30, 0.2, 0.8) == pytest.approx(math.log(1.3 / 0.7), rel=1e-13, abs=0)
    assert column.ratio_integral(30, 0.9, 1.1) == pytest.approx(math.log(1.5 / 1.4) + 0.1 / 1.5, rel=1e-13, abs=0)


@pytest.mark.parametrize("code", [0, 30, 64, 101, 127])
def test_knee_shape_integral_against_a_fine_sum(code):
    column = model.Model(typical())
    expected = fine_integral(knee_rows(), SHAPE_CODES, code, 0.1963, 0.9977)
    assert column.ratio_integral(code, 0.1963, 0.9977) == pytest.approx(expected, rel=1e-7, abs=0)


def test_zero_ratio_below_the_knee():
    # the knee rows are 0 at 0 V: G from inside the first step is finite,
    # from 0 V it is not, and the model says so
    column = model.Model(typical())
    assert math.isfinite(column.ratio_integral(30, 0.01, 0.9))
    with pytest.raises(model.ParameterError, match="sink_shape.ratio"):
        column.ratio_integral(30, 0.0, 0.9)


def test_block_fits_interpolate_in_current_and_hold():
    column = model.Model(typical())
    current = column.current
    low, middle, high = column.pixel_capacitance_table[[16, 48, 96]]
    assert low == pytest.approx(2.40e-12 + 1e-9 * current[16], rel=1e-6, abs=0)
    assert high == pytest.approx(2.40e-12 + 1e-9 * current[96], rel=1e-6, abs=0)
    share = (current[70] - current[48]) / (current[96] - current[48])
    assert column.pixel_capacitance_table[70] == pytest.approx(middle + share * (high - middle), rel=1e-12, abs=0)
    assert column.pixel_capacitance_table[0] == low
    assert column.pixel_capacitance_table[127] == high
    assert column.replica_capacitance_table[[20, 40, 80]] == pytest.approx([2.45e-12] * 3, rel=1e-6, abs=0)
    assert column.start_table[127] == 0.9975
    assert column.avalanche_table[0] == 1.2e-9


def test_sink_sigma_interpolates_in_current_and_holds():
    data = ideal()
    data["mismatch"]["sink_sigma"] = [0.01, 0.03]
    column = model.Model(data)
    assert column.sink_sigma_table[[0, 16, 56, 96, 127]] == pytest.approx([0.01, 0.01, 0.02, 0.03, 0.03])


@pytest.mark.parametrize("section, keys", [
    ("pixel", ["codes", "dead_time_s", "peak_v", "avalanche_s"]),
    ("replica", ["codes", "ramp_s", "start_v"]),
    ("sink_shape", ["codes", "ratio"]),
    ("mismatch", ["sink_codes", "sink_sigma"]),
])
def test_block_runs_in_either_order(section, keys):
    data = typical()
    reverse = copy.deepcopy(data)
    for key in keys:
        reverse[section][key] = reverse[section][key][::-1]
    forward, backward = model.Model(data), model.Model(reverse)
    assert model.nominal(forward) == model.nominal(backward)
    for table in ("pixel_capacitance_table", "start_table", "sink_sigma_table", "ratio_table"):
        assert np.array_equal(getattr(forward, table), getattr(backward, table))


def test_search_keeps_the_largest_code_above_the_strobe():
    column = model.Model(typical())
    result = model.nominal(column)
    ramps = column.ramp_time(np.arange(128), column.level())
    assert np.all(np.diff(ramps) < 0)
    assert ramps[result.code] > column.sampling_time >= ramps[result.code + 1]
    assert 0 < result.code < 127
    assert result.replica_ramp == pytest.approx(column.ramp_time(result.code, 0.2), rel=1e-12, abs=0)


def test_column_current_adds_the_set_legs():
    column = model.Model(ideal())
    errors = np.array([0.01, -0.02, 0.03, 0.0, 0.0, 0.0, -0.5])
    # code 5 sets legs 0 and 2: 11.25 uA + 0.25 uA * 0.01 + 1 uA * 0.03
    assert column.column_current(5, errors) == pytest.approx(11.25e-6 + 0.0025e-6 + 0.03e-6, rel=1e-13, abs=0)
    # code 66 sets legs 1 and 6: 26.5 uA - 0.5 uA * 0.02 - 16 uA * 0.5
    assert column.column_current(66, errors) == pytest.approx(26.5e-6 - 0.01e-6 - 8e-6, rel=1e-13, abs=0)


def test_leg_error_sigma():
    data = ideal()
    data["mismatch"]["dac_unit_sigma"] = 0.04
    draws = model.draw(model.Model(data), 40000, np.random.default_rng(3))
    sigma = draws.leg_errors.std(axis=0)
    expected = 0.04 / np.sqrt(LEGS)
    assert sigma == pytest.approx(expected, rel=5 / math.sqrt(2 * 40000), abs=0)


def test_monte_carlo_without_spread_is_the_nominal_column():
    data = typical()
    data["mismatch"].update(dac_unit_sigma=0.0, sink_sigma=[0.0, 0.0], comparator_offset_sigma_v=0.0)
    data["comparator"]["noise_v"] = 0.0
    column = model.Model(data)
    result = model.nominal(column)
    run = model.monte_carlo(column, 1000, seed=2)
    assert np.all(run.codes == result.code)
    assert run.dead_times == pytest.approx(np.full((1000, 7), result.dead_time), rel=1e-12, abs=0)
    assert run.sigma == pytest.approx(0.0, abs=1e-21)
    assert run.code_counts[result.code] == 1000
    assert run.yield_mean == run.yield_pixel == (1.0 if 95e-9 <= result.dead_time <= 105e-9 else 0.0)


def test_monte_carlo_dac_legs_match_the_nominal_search():
    # each column's DAC, built as a table and searched by the scalar path
    data = ideal()
    data["mismatch"]["dac_unit_sigma"] = 0.05
    column = model.Model(data)
    run = model.monte_carlo(column, 200, seed=5)
    draws = model.draw(column, 200, np.random.default_rng(5))
    moved = 0
    for index in range(200):
        currents = column.column_current(np.arange(128), draws.leg_errors[index]).tolist()
        alone = model.nominal(model.Model(ideal(currents)))
        assert run.codes[index] == alone.code
        assert run.dead_times[index] == pytest.approx([alone.dead_time] * 7, rel=1e-12, abs=0)
        moved += alone.code != 24
    assert moved > 0


def test_offset_spread_gives_the_normal_code_shares():
    # one threshold a column: code c while c < 40.4 - 80.4 V_x <= c + 1
    columns, sigma = 20000, 5e-3
    data = ideal()
    data["mismatch"]["comparator_offset_sigma_v"] = sigma
    run = model.monte_carlo(model.Model(data), columns, seed=7)
    for code in range(22, 27):
        high = (40.4 - code) / 80.4
        low = (40.4 - code - 1) / 80.4
        share = phi((high - 0.2) / sigma) - phi((low - 0.2) / sigma)
        tolerance = 5 * math.sqrt(share * (1 - share) / columns) + 1e-4
        assert run.code_counts[code] / columns == pytest.approx(share, abs=tolerance)


def test_noise_is_drawn_for_every_decision():
    # decision tree with an independent noise sample at each trial
    columns, sigma = 20000, 20e-3
    data = ideal()
    data["comparator"]["noise_v"] = sigma
    run = model.monte_carlo(model.Model(data), columns, seed=11)
    shares = np.zeros(128)

    def walk(code, bit, chance):
        if bit < 0:
            shares[code] += chance
            return
        trial = code | 1 << bit
        kept = phi((1 - (BASE + trial * LSB) * 100e-9 / 2.01e-12 - 0.2) / sigma)
        walk(trial, bit - 1, chance * kept)
        walk(code, bit - 1, chance * (1 - kept))

    walk(0, 6, 1.0)
    tolerance = 5 * np.sqrt(shares * (1 - shares) / columns) + 1e-4
    assert np.all(np.abs(run.code_counts / columns - shares) <= tolerance)


def test_replica_sink_spread_gives_the_normal_code_shares():
    # one replica error a column: code c while I(c) (1 + e_r) < 16.08 uA <= I(c + 1) (1 + e_r)
    columns, sigma = 20000, 0.02
    data = ideal()
    data["mismatch"]["sink_sigma"] = [sigma, sigma]
    run = model.monte_carlo(model.Model(data), columns, seed=13)
    for code in range(21, 28):
        high = 16.08e-6 / (BASE + code * LSB) - 1
        low = 16.08e-6 / (BASE + (code + 1) * LSB) - 1
        share = phi(high / sigma) - phi(low / sigma)
        tolerance = 5 * math.sqrt(share * (1 - share) / columns) + 1e-4
        assert run.code_counts[code] / columns == pytest.approx(share, abs=tolerance)


def test_pixel_sink_spread():
    # at one code, (T_dead - 1 ns) (1 + e) = 2.00 pF * 0.78 V / I
    data = ideal()
    data["mismatch"]["sink_sigma"] = [0.02, 0.02]
    column = model.Model(data)
    run = model.monte_carlo(column, 10000, seed=13)
    selected = run.codes == 24
    errors = 1.56e-12 / (BASE + 24 * LSB) / (run.dead_times[selected] - 1e-9) - 1
    assert errors.std() == pytest.approx(0.02, rel=5 / math.sqrt(2 * errors.size), abs=0)
    assert abs(errors.mean()) < 5 * 0.02 / math.sqrt(errors.size)


def test_monte_carlo_is_seeded():
    column = model.Model(typical())
    first, again, other = (model.monte_carlo(column, 500, seed) for seed in (4, 4, 5))
    assert np.array_equal(first.dead_times, again.dead_times)
    assert not np.array_equal(first.dead_times, other.dead_times)


def closed_form_loss(rate, dead_time, frame=150e-9):
    if dead_time <= frame:
        hit = 1 - math.exp(-rate * (frame - dead_time)) / (1 + rate * dead_time)
    else:
        hit = rate * frame / (1 + rate * dead_time)
    return 1 - hit / (rate * frame), hit


@pytest.mark.parametrize("rate, dead_time, frames", [(3e5, 100e-9, 40_000_000), (1e8, 100e-9, 200_000),
                                                     (1e7, 200e-9, 200_000)])
def test_count_loss_against_the_closed_form(rate, dead_time, frames):
    # low rate 3.2% loss, high rates 93% and 67% (dead time longer than the frame)
    expected, hit = closed_form_loss(rate, dead_time)
    tolerance = 5 * math.sqrt(hit * (1 - hit) / frames) / (rate * 150e-9)
    assert model.count_loss(rate, dead_time, frames=frames, seed=3) == pytest.approx(expected, abs=tolerance)
    assert tolerance < 0.25 * min(expected, 1 - expected)


@pytest.mark.parametrize("dead_times", [[80e-9, 200e-9], [200e-9, 80e-9]])
def test_column_count_loss_in_either_order(dead_times):
    rate, frames = 1e7, 100_000
    expected = np.mean([closed_form_loss(rate, value)[0] for value in dead_times])
    tolerance = 5 * math.sqrt(0.25 / (2 * frames)) / (rate * 150e-9)
    assert model.column_count_loss(rate, dead_times, frames=frames, seed=8) == pytest.approx(expected, abs=tolerance)


def test_short_runs_start_stationary():
    # two frames a pixel: a pixel that started live would latch about 4%
    # more frames than the closed form
    rate, pixels, frames = 1e7, 50_000, 2
    expected, hit = closed_form_loss(rate, 100e-9)
    tolerance = 5 * math.sqrt(hit * (1 - hit) / (pixels * frames)) / (rate * 150e-9)
    loss = model.column_count_loss(rate, [100e-9] * pixels, frames=frames, seed=9)
    assert loss == pytest.approx(expected, abs=tolerance)


def test_count_loss_rejects_a_bad_rate():
    with pytest.raises(ValueError):
        model.count_loss(0.0, 100e-9)


def drop(data, key):
    *path, last = key.split(".")
    node = data
    for part in path:
        node = node[part]
    del node[last]


def put(data, key, value):
    *path, last = key.split(".")
    node = data
    for part in path:
        node = node[part]
    node[last] = value


@pytest.mark.parametrize("key", ["vex", "comparator.lag_s", "mismatch.samples.sink", "dac.current_a", "release_skew_s"])
def test_missing_parameter(key):
    data = ideal()
    drop(data, key)
    with pytest.raises(model.ParameterError, match=re.escape(key) + ": missing"):
        model.Model(data)


@pytest.mark.parametrize("key, value, named", [
    ("vex", "1.0 V", "vex"),
    ("strobe_cycles", 5.5, "strobe_cycles"),
    ("comparator.noise_v", float("nan"), "comparator.noise_v"),
    ("pixel.peak_v", [0.98, True, 0.98], "pixel.peak_v[1]"),
    ("mismatch", 3, "mismatch"),
    ("dac.current_a", linear_dac()[:127], "dac.current_a"),
    ("mismatch.dac_leg_units", LEGS[:6], "mismatch.dac_leg_units"),
    ("sink_shape.ratio", [[1.0, 1.0, 1.0], [1.0, 1.0], [1.0, 1.0, 1.0]], "sink_shape.ratio[1]"),
    ("sink_shape.anode_v", [0.0, 0.6, 0.5], "sink_shape.anode_v"),
    ("dac.current_a", linear_dac()[:5] + [0.0] + linear_dac()[6:], "dac.current_a"),
    ("dac.current_a", linear_dac()[:5] + [-1e-6] + linear_dac()[6:], "dac.current_a"),
    ("replica.codes", [0, 64, 64], "replica.codes"),
    ("pixel.codes", [0, 64, 128], "pixel.codes"),
    ("comparator.offset_mv", 0.1, "comparator.offset_mv"),
])
def test_garbled_parameter(key, value, named):
    data = ideal()
    put(data, key, value)
    with pytest.raises(model.ParameterError, match=re.escape(named)):
        model.Model(data)


def test_block_codes_need_a_rising_current():
    data = ideal([BASE] * 70 + [BASE + code * LSB for code in range(70, 128)])
    with pytest.raises(model.ParameterError, match="pixel.codes"):
        model.Model(data)


def test_unreadable_files(tmp_path):
    with pytest.raises(model.ParameterError, match="cannot read"):
        model.load(tmp_path / "no_such_file.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"vex": 1.0,')
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(garbled)


def test_command_fails_on_bad_parameters(tmp_path, capsys):
    data = ideal()
    drop(data, "comparator.tap_v")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    assert model.main([str(path)]) == 1
    assert "comparator.tap_v: missing" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(typical()))
    assert model.main([str(path), "--columns", "2000", "--seed", "3"]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    assert figures["code"] == model.nominal(model.load(path)).code
    assert figures["columns"] == 2000
    assert "comparator_noise_estimate_mv" in figures
    assert sum(value for name, value in figures.items() if re.fullmatch(r"code_\d+_pct", name)) == pytest.approx(100)
    losses = [figures[f"count_loss_{name}_pct"] for name in model.RATES]
    assert losses == sorted(losses)
    for name in ("yield_mean_pct", "yield_pixel_pct", "mean_dead_time_ns", "mean_dead_time_sigma_pct"):
        assert name in figures
