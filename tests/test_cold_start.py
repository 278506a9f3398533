# ==============================================================================
# test_cold_start.py   Cold start bench: timing, line figures and decks
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import cold_start  # noqa: E402
import measure  # noqa: E402

US = 1e-6


# ------------------------------------------------------------------------------
# Slow waveforms
# ------------------------------------------------------------------------------
def test_window_mean_of_a_ramp_and_an_exponential():
    time = np.linspace(0.0, 10 * US, 2001)
    assert measure.window_mean(time, 2.0 * time / US, 2 * US, 6 * US) == pytest.approx(8.0)

    tau = 2 * US
    wave = 1.0 - np.exp(-time / tau)
    start, stop = 1 * US, 5 * US
    exact = 1.0 - tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)
    assert measure.window_mean(time, wave, start, stop) == pytest.approx(exact, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-1 * US, 2 * US), (2 * US, 11 * US),
                                         (5 * US, 5 * US), (6 * US, 2 * US),
                                         (float("nan"), 2 * US)])
def test_window_mean_needs_a_window_inside_the_waveform(start, stop):
    time = np.linspace(0.0, 10 * US, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, start, stop)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_after_an_exponential_from_either_side(sign):
    time = np.linspace(0.0, 40 * US, 40001)
    tau = 3 * US
    error = sign * 0.1 * np.exp(-time / tau)
    # 0.1 exp(-t / tau) = 1e-4 at tau ln(1000)
    assert measure.settled_after(time, error, 1e-4) == pytest.approx(tau * np.log(1e3),
                                                                    rel=1e-4)


def test_settled_after_takes_the_last_excursion():
    time = np.linspace(0.0, 10 * US, 10001)
    error = np.where((time > 6 * US) & (time < 7 * US), 2e-4, 0.0)
    error[time < 1 * US] = 5e-4
    found = measure.settled_after(time, error, 1e-4)
    assert 7 * US <= found < 7.01 * US


def test_settled_after_refuses_an_unsettled_or_garbled_waveform():
    time = np.linspace(0.0, 10 * US, 11)
    with pytest.raises(measure.MeasureError):
        measure.settled_after(time, np.exp(-time / (100 * US)), 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settled_after(time, np.full(11, np.nan), 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settled_after(time[::-1], np.zeros(11), 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.settled_after(time, np.zeros(11), 0.0)


# ------------------------------------------------------------------------------
# Sequence timing
# ------------------------------------------------------------------------------
def test_sequence_constants_follow_the_rtl():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    for name in ("BIAS_CYCLES", "SETTLE_CYCLES", "BAND_WINDOW"):
        found = re.search(rf"parameter int {name}\s*=\s*(\d+)", text)
        assert found and int(found.group(1)) == getattr(cold_start, name), name
    found = re.search(r"CODE_HIGH\s*=\s*10'd(\d+)", text)
    assert found and int(found.group(1)) == cold_start.CODE_HIGH
    control = (ROOT / "rtl" / "agrquad_ctrl.sv").read_text()
    found = re.search(r"parameter int FINE\s*=\s*(\d+)", control)
    assert found and int(found.group(1)) == cold_start.RESET_FINE
    # the controller's own default overrides the sequencer's
    found = re.search(r"parameter int BIAS_CYCLES\s*=\s*(\d+)", control)
    assert found and int(found.group(1)) == cold_start.BIAS_CYCLES


def test_band_zero_check_comes_after_the_wait_and_every_band():
    # 2 synchroniser cycles, 2048 of bias wait and 32 bands of 136 cycles
    start, stop = cold_start.check_window(release=0.0, bias_cycles=2048)
    assert start == pytest.approx((2 + 2048 + 32 * 136 + 8) * 10e-9)
    assert stop - start == pytest.approx(128 * 10e-9)
    assert cold_start.wait_end(release=0.0, bias_cycles=2048) == pytest.approx(20.50 * US)
    assert cold_start.wait_end(release=1 * US, bias_cycles=4096) == pytest.approx(41.98 * US)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_figures_of_a_known_line():
    release = cold_start.RAMP
    time = np.linspace(0.0, 70 * US, 70001)
    tau, settled, gain = 2 * US, 0.89, 1.8
    line = settled * (1.0 - np.exp(-np.clip(time - release, 0.0, None) / tau))
    found = cold_start.figures(time, line, settled, gain, 812e6, bias_cycles=2048)

    end = cold_start.wait_end(release, 2048) - release
    assert found["wait_error_pct"] == pytest.approx(gain * settled * np.exp(-end / tau) * 100,
                                                    rel=1e-3)
    assert found["settle_us"] == pytest.approx(tau * np.log(gain * settled / 1e-4) / US,
                                               rel=1e-3)
    assert found["check_mhz"] == pytest.approx(812.0)


def test_figures_leave_out_a_settling_time_the_run_does_not_reach(capsys):
    time = np.linspace(0.0, 70 * US, 7001)
    line = 0.89 * (1.0 - np.exp(-time / (60 * US)))
    found = cold_start.figures(time, line, 0.89, 1.8, 790e6, bias_cycles=2048)
    assert "settle_us" not in found
    assert found["wait_error_pct"] > 10
    assert "not within" in capsys.readouterr().out


def test_figures_refuse_a_ring_that_slows_with_the_line():
    time = np.linspace(0.0, 70 * US, 71)
    with pytest.raises(cold_start.ColdStartError):
        cold_start.figures(time, np.full(71, 0.89), 0.89, -1.8, 800e6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_ramp_deck_starts_from_zero_with_the_pins_of_reset(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.71\n")
    deck = cold_start.line_deck(header, [], stop=66 * US)
    assert re.search(r"^vsup VDD 0 pwl\(0\.00000e\+00 0 2\.00000e-08 1\.71\)$", deck, re.M)
    assert ".ic" not in deck and "uic" not in deck
    assert re.search(r"^rctl_dco_en VSS dco_en ", deck, re.M)
    for pin in ("dac_en", "bias_en", "div_rst", "fine9", "n_sel0"):
        assert re.search(rf"^rctl_{pin} logic {pin} ", deck, re.M), pin
    for pin in ("band0", "fine8", "gate_en"):
        assert re.search(rf"^rctl_{pin} VSS {pin} ", deck, re.M), pin
    assert "tran 2.0000e-08 6.6000e-05" in deck

    still = cold_start.line_deck(header, [])
    assert re.search(r"^vsup VDD 0 \{vdd\}$", still, re.M)
    assert "op" in still.splitlines() and "tran" not in still
