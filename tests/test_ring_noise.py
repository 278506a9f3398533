# ==============================================================================
# test_ring_noise.py   Known-answer tests of the ring-noise estimates
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import ring_noise  # noqa: E402
import spice  # noqa: E402
from ring_noise import NoiseError  # noqa: E402

PERIOD = 1.25e-9
CHARGE = 4e-15
DC     = 150.0       # s/C
SWING  = 2000.0      # s/C, amplitude of the ISF's sine


def isf_of(node, phase):
    """A sinusoidal ISF, a quarter cycle later on each next node."""
    lag = ring_noise.NODES.index(node) / 4
    return DC + SWING * np.sin(2 * np.pi * (phase - lag) + 0.3)


def synthetic_runs(transient=0.5):
    """Edge trains of a reference and a kicked ring, the kick centres and the plan.

    Each kick shifts the edges from half a cycle after it by isf * CHARGE;
    the edges from a tenth to half a cycle after it carry an extra
    TRANSIENT share of it, which the measurement must leave out. The edges
    just after a kick keep their place, so that no edge the kick moved
    comes before it.
    """
    plan = ring_noise.kick_plan(1 / PERIOD)
    centers = ring_noise._kick_center(plan["kicks"])
    phases = (centers / PERIOD) % 1.0
    shifts = np.array([isf_of(node, phase) * CHARGE
                       for node, phase in zip(plan["nodes"], phases)])
    count = np.arange(int(plan["kick_stop"] / PERIOD) + 1)
    reference, kicked = [], []
    for index in range(len(ring_noise.NODES)):
        for half in (0.0, 0.5):
            edges = (count + index / 4 + half) * PERIOD
            reference.append(edges)
            moved = edges.copy()
            for center, shift in zip(centers, shifts):
                settled = edges >= center + 0.5 * PERIOD
                fresh = (edges > center + 0.1 * PERIOD) & ~settled
                moved[settled] += shift
                moved[fresh] += shift * (1 + transient)
            kicked.append(moved)
    return reference, kicked, centers, shifts, plan


# ------------------------------------------------------------------------------
# ISF from kicks
# ------------------------------------------------------------------------------
def test_kick_shifts_recover_each_kick_and_skip_the_transient():
    reference, kicked, centers, shifts, _ = synthetic_runs()
    found = ring_noise.kick_shifts(kicked, reference, centers, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)


def test_sinusoidal_isf_gives_its_rms_and_dc():
    reference, kicked, centers, _, plan = synthetic_runs()
    shifts = ring_noise.kick_shifts(kicked, reference, centers, PERIOD)
    phases = ring_noise.kick_phases(centers, reference[0])
    for node in ring_noise.NODES:
        chosen = np.array([kicked_node == node for kicked_node in plan["nodes"]])
        assert chosen.sum() == ring_noise.KICKS_PER_NODE
        rms, dc = ring_noise.isf_figures(phases[chosen], shifts[chosen] / CHARGE)
        assert dc == pytest.approx(DC, rel=1e-6)
        assert rms == pytest.approx(math.sqrt(DC ** 2 + SWING ** 2 / 2), rel=1e-6)


def test_a_delaying_kick_gives_a_positive_isf():
    reference, kicked, centers, shifts, _ = synthetic_runs(transient=0.0)
    # the kicked run's edges all come later: every shift must read positive
    later = [train + 1e-13 * (train > centers[0] + PERIOD) for train in reference]
    found = ring_noise.kick_shifts(later, reference, centers, PERIOD)
    assert found[0] == pytest.approx(1e-13, rel=1e-9)
    assert np.all(np.abs(found[1:]) < 1e-20)


def test_kick_phases_are_measured_from_ph0_rises():
    rises = np.arange(10) * PERIOD + 0.2e-9
    kicks = np.array([0.2e-9 + 2.25 * PERIOD, 0.2e-9 + 5.9 * PERIOD])
    assert ring_noise.kick_phases(kicks, rises) == pytest.approx([0.25, 0.9])


def test_isf_between_phases_wraps_round_the_cycle():
    phases = np.array([0.1, 0.4, 0.7])
    values = np.array([1.0, 4.0, 7.0])
    # 0.95 lies five eighths of the way from 0.7 (7) to 1.1 (1)
    assert ring_noise.isf_at(phases, values, [0.95, 0.25]) == pytest.approx([3.25, 2.5])


@pytest.mark.parametrize("phase, values", [
    ([0.1, 0.2], [1.0, 2.0]),                       # too few
    ([0.1, 0.2, 0.3], [1.0, 2.0]),                  # wrong length
    ([0.1, 0.2, 0.3], [1.0, np.nan, 2.0]),          # not a number
    ([0.1, 0.1, 0.3], [1.0, 2.0, 3.0]),             # a phase twice
    ([0.1, 0.5, 1.2], [1.0, 2.0, 3.0]),             # off the cycle
])
def test_garbled_isf_samples_fail(phase, values):
    with pytest.raises(NoiseError):
        ring_noise.isf_figures(phase, values)


