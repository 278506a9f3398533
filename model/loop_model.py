# ==============================================================================
# loop_model.py   Quantised phase-domain recurrence of the locked loop
# ==============================================================================
import math
from typing import NamedTuple

import numpy as np
from scipy import optimize

# ------------------------------------------------------------------------------
# Controller arithmetic
# ------------------------------------------------------------------------------
LOCK_POINT     = 6
TOP_CODE       = 12
SIGN_ONLY      = 24           # half codes of the sign alone once it has held
SLEW_AFTER     = 3            # used readings beyond range on one side before that
FRACTION       = 10
FINE_CODES     = 1024
FINE_MAX       = FINE_CODES - 1
INTEGRATOR_MAX = (FINE_CODES << FRACTION) - 1
MANTISSA_MAX   = 63
SHIFT_MAX      = 15


class ModelError(ValueError):
    pass


class Gains(NamedTuple):
    kp_mant: int
    kp_shift: int
    ki_mant: int
    ki_shift: int


class Run(NamedTuple):
    error_s: np.ndarray
    code: np.ndarray
    sign: np.ndarray
    fine: np.ndarray


def _whole(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
            or not low <= value <= high:
        raise ModelError(f"{what} must be a whole number from {low} to {high}, not {value!r}")
    return int(value)


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} must be a number, not {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{what} must be a positive number, not {value!r}")
    return value


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} must be finite")
    return value


def _check_gains(gains):
    if len(gains) != 4:
        raise ModelError("gains are kp_mant, kp_shift, ki_mant, ki_shift")
    kp_mant, kp_shift, ki_mant, ki_shift = gains
    return Gains(_whole(kp_mant, 0, MANTISSA_MAX, "kp_mant"),
                 _whole(kp_shift, 0, SHIFT_MAX, "kp_shift"),
                 _whole(ki_mant, 0, MANTISSA_MAX, "ki_mant"),
                 _whole(ki_shift, 0, SHIFT_MAX, "ki_shift"))


def tdc(error_s, t_lsb_s):
    """Code and sign the TDC gives for a divider edge ERROR_S after the reference."""
    error_s = _finite(error_s, "phase error")
    t_lsb_s = _positive(t_lsb_s, "TDC step")
    code = math.floor(error_s / t_lsb_s) + LOCK_POINT
    return min(max(code, 0), TOP_CODE), int(error_s > 0)


def half_codes(code, sign, run):
    """Phase error in half TDC codes, taken about the threshold below the lock point.

    RUN counts the used readings beyond range in a row before this one,
    negative early and positive late, up to SLEW_AFTER (see beyond_run).
    Beyond range the sign counts as SIGN_ONLY once it has held SLEW_AFTER
    readings on its side, and before that as code 0 or TOP_CODE would in range.
    """
    code = _whole(code, 0, TOP_CODE, "TDC code")
    sign = _whole(sign, 0, 1, "TDC sign")
    run = _whole(run, -SLEW_AFTER, SLEW_AFTER, "readings beyond range")
    if 0 < code < TOP_CODE:
        return 2 * code - 2 * LOCK_POINT + 1
    side = 1 if sign else -1
    if run * side >= SLEW_AFTER:
        return side * SIGN_ONLY
    return 2 * (TOP_CODE if sign else 0) - 2 * LOCK_POINT + 1


def beyond_run(run, code, sign):
    """RUN (see half_codes) after a used reading of CODE and SIGN."""
    code = _whole(code, 0, TOP_CODE, "TDC code")
    sign = _whole(sign, 0, 1, "TDC sign")
    run = _whole(run, -SLEW_AFTER, SLEW_AFTER, "readings beyond range")
    if 0 < code < TOP_CODE:
        return 0
    side = 1 if sign else -1
    return side * min(run * side + 1, SLEW_AFTER) if run * side > 0 else side


