# ---------------------------------------------------------------------------
# test_model.py: the real-number model, its testbench and its sweep
# ---------------------------------------------------------------------------

import bisect
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "xschem"))
import pl_fdac_gen   # noqa: E402

MODEL = ROOT / "model" / "pesto_loop_model.sv"
TESTBENCH = ROOT / "model" / "pesto_loop_model_tb.sv"
SWEEP = ROOT / "model" / "pesto_loop_sweep.sv"
SYNTHETIC = CASES / "model_table_synthetic.txt"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


# ---------------------------------------------------------------- synthetic table
# fc rises exponentially from 4.4 GHz at code 0 to 9.4 GHz at code 31 and
# by 3% from Q code 0 to 15. 1/Q falls from 1/1.5 to 1/20 with the Q code
# and by 5% more at code 31. k = gain/Q falls from 2.1 to 1.26 with the Q
# code and by a factor exp(-0.1) up the frequency codes.

F_CODES = list(range(8)) + list(range(8, 31, 2)) + [31]
Q_CODES = [0, 5, 10, 15]


def synthetic_table():
    lines = ["27 3.6 5e-6 150e-9", f"{len(F_CODES)} {len(Q_CODES)}",
             " ".join(map(str, F_CODES)), " ".join(map(str, Q_CODES))]
    for fcode in F_CODES:
        x = fcode / 31
        for qcode in Q_CODES:
            y = qcode / 15
            fc = 4.4e9 * (9.4 / 4.4) ** x * (1 + 0.03 * y)
            quality = 1 / ((1 / 1.5 + (1 / 20 - 1 / 1.5) * y ** 1.2) * (1 - 0.05 * x))
            k = 2.1 * (1.26 / 2.1) ** y * math.exp(-0.1 * x)
            lines.append(f"{fcode} {qcode} {fc:.6e} {quality:.5f} {20 * math.log10(k * quality):.4f}")
    lines.append("0.004 0.002 0.3")
    return "\n".join(lines) + "\n"


def test_synthetic_table_is_its_formula():
    assert SYNTHETIC.read_text() == synthetic_table()


# ---------------------------------------------------------------- Icarus runs

def compile_sv(build, *sources):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not (result.stdout + result.stderr).strip(), "iverilog warns:\n" + result.stdout + result.stderr
    return build


