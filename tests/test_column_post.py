from pathlib import Path

import pytest

from thorn_quench import column_post
from thorn_quench.deadtime import WaveformError

CASES = Path(__file__).parent / "cases"
WINDOWS = ["--lone", "0:1e-6", "--burst", "1e-6:1.3e-6"]


def run(capsys, *arguments):
    status = column_post.main([*arguments, "--vex", "1.0", "--vdd", "3.3", *WINDOWS])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return status, figures, captured.err


def test_known_record(capsys):
    status, figures, _ = run(capsys, "--waves", str(CASES / "column_waves.txt"))
    assert status == 0
    assert figures["dead_time_mean_ns"] == pytest.approx(720 / 7, abs=1e-3)
    assert figures["dead_time_worst_ns"] == pytest.approx(99.0, abs=1e-3)
    assert figures["burst_dead_time_mean_ns"] == pytest.approx(677 / 7, abs=1e-3)
    assert figures["burst_dead_time_worst_ns"] == pytest.approx(92.0, abs=1e-3)
    assert figures["release_skew_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["replica_start_error_pct"] == pytest.approx(-1.0, abs=1e-3)


def test_window_after_the_run_is_reported(capsys):
    status, figures, errors = run(capsys, "--waves", str(CASES / "column_waves.txt"), "--staggered", "2e-6:3e-6")
    assert status == 0
    assert "staggered_dead_time_mean_ns" not in figures
    assert "staggered" in errors


def sample(points, moments):
    values = []
    for moment in moments:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= moment <= t1:
                values.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
    return values


@pytest.mark.parametrize("skews", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_skew_in_both_orders(skews):
    release, strobe = [(0.0, 3.3)], [(0.0, 3.3)]
    for moment, skew in zip((100.0, 300.0), skews):
        release += [(moment - 0.05, 3.3), (moment + 0.05, 0.0), (moment + 50, 0.0), (moment + 51, 3.3)]
        strobe += [(moment + 100 + skew - 0.05, 3.3), (moment + 100 + skew + 0.05, 0.0), (moment + 110, 0.0),
                   (moment + 111, 3.3)]
    release.append((500.0, 3.3))
    strobe.append((500.0, 3.3))
    time = sorted({t for t, _ in release + strobe})
    found = column_post.release_skews(time, sample(release, time), sample(strobe, time), 1.65, 100.0)
    assert found == pytest.approx(list(skews), abs=1e-9)
    assert max(found, key=abs) == pytest.approx(0.3, abs=1e-9)


def test_release_that_only_rises_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(WaveformError, match="never released"):
        column_post.release_skews(time, [0.0, 0.0, 3.3, 3.3], [3.3, 0.0, 0.0, 0.0], 1.65, 1.0)


def test_strobe_before_release_only_fails():
    time = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(WaveformError, match="no strobe after"):
        column_post.release_skews(time, [3.3, 3.3, 0.0, 0.0], [3.3, 0.0, 0.0, 0.0], 1.65, 1.0)


def test_start_level_before_release():
    time = [0.0, 10.0, 20.0, 21.0, 30.0]
    release = [3.3, 3.3, 3.3, 0.0, 0.0]
    anode = [0.99, 0.995, 1.0, 0.9, 0.0]
    [level] = column_post.start_levels(time, release, anode, 1.65, 5.0)
    # the release crosses at 20.5, so the level is read at 15.5
    assert level == pytest.approx(0.99775, abs=1e-9)


@pytest.mark.parametrize("name", ["no_such_file.txt", "empty.txt", "garbled.txt", "ramp.txt"])
def test_bad_or_missing_record_fails(capsys, name):
    status, figures, errors = run(capsys, "--waves", str(CASES / name))
    assert status == 1
    assert figures == {}
    assert errors.startswith("column_post:")
