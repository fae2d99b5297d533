# ------------------------------------------------------------
# test_fdac_gen.py: the frequency DAC's schematic generator
# ------------------------------------------------------------

import importlib.util
import re

import pytest

from conftest import ROOT


def load_generator():
    spec = importlib.util.spec_from_file_location("pl_fdac_gen", ROOT / "xschem" / "pl_fdac_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def gen():
    return load_generator()


# ---------------------------------------------------------------- the committed file

def test_committed_schematic_is_the_generators_output(gen, tmp_path):
    out = tmp_path / "pl_fdac.sch"
    gen.write(out)
    assert out.read_text() == (ROOT / "xschem" / "pl_fdac.sch").read_text()


# ---------------------------------------------------------------- inclusion-exclusion

def test_mobius_of_a_known_table(gen):
    # segment currents 10, 11, 13, 16, 20, 23, 28, 40 over the bits f2, f3, f4
    table = [10, 11, 13, 16, 20, 23, 28, 40]
    w = gen.mobius(table)
    assert w == {0: 10, 1: 1, 2: 3, 3: 2, 4: 10, 5: 2, 6: 5, 7: 7}
    # every segment is the sum of the weights of its bits' subsets
    for s in range(8):
        assert sum(w[t] for t in range(8) if t & s == t) == table[s]


def test_a_negative_weight_stops_the_generator(gen, monkeypatch):
    # the second segment starting below the first needs negative current
    monkeypatch.setattr(gen, "A", [92, 80, 160, 214, 291, 397, 554, 797])
    with pytest.raises(SystemExit, match="negative"):
        gen.groups()


@pytest.mark.parametrize("quarters, cells", [(0, (0, 0, 0)), (1, (0, 0, 1)), (2, (0, 1, 0)),
                                             (3, (0, 1, 1)), (4, (1, 0, 0)), (7, (1, 1, 1)),
                                             (81, (20, 0, 1))])
def test_quarter_counts_split_into_cells_and_stacks(gen, quarters, cells):
    assert gen.cells_of(quarters) == cells


# ---------------------------------------------------------------- the law as built

def test_codes_follow_the_law_table(gen):
    cells = [gen.code_cells(code) for code in range(32)]
    # every code of every segment: A, A+a, A+b, A+a+b in quarters, to within
    # the stacks' departure from a half and a quarter (under 0.04 cells a
    # group, a few tenths of a percent of a code's current)
    for s in range(8):
        law = [gen.A[s], gen.A[s] + gen.a[s], gen.A[s] + gen.b[s], gen.A[s] + gen.a[s] + gen.b[s]]
        for j in range(4):
            assert cells[4 * s + j] == pytest.approx(law[j] / 4, rel=0.004, abs=0.04)
    # each code adds current
    assert all(hi > lo for lo, hi in zip(cells, cells[1:]))


@pytest.mark.parametrize("start, cells", [(88, 22.0), (89, 22.234), (90, 22.481), (91, 22.715)])
def test_code_0_is_the_fixed_group_alone(gen, monkeypatch, start, cells):
    # the segment starts keep their steps above the first
    monkeypatch.setattr(gen, "A", [start] + gen.A[1:])
    assert gen.code_cells(0) == pytest.approx(cells)


def test_schematic_holds_every_group_and_its_cells(gen, tmp_path):
    out = tmp_path / "pl_fdac.sch"
    gen.write(out)
    text = out.read_text()
    for name, bits, quarters in gen.groups():
        whole, half, quarter = gen.cells_of(quarters)
        seg = int(name[1])
        # the segment bits' chain is shared, and a weight adds its own switch
        assert len(re.findall(rf"name=MSC{seg}_\d ", text)) == bin(seg).count("1")
        assert (f"name=MS{name} " in text) == (name[0] != "O")
        if whole:
            assert re.search(rf"name=MU{name} l=1u w=1.13u ng=1 m={whole} ", text)
        assert (f"name=MH{name}_1 " in text) == bool(half)
        assert (f"name=MQ{name}_3 " in text) == bool(quarter)
    # no path has more than four switches: three segment bits and one weight bit
    assert not re.search(r"name=MSC\d_3 ", text)
