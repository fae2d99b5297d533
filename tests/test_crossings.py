# ---------------------------------------------------------------------------
# test_crossings.py: crossing corners and the figure reader
# ---------------------------------------------------------------------------

import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import crossings                                       # noqa: E402


def test_reads_each_figure_of_a_crossing():
    output = ("kick ss_wcs_hot: ring_ratio_f0=0.012, ring_ratio=0.25\n"
              "tune ff_bcs_cold: fc_low_ghz=7.95, fc_high_ghz=1.4049e+01\n")
    rows = crossings.figures(output)
    assert rows == [("ss_wcs_hot", "kick", "ring_ratio_f0", 0.012),
                    ("ss_wcs_hot", "kick", "ring_ratio", 0.25),
                    ("ff_bcs_cold", "tune", "fc_low_ghz", 7.95),
                    ("ff_bcs_cold", "tune", "fc_high_ghz", 14.049)]


def test_skips_ranges_rows_and_other_corners():
    output = ("passband ss_bcs: peak_db=10.3..19.1, fc_ghz=7.01\n"
              "row passband_fc, met on the schematic: 7.01 GHz at ss_bcs\n"
              "passband tt: fc_ghz=7.3\n")
    assert crossings.figures(output) == [("ss_bcs", "passband", "fc_ghz", 7.01)]


def test_garbled_output_gives_no_figure():
    assert crossings.figures("tune ss_bcs: ngspice: Error: bad type\n") == []


def test_configuration_adds_every_crossing(tmp_path):
    text = crossings.configuration(tmp_path).read_text()
    assert str(tmp_path / "pesto_loop.limits.toml") in text
    for name, corner in crossings.CROSSINGS:
        block = text.split(f'name    = "{name}"')[1].split("[[")[0]
        assert f'process = "{corner["process"]}"' in block
        assert f'vdd     = {corner["vdd"]}' in block
        assert f'temp    = {corner["temp"]}' in block
    assert math.isclose(dict(crossings.CROSSINGS)["ss_wcs_hot"]["temp"], 85)
