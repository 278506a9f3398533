# ==============================================================================
# test_loop_bench.py   Alignment, device count and lock figures of the loop bench
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop
import loop_deck
import loop_edges
import measure

CASES = ROOT / "tests" / "cases"
PS = 1e-12


# ------------------------------------------------------------------------------
# Alignment of the reference to the restarted divider
# ------------------------------------------------------------------------------
REFERENCE = 5e-9 + 10e-9 * np.arange(12)


def restarted(first, period=10e-9, count=3):
    """Divider edges from FIRST on, the ring started on reference edge 5 (55 ns)."""
    return first + period * np.arange(count)


def test_shift_puts_the_first_divider_edge_late_by_the_error():
    shift = loop_edges.alignment_shift(REFERENCE, restarted(65.2e-9), 5, 6, 150e-12)
    assert shift == pytest.approx(50e-12, abs=1e-16)
    # an early divider moves the reference early, within the cycle
    shift = loop_edges.alignment_shift(REFERENCE, restarted(64.0e-9), 5, 6, 150e-12)
    assert shift == pytest.approx(-1.15e-9, abs=1e-16)


def test_shift_ignores_divider_edges_before_the_restart():
    divider = np.concatenate([[20e-9, 30e-9], restarted(65.2e-9)])
    assert loop_edges.alignment_shift(REFERENCE, divider, 5, 6, 0.0) == \
        pytest.approx(0.2e-9, abs=1e-16)


def test_shift_carries_on_a_slow_divider_at_its_own_period():
    # a 10.08 ns divider: its fourth edge is at 95.44 ns, not 95.2 ns
    divider = restarted(65.2e-9, period=10.08e-9)
    shift = loop_edges.alignment_shift(REFERENCE, divider, 5, 9, 150e-12)
    assert shift == pytest.approx(65.2e-9 + 3 * 10.08e-9 - 95.15e-9, abs=1e-16)
    assert loop_edges.alignment_shift(REFERENCE, divider, 5, 7, 150e-12) == \
        pytest.approx(65.2e-9 + 10.08e-9 - 75.15e-9, abs=1e-16)


def test_shift_stretches_the_divider_from_the_starting_edge():
    # a ring 1 % slower at the new code: 10.2 ns after the start becomes 10.302 ns
    shift = loop_edges.alignment_shift(REFERENCE, restarted(65.2e-9), 5, 6, 150e-12, 1.01)
    assert shift == pytest.approx(55e-9 + 10.302e-9 - 65.15e-9, abs=1e-16)
    faster = loop_edges.alignment_shift(REFERENCE, restarted(65.2e-9), 5, 6, 150e-12, 0.99)
    assert faster == pytest.approx(55e-9 + 10.098e-9 - 65.15e-9, abs=1e-16)


@pytest.mark.parametrize("reference, divider, start, cycle, scale", [
    (REFERENCE, restarted(65.2e-9), 6, 6, 1.0),
    (REFERENCE, restarted(65.2e-9), 5, 4, 1.0),
    (REFERENCE[:6], restarted(65.2e-9), 5, 6, 1.0),
    (REFERENCE, restarted(65.2e-9, count=2), 5, 6, 1.0),
    (REFERENCE, np.concatenate([[20e-9, 30e-9], restarted(65.2e-9, count=2)]), 5, 6, 1.0),
    (REFERENCE, [65.2e-9, np.nan, 85.2e-9], 5, 6, 1.0),
    (REFERENCE, restarted(65.2e-9)[::-1], 5, 6, 1.0),
    (REFERENCE[::-1], restarted(65.2e-9), 5, 6, 1.0),
    (REFERENCE, restarted(65.2e-9), 5, 6, 3.0),
    (REFERENCE, restarted(65.2e-9), 5, 6, np.nan),
])
def test_shift_refuses_a_short_or_garbled_pre_run(reference, divider, start, cycle, scale):
    with pytest.raises(measure.MeasureError):
        loop_edges.alignment_shift(reference, divider, start, cycle, 150e-12, scale)


