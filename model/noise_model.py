# ==============================================================================
# noise_model.py   Phase noise, jitter and bandwidth of the locked loop
# ==============================================================================
import math
from typing import NamedTuple

import numpy as np
from scipy import signal

import loop_model
from loop_model import FRACTION, LOCK_POINT, SLEW_AFTER, TOP_CODE, ModelError

F_LOW      = 10e3         # integration band of the jitter row
F_HIGH     = 50e6
FREQUENCIES = (0.25e6, 0.5e6, 0.75e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6,
               5.5e6, 6e6, 7e6, 8e6, 9e6, 10e6, 12e6, 15e6, 20e6)
SETTLE     = 512          # cycles dropped before a modulation window
WINDOW     = 1 << 14      # cycles of each modulation window
RECORD     = 1 << 17      # cycles of the jitter run
SEGMENT    = 1 << 15      # Welch segment, 3 kHz bins at 100 MHz


class Sources(NamedTuple):
    walk_s2_per_s: float = 0.0     # white FM of the ring: variance of its timing a second
    flicker_s2: float = 0.0        # flicker FM of the ring: S_t(f) = k / f^3
    reading_s: float = 0.0         # white per reading: reference buffer and TDC
    slow: tuple = None             # (f_hz, S_t(f)) of the ring's slow FM beyond the two above


class Trace(NamedTuple):
    reading_s: np.ndarray          # phase error the TDC reads, noise included
    divider_s: np.ndarray          # divider edge against its ideal time
    fine: np.ndarray


def _positive(value, what):
    return loop_model._positive(value, what)


def _not_negative(value, what):
    value = loop_model._finite(value, what)
    if value < 0:
        raise ModelError(f"{what} must not be negative")
    return value


