# ==============================================================================
# test_noise_model.py   Tests of the noise model's spectra, runs and fits
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model  # noqa: E402
import noise_model as model  # noqa: E402
from loop_model import ModelError  # noqa: E402

PS  = 1e-12
F0  = 800e6
N   = 8
REF = 10e-9


# ------------------------------------------------------------------------------
# Spectra and integration
# ------------------------------------------------------------------------------
def test_white_psd_over_the_band():
    f = np.geomspace(1e3, 100e6, 300)
    level = 2e-30
    assert model.band_rms(f, np.full(f.size, level)) == pytest.approx(
        math.sqrt(level * (50e6 - 10e3)), rel=1e-4)


def test_one_over_f_squared_psd_over_the_band():
    f = np.geomspace(1e3, 100e6, 300)
    a = 4e-18
    expected = math.sqrt(a * (1 / 10e3 - 1 / 50e6))
    assert model.band_rms(f, a / f ** 2) == pytest.approx(expected, rel=1e-4)
    # a band of 20 kHz upward halves the variance of this PSD, nearly
    assert model.band_rms(f, a / f ** 2, low=20e3) ** 2 == pytest.approx(
        a * (1 / 20e3 - 1 / 50e6), rel=1e-4)


def test_band_outside_the_psd_fails():
    f = np.geomspace(1e5, 100e6, 50)
    with pytest.raises(ModelError):
        model.band_rms(f, np.ones(f.size))


@pytest.mark.parametrize("bad", [np.nan, -1.0])
def test_garbled_psd_fails(bad):
    f = np.geomspace(1e3, 100e6, 50)
    psd = np.ones(f.size)
    psd[7] = bad
    with pytest.raises(ModelError):
        model.band_rms(f, psd)


def test_phase_noise_of_white_fm():
    # L(f) = f0^2 c / f^2
    c = 1.6e-16
    expected = 10 * math.log10(F0 ** 2 * c / 1e6 ** 2)
    assert model.phase_noise_dbc(model.dco_psd(1e6, c, 0.0), F0) == pytest.approx(expected)
    # flicker falls 30 dB a decade, white FM 20
    flicker = model.dco_psd(np.array([1e4, 1e5]), 0.0, 1e-20)
    assert 10 * math.log10(flicker[0] / flicker[1]) == pytest.approx(30.0)


def test_reading_and_edge_noise_levels():
    assert model.reading_psd(2 * PS, 100e6) == pytest.approx(2 * (2 * PS) ** 2 / 100e6)
    # 50 MHz of a 400 MHz Nyquist band holds an eighth of the variance
    assert model.edge_band_rms(1 * PS, F0, low=0.0 + 1e-9, high=50e6) == \
        pytest.approx(PS / math.sqrt(8), rel=1e-6)
    with pytest.raises(ModelError):
        model.edge_band_rms(1 * PS, 50e6)


def test_figure_of_merit():
    assert model.figure_of_merit(1 * PS, 1e-3) == pytest.approx(-240.0)
    assert model.figure_of_merit(2 * PS, 10e-3) == pytest.approx(-240.0 + 20 * math.log10(2) + 10)


# ------------------------------------------------------------------------------
# Noise sequences
# ------------------------------------------------------------------------------
def test_white_walk_has_its_variance():
    rng = np.random.default_rng(3)
    c = 1.6e-16
    steps = model.dco_increments(1 << 16, model.Sources(c, 0.0, 0.0), REF, rng)
    assert np.var(steps) == pytest.approx(c * REF, rel=0.03)


def test_pink_sequence_has_its_level():
    rng = np.random.default_rng(5)
    level = 3e-26
    sequence = model.pink(1 << 18, level, 100e6, rng)
    f, psd = model.spectrum(sequence, 100e6, segment=1 << 14)
    band = (f > 1e5) & (f < 1e7)
    assert np.median(psd[band] * f[band]) == pytest.approx(level, rel=0.1)
    assert abs(np.mean(sequence)) < 3 * np.std(sequence) / math.sqrt(1 << 12)


SWEEP = np.geomspace(1e3, 1e8, 26)


def test_slow_psd_interpolates_and_keeps_its_end_slopes():
    # white FM behind a pole: 1/f^2 below the pole, 1/f^4 above it
    level, pole = 1e-24, 85e3
    table = (SWEEP, level / (SWEEP ** 2 * (1 + (SWEEP / pole) ** 2)))
    points = np.array([5e3, 85e3, 3e6])
    assert model.slow_psd(points, table) == pytest.approx(
        level / (points ** 2 * (1 + (points / pole) ** 2)), rel=0.02)
    # below the table the 1/f^2 slope goes on, above it the 1/f^4
    assert model.slow_psd([250.0], table)[0] == pytest.approx(
        model.slow_psd([1e3], table)[0] * 16, rel=1e-3)
    assert model.slow_psd([1e9], table)[0] == pytest.approx(
        model.slow_psd([1e8], table)[0] * 1e-4, rel=1e-2)
    assert model.slow_psd([1e6], None) == pytest.approx([0.0])


