# ---------------------------------------------------------------------------
# test_trim.py: trim bench end to end on a synthetic loop
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
import measure
import trim
from measure import MeasureError

SYNTHETIC = CASES / "synthetic_loop.spice"
GROWING = CASES / "synthetic_loop_growing.spice"
RING = CASES / "synthetic_ring.spice"
TRIM_FIGURES = ("fc_error_6g5_pct", "fc_error_7g5_pct", "fc_error_8g5_pct",
                "s21_6g5_db", "s21_7g5_db", "s21_8g5_db",
                "bw_7g5_ghz", "q_7g5", "s11_db", "nf_db", "kick_ratio")

# synthetic loop values
INPUT_OHMS = 120.0
BLOCK_FARADS = 100e-12
LIMIT_VOLTS = 20e-3


def run_trim(folder, mode, dut=SYNTHETIC, **overrides):
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(CASES / "synthetic_header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "synthetic_cells.spice"),
                       SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.5", SIGNOFF_TEMP="27",
                       SIGNOFF_VDIG="1.2", SIGNOFF_SEED="")
    environment.update(overrides)
    command = [sys.executable, str(ROOT / "trim" / "trim.py"), mode]
    if dut is not None:
        command += ["--dut", str(dut)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, figures


def input_divider(freq):
    """DUT input voltage over open-circuit source voltage, DC blocks included."""
    blocks = 2 / (2j * math.pi * freq * BLOCK_FARADS)
    return abs(INPUT_OHMS / (INPUT_OHMS + 100.0 + blocks))


def tanh_fundamental(amplitude):
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    wave = LIMIT_VOLTS * np.tanh(amplitude * np.sin(phase) / LIMIT_VOLTS)
    return 2 * np.mean(wave * np.sin(phase))


# ---------------------------------------------------------------- end to end

def test_trim_mode_on_synthetic_loop(tmp_path):
    result, figures = run_trim(tmp_path, "trim")
    assert result.returncode == 0, result.stderr
    assert tuple(figures) == TRIM_FIGURES

    for key in ("6g5", "7g5", "8g5"):
        # the synthetic code steps are below 2.2 %, so half a step bounds the error
        assert abs(figures[f"fc_error_{key}_pct"]) < 1.1
        assert abs(figures[f"s21_{key}_db"] - 15.0) < 0.6
    assert figures["q_7g5"] == pytest.approx(7.5 / figures["bw_7g5_ghz"], rel=0.03)
    assert 0.6 < figures["bw_7g5_ghz"] < 1.5

    # worst S11 is at 6.5 GHz, where the DC blocks add the most reactance
    blocks = 2 / (2j * math.pi * 6.5e9 * BLOCK_FARADS)
    load = INPUT_OHMS + blocks
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs((load - 100) / (load + 100))),
                                              abs=0.05)
    assert 0.5 < figures["nf_db"] < 10.0

    # the tank's ring falls by e in 0.34 ns, so 2 ns later it is below 0.3%
    log = (tmp_path / "trim.log").read_text()
    ratios = [float(ratio) for ratio in re.findall(r"^kick \w+: f \d+ q \d+, ring ratio (\S+)$",
                                                   log, re.MULTILINE)]
    assert len(ratios) == 3 and figures["kick_ratio"] == pytest.approx(max(ratios), rel=1e-3)
    assert 0 < figures["kick_ratio"] < 0.03

    # the bandwidth bound reads two more tones at 7.5 GHz only
    widths = re.findall(r"^width  f", log, re.MULTILINE)
    assert widths and log.index("--- 7g5") < log.index("width") < log.index("--- 8g5")
    per_target = [int(runs) for runs in re.findall(r"after \d rounds and (\d+) ac runs", log)]
    total = int(re.search(r"trim session: ac (\d+), tran 3$", log, re.MULTILINE).group(1))
    assert len(per_target) == 3 and total == sum(per_target) + 3
    assert total <= 75
    assert "retry" not in log
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_p1db_mode_on_synthetic_loop(tmp_path):
    result, figures = run_trim(tmp_path, "p1db")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"p1db_dbm", "p1db_6g5_dbm", "p1db_7g5_dbm", "p1db_8g5_dbm",
                            "p1db_6g5_17db_dbm"}

    # the tanh input stage compresses 1 dB at a fixed amplitude on the DUT pins
    small = tanh_fundamental(1e-6) / 1e-6
    amplitudes = np.linspace(1e-3, 30e-3, 3000)
    gains = np.array([tanh_fundamental(a) / a for a in amplitudes]) / small
    at_pins = np.interp(-1.0, 20 * np.log10(gains[::-1]), amplitudes[::-1])
    for key, target in (("6g5", 6.5e9), ("7g5", 7.5e9), ("8g5", 8.5e9)):
        expected = measure.available_power_dbm(at_pins / input_divider(target), 100.0)
        assert figures[f"p1db_{key}_dbm"] == pytest.approx(expected, abs=0.3)
    assert figures["p1db_dbm"] == min(figures[f"p1db_{key}_dbm"] for key in ("6g5", "7g5", "8g5"))


