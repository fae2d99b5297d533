# ---------------------------------------------------------------------------
# test_curves_area.py: device lists behind the area estimate
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc"))
from curves_area import AreaError, devices, value_of   # noqa: E402

NETLIST = (CASES / "curves_area_netlist.spice").read_text()


# ---------------------------------------------------------------- values

@pytest.mark.parametrize("text, value", [
    ("5u", 5e-6), ("2e-6", 2e-6), ("0.13u", 0.13e-6), ("1meg", 1e6), ("36", 36.0),
    ("'1.2u*cells'", 4.8e-6), ("'cells/2 + 1'", 3.0),
])
def test_values_are_read(text, value):
    assert value_of(text, {"cells": 4.0}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["'1.2u*rows'", "'__import__(1)'", "'2**'", "w"])
def test_unknown_or_garbled_values_fail(text):
    with pytest.raises(AreaError):
        value_of(text, {"cells": 4.0})


# ---------------------------------------------------------------- devices

def test_block_flattens_with_multipliers():
    listed = {(pcell, tuple(sorted(params.items()))): count
              for pcell, params, count in devices(NETLIST, "block")}
    assert listed == {
        ("nmos", (("l", "0.5u"), ("ng", "1"), ("w", "5u"))): 4,
        ("nmos", (("l", "0.13u"), ("ng", "2"), ("w", "2u"))): 4,
        ("nmos", (("l", "5u"), ("ng", "4"), ("w", "4.8u"))): 1,
        ("rsil", (("l", "10u"), ("w", "0.5u"))): 1,
        ("cmim", (("l", "36u"), ("w", "36u"))): 1,
        ("npn13G2", ()): 1,
    }


def test_unit_cell_alone():
    assert devices(NETLIST, "unit") == [("nmos", {"w": "2u", "l": "0.13u", "ng": "2"}, 2)]


def test_missing_subckt_fails():
    with pytest.raises(AreaError, match="other"):
        devices(NETLIST, "other")


@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_nmos w=5u l=0.5u ng=1 m=3", "mystery_fet w=5u l=0.5u ng=1 m=3", "mystery_fet"),
    ("XR1 a b vss rsil w=0.5u l=10u", "XR1 a b vss rsil l=10u", "lacks w"),
    ("m=3", "m=1.5", "m=1.5"),
    ("XQ1 vcc", "Q1 vcc", "Q1"),
    (".ends\n\n.subckt unit", "\n.subckt unit", "opens inside"),
])
def test_garbled_netlists_fail(old, new, message):
    assert old in NETLIST
    with pytest.raises(AreaError, match=message):
        devices(NETLIST.replace(old, new, 1), "block")
