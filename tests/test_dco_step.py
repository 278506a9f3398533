# ==============================================================================
# test_dco_step.py   Known-answer tests of the fine-step phase measurement
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dco_step  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


def train(change, old, new, jump=0.0, stop=20 * NS, start=0.3 * NS, bump=None):
    """Edges whose phase runs at period OLD until CHANGE and at NEW after it, plus a step JUMP.

    BUMP (index, seconds) adds an extra error to one edge after the change.
    """
    at_change = (change - start) / old      # cycles done when the period changes
    count = np.arange(int(at_change + (stop - change) / new) + 1)
    edges = np.where(count <= at_change, start + count * old,
                     change + (count - at_change) * new)
    edges = edges[edges < stop]
    after = np.flatnonzero(edges >= change)
    edges[after] += jump
    if bump:
        edges[after[bump[0]]] += bump[1]
    return edges


def test_ideal_period_change_gives_no_error():
    edges = train(8 * NS, 1250 * PS, 1200 * PS)
    (worst, settled), = dco_step.step_errors(edges, [8 * NS], 20 * NS)
    assert abs(worst) < 0.5 * PS and abs(settled) < 0.5 * PS


@pytest.mark.parametrize("jump", [20 * PS, -20 * PS])
def test_phase_step_keeps_its_sign(jump):
    edges = train(8 * NS, 1250 * PS, 1240 * PS, jump=jump)
    (worst, settled), = dco_step.step_errors(edges, [8 * NS], 20 * NS)
    assert settled == pytest.approx(jump, abs=0.5 * PS)
    assert worst == pytest.approx(jump, abs=0.5 * PS)


@pytest.mark.parametrize("first,later", [(30 * PS, -10 * PS), (-30 * PS, 10 * PS)])
def test_worst_is_the_largest_either_way(first, later):
    edges = train(8 * NS, 1250 * PS, 1250 * PS, jump=later, bump=(1, first - later))
    (worst, settled), = dco_step.step_errors(edges, [8 * NS], 20 * NS)
    assert worst == pytest.approx(first, abs=0.5 * PS)
    assert settled == pytest.approx(later, abs=0.5 * PS)


def test_two_changes_are_judged_apart():
    edges = train(8 * NS, 1250 * PS, 1250 * PS, stop=24 * NS)
    edges[edges >= 16 * NS] -= 15 * PS
    results = dco_step.step_errors(edges, [8 * NS, 16 * NS], 24 * NS)
    assert results[0][1] == pytest.approx(0.0, abs=0.5 * PS)
    assert results[1][1] == pytest.approx(-15 * PS, abs=0.5 * PS)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        dco_step.step_errors([1 * NS, 2 * NS, 3 * NS], [2 * NS], 4 * NS)


def test_unordered_edges_fail():
    edges = train(8 * NS, 1250 * PS, 1250 * PS)
    edges[5], edges[6] = edges[6], edges[5]
    with pytest.raises(MeasureError):
        dco_step.step_errors(edges, [8 * NS], 20 * NS)


def test_short_hold_fails():
    edges = train(8 * NS, 1250 * PS, 1250 * PS)
    with pytest.raises(MeasureError):
        dco_step.step_errors(edges, [8 * NS, 12 * NS], 20 * NS)


# ------------------------------------------------------------------------------
# Settling of the large step
# ------------------------------------------------------------------------------
def lagged(periods_and_taus, changes, stop, step=0.05 * PS):
    """Edges of a ring whose frequency moves to each new value with its own time constant.

    PERIODS_AND_TAUS holds the first period, then a (period, tau) for each change.
    """
    time = np.arange(0.0, stop, step)
    frequency = np.full(time.size, 1.0 / periods_and_taus[0])
    for change, (period, tau) in zip(changes, periods_and_taus[1:]):
        late = time >= change
        old = frequency[np.argmax(late) - 1]
        frequency[late] = 1.0 / period + (old - 1.0 / period) * np.exp(-(time[late] - change) / tau)
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2) * step))
    return np.interp(np.arange(np.ceil(phase[-1])), phase, time)[1:]


