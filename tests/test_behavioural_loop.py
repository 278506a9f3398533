# ==============================================================================
# test_behavioural_loop.py   Controller closed around the behavioural cells
# ==============================================================================
import contextlib
import io
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop
import loop_settle
import spice

# A DCO of 117 kHz a code that runs 0.06 MHz above 800 MHz at code 512, and a
# 25 ps TDC step: the plan's typical corner.
BLOCKS = dict(band=10, fine=512, kdco=120e6 / 1023, f_lo=740e6, f_hi=860e6,
              lsb=25e-12, offset=0.0, target=800e6, f_preset=740e6 + 120e6 * 512 / 1023,
              curve_codes=[0, 256, 512, 768, 1023],
              curve_hz=[740e6 + 120e6 * code / 1023 for code in (0, 256, 512, 768, 1023)],
              tau_s=1e-9)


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

    # the responses the fit is given, kept for the fit's own test
    fit = loop.behavioural_fit

    def kept_fit(settling, settling_step, transistor, transistor_step, count=loop.KEPT):
        np.savez(folder / "fit_inputs.npz", settling=settling, transistor=transistor,
                 steps=[settling_step, transistor_step, count])
        return fit(settling, settling_step, transistor, transistor_step, count=count)
    patch.setattr(loop, "behavioural_fit", kept_fit)
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            assert loop.main() == 0
    finally:
        patch.undo()
    (folder / "printed.txt").write_text(printed.getvalue())
    return folder


def figures(folder):
    return spice.figures((folder / "printed.txt").read_text())


def test_runs_close_on_the_threshold_and_hold_lock(run):
    hold = np.loadtxt(run / "hold_error.txt")
    assert abs(hold[loop.CLOSE_CYCLE]) < BLOCKS["lsb"]
    kept = hold[loop.JUDGE_CYCLE:loop.JUDGE_CYCLE + loop.KEPT]
    assert kept.size == loop.KEPT
    assert np.max(np.abs(kept)) < 2 * BLOCKS["lsb"]


def test_every_count_and_correction_is_right(run):
    found = figures(run)
    assert found["judged_cycles"] == loop.KEPT
    assert found["count_errors"] == 0
    assert found["sign_errors"] == 0
    assert found["sign_cases"] >= 1
    assert found["closure_error_lsb"] < 1


def test_step_is_followed_and_the_model_agrees(run):
    error = np.loadtxt(run / "phase_error.txt")
    assert error[1, 0] < error[0, 0] - 0.8 * loop.STEP
    assert error[0, 1] == error[0, 0]
    assert np.max(np.abs(error[-5:, 0])) < 2 * BLOCKS["lsb"]
    assert figures(run)["model_error_pct"] < 20

    # the model takes the step in the run's cycle and is judged on its saved errors
    assert error[1, 1] < error[0, 1] - 0.8 * loop.STEP
    assert error.shape == (loop.KEPT + 1, 2)
    difference = error[1:, 1] - error[1:, 0]
    assert figures(run)["model_error_pct"] == \
        pytest.approx(np.sqrt(np.mean(difference ** 2)) / loop.STEP * 100, abs=0.051)
    assert np.max(np.abs(difference)) < 0.2 * loop.STEP


def test_settling_run_beside_the_transistor_runs(run):
    found = figures(run)
    assert found["settle_excess_cycles"] <= 1
    assert found["settle_wander_ps"] < 50
    # Both runs here are behavioural, on rings of different models, so the fit
    # is held only to its sign-off limit. The bench judges it against transistors.
    assert np.isfinite(found["settle_fit_pct"]) and found["settle_fit_pct"] >= 0

    # it compares the saved settling response with the step run, each from its step
    given = np.load(run / "fit_inputs.npz")
    settling, transistor = given["settling"], given["transistor"]
    settle_step = loop_settle.STEP_CYCLE - loop_settle.CLOSE_CYCLE
    assert list(given["steps"]) == [settle_step, loop.STEP_CYCLE, loop.KEPT]
    assert np.array_equal(settling, np.loadtxt(run / "settle" / "settle_error.txt")[:, 1])
    assert np.array_equal(transistor[loop.STEP_CYCLE - 1:],
                          np.loadtxt(run / "phase_error.txt")[:, 0])
    responses = []
    for errors, step in ((settling, settle_step), (transistor, loop.STEP_CYCLE)):
        responses.append(errors[step:step + loop.KEPT] - np.mean(errors[step - 3:step]))
    share = np.sqrt(np.mean((responses[0] - responses[1]) ** 2)) / loop.STEP * 100
    assert found["settle_fit_pct"] == pytest.approx(share, abs=0.051)
    assert found["settle_fit_pct"] < 20