def test_garbled_kick_data_fail():
    reference, kicked, centers, _, _ = synthetic_runs()
    with pytest.raises(NoiseError):
        ring_noise.kick_shifts(kicked[:-1], reference, centers, PERIOD)
    with pytest.raises(NoiseError):
        ring_noise.kick_shifts([], [], centers, PERIOD)
    with pytest.raises(NoiseError):
        # a kicked train half a cycle off its reference
        ring_noise.kick_shifts([train + PERIOD / 2 for train in kicked], reference, centers,
                               PERIOD)
    with pytest.raises(ValueError):
        ring_noise.kick_shifts(kicked, reference, [], PERIOD)
    with pytest.raises(ValueError):
        ring_noise.kick_shifts([np.append(kicked[0], np.nan)] + kicked[1:], reference,
                               centers, PERIOD)
    with pytest.raises(NoiseError):
        ring_noise.kick_phases([100e-9], np.arange(5) * PERIOD)


def test_kicks_spread_over_the_cycle_on_every_node():
    plan = ring_noise.kick_plan(1 / PERIOD)
    phases = (ring_noise._kick_center(plan["kicks"]) / PERIOD) % 1.0
    for node in ring_noise.NODES:
        chosen = np.array([kicked == node for kicked in plan["nodes"]])
        gaps = np.diff(np.sort(phases[chosen]))
        assert gaps == pytest.approx(np.full(ring_noise.KICKS_PER_NODE - 1, 1 / 8))
    assert 20 <= len(plan["kicks"]) <= 50


# ------------------------------------------------------------------------------
# Noise arithmetic
# ------------------------------------------------------------------------------
SWEEP = np.geomspace(1e3, 1e8, 26)


@pytest.mark.parametrize("freqs", [(1e4, 1e7), (1e3, 1e5, 1e6, 1e8), (1e8, 1e3, 1e6),
                                   tuple(SWEEP)])
def test_fit_recovers_white_and_flicker(freqs):
    freqs = np.array(freqs)
    white, flicker = 3e-23, 4e-17
    fitted = ring_noise.fit_white_flicker(freqs, white + flicker / freqs)
    assert fitted == pytest.approx((white, flicker), rel=1e-9)


def test_fit_over_the_sweep_weighs_each_point_alike():
    # a 10 % bump on one point moves a fit over 26 points far less than 10 %
    white, flicker = 3e-23, 4e-17
    psd = white + flicker / SWEEP
    psd[20] *= 1.1
    fitted = ring_noise.fit_white_flicker(SWEEP, psd)
    assert fitted == pytest.approx((white, flicker), rel=0.02)


def test_fit_of_pure_white_has_no_flicker():
    white, flicker = ring_noise.fit_white_flicker([1e3, 1e6], [5e-20, 5e-20])
    assert white == pytest.approx(5e-20) and flicker == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("freqs, psd", [
    ([1e4], [1e-20]),                    # one point
    ([1e4, 1e7], [1e-20]),               # wrong length
    ([1e4, 1e7], [1e-20, np.nan]),       # not a number
    ([1e4, -1e7], [1e-20, 1e-21]),       # negative frequency
    ([1e4, 1e4], [1e-20, 1e-21]),        # one frequency twice
    ([1e4, 1e7], [1e-20, -1e-21]),       # negative PSD
    ([], []),                            # empty
])
def test_garbled_spectrum_fails(freqs, psd):
    with pytest.raises(NoiseError):
        ring_noise.fit_white_flicker(freqs, psd)


def test_walk_of_known_isf_and_white_current():
    points = np.arange(8) / 8
    isf = DC + SWING * np.sin(2 * np.pi * points)
    white = 2e-23                                   # A^2/Hz, one-sided
    walk = ring_noise.walk_coefficient(ring_noise.node_sensitivity(
        isf[np.newaxis, :], np.full((1, 8), math.sqrt(white))))
    assert walk == pytest.approx((DC ** 2 + SWING ** 2 / 2) * white / 2, rel=1e-12)


def test_walk_matches_a_simulated_random_walk():
    rng = np.random.default_rng(7)
    steps, runs, cycle_steps = 800, 3000, 40
    step = PERIOD / cycle_steps
    white = 1e-22
    phase = (np.arange(steps) % cycle_steps) / cycle_steps
    isf = DC + SWING * np.sin(2 * np.pi * phase)
    # a white current of one-sided PSD S has variance S / (2 dt) per sample
    current = rng.normal(0.0, math.sqrt(white / (2 * step)), size=(runs, steps))
    excess = (current * isf).sum(axis=1) * step
    points = np.arange(cycle_steps) / cycle_steps
    sensitivity = (DC + SWING * np.sin(2 * np.pi * points)) * math.sqrt(white)
    expected = ring_noise.walk_coefficient(sensitivity) * steps * step
    assert np.var(excess) == pytest.approx(expected, rel=0.1)