@pytest.mark.parametrize("table", [
    (SWEEP, np.ones(3)),                      # lengths differ
    (SWEEP[::-1], np.ones(SWEEP.size)),       # falling
    (SWEEP, -np.ones(SWEEP.size)),            # negative
    (SWEEP,),                                 # no PSDs
])
def test_garbled_slow_table_fails(table):
    with pytest.raises(ModelError):
        model.slow_psd([1e6], table)
    with pytest.raises(ModelError):
        model.dco_increments(16, model.Sources(0.0, 0.0, 0.0, table), REF,
                             np.random.default_rng(1))


def test_slow_increments_follow_their_table():
    # a pole-shaped slow FM drawn at the reference rate, read back by Welch
    rng = np.random.default_rng(9)
    level, pole = 1e-24, 200e3
    table = (SWEEP, level / (SWEEP ** 2 * (1 + (SWEEP / pole) ** 2)))
    steps = model.dco_increments(1 << 18, model.Sources(0.0, 0.0, 0.0, table), REF, rng)
    f, psd = model.spectrum(steps, 1 / REF, segment=1 << 14)
    band = (f > 3e4) & (f < 3e6)
    expected = 4 * np.sin(math.pi * f[band] * REF) ** 2 * model.slow_psd(f[band], table)
    assert np.median(psd[band] / expected) == pytest.approx(1.0, rel=0.1)
    # without a table the draws are those of the walk and flicker alone
    plain = model.dco_increments(64, model.Sources(1e-16, 1e-10, 0.0),
                                 REF, np.random.default_rng(4))
    again = model.dco_increments(64, model.Sources(1e-16, 1e-10, 0.0, None),
                                 REF, np.random.default_rng(4))
    assert plain == pytest.approx(again)


def test_spectrum_of_white_samples():
    rng = np.random.default_rng(7)
    sigma = 2 * PS
    f, psd = model.spectrum(rng.standard_normal(1 << 17) * sigma, 100e6)
    assert np.mean(psd) == pytest.approx(2 * sigma ** 2 / 100e6, rel=0.03)
    with pytest.raises(ModelError):
        model.spectrum(np.ones(100), 100e6)


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------
def test_run_is_simulate_with_the_noise_off():
    kdco = 354e3
    table = loop_model.dco_line(F0, kdco, fine0=469.37)
    gains = loop_model.gains(loop_model.loop_gain(N, kdco, F0, 27.5 * PS))
    carries = {384: (3 * PS, -2 * PS), 512: (-3 * PS, 4 * PS)}
    options = dict(fine_start=469, dco_tau_s=1.3e-9, carry_steps=carries)
    before = loop_model.simulate(gains, N, 27.5 * PS, table, 600, step_s=100 * PS,
                                 step_cycle=50, **options)
    moves = np.where(np.arange(600) >= 50, 100 * PS, 0.0)
    after = model.run(gains, N, 27.5 * PS, table, 600, reference_s=moves, **options)
    assert np.array_equal(before.error_s, after.divider_s - moves)
    assert np.array_equal(before.error_s, after.reading_s)
    assert np.array_equal(before.fine, after.fine.astype(int))


@pytest.mark.parametrize("start_ps, beyond", [(400, 0), (-400, 0), (-400, -3), (300, 2)])
def test_run_follows_simulate_beyond_the_range(start_ps, beyond):
    # a start past the range, where the sign counts as one code past it for
    # three readings and as 12 codes from the fourth
    kdco = 354e3
    table = loop_model.dco_line(F0, kdco, fine0=469.37)
    gains = loop_model.gains(loop_model.loop_gain(N, kdco, F0, 27.5 * PS))
    options = dict(fine_start=469, dco_tau_s=1.3e-9, start_error_s=start_ps * PS,
                   beyond_start=beyond)
    before = loop_model.simulate(gains, N, 27.5 * PS, table, 200, **options)
    after = model.run(gains, N, 27.5 * PS, table, 200, **options)
    assert np.sum((before.code == 0) | (before.code == loop_model.TOP_CODE)) >= 3
    assert np.array_equal(before.error_s, after.reading_s)
    assert np.array_equal(before.fine, after.fine.astype(int))


