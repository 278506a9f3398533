# ==============================================================================
# test_loop_model.py   Tests of the quantised loop recurrence
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

# the model folder by path: bench/model.py is the model bench, also named model
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_model as model  # noqa: E402
from loop_model import ModelError  # noqa: E402

PS   = 1e-12
F0   = 800e6
N    = 8
KDCO = 0.00015 * F0


def exact_table(step_s, t_ref_s=10e-9, fine0=512):
    """DCO table whose divider period falls by exactly STEP_S per fine code."""
    return N / (t_ref_s - (np.arange(model.FINE_CODES) - fine0) * step_s)


def tt_run(t_lsb_s, offset, cycles=200, **options):
    table = model.dco_line(F0, KDCO, fine0=512 + offset)
    gains = model.gains(model.loop_gain(N, KDCO, F0, t_lsb_s))
    return model.simulate(gains, N, t_lsb_s, table, cycles, t_ref_s=N / F0, **options)


# ------------------------------------------------------------------------------
# Controller arithmetic
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error_ps, code, sign", [
    (1.0, 6, 1), (-1.0, 5, 0), (0.0, 6, 0), (24.0, 6, 1), (26.0, 7, 1), (-26.0, 4, 0),
    (140.0, 11, 1), (150.0, 12, 1), (-130.0, 0, 0), (-1000.0, 0, 0), (1000.0, 12, 1),
])
def test_tdc_code_and_sign(error_ps, code, sign):
    assert model.tdc(error_ps * PS, 25 * PS) == (code, sign)


@pytest.mark.parametrize("code, sign, run, error2", [
    (6, 0, 0, 1), (5, 1, 0, -1), (7, 1, 0, 3), (1, 0, 0, -9), (11, 1, 0, 11),
    (6, 0, 3, 1), (1, 0, -3, -9), (11, 1, 3, 11),
    # beyond range, before the sign has held three readings: one code past the range
    (12, 1, 0, 13), (0, 0, 0, -11), (12, 0, 0, -11), (0, 1, 0, 13),
    (12, 1, 2, 13), (0, 0, -2, -11), (12, 1, -3, 13), (0, 0, 3, -11),
    # once it has held three on its own side, the sign alone counts as 12 codes
    (12, 1, 3, 24), (0, 0, -3, -24), (12, 0, -3, -24), (0, 1, 3, 24),
])
def test_half_code_error(code, sign, run, error2):
    assert model.half_codes(code, sign, run) == error2


@pytest.mark.parametrize("run, code, sign, after", [
    (0, 6, 0, 0), (3, 6, 1, 0), (-3, 1, 0, 0),
    (0, 12, 1, 1), (1, 12, 1, 2), (2, 12, 1, 3), (3, 12, 1, 3), (-3, 12, 1, 1),
    (0, 0, 0, -1), (-1, 0, 0, -2), (-2, 0, 0, -3), (-3, 0, 0, -3), (3, 0, 0, -1),
])
def test_readings_beyond_range_are_counted_by_side(run, code, sign, after):
    assert model.beyond_run(run, code, sign) == after


@pytest.mark.parametrize("run", [4, -4, 0.5, None])
def test_half_codes_refuse_a_garbled_count(run):
    with pytest.raises(model.ModelError):
        model.half_codes(0, 0, run)
    with pytest.raises(model.ModelError):
        model.beyond_run(run, 0, 0)


def test_step_past_the_range_slews_from_the_fourth_reading():
    gains = (32, 3, 0, 0)
    run = model.simulate(gains, N, 25 * PS, np.full(model.FINE_CODES, F0), 5,
                         start_error_s=-400 * PS)
    assert list(run.code) == [0] * 5
    assert list(run.fine) == [512 - 22] * 3 + [512 - 48] * 2


