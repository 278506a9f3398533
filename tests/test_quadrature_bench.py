# ==============================================================================
# test_quadrature_bench.py   Known-answer tests of the quadrature bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dco_sweep  # noqa: E402
import quadrature  # noqa: E402
from measure import MeasureError  # noqa: E402

NS     = 1e-9
PERIOD = 1.25 * NS
MHZ    = 1e6
VDD    = 1.8


def trains(degrees, duties=(50, 50, 50, 50), cycles=10, start=1 * NS):
    """Rising and falling edges of four phases at DEGREES, each high DUTIES percent."""
    rises = [start + PERIOD * (np.arange(cycles) + angle / 360.0) for angle in degrees]
    falls = [rise + PERIOD * duty / 100.0 for rise, duty in zip(rises, duties)]
    return rises, falls


def clock(time, delay, duty=50.0, edge=40e-12):
    """Sampled trapezoid clock of PERIOD whose rising edge crosses mid-rail at DELAY."""
    phase = ((time - delay + edge / 2) % PERIOD) / PERIOD
    high = duty / 100.0
    ramp = edge / PERIOD
    value = np.clip(np.minimum(phase / ramp, (high + ramp - phase) / ramp), 0.0, 1.0)
    return VDD * value


# ------------------------------------------------------------------------------
# Spacing and duty
# ------------------------------------------------------------------------------
def test_spacing_error_of_skewed_phases():
    rises, _ = trains([0.0, 93.0, 181.0, 268.0])
    assert quadrature.spacing_error(rises) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("late", [1, 2, 3])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_spacing_error_in_either_direction_on_any_phase(late, sign):
    degrees = [0.0, 90.0, 180.0, 270.0]
    degrees[late] += sign * 5.0
    rises, _ = trains(degrees)
    assert quadrature.spacing_error(rises) == pytest.approx(5.0, abs=1e-6)


def test_spacing_error_catches_swapped_phases():
    rises, _ = trains([0.0, 270.0, 180.0, 90.0])
    assert quadrature.spacing_error(rises) == pytest.approx(180.0, abs=1e-6)


def test_spacing_error_refuses_a_phase_without_edges():
    rises, _ = trains([0.0, 90.0, 180.0, 270.0])
    rises[2] = np.array([])
    with pytest.raises(MeasureError):
        quadrature.spacing_error(rises)


@pytest.mark.parametrize("duties", [(50, 47, 50, 52.5), (52.5, 50, 47, 50)])
def test_duty_error_takes_the_worst_phase_either_side(duties):
    rises, falls = trains([0.0, 90.0, 180.0, 270.0], duties)
    assert quadrature.duty_error(rises, falls) == pytest.approx(3.0, abs=1e-6)


def test_duty_error_of_edges_taken_the_wrong_way_round():
    rises, falls = trains([0.0, 90.0, 180.0, 270.0], (44, 44, 44, 44))
    assert quadrature.duty_error(rises, falls) == pytest.approx(6.0, abs=1e-6)
    # falls taken for rises measure the low time, which lies as far from 50 %
    assert quadrature.measure.duty_cycle(falls[0], rises[0]) == pytest.approx(56.0, abs=1e-6)


def test_duty_error_refuses_missing_falls():
    rises, falls = trains([0.0, 90.0, 180.0, 270.0])
    falls[1] = falls[1][::2]
    with pytest.raises(MeasureError):
        quadrature.duty_error(rises, falls)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def test_division_counts_whole_divider_cycles():
    ph0 = 1 * NS + PERIOD * np.arange(40)
    div_rt = ph0[3::8] + 0.3 * NS
    assert quadrature.division(ph0, div_rt) == div_rt.size - 1


@pytest.mark.parametrize("ratio", [7, 9, 4])
def test_division_refuses_another_ratio(ratio):
    ph0 = 1 * NS + PERIOD * np.arange(40)
    with pytest.raises(MeasureError):
        quadrature.division(ph0, ph0[2::ratio] + 0.3 * NS)


def test_division_refuses_a_stopped_divider():
    ph0 = 1 * NS + PERIOD * np.arange(40)
    with pytest.raises(MeasureError):
        quadrature.division(ph0, ph0[5:6])


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------
def run_columns(out_degrees, gate_degrees=(0, 90, 180, 270), duty=50.0, gate_st=VDD):
    """Columns as the bench saves them, at 800 MHz, from t = 0 to the end of the window."""
    frequency = 1.0 / PERIOD
    time = np.arange(0.0, quadrature.stop_time(frequency) + PERIOD, 2e-12)
    columns = [time]
    columns += [clock(time, 0.3 * NS + PERIOD * angle / 360.0, duty) for angle in out_degrees]
    columns += [clock(time, 0.2 * NS + PERIOD * angle / 360.0) for angle in gate_degrees]
    columns += [clock(time, 0.1 * NS + PERIOD * angle / 360.0, 42.0) for angle in (0, 90, 180, 270)]
    ring0 = 0.1 * NS
    divider = np.zeros_like(time)
    for start in ring0 + 0.35 * NS + PERIOD * np.arange(2, 40, 8):
        divider += np.where((time > start) & (time < start + 4 * PERIOD), VDD, 0.0)
    columns += [divider, np.full_like(time, gate_st)]
    return np.column_stack(columns)