def test_flicker_takes_the_isf_mean_alone():
    points = np.arange(8) / 8
    isf = DC + SWING * np.sin(2 * np.pi * points)
    level = 3e-16                                   # A^2, PSD level / f
    flicker = ring_noise.flicker_coefficient(ring_noise.node_sensitivity(
        isf[np.newaxis, :], np.full((1, 8), math.sqrt(level))))
    assert flicker == pytest.approx(DC ** 2 * level / (4 * math.pi ** 2), rel=1e-12)


def test_opposite_currents_into_complementary_nodes_add():
    # a switch's current leaves ph0 and enters ph180, whose ISF is the opposite
    h, current = 2000.0, 3e-12
    isf = np.array([[h], [-h]])
    amplitude = np.array([[-current], [current]])
    assert ring_noise.node_sensitivity(isf, amplitude) == pytest.approx([-2 * h * current])
    # a head's current enters both with one sign, and cancels
    same = np.array([[current], [current]])
    assert ring_noise.node_sensitivity(isf, same) == pytest.approx([0.0])


def test_signed_sensitivity_at_each_bias_point():
    isf = np.array([[100.0, -50.0], [300.0, 20.0]])
    amplitude = np.array([[2.0, -1.0], [-1.0, 3.0]])
    assert ring_noise.node_sensitivity(isf, amplitude) == pytest.approx([-100.0, 110.0])


def test_channel_psd_from_the_held_nodes():
    # each node reads t^2 S; S and the signs come back whatever t is
    channel = 2e-23 + 5e-17 / SWEEP
    transfers = np.array([-0.8, 0.0, 0.3, 0.05])
    node_psd = np.outer(channel, transfers ** 2)
    assert ring_noise.channel_psd(node_psd, transfers) == pytest.approx(channel, rel=1e-12)
    amplitudes = ring_noise.signed_amplitudes(transfers, 4e-24)
    assert amplitudes == pytest.approx(transfers * 2e-12)
    assert np.sign(amplitudes[0]) == -1 and np.sign(amplitudes[2]) == 1


def test_node_levels_fit_each_node():
    transfers = np.array([-0.8, 0.0, 0.3, 0.05])
    node_psd = np.outer(2e-23 + 5e-17 / SWEEP, transfers ** 2)
    white, flicker = ring_noise.node_levels(SWEEP, node_psd)
    assert white == pytest.approx(2e-23 * transfers ** 2, rel=1e-9, abs=1e-40)
    assert flicker == pytest.approx(5e-17 * transfers ** 2, rel=1e-9, abs=1e-34)
    with pytest.raises(NoiseError):
        ring_noise.node_levels(SWEEP, node_psd[:, 0])


def test_bound_equals_the_signed_sum_where_the_signs_agree_and_exceeds_it_elsewhere():
    h, current = 2000.0, 3e-12
    isf = np.array([[h, h], [-h, -h]])
    # the switch's current leaves ph0 and enters ph180: signed and bound agree
    levels = np.full((2, 2), current ** 2)
    signed = np.array([[-current, -current], [current, current]])
    walk, flicker = ring_noise.magnitude_bound(isf, levels, levels)
    assert walk == pytest.approx(ring_noise.walk_coefficient(
        ring_noise.node_sensitivity(isf, signed)), rel=1e-12)
    assert walk == pytest.approx((2 * h * current) ** 2 / 2, rel=1e-12)
    assert flicker == pytest.approx((2 * h * current) ** 2 / (4 * math.pi ** 2), rel=1e-12)
    # a head's current enters both with one sign: the signed sum is nought, the bound is not
    same = np.full((2, 2), current)
    assert ring_noise.walk_coefficient(ring_noise.node_sensitivity(isf, same)) == 0.0
    assert ring_noise.magnitude_bound(isf, levels, levels)[0] > 0
    with pytest.raises(NoiseError):
        ring_noise.magnitude_bound(isf, levels[:1], levels)
    with pytest.raises(NoiseError):
        ring_noise.magnitude_bound(isf, -levels, levels)


def test_signed_devices_take_the_largest_until_the_rest_is_small():
    bounds = {"a": (50.0, 0.0), "b": (30.0, 0.1), "c": (15.0, 0.0), "d": (4.0, 0.0),
              "e": (0.5, 0.0), "f": (0.5, 9.9)}
    # walk: 100 in all, a to d leave 1.0, which is 1 %; flicker: f alone leaves 0.1
    assert ring_noise.signed_devices(bounds, 0.01) == {"a", "b", "c", "d", "f"}
    assert ring_noise.signed_devices(bounds, 0.0) == set(bounds)
    assert ring_noise.signed_devices(bounds, 0.2) == {"a", "b", "f"}
    # the order of the entries does not change the choice
    assert ring_noise.signed_devices(dict(reversed(list(bounds.items()))), 0.01) == \
        {"a", "b", "c", "d", "f"}
    with pytest.raises(NoiseError):
        ring_noise.signed_devices({"a": (float("nan"), 0.0)})
    with pytest.raises(NoiseError):
        ring_noise.signed_devices(bounds, 1.0)


