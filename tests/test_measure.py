# ==============================================================================
# test_measure.py   Known-answer tests of the bench measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import measure  # noqa: E402
from bench.measure import MeasureError  # noqa: E402

PS     = 1e-12
NS     = 1e-9
PERIOD = 1.25 * NS


def square(period, duty, delay, edge, cycles, step=2 * PS, vdd=1.8):
    """Sampled trapezoid clock whose edges ramp linearly over EDGE seconds."""
    points_t, points_v = [0.0], [0.0]
    for k in range(cycles):
        start = delay + k * period
        points_t += [start, start + edge, start + duty * period, start + duty * period + edge]
        points_v += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, delay + cycles * period, step)
    return time, np.interp(time, points_t, points_v)


def phase_edges(degrees, cycles=6, period=PERIOD, start=1 * NS):
    return [start + period * (np.arange(cycles) + d / 360.0) for d in degrees]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine():
    delay = 0.2 * NS
    time = np.arange(0.0, 10 * PERIOD, 5 * PS)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * (time - delay) / PERIOD)

    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")

    expect = delay + PERIOD * np.arange(rise.size)
    assert rise.size == 10 and fall.size == 10
    assert np.max(np.abs(rise - expect)) < 0.05 * PS
    assert np.max(np.abs(fall - (expect[:fall.size] + PERIOD / 2))) < 0.05 * PS


def test_crossings_follow_the_level():
    edge = 100 * PS
    time, value = square(PERIOD, 0.5, 0.3 * NS, edge, 4)

    low = measure.crossings(time, value, 0.45)
    high = measure.crossings(time, value, 1.35)
    falling = measure.crossings(time, value, 0.45, edge="fall")

    assert low[0] == pytest.approx(0.3 * NS + 0.25 * edge, abs=0.01 * PS)
    assert high[0] == pytest.approx(0.3 * NS + 0.75 * edge, abs=0.01 * PS)
    assert falling[0] == pytest.approx(0.3 * NS + PERIOD / 2 + 0.75 * edge, abs=0.01 * PS)


@pytest.mark.parametrize("time, value, level, edge", [
    ([], [], 0.9, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.9, "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8], 0.9, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9, "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.8, 0.0], 0.9, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], np.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], 0.9, "both"),
])
def test_crossings_refuse_garbled_input(time, value, level, edge):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, level, edge)


# ------------------------------------------------------------------------------
# Frequency, duty, period jitter and pulse width
# ------------------------------------------------------------------------------
def test_frequency_of_an_edge_train():
    edges = 3 * NS + PERIOD * np.arange(40)
    edges[1::2] += 4 * PS

    assert measure.frequency(edges) == pytest.approx(800e6, rel=1e-4)
    assert isinstance(measure.frequency(edges), float)


@pytest.mark.parametrize("edges", [[], [0.0, 1.0], [0.0, 2.0, 1.0], [0.0, np.nan, 2.0]])
def test_frequency_refuses_garbled_edges(edges):
    with pytest.raises(MeasureError):
        measure.frequency(edges)


def test_duty_cycle_of_a_clock():
    time, value = square(PERIOD, 0.4, 0.2 * NS, 50 * PS, 8)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")

    assert measure.duty_cycle(rises, falls) == pytest.approx(40.0, abs=0.01)
    assert measure.duty_cycle(falls, rises) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("rises, falls", [
    ([], [0.5]),
    ([0.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.5, 0.7]),
    ([0.0, 1.0, 2.0], [0.5, 1.5, np.nan]),
])
def test_duty_cycle_refuses_garbled_edges(rises, falls):
    with pytest.raises(MeasureError):
        measure.duty_cycle(rises, falls)


@pytest.mark.parametrize("periods", [[1.25, 1.26, 1.24, 1.25], [1.24, 1.25, 1.25, 1.26]])
def test_period_jitter_in_both_orders(periods):
    edges = np.concatenate([[0.0], np.cumsum(periods)]) * NS
    assert measure.period_jitter_pp(edges) == pytest.approx(20 * PS, abs=1e-3 * PS)


def test_period_jitter_refuses_two_edges():
    with pytest.raises(MeasureError):
        measure.period_jitter_pp([0.0, PERIOD])


@pytest.mark.parametrize("short", [0, 3, 9])
@pytest.mark.parametrize("level", ["high", "low"])
def test_min_pulse_finds_the_short_pulse(short, level):
    widths = np.full(10, 0.5 * PERIOD)
    widths[short] = 0.3 * PERIOD
    times = np.concatenate([[0.0], np.cumsum(widths)]) + 1 * NS
    first, second = times[0::2], times[1::2]
    starts_high = (short % 2 == 0) == (level == "high")
    rises, falls = (first, second) if starts_high else (second, first)

    assert measure.min_pulse_pct(rises, falls, PERIOD) == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("period", [0.0, -PERIOD, np.nan])
def test_min_pulse_refuses_bad_period(period):
    with pytest.raises(MeasureError):
        measure.min_pulse_pct([0.0, PERIOD], [PERIOD / 2], period)


# ------------------------------------------------------------------------------
# Offsets, wander and time interval error
# ------------------------------------------------------------------------------
def test_edge_offsets_keep_their_sign():
    reference = 10 * NS * np.arange(1, 4)
    clock = np.sort(np.concatenate([reference + [30 * PS, -20 * PS, 5 * PS],
                                    reference + 0.6 * NS, reference - 0.7 * NS]))

    offsets = measure.edge_offsets(reference, clock)

    assert offsets == pytest.approx([30 * PS, -20 * PS, 5 * PS], abs=1e-6 * PS)


