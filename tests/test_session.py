# ---------------------------------------------------------------------------
# test_session.py: persistent ngspice session on a switched RLC deck
# ---------------------------------------------------------------------------

import math
from collections import Counter

import pytest

from conftest import CASES
import measure
from session import (ConvergenceError, Session, SimulationError, Simulator, convergence_failure,
                     first_failure, write_spiceinit)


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
    assert text.splitlines() == ["set num_threads=1", "set numdgt=15"]

    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "osdi").mkdir(parents=True)
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (kit / "osdi" / name).write_text("")
    (kit / ".spiceinit").write_text(
        "* kit init\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
        "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'\n")
    lines = write_spiceinit(tmp_path, tmp_path / "kit").read_text().splitlines()
    assert lines[:2] == ["set num_threads=1", "set numdgt=15"]
    assert lines[2:] == [f"osdi '{kit / 'osdi' / name}'" for name in ("psp103.osdi", "r3_cmc.osdi")]

    (kit / "osdi" / "r3_cmc.osdi").unlink()
    with pytest.raises(SimulationError, match="missing"):
        write_spiceinit(tmp_path, tmp_path / "kit")


def test_wrdata_tells_apart_times_a_femtosecond_apart(ngspice_batch, tmp_path):
    deck = tmp_path / "steps.cir"
    deck.write_text("* femtosecond steps near a stop time\n"
                    "v1 a 0 pwl(0 0 3.71336997n 1 3.71336998n 0)\n"
                    "r1 a 0 1k\n"
                    ".control\nset wr_singlescale\nset wr_vecnames\n"
                    "tran 1p 3.71337n\nwrdata steps.txt v(a)\n.endc\n.end\n")
    folder = ngspice_batch(deck)
    times = [line.split()[0] for line in (folder / "steps.txt").read_text().splitlines()[1:]]
    assert len(set(times)) == len(times)
    assert len(times[-1].split("e")[0].replace(".", "").lstrip("-")) >= 15


# ---------------------------------------------------------------- output screening

STEPPING_WARNINGS = ["Warning: singular matrix:  check node x.q1#baseBI",
                     "Warning: spfactor.c, 230, Pivot for step = 2252 not found"]


@pytest.mark.parametrize("warning", STEPPING_WARNINGS)
def test_warning_recovered_by_gmin_stepping_passes(warning):
    output = [warning,
              "Note: Dynamic gmin stepping completed",
              "No. of Data Rows : 3"]
    assert first_failure(output) is None


@pytest.mark.parametrize("warning", STEPPING_WARNINGS)
def test_warning_without_recovery_fails(warning):
    output = [warning, "No. of Data Rows : 3"]
    assert first_failure(output) == output[0]


def test_recovery_does_not_hide_other_errors():
    output = ["Note: Dynamic gmin stepping completed",
              "Error: no such vector v(out_q)"]
    assert first_failure(output) == output[1]


def test_clean_output_passes():
    assert first_failure(["Reference value :  6.30500e+09", "No. of Data Rows : 3"]) is None


# ---------------------------------------------------------------- convergence

def test_convergence_failures_are_told_apart():
    transient = ["Warning: Dynamic gmin stepping failed",
                 "Warning: source stepping failed",
                 "Error: Transient op failed, timestep too small",
                 "run simulation(s) aborted"]
    assert first_failure(transient) == transient[2]
    assert convergence_failure(transient) == transient[0]

    for line in ("doAnalyses: TRAN:  Timestep too small; time = 3.666e-08, timestep = 1.25e-22",
                 "Warning: singular matrix:  check node x.q1#baseBI",
                 "Too many iterations without convergence",
                 "Warning: non-convergence, node x.n2p is nan",
                 "doAnalyses: iteration limit reached"):
        assert convergence_failure([line]) == line


def test_recovered_stepping_is_no_convergence_failure():
    output = ["Warning: singular matrix:  check node x.q1#baseBI",
              "Warning: Dynamic gmin stepping failed",
              "Note: Source stepping completed",
              "Error: no such vector v(out_q)"]
    assert first_failure(output) == output[3]
    assert convergence_failure(output) is None


def test_session_raises_convergence_error_on_ngspice_output(run_folder):
    with open_session(run_folder) as session:
        with pytest.raises(ConvergenceError, match="timestep too small"):
            session.command("echo Error: timestep too small at 1.2e-08")
        with pytest.raises(SimulationError) as caught:
            session.alter("vnothere", 1.0)
        assert not isinstance(caught.value, ConvergenceError)