def test_channel_psd_of_a_silent_device_and_garbled_input():
    assert ring_noise.channel_psd(np.zeros((3, 4)), np.zeros(4)) == pytest.approx(np.zeros(3))
    with pytest.raises(NoiseError):
        ring_noise.channel_psd(np.ones((3, 4)), np.zeros(4))        # noise but no transfer
    with pytest.raises(NoiseError):
        ring_noise.channel_psd(np.ones((3, 4)), np.ones(3))         # one transfer short
    with pytest.raises(NoiseError):
        ring_noise.channel_psd(-np.ones((3, 4)), np.ones(4))        # negative PSD
    with pytest.raises(NoiseError):
        ring_noise.signed_amplitudes(np.ones(4), np.nan)


def test_quasi_static_matches_a_flat_isf():
    f0, gain, white, flicker = 8e8, 2e12, 3e-23, 5e-17     # gain in Hz/A
    walk, slow = ring_noise.quasi_static(gain ** 2 * white, gain ** 2 * flicker, f0)
    flat = np.full(8, gain / f0)
    assert walk == pytest.approx(ring_noise.walk_coefficient(flat * math.sqrt(white)))
    assert slow == pytest.approx(ring_noise.flicker_coefficient(flat * math.sqrt(flicker)))
    assert walk == pytest.approx(gain ** 2 * white / (2 * f0 ** 2))


def test_flicker_corner_is_where_the_two_psds_meet():
    walk, flicker = 2e-15, 4e-10
    corner = ring_noise.flicker_corner(walk, flicker)
    assert walk / (2 * math.pi ** 2 * corner ** 2) == pytest.approx(flicker / corner ** 3)
    assert corner == pytest.approx(2 * math.pi ** 2 * 4e-10 / 2e-15)


def test_phase_noise_of_known_coefficients():
    f0, walk = 8e8, 2e-15
    # white alone: S_phi = (2 pi f0)^2 c / (2 pi^2 f^2) = 2 f0^2 c / f^2, L = S_phi / 2
    expected = 10 * math.log10(f0 ** 2 * walk / 1e12)
    white = ring_noise.free_psd(1e6, walk, 0.0)
    assert ring_noise.phase_noise_dbc(f0, white) == pytest.approx(expected, abs=1e-9)
    corner = ring_noise.flicker_corner(walk, 4e-10)
    assert ring_noise.phase_noise_dbc(f0, ring_noise.free_psd(corner, walk, 4e-10)) == \
        pytest.approx(ring_noise.phase_noise_dbc(f0, ring_noise.free_psd(corner, walk, 0.0))
                      + 10 * math.log10(2), abs=1e-9)


# ------------------------------------------------------------------------------
# Line path: white at the least level of the sweep, the rest as a table
# ------------------------------------------------------------------------------
F0 = 8e8


def test_line_split_of_white_and_flicker_fm():
    white, flicker = 4e8, 2e13                      # Hz^2/Hz and Hz^2
    psd = white + flicker / SWEEP
    walk, slow = ring_noise.line_split(SWEEP, psd, F0)
    top = white + flicker / SWEEP[-1]
    assert walk == pytest.approx(top / (2 * F0 ** 2))
    expected = (psd - top) / ((2 * math.pi * SWEEP) ** 2 * F0 ** 2)
    assert slow == pytest.approx(expected, rel=1e-12)
    # below the top the table is the flicker FM's k / f^3, to within the top's share
    assert slow[0] == pytest.approx(flicker / (4 * math.pi ** 2 * F0 ** 2) / SWEEP[0] ** 3,
                                    rel=1e-4)


def test_line_split_of_a_source_behind_a_pole():
    # white FM behind a pole at 85 kHz: the table is that FM, and no walk is left
    level, pole = 5e9, 85e3
    psd = level / (1 + (SWEEP / pole) ** 2)
    walk, slow = ring_noise.line_split(SWEEP, psd, F0)
    assert walk == pytest.approx(psd[-1] / (2 * F0 ** 2))
    assert walk < 1e-5 * level / (2 * F0 ** 2)
    total = ring_noise.free_psd(SWEEP, walk, 0.0, SWEEP, slow)
    exact = psd / ((2 * math.pi * SWEEP) ** 2 * F0 ** 2)
    assert total == pytest.approx(exact, rel=1e-9)
    # a two-point fit at 10 kHz and 10 MHz would read that source as flicker
    _, flicker = ring_noise.fit_white_flicker([1e4, 1e7], np.interp([1e4, 1e7], SWEEP, psd))
    assert flicker > 0


def test_line_split_of_a_source_that_rises_with_frequency():
    # a cascode whose source node's capacitance takes over above 10 MHz: the
    # walk is its low level, not the top's, and the table carries the rise
    low, zero = 2e6, 1e7
    psd = low * (1 + (SWEEP / zero) ** 2)
    walk, slow = ring_noise.line_split(SWEEP, psd, F0)
    assert walk == pytest.approx(psd[0] / (2 * F0 ** 2), rel=1e-12)
    assert walk < 1.01 * low / (2 * F0 ** 2)
    total = ring_noise.free_psd(SWEEP, walk, 0.0, SWEEP, slow)
    exact = psd / ((2 * math.pi * SWEEP) ** 2 * F0 ** 2)
    assert total == pytest.approx(exact, rel=1e-9)
    assert slow[-1] == pytest.approx((psd[-1] - psd[0]) / ((2 * math.pi * SWEEP[-1]) ** 2
                                                           * F0 ** 2), rel=1e-12)