def vvp(build, *args):
    return subprocess.run(["vvp", "-n", str(build), *args], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def sweep_build(tmp_path_factory):
    return compile_sv(tmp_path_factory.mktemp("sweep") / "sweep.vvp", MODEL, SWEEP)


def run_sweep(build, out, seeds=1, table=SYNTHETIC, codes=None):
    args = [f"+table={table}", f"+out={out}", f"+seeds={seeds}"]
    if codes is not None:
        args.append(f"+codes={codes}")
    result = vvp(build, *args)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    assert lines[-1] == f"end {len(lines) - 1}"
    rows = []
    for line in lines[:-1]:
        words = line.split()
        assert len(words) == 6, line
        rows.append((*map(int, words[:3]), *map(float, words[3:])))
    return rows


def read_table(path):
    words = path.read_text().split()
    temp_c, r_e, i_quarter, settle_s = map(float, words[:4])
    n_f, n_q = int(words[4]), int(words[5])
    position = 6
    f_codes = [int(word) for word in words[position:position + n_f]]
    position += n_f
    q_codes = [int(word) for word in words[position:position + n_q]]
    position += n_q
    entries = {}
    for _ in range(n_f * n_q):
        fcode, qcode = int(words[position]), int(words[position + 1])
        entries[(fcode, qcode)] = tuple(float(word) for word in words[position + 2:position + 5])
        position += 5
    sigmas = tuple(map(float, words[position:position + 3]))
    assert position + 3 == len(words)
    return dict(temp_c=temp_c, r_e=r_e, i_quarter=i_quarter, settle_s=settle_s,
                f_codes=f_codes, q_codes=q_codes, entries=entries, sigmas=sigmas)


# ---------------------------------------------------------------- DAC law

def test_dac_law_matches_the_generator(tmp_path):
    program = tmp_path / "law.sv"
    program.write_text(
        "`timescale 1ps/1fs\n"
        "module law;\n"
        "  logic [4:0] trim_f = '0;\n"
        "  logic [3:0] trim_q = '0;\n"
        "  real rf_out, fc_hz, q_factor, gain_db;\n"
        "  logic settled;\n"
        "  pesto_loop_model model (.trim_f(trim_f), .trim_q(trim_q), .rf_in(0.0), .rf_out(rf_out),\n"
        "    .fc_hz(fc_hz), .q_factor(q_factor), .gain_db(gain_db), .settled(settled));\n"
        "  initial begin\n"
        "    for (int code = 0; code < 32; code++) $display(\"quarters %0d %0d\", code, model.quarters(code));\n"
        "    $finish;\n"
        "  end\n"
        "endmodule\n")
    result = vvp(compile_sv(tmp_path / "law.vvp", MODEL, program), f"+table={SYNTHETIC}")
    assert result.returncode == 0, result.stdout + result.stderr
    quarters = {}
    for line in result.stdout.splitlines():
        if line.startswith("quarters "):
            code, count = map(int, line.split()[1:])
            quarters[code] = count
    assert sorted(quarters) == list(range(32))

    start = [quarters[4 * s] for s in range(8)]
    step0 = [quarters[4 * s + 1] - quarters[4 * s] for s in range(8)]
    step1 = [quarters[4 * s + 2] - quarters[4 * s] for s in range(8)]
    assert (start, step0, step1) == (pl_fdac_gen.A, pl_fdac_gen.a, pl_fdac_gen.b)
    for s in range(8):
        assert quarters[4 * s + 3] == start[s] + step0[s] + step1[s]


# ---------------------------------------------------------------- testbench

def test_testbench_passes(tmp_path):
    result = vvp(compile_sv(tmp_path / "tb.vvp", MODEL, TESTBENCH))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    lines = output.splitlines()
    passes = [line for line in lines if line.startswith("PASS ")]
    assert not [line for line in lines if line.startswith("FAIL ")], output
    assert f"SUMMARY {len(passes)} checks, 0 failed" in lines, output
    assert len(passes) >= 29
    assert "$finish called" in lines[-1]


# ---------------------------------------------------------------- sweep

def hand_response(table, fcode, qcode):
    """fc, Q and gain in dB at a code pair, from the table by the model's equations."""
    thermal = BOLTZMANN * (table["temp_c"] + 273.15) / CHARGE

    def log_gm(code):
        segment, f0, f1 = code >> 2, code & 1, code >> 1 & 1
        current = table["i_quarter"] * (pl_fdac_gen.A[segment] + pl_fdac_gen.a[segment] * f0
                                        + pl_fdac_gen.b[segment] * f1)
        return math.log(current / (thermal + current * table["r_e"]))

    def neighbours(codes, code):
        upper = bisect.bisect_left(codes, code)
        if codes[upper] == code:
            return code, code
        return codes[upper - 1], codes[upper]

    def coordinates(f, q):
        fc, quality, gain_db = table["entries"][(f, q)]
        return np.array([math.log(fc), 1 / quality, gain_db / 20 * math.log(10) - math.log(quality)])

    f_low, f_high = neighbours(table["f_codes"], fcode)
    q_low, q_high = neighbours(table["q_codes"], qcode)
    t = 0.0 if f_low == f_high else (log_gm(fcode) - log_gm(f_low)) / (log_gm(f_high) - log_gm(f_low))
    u = 0.0 if q_low == q_high else (qcode - q_low) / (q_high - q_low)
    at_q_low = (1 - t) * coordinates(f_low, q_low) + t * coordinates(f_high, q_low)
    at_q_high = (1 - t) * coordinates(f_low, q_high) + t * coordinates(f_high, q_high)
    ln_fc, inv_q, ln_k = (1 - u) * at_q_low + u * at_q_high
    quality = 1 / inv_q
    return math.exp(ln_fc), quality, 20 * math.log10(math.exp(ln_k) * quality)


def test_sweep_of_one_seed_matches_the_equations(sweep_build, tmp_path):
    rows = run_sweep(sweep_build, tmp_path / "out.txt")
    assert len(rows) == 512
    assert [(row[1], row[2]) for row in rows] == [(f, q) for f in range(32) for q in range(16)]
    assert {row[0] for row in rows} == {0}

    table = read_table(SYNTHETIC)
    untabled = 0
    for _, fcode, qcode, fc, quality, gain_db in rows:
        if (fcode, qcode) in table["entries"]:
            assert (fc, quality, gain_db) == table["entries"][(fcode, qcode)]
            continue
        untabled += 1
        want_fc, want_q, want_gain = hand_response(table, fcode, qcode)
        assert fc == pytest.approx(want_fc, rel=1e-6), (fcode, qcode)
        assert quality == pytest.approx(want_q, rel=1e-6), (fcode, qcode)
        assert gain_db == pytest.approx(want_gain, rel=1e-6, abs=1e-6), (fcode, qcode)
    assert untabled == 512 - 84


def test_ln_gm_steps_differ_from_code_steps():
    # t taken linear in the code would put code 9 at the geometric mean of
    # codes 8 and 10, which the 1e-6 tolerance above tells apart
    table = read_table(SYNTHETIC)
    fc_low, fc_high = table["entries"][(8, 5)][0], table["entries"][(10, 5)][0]
    assert abs(hand_response(table, 9, 5)[0] / math.sqrt(fc_low * fc_high) - 1) > 1e-4


def test_sweep_spread_over_seeds(sweep_build, tmp_path):
    codes = CASES / "model_codes_spread.txt"
    pairs = [tuple(map(int, line.split())) for line in codes.read_text().splitlines()]
    seeds = 400
    rows = run_sweep(sweep_build, tmp_path / "out.txt", seeds=seeds, codes=codes)
    assert len(rows) == seeds * len(pairs)
    assert [row[:3] for row in rows] == [(seed, *pair) for seed in range(seeds) for pair in pairs]
    again = run_sweep(sweep_build, tmp_path / "again.txt", seeds=seeds, codes=codes)
    assert again == rows

    table = read_table(SYNTHETIC)
    sigma_fc, sigma_tilt, sigma_gain = table["sigmas"]
    values = np.array([row[3:] for row in rows]).reshape(seeds, len(pairs), 3)
    nominal = values[0]
    for index, pair in enumerate(pairs):
        assert tuple(nominal[index]) == pytest.approx(hand_response(table, *pair), rel=1e-6)
    assert np.all(values[:, :, 1] == nominal[:, 1])

    # each code moves by the common part and its share of the tilt
    ratio = values[1:, :, 0] / nominal[:, 0] - 1
    shift = values[1:, :, 2] - nominal[:, 2]
    for index, (fcode, _) in enumerate(pairs):
        expected = math.hypot(sigma_fc, sigma_tilt * (2 * fcode / 31 - 1))
        assert ratio[:, index].std() == pytest.approx(expected, rel=0.15)
        assert abs(ratio[:, index].mean()) < 3 * expected / math.sqrt(seeds)
    assert shift.std() == pytest.approx(sigma_gain, rel=0.15)
    assert np.all(np.abs(shift - shift[:, :1]) < 1e-6)

    # codes 16 0 and 16 15 share their frequency code's part; the tilt
    # raises code 31 against code 0 as often as it lowers it
    column = {pair: index for index, pair in enumerate(pairs)}
    same_code = ratio[:, column[(16, 0)]] - ratio[:, column[(16, 15)]]
    assert np.all(np.abs(same_code) < 1e-8)
    ends = ratio[:, column[(31, 15)]] - ratio[:, column[(0, 0)]]
    assert ends.std() == pytest.approx(2 * sigma_tilt, rel=0.15)
    common = (ratio[:, column[(31, 15)]] + ratio[:, column[(0, 0)]]) / 2
    assert common.std() == pytest.approx(sigma_fc, rel=0.15)
    step = ratio[:, column[(17, 8)]] - ratio[:, column[(16, 0)]]
    assert np.allclose(step, ends / 31, rtol=1e-5, atol=1e-9)


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("name, message", [
    ("model_table_garbled_short.txt", "table ends before row 39 fc_hz"),
    ("model_table_garbled_order.txt", "frequency codes are not strictly ascending at 8"),
    ("model_table_garbled_no31.txt", "frequency codes must hold 0 and 31"),
    ("model_table_garbled_negative_fc.txt", "row 50 has fc -6.5755e+09"),
    ("model_table_garbled_rows.txt", "row 58 should hold codes 20 5"),
    ("model_table_garbled_token.txt", "row 43 qcode is '10.5', not an integer"),
    ("model_table_garbled_temperature.txt", "temperature -274 C is not above absolute zero"),
    ("model_table_missing.txt", "cannot open the table"),
])
def test_a_garbled_table_is_fatal(sweep_build, tmp_path, name, message):
    table = CASES / name
    result = vvp(sweep_build, f"+table={table}", f"+out={tmp_path / 'out.txt'}", "+seeds=1")
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert "FATAL: " in output and f"{table}: {message}" in output, output
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("drop, message", [
    ("+table=", "+table=FILE"),
    ("+out=", "+out=FILE is missing"),
    ("+seeds=", "+seeds=N with a whole N of at least 1 is missing"),
])
def test_a_missing_plusarg_is_fatal(sweep_build, tmp_path, drop, message):
    args = [f"+table={SYNTHETIC}", f"+out={tmp_path / 'out.txt'}", "+seeds=1"]
    result = vvp(sweep_build, *[arg for arg in args if not arg.startswith(drop)])
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert "FATAL: " in output and message in output, output


@pytest.mark.parametrize("args, message", [
    (["+seeds=0"], "+seeds=N with a whole N of at least 1 is missing"),
    (["+seeds=2x"], "+seeds=N with a whole N of at least 1 is missing"),
    (["+seeds=1", f"+codes={CASES / 'model_codes_garbled.txt'}"], "line 2 is not a pair of codes"),
    (["+seeds=1", f"+codes={CASES / 'model_codes_missing.txt'}"], "cannot open the codes file"),
])
def test_bad_sweep_arguments_are_fatal(sweep_build, tmp_path, args, message):
    result = vvp(sweep_build, f"+table={SYNTHETIC}", f"+out={tmp_path / 'out.txt'}", *args)
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert "FATAL: " in output and message in output, output


def test_an_unwritable_sweep_output_is_fatal(sweep_build, tmp_path):
    out = tmp_path / "no_folder" / "out.txt"
    result = vvp(sweep_build, f"+table={SYNTHETIC}", f"+out={out}", "+seeds=1")
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert f"{out}: cannot write" in output, output