def test_filter_carries_the_fraction_and_floors_shifts():
    start = 512 << model.FRACTION
    half = 1 << (model.FRACTION - 1)

    # Half a code of P: floor now, the half carried, and a second half carries over
    assert model.filter_step(start, 1, (1, 0, 0, 0)) == (512, start, half)
    assert model.filter_step(start, 1, (1, 0, 0, 0), half) == (513, start, 0)
    assert model.filter_step(start, -1, (1, 0, 0, 0)) == (511, start, half)
    assert model.filter_step(start, -3, (1, 0, 0, 0)) == (510, start, half)

    # 2^-16 of an LSB: toward minus infinity, never toward zero
    assert model.filter_step(start, -1, (0, 0, 1, 15)) == (512, start - 1, 0)
    assert model.filter_step(start, 1, (0, 0, 1, 15)) == (512, start, 0)

    assert model.filter_step(start, 5, (0, 0, 3, 2)) == (512, start + 3 * 5 * 1024 // 8, 0)


def test_filter_dither_averages_the_fraction():
    # I at 512.3 codes and no error: the codes average 512.3 over 10 cycles
    integrator = (512 << model.FRACTION) + 307
    residue, codes = 0, []
    for _ in range(1000):
        fine, integrator, residue = model.filter_step(integrator, 0, (0, 0, 0, 0), residue)
        codes.append(fine)
    assert set(codes) == {512, 513}
    assert sum(codes) / len(codes) == pytest.approx(512 + 307 / 1024, abs=1e-3)


def test_filter_uses_the_integrator_before_its_increment():
    start = 512 << model.FRACTION
    fine, integrator, residue = model.filter_step(start, 24, (0, 0, 1, 0))
    assert (fine, residue) == (512, 0)
    assert integrator == start + (12 << model.FRACTION)


def test_filter_clamps():
    top, bottom = model.INTEGRATOR_MAX, 0

    assert model.filter_step(top, 24, (63, 0, 63, 0)) == (1023, top, 0)
    assert model.filter_step(bottom, -24, (63, 0, 63, 0)) == (0, bottom, 0)
    assert model.filter_step(top, -1, (0, 0, 0, 0)) == (1023, top, 1023)
    assert model.filter_step(top, 0, (0, 0, 0, 0), 1) == (1023, top, 0)
    assert model.filter_step(1023 << model.FRACTION, 0, (0, 0, 0, 0))[0] == 1023


@pytest.mark.parametrize("integrator, error2, gains", [
    (-1, 0, (1, 0, 0, 0)), (model.INTEGRATOR_MAX + 1, 0, (1, 0, 0, 0)), (0, 25, (1, 0, 0, 0)),
    (0, 1, (64, 0, 0, 0)), (0, 1, (1, 16, 0, 0)), (0, 1, (1, 0, -1, 0)), (0, 1, (1, 0, 0)),
    (0, 1.5, (1, 0, 0, 0)), (0, 1, (1.0, 0, 0, 0)),
])
def test_filter_refuses_garbled_input(integrator, error2, gains):
    with pytest.raises(ModelError):
        model.filter_step(integrator, error2, gains)
    for residue in (-1, 1 << model.FRACTION, 0.5):
        with pytest.raises(ModelError):
            model.filter_step(0, 0, (1, 0, 0, 0), residue)


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------
def test_loop_gain_at_800_mhz():
    assert model.loop_gain(N, KDCO, F0, 25 * PS) == pytest.approx(0.06)
    assert model.loop_gain(5, 0.00015 * 500e6, 500e6, 25 * PS) == pytest.approx(0.06)
    assert model.loop_gain(N, KDCO, F0, 45 * PS) == pytest.approx(0.06 * 25 / 45)


def test_gains_at_the_typical_corner():
    assert model.gains(0.06) == (45, 4, 43, 9)


@pytest.mark.parametrize("g", [0.0035, 0.01, 0.0333, 0.06, 0.1, 0.3, 1.0, 3.0])
def test_gains_round_trip(g):
    kp_mant, kp_shift, ki_mant, ki_shift = model.gains(g)

    assert g * model.decode(kp_mant, kp_shift) == pytest.approx(0.17, rel=1 / 64)
    assert g * model.decode(ki_mant, ki_shift) == pytest.approx(0.005, rel=1 / 64)
    assert 32 <= kp_mant <= 63 or kp_shift in (0, model.SHIFT_MAX)
    assert 32 <= ki_mant <= 63 or ki_shift in (0, model.SHIFT_MAX)


def test_encode_keeps_the_largest_mantissa():
    assert model.encode(63.4) == (63, 0)
    assert model.encode(63.6 / 2) == (32, 0)
    assert model.encode(1.0) == (32, 5)
    assert model.encode(2.0 ** -16 * 1.1) == (1, 15)


@pytest.mark.parametrize("g", [0.0, -0.06, np.nan, np.inf, 0.002, 400.0, "0.06x"])
def test_gains_refuse_what_cannot_be_set(g):
    with pytest.raises(ModelError):
        model.gains(g)


# ------------------------------------------------------------------------------
# Recurrence
# ------------------------------------------------------------------------------
def test_proportional_loop_known_answer():
    run = model.simulate((1, 0, 0, 0), N, 10 * PS, exact_table(2 * PS), 13,
                         start_error_s=37 * PS)

    # P is half the error in half codes; the half codes it leaves alternate
    # the fine code once the error sits inside the lock code
    expect = [37, 37, 31, 23, 17, 11, 9, 5, 5, 3, 3, 1, 1]
    assert run.error_s / PS == pytest.approx(expect, abs=1e-6)
    assert list(run.code) == [9, 9, 9, 8, 7, 7, 6, 6, 6, 6, 6, 6, 6]
    assert list(run.fine) == [515, 516, 515, 515, 513, 514, 512, 513, 512, 513, 512, 513, 512]


@pytest.mark.parametrize("start_ps, rises", [(40.0, True), (-40.0, False),
                                             (200.0, True), (-200.0, False)])
def test_late_divider_raises_the_fine_code(start_ps, rises):
    run = tt_run(25 * PS, 0.0, cycles=4, start_error_s=start_ps * PS)
    assert (run.fine[0] > 512) == rises and run.fine[0] != 512
    assert abs(run.error_s[2]) < abs(run.error_s[0])


def test_reference_step_delays_the_reference():
    run = tt_run(25 * PS, 0.5, cycles=12, step_s=100 * PS, step_cycle=6)
    assert run.error_s[6] - run.error_s[5] == pytest.approx(-100 * PS, abs=5 * PS)
    assert run.fine[6] < run.fine[5]


def test_frequency_offset_moves_the_fine_code():
    run = tt_run(25 * PS, 0.0, cycles=600, ref_offset=0.002)
    assert np.mean(run.fine[-200:]) == pytest.approx(512 + 0.002 * F0 / KDCO, abs=1.0)
    assert np.ptp(run.error_s[-200:]) < 25 * PS


def test_fine_code_clamps_at_the_top():
    run = model.simulate((63, 0, 63, 0), N, 25 * PS, model.dco_line(F0, KDCO), 20,
                         t_ref_s=N / F0, start_error_s=400 * PS, fine_start=1000)
    assert run.fine.max() == 1023
    assert run.code[0] == 12 and run.sign[0] == 1


# ------------------------------------------------------------------------------
# Settling and limit cycle
# ------------------------------------------------------------------------------
def test_settling_cycles():
    error = np.array([5.0, 3.0, 1.0, 0.5, 2.0, 0.1, -0.9, 0.1])
    assert model.settling_cycles(error, 1.0) == 5
    assert model.settling_cycles(error, 1.0, start=5) == 0
    assert model.settling_cycles(error, 6.0) == 0
    with pytest.raises(ModelError):
        model.settling_cycles(error[:5], 1.0)


OFFSETS = [index / 16 for index in range(16)]


@pytest.mark.parametrize("offset", OFFSETS)
def test_step_settles_within_the_plan(offset):
    run = tt_run(25 * PS, offset, cycles=300, start_error_s=150 * PS,
                 step_s=100 * PS, step_cycle=150)
    assert model.settling_cycles(run.error_s, 25 * PS, start=150) <= 32


@pytest.mark.xfail(strict=True, reason="listed miss: when the lock frequency lies less than half "
                   "a fine step above a code, the integrator charge from the two cycles that read "
                   "the sign alone, each one code past the range, drains at an error of half a "
                   "code, and the error stays beyond one TDC step until cycle 37 (31 while the "
                   "sign counted as 12 codes from the first reading)")
def test_offset_settles_within_the_plan():
    worst = 0
    for offset in OFFSETS:
        run = tt_run(25 * PS, offset, cycles=150, start_error_s=150 * PS)
        worst = max(worst, model.settling_cycles(run.error_s, 25 * PS))
    assert worst <= 14


def test_limit_cycle_at_the_ends_of_the_tdc_step():
    typical = model.limit_cycle_pp(model.gains(model.loop_gain(N, KDCO, F0, 25 * PS)),
                                   N, 25 * PS, F0, KDCO)
    slow = model.limit_cycle_pp(model.gains(model.loop_gain(N, KDCO, F0, 45 * PS)),
                                N, 45 * PS, F0, KDCO)

    assert 6 * PS < typical < 12 * PS
    assert 14 * PS < slow <= 20 * PS


# ------------------------------------------------------------------------------
# Linear response
# ------------------------------------------------------------------------------
def test_linear_response_of_the_plan():
    bandwidth, peaking = model.linear_response(0.17, 0.005, integrator_delay=0)
    assert bandwidth == pytest.approx(4.5e6, rel=0.01)
    assert peaking == pytest.approx(1.1, abs=0.02)

    bandwidth, _ = model.linear_response(0.16, 0.0035, integrator_delay=0)
    assert bandwidth == pytest.approx(4.0e6, rel=0.01)


def test_linear_response_of_the_controller():
    bandwidth, peaking = model.linear_response(0.17, 0.005)
    assert bandwidth == pytest.approx(4.32e6, rel=0.01)
    assert peaking == pytest.approx(1.15, abs=0.02)

    low, _ = model.linear_response(0.75 * 0.17, 0.75 * 0.005)
    high, high_peaking = model.linear_response(1.22 * 0.17, 1.22 * 0.005)
    assert 3e6 < low < high < 6e6
    assert high_peaking < 2.0


def test_bandwidth_follows_the_reference():
    at_100, _ = model.linear_response(0.17, 0.005, f_ref_hz=100e6)
    at_50, _ = model.linear_response(0.17, 0.005, f_ref_hz=50e6)
    assert at_50 == pytest.approx(at_100 / 2, rel=1e-3)


@pytest.mark.parametrize("alpha, beta, delay", [(1.2, 0.005, 1), (0.0, 0.005, 1), (0.17, np.nan, 1),
                                                (0.17, 0.005, 2)])
def test_linear_response_refuses_an_unusable_loop(alpha, beta, delay):
    with pytest.raises(ModelError):
        model.linear_response(alpha, beta, integrator_delay=delay)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------
GOOD = dict(gains=(45, 4, 43, 9), n=N, t_lsb_s=25 * PS, dco_hz=model.dco_line(F0, KDCO), cycles=10)


@pytest.mark.parametrize("change", [
    dict(gains=(64, 4, 43, 9)), dict(n=0), dict(t_lsb_s=0.0), dict(t_lsb_s=np.nan),
    dict(dco_hz=model.dco_line(F0, KDCO)[:-1]), dict(dco_hz=np.full(1024, np.nan)),
    dict(dco_hz=np.zeros(1024)), dict(cycles=1), dict(cycles=10.0), dict(start_error_s=np.inf),
    dict(fine_start=1024), dict(step_s=100 * PS), dict(step_s=100 * PS, step_cycle=10),
    dict(ref_offset=-1.0), dict(t_ref_s=-10e-9), dict(dco_tau_s=-1e-9),
    dict(dco_tau_s=np.nan),
])
def test_simulate_refuses_garbled_input(change):
    with pytest.raises(ModelError):
        model.simulate(**dict(GOOD, **change))


def test_simulate_starts_from_a_given_filter_state():
    # no gain: the fine code is the integrator's, its half code dithered
    run = model.simulate((0, 0, 0, 0), N, 25 * PS, model.dco_line(F0, KDCO), 6,
                         integrator_start=(500 << 10) + 512)
    assert list(run.fine) == [500, 501, 500, 501, 500, 501]
    run = model.simulate((0, 0, 0, 0), N, 25 * PS, model.dco_line(F0, KDCO), 6,
                         integrator_start=(500 << 10) + 512, residue_start=512)
    assert list(run.fine) == [501, 500, 501, 500, 501, 500]
    # a run taken up in its own state carries on as the whole run
    gains = (45, 4, 43, 9)
    whole = model.simulate(gains, N, 25 * PS, model.dco_line(F0, KDCO), 12,
                           start_error_s=80 * PS)
    integrator, residue, beyond = 512 << 10, 0, 0
    for code, sign in zip(whole.code[:5], whole.sign[:5]):
        _, integrator, residue = model.filter_step(integrator,
                                                   model.half_codes(code, sign, beyond),
                                                   gains, residue)
        beyond = model.beyond_run(beyond, code, sign)
    later = model.simulate(gains, N, 25 * PS, model.dco_line(F0, KDCO), 7,
                           start_error_s=whole.error_s[5], fine_start=int(whole.fine[4]),
                           integrator_start=integrator, residue_start=residue,
                           beyond_start=beyond)
    assert list(later.fine) == list(whole.fine[5:])


@pytest.mark.parametrize("change", [
    dict(integrator_start=-1), dict(integrator_start=model.INTEGRATOR_MAX + 1),
    dict(integrator_start=512.0), dict(residue_start=1024), dict(residue_start=-1),
    dict(beyond_start=4), dict(beyond_start=-4), dict(beyond_start=0.5),
])
def test_simulate_refuses_a_garbled_start_state(change):
    with pytest.raises(ModelError):
        model.simulate(**dict(GOOD, **change))


@pytest.mark.parametrize("f0, kdco", [(F0, 0.0), (F0, -KDCO), (1e6, KDCO), (np.nan, KDCO)])
def test_dco_line_refuses_a_bad_line(f0, kdco):
    with pytest.raises(ModelError):
        model.dco_line(f0, kdco)


# ------------------------------------------------------------------------------
# DCO lag
# ------------------------------------------------------------------------------
def test_lagging_dco_gains_the_lag_times_the_frequency_step():
    # from 0.8 MHz above the target with a 1 ns lag, 8 cycles come 1 ps early
    length, end = model.dco_period(8, 800.8e6, 800e6, 1e-9)
    assert length == pytest.approx(10e-9 - 1e-12, abs=1e-16)
    assert end == pytest.approx(800e6 + 0.8e6 * np.exp(-10.0), rel=1e-12)
    # and from below, 1 ps late
    assert model.dco_period(8, 799.2e6, 800e6, 1e-9)[0] == pytest.approx(10e-9 + 1e-12,
                                                                          abs=1e-16)
    assert model.dco_period(8, 700e6, 800e6, 0.0) == (10e-9, 800e6)


def test_lag_shifts_the_period_after_each_code_change():
    plain = tt_run(25 * PS, 0.3, cycles=60, step_s=100 * PS, step_cycle=30)
    lagged = tt_run(25 * PS, 0.3, cycles=60, step_s=100 * PS, step_cycle=30, dco_tau_s=2e-9)
    difference = lagged.error_s - plain.error_s
    # the step's first correction: 12 codes down, so the ring starts fast and gains
    first = 30
    step = int(plain.fine[first]) - int(plain.fine[first - 1])
    assert step == -12
    gained = step * KDCO * 2e-9 / F0 * (1.0 - np.exp(-5.0))
    assert difference[first + 2] - difference[first + 1] == pytest.approx(gained, rel=1e-3)
    assert abs(gained) > 3 * PS


# ------------------------------------------------------------------------------
# DAC carries
# ------------------------------------------------------------------------------
def one_carry(code, dnl):
    """DNL of the segmented DAC with DNL at the carry onto CODE alone."""
    steps = np.zeros(len(model.DNL_CARRIES))
    steps[model.DNL_CARRIES.index(code)] = dnl
    return steps


@pytest.mark.parametrize("code, bit", [(1, 0), (2, 1), (383, 0), (384, 7), (512, 9), (768, 8)])
def test_carry_bit_is_the_lowest_set_bit(code, bit):
    assert model.carry_bit(code) == bit


@pytest.mark.parametrize("code, index", [(1, 0), (2, 1), (383, 0), (64, 6), (448, 6), (960, 6),
                                         (128, 7), (384, 9), (512, 10), (896, 13)])
def test_carry_index_takes_low_bits_and_units_apart(code, index):
    assert model.carry_index(code) == index


def test_one_dnl_step_gives_its_period_step():
    # DNL +0.5 at unit 4 (512): that step is 1.5 codes less the end-point share
    table = model.carry_table(model.dco_line(F0, KDCO), one_carry(512, 0.5))
    share = 0.5 / model.FINE_MAX
    assert table[512] - table[511] == pytest.approx(KDCO * (1.5 - share), rel=1e-9)
    assert table[511] - table[510] == pytest.approx(KDCO * (1.0 - share), rel=1e-9)
    assert table[0] == pytest.approx(F0 - 512 * KDCO) and \
        table[-1] == pytest.approx(F0 + 511 * KDCO)
    period = N / table[511] - N / table[512]
    assert period == pytest.approx(N * KDCO * (1.5 - share) / F0 ** 2, rel=2e-3)

    # -0.5 at unit 3 (384) moves that carry alone, and every code above it sits lower
    lower = model.carry_table(model.dco_line(F0, KDCO), one_carry(384, -0.5))
    assert lower[384] - lower[383] == pytest.approx(KDCO * (0.5 + share), rel=1e-9)
    assert lower[640] - lower[639] == pytest.approx(KDCO * (1.0 + share), rel=1e-9)
    assert lower[383] - lower[382] > KDCO

    # +0.3 at the 64 carry takes every step onto a code whose lowest set bit is 6
    upper = model.carry_table(model.dco_line(F0, KDCO), one_carry(64, 0.3))
    eight = 8 * 0.3 / model.FINE_MAX
    for code in (64, 448, 960):
        assert upper[code] - upper[code - 1] == pytest.approx(KDCO * (1.3 - eight), rel=1e-9)
    assert upper[512] - upper[511] == pytest.approx(KDCO * (1.0 - eight), rel=1e-9)


def test_anchors_keep_the_measured_codes():
    bits = [0.02, -0.03, 0.05, 0.2, 0.2, 0.15, 0.5]
    units = [0.45, 0.4, 0.3, -0.7, 0.35, 0.3, 0.25]
    anchors = (0, 256, 512, 768, 1023)
    effective = model.dac_codes(bits + units, anchors)
    assert effective[list(anchors)] == pytest.approx(anchors, abs=1e-12)
    # codes 257 to 512 hold 128 steps onto bit 0, 64 onto bit 1 and so on, 2 onto
    # bit 6, and the carries of units 3 and 4, whose sum the line from 256 to 512
    # spreads out
    rise = float(np.dot([128, 64, 32, 16, 8, 4, 2], bits)) + units[2] + units[3]
    assert rise == pytest.approx(8.24)
    assert effective[512] - effective[511] == pytest.approx(1 - 0.7 - rise / 256, rel=1e-9)


def test_smooth_dac_gives_the_old_table_and_limit_cycle():
    line = model.dco_line(F0, KDCO)
    assert np.array_equal(model.carry_table(line, np.zeros(len(model.DNL_CARRIES))), line)
    gains = model.gains(model.loop_gain(N, KDCO, F0, 25 * PS))
    old = model.limit_cycle_pp(gains, N, 25 * PS, F0, KDCO)
    on_carry = model.carry_limit_cycle_pp(gains, N, 25 * PS, line, 512)
    assert on_carry == pytest.approx(old, rel=0.05)


@pytest.mark.parametrize("steps, anchors", [
    (np.zeros(13), (0, 1023)), (np.full(14, np.nan), (0, 1023)), ([0.1] * 15, (0, 1023)),
    (np.zeros(10), (0, 1023)), (np.zeros(14), (1, 1023)), (np.zeros(14), (0, 512)),
    (np.zeros(14), (0, 600, 512, 1023)),
])
def test_dac_codes_refuse_garbled_carries(steps, anchors):
    with pytest.raises(ModelError):
        model.dac_codes(steps, anchors)


def test_carry_phase_takes_each_carry_crossed_in_its_direction():
    steps = {384: (-10e-12, -4e-12), 512: (-14e-12, 2e-12)}
    assert model.carry_phase(383, 384, steps) == -10e-12
    assert model.carry_phase(384, 383, steps) == -4e-12
    assert model.carry_phase(510, 511, steps) == 0.0
    assert model.carry_phase(512, 511, steps) == 2e-12
    assert model.carry_phase(380, 520, steps) == pytest.approx(-24e-12)
    assert model.carry_phase(520, 380, steps) == pytest.approx(-2e-12)


def test_carry_step_moves_the_phase_after_the_crossing():
    # no gain: the code dithers 511, 512 from a half-code integrator
    line = model.dco_line(F0, KDCO)
    plain = model.simulate((0, 0, 0, 0), N, 25 * PS, line, 8, t_ref_s=N / F0,
                           fine_start=511, integrator_start=(511 << 10) + 512)
    stepped = model.simulate((0, 0, 0, 0), N, 25 * PS, line, 8, t_ref_s=N / F0,
                             fine_start=511, integrator_start=(511 << 10) + 512,
                             carry_steps={512: (-10e-12, 3e-12)})
    assert list(plain.fine) == [511, 512, 511, 512, 511, 512, 511, 512]
    # cycle 1's code 512 governs the period that ends at edge 3, the first crossing
    expect = np.cumsum([0, 0, 0, -10, 3, -10, 3, -10]) * PS
    assert stepped.error_s - plain.error_s == pytest.approx(expect, abs=1e-18)


@pytest.mark.parametrize("steps", [{512: (-10e-12,)}, {512: (np.nan, 0.0)}, {1024: (0.0, 0.0)},
                                   {0: (0.0, 0.0)}, {512.0: (0.0, 0.0)}])
def test_simulate_refuses_garbled_carry_steps(steps):
    with pytest.raises(ModelError):
        model.simulate(**dict(GOOD, carry_steps=steps))


def test_carry_limit_cycle_grows_with_its_steps_and_refuses_a_falling_carry():
    line = model.dco_line(F0, KDCO)
    gains = model.gains(model.loop_gain(N, KDCO, F0, 25 * PS))
    smooth = model.carry_limit_cycle_pp(gains, N, 25 * PS, line, 384)
    wide = model.carry_limit_cycle_pp(gains, N, 25 * PS,
                                      model.carry_table(line, one_carry(384, 0.8)), 384)
    glitch = model.carry_limit_cycle_pp(gains, N, 25 * PS, line, 384, {384: (-15e-12, -15e-12)})
    assert smooth < wide and 2 * smooth < glitch
    falling = model.carry_table(line, one_carry(384, -1.5))
    with pytest.raises(ModelError):
        model.carry_limit_cycle_pp(gains, N, 25 * PS, falling, 384)


# ------------------------------------------------------------------------------
# Carries in the logic bench's plant
# ------------------------------------------------------------------------------
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic_env  # noqa: E402

CORNERS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "logic_corners.json"


def plant_entry(**changes):
    import json

    return dict(json.loads(CORNERS.read_text())["corners"]["tt"], **changes)


def test_plant_carries_its_dnl_step():
    band0 = one_carry(512, -0.2) + one_carry(384, 0.48)
    band31 = one_carry(512, -0.25)
    steps = {"384": {"up": [2.3], "down": [3.2, -1.8]}, "512": {"up": [-3.0], "down": [4.7, 0.9]}}
    entry = plant_entry(carry_dnl_lsb=[band0.tolist(), band31.tolist()], carry_steps_ps=steps)
    corner = logic_env.Corner("tt", entry)
    low, high = entry["bands_mhz"][0]
    step = corner.frequency(0, 512) - corner.frequency(0, 511)
    assert step == pytest.approx(corner.gain(0, 512) * 0.8, rel=0.05)
    step = corner.frequency(0, 384) - corner.frequency(0, 383)
    assert step == pytest.approx(corner.gain(0, 384) * 1.48, rel=0.05)
    step = corner.frequency(0, 640) - corner.frequency(0, 639)
    assert step == pytest.approx(corner.gain(0, 640), rel=0.05)
    assert corner.frequency(0, 0) == pytest.approx(low * 1e6)
    assert corner.frequency(0, 1023) == pytest.approx(high * 1e6)
    # band 31 takes its own row
    top = corner.frequency(31, 512) - corner.frequency(31, 511)
    assert top == pytest.approx(corner.gain(31, 512) * 0.75, rel=0.05)
    assert corner.carry_steps == {384: pytest.approx((2.3e-12, 0.7e-12)),
                                  512: pytest.approx((-3.0e-12, 2.8e-12))}


def test_plant_with_a_smooth_dac_keeps_its_curve():
    corner = logic_env.Corner("tt", plant_entry(carry_dnl_lsb=[[0.0] * 14] * 2))
    low, high = corner.bands[7]
    assert [corner.frequency(7, code) for code in range(1024)] == \
        pytest.approx(low + (high - low) * corner.curve, rel=1e-12)
    assert np.array_equal(corner.table(7), [corner.frequency(7, code) for code in range(1024)])


def test_crossings_take_the_carry_steps_of_their_process():
    import json

    corners = json.loads(CORNERS.read_text())["corners"]
    for name, entry in corners.items():
        source = corners[entry.get("shape_from", name)]
        for key in ("carry_steps_ps", "carry_band", "dac_tau_ns", "shape"):
            assert entry[key] == source[key], (name, key)
        # the DNL is each corner's own, measured at every carry of both bands
        assert np.shape(entry["carry_dnl_lsb"]) == (2, len(model.DNL_CARRIES)), name


@pytest.mark.parametrize("changes", [
    dict(carry_dnl_lsb=None), dict(carry_dnl_lsb=[[0.0] * 14]), dict(carry_dnl_lsb=[[0.0] * 10] * 2),
    dict(carry_dnl_lsb=[[0.0] * 13 + [float("nan")]] * 2),
    dict(carry_dnl_lsb=[[0.0] * 13 + [-1.2]] * 2), dict(carry_band=None), dict(carry_band=40),
    dict(carry_steps_ps=None), dict(carry_steps_ps={"384": {"up": [-9.7], "down": [-3.7]}}),
    dict(carry_steps_ps={"384": {"up": [-9.7], "down": []}, "512": {"up": [1.0], "down": [1.0]}}),
    dict(carry_steps_ps={"384": {"up": ["x"], "down": [1.0]}, "512": {"up": [1.0], "down": [1.0]}}),
    dict(carry_steps_ps={"384": {"up": [1.0]}, "512": {"up": [1.0], "down": [1.0]}}),
])
def test_plant_refuses_missing_or_garbled_carries(changes):
    entry = plant_entry()
    for key, value in changes.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    with pytest.raises(logic_env.PlantError):
        logic_env.Corner("bad", entry)