def test_free_psd_interpolates_the_table_and_adds_nothing_outside():
    slow = 1e-30 / SWEEP ** 2
    inside = ring_noise.free_psd([3e4, 2e6], 0.0, 0.0, SWEEP, slow)
    assert inside == pytest.approx(1e-30 / np.array([3e4, 2e6]) ** 2, rel=1e-9)
    assert ring_noise.free_psd([1e2, 1e9], 0.0, 0.0, SWEEP, slow) == pytest.approx([0.0, 0.0])
    assert ring_noise.free_psd(2e6, 1e-15, 0.0) == pytest.approx(1e-15 / (2 * math.pi ** 2 * 4e12))


@pytest.mark.parametrize("freqs, psd", [
    (SWEEP[:1], np.ones(1)),                        # one point
    (SWEEP, np.ones(SWEEP.size - 1)),               # wrong length
    (SWEEP[::-1], np.ones(SWEEP.size)),             # falling
    (SWEEP, -np.ones(SWEEP.size)),                  # negative
    (SWEEP, np.full(SWEEP.size, np.nan)),           # not a number
])
def test_garbled_line_sweep_fails(freqs, psd):
    with pytest.raises(NoiseError):
        ring_noise.line_split(freqs, psd, F0)


def test_garbled_sensitivities_fail():
    with pytest.raises(NoiseError):
        ring_noise.node_sensitivity(np.ones((2, 3)), np.ones((3, 2)))
    with pytest.raises(NoiseError):
        ring_noise.node_sensitivity(np.ones((2, 3)), np.full((2, 3), np.inf))
    with pytest.raises(NoiseError):
        ring_noise.walk_coefficient([1.0, np.nan])
    with pytest.raises(NoiseError):
        ring_noise.flicker_coefficient([])
    with pytest.raises(NoiseError):
        ring_noise.quasi_static(-1.0, 1.0, 8e8)
    with pytest.raises(ValueError):
        ring_noise.flicker_corner(0.0, 1e-10)


def test_line_gains_solve_the_injections():
    gains = np.array([-2.6e9, 4.3e9, 5e8, -4e8])
    moves = np.array([[2.0, -0.9, 0.0, 0.0], [0.1, 1.0, 0.0, 0.0],
                      [0.0, 0.0, 1.8, -0.8], [0.0, 0.0, 0.3, 0.7]]) * 1e-3
    assert ring_noise.line_gains(moves @ gains, moves) == pytest.approx(gains)
    with pytest.raises(NoiseError):
        ring_noise.line_gains(moves @ gains, np.ones((4, 4)))
    with pytest.raises(NoiseError):
        ring_noise.line_gains((moves @ gains)[:3], moves)


# ------------------------------------------------------------------------------
# Edge jitter
# ------------------------------------------------------------------------------
def test_jitter_of_a_known_noise_voltage_and_slope():
    assert ring_noise.timing_jitter(2e-3, 4e10) == pytest.approx(5e-14)
    assert ring_noise.timing_jitter(2e-3, -4e10) == pytest.approx(5e-14)


def test_ramp_noise_voltage_of_a_known_current():
    # 2e-24 A^2/Hz over 20 ps on 5 fF: sqrt(2e-24 * 2e-11 / 2) / 5e-15
    assert ring_noise.ramp_noise_voltage(2e-24, 2e-11, 5e-15) == pytest.approx(8.94427e-4,
                                                                             rel=1e-5)


def test_garbled_jitter_inputs_fail():
    with pytest.raises(NoiseError):
        ring_noise.timing_jitter(1e-3, 0.0)
    with pytest.raises(NoiseError):
        ring_noise.timing_jitter(np.nan, 1e10)
    with pytest.raises(NoiseError):
        ring_noise.ramp_noise_voltage(-1e-24, 1e-11, 1e-15)
    with pytest.raises(ValueError):
        ring_noise.ramp_noise_voltage(1e-24, 0.0, 1e-15)
    with pytest.raises(NoiseError):
        ring_noise.rss([])


def test_rss():
    assert ring_noise.rss([3e-15, 4e-15]) == pytest.approx(5e-15)


# ------------------------------------------------------------------------------
# Device names and the noise summary
# ------------------------------------------------------------------------------
SUMMARY = """\
inoise_total = 1.0e+00
onoise_total = 5.0e-08
onoise_total.m.xdco.xmhead1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-09
onoise_total.m.xdco.xmhead1.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.0e-09
onoise_total.m.xdco.xmhead1.msky130_fd_pr__pfet_01v8_lvt.id = 2.2e-09
onoise_total.m.xbias.xmdac_n.msky130_fd_pr__nfet_01v8 = 4.0e-09
onoise_total.m.xbias.xmdac_n.msky130_fd_pr__nfet_01v8.id = 4.0e-09
onoise_total_r.xbias.xr1.rbody = 1.0e-09
onoise_total_r.xbias.xr1.rbody_thermal = 1.0e-09
onoise_total_r.xbias.xr1.rhead = 2.0e-09
onoise_total_r.xbias.xr1.rhead_1overf = 0.0e+00
"""