def test_judge_reads_each_group_of_columns():
    data = run_columns([0.0, 92.0, 180.0, 270.0], (0.0, 90.0, 181.0, 270.0), duty=46.5)
    found = quadrature.judge(data, VDD, 1.0 / PERIOD)
    assert found["spacing_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert found["gate_spacing_error_deg"] == pytest.approx(1.0, abs=0.05)
    assert found["ring_spacing_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert found["duty_error_pct"] == pytest.approx(3.5, abs=0.05)
    assert found["ring_duty_error_pct"] == pytest.approx(8.0, abs=0.05)
    assert found["frequency_mhz"] == pytest.approx(800.0, rel=1e-4)
    assert found["divider_cycles"] >= 1


def test_judge_refuses_closed_gates():
    data = run_columns([0.0, 90.0, 180.0, 270.0], gate_st=0.0)
    with pytest.raises(MeasureError):
        quadrature.judge(data, VDD, 1.0 / PERIOD)


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------
def ring(scale, bow=0.1, step=0.062):
    """A ring off the typical law: SCALE, a bowed fine curve and another band step."""
    def frequency(band, fine):
        share = fine / (dco_sweep.CODES - 1)
        return scale * 1.1e9 * (0.7 + 0.45 * (share + bow * np.sin(np.pi * share))) / \
            (1.0 + step * band)
    return frequency


@pytest.mark.parametrize("scale", [0.75, 1.0, 1.45, 1.7])
@pytest.mark.parametrize("bow", [-0.1, 0.0, 0.15])
def test_find_code_reaches_the_target_in_a_few_runs(scale, bow):
    target = ring(scale, bow)
    runs = []

    def run(band, fine, guess, spread):
        runs.append((band, fine, guess, spread))
        return target(band, fine)

    band, fine, found = quadrature.find_code(run)
    assert found == target(band, fine)
    assert abs(found / (800 * MHZ) - 1.0) <= quadrature.TOLERANCE / 4
    assert len(runs) <= 5
    # only the first run opens the wide window
    assert runs[0][3] == quadrature.FIRST_SPREAD
    assert all(spread < quadrature.FIRST_SPREAD for *_, spread in runs[1:])
    # the code keeps away from both DAC ends
    assert 100 <= fine <= dco_sweep.CODES - 100


def test_find_code_gives_up_on_an_unreachable_target():
    target = ring(0.6)
    with pytest.raises(dco_sweep.SweepError):
        quadrature.find_code(lambda band, fine, guess, spread: target(band, fine))



@pytest.mark.parametrize("lands", [True, False])
def test_find_code_judges_its_last_run(lands):
    # a ring that stays 1 % off until the last run the search may make
    calls = []

    def run(band, fine, guess, spread):
        calls.append(fine)
        last = len(calls) == quadrature.SEARCH_RUNS + 1
        return 800 * MHZ * (1.0 if last and lands else 1.01)

    if lands:
        *_, found = quadrature.find_code(run)
        assert found == 800 * MHZ
    else:
        with pytest.raises(dco_sweep.SweepError):
            quadrature.find_code(run)
    assert len(calls) == quadrature.SEARCH_RUNS + 1


# ------------------------------------------------------------------------------
# Judged run from the typed-in code
# ------------------------------------------------------------------------------
START = (5, 510, 323e3)


def fake_ring(factor, bow=0.0):
    """Probe and judged runs of a ring FACTOR times a bowed tt fine curve in band 5.

    The curve reaches 800 MHz at fine 510 with 323 kHz a code there, and
    BOW bends it by that share of its gain over 100 codes.
    """
    calls = []

    def frequency(band, fine):
        assert band == START[0]
        offset = fine - START[1]
        return factor * (800 * MHZ + START[2] * offset * (1.0 - bow * offset / 200.0))

    def probe(band, fine):
        calls.append(("probe", band, fine))
        return frequency(band, fine)

    def run(band, fine):
        calls.append(("run", band, fine))
        return {"frequency_mhz": frequency(band, fine) / MHZ, "spacing_error_deg": 1.5}
    return probe, run, calls


@pytest.mark.parametrize("factor", [0.996, 1.0, 1.007])
def test_a_ring_within_tolerance_keeps_close_to_its_code(factor):
    probe, run, calls = fake_ring(factor)
    band, fine, found = quadrature.corrected_run(probe, run, START)
    assert [kind for kind, *_ in calls] == ["probe", "run"]
    assert band == 5 and abs(fine - 510) <= 18
    assert found["frequency_mhz"] == pytest.approx(800, rel=1e-3)


@pytest.mark.parametrize("factor", [0.97, 1.03])
@pytest.mark.parametrize("bow", [-0.1, 0.0, 0.1])
def test_a_ring_three_percent_off_takes_one_corrected_run(factor, bow):
    probe, run, calls = fake_ring(factor, bow)
    band, fine, found = quadrature.corrected_run(probe, run, START)
    assert [kind for kind, *_ in calls] == ["probe", "run"]
    assert calls[0][1:] == (5, 510)
    assert calls[1][1:] == (band, fine)
    # a slow ring takes a higher fine code, a fast one a lower
    assert (fine - 510) * (1.0 - factor) > 0
    assert abs(fine - 510) == pytest.approx(800 * MHZ * abs(1.0 - factor) / 323e3, abs=1)
    assert abs(found["frequency_mhz"] / 800 - 1.0) <= quadrature.TOLERANCE


@pytest.mark.parametrize("stuck", [0.95, 1.05])
def test_a_ring_that_stays_off_fails(stuck):
    calls = []

    def probe(band, fine):
        calls.append("probe")
        return 800 * MHZ * stuck

    def run(band, fine):
        calls.append("run")
        return {"frequency_mhz": 800 * stuck}

    with pytest.raises(MeasureError):
        quadrature.corrected_run(probe, run, START)
    assert calls == ["probe", "run"]


@pytest.mark.parametrize("measured", [float("nan"), None, -800 * MHZ, 0.0, "800e6"])
def test_a_garbled_probe_fails_before_the_judged_run(measured):
    calls = []

    def run(band, fine):
        calls.append("run")
        return {"frequency_mhz": 800.0}

    with pytest.raises(MeasureError):
        quadrature.corrected_run(lambda band, fine: measured, run, START)
    assert calls == []


@pytest.mark.parametrize("figures", [{}, {"frequency_mhz": float("nan")},
                                     {"frequency_mhz": "800"}, {"frequency_mhz": None}])
def test_a_judged_run_without_a_frequency_fails(figures):
    with pytest.raises(MeasureError):
        quadrature.corrected_run(lambda band, fine: 800 * MHZ, lambda band, fine: figures, START)


@pytest.mark.parametrize("gain", [0.0, -323e3, float("nan"), None])
def test_a_garbled_gain_fails(gain):
    with pytest.raises(MeasureError):
        quadrature.corrected_fine(790 * MHZ, 510, gain)


@pytest.mark.parametrize("measured", [600 * MHZ, 1000 * MHZ])
def test_a_correction_outside_the_dac_fails(measured):
    with pytest.raises(dco_sweep.SweepError):
        quadrature.corrected_fine(measured, 510, 323e3)


def test_judged_refuses_a_run_just_outside_tolerance():
    def run(frequency):
        return lambda band, fine: {"frequency_mhz": frequency}

    assert quadrature.judged(run(807.9), 5, 510)["frequency_mhz"] == 807.9
    assert quadrature.judged(run(792.1), 5, 510)["frequency_mhz"] == 792.1
    for frequency in (808.1, 791.9):
        with pytest.raises(MeasureError):
            quadrature.judged(run(frequency), 5, 510)


@pytest.mark.parametrize("scale", [0.0, -0.99, float("nan"), float("inf")])
def test_law_code_refuses_a_garbled_scale(scale):
    with pytest.raises(dco_sweep.SweepError):
        quadrature.law_code(800 * MHZ, scale)


def test_target_code_holds_only_its_own_conditions():
    corner, (temp, vdd, band, fine, gain) = next(iter(quadrature.TARGET_CODES.items()))
    assert quadrature.target_code(corner, temp, vdd) == (band, fine, gain)
    assert quadrature.target_code(corner, temp + 10, vdd) is None
    assert quadrature.target_code(corner, temp, vdd - 0.09) is None
    assert quadrature.target_code("fs", temp, vdd) is None
    assert quadrature.target_code(None, temp, vdd) is None


def test_target_codes_keep_away_from_the_dac_ends():
    for temp, vdd, band, fine, gain in quadrature.TARGET_CODES.values():
        assert 0 <= band < dco_sweep.BANDS
        assert 200 <= fine <= dco_sweep.CODES - 200
        assert 100e3 < gain < 1e6


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_circuit_keeps_the_reference_buffer_ahead_of_the_ring(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    deck = quadrature.circuit(header, [], quadrature.stop_time(720 * MHZ)).splitlines()
    instances = [line.split()[-1] for line in deck if line.lower().startswith("x")]
    assert instances == ["ref_buffer", "agrquad_ring"]
    assert not any("tdc" in line.lower() for line in deck if not line.startswith("."))
    # ring and gate latches start clamped
    assert any(line.startswith(".ic v(xring.ph0)=0") for line in deck)
    assert any("v(xring.xg3.s)=0" in line for line in deck)