# ------------------------------------------------------------------------------
# Reference steps and controller pins of the deck
# ------------------------------------------------------------------------------
def rises(points):
    return np.array([time for (time, level), (_, after) in zip(points, points[1:])
                     if level == 0.0 and after == 1.0])


def test_reference_moves_only_after_the_given_edge():
    plain = rises(loop_deck.reference_pwl(5e-9, 12))
    assert plain == pytest.approx(REFERENCE, abs=1e-18)
    moved = rises(loop_deck.reference_pwl(5e-9, 12, steps=[(6, 0.3e-9)]))
    assert moved[:6] == pytest.approx(REFERENCE[:6], abs=1e-18)
    assert moved[6:] == pytest.approx(REFERENCE[6:] + 0.3e-9, abs=1e-18)
    # a later step adds to the earlier one, in either order
    for steps in ([(6, -0.3e-9), (9, 100e-12)], [(9, 100e-12), (6, -0.3e-9)]):
        both = rises(loop_deck.reference_pwl(5e-9, 12, steps=steps))
        assert both - REFERENCE == pytest.approx([0] * 6 + [-0.3e-9] * 3 + [-0.2e-9] * 3,
                                                 abs=1e-18)
    # every edge rises and falls in 0.5 ns
    points = loop_deck.reference_pwl(5e-9, 12, steps=[(6, 0.3e-9)])
    times, levels = zip(*points[25:29])
    assert times == pytest.approx([65.3e-9, 65.8e-9, 70.3e-9, 70.8e-9], abs=1e-18)
    assert levels == (0.0, 1.0, 1.0, 0.0)


@pytest.mark.parametrize("steps", [
    [(12, 1e-9)], [(-1, 1e-9)], [(True, 1e-9)], [(6.0, 1e-9)], [(6, np.nan)], [(6, "1n")],
    [(6, -5e-9)], [(6, -4.6e-9)], [(6,)],
])
def test_reference_refuses_a_garbled_step(steps):
    with pytest.raises((ValueError, TypeError)):
        loop_deck.reference_pwl(5e-9, 12, steps=steps)


def rtl_ports(direction):
    """Single-bit pins of agrquad_ctrl in the order of its port list, buses MSB first."""
    text = (ROOT / "rtl" / "agrquad_ctrl.sv").read_text()
    header = text[text.index("module agrquad_ctrl"):text.index(");")]
    pins = []
    for found in re.finditer(rf"^\s*{direction}\s+logic\s*(\[(\d+):0\])?\s*(\w+)", header,
                             re.M):
        if found.group(1):
            pins += [f"{found.group(3)}{bit}" for bit in range(int(found.group(2)), -1, -1)]
        else:
            pins.append(found.group(3))
    return pins


def test_deck_pins_follow_the_controller_ports_in_order():
    assert list(loop_deck.CONTROL_IN) == rtl_ports("input")
    assert list(loop_deck.CONTROL_OUT) == rtl_ports("output")
    assert loop_deck.CONTROL_IN[-1] == "wake_late" and loop_deck.CONTROL_OUT[-1] == "wake_flag"
    assert "wake_flag" not in loop_deck.ANALOG_OUT
    line = next(line for line in loop_deck.deck("t", [], "/tmp/run/a.vvp", [(0.0, 0.0)], 1e-9,
                                                  2e-9, 1e-12).splitlines()
                if line.startswith("abin"))
    tied = line.split("]")[0].split("[")[1].split()
    assert tied[loop_deck.CONTROL_IN.index("wake_late")] == "tie_low"
    assert tied[loop_deck.CONTROL_IN.index("rst_n")] == "rst_n"


def test_reset_levels_hold_the_ring_clamped_at_the_preset_codes():
    levels = loop_deck.reset_levels(dict(BAND=0b10110, FINE=0b1000000011, N_SEL=2))
    assert levels == dict(
        band4=1, band3=0, band2=1, band1=1, band0=0,
        fine9=1, fine8=0, fine7=0, fine6=0, fine5=0, fine4=0, fine3=0, fine2=0, fine1=1, fine0=1,
        n_sel1=1, n_sel0=0,
        dco_en=0, bias_en=1, dac_en=1, div_rst=1, tdc_clr=1, gate_en=0, gate_clr=1)
    assert sorted(levels) == sorted(loop_deck.ANALOG_OUT)


