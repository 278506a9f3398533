# ==============================================================================
# test_tdc_char.py   Known-answer tests of the TDC measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import tdc_char  # noqa: E402
from tdc_char import TdcError  # noqa: E402

PS  = 1e-12
NS  = 1e-9
VDD = 1.8


def code_bits(code):
    return np.array([1] * code + [0] * (tdc_char.BITS - code))


# ------------------------------------------------------------------------------
# Levels and codes
# ------------------------------------------------------------------------------
def test_digital_levels():
    assert list(tdc_char.digital([0.05, 1.75, 0.0, 1.8], VDD)) == [0, 1, 0, 1]
    assert tdc_char.digital([0.05, 0.9, 1.8], VDD) is None
    assert tdc_char.digital([0.2], VDD) is None


@pytest.mark.parametrize("levels", [[], [np.nan, 1.8], [[0.0, 1.8]]])
def test_digital_garbled(levels):
    with pytest.raises(TdcError):
        tdc_char.digital(levels, VDD)


def test_digital_needs_supply():
    with pytest.raises(TdcError):
        tdc_char.digital([0.0], 0.0)


def test_decode_clean_codes():
    for code in (0, 1, 5, 6, 11, 12):
        assert tdc_char.decode(code_bits(code)) == (code, True)


def test_decode_reads_bit_zero_first():
    # ones at the top end are not a thermometer that starts at bit 0
    reversed_five = code_bits(5)[::-1]
    assert not tdc_char.is_thermometer(reversed_five)
    assert tdc_char.decode(reversed_five)[1] is False


def test_bubble_is_corrected():
    bits = code_bits(7)
    bits[3] = 0
    assert not tdc_char.is_thermometer(bits)
    assert tdc_char.decode(bits) == (7, True)
    stray = code_bits(4)
    stray[6] = 1
    assert tdc_char.decode(stray) == (4, True)


def test_garbled_code_stays_unclean():
    assert tdc_char.decode(np.array([1, 0] * 6))[1] is False
    assert tdc_char.decode(np.array([1, 1, 0, 0] * 3))[1] is False


@pytest.mark.parametrize("bits", [[1] * 11, [1] * 13, [1, 2] + [0] * 10, [[1] * 12]])
def test_code_shape(bits):
    with pytest.raises(TdcError):
        tdc_char.decode(bits)


def test_non_monotonic_in_either_order():
    offsets = np.array([-20, -10, 0, 10, 20]) * PS
    assert tdc_char.non_monotonic(offsets, [1, 2, 4, 5, 7]) == 0
    assert tdc_char.non_monotonic(offsets[::-1], [7, 5, 4, 2, 1]) == 0
    assert tdc_char.non_monotonic(offsets, [1, 3, 2, 5, 4]) == 2
    assert tdc_char.non_monotonic(offsets[::-1], [4, 5, 2, 3, 1]) == 2


@pytest.mark.parametrize("offsets, codes", [([0.0], [1]), ([0.0, 1.0], [1]), ([0.0, np.nan], [1, 2])])
def test_non_monotonic_garbled(offsets, codes):
    with pytest.raises(TdcError):
        tdc_char.non_monotonic(offsets, codes)


# ------------------------------------------------------------------------------
# Thresholds, step and offset
# ------------------------------------------------------------------------------
STEP_TRUE   = 25 * PS
OFFSET_TRUE = 5 * PS
PULSE_TRUE  = 300 * PS
APERTURE    = -50 * PS


def chain_delays(aperture=APERTURE, step=STEP_TRUE, offset=OFFSET_TRUE):
    """Tap crossings that put bit 6's threshold at OFFSET and step STEP."""
    bits = np.arange(1, tdc_char.BITS + 1)
    return offset + (bits - 6) * step + PULSE_TRUE + aperture


def decisions_for(offsets, chain, aperture=APERTURE):
    margins = chain[None, :] - PULSE_TRUE - offsets[:, None]
    return margins, (margins < aperture).astype(int)