@pytest.mark.parametrize("up_tau, down_tau", [(3 * NS, 1 * NS), (1 * NS, 3 * NS)])
def test_worst_settle_is_the_slower_direction_either_way(up_tau, down_tau):
    changes = [10 * NS, 40 * NS]
    edges = lagged([1250 * PS, (1237.5 * PS, up_tau), (1250 * PS, down_tau)], changes, 70 * NS)
    worst, responses = dco_step.worst_settle(edges, changes, 30 * NS)
    assert worst == pytest.approx(3 * NS * np.log(20), abs=1250 * PS)
    assert responses[0][2] == pytest.approx(up_tau, rel=0.05)
    assert responses[1][2] == pytest.approx(down_tau, rel=0.05)
    shares = responses[0][1]
    assert shares[3] == pytest.approx(1 - np.exp(-10 * NS / up_tau), abs=0.02)


def test_step_response_of_an_instant_step():
    edges = lagged([1250 * PS, (1237.5 * PS, 1 * PS)], [10 * NS], 40 * NS)
    settle, shares, tau = dco_step.step_response(edges, 10 * NS, 30 * NS)
    assert settle <= 1250 * PS
    assert shares[1:] == pytest.approx(1.0, abs=0.01)
    assert tau < 100 * PS


def test_settle_refuses_a_step_without_edges_after_it():
    edges = lagged([1250 * PS], [], 20 * NS)
    with pytest.raises(MeasureError):
        dco_step.worst_settle(edges, [10 * NS], 30 * NS)
    with pytest.raises(MeasureError):
        dco_step.worst_settle(edges, [], 30 * NS)

    # a real step whose edges stop 4 ns before the end of its hold
    step = [1250 * PS, (1237.5 * PS, 1 * NS)]
    whole = lagged(step, [10 * NS], 40 * NS)
    assert dco_step.worst_settle(whole, [10 * NS], 30 * NS)[0] == \
        pytest.approx(1 * NS * np.log(20), abs=1250 * PS)
    with pytest.raises(MeasureError):
        dco_step.worst_settle(whole[whole < 36 * NS], [10 * NS], 30 * NS)
    with pytest.raises(MeasureError):
        dco_step.step_response(whole[whole < 36 * NS], 10 * NS, 30 * NS)

    # the same for the second of two steps only
    steps = [1250 * PS, (1237.5 * PS, 1 * NS), (1250 * PS, 1 * NS)]
    whole = lagged(steps, [10 * NS, 40 * NS], 70 * NS)
    dco_step.worst_settle(whole, [10 * NS, 40 * NS], 30 * NS)
    with pytest.raises(MeasureError):
        dco_step.worst_settle(whole[whole < 66 * NS], [10 * NS, 40 * NS], 30 * NS)


def test_divider_pattern_is_taken_off_before_judging():
    changes = [10 * NS, 50 * NS]
    edges = lagged([1250 * PS, (1235 * PS, 1 * NS), (1250 * PS, 1 * NS)], changes, 90 * NS)
    # the divider's load delays one edge in eight by 2.6 ps
    edges[::8] += 2.6 * PS
    worst, responses = dco_step.worst_settle(edges, changes, 40 * NS)
    assert worst == pytest.approx(1 * NS * np.log(20), abs=1250 * PS)
    assert responses[0][2] == pytest.approx(1 * NS, rel=0.1)

    # judged cycle by cycle without the pattern taken off, the disturbance looks unsettled
    late = measure.settle_time(edges, changes[0], (changes[0] - 26 * NS, changes[0]),
                               (changes[1] - 26 * NS, changes[1]))
    assert late > 20 * NS


def test_pattern_needs_two_whole_patterns_in_the_settled_window():
    edges = lagged([1250 * PS, (1235 * PS, 1 * NS)], [10 * NS], 50 * NS)
    with pytest.raises(MeasureError):
        measure.settle_time(edges, 10 * NS, (2 * NS, 10 * NS), (38 * NS, 50 * NS), pattern=8)