def filter_step(integrator, error2, gains, residue=0):
    """One reference cycle of the PI filter: fine code, next integrator, next residue.

    INTEGRATOR, RESIDUE and the results carry FRACTION fractional bits. The
    fine code is floor(I + r + P), a first-order sigma-delta modulator on the
    fraction, whose remainder r is carried to the next cycle; a clamped code
    carries none. It uses the integrator from before this cycle's increment.
    """
    integrator = _whole(integrator, 0, INTEGRATOR_MAX, "integrator")
    error2 = _whole(error2, -SIGN_ONLY, SIGN_ONLY, "half-code error")
    residue = _whole(residue, 0, (1 << FRACTION) - 1, "residue")
    kp_mant, kp_shift, ki_mant, ki_shift = _check_gains(gains)

    # Python's >> floors, as the arithmetic shifts in the controller do
    proportional = (kp_mant * error2 << FRACTION) >> (kp_shift + 1)
    increment = (ki_mant * error2 << FRACTION) >> (ki_shift + 1)

    total = integrator + residue + proportional
    fine = total >> FRACTION
    if 0 <= fine <= FINE_MAX:
        residue = total & ((1 << FRACTION) - 1)
    else:
        fine, residue = min(max(fine, 0), FINE_MAX), 0
    integrator = min(max(integrator + increment, 0), INTEGRATOR_MAX)
    return fine, integrator, residue


# ------------------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------------------
def loop_gain(n, kdco_hz, f0_hz, t_lsb_s):
    """Drift in TDC codes per reference cycle for one fine step."""
    n = _whole(n, 1, 1 << 16, "N")
    return n * _positive(kdco_hz, "Kdco") / (_positive(f0_hz, "f0") ** 2
                                             * _positive(t_lsb_s, "TDC step"))


def encode(value):
    """Mantissa and shift of VALUE, with the largest mantissa under 64."""
    value = _positive(value, "gain")
    for shift in range(SHIFT_MAX, -1, -1):
        mantissa = math.floor(value * (1 << shift) + 0.5)
        if mantissa <= MANTISSA_MAX:
            break
    if mantissa > MANTISSA_MAX:
        raise ModelError(f"gain {value:g} is above {MANTISSA_MAX}")
    if mantissa == 0:
        raise ModelError(f"gain {value:g} is below 2^-{SHIFT_MAX + 1}")
    return mantissa, shift


def decode(mantissa, shift):
    return _whole(mantissa, 0, MANTISSA_MAX, "mantissa") \
        / (1 << _whole(shift, 0, SHIFT_MAX, "shift"))


def gains(g, alpha=0.17, beta=0.005):
    """Filter settings for Kp = ALPHA / G and Ki = BETA / G."""
    g = _positive(g, "loop gain")
    kp = encode(_positive(alpha, "alpha") / g)
    ki = encode(_positive(beta, "beta") / g)
    return Gains(*kp, *ki)


# ------------------------------------------------------------------------------
# DAC carries
# ------------------------------------------------------------------------------
# fine[9:7] drive seven equal unary units, fine[6:0] binary legs
LOW_BITS    = 7
UNIT_CODES  = 1 << LOW_BITS
UNITS       = FINE_CODES // UNIT_CODES - 1
DNL_CARRIES = tuple([1 << bit for bit in range(LOW_BITS)]
                    + [UNIT_CODES * unit for unit in range(1, UNITS + 1)])


def carry_bit(code):
    """Lowest set bit of CODE, the bit that the step from CODE - 1 turns on."""
    code = _whole(code, 1, FINE_MAX, "carry code")
    return (code & -code).bit_length() - 1


def carry_index(code):
    """Place in DNL_CARRIES of the carry whose DNL the step from CODE - 1 to CODE takes."""
    bit = carry_bit(code)
    if bit < LOW_BITS:
        return bit
    return LOW_BITS + code // UNIT_CODES - 1