def test_reading_noise_reaches_the_reading_alone_in_its_first_cycle():
    table = loop_model.dco_line(F0, 354e3, fine0=469.0)
    gains = loop_model.gains(0.16)
    quiet = model.run(gains, N, 27.5 * PS, table, 4, fine_start=469)
    noisy = model.run(gains, N, 27.5 * PS, table, 4, fine_start=469,
                      sources=model.Sources(0.0, 0.0, 3 * PS), seed=11)
    assert noisy.divider_s[0] == quiet.divider_s[0] == 0.0
    assert noisy.reading_s[0] != 0.0


def test_garbled_sources_fail():
    table = loop_model.dco_line(F0, 354e3)
    with pytest.raises(ModelError):
        model.run(loop_model.gains(0.16), N, 27.5 * PS, table, 10, sources=(1.0, 2.0))
    with pytest.raises(ModelError):
        model.run(loop_model.gains(0.16), N, 27.5 * PS, table, 10,
                  sources=model.Sources(-1e-16, 0.0, 0.0))
    with pytest.raises(ModelError):
        model.run(loop_model.gains(0.16), N, 27.5 * PS, table, 10, reference_s=np.zeros(9))


# ------------------------------------------------------------------------------
# Linear loop and bandwidth
# ------------------------------------------------------------------------------
def test_linear_transfers_match_the_closed_loop():
    f = np.array([1e5, 1e6, 3e6, 4.5e6, 10e6, 30e6])
    h_ref, h_ring = model.linear_transfers(0.17, 0.005, f)
    expected = loop_model._closed_loop(0.17, 0.005, f, 100e6, 1)
    assert np.allclose(h_ref, expected, rtol=1e-4, atol=2e-5)
    assert np.allclose(h_ring, 1 - expected, rtol=1e-4, atol=2e-5)


def test_lag_raises_the_peaking():
    f = np.geomspace(0.2e6, 30e6, 400)
    plain = model.bandwidth_of(f, model.linear_transfers(0.17, 0.005, f)[0])
    lagging = model.bandwidth_of(f, model.linear_transfers(0.17, 0.005, f, dco_tau_s=2e-9)[0])
    assert lagging[1] > plain[1] + 0.02


def test_bandwidth_of_a_known_loop():
    f = np.geomspace(0.2e6, 30e6, 400)
    h_ref, _ = model.linear_transfers(0.17, 0.005, f)
    bandwidth, peaking = model.bandwidth_of(f, h_ref)
    expected = loop_model.linear_response(0.17, 0.005)
    assert bandwidth == pytest.approx(expected[0], rel=0.005)
    assert peaking == pytest.approx(expected[1], abs=0.02)


def test_bandwidth_needs_a_crossing():
    f = np.array([1e6, 2e6, 3e6])
    with pytest.raises(ModelError):
        model.bandwidth_of(f, np.array([1.0, 0.9, 0.8]))
    with pytest.raises(ModelError):
        model.bandwidth_of(f, np.array([1.0, np.nan, 0.5]))
    with pytest.raises(ModelError):
        model.bandwidth_of(f[::-1], np.array([1.0, 0.9, 0.5]))


@pytest.mark.parametrize("k", [0.6, 1.7])
def test_gain_fit_recovers_a_known_gain(k):
    f = np.array(model.FREQUENCIES)
    h_ref, _ = model.linear_transfers(k * 0.17, k * 0.005, f, dco_tau_s=1.3e-9)
    assert model.fit_gain(f, h_ref, 0.17, 0.005, dco_tau_s=1.3e-9) == pytest.approx(k, rel=0.01)


def test_modulation_finds_the_linear_bandwidth_of_a_fine_loop():
    # A 1 ps TDC dithered by 1 ps of reading noise acts as a gain of one, so
    # the quantised loop with the noise on shows the linear loop's response
    t_lsb = 1 * PS
    kdco = 0.16 * F0 ** 2 * t_lsb / N
    table = loop_model.dco_line(F0, kdco, fine0=512.3)
    gains = loop_model.gains(0.16)
    kp = gains.kp_mant / 2 ** gains.kp_shift
    ki = gains.ki_mant / 2 ** gains.ki_shift
    loop = dict(gains=gains, n=N, t_lsb_s=t_lsb, dco_hz=table, fine_start=512,
                sources=model.Sources(0.0, 0.0, 1 * PS))
    f, h = model.modulation_response(loop, 1.5 * PS, window=1 << 13, seed=2)
    bandwidth, peaking = model.bandwidth_of(f, h)
    expected = loop_model.linear_response(0.16 * kp, 0.16 * ki)
    assert bandwidth == pytest.approx(expected[0], rel=0.1)
    assert peaking == pytest.approx(expected[1], abs=0.6)
    assert model.fit_gain(f, h, 0.16 * kp, 0.16 * ki) == pytest.approx(1.0, rel=0.1)