class FakeSession:
    """Stand-in for Session that records commands and fails runs on request."""

    def __init__(self, plan):
        self.plan = plan

    def __call__(self, deck, folder, name):
        session = FakeSession(self.plan)
        session.name = name
        session.lines = []
        session.counts = Counter()
        session.killed = False
        self.plan.setdefault("sessions", []).append(session)
        return session

    def command(self, *lines):
        self.lines += lines

    def run(self, analysis, vectors, output):
        self.counts[analysis.split()[0]] += 1
        failures = self.plan.get("failures", [])
        if failures:
            raise failures.pop(0)
        return f"{self.name}/{output}"

    def close(self):
        pass

    def kill(self):
        self.killed = True


STATE = ["alter vtf4 dc = 1.2", "alter vtq0 dc = 0"]
SETUP = ["set wr_vecnames"]


def test_convergence_failure_retries_in_a_fresh_session():
    plan = {"failures": [ConvergenceError("ngspice failed on 'ac': singular matrix\n(log)")]}
    log = []
    simulator = Simulator("deck", "folder", "ngspice_ac", SETUP, log, start=FakeSession(plan))
    assert simulator.run(STATE, "ac lin 3 1 2", ["v(a)"], "ac.txt") == "ngspice_ac_retry1/ac.txt"

    first, second = plan["sessions"]
    assert first.killed and not second.killed
    assert first.lines == SETUP + STATE
    assert second.lines == SETUP + STATE
    assert len(log) == 1 and "fresh ngspice" in log[0] and "singular matrix" in log[0]
    assert simulator.counts["ac"] == 2

    # the fresh session is kept, and state it already holds is not sent again
    simulator.run(STATE[:1] + ["alter vtq0 dc = 1.2"], "ac lin 3 1 2", ["v(a)"], "ac.txt")
    assert second.lines == SETUP + STATE + ["alter vtq0 dc = 1.2"]
    assert len(plan["sessions"]) == 2 and len(log) == 1


def test_second_convergence_failure_fails():
    plan = {"failures": [ConvergenceError("timestep too small")] * 2}
    log = []
    simulator = Simulator("deck", "folder", "ngspice_tran", SETUP, log, start=FakeSession(plan))
    with pytest.raises(SimulationError, match="again in a fresh ngspice"):
        simulator.run(STATE, "tran 1p 10n", ["v(a)"], "tran.txt")
    assert len(plan["sessions"]) == 2 and len(log) == 1


def test_other_failures_are_not_retried():
    plan = {"failures": [SimulationError("no such vector v(a)")]}
    log = []
    simulator = Simulator("deck", "folder", "ngspice_ac", SETUP, log, start=FakeSession(plan))
    with pytest.raises(SimulationError, match="no such vector"):
        simulator.run(STATE, "ac lin 3 1 2", ["v(a)"], "ac.txt")
    assert len(plan["sessions"]) == 1 and not log


def test_retry_reloads_the_deck_with_the_same_codes(run_folder):
    class FailsFirstRun(Session):
        def run(self, analysis, vectors, output):
            raise ConvergenceError(f"ngspice failed on '{analysis}': singular matrix")

    starts = []

    def start(deck, folder, name):
        kind = FailsFirstRun if not starts else Session
        starts.append(kind(deck, folder, name))
        return starts[-1]

    log = []
    simulator = Simulator(CASES / "rlc_switched.cir", run_folder, "rlc",
                          ["set wr_singlescale", "set wr_vecnames"], log, start=start)
    state = ["alter vtrim1 dc = 1.2", "alter vtrim0 dc = 0"]
    with simulator:
        data = measure.read_wrdata(simulator.run(state, "ac lin 601 5g 11g", ["v(tank)"], "ac.txt"))
    fc, _ = measure.peak(data["frequency"], data["v(tank)"])
    assert fc == pytest.approx(switched_centre(2), rel=1e-3)

    assert len(starts) == 2 and starts[0].process.pid != starts[1].process.pid
    assert starts[0].process.returncode != 0 and starts[1].process.returncode == 0
    assert (run_folder / "rlc_retry1.log").read_text().count("Circuit: rlc_switched") == 1
    assert len(log) == 1 and "rlc_retry1" in log[0]