def test_zero_gains_keep_every_other_parameter():
    parameters, _ = loop.controller_parameters(dict(band=3, fine=500, kdco=340e3, target=800e6,
                                                    lsb=27e-12))
    assert parameters["BIAS_CYCLES"] == 0
    held = loop_deck.zero_gains(parameters)
    assert held["KP_MANT"] == 0 and held["KI_MANT"] == 0
    assert {name: value for name, value in held.items() if name not in ("KP_MANT", "KI_MANT")} \
        == {name: value for name, value in parameters.items()
            if name not in ("KP_MANT", "KI_MANT")}
    assert parameters["KP_MANT"] > 0 and parameters["KI_MANT"] > 0


# ------------------------------------------------------------------------------
# Preset correction from the pre-run
# ------------------------------------------------------------------------------
def divider(frequency_hz, start=20e-9, count=4):
    return start + np.arange(count) / frequency_hz


@pytest.mark.parametrize("ring_mhz,moved", [(796.0, +20), (804.0, -20)])
def test_slow_ring_moves_the_code_up_and_fast_down(ring_mhz, moved):
    code, found = loop.corrected_fine(divider(ring_mhz * 1e6 / 8), 8, 800e6, 200e3, 500)
    assert code == 500 + moved
    assert found == pytest.approx(800e6, abs=1e3)


def test_code_on_target_stays():
    code, found = loop.corrected_fine(divider(100e6), 8, 800e6, 200e3, 500)
    assert code == 500 and found == pytest.approx(800e6, rel=1e-9)


def test_divide_ratio_scales_the_frequency():
    # 125 MHz at the divider is 625 MHz at N = 5, 1000 MHz at N = 8
    code, _ = loop.corrected_fine(divider(125e6), 5, 625e6, 200e3, 500)
    assert code == 500
    code, _ = loop.corrected_fine(divider(125e6), 8, 800e6, 200e3, 500)
    assert code == 0


def test_correction_stops_at_the_dac_ends():
    code, found = loop.corrected_fine(divider(90e6), 8, 800e6, 200e3, 1000)
    assert code == 1023
    assert found == pytest.approx(720e6 + 23 * 200e3, rel=1e-9)


def test_correction_refuses_short_or_bad_input():
    with pytest.raises(measure.MeasureError):
        loop.corrected_fine(divider(100e6, count=2), 8, 800e6, 200e3, 500)
    with pytest.raises(measure.MeasureError):
        loop.corrected_fine(divider(100e6), 8, 800e6, -200e3, 500)
    with pytest.raises(measure.MeasureError):
        loop.corrected_fine(divider(100e6)[::-1], 8, 800e6, 200e3, 500)


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------
def clocks(wander, tie_phase=None, tie=0.0, tie_edge=3, divider=0.0):
    """Judged reference edges, divider and four output phases with a known wander and TIE.

    TIE moves the output edge TIE_EDGE edges after the sixth reference edge,
    and DIVIDER moves the divider edge nearest the fifteenth one alone.
    """
    period = 1.25e-9
    reference = 85e-9 + 10e-9 * np.arange(20)
    base = 60e-9 + period * np.arange(40 * 8)
    # the ring moves by WANDER for one reference cycle inside the judged window
    shift = np.where((base > reference[10] - 1e-9) & (base < reference[11] - 1e-9), wander, 0.0)
    retimed = (base + shift)[::8] + 0.35e-9
    retimed[np.argmin(np.abs(retimed - reference[14]))] += divider
    edges = {"ref_in": reference, "div_rt": retimed}
    for phase in range(4):
        extra = np.zeros(base.size)
        if phase == tie_phase:
            extra[np.searchsorted(base, reference[5]) + tie_edge] = tie
        edges[f"clk_out{phase}"] = base + 0.3e-9 + phase * period / 4 + shift + extra
    return edges, period


