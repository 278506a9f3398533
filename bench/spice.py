# ==============================================================================
# spice.py   Run ngspice decks and read their printed figures
# ==============================================================================
import fcntl
import math
import os
import re
import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

# ngspice follows a measure's value with "at=", "targ=" or "trig=" fields
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
FAILURE = re.compile(r"error|failed|aborted|singular|timestep too small", re.I)


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulator slots
# ------------------------------------------------------------------------------
# Every simulator on the machine holds one of nproc slot locks while it runs,
# whichever bench or configuration started it, so sign-off runs side by side
# never run more simulator threads than there are cores. The loop bench's
# runs are the longest chain of a sign-off, so a quarter of the slots are
# kept for them.
SLOT_FOLDER = Path(os.environ.get("AGRQUAD_SLOTS", f"/tmp/agrquad-slots-{os.getuid()}"))
POLL        = (0.05, 0.2)       # first and longest wait between tries, seconds
CHAIN       = "AGRQUAD_SIM_CHAIN"

_held = None


def slot_count():
    return int(os.environ.get("AGRQUAD_SLOT_COUNT", len(os.sched_getaffinity(0))))


def reserved_slots(count):
    """Slots that only the loop bench's runs may take."""
    return count // 4


def set_chain():
    """Let the simulators of this process and its workers take the reserved slots too."""
    os.environ[CHAIN] = "1"


def _try_slot(count):
    chain = os.environ.get(CHAIN) == "1"
    usable = count if chain else count - reserved_slots(count)
    for index in range(usable):
        handle = open(SLOT_FOLDER / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def take_slot():
    """Block until a simulator slot is free and hold it for this process."""
    global _held
    if _held is not None:
        # a process holding a slot that waits for a second one can deadlock the pool
        raise SpiceError("this process already holds a simulator slot")
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    count = max(1, slot_count())
    wait = POLL[0]
    while True:
        handle = _try_slot(count)
        if handle is not None:
            _held = handle
            return
        # A short longest wait keeps a long waiter from losing every free slot
        # to newcomers that still poll fast.
        time.sleep(wait)
        wait = min(2 * wait, POLL[1])


def free_slot():
    global _held
    if _held is not None:
        _held.close()
        _held = None


@contextmanager
def held_slot():
    take_slot()
    try:
        yield
    finally:
        free_slot()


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
        with held_slot():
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
        take_slot()
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            self.log.close()
            free_slot()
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
        free_slot()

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