# ------------------------------------------------------------------------------
# Fine DAC DNL at the carries
# ------------------------------------------------------------------------------
def segmented_dac(codes, low_weight=1.0, unit_errors=(0.0,) * 7):
    """Seven unary units of 128 over binary bits 6:0, bits 5:0 at LOW_WEIGHT of their share.

    UNIT_ERRORS[j - 1] is added to unit j's 128, in LSB.
    """
    codes = np.asarray(codes)
    units = codes >> 7
    added = np.concatenate(([0.0], np.cumsum(unit_errors)))[units]
    return (codes & 63) * low_weight + (codes & 64) + 128 * units + added + 5.0


def test_dnl_codes_hold_every_carry_of_the_dac():
    carries = {1, 2, 4, 8, 16, 32, 64, 128, 256, 384, 512, 640, 768, 896}
    assert set(dco_step.loop_model.DNL_CARRIES) == carries
    assert all({carry - 1, carry} <= set(dco_step.DNL_CODES) for carry in carries)
    assert {0, 1023} <= set(dco_step.DNL_CODES)


def test_ideal_dac_has_no_dnl():
    steps, worst = dco_step.carry_dnl(dco_step.DNL_CODES, segmented_dac(dco_step.DNL_CODES))
    assert abs(worst) < 1e-9
    assert set(steps) == {0, 1, 2, 3, 7, 15, 31, 63, 127, 255, 383, 511, 639, 767, 895}


def test_weak_low_segment_shows_at_the_64_and_unit_carries():
    # bits 5:0 at 0.73: the 63 to 64 and 127 to 128 steps are 64 - 0.73 * 63 units
    steps, worst = dco_step.carry_dnl(dco_step.DNL_CODES,
                                      segmented_dac(dco_step.DNL_CODES, 0.73))
    lsb = (0.73 * 63 + 960) / 1023
    assert worst == pytest.approx((64 - 0.73 * 63) / lsb - 1, rel=1e-9)
    for lower in (63, 127, 511, 895):
        assert steps[lower] == pytest.approx(worst, rel=1e-9)
    assert steps[0] == pytest.approx(0.73 / lsb - 1, rel=1e-9)


def test_one_unit_shows_at_its_own_carry_alone():
    errors = [0.0] * 7
    errors[2] = 0.8
    steps, worst = dco_step.carry_dnl(dco_step.DNL_CODES,
                                      segmented_dac(dco_step.DNL_CODES, unit_errors=errors))
    lsb = (1023 + 0.8) / 1023
    assert steps[383] == pytest.approx((1 + 0.8) / lsb - 1, rel=1e-9)
    assert steps[255] == pytest.approx(1 / lsb - 1, rel=1e-9)
    assert worst == steps[383]


@pytest.mark.parametrize("small, large", [(0.4, -1.5), (-0.4, 1.5)])
def test_worst_is_the_larger_in_size_whatever_its_sign(small, large):
    codes = np.array(dco_step.DNL_CODES)
    currents = segmented_dac(codes)
    # errors at 15 to 16 and at unit 2, taken back by unit 3 so that the LSB stays 1
    currents[codes >= 16] += small
    currents[codes >= 256] += large
    currents[codes >= 384] -= small + large
    steps, worst = dco_step.carry_dnl(codes, currents)
    assert steps[15] == pytest.approx(small) and steps[383] == pytest.approx(-small - large)
    assert worst == pytest.approx(large)


def test_falling_dac_is_refused():
    with pytest.raises(MeasureError):
        dco_step.carry_dnl(dco_step.DNL_CODES, -segmented_dac(dco_step.DNL_CODES))


