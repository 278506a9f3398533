# ==============================================================================
# test_spice.py   Tests of the ngspice runner and readers
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import spice  # noqa: E402
from bench.spice import SpiceError  # noqa: E402

LOG = """
No. of Data Rows : 2056
trise               =  1.743567e-09
tdiff               =  4.950510e-09 targ=  6.694077e-09 trig=  1.743567e-09
ix                  =  5.646054e-06 at=  1.035000e-09
v(mid) = 9.000000e-01
duty_error_pct = 1.25
Note: Simulation executed from .control section
"""


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def test_figures_reads_every_form():
    found = spice.figures(LOG, ["trise", "TDIFF", "ix", "v(mid)", "duty_error_pct"])

    assert found["trise"] == 1.743567e-09
    assert found["tdiff"] == 4.950510e-09
    assert found["ix"] == 5.646054e-06
    assert found["v(mid)"] == 0.9
    assert found["duty_error_pct"] == 1.25


def test_figures_takes_the_last_print():
    assert spice.figures("x = 1.0\nx = 2.0\n", ["x"])["x"] == 2.0
    assert "x" not in spice.figures("x = 1.0\nx = --\n")


def test_figures_refuses_a_missing_name():
    with pytest.raises(SpiceError, match="period"):
        spice.figures(LOG, ["trise", "period"])


@pytest.mark.parametrize("line", ["x = 1.2.3", "x = nan", "x = failed", "x = 1e999",
                                  "x = 1.0\nx = --"])
def test_figures_refuses_a_garbled_number(line):
    with pytest.raises(SpiceError, match="x"):
        spice.figures(LOG + line + "\n", ["trise", "x"])


# ------------------------------------------------------------------------------
# read_columns
# ------------------------------------------------------------------------------
def test_read_columns_of_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0e+00  1.0e-01  0.0e+00  2.0e-01\n"
                    " 1.0e-12  3.0e-01  1.0e-12  4.0e-01\n"
                    " 2.0e-12  5.0e-01  2.0e-12  6.0e-01\n")

    data = spice.read_columns(path)

    assert data.shape == (3, 4)
    assert data[:, 1] == pytest.approx([0.1, 0.3, 0.5])
    assert data[:, 3] == pytest.approx([0.2, 0.4, 0.6])


@pytest.mark.parametrize("text", [None, "", "0.0 1.0\n", "0.0 1.0\n1.0 nan\n", "0.0 1.0\n1.0 x\n",
                                  "0.0 1.0\n1.0\n"])
def test_read_columns_refuses_bad_files(tmp_path, text):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError):
        spice.read_columns(path)


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
DIVIDER = """divider error check
vsupply top 0 1.8
rupper top mid 10k
rlower mid 0 20k
.control
set num_threads=1
op
print v(mid)
echo "divider_error_pct = 0.0"
.endc
.end
"""

BAD_DECK = """bad
rload a 0 1k
xmissing a b nosuch
.control
op
.endc
.end
"""

FAILED_MEASURE = """failed measure
vstep a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
rseries a b 1k
cload b 0 1p
.control
set num_threads=1
tran 10p 5n
meas tran never when v(b)=2 rise=1
.endc
.end
"""


def test_run_divider(tmp_path):
    log = spice.run(DIVIDER, tmp_path / "run", "divider")

    found = spice.figures(log, ["v(mid)", "divider_error_pct"])
    assert found["v(mid)"] == pytest.approx(1.2, rel=1e-6)
    assert (tmp_path / "run" / "divider.log").read_text() == log


@pytest.mark.parametrize("deck", [BAD_DECK, FAILED_MEASURE])
def test_run_refuses_a_failed_run(tmp_path, deck):
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "deck")


def test_read_columns_of_a_real_run(tmp_path):
    deck = FAILED_MEASURE.replace("meas tran never when v(b)=2 rise=1", "wrdata out.txt v(a) v(b)")
    spice.run(deck, tmp_path, "wave")

    data = spice.read_columns(tmp_path / "out.txt")
    assert data.shape[1] == 4
    assert np.all(np.diff(data[:, 0]) > 0)
    assert data[-1, 1] == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------
