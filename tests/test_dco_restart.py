# ==============================================================================
# test_dco_restart.py   Restart creep and clock-gate step from known edge trains
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dco_restart  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
F0 = 800e6


def ring_trains(frequency, stop, step=0.05e-12):
    """Rising and falling edges of four phases of a ring whose frequency is FREQUENCY(t)."""
    time = np.arange(0.0, stop, step)
    values = frequency(time)
    phase = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2) * step))
    trains = []
    for offset in np.arange(8) / 8:
        counts = np.arange(np.ceil(phase[-1] - offset)) + offset
        trains.append(np.interp(counts, phase, time)[1:])
    return trains


def creep_and_gate(creep, tau, gate):
    """Relative error CREEP decaying with TAU after the release, GATE step when the gates open."""
    _, _, _, gate_open = dco_restart.windows()

    def frequency(time):
        since = np.clip(time - dco_restart.RELEASE, 0.0, None)
        value = F0 * (1.0 + creep * np.exp(-since / tau))
        return np.where(time >= gate_open + 2 * NS, value * (1.0 + gate), value)
    return frequency


def window_mean(creep, tau, window):
    """Mean relative error of the creep over a window after the release."""
    start, stop = np.asarray(window) - dco_restart.RELEASE
    return creep * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


@pytest.mark.parametrize("creep, gate", [(1e-3, -8e-3), (-1e-3, 8e-3)])
def test_known_creep_and_gate_step_keep_their_signs(creep, gate):
    tau = 30 * NS
    restart, settled, _, gate_open = dco_restart.windows()
    stop = gate_open + dco_restart.GATE_DELAY + dco_restart.WINDOW + 1 * NS
    error, step = dco_restart.figures(ring_trains(creep_and_gate(creep, tau, gate), stop))

    early, late = window_mean(creep, tau, restart), window_mean(creep, tau, settled)
    assert error == pytest.approx(((1 + early) / (1 + late) - 1) * 100, abs=2e-4)
    assert step == pytest.approx(((1 + gate) - 1) * 100, abs=2e-3)


@pytest.mark.parametrize("creep", [5e-5, 5e-6, -5e-6])
def test_five_ppm_of_creep_is_resolved(creep):
    # a step of CREEP that ends between the restart and the settled window
    restart, settled, opened, _ = dco_restart.windows()
    end = (restart[1] + settled[0]) / 2

    def frequency(time):
        return F0 * (1.0 + creep * (time < end))
    error, step = dco_restart.figures(ring_trains(frequency, opened[1] + 1 * NS))
    assert error == pytest.approx(creep * 100, abs=3e-4)
    assert error == pytest.approx(creep * 100, rel=0.05)
    assert step == pytest.approx(0.0, abs=3e-4)
    assert abs(step) < 0.05 * abs(creep) * 100


def test_opening_itself_is_left_out():
    _, _, opened, gate_open = dco_restart.windows()

    def frequency(time):
        # a 5 % glitch during the opening, over before the gate-open window
        glitch = (time > gate_open) & (time < gate_open + 3 * NS)
        return F0 * (1.0 - 0.05 * glitch)
    error, step = dco_restart.figures(ring_trains(frequency, opened[1] + 1 * NS))
    assert abs(step) < 2e-4 and abs(error) < 2e-4


def test_short_run_and_garbled_edges_fail():
    _, _, opened, _ = dco_restart.windows()
    trains = ring_trains(lambda time: np.full(time.size, F0), opened[1] + 1 * NS)
    with pytest.raises(MeasureError):
        dco_restart.figures([train[train < opened[0] + 1 * NS] for train in trains])
    broken = [train.copy() for train in trains]
    broken[3][100] = np.nan
    with pytest.raises(MeasureError):
        dco_restart.figures(broken)
    falling = [train[::-1] for train in trains]
    with pytest.raises(MeasureError):
        dco_restart.figures(falling)
    with pytest.raises(MeasureError):
        dco_restart.figures([])


def gate_wave(opens_at, vdd=1.8):
    _, _, opened, _ = dco_restart.windows()
    time = np.linspace(0.0, opened[1] + 1 * NS, 5000)
    return time, np.where(time >= opens_at, vdd, 0.0)


def test_gate_check_passes_an_opening_in_time():
    _, _, _, gate_open = dco_restart.windows()
    dco_restart.check_gates(*gate_wave(gate_open + 1 * NS), 1.8)


@pytest.mark.parametrize("late", [-20 * NS, 10 * NS, 1.0])
def test_gate_check_fails_an_early_late_or_missing_opening(late):
    _, _, _, gate_open = dco_restart.windows()
    with pytest.raises(MeasureError):
        dco_restart.check_gates(*gate_wave(gate_open + late), 1.8)