def dac_codes(dnl_lsb, anchors=(0, FINE_MAX)):
    """Effective code of each fine code of the segmented DAC with carry errors.

    DNL_LSB holds one DNL for each carry of DNL_CARRIES. A step onto a code
    whose lowest set bit k lies under the units takes the DNL measured at
    2^k, and the step onto unit j's code takes that unit's own. The INL
    that the steps add up to is taken off along straight lines between
    ANCHORS, the codes at which the smooth curve was measured, so that the
    effective code equals the code there.
    """
    dnl = np.asarray(dnl_lsb, dtype=float)
    if dnl.shape != (len(DNL_CARRIES),) or not np.all(np.isfinite(dnl)):
        raise ModelError(f"the DAC needs one finite DNL for each of its {len(DNL_CARRIES)} "
                         "carries")
    anchors = np.asarray(anchors)
    if anchors.ndim != 1 or anchors.size < 2 or anchors[0] != 0 or anchors[-1] != FINE_MAX \
            or np.any(np.diff(anchors) <= 0):
        raise ModelError(f"anchor codes must rise from 0 to {FINE_MAX}")
    codes = np.arange(FINE_CODES)
    carries = np.zeros(FINE_CODES, dtype=int)
    carries[1:] = [carry_index(code) for code in codes[1:]]
    steps = np.where(codes > 0, dnl[carries], 0.0)
    inl = np.cumsum(steps)
    return codes + inl - np.interp(codes, anchors, inl[anchors])


def carry_table(dco_hz, dnl_lsb, anchors=(0, FINE_MAX)):
    """DCO table DCO_HZ with the carry errors of the DAC put in (see dac_codes)."""
    table = _dco_table(dco_hz)
    effective = dac_codes(dnl_lsb, anchors)
    return np.interp(effective, np.arange(FINE_CODES), table)


def _carry_steps(carry_steps):
    """Checked {carry code: (up, down)} phase steps in seconds."""
    if carry_steps is None:
        return {}
    checked = {}
    for code, pair in dict(carry_steps).items():
        code = _whole(code, 1, FINE_MAX, "carry code")
        if len(pair) != 2:
            raise ModelError(f"carry {code} needs a phase step up and one down")
        checked[code] = (_finite(pair[0], f"carry {code} step up"),
                         _finite(pair[1], f"carry {code} step down"))
    return checked


def carry_phase(old, new, carry_steps):
    """Phase step of the ring when its code moves from OLD to NEW, later edges positive.

    CARRY_STEPS maps a carry code c to the settled phase steps (up, down)
    of a change from c - 1 to c and back. A move across several carries
    takes each of them.
    """
    total = 0.0
    for code, (up, down) in carry_steps.items():
        if old < code <= new:
            total += up
        elif new < code <= old:
            total += down
    return total


# ------------------------------------------------------------------------------
# Recurrence
# ------------------------------------------------------------------------------
def dco_line(f0_hz, kdco_hz, fine0=512):
    """DCO table that is linear in the fine code and runs at F0_HZ at FINE0."""
    f0_hz = _positive(f0_hz, "f0")
    kdco_hz = _positive(kdco_hz, "Kdco")
    fine0 = _finite(fine0, "fine0")
    table = f0_hz + kdco_hz * (np.arange(FINE_CODES) - fine0)
    if table[0] <= 0:
        raise ModelError("the DCO line reaches zero frequency inside the fine range")
    return table


def _dco_table(dco_hz):
    table = np.asarray(dco_hz, dtype=float)
    if table.shape != (FINE_CODES,):
        raise ModelError(f"the DCO table needs one frequency for each of {FINE_CODES} fine codes")
    if not (np.all(np.isfinite(table)) and np.all(table > 0)):
        raise ModelError("the DCO table holds a frequency that is not positive and finite")
    return table


def dco_period(n, f_start_hz, f_target_hz, tau_s):
    """Time for N DCO cycles, and the frequency at their end, after a code change.

    The frequency moves from F_START_HZ to F_TARGET_HZ with a first-order lag
    of TAU_S, so N cycles take n / f1 - (f0 - f1) tau (1 - exp(-T / tau)) / f1,
    with T their own length, taken here as n / f1.
    """
    if tau_s == 0.0:
        return n / f_target_hz, f_target_hz
    length = n / f_target_hz
    decay = math.exp(-length / tau_s)
    period = (n - (f_start_hz - f_target_hz) * tau_s * (1.0 - decay)) / f_target_hz
    return period, f_target_hz + (f_start_hz - f_target_hz) * decay


