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


def test_nearest_edges_pick_the_closer_neighbour_either_side():
    reference = 10 * NS * np.arange(1, 4)
    clock = np.sort(np.concatenate([reference + [30 * PS, -20 * PS, 5 * PS],
                                    reference + [-60 * PS, 50 * PS, 9 * PS]]))

    nearest = measure.nearest_edges(reference, clock)

    assert clock[nearest] - reference == pytest.approx([30 * PS, -20 * PS, 5 * PS],
                                                       abs=1e-6 * PS)


def test_rms_share_of_a_known_difference():
    first = np.array([10.0, -10.0, 10.0, -10.0]) * PS
    assert measure.rms_share_pct(first, np.zeros(4), 100 * PS) == pytest.approx(10.0)
    assert measure.rms_share_pct(np.zeros(4), first, -50 * PS) == pytest.approx(20.0)
    assert measure.rms_share_pct(first, first, 100 * PS) == 0.0
    # a difference with a mean counts its mean too
    offset = np.array([30.0, 10.0, 30.0, 10.0]) * PS
    assert measure.rms_share_pct(offset, np.zeros(4), 100 * PS) == pytest.approx(np.sqrt(500.0))
    assert measure.rms_share_pct(np.zeros(4), offset, 100 * PS) == pytest.approx(np.sqrt(500.0))
    assert measure.rms_share_pct(np.full(4, -5 * PS), np.zeros(4), 100 * PS) == \
        pytest.approx(5.0)


@pytest.mark.parametrize("first, second, step", [
    ([1.0, 2.0], [1.0], 1.0),                    # lengths differ
    ([], [], 1.0),                               # empty
    ([1.0, float("nan")], [1.0, 1.0], 1.0),      # garbled
    ([1.0, 2.0], [1.0, 2.0], 0.0),               # no step
])
def test_rms_share_refuses_bad_inputs(first, second, step):
    with pytest.raises(MeasureError):
        measure.rms_share_pct(first, second, step)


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


# ------------------------------------------------------------------------------
# Windowed frequency and step response
# ------------------------------------------------------------------------------
def train_of(frequency, stop, offset=0.0, step=0.05 * PS):
    """Edges where the integral of FREQUENCY(t) crosses whole cycles plus OFFSET."""
    time = np.arange(0.0, stop, step)
    phase = np.concatenate(([0.0], np.cumsum((frequency(time[1:]) + frequency(time[:-1])) / 2)
                            * step))
    counts = np.arange(np.ceil(offset), np.floor(phase[-1]))
    return np.interp(counts[counts >= offset] - offset, phase - phase[0], time)


def stepped(old, new, change, tau=0.0):
    """Frequency OLD before CHANGE, then NEW, reached with time constant TAU."""
    def frequency(time):
        late = np.clip(time - change, 0.0, None)
        fraction = 1.0 - np.exp(-late / tau) if tau > 0 else (late > 0).astype(float)
        return old + (new - old) * fraction
    return frequency


def test_common_period_ignores_offsets_between_trains():
    first = 3 * NS + PERIOD * np.arange(2)
    second = 3.4 * NS + PERIOD * np.arange(3)
    third = 3.9 * NS + PERIOD * np.arange(2)
    assert measure.common_period([first, second, third]) == pytest.approx(PERIOD, rel=1e-12)
    assert measure.common_period(second) == pytest.approx(PERIOD, rel=1e-12)


@pytest.mark.parametrize("edges", [
    [[0.0, PERIOD], [0.3 * NS]],                    # a train of one edge
    [[0.0, PERIOD, 0.5 * PERIOD]],                  # not rising
    [[0.0, np.nan, 2 * PERIOD]],                    # not a number
    [],                                             # nothing
    [[0.0, PERIOD], [PERIOD, 0.0]],                 # a falling train
])
def test_common_period_refuses_garbled_trains(edges):
    with pytest.raises(MeasureError):
        measure.common_period([np.asarray(train, dtype=float) for train in edges])


def test_window_frequency_uses_only_its_window():
    edges = train_of(stepped(800e6, 820e6, 40 * NS), 80 * NS)
    assert measure.window_frequency(edges, 10 * NS, 38 * NS) == pytest.approx(800e6, rel=1e-7)
    assert measure.window_frequency(edges, 42 * NS, 80 * NS) == pytest.approx(820e6, rel=1e-7)