def test_iip3_mode_on_synthetic_loop(tmp_path):
    result, figures = run_trim(tmp_path, "iip3")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"iip3_dbm"}

    # two tones through the tanh stage, all orders included
    per_tone = measure.open_circuit_peak(trim.IIP3_LEVEL_DBM, 100.0) * input_divider(7.5e9)
    spacing = trim.IIP3_SPACING
    time = np.linspace(0, 1 / spacing, 200001)
    low, high = 150 * spacing, 151 * spacing
    wave = LIMIT_VOLTS * np.tanh(per_tone * (np.sin(2 * np.pi * low * time)
                                             + np.sin(2 * np.pi * high * time)) / LIMIT_VOLTS)
    fundamental = measure.tone_amplitude(time, wave, low, 0, 1 / spacing)
    intermod = measure.tone_amplitude(time, wave, 2 * low - high, 0, 1 / spacing)
    expected = measure.iip3_dbm(trim.IIP3_LEVEL_DBM, fundamental, intermod)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.3)


# ---------------------------------------------------------------- failures

def test_missing_environment_fails(tmp_path):
    result, figures = run_trim(tmp_path, "trim", SIGNOFF_VDIG="")
    assert result.returncode != 0 and not figures
    assert "SIGNOFF_VDIG" in result.stderr


def trim_with_tank(tmp_path, tank_line):
    """Trim the synthetic DUT with its tank inductor line replaced."""
    dut = tmp_path / "changed.spice"
    dut.write_text(SYNTHETIC.read_text().replace("ltank    tank     vss      1n", tank_line))
    return run_trim(tmp_path, "trim", dut=dut)


def test_broken_dut_fails(tmp_path):
    result, figures = trim_with_tank(tmp_path, "ltank    tank     nowhere_sub 1n x")
    assert result.returncode != 0 and not figures


def test_dut_without_passband_fails(tmp_path):
    result, figures = trim_with_tank(tmp_path, "ltank    tank     vss      1")
    assert result.returncode != 0 and not figures
    assert "edge" in result.stderr


def test_oscillating_loop_fails_on_the_kick(tmp_path):
    result, figures = run_trim(tmp_path, "trim", dut=GROWING)
    assert result.returncode != 0 and not figures

    # the AC trim sees the stable loop's codes and peaks
    log = (tmp_path / "trim.log").read_text()
    codes = re.findall(r"^trimmed (\w+): f (\d+) q (\d+)", log, re.MULTILINE)
    assert [key for key, _, _ in codes] == ["6g5", "7g5", "8g5"]
    for key, fcode, qcode in codes:
        assert f"{key} at f {fcode} q {qcode}" in result.stderr
    assert "does not decay" in result.stderr
    ratios = [float(ratio) for ratio in re.findall(r"ring ratio (\S+)$", log, re.MULTILINE)]
    assert len(ratios) == 3 and all(0.8 < ratio < 1.5 for ratio in ratios)
    assert "nf " not in log


def test_missing_top_netlist_fails(tmp_path):
    result, figures = run_trim(tmp_path, "trim", dut=tmp_path / "absent.spice")
    assert result.returncode != 0 and "no netlist" in result.stderr


# ---------------------------------------------------------------- fixture

ATTENUATOR_INCLUDES = [CASES / "synthetic_header.spice", CASES / "synthetic_cells.spice",
                       CASES / "series_attenuator.spice"]