def test_aperture_recovered():
    chain = chain_delays()
    levels = chain - PULSE_TRUE - APERTURE
    offsets = np.concatenate((levels[[2, 5, 8]] - 0.5 * PS, levels[[3, 6, 9]] + 0.5 * PS))
    margins, decisions = decisions_for(offsets, chain)
    value, contradicted = tdc_char.aperture(margins, decisions)
    assert value == pytest.approx(APERTURE, abs=0.6 * PS)
    assert contradicted.size == 0
    low, high = tdc_char.feasible(margins, decisions)
    assert low < APERTURE < high


def test_aperture_flags_swapped_decisions():
    chain = chain_delays()
    offsets = np.linspace(-100, 100, 9) * PS
    margins, decisions = decisions_for(offsets, chain)
    value, contradicted = tdc_char.aperture(margins, 1 - decisions)
    assert contradicted.size > 10


def test_aperture_needs_both_states():
    chain = chain_delays()
    margins, decisions = decisions_for(np.array([1 * NS]), chain)
    with pytest.raises(TdcError):
        tdc_char.aperture(margins, decisions)
    with pytest.raises(TdcError):
        tdc_char.aperture(margins[:, :3], decisions)


def test_odd_and_even_apertures_split_only_when_needed():
    chain = chain_delays()
    offsets = (np.arange(-160, 170, 3.7)) * PS
    margins, decisions = decisions_for(offsets, chain)
    values, _ = tdc_char.apertures(margins, decisions)
    assert np.ptp(values) == 0

    # odd bits sampling 10 ps later than even bits
    skewed = chain.copy()
    skewed[0::2] -= 10 * PS
    margins, decisions = decisions_for(offsets, skewed)
    margins = chain[None, :] - PULSE_TRUE - offsets[:, None]
    values, contradicted = tdc_char.apertures(margins, decisions)
    assert values[0] - values[1] == pytest.approx(10 * PS, abs=2 * PS)
    assert values[2] == values[0] and values[3] == values[1]
    assert contradicted.size == 0


def test_thresholds_known_answer():
    chain = np.tile(chain_delays(), (3, 1))
    levels = tdc_char.thresholds(chain, np.full(3, PULSE_TRUE), APERTURE)
    assert levels[5] == pytest.approx(OFFSET_TRUE, abs=1e-15)
    assert np.diff(levels) == pytest.approx(np.full(11, STEP_TRUE))
    per_bit = tdc_char.thresholds(chain, np.full(3, PULSE_TRUE), np.full(12, APERTURE))
    assert per_bit == pytest.approx(levels)


@pytest.mark.parametrize("pulse", [np.full(2, PULSE_TRUE), np.array([np.nan] * 3)])
def test_thresholds_garbled(pulse):
    with pytest.raises(TdcError):
        tdc_char.thresholds(np.tile(chain_delays(), (3, 1)), pulse, APERTURE)


def test_lsb_fit_known_step():
    levels = OFFSET_TRUE + (np.arange(1, 13) - 6) * STEP_TRUE
    step, intercept = tdc_char.lsb_fit(levels)
    assert step == pytest.approx(STEP_TRUE, rel=1e-9)
    assert intercept + 6 * step == pytest.approx(OFFSET_TRUE, abs=1e-15)


def test_lsb_fit_rejects_falling_or_short():
    with pytest.raises(TdcError):
        tdc_char.lsb_fit(np.linspace(100, -100, 12) * PS)
    with pytest.raises(TdcError):
        tdc_char.lsb_fit([0.0, 1 * PS])
    with pytest.raises(TdcError):
        tdc_char.lsb_fit([0.0, np.nan, 2 * PS])


def test_dnl_known_widths():
    widths = np.array([25, 30, 20, 25]) * PS
    levels = np.concatenate(([0.0], np.cumsum(widths)))
    assert tdc_char.dnl(levels, 25 * PS) == pytest.approx([0.0, 0.2, -0.2, 0.0])
    with pytest.raises(TdcError):
        tdc_char.dnl(levels, 0.0)


