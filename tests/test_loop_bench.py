# ==============================================================================
# test_loop_bench.py   Alignment, device count and lock figures of the loop bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop
import loop_edges
import measure

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Alignment of the reference to the free-running divider
# ------------------------------------------------------------------------------
def test_shift_puts_divider_late_by_the_error():
    reference = 5e-9 + 10e-9 * np.arange(4)
    divider = 8.2e-9 + 10e-9 * np.arange(3)
    shift = loop_edges.alignment_shift(reference, divider, 2, 150e-12)
    assert shift == pytest.approx(3.05e-9, abs=1e-15)


def test_shift_for_an_early_divider_stays_within_a_period():
    reference = 5e-9 + 10e-9 * np.arange(4)
    divider = 4.0e-9 + 10e-9 * np.arange(3)
    shift = loop_edges.alignment_shift(reference, divider, 2, 150e-12)
    assert shift == pytest.approx(10e-9 - 1.15e-9, abs=1e-15)


def test_shift_carries_on_a_slow_divider_at_its_own_period():
    # a 10.08 ns divider: its third edge is at 30.36 ns, not 30.2 ns
    reference = 5e-9 + 10e-9 * np.arange(3)
    divider = 10.2e-9 + 10.08e-9 * np.arange(3)
    shift = loop_edges.alignment_shift(reference, divider, 2, 150e-12)
    assert shift == pytest.approx(10.2e-9 + 2 * 10.08e-9 - 25.15e-9, abs=1e-15)
    assert loop_edges.alignment_shift(reference, divider, 1, 150e-12) == \
        pytest.approx(10.2e-9 + 10.08e-9 - 15.15e-9, abs=1e-15)


def test_shift_refuses_a_short_pre_run():
    reference = 5e-9 + 10e-9 * np.arange(2)
    with pytest.raises(measure.MeasureError):
        loop_edges.alignment_shift(reference, 1e-9 + 10e-9 * np.arange(3), 2, 150e-12)
    with pytest.raises(measure.MeasureError):
        loop_edges.alignment_shift(reference, reference + 1e-9, 0, 150e-12)
    with pytest.raises(measure.MeasureError):
        loop_edges.alignment_shift(reference, [1e-9, np.nan, 2e-9], 0, 150e-12)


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
    import loop_deck

    with pytest.raises(ValueError):
        loop_deck.deck("t", [], "/tmp/Run/agrquad_ctrl.vvp", [(0.0, 0.0)], 1e-9, 2e-9, 1e-12)
    assert "d_cosim" in loop_deck.deck("t", [], "/tmp/run/agrquad_ctrl.vvp", [(0.0, 0.0)],
                                       1e-9, 2e-9, 1e-12)
