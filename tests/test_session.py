# ---------------------------------------------------------------------------
# test_session.py: persistent ngspice session on a switched RLC deck
# ---------------------------------------------------------------------------

import math

import pytest

from conftest import CASES
import measure
from session import Session, SimulationError, first_failure, write_spiceinit


def switched_centre(code):
    capacitance = 0.3e-12 + 0.1e-12 * (code & 1) + 0.2e-12 * (code >> 1 & 1)
    return 1 / (2 * math.pi * math.sqrt(1e-9 * capacitance))


def open_session(folder):
    session = Session(CASES / "rlc_switched.cir", folder, "rlc")
    session.command("set wr_singlescale", "set wr_vecnames")
    return session


def test_alter_and_rerun_without_reload(run_folder):
    with open_session(run_folder) as session:
        pid = session.process.pid
        for code in (0, 3, 1, 2):
            session.alter("vtrim1", 1.2 if code & 2 else 0.0)
            session.alter("vtrim0", 1.2 if code & 1 else 0.0)
            path = session.run("ac lin 601 5g 11g", ["v(tank)"], "ac.txt")
            data = measure.read_wrdata(path)
            fc, _ = measure.peak(data["frequency"], data["v(tank)"])
            assert fc == pytest.approx(switched_centre(code), rel=1e-3)
            assert session.process.pid == pid
        assert session.counts["ac"] == 4

    log = (run_folder / "rlc.log").read_text()
    assert log.count("Circuit: rlc_switched") == 1
    assert session.process.returncode == 0


def test_ngspice_error_fails_and_session_survives(run_folder):
    with open_session(run_folder) as session:
        with pytest.raises(SimulationError, match="no such device"):
            session.alter("vnothere", 1.0)
        with pytest.raises(SimulationError, match="no such vector"):
            session.run("ac lin 11 5g 11g", ["v(nowhere)"], "ac.txt")
        assert not (run_folder / "ac.txt").exists()
        session.run("ac lin 11 5g 11g", ["v(tank)"], "ac.txt")


def test_missing_output_file_fails(run_folder):
    with open_session(run_folder) as session:
        # wrdata with no vector writes nothing and prints no error
        with pytest.raises(SimulationError, match="no output"):
            session.run("ac lin 11 5g 11g", [], "ac.txt")


def test_stale_output_is_not_reused(run_folder):
    (run_folder / "ac.txt").write_text(" frequency v(tank) v(tank)\n 1 2 3\n")
    with open_session(run_folder) as session:
        with pytest.raises(SimulationError):
            session.run("ac lin 11 5g 11g", ["v(nowhere)"], "ac.txt")
    assert not (run_folder / "ac.txt").exists()


def test_bad_deck_fails_at_load(run_folder):
    deck = run_folder / "broken.cir"
    deck.write_text("broken\n.include /nonexistent/models.lib\nr1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError):
        Session(deck, run_folder, "broken")


def test_dead_ngspice_fails(run_folder):
    session = open_session(run_folder)
    session.process.kill()
    session.process.wait()
    with pytest.raises(SimulationError, match="exited"):
        session.command("echo alive")
    session.kill()


def test_spiceinit_holds_one_thread_and_kit_models(tmp_path):
    text = write_spiceinit(tmp_path).read_text()
    assert text.splitlines() == ["set num_threads=1"]

    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "osdi").mkdir(parents=True)
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (kit / "osdi" / name).write_text("")
    (kit / ".spiceinit").write_text(
        "* kit init\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
        "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'\n")
    lines = write_spiceinit(tmp_path, tmp_path / "kit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert lines[1:] == [f"osdi '{kit / 'osdi' / name}'" for name in ("psp103.osdi", "r3_cmc.osdi")]

    (kit / "osdi" / "r3_cmc.osdi").unlink()
    with pytest.raises(SimulationError, match="missing"):
        write_spiceinit(tmp_path, tmp_path / "kit")


# ---------------------------------------------------------------- output screening

def test_singular_matrix_recovered_by_gmin_stepping_passes():
    output = ["Warning: singular matrix:  check node x.q1#baseBI",
              "Note: Dynamic gmin stepping completed",
              "No. of Data Rows : 3"]
    assert first_failure(output) is None


def test_singular_matrix_without_recovery_fails():
    output = ["Warning: singular matrix:  check node x.q1#baseBI",
              "No. of Data Rows : 3"]
    assert first_failure(output) == output[0]


def test_recovery_does_not_hide_other_errors():
    output = ["Note: Dynamic gmin stepping completed",
              "Error: no such vector v(out_q)"]
    assert first_failure(output) == output[1]


def test_clean_output_passes():
    assert first_failure(["Reference value :  6.30500e+09", "No. of Data Rows : 3"]) is None