# ------------------------------------------------------------------------------
# Sign decisions
# ------------------------------------------------------------------------------
def test_expected_sign():
    assert tdc_char.expected_sign(1 * NS) == 1
    assert tdc_char.expected_sign(-0.4 * NS) == 0
    assert tdc_char.expected_sign(None) == 1
    assert tdc_char.expected_sign(10 * PS, code=11) == 1
    assert tdc_char.expected_sign(-10 * PS, code=1) == 0
    assert tdc_char.expected_sign(0.0, code=6) is None
    assert tdc_char.expected_sign(0.0) is None
    with pytest.raises(TdcError):
        tdc_char.expected_sign(np.nan)


def test_sign_errors_in_either_order():
    cases = [(-1 * NS, 0, 0), (1 * NS, 12, 1), (0.4 * NS, 12, 0), (-0.4 * NS, 0, None), (0.0, 6, 1)]
    assert tdc_char.sign_errors(cases) == (2, 4)
    assert tdc_char.sign_errors(cases[::-1]) == (2, 4)
    assert tdc_char.sign_errors([(-1 * NS, 0, 1), (1 * NS, 12, 0)]) == (2, 2)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def synthetic_run(schedule, skew=tdc_char.PATH_SKEW, sign_of=None, drop_div=None):
    """Columns that a bench run of SCHEDULE would write for the ideal TDC above."""
    step = 1 * PS
    stop = tdc_char.FIRST_EDGE + len(schedule) * tdc_char.T_REF
    time = np.arange(0.0, stop, step)
    ramp = 20 * PS
    chain = chain_delays()
    points = {name: ([0.0], [0.0]) for name in tdc_char.COLUMNS[1:]}

    def edge(name, when, level):
        times, values = points[name]
        times += [when - ramp / 2, when + ramp / 2]
        values += [values[-1], level]

    for bit in range(1, tdc_char.BITS + 1):
        points[f"tb{bit}"] = ([0.0], [VDD])
    for index, cycle in enumerate(schedule):
        source = tdc_char.FIRST_EDGE + index * tdc_char.T_REF
        ref = source + skew + 50 * PS
        edge("clk_ref", ref, VDD)
        edge("clk_ref", ref + 5 * NS, 0.0)
        for bit in range(1, tdc_char.BITS + 1):
            edge(f"ta{bit}", ref + chain[bit - 1], VDD)
            edge(f"tb{bit}", ref + chain[bit - 1], 0.0)
            edge(f"ta{bit}", ref + 5 * NS + chain[bit - 1], 0.0)
            edge(f"tb{bit}", ref + 5 * NS + chain[bit - 1], VDD)
        if cycle.target is None or index == drop_div:
            continue
        div = source + cycle.target + skew + 50 * PS
        edge("div_rt", div, VDD)
        edge("div_rt", source + tdc_char.DIV_FALL + skew, 0.0)
        edge("pulse", div + 100 * PS, VDD)
        edge("pulse", div + PULSE_TRUE, 0.0)
        offset = div - ref
        code = int(np.sum(offset > chain - PULSE_TRUE - APERTURE))
        for bit in range(tdc_char.BITS):
            edge(f"q{bit}", div + PULSE_TRUE + 50 * PS, VDD if bit < code else 0.0)
        sign = sign_of(offset) if sign_of else int(offset > 0)
        edge("sign", div + 150 * PS, VDD * sign)

    data = np.empty((time.size, len(tdc_char.COLUMNS)))
    data[:, 0] = time
    for column, name in enumerate(tdc_char.COLUMNS[1:], start=1):
        if name == "supply":
            data[:, column] = -1e-3
            continue
        times, values = points[name]
        data[:, column] = np.interp(time, times, values)
    return data


def sweep_schedule(targets):
    return [tdc_char.Cycle("start", None)] + [tdc_char.Cycle("sweep", t) for t in targets]


LEVELS = chain_delays() - PULSE_TRUE - APERTURE
TARGETS = np.concatenate((LEVELS[[0, 3, 6, 9]] - 0.4 * PS, LEVELS[[1, 4, 7, 10]] + 0.4 * PS,
                          [-0.4 * NS, 0.4 * NS, -0.2 * NS, 0.25 * NS]))