@pytest.mark.parametrize("codes, currents", [
    ([1, 2, 1023], [1.0, 2.0, 1023.0]),              # no code 0
    ([0, 1, 1, 1023], [0.0, 1.0, 1.0, 1023.0]),     # a code twice
    ([0, 5, 1023], [0.0, 5.0, 1023.0]),             # no one-code step
    ([0, 1, 1023], [0.0, float("nan"), 1023.0]),    # garbled
    ([0, 1, 1023], [0.0, 1.0]),                     # short
])
def test_bad_inputs_fail(codes, currents):
    with pytest.raises(MeasureError):
        dco_step.carry_dnl(codes, currents)


# ------------------------------------------------------------------------------
# Step errors on whole divider cycles
# ------------------------------------------------------------------------------
def patterned(edges, size=1.5 * PS, cycles=8):
    """EDGES with the divider's load pattern: a fixed error that repeats every CYCLES edges."""
    pattern = size * np.sin(2 * np.pi * np.arange(cycles) / cycles + 0.7)
    return edges + pattern[np.arange(edges.size) % cycles]


@pytest.mark.parametrize("jump", [12 * PS, -12 * PS])
def test_cycle_errors_keep_the_step_and_drop_the_pattern(jump):
    edges = patterned(train(25 * NS, 1250 * PS, 1240 * PS, jump=jump, stop=50 * NS))
    found, = dco_step.cycle_step_errors(edges, [25 * NS], 50 * NS)
    assert found == pytest.approx(jump, abs=0.1 * PS)


def test_short_windows_keep_the_pattern_that_whole_cycles_drop():
    edges = patterned(train(25 * NS, 1250 * PS, 1250 * PS, stop=50 * NS), size=3 * PS)
    (_, short), = dco_step.step_errors(edges, [25 * NS], 50 * NS)
    whole, = dco_step.cycle_step_errors(edges, [25 * NS], 50 * NS)
    assert abs(whole) < 0.1 * PS
    assert abs(short) > 1 * PS


def test_cycle_errors_judge_two_changes_apart():
    edges = patterned(train(25 * NS, 1250 * PS, 1250 * PS, stop=75 * NS))
    edges[edges >= 50 * NS] -= 15 * PS
    first, second = dco_step.cycle_step_errors(edges, [25 * NS, 50 * NS], 75 * NS)
    assert first == pytest.approx(0.0, abs=0.1 * PS)
    assert second == pytest.approx(-15 * PS, abs=0.1 * PS)


def test_cycle_errors_need_whole_cycles_each_side():
    edges = train(25 * NS, 1250 * PS, 1250 * PS, stop=35 * NS)
    with pytest.raises(MeasureError):
        dco_step.cycle_step_errors(edges, [25 * NS], 35 * NS)
    with pytest.raises(MeasureError):
        dco_step.cycle_step_errors(edges[:10], [5 * NS], 12 * NS)


def test_standby_exit_deck_brings_the_dac_leg_on_before_the_release(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    text, changes, stop = dco_step.deck(header, [], 4, [454, 454, 518], 25 * PS,
                                        [20 * NS, 20 * NS], restarted=True, release=12 * NS,
                                        standby=(1 * NS, 2 * NS))
    dac = next(line for line in text.splitlines() if line.startswith("vctl_dac_en "))
    dco = next(line for line in text.splitlines() if line.startswith("vctl_dco_en "))
    assert ("pwl(0.00000e+00 1.8 9.70000e-10 1.8 1.03000e-09 0 1.97000e-09 0 "
            "2.03000e-09 1.8)") in dac
    assert "1.19700e-08 0 1.20300e-08 1.8" in dco
    assert changes[0] == pytest.approx(12 * NS + dco_step.FIRST_HOLD)
    with pytest.raises(dco_step.dco_sweep.SweepError):
        dco_step.deck(header, [], 4, [454, 454], 25 * PS, [20 * NS], restarted=True,
                      release=5 * NS, standby=(1 * NS, 6 * NS))


def test_bench_takes_no_argument_but_dnl():
    with pytest.raises(ValueError):
        dco_step.main(["--steps"])
    with pytest.raises(ValueError):
        dco_step.main(["--dnl", "--dnl"])
