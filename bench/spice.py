# ==============================================================================
# spice.py   Run ngspice decks and read their printed figures
# ==============================================================================
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# ngspice follows a measure's value with "at=", "targ=" or "trig=" fields
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
FAILURE = re.compile(r"error|failed|aborted|singular|timestep too small", re.I)


class SpiceError(RuntimeError):
    pass


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _is_failure(line):
    """A line naming a failure, and not a figure, warning or the deck's title."""
    if not FAILURE.search(line) or "warning" in line.lower():
        return False
    if line.strip().startswith("Circuit:"):
        return False
    match = FIGURE.match(line)
    return not (match and _number(match.group(2)) is not None)


def run(deck, folder, name):
    """Write DECK to FOLDER/NAME.sp, run ngspice in batch mode, return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {path}")

    for line in log.splitlines():
        if _is_failure(line):
            raise SpiceError(f"{path}: {line.strip()}")
    return log


def pwl(points):
    """Piecewise-linear source text of (time, value) POINTS."""
    return "pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


class Session:
    """ngspice in pipe mode on one deck, for runs that each depend on the last.

    Every run of a session simulates the same expanded circuit, so a
    mismatch sample keeps one draw across them. The deck holds the circuit
    alone, and each command is answered before the next is sent.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            self.log.close()
            raise SpiceError(f"ngspice did not start: {error}") from error
        try:
            self.command(f"set num_threads=1\nset wr_singlescale\nsource {name}.sp")
        except SpiceError:
            self.close()
            raise

    def command(self, text):
        """Send TEXT, one command a line, and return what ngspice printed for it."""
        self.count += 1
        mark = f"session_mark_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise SpiceError(f"ngspice in {self.folder} has stopped") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SpiceError(f"ngspice in {self.folder} stopped during: {text.splitlines()[0]}")
        self.log.flush()
        for line in lines:
            if _is_failure(line):
                raise SpiceError(f"{self.folder}: {line.strip()}")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def figures(log, names=()):
    """Every 'name = number' line of LOG; each of NAMES must be there and valid.

    A later line of the same name replaces an earlier one. A requested name
    printed with a value that is not a finite number is refused.
    """
    found, garbled = {}, {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key = match.group(1).lower()
        value = _number(match.group(2))
        if value is None:
            garbled[key] = match.group(2)
            found.pop(key, None)
        else:
            found[key] = value
            garbled.pop(key, None)

    wanted = [name.lower() for name in names]
    bad = [f"{name} = {garbled[name]}" for name in wanted if name in garbled]
    if bad:
        raise SpiceError(f"not a number: {', '.join(bad)}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path):
    """Data of an ngspice wrdata file as a 2-D array, one column per field.

    Unless the deck sets wr_singlescale, wrdata writes a time column ahead
    of every vector, so the vectors sit in columns 1, 3, 5 and so on.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SpiceError(f"no data in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"garbled data in {path}: {error}") from error
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SpiceError(f"garbled data in {path}")
    return data


def print_cpu():
    """CPU seconds of this bench and every simulator it ran, for the bench's log."""
    used = os.times()
    print(f"cpu seconds, bench and simulators: {used.user + used.children_user:.0f}")