def test_figures_take_the_worst_phase_and_wander_only_at_divider_edges():
    # an output edge moved between divider edges is TIE, not wander
    found, period = clocks(0.0, tie_phase=2, tie=20e-12)
    wander, tie = loop.loop_figures(found, period)
    assert wander == pytest.approx(0.0, abs=1e-15)
    assert tie == pytest.approx(20e-12, rel=1e-6)

    found, period = clocks(12e-12)
    wander, tie = loop.loop_figures(found, period)
    assert wander == pytest.approx(12e-12, rel=1e-6)
    assert tie == pytest.approx(12e-12, rel=1e-6)

    found, period = clocks(0.0, tie_phase=0, tie=-7e-12)
    assert loop.loop_figures(found, period)[1] == pytest.approx(7e-12, rel=1e-6)

    # the divider alone late is wander without TIE
    found, period = clocks(0.0, divider=6e-12)
    wander, tie = loop.loop_figures(found, period)
    assert wander == pytest.approx(6e-12, rel=1e-6)
    assert tie == pytest.approx(0.0, abs=1e-15)

    # clk_out0 late at a reference edge is TIE without wander
    found, period = clocks(0.0, tie_phase=0, tie=9e-12, tie_edge=0)
    wander, tie = loop.loop_figures(found, period)
    assert wander == pytest.approx(0.0, abs=1e-15)
    assert tie == pytest.approx(9e-12, rel=1e-6)


def test_figures_refuse_a_missing_or_late_phase():
    found, period = clocks(0.0)
    del found["clk_out3"]
    with pytest.raises(KeyError):
        loop.loop_figures(found, period)
    found, period = clocks(0.0)
    found["clk_out1"] = found["clk_out1"][found["clk_out1"] > found["ref_in"][2]]
    with pytest.raises(measure.MeasureError):
        loop.loop_figures(found, period)
    found, period = clocks(0.0)
    found["clk_out1"] = np.array([])
    with pytest.raises(measure.MeasureError):
        loop.loop_figures(found, period)


# ------------------------------------------------------------------------------
# Divider latency, counts and correction signs
# ------------------------------------------------------------------------------
def test_latency_is_taken_from_the_ring_edge_before_each_divider_edge():
    ring = 1e-9 + 1.25e-9 * np.arange(40)
    assert loop.divider_latency(ring, ring[7::8] + 0.35e-9) == pytest.approx(0.35e-9)
    assert loop.divider_latency(ring, ring[7::8] + 1.0e-9) == pytest.approx(1.0e-9)
    with pytest.raises(measure.MeasureError):
        loop.divider_latency(ring, np.array([0.5e-9, 20e-9]))
    with pytest.raises(measure.MeasureError):
        loop.divider_latency(ring[:1], ring[7::8])


def test_counts_find_a_divider_cycle_of_seven_or_nine():
    ring = 1e-9 + 1.25e-9 * np.arange(60)
    divider = ring[[3, 11, 19, 27, 35, 43]] + 0.35e-9
    assert loop.count_errors(ring, divider, 8) == (0, 5)
    short = divider.copy()
    short[2] = ring[18] + 0.35e-9            # 7 cycles, then 9
    assert loop.count_errors(ring, short, 8) == (2, 5)
    assert loop.count_errors(ring, divider, 5) == (5, 5)
    with pytest.raises(measure.MeasureError):
        loop.count_errors(ring[10:], divider, 8)
    with pytest.raises(measure.MeasureError):
        loop.count_errors(ring, divider[::-1], 8)