CIRCUIT = """rc circuit for a session
vstep a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
rseries a b 1k
cload b 0 1p
.end
"""


def test_session_keeps_one_circuit_across_runs(tmp_path):
    with spice.Session(CIRCUIT, tmp_path, "rc") as session:
        session.command(f"tran 10p 3n\nwrdata {tmp_path / 'one.txt'} v(b)\ndestroy all")
        printed = session.command("alter rseries 2k\nop\nprint @rseries[resistance]")
        session.command(f"tran 10p 3n\nwrdata {tmp_path / 'two.txt'} v(b)")
    assert "2.000000e+03" in printed
    one = spice.read_columns(tmp_path / "one.txt")
    two = spice.read_columns(tmp_path / "two.txt")
    # a time constant twice as long leaves v(b) lower 1 ns into the pulse
    assert np.interp(2e-9, two[:, 0], two[:, 1]) < np.interp(2e-9, one[:, 0], one[:, 1]) - 0.1
    assert (tmp_path / "rc.log").read_text().count("session_mark") >= 3


def test_session_refuses_a_failed_command(tmp_path):
    with spice.Session(CIRCUIT, tmp_path, "rc") as session:
        with pytest.raises(SpiceError):
            session.command("tran 10p 3n\nmeas tran never when v(b)=2 rise=1\nprint never")


def test_session_refuses_a_bad_circuit(tmp_path):
    with pytest.raises(SpiceError):
        spice.Session(BAD_DECK.replace(".control\nop\n.endc\n", ""), tmp_path, "bad")


def test_session_refuses_a_stopped_simulator(tmp_path):
    session = spice.Session(CIRCUIT, tmp_path, "rc")
    try:
        with pytest.raises(SpiceError):
            session.command("quit")
    finally:
        session.close()


# ------------------------------------------------------------------------------
# Simulator slots
# ------------------------------------------------------------------------------
@pytest.fixture
def slots(tmp_path, monkeypatch):
    """A slot pool of four in its own folder, with this process outside the loop chain."""
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setenv("AGRQUAD_SLOT_COUNT", "4")
    monkeypatch.delenv(spice.CHAIN, raising=False)
    (tmp_path / "slots").mkdir()
    yield tmp_path / "slots"
    spice.free_slot()


def _occupy(folder, index):
    handle = open(folder / f"slot{index}", "a")
    spice.fcntl.flock(handle, spice.fcntl.LOCK_EX | spice.fcntl.LOCK_NB)
    return handle


def test_slots_keep_a_quarter_for_the_loop_chain(slots):
    assert spice.reserved_slots(8) == 2
    assert spice.reserved_slots(2) == 0
    held = [_occupy(slots, index) for index in range(2)]
    held.append(spice._try_slot(4))
    assert held[-1].name.endswith("slot2")         # the last ordinary slot
    assert spice._try_slot(4) is None              # slot 3 is reserved
    spice.set_chain()
    held.append(spice._try_slot(4))
    assert held[-1].name.endswith("slot3")
    assert spice._try_slot(4) is None
    for handle in held:
        handle.close()


def test_slot_is_taken_in_order_and_freed(slots):
    held = _occupy(slots, 0)
    spice.take_slot()
    assert spice._held.name.endswith("slot1")
    spice.free_slot()
    held.close()
    spice.take_slot()
    assert spice._held.name.endswith("slot0")


def test_a_second_slot_in_one_process_is_refused(slots):
    with spice.held_slot():
        with pytest.raises(SpiceError, match="already holds"):
            spice.take_slot()
    assert spice._held is None


def test_run_holds_a_slot_and_frees_it(slots, tmp_path):
    held = [_occupy(slots, index) for index in range(2)]
    spice.run(DIVIDER, tmp_path / "run", "divider")
    assert spice._held is None
    held.append(spice._try_slot(4))
    assert held[-1].name.endswith("slot2")
    for handle in held:
        handle.close()


def test_session_frees_its_slot_on_close(slots, tmp_path):
    with spice.Session(CIRCUIT, tmp_path, "rc"):
        assert spice._held is not None
        assert spice._held.name.endswith("slot0")
    assert spice._held is None