def test_summary_gives_each_device_once_over_its_band():
    devices = ring_noise.device_noise(SUMMARY, 100.0)
    assert devices == pytest.approx({"xdco.xmhead1": 9e-18 / 100,
                                     "xbias.xmdac_n": 16e-18 / 100,
                                     "xbias.xr1": 5e-18 / 100})


def test_nan_reads_as_none_only_for_a_band_switch():
    nan_switch = ("onoise_total.m.xdco.xmband3_ph0.msky130_fd_pr__nfet_01v8 = -nan\n"
                  "onoise_total.m.xdco.xmband3_ph0.msky130_fd_pr__nfet_01v8.id = -nan\n")
    voided = set()
    devices = ring_noise.device_noise(SUMMARY + nan_switch, 100.0, voided)
    assert devices["xdco.xmband3_ph0"] == 0.0 and voided == {"xdco.xmband3_ph0"}
    with pytest.raises(NoiseError):
        ring_noise.device_noise(SUMMARY + nan_switch, 100.0)
    with pytest.raises(NoiseError):
        ring_noise.device_noise(SUMMARY.replace("= 3.0e-09\n", "= -nan\n", 1), 100.0, set())


def test_garbled_summary_fails():
    with pytest.raises(NoiseError):
        ring_noise.device_noise(SUMMARY.replace("= 4.0e-09\n", "= nan\n", 1), 100.0)
    with pytest.raises(NoiseError):
        ring_noise.device_noise("onoise_total = 5.0e-08\n", 100.0)
    with pytest.raises(NoiseError):
        ring_noise.device_noise("", 100.0)
    with pytest.raises(ValueError):
        ring_noise.device_noise(SUMMARY, 0.0)


@pytest.mark.parametrize("name, group", [
    ("xdco.xmmain_p1a", "ring"),
    ("xring.xdco.xmhead2", "ring"),
    ("xdco.xmmain_ndiode", "ring"),
    ("xdco.xrmain_deg", "ring"),
    ("xdco.xmleg9_[7]", "dac"),
    ("xdco.xmdac_feed", "dac"),
    ("xdco.xmto_latch_n3", "dac"),
    ("xdco.xmdrv_tp4", "dac"),
    ("xdco.xmunit3_[1]", "dac"),
    ("xdco.xmcasc_u2_[0]", "dac"),
    ("xdco.xmcasc4", "dac"),
    ("xdco.xmlatch_foot2a", "ring"),
    ("xbias.xr1", "bias"),
])
def test_device_groups(name, group):
    assert ring_noise.device_group(name) == group


RAW = """\
Title: agrquad ring noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise.m.xdco.xmhead1.msky130_fd_pr__pfet_01v8_lvt\tvoltage-density
\t3\tonoise.m.xdco.xmhead1.msky130_fd_pr__pfet_01v8_lvt.id\tvoltage-density
\t4\tonoise_r.xbias.xrfilter.rbody\tvoltage-density
\t5\tonoise_r.xbias.xrfilter.rbody_thermal\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+03
\t1.0e+00
\t3.0e-09
\t2.0e-09
\t4.0e-09
\t4.0e-09
\t5.0e-09

 1\t1.0e+06
\t1.0e+00
\t1.0e-09
\t1.0e-09
\t2.0e-09
\t2.0e-09
\t2.2e-09
"""


def test_sweep_gives_each_device_once_at_each_frequency():
    freqs, devices = ring_noise.device_spectra(RAW)
    assert freqs == pytest.approx([1e3, 1e6])
    assert set(devices) == {"xdco.xmhead1", "xbias.xrfilter"}
    assert devices["xdco.xmhead1"] == pytest.approx([9e-18, 1e-18])
    assert devices["xbias.xrfilter"] == pytest.approx([16e-18, 4e-18])


def test_nan_in_a_sweep_reads_as_none_only_for_a_band_switch():
    switch = RAW.replace("xdco.xmhead1.msky130_fd_pr__pfet_01v8_lvt",
                         "xdco.xmband3_ph0.msky130_fd_pr__nfet_01v8").replace(
                         "\t3.0e-09\n", "\t-nan\n", 1)
    voided = set()
    _, devices = ring_noise.device_spectra(switch, voided)
    assert devices["xdco.xmband3_ph0"] == pytest.approx([0.0, 0.0])
    assert voided == {"xdco.xmband3_ph0"}
    with pytest.raises(NoiseError):
        ring_noise.device_spectra(switch)
    with pytest.raises(NoiseError):
        ring_noise.device_spectra(RAW.replace("\t3.0e-09\n", "\tnan\n", 1), set())


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),        # short of values
    lambda text: text.replace("\t1.0e-09\n\t1.0e-09", "\t1.0e-09\n\tabc", 1),
    lambda text: text.replace("\t0\tfrequency", "\t0\ttime"),          # not a sweep
    lambda text: text.replace(" 1\t1.0e+06", " 1\t1.0e+02"),             # falling frequency
    lambda text: text.split("Values:")[0],                              # no values
    lambda text: "",
])
def test_garbled_sweep_fails(garble):
    with pytest.raises(NoiseError):
        ring_noise.device_spectra(garble(RAW))


