# ---------------------------------------------------------------------------
# session.py: one persistent ngspice process driven through a pipe
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

PDK_NAME = "ihp-sg13g2"

# Any of these in ngspice's output voids the command that caused it
FAILURES = re.compile(
    r"\berror\b|aborted|singular matrix|timestep too small|fatal|no such|"
    r"cannot|can't|not found|could not",
    re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")

# A singular matrix met inside gmin or source stepping is recovered when the
# stepping then completes, so only an unrecovered one voids the command.
# The sparse solver reports the same event as a pivot that it did not find.
SINGULAR = re.compile(r"singular matrix|pivot for step = \d+ not found", re.IGNORECASE)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)

# Failures that a fresh ngspice on the same deck can get past
CONVERGENCE = re.compile(
    r"singular matrix|matrix is singular|timestep too small|"
    r"(no|non-|without) ?convergence|iteration limit|(gmin|source) stepping failed|op failed",
    re.IGNORECASE)
STEPPING_FAILED = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)


def first_failure(contents):
    """First line of ngspice output that voids its command, or None."""
    recovered = any(RECOVERED.search(content) for content in contents)
    for content in contents:
        if recovered and SINGULAR.search(content):
            continue
        if FAILURES.search(content):
            return content
    return None


def convergence_failure(contents):
    """First line that shows an unrecovered convergence failure, or None."""
    recovered = any(RECOVERED.search(content) for content in contents)
    for content in contents:
        if recovered and (SINGULAR.search(content) or STEPPING_FAILED.search(content)):
            continue
        if CONVERGENCE.search(content):
            return content
    return None


class SimulationError(RuntimeError):
    pass


class ConvergenceError(SimulationError):
    pass


# ---------------------------------------------------------------- run folder

def write_spiceinit(folder, pdk_root=None):
    """Write .spiceinit for one thread, with the kit's OSDI models when given.

    wrdata prints with numdgt digits. Near the stop time ngspice takes steps
    below the default nine digits, and two times then read as equal.
    """
    lines = ["set num_threads=1", "set numdgt=15"]
    if pdk_root is not None:
        ngspice_dir = Path(pdk_root) / PDK_NAME / "libs.tech" / "ngspice"
        source = ngspice_dir / ".spiceinit"
        if not source.is_file():
            raise SimulationError(f"no kit .spiceinit at {source}")
        for line in source.read_text().splitlines():
            if not line.strip().startswith("osdi"):
                continue
            model = Path(line.split()[1].strip("'\"").split("/osdi/")[-1])
            path = ngspice_dir / "osdi" / model
            if not path.is_file():
                raise SimulationError(f"OSDI model {path} is missing")
            lines.append(f"osdi '{path}'")
        if len(lines) == 1:
            raise SimulationError(f"{source} lists no OSDI models")
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def vector_alter(device, parameter, values):
    listed = " ".join(f"{value:.9g}" for value in values)
    return f"alter @{device}[{parameter}] = [ {listed} ]"


# ---------------------------------------------------------------- session

class Closing:
    """Context manager that closes on success and kills on an error."""

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.kill()


