import pytest

from thorn_quench import model_bench, spice

HEADER = """* typical vex=1.0
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-3 method=gear klu
.param vex=1.0
"""


def test_figures_scalars_vectors_and_measures():
    log = "\n".join([
        "tap_v = 0.196385",
        "dead_time           =  9.980539e-08 targ=  1.774905e-06 trig=  1.675100e-06",
        "current[1] = 2e-06",
        "current[0] = 1e-06",
        "Reference value :  0.00000e+00",
        "code = 29",
    ])
    found = spice.figures(log)
    assert found["tap_v"] == 0.196385
    assert found["dead_time"] == 9.980539e-08
    assert found["current"] == [1e-06, 2e-06]
    assert found["code"] == 29
    assert "Reference" not in found


def test_figures_with_a_gap_in_a_vector_fail():
    with pytest.raises(spice.SimulationError, match="current"):
        spice.figures("current[0] = 1\ncurrent[2] = 3\n")


def test_mismatch_header_switches_sections_and_seed():
    text = spice.mismatch_header(HEADER, 7)
    assert ".lib /kit/models/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert "seed=7 " in text and "seed=1 " not in text
    assert spice.mismatch_header(text, 7) == text


def test_mismatch_header_without_a_seed_fails():
    with pytest.raises(spice.SimulationError, match="seed"):
        spice.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


def test_with_excess_replaces_vex_and_needs_it():
    assert ".param vex=2.0" in spice.with_excess(HEADER, 2.0)
    with pytest.raises(spice.SimulationError):
        spice.with_excess(HEADER.replace(".param vex=1.0\n", ""), 2.0)


def test_parameters_name_a_missing_figure():
    blocks = {name: {} for name in ("dac", "ramps", "comparator", "comparator_noise", "dac_mismatch",
                                    "sink_mismatch", "comparator_mismatch")}
    with pytest.raises(spice.SimulationError, match="dac printed no reference_v"):
        model_bench.parameters("typical", 1.0, blocks)