def simulate(gains, n, t_lsb_s, dco_hz, cycles, t_ref_s=10e-9, start_error_s=0.0,
             fine_start=512, step_s=0.0, step_cycle=None, ref_offset=0.0, dco_tau_s=0.0,
             integrator_start=None, residue_start=0, carry_steps=None, beyond_start=0):
    """Per-cycle phase error, TDC code, sign and fine code of the locked loop.

    Cycle k samples the phase error at reference edge k. Its fine code governs
    the DCO over the reference period that ends at edge k+2, and FINE_START
    governs the periods up to edge 1. STEP_S delays every reference edge from
    STEP_CYCLE on. REF_OFFSET raises the reference frequency by that share.
    DCO_TAU_S is the lag with which the ring follows a new fine code.
    INTEGRATOR_START, RESIDUE_START and BEYOND_START are the filter's state
    before cycle 0, by default FINE_START with no fraction and no reading
    beyond range (see half_codes). CARRY_STEPS adds the phase step
    of each carry that a code change crosses (see carry_phase).
    """
    gains = _check_gains(gains)
    n = _whole(n, 1, 1 << 16, "N")
    t_lsb_s = _positive(t_lsb_s, "TDC step")
    table = _dco_table(dco_hz)
    cycles = _whole(cycles, 2, 10 ** 7, "cycles")
    ref_offset = _finite(ref_offset, "reference offset")
    if not ref_offset > -1.0:
        raise ModelError("the reference offset leaves no reference period")
    period = _positive(t_ref_s, "reference period") / (1.0 + ref_offset)
    error = _finite(start_error_s, "start error")
    fine_start = _whole(fine_start, 0, FINE_MAX, "start fine code")
    step_s = _finite(step_s, "step")
    if step_s != 0.0:
        step_cycle = _whole(step_cycle, 0, cycles - 1, "step cycle")
    dco_tau_s = _finite(dco_tau_s, "DCO lag")
    if dco_tau_s < 0.0:
        raise ModelError("the DCO lag must not be negative")
    carry_steps = _carry_steps(carry_steps)

    integrator = fine_start << FRACTION if integrator_start is None else \
        _whole(integrator_start, 0, INTEGRATOR_MAX, "start integrator")
    residue = _whole(residue_start, 0, (1 << FRACTION) - 1, "start residue")
    beyond = _whole(beyond_start, -SLEW_AFTER, SLEW_AFTER, "start readings beyond range")
    frequency = table[fine_start]
    governing = [fine_start, fine_start]
    run = Run(np.empty(cycles), np.empty(cycles, int), np.empty(cycles, int),
              np.empty(cycles, int))
    for k in range(cycles):
        if step_s != 0.0 and k == step_cycle:
            error -= step_s

        code, sign = tdc(error, t_lsb_s)
        fine, integrator, residue = filter_step(integrator, half_codes(code, sign, beyond),
                                                 gains, residue)
        beyond = beyond_run(beyond, code, sign)
        run.error_s[k], run.code[k], run.sign[k], run.fine[k] = error, code, sign, fine

        governing.append(fine)
        length, frequency = dco_period(n, frequency, table[governing[k + 1]], dco_tau_s)
        error += length - period
        if carry_steps:
            error += carry_phase(governing[k], governing[k + 1], carry_steps)
    return run


def settling_cycles(error_s, band_s, start=0):
    """Cycles from START until the error stays within plus or minus BAND_S."""
    error_s = np.asarray(error_s, dtype=float)
    if error_s.ndim != 1 or error_s.size < 2 or not np.all(np.isfinite(error_s)):
        raise ModelError("need a finite error sequence of two or more cycles")
    band_s = _positive(band_s, "band")
    start = _whole(start, 0, error_s.size - 1, "start")
    outside = np.nonzero(np.abs(error_s[start:]) > band_s)[0]
    if outside.size and outside[-1] == error_s.size - start - 1:
        raise ModelError("the error does not settle within the band")
    return int(outside[-1] + 1) if outside.size else 0