CORE = """\
* core
.subckt core a b ph0 ph180 VDD VSS
XMswitch ph0 a head VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMother ph180 b head VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 m=1
XMhead head bias VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5
+ w=96 nf=24 m=1
XMdiode bias bias VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=32 m=1
XRdeg bias deg VSS sky130_fd_pr__res_high_po w=1 l=4
XCplate ph0 plate sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
cw_head head VSS 2f
.ends
"""


def test_channels_and_the_ring_side():
    channels, ports = ring_noise.subckt_channels(CORE, "core")
    assert ports == ["a", "b", "ph0", "ph180", "vdd", "vss"]
    assert channels == {"xmswitch": ("ph0", "head"), "xmother": ("ph180", "head"),
                        "xmhead": ("head", "vdd"), "xmdiode": ("bias", "vdd"),
                        "xrdeg": ("bias", "deg")}
    # the head is one channel from a ring node; the diode and its resistor are not
    assert ring_noise.ring_side(channels, ["ph0", "ph180"]) == {"xmswitch", "xmother", "xmhead"}
    assert ring_noise.top_node("head", ports, ["x", "y", "ph0", "ph180", "VDD", "VSS"],
                               "xdco") == "xdco.head"
    assert ring_noise.top_node("b", ports, ["x", "y", "ph0", "ph180", "VDD", "VSS"],
                               "xdco") == "y"
    assert ring_noise.top_node("VSS", ports, [], "xdco") == "VSS"
    with pytest.raises(NoiseError):
        ring_noise.subckt_channels(CORE, "other")
    with pytest.raises(NoiseError):
        ring_noise.subckt_channels(CORE.replace(".ends", ""), "core")


def test_core_channels_reach_the_top_of_the_deck(tmp_path):
    netlist = tmp_path / "dco_core.spice"
    netlist.write_text(CORE.replace("core", "dco_core").replace(
        "ph0 ph180", "ph0 ph90 ph180 ph270"))
    found = ring_noise.core_channels([netlist], ["n_a", "n_b", "ph0", "ph90", "ph180", "ph270",
                                                 "VDD", "VSS"])
    assert found == {"xdco.xmswitch": ("ph0", "xdco.head"),
                     "xdco.xmother": ("ph180", "xdco.head"),
                     "xdco.xmhead": ("xdco.head", "VDD")}
    with pytest.raises(NoiseError):
        ring_noise.core_channels([netlist], ["n_a", "ph0"])


def test_unknown_device_fails():
    with pytest.raises(NoiseError):
        ring_noise.device_group("xdiv.xmnck1")
    with pytest.raises(NoiseError):
        ring_noise.device_group("vsup")


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------
def test_decks_carry_the_kicks_and_hold_only_the_oscillator(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    plan = ring_noise.kick_plan(1 / PERIOD)

    # each node's source carries its kicks' charge
    for line in ring_noise.kick_sources(plan, CHARGE):
        values = [float(word) for word in
                  line.split("pwl(")[1].rstrip(")").replace("(", " ").split()]
        time, current = np.array(values[0::2]), np.array(values[1::2])
        assert np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2) == \
            pytest.approx(CHARGE * ring_noise.KICKS_PER_NODE)

    deck = ring_noise.noise_deck(header, [], 4, 469)
    assert "xdiv" not in deck and "xg0" not in deck
    assert deck.count("\nxdco ") == 1 and deck.count("\nxbias ") == 1
    for node in ring_noise.NODES:
        assert f"rhold_{node} hold_{node} {node} {ring_noise.HOLD_OHM:g} noisy=0" in deck
    assert all(line.endswith("noisy=0") for line in deck.splitlines()
               if line.startswith("rctl_"))
    assert "eprobe_latch_n probe" in deck
    assert ".option sparse" in deck.splitlines()
    probed = ring_noise.noise_deck(header, [], 4, 469, {"xdco.xmmain_p1a": ("ph0", "xdco.head1")})
    assert "iprobe_xdco_xmmain_p1a ph0 xdco.head1 dc 0 ac 0" in probed.splitlines()


# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------
def ring_waves(stop=20e-9, step=5e-12, vdd=1.8):
    """Time and four sine phases a quarter cycle apart, ph0 rising at zero phase."""
    time = np.arange(0.0, stop, step)
    waves = [vdd / 2 * (1 + np.sin(2 * np.pi * (time / PERIOD - index / 4)))
             for index in range(4)]
    return np.column_stack([time] + waves)