class Session(Closing):
    """ngspice in pipe mode on one deck, kept loaded between analyses.

    Each command batch ends with an echo of a numbered marker, and the
    output up to that marker is scanned for failures.
    """

    def __init__(self, deck, folder, name="ngspice"):
        self.folder = Path(folder).resolve()
        self.deck = Path(deck).resolve()
        self.counts = Counter()
        self.log_path = self.folder / f"{name}.log"
        self._marker = 0

        if not self.deck.is_file():
            raise SimulationError(f"no deck at {self.deck}")
        if not (self.folder / ".spiceinit").is_file():
            raise SimulationError(f"no .spiceinit in {self.folder}")

        environment = dict(os.environ, PDK=PDK_NAME)
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(self.deck)], cwd=self.folder, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except OSError as error:
            raise SimulationError(f"ngspice does not start: {error}") from None
        self._log = open(self.log_path, "w")
        try:
            self.command()
        except SimulationError:
            self.kill()
            raise

    # ------------------------------------------------------------ exchange

    def command(self, *lines):
        """Send command lines, wait for them to finish, and check the output."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has exited with code {self.process.returncode}")
        self._marker += 1
        marker = f"@@done {self._marker}"
        text = "".join(f"{line}\n" for line in lines) + f"echo {marker}\n"
        self._log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice closed its input") from None

        output = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                self._log.write("".join(output))
                self._log.flush()
                tail = "".join(output[-20:])
                raise SimulationError(f"ngspice stopped before finishing:\n{tail}")
            if line.strip() == marker:
                break
            output.append(line)
        self._log.write("".join(output))
        self._log.flush()

        sent = {line.strip() for line in lines} | {f"echo {marker}"}
        contents = [PROMPT.sub("", line).strip() for line in output]
        contents = [content for content in contents if content not in sent]
        failure = first_failure(contents)
        if failure is not None:
            cause = convergence_failure(contents)
            kind = SimulationError if cause is None else ConvergenceError
            raise kind(
                f"ngspice failed on '{'; '.join(lines) or 'loading ' + self.deck.name}': "
                f"{cause or failure}\n(log in {self.log_path})")
        return "".join(output)

    def alter(self, device, value, parameter="dc"):
        self.command(f"alter {device} {parameter} = {value}")

    def alter_vector(self, device, parameter, values):
        self.command(vector_alter(device, parameter, values))

    def run(self, analysis, vectors, output):
        """Run one analysis and write the named vectors to output in the run folder."""
        path = self.folder / output
        if path.exists():
            path.unlink()
        self.counts[analysis.split()[0].lower()] += 1
        self.command(
            analysis,
            f"wrdata {output} {' '.join(vectors)}",
            "destroy all")
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"'{analysis}' left no output in {path}")
        return path

    # ------------------------------------------------------------ shutdown

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read()
            self._log.write(rest)
            self.process.wait()
        self._log.close()
        if self.process.returncode != 0:
            raise SimulationError(f"ngspice exited with code {self.process.returncode}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self._log.closed:
            self._log.close()


# ---------------------------------------------------------------- restarts

def _setting(line):
    return line.split("=", 1)[0].strip()


class Simulator(Closing):
    """Analyses on one deck, each retried once in a fresh ngspice on a convergence failure.

    A long sequence of alter commands can leave an operating point that
    does not converge where a fresh start at the same codes does. Every
    run therefore carries the full state as command lines (alters and
    options), and a session is sent only the lines that it has not had.
    """

    def __init__(self, deck, folder, name="ngspice", setup=(), log=None, start=Session):
        self.deck = deck
        self.folder = folder
        self.name = name
        self.setup = tuple(setup)
        self.log = [] if log is None else log
        self.start = start
        self.starts = 0
        self.session = None
        self._sent = {}
        self._earlier = Counter()
        self._open()

    @property
    def counts(self):
        return self._earlier + self.session.counts

    def _open(self):
        name = self.name if self.starts == 0 else f"{self.name}_retry{self.starts}"
        self.starts += 1
        self.session = self.start(self.deck, self.folder, name)
        self._sent = {}
        if self.setup:
            try:
                self.session.command(*self.setup)
            except SimulationError:
                self.session.kill()
                raise

    def _restart(self):
        self._earlier += self.session.counts
        self.session.kill()
        self._open()

    def run(self, state, analysis, vectors, output):
        """Bring the session to state, run analysis and write vectors to output."""
        for attempt in (1, 2):
            try:
                missing = [line for line in state if self._sent.get(_setting(line)) != line]
                if missing:
                    self.session.command(*missing)
                    self._sent.update((_setting(line), line) for line in missing)
                return self.session.run(analysis, vectors, output)
            except ConvergenceError as error:
                cause = str(error).splitlines()[0]
                if attempt == 2:
                    raise SimulationError(
                        f"'{analysis}' failed again in a fresh ngspice: {cause}") from None
                self.log.append(f"retry: '{analysis}' in a fresh ngspice "
                                f"({self.name}_retry{self.starts}) after: {cause}")
                self._restart()

    def close(self):
        self.session.close()

    def kill(self):
        self.session.kill()