def test_wander_uses_only_the_last_cycles():
    reference = 10 * NS * np.arange(1, 41)
    offsets = np.zeros(40)
    offsets[:20] = np.linspace(-300, 300, 20) * PS
    offsets[20:] = np.tile([4.0, -8.0, 1.0, 0.0], 5) * PS
    clock = np.sort(np.concatenate([reference + offsets, reference + 3 * PERIOD]))

    assert measure.wander_pp(reference, clock, 20) == pytest.approx(12 * PS, abs=1e-6 * PS)
    assert measure.wander_pp(reference, clock, 21) > 100 * PS


def test_wander_near_half_a_clock_period():
    reference = 10 * NS * np.arange(1, 22)
    offsets = np.tile([0.62, 0.63], 11)[:21] * NS
    clock = np.concatenate([np.arange(-3, 5) * PERIOD + r + o for r, o in zip(reference, offsets)])

    assert measure.wander_pp(reference, clock, 20) == pytest.approx(10 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("reference, clock, cycles", [
    (np.arange(5) * 10 * NS, np.arange(400) * PERIOD, 20),
    (np.arange(30) * 10 * NS, np.arange(100) * PERIOD, 20),
    (np.arange(30) * 10 * NS, np.arange(400) * PERIOD, 1),
    (np.arange(30) * 10 * NS, np.arange(400) * PERIOD, 2.5),
    (np.arange(30) * 10 * NS, [], 20),
])
def test_wander_refuses_what_it_cannot_measure(reference, clock, cycles):
    with pytest.raises(MeasureError):
        measure.wander_pp(reference, clock, cycles)


def test_tie_against_the_given_period():
    pattern = np.tile([0.0, 7.0, -3.0, 0.0], 5) * PS
    edges = 2 * NS + PERIOD * np.arange(20) + pattern

    assert measure.tie_pp(edges, PERIOD) == pytest.approx(10 * PS, abs=1e-6 * PS)
    assert measure.tie_pp(edges, 2 * PERIOD) > 10 * NS

    slow = PERIOD * (1 + 1e-4) * np.arange(101)
    assert measure.tie_pp(slow, PERIOD) == pytest.approx(100 * PERIOD * 1e-4, rel=1e-6)


@pytest.mark.parametrize("edges, period", [([0.0], PERIOD), ([0.0, PERIOD], 0.0),
                                           ([0.0, PERIOD], np.nan), ([PERIOD, 0.0], PERIOD)])
def test_tie_refuses_garbled_input(edges, period):
    with pytest.raises(MeasureError):
        measure.tie_pp(edges, period)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------
def test_phase_spacing_of_skewed_quadrature():
    errors = measure.phase_spacing(phase_edges([0.0, 93.0, 181.0, 268.0]))
    assert errors == pytest.approx([3.0, -2.0, -3.0, 2.0], abs=1e-6)
    assert measure.worst_of(errors) == pytest.approx(3.0, abs=1e-6)


def test_phase_spacing_catches_swapped_phases():
    errors = measure.phase_spacing(phase_edges([0.0, 270.0, 180.0, 90.0]))
    assert measure.worst_of(errors) > 90.0


@pytest.mark.parametrize("phases", [
    phase_edges([0.0]),
    [phase_edges([0.0])[0], phase_edges([90.0])[0][:2]],
    [phase_edges([0.0])[0], np.delete(phase_edges([90.0])[0], 2)],
    [phase_edges([0.0])[0], []],
])
def test_phase_spacing_refuses_missing_edges(phases):
    with pytest.raises(MeasureError):
        measure.phase_spacing(phases)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 1.0, 2.0], [2.0, 1.0, -3.0]])
def test_worst_of_in_every_order(values):
    assert measure.worst_of(values) == 3.0
    assert measure.worst_of([v + 50.0 for v in values], target=50.0) == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_worst_of_refuses_garbled_values(values):
    with pytest.raises(MeasureError):
        measure.worst_of(values)


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------
LOW  = [1000.0, 920.0, 850.0, 780.0]
HIGH = [1150.0, 1060.0, 975.0, 900.0]


def test_band_cover_of_falling_bands():
    low, high, overlap = measure.band_cover(LOW, HIGH)

    assert (low, high) == (780.0, 1150.0)
    assert overlap == pytest.approx(100.0 * 55.0 / 140.0)


def test_band_cover_in_either_code_order():
    assert measure.band_cover(LOW[::-1], HIGH[::-1]) == pytest.approx(measure.band_cover(LOW, HIGH))


@pytest.mark.parametrize("reverse", [False, True])
def test_band_cover_finds_the_least_overlap_at_either_end(reverse):
    low, high = [1000.0, 950.0, 850.0], [1150.0, 1060.0, 975.0]
    if reverse:
        low, high = low[::-1], high[::-1]
    assert measure.band_cover(low, high)[2] == pytest.approx(100.0 * 25.0 / 125.0)


def test_band_cover_reports_a_gap():
    low = list(LOW)
    low[1] = 980.0
    assert measure.band_cover(low, HIGH)[2] == pytest.approx(100.0 * -5.0 / 125.0)


@pytest.mark.parametrize("low, high", [
    ([900.0], [1000.0]),
    ([900.0, 800.0], [1000.0]),
    ([900.0, 800.0], [1000.0, 800.0]),
    ([900.0, np.nan], [1000.0, 950.0]),
])
def test_band_cover_refuses_garbled_spans(low, high):
    with pytest.raises(MeasureError):
        measure.band_cover(low, high)