def test_signs_judge_only_errors_off_the_threshold_band():
    lsb = 25e-12
    # a late divider (+80 ps) pulled in two cycles later, and an early one pushed out
    good = np.array([80, 80, 60, 30, 10, 0, -70, -70, -40, -10, 0]) * 1e-12
    assert loop.sign_errors(good, lsb) == (0, 5)
    bad = np.array([80, 80, 90, 100, 0]) * 1e-12
    assert loop.sign_errors(bad, lsb) == (2, 3)
    flipped = -bad
    assert loop.sign_errors(flipped, lsb) == (2, 3)
    # The code of cycle k acts first on the period that ends at k+2, so the
    # error may still grow from k to k+1 without a wrong correction.
    drifting = np.array([80, 100, 70, 40, 0]) * 1e-12
    assert loop.sign_errors(drifting, lsb) == (0, 3)
    assert loop.sign_errors(-drifting, lsb) == (0, 3)
    # and a period ending at k+2 that moves away is wrong after any move to k+1
    away = np.array([60, 40, 80, 20]) * 1e-12
    assert loop.sign_errors(away, lsb) == (1, 1)
    assert loop.sign_errors(-away, lsb) == (1, 1)
    # within two steps nothing is judged
    assert loop.sign_errors(np.array([40, 45, 49, -49, 0]) * 1e-12, lsb) == (0, 0)
    with pytest.raises(measure.MeasureError):
        loop.sign_errors(good[:2], lsb)
    with pytest.raises(measure.MeasureError):
        loop.sign_errors(good, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.sign_errors(np.append(good, np.nan), lsb)


def test_fine_codes_read_the_pins_midway():
    time = np.linspace(0, 10e-9, 101)
    pins = np.zeros((101, 10))
    pins[:, 0] = np.where(time < 5e-9, 1.8, 0.0)      # code 1, then 0
    pins[:, 9] = 1.8                                   # plus 512 throughout
    assert list(loop.fine_codes(time, pins, 1.8, [2e-9, 8e-9])) == [513, 512]
    with pytest.raises(measure.MeasureError):
        loop.fine_codes(time, pins, 1.8, [12e-9])
    pins[:, 3] = 0.9
    with pytest.raises(measure.MeasureError):
        loop.fine_codes(time, pins, 1.8, [2e-9])
    with pytest.raises(measure.MeasureError):
        loop.fine_codes(time, pins[:, :9], 1.8, [2e-9])


def tdc_pins(codes, time):
    """TDC pins (tdc_q0 first, then tdc_sign) holding each (ones, sign) for 10 ns."""
    pins = np.zeros((time.size, 13))
    for index, (ones, sign) in enumerate(codes):
        during = (time >= index * 10e-9) & (time < (index + 1) * 10e-9)
        pins[during, :ones] = 1.8
        pins[during, 12] = 1.8 * sign
    return pins


def test_tdc_readings_follow_the_controller_beyond_the_range():
    time = np.linspace(0, 60e-9, 601)
    pins = tdc_pins([(6, 0), (5, 1), (12, 1), (0, 0), (12, 0), (0, 1)], time)
    instants = 5e-9 + 10e-9 * np.arange(6)
    assert list(loop.tdc_readings(time, pins, 1.8, instants)) == [6, 5, 12, 0, 0, 12]
    assert list(loop.tdc_readings(time, pins, 1.8, instants[::-1])) == [12, 0, 0, 12, 5, 6]


def test_tdc_readings_refuse_a_bubble_a_mid_level_or_a_missing_pin():
    time = np.linspace(0, 20e-9, 201)
    pins = tdc_pins([(6, 0), (6, 0)], time)
    pins[time >= 10e-9, 2] = 0.0
    assert loop.tdc_readings(time, pins, 1.8, [5e-9])[0] == 6
    with pytest.raises(measure.MeasureError):
        loop.tdc_readings(time, pins, 1.8, [15e-9])
    pins = tdc_pins([(6, 0), (6, 0)], time)
    pins[:, 7] = 0.9
    with pytest.raises(measure.MeasureError):
        loop.tdc_readings(time, pins, 1.8, [5e-9])
    with pytest.raises(measure.MeasureError):
        loop.tdc_readings(time, pins[:, :12], 1.8, [5e-9])
    with pytest.raises(measure.MeasureError):
        loop.tdc_readings(time, tdc_pins([(6, 0)], time), 1.8, [25e-9])


def test_threshold_lies_between_the_readings_either_side():
    errors = np.array([-30, -20, -10, 0, 10]) * PS
    assert loop.loop_threshold(errors, [5, 5, 6, 6, 7]) == pytest.approx(-15 * PS)
    order = [3, 0, 4, 2, 1]
    assert loop.loop_threshold(errors[order], np.array([5, 5, 6, 6, 7])[order]) == \
        pytest.approx(-15 * PS)
    assert loop.loop_threshold(errors, [4, 5, 5, 5, 6]) == pytest.approx(5 * PS)
    assert loop.loop_threshold(errors, [0, 1, 6, 11, 12]) == pytest.approx(-15 * PS)


@pytest.mark.parametrize("errors, readings", [
    (np.array([-30, -20, -10]) * PS, [6, 6, 7]),
    (np.array([-30, -20, -10]) * PS, [4, 5, 5]),
    (np.array([-30, -20, -10]) * PS, [5, 6, 5]),
    (np.array([-30, np.nan, -10]) * PS, [5, 5, 6]),
    (np.array([-30, -20, -10]) * PS, [5, 6]),
])
def test_threshold_refuses_readings_that_do_not_straddle_it_in_order(errors, readings):
    with pytest.raises(measure.MeasureError):
        loop.loop_threshold(errors, readings)


# Kp = 0.5 code and Ki = 1/32 code a half TDC step, from fine 500
REPLAY = dict(KP_MANT=32, KP_SHIFT=5, KI_MANT=32, KI_SHIFT=9, FINE=500)


def test_filter_state_is_replayed_from_the_readings():
    # code 7 (+3 half steps): 500 + 1.5, so 501 with half a code left over;
    # code 6 (+1): 500 + 3/32 + 1/2 + 1/2, so 501 again with 3/32 left over
    assert loop.filter_state([7, 6, 5], [501, 501], REPLAY) == ((500 << 10) + 128, 96, 0)
    assert loop.filter_state([7], [], REPLAY) == (500 << 10, 0, 0)
    # beyond the range the sign counts as 13 half steps for three readings, then as 24
    assert loop.filter_state([12, 0], [506], REPLAY) == ((500 << 10) + 416, 512, 1)
    assert loop.filter_state([12, 12, 12, 12, 6], [506, 507, 507, 513], REPLAY) == \
        ((500 << 10) + 2016, 960, 3)
    assert loop.filter_state([0, 0, 7], [494, 494], REPLAY) == ((500 << 10) - 704, 672, -2)


@pytest.mark.parametrize("readings, codes", [
    ([7, 6, 5], [501, 502]), ([7, 6, 5], [501]), ([13, 6], [501]), ([-1, 6], [490]),
])
def test_filter_state_refuses_codes_the_readings_do_not_give(readings, codes):
    with pytest.raises(measure.MeasureError):
        loop.filter_state(readings, codes, REPLAY)


# ------------------------------------------------------------------------------
# MOSFET count of the loop deck
# ------------------------------------------------------------------------------
def test_mosfets_are_counted_through_the_hierarchy():
    assert loop.count_mosfets([CASES / "mosfet_count.spice"]) == 2 * 2 * 2 + 2 + 1


def test_quoted_parameters_hide_no_master():
    assert loop.count_mosfets([CASES / "mosfet_count.spice"], top="quoted") == 2


def test_count_refuses_an_unknown_cell(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt agrquad_analog a VSS\nx1 a VSS missing_cell\n.ends\n")
    with pytest.raises(ValueError):
        loop.count_mosfets([broken])
    with pytest.raises(ValueError):
        loop.count_mosfets([CASES / "mosfet_count.spice"], top="nothing")


# ------------------------------------------------------------------------------
# Behavioural fit
# ------------------------------------------------------------------------------
def test_fit_compares_responses_from_their_own_levels():
    response = np.array([0, -100, -80, -60, -40, -20, -10, -5, 0, 0]) * 1e-12
    settling = np.concatenate((np.full(5, 7e-12), response + 7e-12))
    transistor = np.concatenate((np.full(3, -4e-12), response - 4e-12))
    assert loop.behavioural_fit(settling, 6, transistor, 4, count=9) == pytest.approx(0.0, abs=1e-9)
    # a response twice as slow differs by a known share
    slow = np.concatenate((np.full(3, 0.0), response * 2))
    expected = np.sqrt(np.mean((response[1:] * 1e12) ** 2)) / 100 * 100
    assert loop.behavioural_fit(settling, 6, slow, 4, count=9) == pytest.approx(expected, rel=1e-6)
    assert loop.behavioural_fit(slow, 4, settling, 6, count=9) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.behavioural_fit(settling, 2, transistor, 4, count=9)
    with pytest.raises(measure.MeasureError):
        loop.behavioural_fit(settling, 6, transistor, 4, count=20)


def test_deck_refuses_a_controller_path_that_ngspice_would_change():
    with pytest.raises(ValueError):
        loop_deck.deck("t", [], "/tmp/Run/agrquad_ctrl.vvp", [(0.0, 0.0)], 1e-9, 2e-9, 1e-12)
    assert "d_cosim" in loop_deck.deck("t", [], "/tmp/run/agrquad_ctrl.vvp", [(0.0, 0.0)],
                                       1e-9, 2e-9, 1e-12)


# ------------------------------------------------------------------------------
# Carry run plan
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("dnl, worst", [
    ({384: 0.46, 512: -0.22}, 384), ({384: -0.22, 512: 0.46}, 512),
    ({384: 0.39, 512: -0.78}, 384), ({512: 0.3, 384: 0.3}, 384),
])
def test_worst_carry_has_the_largest_step(dnl, worst):
    # a carry of DNL -0.78 steps only 0.22 codes, so the larger DNL wins, not the larger size
    assert loop.worst_carry(dnl) == worst


@pytest.mark.parametrize("dnl", [{}, {384: np.nan, 512: 0.1}])
def test_worst_carry_refuses_missing_dnl(dnl):
    with pytest.raises(measure.MeasureError):
        loop.worst_carry(dnl)


def test_band_guesses_slow_by_the_band_units():
    guesses = loop.band_guesses(800e6, 5)
    assert guesses[5] == pytest.approx(800e6)
    assert guesses[0] == pytest.approx(800e6 * (1 + 5 * loop.BAND_UNIT))
    assert guesses[31] == pytest.approx(800e6 * (1 + 5 * loop.BAND_UNIT) / (1 + 31 * loop.BAND_UNIT))
    assert np.all(np.diff(guesses) < 0)
    for frequency, band in ((0.0, 5), (np.nan, 5), (800e6, 32), (800e6, -1)):
        with pytest.raises(measure.MeasureError):
            loop.band_guesses(frequency, band)


def test_nearest_bands_take_each_n_to_its_band():
    guesses = 1e9 / (1 + 0.1 * np.arange(32))
    pairs = dict(loop.nearest_bands(guesses))
    # 1 GHz / (1 + 0.1 b) nearest 500, 600, 700 and 800 MHz: b = 10, 7, 4 and 2 or 3
    assert pairs[5] == 10 and pairs[6] == 7 and pairs[7] == 4
    assert pairs[8] == 2 or pairs[8] == 3
    assert abs(loop.lock_offset(guesses[pairs[8]], 8)) <= 0.04


def test_lock_offset_and_nearest_lock():
    assert loop.lock_offset(808e6, 8) == pytest.approx(0.01)
    assert loop.lock_offset(495e6, 5) == pytest.approx(-0.01)
    measured = [(8, 3, 808e6), (5, 17, 498e6), (6, 11, 612e6)]
    assert loop.nearest_lock(measured) == (5, 17, 498e6)
    assert loop.nearest_lock(measured[::-1]) == (5, 17, 498e6)
    with pytest.raises(measure.MeasureError):
        loop.nearest_lock([])


def test_next_bands_step_toward_the_target():
    # fast at band 3 for N = 8: the next band up is slower; slow at band 17 for N = 5: down
    measured = [(8, 3, 808e6), (5, 17, 498e6), (6, 0, 590e6)]
    assert loop.next_bands(measured) == [(8, 4), (5, 16)]
    # a band already measured is not asked for again
    assert loop.next_bands(measured + [(8, 4, 790e6)]) == [(5, 16)]


def test_carry_reference_locks_half_a_step_up():
    period, offset = loop.carry_reference(499.0e6, 0.2e6, 5)
    assert period == pytest.approx(5 / 499.1e6)
    assert offset == pytest.approx(499.1e6 / 500e6 - 1)
    period, offset = loop.carry_reference(808.0e6, 0.4e6, 8, share=0.25)
    assert period == pytest.approx(8 / 808.1e6)
    assert offset == pytest.approx(0.010125)


@pytest.mark.parametrize("below, step, share", [
    (840e6, 0.4e6, 0.5), (760e6, 0.4e6, 0.5), (800e6, 0.0, 0.5), (800e6, -0.4e6, 0.5),
    (np.nan, 0.4e6, 0.5), (800e6, 0.4e6, 1.0), (800e6, 0.4e6, 0.0),
])
def test_carry_reference_refuses_a_far_or_garbled_lock(below, step, share):
    with pytest.raises(measure.MeasureError):
        loop.carry_reference(below, step, 8, share=share)


def test_carry_crossings_count_each_change_across_the_carry():
    assert loop.carry_crossings([383, 384, 383, 383, 385, 384], 384) == 3
    assert loop.carry_crossings([382, 383, 382, 383], 384) == 0
    assert loop.carry_crossings([384, 385, 386], 384) == 0
    assert loop.carry_crossings([380, 390], 384) == 1
    with pytest.raises(measure.MeasureError):
        loop.carry_crossings([384], 384)


def test_carry_parameters_set_n_band_code_and_gains():
    import loop_model

    parameters = dict(PRESET=1, N_SEL=3, BAND=5, FINE=510, KP_MANT=1, KP_SHIFT=1, KI_MANT=1,
                      KI_SHIFT=1, LOCK_POINT=6, BIAS_CYCLES=0)
    plan = dict(carry=384, n=5, band=17, below_hz=499.9e6, step_hz=0.2e6, kdco=0.15e6)
    carried, gain = loop.carry_parameters(parameters, plan, 25e-12)
    assert gain == pytest.approx(5 * 0.15e6 / (500e6 ** 2 * 25e-12))
    assert (carried["N_SEL"], carried["BAND"], carried["FINE"]) == (0, 17, 383)
    assert tuple(carried[key] for key in ("KP_MANT", "KP_SHIFT", "KI_MANT", "KI_SHIFT")) == \
        tuple(loop_model.gains(gain))
    assert carried["LOCK_POINT"] == 6 and parameters["FINE"] == 510


def test_behavioural_carry_is_the_carry_nearest_the_preset():
    blocks = dict(band=10, fine=500, f_preset=800e6, curve_codes=[0, 256, 512, 768, 1023],
                  curve_hz=[740e6 + 120e6 * code / 1023 for code in (0, 256, 512, 768, 1023)])
    plan = loop.behavioural_carry(blocks)
    assert (plan["carry"], plan["n"], plan["dnl"]) == (512, loop.N_DIV, 0.0)
    # the curve moved to run at f_preset at the preset code
    assert plan["below_hz"] == pytest.approx(800e6 + 11 * 120e6 / 1023)
    assert plan["step_hz"] == pytest.approx(120e6 / 1023)
    assert loop.behavioural_carry(dict(blocks, fine=400))["carry"] == 384


def test_reference_of_another_period():
    points = loop_deck.reference_pwl(5e-9, 3, period=9.9e-9)
    rises = [time for time, level in points[1::4]]
    assert rises == pytest.approx([5e-9, 14.9e-9, 24.8e-9])


def test_noise_model_follows_the_quantised_model_on_the_step():
    blocks = dict(lsb=27.5e-12, tau_s=1.3e-9, curve_codes=[0, 256, 512, 768, 1023],
                  curve_hz=[601e6, 720e6, 812e6, 890e6, 964e6], f_preset=800e6,
                  target=800e6, loop_offset=0.0, fine=469)
    parameters = dict(KP_MANT=34, KP_SHIFT=5, KI_MANT=32, KI_SHIFT=10, FINE=469)
    errors = np.array([2e-12, -95e-12, -80e-12, -40e-12, -10e-12, 5e-12, 3e-12, 1e-12])
    plain, predicted = loop.model_error(errors, 469, blocks, parameters)
    noisy = loop.bandwidth_model_error(errors, 469, blocks, parameters)
    assert noisy == pytest.approx(plain, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        loop.bandwidth_model_error(errors[:3], 469, blocks, parameters)