def attenuator_ports(freq):
    """S21 and S11 of the series attenuator between 50 ohm ports, DC blocks included."""
    load = 100.0 + 2 / (2j * math.pi * freq * BLOCK_FARADS)
    return 100.0 / (load + 50.0), (load - 50.0) / (load + 50.0)


@pytest.mark.parametrize("kind, drives", [
    ("ac", {"vinp", "vinn", "vdrivep", "vdriven"}),
    ("tran", {"vinp", "vinn", "bdrivep", "bdriven", "venv", "vtone1", "vtone2", "vkick"}),
    ("noise", {"vin", "esrcp", "esrcn"}),
])
def test_decks_take_the_shared_fixture_and_their_own_drives(tmp_path, kind, drives):
    includes = [tmp_path / "first.spice", tmp_path / "second.spice"]
    text = trim.write_deck(tmp_path, kind, includes).read_text()
    listed = re.findall(r"^\.include (\S+)$", text, re.MULTILINE)
    assert listed == [str(path) for path in [*includes, *trim.FIXTURE]]
    names = {line.split()[0] for line in text.splitlines()[1:]
             if line.strip() and not line.startswith(("*", ".", "+"))}
    assert names == drives | set(trim.F_SOURCES) | set(trim.Q_SOURCES)


def test_missing_fixture_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "FIXTURE", (trim.FIXTURE[0], tmp_path / "absent.spice"))
    with pytest.raises(trim.BenchError, match="absent.spice"):
        trim.write_deck(tmp_path, "ac", [])


def test_ac_deck_reads_a_known_attenuator(run_folder):
    log = []
    with trim.LoopBench("ac", run_folder, ATTENUATOR_INCLUDES, 1.2, log) as bench:
        sweep = bench.ac(16, 8, 6e9, 9e9, 4)
    s21, s11 = attenuator_ports(sweep.freq)
    assert sweep.freq == pytest.approx([6e9, 7e9, 8e9, 9e9])
    assert sweep.s21 == pytest.approx(s21, rel=1e-4)
    assert sweep.s11 == pytest.approx(s11, rel=1e-4)
    assert not log


def test_noise_deck_has_noiseless_loads(run_folder):
    s21_db = 20 * math.log10(abs(attenuator_ports(7.5e9)[0]))
    results = {"7g5": {"fcode": 16, "qcode": 8, "fc": 7.5e9, "s21_db": s21_db}}
    figures = trim.noise_figures(run_folder, ATTENUATOR_INCLUDES, 1.2, 27.0, results, [])

    # the attenuator adds as much noise as the source at 27 C, and noisy loads would read 7.91 dB
    assert figures["7g5"] == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.01)


# ---------------------------------------------------------------- kick

RING_FC = 1 / (2 * math.pi * math.sqrt(1e-9 * 0.45e-12))


@pytest.mark.parametrize("ohms", [3333.0, -3333.0])
def test_kick_reads_the_ring_of_a_known_tank(run_folder, ohms):
    deck = run_folder / "ring.spice"
    deck.write_text(RING.read_text().replace("rtank    tank     vss      3333",
                                             f"rtank    tank     vss      {ohms:g}"))
    includes = [CASES / "synthetic_header.spice", CASES / "synthetic_cells.spice", deck]
    log = []
    with trim.LoopBench("tran", run_folder, includes, 1.2, log) as bench:
        ratio = trim.kick(bench, {"fcode": 16, "qcode": 8, "fc": RING_FC})

    # envelope exp(-t / (2 R C)) between the window starts
    spacing = trim.KICK_LATE[0] - trim.KICK_EARLY[0]
    expected = math.exp(-spacing / (2 * ohms * 0.45e-12))
    assert ratio == pytest.approx(expected, rel=0.03)
    assert not log


