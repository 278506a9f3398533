# ==============================================================================
# test_behavioural_loop.py   Controller closed around the behavioural cells
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop

# A DCO of 117 kHz a code that runs 0.06 MHz above 800 MHz at code 512, and a
# 25 ps TDC step: the plan's typical corner.
BLOCKS = dict(band=10, fine=512, kdco=120e6 / 1023, f_lo=740e6, f_hi=860e6,
              lsb=25e-12, offset=0.0, target=800e6, f_preset=740e6 + 120e6 * 512 / 1023)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    patch = pytest.MonkeyPatch()
    patch.setattr(loop, "measure_blocks", lambda header, netlists, folder: dict(BLOCKS))
    patch.setenv("SIGNOFF_HEADER", str(header))
    patch.setenv("SIGNOFF_NETLIST", str(header))
    patch.setenv("SIGNOFF_DIR", str(folder))
    patch.setattr(sys, "argv", ["loop.py", "--behavioural"])
    try:
        assert loop.main() == 0
    finally:
        patch.undo()
    return folder


def test_loop_closes_at_the_preset_and_corrects_the_start_error(run):
    error = np.loadtxt(run / "phase_error.txt")
    assert error[0, 0] == pytest.approx(150e-12, abs=10e-12)
    assert error[0, 1] == error[0, 0]
    # the late divider is pulled in, not pushed away
    assert abs(error[12, 0]) < 30e-12


def test_step_is_followed_and_settles(run):
    error = np.loadtxt(run / "phase_error.txt")[:, 0]
    step = loop.STEP_CYCLE - loop.CLOSE_CYCLE
    assert error[step] < error[step - 1] - 60e-12
    assert np.ptp(error[-loop.KEPT:]) < 25e-12


def test_model_follows_the_behavioural_loop(run):
    error = np.loadtxt(run / "phase_error.txt")
    window = slice(loop.STEP_CYCLE - loop.CLOSE_CYCLE, None)
    difference = error[window, 0] - error[window, 1]
    assert np.sqrt(np.mean(difference ** 2)) < 0.2 * loop.STEP