def test_read_run_recovers_edges_and_bits():
    schedule = sweep_schedule(TARGETS)
    records = tdc_char.read_run(synthetic_run(schedule), schedule, VDD)
    assert len(records) == len(schedule)
    assert records[0].offset is None
    for record, target in zip(records[1:], TARGETS):
        assert record.offset == pytest.approx(target, abs=0.05 * PS)
        assert record.pulse == pytest.approx(PULSE_TRUE, abs=0.05 * PS)
        assert record.chain == pytest.approx(chain_delays(), abs=0.05 * PS)
        assert record.bits is not None
        assert tdc_char.decode(record.bits)[0] == int(np.sum(target > LEVELS))
        assert record.sign == int(target > 0)


def test_analyse_known_step_and_offset():
    schedule = sweep_schedule(TARGETS)
    result = tdc_char.analyse(tdc_char.read_run(synthetic_run(schedule), schedule, VDD))
    assert result.lsb == pytest.approx(STEP_TRUE, abs=0.05 * PS)
    assert result.offset == pytest.approx(OFFSET_TRUE, abs=0.5 * PS)
    assert result.dnl_max < 0.05
    assert result.code_errors == 0
    assert result.sign_errors == 0
    assert result.sign_cases == 7


def test_analyse_counts_wrong_signs():
    schedule = sweep_schedule(TARGETS)
    data = synthetic_run(schedule, sign_of=lambda offset: int(offset < 0))
    result = tdc_char.analyse(tdc_char.read_run(data, schedule, VDD))
    assert result.sign_errors == result.sign_cases == 7


def test_read_run_garbled():
    schedule = sweep_schedule(TARGETS)
    data = synthetic_run(schedule)
    with pytest.raises(TdcError):
        tdc_char.read_run(data[:, :-1], schedule, VDD)
    with pytest.raises(TdcError):
        tdc_char.read_run(synthetic_run(schedule, drop_div=3), schedule, VDD)
    flat = data.copy()
    flat[:, tdc_char.COLUMNS.index("clk_ref")] = 0.0
    with pytest.raises(TdcError):
        tdc_char.read_run(flat, schedule, VDD)


def test_supply_power():
    schedule = sweep_schedule(TARGETS[:2])
    assert tdc_char.supply_power(synthetic_run(schedule), VDD) == pytest.approx(1.8e-3)


# ------------------------------------------------------------------------------
# Deck and schedule
# ------------------------------------------------------------------------------
def test_deck_rules(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text = tdc_char.deck(header, [netlist], tdc_char.full_schedule())
    assert "set num_threads=1" in text
    assert "method=trap" in text
    assert f".include {header.resolve()}" in text
    instance = [line for line in text.splitlines() if line.startswith("xtdc ")][0].split()
    assert instance[1:4] == ["clk_ref", "div_rt", "clr"]
    assert instance[4:16] == [f"q{bit}" for bit in range(11, -1, -1)]
    assert instance[16:] == ["sign", "vip", "0", "tdc"]
    assert not any(" m=" in line for line in text.splitlines() if line.startswith("x"))
    assert tdc_char.header_vdd(header) == 1.8


def test_header_without_supply(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(TdcError):
        tdc_char.header_vdd(header)


def test_schedule_restarts():
    schedule = tdc_char.full_schedule()
    restarts = [cycle.target for cycle in schedule if cycle.role == "restart"]
    assert sorted(restarts) == pytest.approx([-1 * NS, -0.4 * NS, 0.4 * NS, 1 * NS])
    for index, cycle in enumerate(schedule):
        if cycle.role == "restart":
            # clr rose before the previous reference edge and fell after it
            assert schedule[index - 1].role == "clear"
            assert schedule[index - 1].clr == [(2e-9, 0)]
            assert schedule[index - 2].clr[-1][1] == 1
    sweep = [cycle.target for cycle in schedule if cycle.role == "sweep"]
    assert min(sweep) == -tdc_char.FAR and max(sweep) == tdc_char.FAR
    assert all(np.sign(a) != np.sign(b) for a, b in zip(sweep[:-1:2], sweep[1::2]))