def test_kick_runs_a_short_transient():
    start = trim.KICK_TIME

    class Recorder:
        def transient(self, fcode, qcode, stop, step, envelope=None, tones=(), kick=None):
            self.call = (fcode, qcode, stop, step, envelope, tones, kick)
            time = np.arange(0, stop, step)
            after = np.clip(time - start, 0, None)
            return time, np.exp(-after / 2e-9) * np.sin(2 * np.pi * 6.5e9 * after)

    bench = Recorder()
    ratio = trim.kick(bench, {"fcode": 9, "qcode": 13, "fc": 6.5e9})
    spacing = trim.KICK_LATE[0] - trim.KICK_EARLY[0]
    assert ratio == pytest.approx(math.exp(-spacing / 2e-9), rel=0.03)

    # a 40 ps triangle of 80 mV, 20 steps a period, 3.5 ns after the kick
    fcode, qcode, stop, step, envelope, tones, kick = bench.call
    assert (fcode, qcode, envelope, tones) == (9, 13, None, ())
    assert step == pytest.approx(1 / (20 * 6.5e9))
    assert start + 3.5e-9 <= stop < start + 3.6e-9
    times = start + np.array([-0.01e-9, 0.02e-9, 0.05e-9, 3e-9])
    assert np.interp(times, *np.transpose(kick)) == pytest.approx([0.0, 0.08, 0.0, 0.0])


def kicked(values):
    keys = ("6g5", "7g5", "8g5")
    results = {key: {"fcode": 8 + i, "qcode": 3 + i} for i, key in enumerate(keys)}
    return dict(zip(keys, values)), results


@pytest.mark.parametrize("values", [(1e-3, 0.2, 1e-4), (0.2, 1e-4, 1e-3), (0.5, 1e-3, 1e-4)])
def test_worst_kick_takes_the_largest(values):
    assert trim.worst_kick(*kicked(values)) == max(values)


@pytest.mark.parametrize("values, failing", [
    ((1e-3, 0.51, 1e-4), ["7g5 at f 9 q 4"]),
    ((1.8, 1e-3, 1e-4), ["6g5 at f 8 q 3"]),
    ((1e-3, 1e-4, float("nan")), ["8g5 at f 10 q 5"]),
    ((0.9, 1e-4, 3.0), ["6g5 at f 8 q 3", "8g5 at f 10 q 5"]),
])
def test_worst_kick_fails_naming_target_and_codes(values, failing):
    with pytest.raises(trim.BenchError) as caught:
        trim.worst_kick(*kicked(values))
    message = str(caught.value)
    assert "does not decay" in message
    assert [name for name in ("6g5 at f 8 q 3", "7g5 at f 9 q 4", "8g5 at f 10 q 5")
            if name in message] == failing


def test_kick_without_record_fails():
    class Empty:
        def transient(self, *args, **kwargs):
            return np.array([0.0, 1e-9]), np.array([0.0, 0.0])

    with pytest.raises(MeasureError):
        trim.kick(Empty(), {"fcode": 9, "qcode": 13, "fc": 6.5e9})


# ---------------------------------------------------------------- figures

def results(s11, nf):
    return {key: {"fc": target * 1.01, "s21_db": 15.0, "bw": 1e9, "s11_db": s11[i], "nf_db": nf[i]}
            for i, (key, target) in enumerate(trim.TARGETS.items())}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_trim_figures_take_the_worst(order):
    s11 = [[-18.0, -12.0, -25.0][i] for i in order]
    nf = [[9.0, 11.5, 10.0][i] for i in order]
    figures = trim.trim_figures(results(s11, nf), 0.02)
    assert tuple(figures) == TRIM_FIGURES
    assert figures["kick_ratio"] == 0.02
    assert figures["s11_db"] == -12.0
    assert figures["nf_db"] == 11.5
    assert figures["fc_error_8g5_pct"] == pytest.approx(1.0)
    assert figures["q_7g5"] == pytest.approx(7.575)


@pytest.mark.parametrize("values", [(-33.0, -35.5, -34.0), (-35.5, -33.0, -34.0)])
def test_p1db_figures_take_the_worst(values):
    p1db = dict(zip(("6g5", "7g5", "8g5"), values), **{"6g5_17db": -40.0})
    figures = trim.p1db_figures(p1db)
    assert figures["p1db_dbm"] == -35.5
    assert figures["p1db_6g5_17db_dbm"] == -40.0


def test_trim_levels_follow_the_code_bits():
    levels = dict(trim.trim_levels(0b10110, 0b1001, 1.08))
    assert [levels[name] for name in trim.F_SOURCES] == [1.08, 0.0, 1.08, 1.08, 0.0]
    assert [levels[name] for name in trim.Q_SOURCES] == [1.08, 0.0, 0.0, 1.08]
    with pytest.raises(trim.BenchError):
        trim.trim_levels(32, 0, 1.2)
    with pytest.raises(trim.BenchError):
        trim.trim_levels(0, -1, 1.2)