def limit_cycle_pp(gains, n, t_lsb_s, f0_hz, kdco_hz, points=16, cycles=800, tail=256):
    """Worst peak-to-peak phase error of the settled loop over one fine step of offset.

    The lock frequency is placed at POINTS even fractions of a fine step
    between two codes, and the peak-to-peak error is taken over the last
    TAIL cycles of each run.
    """
    points = _whole(points, 1, 4096, "points")
    tail = _whole(tail, 2, cycles, "tail")
    worst = 0.0
    for index in range(points):
        offset = index / points
        table = dco_line(f0_hz, kdco_hz, fine0=512 + offset)
        run = simulate(gains, n, t_lsb_s, table, cycles, t_ref_s=n / f0_hz)
        settled = run.error_s[-tail:]
        worst = max(worst, float(settled.max() - settled.min()))
    return worst


def carry_limit_cycle_pp(gains, n, t_lsb_s, dco_hz, carry, carry_steps=None, points=16,
                         cycles=800, tail=256):
    """Worst peak-to-peak phase error of the settled loop with its lock on a carry.

    DCO_HZ is the table with the DAC's carry errors, and the lock frequency
    is placed at POINTS even fractions of the step from CARRY - 1 to CARRY,
    the reference period following it. The loop starts at CARRY - 1, and
    CARRY_STEPS are the phase steps of the carries (see carry_phase).
    """
    points = _whole(points, 1, 4096, "points")
    tail = _whole(tail, 2, cycles, "tail")
    carry = _whole(carry, 1, FINE_MAX, "carry code")
    table = _dco_table(dco_hz)
    below, above = table[carry - 1], table[carry]
    if not above > below:
        raise ModelError(f"the DCO does not rise across the carry at {carry}")
    worst = 0.0
    for index in range(points):
        lock_hz = below + (above - below) * index / points
        run = simulate(gains, n, t_lsb_s, table, cycles, t_ref_s=n / lock_hz,
                       fine_start=carry - 1, carry_steps=carry_steps)
        settled = run.error_s[-tail:]
        worst = max(worst, float(settled.max() - settled.min()))
    return worst


# ------------------------------------------------------------------------------
# Linear response
# ------------------------------------------------------------------------------
def _closed_loop(alpha, beta, f_hz, f_ref_hz, integrator_delay):
    z1 = np.exp(-2j * np.pi * np.asarray(f_hz) / f_ref_hz)
    control = alpha + beta * z1 ** integrator_delay / (1 - z1)
    open_loop = control * z1 ** 2 / (1 - z1)
    return open_loop / (1 + open_loop)


def linear_response(alpha, beta, f_ref_hz=100e6, integrator_delay=1):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the linear loop.

    The loop is G C(z) z^-2 / (1 - z^-1) with G C(z) = ALPHA + BETA
    z^-d / (1 - z^-1). The controller adds the increment after the fine code
    is formed, so d is 1 for it. With d = 0 the integral path reacts in the
    same cycle.
    """
    alpha = _positive(alpha, "alpha")
    beta = _positive(beta, "beta")
    f_ref_hz = _positive(f_ref_hz, "reference frequency")
    integrator_delay = _whole(integrator_delay, 0, 1, "integrator delay")

    # Characteristic polynomial in w = z^-1, stable when every root lies outside |w| = 1
    one_minus = np.polynomial.Polynomial([1, -1])
    w = np.polynomial.Polynomial([0, 1])
    characteristic = one_minus ** 2 + w ** 2 * (alpha * one_minus + beta * w ** integrator_delay)
    if np.any(np.abs(characteristic.roots()) <= 1.0):
        raise ModelError(f"the loop is unstable at alpha {alpha:g}, beta {beta:g}")

    grid = np.geomspace(f_ref_hz * 1e-6, f_ref_hz / 2, 20001)
    gain_db = 20 * np.log10(np.abs(_closed_loop(alpha, beta, grid, f_ref_hz, integrator_delay)))
    below = np.nonzero(gain_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point below half the reference frequency")

    def excess(f_hz):
        return 20 * np.log10(abs(_closed_loop(alpha, beta, f_hz, f_ref_hz, integrator_delay))) + 3.0

    bandwidth = optimize.brentq(excess, grid[below[0] - 1], grid[below[0]], xtol=1.0)
    return float(bandwidth), max(0.0, float(gain_db.max()))