@pytest.mark.parametrize("start, stop", [(10 * NS, 11 * NS), (20 * NS, 10 * NS),
                                         (np.nan, 10 * NS), (90 * NS, 99 * NS)])
def test_window_frequency_refuses_a_bad_window(start, stop):
    edges = 1 * NS + PERIOD * np.arange(60)
    with pytest.raises(MeasureError):
        measure.window_frequency(edges, start, stop)


@pytest.mark.parametrize("old, new", [(800e6, 800.04e6), (800.04e6, 800e6)])
def test_frequency_change_resolves_fifty_ppm_with_its_sign(old, new):
    change = 30 * NS
    trains = [train_of(stepped(old, new, change), 60 * NS, offset)
              for offset in (0.0, 0.25, 0.5, 0.75)]
    found = measure.frequency_change_pct(trains, (5 * NS, 25 * NS), (35 * NS, 55 * NS))
    assert found == pytest.approx((new - old) / old * 100, abs=2e-4)


def test_settle_time_of_a_known_lag():
    tau, change = 2 * NS, 10 * NS
    edges = train_of(stepped(800e6, 808e6, change, tau), 50 * NS)
    settle = measure.settle_time(edges, change, (2 * NS, change), (40 * NS, 50 * NS))
    # frequency stays within 5 % from tau ln 20, give or take the cycle that straddles it
    assert settle == pytest.approx(tau * np.log(20), abs=PERIOD)


@pytest.mark.parametrize("old, new", [(800e6, 792e6), (800e6, 808e6)])
def test_settle_time_either_way_and_at_once(old, new):
    change = 10 * NS
    slow = train_of(stepped(old, new, change, 3 * NS), 50 * NS)
    instant = train_of(stepped(old, new, change), 50 * NS)
    windows = (change, (2 * NS, change), (40 * NS, 50 * NS))
    assert measure.settle_time(slow, *windows) == pytest.approx(3 * NS * np.log(20), abs=PERIOD)
    assert measure.settle_time(instant, *windows) <= PERIOD


def test_step_fractions_and_time_constant():
    tau, change = 2 * NS, 10 * NS
    edges = train_of(stepped(800e6, 790e6, change, tau), 60 * NS)
    before, after = (2 * NS, change), (50 * NS, 60 * NS)
    times = np.array([1, 2, 5, 10, 20]) * NS
    shares = measure.step_fractions(edges, change, before, after, times)
    # within a cycle of the change the share is an average over that cycle
    assert shares[0] == pytest.approx(1 - np.exp(-1 * NS / tau), abs=0.05)
    assert shares[1:] == pytest.approx(1 - np.exp(-times[1:] / tau), abs=0.02)
    assert measure.step_time_constant(edges, change, before, after) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("edges, change", [
    (1 * NS + PERIOD * np.arange(40), 10 * NS),                # no change at all
    (np.array([1, 2]) * NS, 1.5 * NS),                         # too few edges
    (np.array([1, 2, 4, 3, 5]) * NS, 2.5 * NS),                # not rising
    (np.array([1, 2, np.nan, 4, 5]) * NS, 2.5 * NS),           # not a number
])
def test_step_measurements_refuse_what_they_cannot_judge(edges, change):
    before, after = (0.0, change), (change + 20 * NS, change + 30 * NS)
    for judge in (measure.settle_time, measure.step_time_constant):
        with pytest.raises(MeasureError):
            judge(edges, change, before, after)
    with pytest.raises(MeasureError):
        measure.step_fractions(edges, change, before, after, [1 * NS])


def test_step_windows_must_bracket_the_change():
    edges = train_of(stepped(800e6, 808e6, 10 * NS), 50 * NS)
    with pytest.raises(MeasureError):
        measure.settle_time(edges, 10 * NS, (2 * NS, 12 * NS), (40 * NS, 50 * NS))
    with pytest.raises(MeasureError):
        measure.step_fractions(edges, 10 * NS, (2 * NS, 10 * NS), (40 * NS, 50 * NS), [45 * NS])