def test_bias_points_sample_the_last_cycle_before_the_kicks():
    data = ring_waves()
    phases, levels = ring_noise._bias_points(data, 1.8, count=4, before=10e-9)
    assert phases == pytest.approx([0.0, 0.25, 0.5, 0.75])
    # ph0 at its rising crossing, its top, its falling crossing, its bottom
    assert levels[:, 0] == pytest.approx([0.9, 1.8, 0.9, 0.0], abs=2e-3)
    assert levels[1, 1] == pytest.approx(0.9, abs=2e-3)


def test_rise_time_of_a_ramp():
    time = np.arange(0.0, 10e-9, 1e-12)
    # 0 to 1.8 V over 200 ps every 2 ns, back down over 200 ps at mid-cycle
    phase = time % 2e-9
    wave = np.clip(np.minimum(phase, 1.2e-9 - phase) / 200e-12, 0.0, 1.0) * 1.8
    data = np.column_stack([time, wave])
    assert ring_noise.rise_time(data, 1.8, 7e-9) == pytest.approx(160e-12, rel=1e-3)
    with pytest.raises(NoiseError):
        ring_noise.rise_time(data, 1.8, 0.1e-9)


def test_run_without_line_voltages_fails():
    plan = ring_noise.kick_plan(1 / PERIOD)
    waves = ring_waves(stop=plan["stop"] + 1e-9)
    with pytest.raises(NoiseError):
        ring_noise._line_gains(waves, waves, plan, 1.8)


def test_run_without_a_whole_cycle_fails():
    with pytest.raises(NoiseError):
        ring_noise._bias_points(ring_waves(stop=1.0e-9), 1.8)


def test_line_gains_from_injected_runs_despite_drift():
    plan = ring_noise.kick_plan(1 / PERIOD)
    gains = np.array([-2.6e9, 4.5e9, 4.7e8, -3.2e8])
    moves = np.array([[2.0, -0.9, 0.0, 0.0], [0.1, 0.9, 0.0, 0.0],
                      [0.0, 0.0, 1.8, -0.7], [0.0, 0.0, 0.3, 0.7]]) * 1e-3
    time = np.arange(0.0, plan["stop"] + 1e-9, 2e-12)
    drift = np.column_stack([0.8 + 1e5 * time * (index + 1) for index in range(4)])

    # each line steps INJECT_SETTLE before its window and the ring follows at once
    offsets = np.zeros((time.size, 4))
    for start, move in zip(plan["injections"], moves):
        offsets[(time >= start - ring_noise.INJECT_SETTLE)
                & (time < start + ring_noise.INJECT_HOLD)] = move
    frequency = 1 / PERIOD + offsets @ gains
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))

    def run(cycles, lines):
        # the lines ripple at twice the ring's frequency, 30 mV, in each run's own phase
        waves = [0.9 * (1 + np.sin(2 * np.pi * (cycles - index / 4))) for index in range(4)]
        ripple = 0.03 * np.sin(4 * np.pi * cycles)
        return np.column_stack([time] + waves + [lines[:, index] + ripple for index in range(4)])

    kicked = run(phase + 0.3, drift + offsets)
    reference = run(time / PERIOD, drift)
    assert ring_noise._line_gains(kicked, reference, plan, 1.8) == pytest.approx(gains, rel=1e-3)


def test_cycle_means_take_out_the_ripple():
    time = np.arange(0.0, 10e-9, 1e-12)
    values = 0.8 + 2e6 * time + 0.05 * np.sin(2 * np.pi * time / PERIOD + 1.0)
    rises = np.arange(1, 7) * PERIOD + 0.1e-9
    centres, means = ring_noise.cycle_means(time, values, rises)
    assert centres == pytest.approx(rises[:-1] + PERIOD / 2)
    assert means == pytest.approx(0.8 + 2e6 * centres, abs=1e-5)
    with pytest.raises(ValueError):
        ring_noise.cycle_means(time, values, rises[:1])
    with pytest.raises(ValueError):
        ring_noise.cycle_means(time, values[:-1], rises)


# ------------------------------------------------------------------------------
# A sweep of a real simulator run
# ------------------------------------------------------------------------------
RC_DECK = """\
* resistor behind a pole
.subckt resistor a b
r1 a b 10k
.ends
x1 out 0 resistor
c1 out 0 1.59155n
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0
.options temp=27
.end
"""


def test_sweep_of_a_resistor_behind_a_pole(tmp_path):
    # 4 k T R over the pole of 10 kOhm and 1.59 nF, 10 kHz
    with spice.Session(RC_DECK, tmp_path, "rc") as session:
        freqs, devices = ring_noise.noise_sweep(session, "out")
    assert freqs[0] == pytest.approx(ring_noise.SWEEP[0])
    assert freqs[-1] == pytest.approx(ring_noise.SWEEP[1])
    assert set(devices) == {"x1"}
    white = 4 * 1.380649e-23 * 300.15 * 1e4
    expected = white / (1 + (freqs / 1e4) ** 2)
    assert devices["x1"] == pytest.approx(expected, rel=1e-3)
