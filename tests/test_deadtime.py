from pathlib import Path

import pytest

from thorn_quench import deadtime

CASES = Path(__file__).parent / "cases"


def extract(name, vex=1.0):
    columns = deadtime.read_waveforms(CASES / name)
    return deadtime.dead_times(columns["time"], columns["trig"], columns["anode"], vex)


def test_known_ramp():
    # trigger crosses 0.5 V at 10.05 ns, the ramp falls through 0.2 V at 90 ns
    [(edge, value)] = extract("ramp.txt")
    assert edge == pytest.approx(10.05e-9, abs=1e-15)
    assert value == pytest.approx(79.95e-9, abs=1e-15)


def test_threshold_follows_excess_bias():
    # at 0.5 V the threshold is 0.1 V, reached 10 ns later on the same ramp
    [(_, value)] = extract("ramp.txt", vex=0.5)
    assert value == pytest.approx(89.95e-9, abs=1e-15)


def test_swapped_edge_gives_no_dead_time():
    [(_, value)] = extract("swapped_edge.txt")
    assert value is None


def test_swapped_edge_fails_the_command(capsys):
    status = deadtime.main([str(CASES / "swapped_edge.txt"), "--vex", "1.0", "--pair", "trig:anode"])
    assert status == 1
    assert "no dead time" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["three_short_first.txt", "three_short_last.txt"])
def test_worst_in_both_orders(name):
    values = [value for _, value in extract(name)]
    assert sorted(values) == pytest.approx([79.95e-9, 89.95e-9, 94.95e-9], abs=1e-15)
    mean, worst = deadtime.summary(values)
    assert mean == pytest.approx(88.2833e-9, abs=1e-13)
    assert worst == pytest.approx(79.95e-9, abs=1e-15)


@pytest.mark.parametrize("values", [[100.0, 102.0, 110.0], [110.0, 102.0, 100.0]])
def test_worst_above_the_mean(values):
    assert deadtime.summary(values) == (104.0, 110.0)


def test_command_prints_mean_and_worst(capsys):
    status = deadtime.main([str(CASES / "three_short_last.txt"), "--vex", "1.0", "--pair", "trig:anode"])
    assert status == 0
    printed = capsys.readouterr().out
    assert "dead_time_mean_ns = 88.2833" in printed
    assert "dead_time_worst_ns = 79.9500" in printed


def test_missing_file():
    with pytest.raises(deadtime.WaveformError, match="cannot read"):
        deadtime.read_waveforms(CASES / "no_such_file.txt")


def test_empty_file():
    with pytest.raises(deadtime.WaveformError, match="empty"):
        deadtime.read_waveforms(CASES / "empty.txt")


def test_garbled_line():
    with pytest.raises(deadtime.WaveformError, match="line 4"):
        deadtime.read_waveforms(CASES / "garbled.txt")


def test_missing_column_fails_the_command(capsys):
    status = deadtime.main([str(CASES / "ramp.txt"), "--vex", "1.0", "--pair", "trig:anode7"])
    assert status == 1
    assert "anode7" in capsys.readouterr().err


def test_empty_summary():
    with pytest.raises(deadtime.WaveformError):
        deadtime.summary([])
