from pathlib import Path

import pytest

from thorn_quench import netcap

CASES = Path(__file__).parent / "cases"


def test_known_totals():
    caps = netcap.capacitors((CASES / "netcap.spice").read_text())
    total = netcap.totals(caps)
    assert total["anode"] == pytest.approx(5.0e-15)
    assert total["bias"] == pytest.approx(2.5e-15)
    assert total["vss"] == pytest.approx(6.5e-15)
    assert netcap.couplings(caps, "anode")["bias"] == pytest.approx(0.5e-15)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="line 3"):
        netcap.capacitors((CASES / "netcap_garbled.spice").read_text())


def test_missing_value_fails():
    with pytest.raises(ValueError):
        netcap.capacitors("Cw0 anode bias\n")