def _slow_table(slow):
    """Checked (frequencies, PSDs) of a slow table, or None."""
    if slow is None:
        return None
    if len(slow) != 2:
        raise ModelError("a slow table is its frequencies and its PSDs")
    f_hz = np.asarray(slow[0], dtype=float)
    psd = np.asarray(slow[1], dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != psd.shape or f_hz.size < 2:
        raise ModelError("a slow table needs one PSD for each of two or more frequencies")
    if np.any(~np.isfinite(f_hz)) or f_hz[0] <= 0 or np.any(np.diff(f_hz) <= 0):
        raise ModelError("a slow table's frequencies must be positive and rising")
    if np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise ModelError("a slow table's PSDs must be finite and not negative")
    return f_hz, psd


def _sources(sources):
    if sources is None:
        return Sources()
    if len(sources) not in (3, 4):
        raise ModelError("noise sources are walk, flicker, reading noise and a slow table")
    walk, flicker, reading = (_not_negative(value, name) for value, name in
                              zip(sources[:3], ("walk", "flicker", "reading noise")))
    return Sources(walk, flicker, reading, _slow_table(sources[3] if len(sources) == 4 else None))


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def dco_psd(f_hz, walk_s2_per_s, flicker_s2):
    """One-sided PSD (s^2/Hz) of the free-running ring's excess time at F_HZ."""
    f_hz = np.asarray(f_hz, dtype=float)
    if np.any(~np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ModelError("offset frequencies must be positive")
    return (_not_negative(walk_s2_per_s, "walk") / (2 * math.pi ** 2 * f_hz ** 2)
            + _not_negative(flicker_s2, "flicker") / f_hz ** 3)


def slow_psd(f_hz, slow):
    """One-sided PSD (s^2/Hz) of a slow table at F_HZ.

    Inside the table the PSD follows a log-log interpolation; outside it,
    the line through the two points at that end, so a 1/f^2 or 1/f^3 part
    keeps its slope. A zero is taken as a tiny level.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    if np.any(~np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ModelError("offset frequencies must be positive")
    table = _slow_table(slow)
    if table is None:
        return np.zeros_like(f_hz)
    log_f = np.log(table[0])
    log_psd = np.log(np.maximum(table[1], 1e-300))
    x = np.log(f_hz)
    inside = np.interp(x, log_f, log_psd)
    low = log_psd[0] + (x - log_f[0]) * (log_psd[1] - log_psd[0]) / (log_f[1] - log_f[0])
    high = log_psd[-1] + (x - log_f[-1]) * (log_psd[-1] - log_psd[-2]) / (log_f[-1] - log_f[-2])
    values = np.where(x < log_f[0], low, np.where(x > log_f[-1], high, inside))
    return np.exp(values)


def phase_noise_dbc(psd_s2, f0_hz):
    """Single-sideband phase noise L(f) in dBc/Hz of a time PSD at carrier F0_HZ."""
    psd_s2 = np.asarray(psd_s2, dtype=float)
    if np.any(~np.isfinite(psd_s2)) or np.any(psd_s2 <= 0):
        raise ModelError("a phase-noise PSD must be positive and finite")
    return 10 * np.log10((2 * math.pi * _positive(f0_hz, "carrier")) ** 2 * psd_s2 / 2)


def band_rms(f_hz, psd, low=F_LOW, high=F_HIGH):
    """RMS of a one-sided PSD over LOW to HIGH, trapezoids on a log-log interpolation."""
    f_hz = np.asarray(f_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != psd.shape or f_hz.size < 2:
        raise ModelError("need one PSD value for each of two or more frequencies")
    if np.any(~np.isfinite(f_hz)) or np.any(np.diff(f_hz) <= 0) or f_hz[0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise ModelError("a PSD must be finite and not negative")
    if not (f_hz[0] <= low < high <= f_hz[-1] * (1 + 1e-9)):
        raise ModelError(f"the PSD covers {f_hz[0]:g} to {f_hz[-1]:g} Hz, not {low:g} to {high:g}")
    grid = np.geomspace(low, min(high, f_hz[-1]), 4001)
    floor = np.maximum(psd, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(f_hz), np.log(floor)))
    values[np.interp(grid, f_hz, psd) == 0] = 0.0
    return float(math.sqrt(np.trapezoid(values, grid)))


def reading_psd(sigma_s, f_ref_hz):
    """One-sided PSD of white noise of SIGMA_S rms a sample at F_REF_HZ."""
    return 2 * _not_negative(sigma_s, "sigma") ** 2 / _positive(f_ref_hz, "sample rate")


def edge_band_rms(sigma_s, f_edge_hz, low=F_LOW, high=F_HIGH):
    """Share of white edge jitter SIGMA_S at F_EDGE_HZ that falls in LOW to HIGH."""
    f_edge_hz = _positive(f_edge_hz, "edge rate")
    if not 0 < low < high <= f_edge_hz / 2:
        raise ModelError("the band must lie below half the edge rate")
    return _not_negative(sigma_s, "sigma") * math.sqrt(2 * (high - low) / f_edge_hz)


def figure_of_merit(jitter_s, power_w):
    """10 log10((jitter / 1 s)^2 (power / 1 mW)) in dB."""
    return 10 * math.log10(_positive(jitter_s, "jitter") ** 2 * _positive(power_w, "power") / 1e-3)


def spectrum(sequence_s, f_ref_hz, segment=SEGMENT):
    """One-sided PSD (s^2/Hz) of a sequence sampled at F_REF_HZ, Welch with Hann windows."""
    sequence_s = np.asarray(sequence_s, dtype=float)
    if sequence_s.ndim != 1 or sequence_s.size < 2 * segment or not np.all(np.isfinite(sequence_s)):
        raise ModelError(f"need a finite sequence of {2 * segment} samples or more")
    f_hz, psd = signal.welch(sequence_s, fs=_positive(f_ref_hz, "sample rate"), window="hann",
                             nperseg=segment, detrend="linear")
    return f_hz[1:], psd[1:]


# ------------------------------------------------------------------------------
# Noise sequences
# ------------------------------------------------------------------------------
def coloured(count, psd_of, f_ref_hz, rng):
    """COUNT samples at F_REF_HZ whose one-sided PSD is PSD_OF(f) at each bin, with no DC."""
    count = loop_model._whole(count, 4, 1 << 26, "count")
    f_ref_hz = _positive(f_ref_hz, "sample rate")
    f_hz = np.fft.rfftfreq(count, 1 / f_ref_hz)
    scale = np.zeros(f_hz.size)
    level = np.asarray(psd_of(f_hz[1:]), dtype=float)
    if level.shape != f_hz[1:].shape or np.any(~np.isfinite(level)) or np.any(level < 0):
        raise ModelError("a PSD must be finite and not negative at every bin")
    scale[1:] = np.sqrt(count * f_ref_hz * level / 2)
    spectrum_ = scale * (rng.standard_normal(f_hz.size) + 1j * rng.standard_normal(f_hz.size))
    spectrum_ /= math.sqrt(2)
    spectrum_[-1] = spectrum_[-1].real * math.sqrt(2) if count % 2 == 0 else spectrum_[-1]
    return np.fft.irfft(spectrum_, n=count)


def pink(count, level, f_ref_hz, rng):
    """COUNT samples at F_REF_HZ whose one-sided PSD is LEVEL / f, with no DC."""
    level = _not_negative(level, "level")
    return coloured(count, lambda f_hz: level / f_hz, f_ref_hz, rng)


def dco_increments(count, sources, t_ref_s, rng):
    """Ring timing added in each reference period by its white, flicker and slow FM."""
    sources = _sources(sources)
    walk = rng.standard_normal(count) * math.sqrt(sources.walk_s2_per_s * t_ref_s)
    # Flicker time k / f^3 gives increments of 4 pi^2 T^2 k / f at the reference rate
    flicker = pink(count, 4 * math.pi ** 2 * t_ref_s ** 2 * sources.flicker_s2, 1 / t_ref_s, rng)
    if sources.slow is None:
        return walk + flicker
    # a time PSD S(f) gives increments of 4 sin^2(pi f T) S(f) a period
    slow = coloured(count, lambda f_hz: 4 * np.sin(math.pi * f_hz * t_ref_s) ** 2
                    * slow_psd(f_hz, sources.slow), 1 / t_ref_s, rng)
    return walk + flicker + slow


# ------------------------------------------------------------------------------
# Quantised loop with noise
# ------------------------------------------------------------------------------
def run(gains, n, t_lsb_s, dco_hz, cycles, t_ref_s=10e-9, sources=None, seed=1, reference_s=None,
        fine_start=512, integrator_start=None, residue_start=0, dco_tau_s=0.0, carry_steps=None,
        exact_fine=False, start_error_s=0.0, beyond_start=0):
    """Phase error, divider phase and fine code of the locked loop with noise.

    The recurrence is loop_model.simulate's, bit for bit with the noise off:
    the code from reading k governs the period that ends at edge k+2, with
    the DAC lag and carry steps. REFERENCE_S moves reference edge k by that
    much, and the divider starts START_ERROR_S late. The ring's white and
    flicker FM add to the divider's phase each period, and the reading noise
    to each reading alone. With EXACT_FINE the DCO follows the filter's sum
    with its fraction, a DAC with no steps. BEYOND_START is the count of
    readings beyond range before the first (loop_model.half_codes).
    """
    kp_mant, kp_shift, ki_mant, ki_shift = loop_model._check_gains(gains)
    n = loop_model._whole(n, 1, 1 << 16, "N")
    t_lsb_s = _positive(t_lsb_s, "TDC step")
    table = loop_model._dco_table(dco_hz)
    cycles = loop_model._whole(cycles, 2, 1 << 26, "cycles")
    period = _positive(t_ref_s, "reference period")
    fine_start = loop_model._whole(fine_start, 0, loop_model.FINE_MAX, "start fine code")
    dco_tau_s = _not_negative(dco_tau_s, "DCO lag")
    carries = loop_model._carry_steps(carry_steps)
    sources = _sources(sources)
    if reference_s is None:
        reference = np.zeros(cycles)
    else:
        reference = np.asarray(reference_s, dtype=float)
        if reference.shape != (cycles,) or not np.all(np.isfinite(reference)):
            raise ModelError("the reference moves need one finite value a cycle")

    rng = np.random.default_rng(seed)
    drift = dco_increments(cycles, sources, period, rng)
    noise = rng.standard_normal(cycles) * sources.reading_s

    integrator = fine_start << FRACTION if integrator_start is None else \
        loop_model._whole(integrator_start, 0, loop_model.INTEGRATOR_MAX, "start integrator")
    residue = loop_model._whole(residue_start, 0, (1 << FRACTION) - 1, "start residue")
    beyond = loop_model._whole(beyond_start, -SLEW_AFTER, SLEW_AFTER,
                               "start readings beyond range")
    one = 1 << FRACTION
    low_mask = one - 1
    codes = np.arange(table.size)
    frequency = float(table[fine_start])
    held, governing = float(fine_start), float(fine_start)
    divider = loop_model._finite(start_error_s, "start error")
    trace = Trace(np.empty(cycles), np.empty(cycles), np.empty(cycles))
    for k in range(cycles):
        reading = divider - reference[k] + noise[k]

        # TDC and half-code error about the threshold
        code = math.floor(reading / t_lsb_s) + LOCK_POINT
        if 0 < code < TOP_CODE:
            error2 = 2 * code - 2 * LOCK_POINT + 1
            beyond = 0
        else:
            # the sign alone, rare in lock, so the model's own rule serves here
            edge, sign = (TOP_CODE, 1) if reading > 0 else (0, 0)
            error2 = loop_model.half_codes(edge, sign, beyond)
            beyond = loop_model.beyond_run(beyond, edge, sign)

        # PI filter with the fraction's sigma-delta, as loop_model.filter_step
        proportional = (kp_mant * error2 << FRACTION) >> (kp_shift + 1)
        increment = (ki_mant * error2 << FRACTION) >> (ki_shift + 1)
        total = integrator + residue + proportional
        fine = total >> FRACTION
        if 0 <= fine <= loop_model.FINE_MAX:
            residue = total & low_mask
        else:
            fine, residue = min(max(fine, 0), loop_model.FINE_MAX), 0
        integrator = min(max(integrator + increment, 0), loop_model.INTEGRATOR_MAX)
        value = min(max(total / one, 0.0), float(loop_model.FINE_MAX)) if exact_fine else fine
        trace.reading_s[k], trace.divider_s[k], trace.fine[k] = reading, divider, value

        # period from edge k to k+1, governed by the code of reading k-1
        target = float(np.interp(held, codes, table)) if exact_fine else float(table[int(held)])
        length, frequency = loop_model.dco_period(n, frequency, target, dco_tau_s)
        divider += length - period + drift[k]
        if carries and not exact_fine:
            divider += loop_model.carry_phase(int(governing), int(held), carries)
        governing, held = held, value
    return trace


# ------------------------------------------------------------------------------
# Bandwidth by phase modulation
# ------------------------------------------------------------------------------
def _bin(f_hz, t_ref_s, window):
    """F_HZ moved to the nearest whole number of cycles in the window."""
    cycles = max(1, round(f_hz * window * t_ref_s))
    return cycles / (window * t_ref_s)


def _component(sequence, f_hz, t_ref_s, start):
    k = np.arange(start, sequence.size)
    return np.sum(sequence[start:] * np.exp(-2j * math.pi * f_hz * k * t_ref_s))


def modulation_response(loop, amplitude_s, frequencies=FREQUENCIES, settle=SETTLE, window=WINDOW,
                        seed=1):
    """Reference-to-divider phase transfer at each modulation frequency.

    LOOP holds the keywords of run() but cycles and reference_s. Each
    frequency runs twice with the same noise, the modulation once of each
    sign, and the difference of the two divider phases is taken, so that
    the noise common to both falls out. Returns (frequencies in Hz, H).
    """
    amplitude_s = _positive(amplitude_s, "modulation amplitude")
    t_ref_s = loop.get("t_ref_s", 10e-9)
    cycles = settle + window
    found, response = [], []
    for f_hz in frequencies:
        f_hz = _bin(_positive(f_hz, "modulation frequency"), t_ref_s, window)
        if f_hz >= 0.5 / t_ref_s:
            raise ModelError("a modulation frequency must lie below half the reference rate")
        moves = amplitude_s * np.sin(2 * math.pi * f_hz * np.arange(cycles) * t_ref_s)
        up = run(cycles=cycles, reference_s=moves, seed=seed, **loop).divider_s
        down = run(cycles=cycles, reference_s=-moves, seed=seed, **loop).divider_s
        ratio = _component(up - down, f_hz, t_ref_s, settle) / \
            (2 * _component(moves, f_hz, t_ref_s, settle))
        found.append(f_hz)
        response.append(ratio)
    return np.array(found), np.array(response)


def bandwidth_of(f_hz, response):
    """-3 dB bandwidth (Hz) and peaking (dB) of a measured closed-loop response.

    The bandwidth is the first fall of |H| below -3 dB, interpolated on log
    frequency between the two points around it; the peaking is the highest
    point, 0 dB if none lies above.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    gain_db = 20 * np.log10(np.abs(np.asarray(response)))
    if f_hz.ndim != 1 or f_hz.shape != gain_db.shape or f_hz.size < 3:
        raise ModelError("need one response for each of three or more frequencies")
    if np.any(~np.isfinite(f_hz)) or np.any(np.diff(f_hz) <= 0) or not np.all(np.isfinite(gain_db)):
        raise ModelError("frequencies must rise and the response must be finite and not zero")
    below = np.flatnonzero(gain_db < -3.0)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the response does not cross -3 dB within the frequencies")
    i = below[0]
    share = (gain_db[i - 1] + 3.0) / (gain_db[i - 1] - gain_db[i])
    bandwidth = math.exp(math.log(f_hz[i - 1]) + share * math.log(f_hz[i] / f_hz[i - 1]))
    return float(bandwidth), max(0.0, float(gain_db[:i].max()))


# ------------------------------------------------------------------------------
# Linear loop for the budget
# ------------------------------------------------------------------------------
def linear_transfers(alpha, beta, f_hz, t_ref_s=10e-9, dco_tau_s=0.0, count=1 << 14):
    """Reference and ring transfers to the divider phase of the linearised loop.

    The TDC is a gain and the fine code continuous, ALPHA and BETA being G Kp
    and G Ki as the loop sees them. The recurrence is run()'s: the code of
    reading k governs the period that ends at edge k+2, and the ring follows
    it with the first-order lag DCO_TAU_S. Returns (H_reference, H_ring) at
    F_HZ, the second taking the free-running ring's phase to the divider's.
    """
    alpha = _positive(alpha, "alpha")
    beta = _positive(beta, "beta")
    t_ref_s = _positive(t_ref_s, "reference period")
    dco_tau_s = _not_negative(dco_tau_s, "DCO lag")
    decay = math.exp(-t_ref_s / dco_tau_s) if dco_tau_s else 0.0
    share = dco_tau_s / t_ref_s * (1 - decay)

    # Codes are in seconds of period change (G t_lsb a code), and v is the
    # ring's lagging state in the same units
    def response(reference, ring):
        divider, integrator, before, lagging = 0.0, 0.0, 0.0, 0.0
        out = np.empty(count)
        for k in range(count):
            out[k] = divider
            error = divider - reference[k]
            code = integrator + alpha * error
            integrator += beta * error
            divider += -(before + (lagging - before) * share) + ring[k]
            lagging = before + (lagging - before) * decay
            before = code
        return np.fft.rfft(out)

    impulse = np.zeros(count)
    impulse[0] = 1.0
    bins = np.fft.rfftfreq(count, t_ref_s)
    h_ref = response(impulse, np.zeros(count))
    # an increment in the period after edge 0 is a phase step from edge 1 on,
    # z^-1 / (1 - z^-1) of a phase impulse
    h_ring = response(np.zeros(count), impulse) * (np.exp(2j * math.pi * bins * t_ref_s) - 1)
    f_hz = np.asarray(f_hz, dtype=float)
    if np.any(f_hz < 0) or np.any(f_hz > bins[-1]):
        raise ModelError("transfers are given from 0 to half the reference rate")

    def at(values):
        return np.interp(f_hz, bins, values.real) + 1j * np.interp(f_hz, bins, values.imag)

    return at(h_ref), at(h_ring)


def fit_gain(f_hz, response, alpha, beta, t_ref_s=10e-9, dco_tau_s=0.0):
    """Gain k that best fits |RESPONSE| with the linear loop at k ALPHA and k BETA.

    The fit is least squares on dB over the points given, k from 0.05 to 20.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    measured = 20 * np.log10(np.abs(np.asarray(response)))
    if f_hz.ndim != 1 or f_hz.shape != measured.shape or f_hz.size < 3 \
            or not np.all(np.isfinite(measured)):
        raise ModelError("need one finite response for each of three or more frequencies")

    def misfit(log_k):
        k = math.exp(log_k)
        h_ref, _ = linear_transfers(k * alpha, k * beta, f_hz, t_ref_s, dco_tau_s, count=1 << 12)
        return float(np.sum((20 * np.log10(np.abs(h_ref)) - measured) ** 2))

    from scipy import optimize
    found = optimize.minimize_scalar(misfit, bounds=(math.log(0.05), math.log(20)),
                                     method="bounded", options=dict(xatol=1e-4))
    if not found.success:
        raise ModelError("the gain fit did not converge")
    return float(math.exp(found.x))
