# ==============================================================================
# ring_noise.py   Device-noise estimates of the ring, DAC, bias and edges
# ==============================================================================
"""Timing noise of agrquad's ring, DAC, bias and edges, estimated from sensitivities.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate: simulated sensitivities
(an impulse sensitivity function, current-to-frequency gains, edge slopes)
times device noise from .noise at fixed bias points. None is the jitter of
a noisy simulation.

Excess time is the delay of the ring's edges against a noiseless ring,
later edges positive. For white noise its variance grows as c tau
(walk_s2_per_s), one-sided PSD c / (2 pi^2 f^2); flicker noise gives the
one-sided PSD k / f^3 (flicker_s2).

The devices fall in three groups by instance name.

| Group  | Devices                                                      |
|--------|--------------------------------------------------------------|
| `ring` | every dco_core device outside the fine DAC                   |
| `dac`  | feed, diodes, units, cascodes, splitters, trims, switches, drivers, decoder |
| `bias` | every dco_bias device                                        |

Noise reaches the ring by one of two paths.

| Path        | Devices                                          | Estimate                         |
|-------------|--------------------------------------------------|----------------------------------|
| ring nodes  | ring-group devices whose channel ends on a ring  | ISF times signed held-node noise |
|             | node or on a node one channel away from one      |                                  |
| bias lines  | mirrors, bases and their resistors, DAC, bias    | quasi-static FM through gains    |

The main switches of a stage share its head and its foot, so a switch's
channel noise enters one ring node and leaves its complement, whose ISF
has the other sign. Each ring-node device's current therefore reaches the
four held nodes through signed transfers, read with an AC source across
its channel, and its channel PSD comes from the held nodes' .noise. The
sizes of those currents bound each device's figures from above; the
devices whose bounds add up to under SIGNED_REST of the walk and of the
flicker are taken at their bounds, without transfers. A
device behind the bias lines moves heads and feet the opposite ways, so it
enters through the measured gain of the ring's frequency to the four line
voltages instead; the probe sums the lines with their signs.

Every .noise is a sweep of SWEEP_POINTS a decade over SWEEP. A ring-node
device's channel noise is a MOSFET's white and 1/f noise, fitted over the
whole sweep. The line path is shaped by the lines' own filters (the vbn
line's pole lies near 85 kHz), so its frequency noise is kept as the
sweep: its least level over the sweep is white FM, and what lies above
that level is the slow table (slow_psd_s2) that the noise
model draws as it is. The white and flicker fits of the line path over the
same sweep are printed for the free ring's summary and the relock plant.
"""
import math
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import dco_sweep
import measure as measurements
import spice

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
# The ring with its loads holds 593 MOSFETs. At tt each of the two ring runs
# takes about 3500 time points, some 6 ms each here, and the noise decks hold
# the 286 of the bias and the core.
NODES          = dco_sweep.RING
LINES          = ("main_p", "main_n", "latch_p", "latch_n")
KICKS_PER_NODE = 8
KICK_SPACING   = 49 / 32     # cycles; each node's kicks fall at eight phases an eighth apart
SETTLE_CYCLES  = 4
# At tt (band 4, fine 469) kicks of 8 fC gave an ISF within 1.8 % of these in
# rms and within 160 s/C (6 % of the peak) at every point. The dc, a small
# difference of large lobes, moved by 4 to 22 s/C, from 7 to 27 s/C on ph270.
KICK_CHARGE    = 4e-15       # coulombs
KICK_RAMP      = 10e-12      # rise and fall of the trapezoid current pulse
KICK_FLAT      = 10e-12
SETTLED_AFTER  = 1.0         # cycles after a kick before its edges count
# 50 steps a cycle moved the ISF's rms by 1 % and its dc by up to 10 % at tt
STEPS_CYCLE    = 40
INJECT_CURRENT = 4e-6        # amperes into one bias line at a time, 1 to 2 % of its own
INJECT_RAMP    = 50e-12
INJECT_SETTLE  = 1.5e-9
INJECT_HOLD    = 4e-9
LEAST_MOVE     = 1e-4        # volts an injection must move its own line
BIAS_POINTS    = 8
HOLD_OHM       = 10.0
SWEEP          = (1e3, 1e8)  # every .noise runs over this band
SWEEP_POINTS   = 5           # points a decade
TRANSFER_FREQ  = 1e6         # signed transfers of the ring-node devices
SIGNED_REST    = 0.01        # devices whose bounds add to under this share go unsigned
LEAST_TRANSFER = 1e-3        # smaller transfers need not be real
BAND_SHARE     = 0.01        # the edge stages' .noise integrates over this share of its frequency
CONTRIBUTORS   = 10          # devices listed by their share of the free ring's noise
OFFSETS        = (1e5, 1e6)  # offsets of the free ring's phase noise in the log
RANK_OFFSET    = 1e6         # devices are ranked by their excess-time PSD here

# DAC devices of dco_core, by the name after "xm"
DAC_PATTERN  = re.compile(r"^xm(dac_feed|dac_diode|gate_src|gate_stack|split|trim|leg|to_main|"
                          r"to_latch|dum_main|dum_latch|inv_|pass_|drv_|keep_|therm|delay|unit|casc)")
SUPPLIES     = ("vdd", "vss", "0")
# ngspice's BSIM4 gives NaN for the channel noise of a band switch that is on
# at zero drain voltage. Such a switch reaches the ring only through its
# capacitor, so its noise is read as none and the run names it.
VOID_PATTERN = re.compile(r"^xm(band|hold)\d")

# Edge paths: (input, output, output edge), each in the order an edge passes
EDGE_PATHS = {
    "ref_buffer":     (("ref_in", "xref.a1", "fall"), ("xref.a1", "xref.a2", "rise"),
                       ("xref.a2", "xref.a3", "fall"), ("xref.a3", "clk_ref", "rise")),
    "tdc_ref_input":  (("clk_ref", "xtdc.refb", "fall"), ("xtdc.refb", "xtdc.refd", "rise")),
    "tdc_div_input":  (("div_rt", "xtdc.divb", "fall"), ("xtdc.divb", "xtdc.dv", "rise")),
    "clock_gate":     (("ph0", "xg0.ckb", "fall"), ("xg0.ckb", "xg0.ckd", "rise"),
                       ("xg0.ckd", "xg0.gclkb", "fall"), ("xg0.gclkb", "gclk0", "rise")),
    "phase_buffer":   (("gclk0", "xpb0.mid", "fall"), ("xpb0.mid", "clk_out0", "rise")),
}
REF_TDC  = ("ref_buffer", "tdc_ref_input", "tdc_div_input")
BUFFER   = ("clock_gate", "phase_buffer")
# nodes held high while a stage is measured, so a latch or a gate input stays open
EDGE_HOLD_HIGH = {"xg0.gclkb": ("xg0.enabled",)}
INPUT_OHM      = 0.01        # holds a stage's input at its rail against its driver
REF_OHM        = 50.0        # reference source
EDGE_OHM       = 500.0       # ring phase and retimer output, about their drive
EDGE_RAMP      = 100e-12     # reference and retimer edges, rail to rail
EDGE_STEP      = 3e-12
EDGE_START     = 1.0e-9      # reference and divider edges rise here
PHASE_DELAY    = 0.5e-9      # ph0 rises here and a period later
PHASE_PERIOD   = 2.0e-9
EDGE_STOP      = 3.4e-9
WHITE_FREQ     = 1e8         # the edge stages' noise is white here


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Impulse sensitivity function
# ------------------------------------------------------------------------------
def kick_shifts(kicked, reference, kicks, period, after=SETTLED_AFTER,
                ahead=KICK_RAMP + KICK_FLAT / 2):
    """Lasting excess delay in seconds caused by each kick, later edges positive.

    KICKED and REFERENCE are lists of like edge trains of the two runs, in
    the same order; KICKS the kick centres, each pulse starting AHEAD of
    its centre. After each kick the edges from AFTER cycles on up to the
    next pulse give the mean offset of the kicked run; each kick's shift is
    the change of that offset, the first against the edges before any kick.
    """
    kicks = measurements._edges(kicks, 1, "kick times")
    period = measurements._positive(period, "period")
    if len(kicked) != len(reference) or not kicked:
        raise NoiseError("need the same edge trains from both runs")
    times, offsets = [], []
    for mine, theirs in zip(kicked, reference):
        mine = measurements._edges(mine, 2, "kicked edges")
        theirs = measurements._edges(theirs, 2, "reference edges")
        nearest = measurements.nearest_edges(mine, theirs)
        offset = mine - theirs[nearest]
        if np.any(np.abs(offset) > period / 4):
            raise NoiseError("a kicked edge lies a quarter cycle from every reference edge")
        times.append(mine)
        offsets.append(offset)
    times = np.concatenate(times)
    offsets = np.concatenate(offsets)

    starts = np.concatenate(([-np.inf], kicks + after * period))
    stops = np.concatenate((kicks - ahead, [np.inf]))
    levels = []
    for index in range(kicks.size + 1):
        inside = (times >= starts[index]) & (times < stops[index])
        if not np.any(inside):
            raise NoiseError(f"no settled edge after kick {index - 1}" if index else
                             "no edge before the first kick")
        levels.append(float(np.mean(offsets[inside])))
    return np.diff(levels)


def kick_phases(kicks, ph0_rises):
    """Phase in [0, 1) of each kick in the cycle of ph0, from its rising edges."""
    kicks = np.asarray(kicks, dtype=float)
    rises = measurements._edges(ph0_rises, 2, "ph0 rising edges")
    index = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise NoiseError("a kick lies outside the ph0 cycles")
    return (kicks - rises[index]) / (rises[index + 1] - rises[index])


def _cycle(phase, values):
    """Phases and values sorted on one cycle, checked."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 3:
        raise NoiseError("need three or more phases, each with one value")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise NoiseError("phases and values must be finite")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise NoiseError("a phase is given twice")
    return phase, values


def cycle_mean(phase, values):
    """Mean over one cycle of samples at PHASE, by the periodic trapezoid rule."""
    phase, values = _cycle(phase, values)
    closed = np.append(phase, phase[0] + 1.0)
    wrapped = np.append(values, values[0])
    return float(np.sum(np.diff(closed) * (wrapped[1:] + wrapped[:-1]) / 2.0))


def isf_figures(phase, isf):
    """(rms, dc) of an ISF sampled at PHASE over one cycle; rms holds the dc."""
    phase, isf = _cycle(phase, isf)
    return math.sqrt(cycle_mean(phase, isf ** 2)), cycle_mean(phase, isf)


def isf_at(phase, isf, points):
    """The ISF at POINTS, interpolated on the cycle."""
    phase, isf = _cycle(phase, isf)
    return np.interp(np.asarray(points, dtype=float), phase, isf, period=1.0)


# ------------------------------------------------------------------------------
# Noise arithmetic
# ------------------------------------------------------------------------------
def fit_white_flicker(freqs, psd):
    """(white, flicker) levels W and K of a one-sided PSD W + K / f.

    A least-squares fit in relative error, so each point weighs alike
    whatever its level. A level the fit puts below zero is none.
    """
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or freqs.size < 2:
        raise NoiseError("need two or more frequencies, each with one PSD")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd))):
        raise NoiseError("frequencies and PSD must be finite")
    if np.any(freqs <= 0) or np.unique(freqs).size != freqs.size:
        raise NoiseError("frequencies must be positive and distinct")
    if np.any(psd < 0):
        raise NoiseError("a PSD cannot be negative")
    if not np.any(psd > 0):
        return 0.0, 0.0
    scale = np.where(psd > 0, psd, np.max(psd))
    matrix = np.column_stack((1.0 / scale, 1.0 / (freqs * scale)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, psd / scale, rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def node_sensitivity(isf, amplitude):
    """Sensitivity of excess time to one device at each bias point.

    ISF (nodes x points) in s/C and AMPLITUDE (nodes x points) the signed
    amplitude t sqrt(S) in A/sqrt(Hz) of the device's current into each
    node, t being the share of its channel current that reaches the node.
    The result is sum(h t sqrt(S)) over the nodes, so a current that enters
    one node and leaves its complement, whose ISF has the other sign, adds.
    """
    isf = np.asarray(isf, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if isf.ndim != 2 or isf.shape != amplitude.shape or isf.size == 0:
        raise NoiseError("ISF and amplitudes must be equal tables of nodes by bias points")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(amplitude))):
        raise NoiseError("ISF and amplitudes must be finite")
    return np.sum(isf * amplitude, axis=0)


def channel_psd(node_psd, transfers):
    """One-sided PSD of a device's channel current from the PSDs it gives the held nodes.

    NODE_PSD (frequencies x nodes) in A^2/Hz holds what .noise reads at each
    node, TRANSFERS (nodes) the signed share of the channel current that
    reaches each. Each node reads t^2 S, so S is fitted over the nodes.
    """
    node_psd = np.asarray(node_psd, dtype=float)
    transfers = np.asarray(transfers, dtype=float)
    if node_psd.ndim != 2 or transfers.shape != (node_psd.shape[1],):
        raise NoiseError("need one transfer for each node of the PSD table")
    if not (np.all(np.isfinite(node_psd)) and np.all(np.isfinite(transfers))) \
            or np.any(node_psd < 0):
        raise NoiseError("PSDs and transfers must be finite, the PSDs not negative")
    weight = float(np.sum(transfers ** 2))
    if weight == 0.0:
        if np.any(node_psd > 0):
            raise NoiseError("a device with noise at the nodes has no transfer to them")
        return np.zeros(node_psd.shape[0])
    return np.sum(node_psd, axis=1) / weight


def signed_amplitudes(transfers, level):
    """Amplitude t sqrt(LEVEL) of a device's current into each node, with its sign."""
    if not (np.isfinite(level) and level >= 0):
        raise NoiseError("a noise level must be finite and not negative")
    return np.asarray(transfers, dtype=float) * math.sqrt(level)


def node_levels(freqs, node_psd):
    """White and flicker levels (t^2 W, t^2 K) of each node's column of NODE_PSD."""
    node_psd = np.asarray(node_psd, dtype=float)
    if node_psd.ndim != 2:
        raise NoiseError("need a PSD table of frequencies by nodes")
    levels = [fit_white_flicker(freqs, node_psd[:, node]) for node in range(node_psd.shape[1])]
    return np.array([white for white, _ in levels]), np.array([flicker for _, flicker in levels])


def magnitude_bound(isf, white, flicker):
    """(walk, flicker) of a ring-node device taken at the size of its currents.

    ISF (nodes x points) in s/C, WHITE and FLICKER (nodes x points) the
    levels t^2 W and t^2 K that .noise reads at each held node. The sum of
    |h| |t| sqrt(level) over the nodes is never less than the size of the
    signed sum, so both figures bound the signed ones from above.
    """
    isf = np.abs(np.asarray(isf, dtype=float))
    tables = [np.asarray(table, dtype=float) for table in (white, flicker)]
    if any(table.shape != isf.shape for table in tables):
        raise NoiseError("ISF and levels must be equal tables of nodes by bias points")
    if any(np.any(~np.isfinite(table)) or np.any(table < 0) for table in tables):
        raise NoiseError("levels must be finite and not negative")
    return (walk_coefficient(node_sensitivity(isf, np.sqrt(tables[0]))),
            flicker_coefficient(node_sensitivity(isf, np.sqrt(tables[1]))))


def signed_devices(bounds, rest=SIGNED_REST):
    """Devices that take signed transfers, from BOUNDS {device: (walk, flicker)}.

    Ranked by walk and by flicker apart, the largest are taken until the
    bounds left add up to no more than REST of that figure's total; every
    device left is taken at its bound, which errs high.
    """
    if not 0 <= rest < 1:
        raise NoiseError("the unsigned share must lie in [0, 1)")
    chosen = set()
    for column in (0, 1):
        values = {device: figures[column] for device, figures in bounds.items()}
        if any(not (np.isfinite(value) and value >= 0) for value in values.values()):
            raise NoiseError("bounds must be finite and not negative")
        left = sum(values.values())
        allowed = rest * left
        for device in sorted(values, key=lambda name: (-values[name], name)):
            if left <= allowed:
                break
            chosen.add(device)
            left -= values[device]
    return chosen


def walk_coefficient(sensitivity):
    """c in s^2/s from a white source's sensitivity h sqrt(S) at evenly spread bias points.

    A white current of one-sided PSD S has the two-sided density S / 2, so
    the excess time gathers the variance mean(h^2 S) / 2 each second.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size == 0 or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("need finite sensitivities at one or more bias points")
    return float(np.mean(sensitivity ** 2) / 2.0)


def flicker_coefficient(sensitivity):
    """k in s^2 from a flicker source's sensitivity h sqrt(K) at evenly spread bias points.

    Slow noise moves the excess time at the rate of the ISF's cycle mean,
    so S_theta = mean(h sqrt(K))^2 / ((2 pi)^2 f^3).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size == 0 or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("need finite sensitivities at one or more bias points")
    return float(np.mean(sensitivity) ** 2 / (4.0 * math.pi ** 2))


def quasi_static(white_hz2, flicker_hz2, f0):
    """(c, k) of a slow frequency noise of PSD W + K / f in Hz^2/Hz on a ring at F0."""
    f0 = measurements._positive(f0, "frequency")
    for value in (white_hz2, flicker_hz2):
        if not (np.isfinite(value) and value >= 0):
            raise NoiseError("frequency-noise levels must be finite and not negative")
    return float(white_hz2 / (2.0 * f0 ** 2)), float(flicker_hz2 / (4.0 * math.pi ** 2 * f0 ** 2))


def line_split(freqs, psd_hz2, f0):
    """White FM walk c and slow excess-time PSD (s^2/Hz) of a line-path frequency noise.

    PSD_HZ2 (Hz^2/Hz) is swept over FREQS, rising. Its least level over the
    sweep is white FM, taken as c, and what lies above that level is
    returned as the excess-time PSD S / ((2 pi f)^2 f0^2), point by point,
    so that the two add up to the sweep at every point. For a line behind a
    filter the least level is the one at the top; a device whose noise
    rises with frequency, as a cascode's does once its source node's
    capacitance takes over from the device under it, is white at its low
    level and keeps its rise in the slow table.
    """
    freqs = np.asarray(freqs, dtype=float)
    psd_hz2 = np.asarray(psd_hz2, dtype=float)
    f0 = measurements._positive(f0, "frequency")
    if freqs.ndim != 1 or freqs.shape != psd_hz2.shape or freqs.size < 2:
        raise NoiseError("need two or more frequencies, each with one PSD")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd_hz2))) \
            or np.any(psd_hz2 < 0):
        raise NoiseError("frequencies and PSD must be finite, the PSD not negative")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    least = float(np.min(psd_hz2))
    walk, _ = quasi_static(least, 0.0, f0)
    slow = (psd_hz2 - least) / ((2.0 * math.pi * freqs) ** 2 * f0 ** 2)
    return walk, slow


def free_psd(offsets, walk, flicker, freqs=None, slow=None):
    """One-sided excess-time PSD (s^2/Hz) of the free ring at OFFSETS.

    The walk and flicker give c / (2 pi^2 f^2) + k / f^3, and the slow
    table SLOW over FREQS adds on a log-log interpolation, with nothing
    outside it.
    """
    scalar = np.ndim(offsets) == 0
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise NoiseError("offsets must be positive")
    for value in (walk, flicker):
        if not (np.isfinite(value) and value >= 0):
            raise NoiseError("walk and flicker must be finite and not negative")
    psd = walk / (2.0 * math.pi ** 2 * offsets ** 2) + flicker / offsets ** 3
    if slow is not None:
        freqs = np.asarray(freqs, dtype=float)
        slow = np.asarray(slow, dtype=float)
        if freqs.ndim != 1 or freqs.shape != slow.shape or freqs.size < 2 \
                or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0 \
                or not np.all(np.isfinite(slow)) or np.any(slow < 0):
            raise NoiseError("the slow table needs rising frequencies and finite PSDs")
        inside = (offsets >= freqs[0]) & (offsets <= freqs[-1])
        floor = np.maximum(slow, 1e-300)
        values = np.exp(np.interp(np.log(offsets[inside]), np.log(freqs), np.log(floor)))
        values[np.interp(offsets[inside], freqs, slow) == 0] = 0.0
        psd[inside] += values
    return float(psd[0]) if scalar else psd


def flicker_corner(walk, flicker):
    """Offset in Hz where the flicker PSD k / f^3 meets the white c / (2 pi^2 f^2)."""
    walk = measurements._positive(walk, "walk coefficient")
    if not (np.isfinite(flicker) and flicker >= 0):
        raise NoiseError("flicker coefficient must be finite and not negative")
    return float(2.0 * math.pi ** 2 * flicker / walk)


def phase_noise_dbc(f0, psd):
    """Single-sideband phase noise in dBc/Hz of an excess-time PSD (s^2/Hz) at carrier F0."""
    measurements._positive(f0, "frequency")
    measurements._positive(psd, "excess-time PSD")
    return float(10.0 * math.log10((2.0 * math.pi * f0) ** 2 * psd / 2.0))


def line_gains(frequency_shifts, line_shifts):
    """Gains in Hz/V of the ring's frequency to each bias line, lines held apart.

    FREQUENCY_SHIFTS[j] and LINE_SHIFTS[j] (one voltage change per line)
    come from injection j; the gains solve shift_f = sum(gain * shift_v).
    """
    shifts = np.asarray(frequency_shifts, dtype=float)
    lines = np.asarray(line_shifts, dtype=float)
    if shifts.ndim != 1 or lines.shape != (shifts.size, shifts.size) or shifts.size == 0:
        raise NoiseError("need one frequency shift and one line shift per line for each injection")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(lines))):
        raise NoiseError("shifts must be finite")
    if np.linalg.cond(lines) > 1e8:
        raise NoiseError("the injections do not move the lines apart")
    return np.linalg.solve(lines, shifts)


def ramp_noise_voltage(current_psd, window, capacitance):
    """Rms voltage that a white current of one-sided PSD gathers on a node over WINDOW."""
    for value, name in ((window, "window"), (capacitance, "capacitance")):
        measurements._positive(value, name)
    if not (np.isfinite(current_psd) and current_psd >= 0):
        raise NoiseError("current PSD must be finite and not negative")
    return math.sqrt(current_psd * window / 2.0) / capacitance


def timing_jitter(noise_voltage, slope):
    """Rms timing error of an edge of SLOPE (V/s) that carries an rms noise voltage."""
    if not (np.isfinite(noise_voltage) and noise_voltage >= 0):
        raise NoiseError("noise voltage must be finite and not negative")
    if not (np.isfinite(slope) and slope != 0):
        raise NoiseError("slope must be finite and not zero")
    return float(noise_voltage / abs(slope))


def rss(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError("need finite values")
    return float(math.sqrt(np.sum(values ** 2)))


# ------------------------------------------------------------------------------
# Device names and .noise output
# ------------------------------------------------------------------------------
def device_group(name):
    """'ring', 'dac' or 'bias' of an instance path."""
    parts = name.lower().split(".")
    if parts and parts[0] == "xring":
        parts = parts[1:]
    if len(parts) < 2:
        raise NoiseError(f"no group for device {name!r}")
    if parts[0] == "xbias":
        return "bias"
    if parts[0] == "xdco":
        return "dac" if DAC_PATTERN.match(parts[1]) else "ring"
    raise NoiseError(f"no group for device {name!r}")


def _own_devices(found):
    """Keys of FOUND that name a device, not one of its generators.

    A generator adds '.id' or '_thermal' and the like to its device's key,
    so a key whose name less its last field is another key's is left out.
    """
    own = []
    for key in found:
        cuts = [key.rfind("."), key.rfind("_")]
        if any(cut > 0 and key[:cut] in found for cut in cuts):
            continue
        if len(key.split(".")) < 3:
            raise NoiseError(f"noise output of no device: {key}")
        own.append(key)
    return own


def device_noise(text, band, voided=None):
    """One-sided PSD of each device's noise at the output, from ngspice's noise summary.

    TEXT holds ngspice's 'onoise_total' lines over a band BAND wide, one
    for each device and one for each of its generators. A MOSFET reads
    'onoise_total.m.<path>.<model>', a resistor 'onoise_total_r.<path>.<body>'.
    A NaN is refused, except for a device matching VOID_PATTERN, which is
    read as no noise and added to the set VOIDED.
    """
    band = measurements._positive(band, "band")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    devices = {}
    for key in _own_devices(found):
        value = found[key]
        try:
            rms_value = float(value)
        except ValueError as error:
            raise NoiseError(f"garbled noise line {key} = {value}") from error
        parts = key.split(".")
        name = ".".join(parts[1:-1])
        if math.isnan(rms_value) and voided is not None and VOID_PATTERN.match(parts[-2]):
            voided.add(name)
            rms_value = 0.0
        if not (math.isfinite(rms_value) and rms_value >= 0):
            raise NoiseError(f"garbled noise line {key} = {value}")
        devices[name] = devices.get(name, 0.0) + rms_value ** 2 / band
    if not devices:
        raise NoiseError("the noise summary names no device")
    return devices


def read_raw(text):
    """(names, values) of an ngspice ASCII raw file of one real plot.

    VALUES holds one row a point and one column a vector, in the order of
    NAMES.
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise NoiseError("not an ngspice ASCII raw file") from error
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"garbled variable line in a raw file: {line!r}")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"a raw file of {count} vectors and {points} points holds "
                         f"{len(numbers)} numbers")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise NoiseError("garbled value in a raw file") from error
    if np.any(table[:, 0] != np.arange(points)):
        raise NoiseError("the points of a raw file are out of order")
    return names, table[:, 1:]


def device_spectra(text, voided=None):
    """(frequencies, {device: one-sided PSD}) of a noise sweep's density curves.

    TEXT is the ASCII raw file of ngspice's noise1 plot, whose vectors are
    'frequency', the totals and 'onoise.m.<path>.<model>' or
    'onoise_r.<path>.<body>' for each device and generator, in V/sqrt(Hz).
    A NaN is refused, except for a device matching VOID_PATTERN, read as no
    noise and added to the set VOIDED.
    """
    names, table = read_raw(text)
    if not names or names[0] != "frequency":
        raise NoiseError("a noise sweep must start with its frequencies")
    freqs = table[:, 0]
    if freqs.size < 2 or np.any(~np.isfinite(freqs)) or freqs[0] <= 0 \
            or np.any(np.diff(freqs) <= 0):
        raise NoiseError("a noise sweep needs two or more rising frequencies")
    found = {}
    for index, name in enumerate(names):
        match = re.match(r"^onoise[._](\S+\.\S+)$", name)
        if match:
            found[match.group(1)] = table[:, index]
    devices = {}
    for key in _own_devices(found):
        values = found[key]
        parts = key.split(".")
        device = ".".join(parts[1:-1])
        if np.any(np.isnan(values)) and voided is not None and VOID_PATTERN.match(parts[-2]):
            voided.add(device)
            values = np.zeros_like(values)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"garbled noise density of {device}")
        devices[device] = devices.get(device, 0.0) + values ** 2
    if not devices:
        raise NoiseError("the noise sweep names no device")
    return freqs, devices


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
def _element_lines(text, cell):
    """Element lines of subcircuit CELL in TEXT, continuations joined, and its ports."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    body, ports, inside = [], None, False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body, ports
        elif inside:
            body.append(words)
    raise NoiseError(f"no whole subcircuit {cell}")


def subckt_channels(text, cell):
    """({device: (end, end)} of CELL's MOSFETs and resistors, CELL's ports), names lowercase.

    A kit MOSFET (an X line of a *fet* model) has its channel from drain to
    source, a kit resistor (res_*) or an R line between its first two nodes.
    """
    body, ports = _element_lines(text, cell)
    channels = {}
    for words in body:
        name = words[0].lower()
        # parameters follow the nodes and may hold spaces inside quotes
        ends = [index for index, word in enumerate(words) if "=" in word]
        nodes = [word.lower() for word in words[1:ends[0] if ends else len(words)]]
        if name.startswith("x") and len(nodes) >= 2:
            model = nodes[-1]
            if re.search(r"fet", model) and len(nodes) == 5:
                channels[name] = (nodes[0], nodes[2])
            elif re.search(r"__res_", model) and len(nodes) >= 3:
                channels[name] = (nodes[0], nodes[1])
        elif name.startswith("m") and len(nodes) >= 5:
            channels[name] = (nodes[0], nodes[2])
        elif name.startswith("r") and len(nodes) >= 2:
            channels[name] = (nodes[0], nodes[1])
    return channels, ports


def ring_side(channels, ring_nodes):
    """Devices whose channel ends on a ring node or one channel away from one.

    Heads, feet, latch tails and band plates are one channel from a ring
    node, so their devices drive the ring nodes straight; the supplies
    count as neither.
    """
    ring_nodes = {node.lower() for node in ring_nodes}
    near = set(ring_nodes)
    for ends in channels.values():
        if set(ends) & ring_nodes:
            near |= set(ends)
    near -= set(SUPPLIES)
    return {name for name, ends in channels.items() if set(ends) & near}


def top_node(node, ports, connections, instance):
    """Name at the top of the deck of NODE inside INSTANCE, whose PORTS meet CONNECTIONS."""
    node = node.lower()
    if node in SUPPLIES:
        return "VSS" if node in ("vss", "0") else "VDD"
    if node in ports:
        return connections[ports.index(node)]
    return f"{instance}.{node}"


def quiet(lines):
    """Bench resistors made noiseless, so the summary holds the IP's devices alone."""
    return [f"{line} noisy=0" if re.match(r"^r(ctl|drive)_", line) else line for line in lines]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def kick_plan(target_hz, per_node=KICKS_PER_NODE):
    """Kick times, kicked nodes, injection windows and run ends for a ring near TARGET_HZ.

    The kicks end at kick_stop; the injections follow, one line at a time,
    each measured over INJECT_HOLD from its start in injections.
    """
    period = 1.0 / measurements._positive(target_hz, "target frequency")
    count = per_node * len(NODES)
    kicks = (SETTLE_CYCLES + KICK_SPACING * np.arange(count)) * period
    nodes = [NODES[index % len(NODES)] for index in range(count)]
    kick_stop = kicks[-1] + KICK_SPACING * period
    first = kick_stop + (SETTLED_AFTER + 1.0) * period + INJECT_SETTLE
    injections = first + np.arange(len(LINES)) * (INJECT_SETTLE + INJECT_HOLD)
    stop = injections[-1] + INJECT_HOLD
    return dict(period=period, kicks=kicks, nodes=nodes, kick_stop=kick_stop,
                injections=injections, stop=stop)


def _kick_center(start):
    return start + KICK_RAMP + KICK_FLAT / 2


def kick_sources(plan, charge):
    """One current source into each ring node carrying its kicks of CHARGE coulombs."""
    peak = charge / (KICK_RAMP + KICK_FLAT)
    lines = []
    for node in NODES:
        points = [(0.0, 0.0)]
        for start, kicked in zip(plan["kicks"], plan["nodes"]):
            if kicked == node:
                points += [(start, 0.0), (start + KICK_RAMP, peak),
                           (start + KICK_RAMP + KICK_FLAT, peak),
                           (start + 2 * KICK_RAMP + KICK_FLAT, 0.0)]
        lines.append(f"ikick_{node} 0 {dco_sweep.INSTANCE}.{node} {spice.pwl(points)}")
    return lines


def inject_sources(plan, current):
    """One current source into each bias line, on for one hold after its settling."""
    lines = []
    for line, start in zip(LINES, plan["injections"]):
        begin = start - INJECT_SETTLE
        end = start + INJECT_HOLD
        points = [(0.0, 0.0), (begin, 0.0), (begin + INJECT_RAMP, current),
                  (end, current), (end + INJECT_RAMP, 0.0)]
        lines.append(f"iinject_{line} 0 {dco_sweep.INSTANCE}.xdco.{line} {spice.pwl(points)}")
    return lines


def isf_deck(header, netlists, band, fine, plan, charge, stop):
    """The ring with every load, kicked on its nodes and injected on its lines.

    The reference run is this deck with no charge and no injection, so both
    runs take the same time steps up to the first kick, and the bias lines
    drift alike in both while they settle.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    lines = dco_sweep.preamble("agrquad ring kicks", header, netlists)
    lines += dco_sweep.control_sources(dco_sweep.levels(band, fine), vdd)
    lines += ["", dco_sweep.ring_instance()]
    clamp = (0.0, 0.0, vdd, vdd)
    lines.append(".ic " + " ".join(f"v({dco_sweep.INSTANCE}.{node})={value:g}"
                                   for node, value in zip(NODES, clamp)))
    lines += kick_sources(plan, charge)
    lines += inject_sources(plan, INJECT_CURRENT if charge else 0.0)
    step = plan["period"] / STEPS_CYCLE
    saved = " ".join(f"v({dco_sweep.INSTANCE}.{node})" for node in NODES)
    saved += " " + " ".join(f"v({dco_sweep.INSTANCE}.xdco.{line})" for line in LINES)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata isf.dat {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _ring_body():
    """Element lines of agrquad_ring, continuation lines joined."""
    text = dco_sweep.ANALOG.read_text()
    match = re.search(rf"^\.subckt\s+{dco_sweep.RING_CELL}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"{dco_sweep.ANALOG} holds no {dco_sweep.RING_CELL}")
    joined = []
    for line in match.group(0).splitlines()[1:-1]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return [line for line in joined if not line.startswith("+")]


def oscillator_lines():
    """The bias, the core and their own wires, from agrquad_ring.

    With the ring nodes held the loads add no noise current (their inputs
    are gates), so the noise decks leave them out, and their latches out
    of the operating point.
    """
    oscillator = {"vbn", "vbp", *NODES}
    kept = []
    for line in _ring_body():
        words = line.split()
        name = words[0].lower()
        if name in ("xbias", "xdco") or (name.startswith("c") and words[1] in oscillator):
            kept.append(line)
    if sum(line.lower().startswith(("xbias", "xdco")) for line in kept) != 2:
        raise NoiseError("agrquad_ring lost its bias or its core")
    return kept


def core_channels(netlists, connections, instance="xdco"):
    """{device: (end, end)} at the top of the noise deck of every ring-node device of dco_core.

    CONNECTIONS are the nodes the core's instance line gives its ports.
    """
    for path in netlists:
        text = Path(path).read_text()
        if re.search(r"^\.subckt\s+dco_core\b", text, re.M | re.I):
            break
    else:
        raise NoiseError("no netlist holds dco_core")
    channels, ports = subckt_channels(text, "dco_core")
    if len(ports) != len(connections):
        raise NoiseError(f"dco_core has {len(ports)} ports and its instance {len(connections)}")
    ring_ports = [node for node in NODES if node in ports]
    if len(ring_ports) != len(NODES):
        raise NoiseError("dco_core lost a ring port")
    return {f"{instance}.{name}": tuple(top_node(node, ports, connections, instance)
                                        for node in channels[name])
            for name in sorted(ring_side(channels, ring_ports))}


def core_connections(lines):
    """Nodes of the xdco line among LINES, less its cell name."""
    for line in lines:
        words = line.split()
        if words[0].lower() == "xdco":
            return [word.lower() for word in words[1:-1]]
    raise NoiseError("the oscillator holds no xdco")


def probe_name(device):
    return "iprobe_" + re.sub(r"[^a-z0-9]", "_", device.lower())


def noise_deck(header, netlists, band, fine, channels=None):
    """The oscillator with its ring nodes held through small noiseless resistors.

    The held voltages and the probe's line gains are set with alter. The
    probe sums the line voltages times their gains, so its noise is the
    ring's slow frequency noise in Hz. Each device of CHANNELS gets a
    current source across its channel, off until its transfer is read.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    lines = dco_sweep.preamble("agrquad ring noise", header, netlists)
    # KLU refuses .noise, whatever an init file chose
    lines.append(".option sparse")
    lines += dco_sweep.control_sources(dco_sweep.levels(band, fine), vdd)
    lines += [""] + oscillator_lines() + [""]
    for node in NODES:
        lines += [f"vhold_{node} hold_{node} 0 dc 0",
                  f"rhold_{node} hold_{node} {node} {HOLD_OHM:g} noisy=0"]
    previous = "0"
    for index, line in enumerate(LINES):
        out = "probe" if index == len(LINES) - 1 else f"probe{index}"
        lines.append(f"eprobe_{line} {out} {previous} xdco.{line} 0 0")
        previous = out
    for device, (first, second) in sorted((channels or {}).items()):
        lines.append(f"{probe_name(device)} {first} {second} dc 0 ac 0")
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k noisy=0", ".end", ""]
    return "\n".join(quiet(lines))


def noise_sweep(session, output, voided=None):
    """(frequencies, {device: PSD}) of each device's noise at v(OUTPUT) over SWEEP.

    The density curves go to an ASCII raw file rather than the session's
    log, which would otherwise hold every device's curve for every run.
    """
    sweep = session.folder / "sweep.raw"
    sweep.unlink(missing_ok=True)
    decades = math.log10(SWEEP[1] / SWEEP[0])
    session.command(f"noise v({output}) vnoise_in dec {SWEEP_POINTS} {SWEEP[0]:.4e} "
                    f"{SWEEP[1]:.4e} 1\nsetplot noise1\nset filetype=ascii\n"
                    "write sweep.raw\ndestroy all")
    if not sweep.is_file():
        raise NoiseError(f"no noise sweep for v({output})")
    freqs, devices = device_spectra(sweep.read_text(), voided)
    if freqs.size < decades * SWEEP_POINTS:
        raise NoiseError(f"the noise sweep of v({output}) holds {freqs.size} points")
    return freqs, devices


def noise_summary(session, output, frequency, voided=None):
    """PSD of each device's noise at v(OUTPUT) near FREQUENCY, from a narrow-band .noise.

    The summary goes to a file rather than the session's log, which would
    otherwise hold every device's line for every run.
    """
    summary = session.folder / "summary.txt"
    summary.unlink(missing_ok=True)
    upper = frequency * (1.0 + BAND_SHARE)
    session.command(f"noise v({output}) vnoise_in lin 2 {frequency:.6e} {upper:.6e} 1\n"
                    "print all > summary.txt\ndestroy all")
    if not summary.is_file():
        raise NoiseError(f"no noise summary for v({output}) at {frequency:g} Hz")
    return device_noise(summary.read_text(), frequency * BAND_SHARE, voided)


def edge_deck(header, netlists, phase_ramp=EDGE_RAMP):
    """Reference buffer, TDC inputs, clock gate and phase buffer, each driving its load.

    The reference, the retimer output and ph0 rise through real source
    resistances, ph0 over PHASE_RAMP, rail to rail. The wire loads are
    agrquad_analog's.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    rise = [(0.0, 0.0), (EDGE_START, 0.0), (EDGE_START + EDGE_RAMP, vdd)]
    lines = dco_sweep.preamble("agrquad edge noise", header, netlists)
    lines.append(".option sparse")
    lines += dco_sweep.control_sources({"tdc_clr": 0, "gate_en": 1, "gate_clr": 0}, vdd)
    lines += [f"vdrive_ref drive_ref 0 {spice.pwl(rise)}",
              f"rdrive_ref drive_ref ref_in {REF_OHM:g}",
              f"vdrive_div drive_div 0 {spice.pwl(rise)}",
              f"rdrive_div drive_div div_rt {EDGE_OHM:g}",
              # the gate opens on the first phase cycle, so the second one is measured
              f"vdrive_ph0 drive_ph0 0 pulse(0 {vdd:g} {PHASE_DELAY:.4e} {phase_ramp:.4e} "
              f"{phase_ramp:.4e} {PHASE_PERIOD / 2 - phase_ramp:.4e} {PHASE_PERIOD:.4e})",
              f"rdrive_ph0 drive_ph0 ph0 {EDGE_OHM:g}",
              "xref ref_in clk_ref VDD VSS ref_buffer", "cw_ref clk_ref VSS 9f",
              "cl_ref clk_ref VSS 4f", "cw_divrt div_rt VSS 12f",
              "xtdc clk_ref div_rt tdc_clr " + " ".join(f"q{bit}" for bit in range(11, -1, -1))
              + " sign VDD VSS tdc",
              *[f"cl_q{bit} q{bit} VSS 6f" for bit in range(12)], "cl_sign sign VSS 6f",
              "cw_ph0 ph0 VSS 4f",
              "xg0 ph0 gate_en gate_clr en1 gclk0 VDD VSS clock_gate", "cw_en1 en1 VSS 2f",
              "xpb0 gclk0 clk_out0 VDD VSS phase_buffer", "cw_out0 clk_out0 VSS 20f",
              "xs0 clk_out0 VDD VSS sampler_load"]
    holds = sorted({node for path in EDGE_PATHS.values() for stage in path for node in stage[:2]}
                   | {node for nodes in EDGE_HOLD_HIGH.values() for node in nodes})
    for node in holds:
        tag = node.replace(".", "_")
        lines += [f"vhold_{tag} hold_{tag} 0 dc 0", f"rhold_{tag} hold_{tag} {node} 1e12 noisy=0"]
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k noisy=0", ".end", ""]
    return "\n".join(quiet(lines)), holds


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _isf_run(task):
    header, netlists, folder, band, fine, plan, charge, stop = task
    spice.run(isf_deck(header, netlists, band, fine, plan, charge, stop), folder, "isf")
    return spice.read_columns(Path(folder) / "isf.dat")


def _trains(data, vdd, columns=len(NODES)):
    return dco_sweep.ring_edges(data[:, 0], data[:, 1:1 + columns], vdd)


def _window_frequency(trains, start, stop):
    inside = [train[(train >= start) & (train < stop)] for train in trains]
    inside = [train for train in inside if train.size >= 2]
    if len(inside) < 4:
        raise NoiseError(f"too few edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return 1.0 / measurements.common_period(inside)


def _edge_stage_noise(task):
    """White jitter in seconds of each stage of the edge paths."""
    header, netlists, folder, phase_ramp = task
    vdd = dco_sweep.header_value(header, "vdd")
    text, holds = edge_deck(header, netlists, phase_ramp)
    nodes = sorted({stage[1] for path in EDGE_PATHS.values() for stage in path})
    found = {}
    with spice.Session(text, folder, "edges") as session:
        session.command(f"tran {EDGE_STEP:.3e} {EDGE_STOP:.3e} 0 {EDGE_STEP:.3e}\n"
                        "wrdata edges.dat " + " ".join(f"v({node})" for node in nodes)
                        + "\ndestroy all")
        data = spice.read_columns(Path(folder) / "edges.dat")
        slopes = {}
        for path, stages in EDGE_PATHS.items():
            trigger = PHASE_DELAY + PHASE_PERIOD if path in BUFFER else EDGE_START
            for source, output, edge in stages:
                column = 1 + nodes.index(output)
                slopes[output] = _edge_slope(data[:, 0], data[:, column], vdd, edge, trigger)

        for path, stages in EDGE_PATHS.items():
            for source, output, edge in stages:
                held = {source: vdd if edge == "fall" else 0.0, output: vdd / 2}
                held.update({node: vdd for node in EDGE_HOLD_HIGH.get(output, ())})
                commands = []
                for node in holds:
                    tag = node.replace(".", "_")
                    ohm = 1e12 if node not in held else HOLD_OHM if node == output else INPUT_OHM
                    commands += [f"alter rhold_{tag} r={ohm:g}",
                                 f"alter vhold_{tag} dc={held.get(node, 0.0):g}"]
                tag = output.replace(".", "_")
                commands += ["op", f"print v({output}) v(hold_{tag})", "destroy all"]
                levels = spice.figures(session.command("\n".join(commands)),
                                       [f"v({output})", f"v(hold_{tag})"])
                current = abs(levels[f"v({output})"] - levels[f"v(hold_{tag})"]) / HOLD_OHM
                devices = noise_summary(session, output, WHITE_FREQ)
                current_psd = sum(devices.values()) / HOLD_OHM ** 2
                slope = slopes[output]
                window = (vdd / 2) / abs(slope)
                capacitance = current / abs(slope)
                if not current > 0:
                    raise NoiseError(f"{output} draws no current at its switching point")
                jitter = timing_jitter(ramp_noise_voltage(current_psd, window, capacitance), slope)
                found.setdefault(path, []).append((output, jitter, current, slope))
    return found


def _edge_slope(time, wave, vdd, edge, after):
    """Slope in V/s of the first mid-supply EDGE of a wave after AFTER."""
    time, wave = measurements._waveform(time, wave)
    crossings = measurements.crossings(time, wave, vdd / 2, edge)
    crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise NoiseError(f"a stage of the edge run makes no {edge} edge")
    index = int(np.searchsorted(time, crossings[0])) - 1
    return float((wave[index + 1] - wave[index]) / (time[index + 1] - time[index]))


def rise_time(data, vdd, before):
    """10 to 90 % rise time of ph0's last rising edge before BEFORE."""
    time, wave = data[:, 0], data[:, 1]
    low = measurements.crossings(time, wave, 0.1 * vdd, "rise")
    high = measurements.crossings(time, wave, 0.9 * vdd, "rise")
    high = high[(high < before) & (high > low[0])] if low.size else high[:0]
    if high.size == 0:
        raise NoiseError("ph0 makes no whole rising edge before the kicks")
    start = low[low < high[-1]][-1]
    return float(high[-1] - start)


def _bias_points(data, vdd, count=BIAS_POINTS, before=None):
    """Ring node voltages at COUNT even phases of the last whole ph0 cycle before BEFORE."""
    time = data[:, 0]
    rises = measurements.crossings(time, data[:, 1], vdd / 2, "rise")
    if before is not None:
        rises = rises[rises < before]
    if rises.size < 2:
        raise NoiseError("no whole ph0 cycle to take bias points from")
    start, end = rises[-2], rises[-1]
    phases = np.arange(count) / count
    instants = start + phases * (end - start)
    return phases, np.array([[np.interp(instant, time, data[:, 1 + column])
                              for column in range(len(NODES))] for instant in instants])


def _hold(session, levels, gains=None):
    commands = [f"alter vhold_{node} dc={level:.6f}" for node, level in zip(NODES, levels)]
    if gains is not None:
        commands += [f"alter eprobe_{line} gain={gain:.6e}" for line, gain in zip(LINES, gains)]
    session.command("\n".join(commands))


def _held_noise(session, levels, voided):
    """(frequencies, {device: array (frequencies, nodes)}) of the current into each held node."""
    _hold(session, levels)
    table, freqs = {}, None
    for node_index, node in enumerate(NODES):
        found, devices = noise_sweep(session, node, voided)
        if freqs is not None and not np.array_equal(found, freqs):
            raise NoiseError("the held nodes' sweeps differ in frequency")
        freqs = found
        for name, value in devices.items():
            table.setdefault(name, np.zeros((freqs.size, len(NODES))))
            table[name][:, node_index] = value / HOLD_OHM ** 2
    return freqs, table


def _transfers(session, levels, devices, phased=None):
    """{device: signed share of its channel current reaching each held node}.

    Each device's source is switched on alone, and the held nodes' AC
    voltages over the hold resistors give the currents, at TRANSFER_FREQ,
    far below the ring's poles. A transfer through a plate whose hold
    switch is weakly on keeps a phase there, so each share is its magnitude
    with the sign of its real part, and a device whose largest share keeps
    more than a twentieth in its imaginary part is added to the set PHASED.
    """
    _hold(session, levels)
    found = {}
    reals = " ".join(f"real(v({node}))" for node in NODES)
    imags = " ".join(f"imag(v({node}))" for node in NODES)
    for device in devices:
        source = probe_name(device)
        printed = session.command(f"alter {source} acmag=1\n"
                                  f"ac lin 1 {TRANSFER_FREQ:.4e} {TRANSFER_FREQ:.4e}\n"
                                  f"print {reals} {imags}\ndestroy all\nalter {source} acmag=0")
        values = spice.figures(printed, [f"real(v({node}))" for node in NODES]
                               + [f"imag(v({node}))" for node in NODES])
        real = np.array([values[f"real(v({node}))"] for node in NODES]) / HOLD_OHM
        imag = np.array([values[f"imag(v({node}))"] for node in NODES]) / HOLD_OHM
        size = np.hypot(real, imag)
        largest = int(np.argmax(size))
        if phased is not None and size[largest] > LEAST_TRANSFER \
                and abs(imag[largest]) > 0.05 * size[largest]:
            phased.add(device)
        found[device] = np.where(real < 0, -size, size)
    return found


def _probe_noise(session, gains, levels, voided):
    """(frequencies, {device: slow frequency-noise PSD in Hz^2/Hz}) through the line gains."""
    _hold(session, levels, gains)
    return noise_sweep(session, "probe", voided)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def measure(header, netlists, folder, band, fine, target_hz, workers=3):
    """Noise figures of the ring at BAND and FINE, all estimates (see the module notes).

    TARGET_HZ, near the ring's frequency, spaces the kicks. The result holds

    | Key                          | Meaning                                          |
    |------------------------------|--------------------------------------------------|
    | `ring`, `dac`, `bias`        | the figures below for each group, its line-path  |
    |                              | fits and its largest devices                     |
    | `walk_s2_per_s`              | white FM c that the model draws                  |
    | `flicker_s2`                 | flicker FM k of the ring-node path               |
    | `slow_psd_s2`                | line path's slow excess-time PSD over `sweep_hz` |
    | `fit_walk_s2_per_s`          | c and k of both paths, each fitted over the      |
    | `fit_flicker_s2`             | whole sweep (summary and relock plant)           |
    | `flicker_corner_hz`          | 2 pi^2 k / c of the fitted totals                |
    | `sweep_hz`                   | frequencies of every .noise sweep                |
    | `f0_hz`                      | frequency of the reference run                   |
    | `isf`                        | per node: `phase`, `h_s_per_c`, `rms`, `dc`      |
    | `q_max_c`                    | charge of each kick                              |
    | `line_gains_hz_per_v`        | frequency gain of each bias line                 |
    | `contributors`               | the largest devices with their path              |
    | `ref_tdc`, `buffer`          | white jitter in s rms an edge, by block and rss  |
    | `edge_stages`                | jitter, current and slope of every edge stage    |
    | `cpu_s`                      | CPU seconds of the simulators and workers        |
    """
    if workers < 2:
        raise NoiseError("the noise runs need two or more workers")
    folder = Path(folder)
    header = Path(header)
    netlists = [Path(path) for path in netlists]
    vdd = dco_sweep.header_value(header, "vdd")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    plan = kick_plan(target_hz)

    # Both ring runs start before the session takes its simulator slot, so no
    # worker is forked while this process holds one; the edge run reuses a worker.
    with ProcessPoolExecutor(min(2, workers - 1)) as pool:
        kicked_job = pool.submit(_isf_run, (header, netlists, folder / "kicked", band, fine, plan,
                                            KICK_CHARGE, plan["stop"]))
        reference_job = pool.submit(_isf_run, (header, netlists, folder / "reference", band, fine,
                                               plan, 0.0, plan["stop"]))
        channels = core_channels(netlists, core_connections(oscillator_lines()))
        with spice.Session(noise_deck(header, netlists, band, fine, channels), folder / "noise",
                           "noise") as session:
            reference = reference_job.result()
            ramp = rise_time(reference, vdd, plan["kicks"][0]) / 0.8
            edges_job = pool.submit(_edge_stage_noise, (header, netlists, folder / "edges", ramp))
            phases, levels = _bias_points(reference, vdd, before=plan["kicks"][0])
            voided, phased = set(), set()
            held, transfers = [], []
            for point in levels:
                freqs, table = _held_noise(session, point, voided)
                held.append(table)

            kicked = kicked_job.result()
            isf, f0 = _isf(kicked, reference, plan, vdd)
            bounds = _bounds(isf, phases, freqs, held, channels)
            signed = signed_devices(bounds)
            for point, table in zip(levels, held):
                noisy = [device for device in channels if device in signed
                         and device in table and np.any(table[device] > 0)]
                transfers.append(_transfers(session, point, noisy, phased))
            gains = _line_gains(kicked, reference, plan, vdd)
            probe_freqs, probe = _probe_noise(session, gains, levels[0], voided)
        edges = edges_job.result()

    if not np.array_equal(probe_freqs, freqs):
        raise NoiseError("the probe's sweep and the held nodes' differ in frequency")
    result = _combine(isf, phases, freqs, held, transfers, probe, f0, set(channels),
                      {device: bounds[device] for device in bounds if device not in signed})
    result["signed"] = sorted(signed)
    result["unsigned"] = sorted(set(bounds) - signed)
    result["f0_hz"] = f0
    result["isf"] = {node: dict(phase=list(map(float, phase)), h_s_per_c=list(map(float, h)),
                                rms=isf_figures(phase, h)[0], dc=isf_figures(phase, h)[1])
                     for node, (phase, h) in isf.items()}
    result["q_max_c"] = KICK_CHARGE
    result["line_gains_hz_per_v"] = dict(zip(LINES, map(float, gains)))
    result["voided"] = sorted(voided)
    result["phased"] = sorted(phased)
    result.update(_edge_figures(edges))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (after.ru_utime + after.ru_stime) - (used.ru_utime + used.ru_stime)
    _print(result)
    return result


def _isf(kicked, reference, plan, vdd):
    """ISF of each ring node as (phases, s/C), and the reference run's frequency."""
    period = plan["period"]
    stop = plan["kick_stop"]
    # the last kick's edges run on until the first injection starts
    quiet = plan["injections"][0] - INJECT_SETTLE - period / 4
    mine = [train[train < quiet] for train in _trains(kicked, vdd)]
    theirs = _trains(reference, vdd)
    f0 = _window_frequency(theirs, SETTLE_CYCLES * period / 2, stop)
    centers = _kick_center(plan["kicks"])
    shifts = kick_shifts(mine, theirs, centers, 1.0 / f0)
    phases = kick_phases(centers, theirs[0])
    isf = {}
    for node in NODES:
        chosen = np.array([kicked_node == node for kicked_node in plan["nodes"]])
        isf[node] = _cycle(phases[chosen], shifts[chosen] / KICK_CHARGE)
    return isf, f0


def cycle_means(time, values, rises):
    """Centre and mean of VALUES over each cycle between successive RISES."""
    time, values = measurements._waveform(time, values)
    rises = measurements._edges(rises, 2, "cycle edges")
    centres, means = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        grid = np.linspace(begin, end, 65)
        samples = np.interp(grid, time, values)
        centres.append((begin + end) / 2)
        means.append(float(np.sum(samples[1:] + samples[:-1]) / (2 * (grid.size - 1))))
    return np.array(centres), np.array(means)


def _line_gains(kicked, reference, plan, vdd):
    """Gains in Hz/V of the ring's frequency to the four line voltages.

    Each injection's frequency and line changes are taken against the
    reference run, which carries the same slow drift of the bias lines.
    The lines ripple with the ring, and the kicks have moved the kicked
    ring's phase, so each run's lines are first averaged over its own ph0
    cycles, and the reference's cycle means are read at the kicked run's
    cycle centres.
    """
    runs = []
    for data in (kicked, reference):
        lines = data[:, 1 + len(NODES):1 + len(NODES) + len(LINES)]
        if lines.shape[1] != len(LINES):
            raise NoiseError("a run holds no line voltages")
        runs.append((data[:, 0], lines, _trains(data, vdd)))

    shifts, moves = [], []
    for start in plan["injections"]:
        stop = start + INJECT_HOLD
        (time, lines, trains), (time_reference, lines_reference, trains_reference) = runs
        shifts.append(_window_frequency(trains, start, stop)
                      - _window_frequency(trains_reference, start, stop))
        rises = trains[0][(trains[0] >= start) & (trains[0] < stop)]
        margin = 2 * plan["period"]
        rises_reference = trains_reference[0][(trains_reference[0] >= start - margin)
                                              & (trains_reference[0] < stop + margin)]
        move = []
        for column in range(len(LINES)):
            centres, means = cycle_means(time, lines[:, column], rises)
            centres_reference, means_reference = cycle_means(
                time_reference, lines_reference[:, column], rises_reference)
            move.append(float(np.mean(means - np.interp(centres, centres_reference,
                                                        means_reference))))
        moves.append(move)
    moves = np.array(moves)
    if np.min(np.abs(np.diag(moves))) < LEAST_MOVE:
        raise NoiseError("an injection did not move its own bias line")
    return line_gains(shifts, moves)


def _bounds(isf, phases, freqs, held, channels):
    """{device: (walk, flicker)} of each ring-node device at the size of its currents."""
    table = np.array([isf_at(*isf[node], phases) for node in NODES])
    bounds = {}
    for device in channels:
        if not any(device in point for point in held):
            continue
        if not all(device in point for point in held):
            raise NoiseError(f"a held run lost {device}")
        levels = [node_levels(freqs, point[device]) for point in held]
        bounds[device] = magnitude_bound(table, np.column_stack([white for white, _ in levels]),
                                         np.column_stack([slow for _, slow in levels]))
    return bounds


def _ring_node_figures(device, table, freqs, held, transfers):
    """(walk, flicker) of a ring-node device from its signed currents at every bias point."""
    white = np.zeros_like(table)
    slow = np.zeros_like(table)
    for index, (point, shares) in enumerate(zip(held, transfers)):
        if device not in point:
            raise NoiseError(f"a held run lost {device}")
        node_psd = point[device]
        if device not in shares:
            if np.any(node_psd > 0):
                raise NoiseError(f"no transfer of {device} at bias point {index}")
            continue
        level_white, level_flicker = fit_white_flicker(freqs, channel_psd(node_psd,
                                                                          shares[device]))
        white[:, index] = signed_amplitudes(shares[device], level_white)
        slow[:, index] = signed_amplitudes(shares[device], level_flicker)
    return (walk_coefficient(node_sensitivity(table, white)),
            flicker_coefficient(node_sensitivity(table, slow)))


def _combine(isf, phases, freqs, held, transfers, probe, f0, ring_nodes, unsigned=None):
    """Walk, flicker and slow tables by group and path, and the largest contributors.

    RING_NODES names the devices on the ring-node path; every other device
    reaches the ring through the probe. UNSIGNED {device: (walk, flicker)}
    holds the ring-node devices taken at their bounds, without transfers.
    """
    unsigned = unsigned or {}
    table = np.array([isf_at(*isf[node], phases) for node in NODES])
    devices = sorted(set().union(*[point.keys() for point in held]) | set(probe))
    keys = ("walk_s2_per_s", "flicker_s2", "fit_walk_s2_per_s", "fit_flicker_s2",
            "line_walk_s2_per_s", "line_flicker_s2")
    groups = {name: dict({key: 0.0 for key in keys}, slow_psd_s2=np.zeros(freqs.size))
              for name in ("ring", "dac", "bias")}
    contributors = []
    for device in devices:
        group = device_group(device)
        figures = groups[group]
        if device in unsigned:
            walk, flicker = unsigned[device]
            slow = np.zeros(freqs.size)
            fit_walk, fit_flicker = walk, flicker
        elif device in ring_nodes:
            walk, flicker = _ring_node_figures(device, table, freqs, held, transfers)
            slow = np.zeros(freqs.size)
            fit_walk, fit_flicker = walk, flicker
        else:
            if device not in probe:
                raise NoiseError(f"the probe run lost {device}")
            walk, slow = line_split(freqs, probe[device], f0)
            flicker = 0.0
            fit_walk, fit_flicker = quasi_static(*fit_white_flicker(freqs, probe[device]), f0)
            figures["line_walk_s2_per_s"] += fit_walk
            figures["line_flicker_s2"] += fit_flicker
        figures["walk_s2_per_s"] += walk
        figures["flicker_s2"] += flicker
        figures["slow_psd_s2"] = figures["slow_psd_s2"] + slow
        figures["fit_walk_s2_per_s"] += fit_walk
        figures["fit_flicker_s2"] += fit_flicker
        at_rank = float(free_psd(RANK_OFFSET, walk, flicker, freqs, slow))
        contributors.append(dict(device=device, group=group,
                                 path="ring nodes" if device in ring_nodes else "lines",
                                 walk_s2_per_s=walk, flicker_s2=fit_flicker, psd_at_rank=at_rank))

    totals = {key: sum(figures[key] for figures in groups.values()) for key in keys}
    totals["slow_psd_s2"] = sum(figures["slow_psd_s2"] for figures in groups.values())
    for name, figures in groups.items():
        mine = [entry for entry in contributors if entry["group"] == name]
        figures["largest"] = max(mine, key=lambda entry: entry["psd_at_rank"])["device"]
        figures["psd_at_rank"] = float(free_psd(RANK_OFFSET, figures["walk_s2_per_s"],
                                                figures["flicker_s2"], freqs,
                                                figures["slow_psd_s2"]))
        figures["slow_psd_s2"] = figures["slow_psd_s2"].tolist()
    contributors.sort(key=lambda entry: -entry["psd_at_rank"])
    total = sum(entry["psd_at_rank"] for entry in contributors)
    for entry in contributors:
        entry["share_at_rank"] = entry["psd_at_rank"] / total if total > 0 else 0.0
    totals["slow_psd_s2"] = totals["slow_psd_s2"].tolist()
    return dict(groups, **totals, sweep_hz=freqs.tolist(),
                flicker_corner_hz=flicker_corner(totals["fit_walk_s2_per_s"],
                                                 totals["fit_flicker_s2"]),
                contributors=contributors[:CONTRIBUTORS])


def _edge_figures(edges):
    figures = {}
    for key, names in (("ref_tdc", REF_TDC), ("buffer", BUFFER)):
        block = {name: rss(jitter for _, jitter, _, _ in edges[name]) for name in names}
        block["rss"] = rss(block.values())
        figures[key] = block
    figures["edge_stages"] = {name: [dict(node=node, jitter_s=jitter, current_a=current,
                                          slope_v_per_s=slope)
                                     for node, jitter, current, slope in stages]
                              for name, stages in edges.items()}
    return figures


def _free(result, offset):
    return float(free_psd(offset, result["walk_s2_per_s"], result["flicker_s2"],
                          result["sweep_hz"], result["slow_psd_s2"]))


def _print(result):
    print("ring noise: estimates from the ISF, signed transfers, line gains and .noise sweeps "
          "at held bias points, not from a noisy simulation")
    print(f"ring_noise_f0_mhz = {result['f0_hz'] / 1e6:.3f}")
    print(f"ring_noise_kick_charge_fc = {result['q_max_c'] * 1e15:.2f}")
    for node in NODES:
        figures = result["isf"][node]
        print(f"isf_{node}: rms {figures['rms']:.4g} s/C, dc {figures['dc']:+.4g} s/C")
    print("bias-line gains (Hz/V): " + ", ".join(
        f"{line} {gain:.3e}" for line, gain in result["line_gains_hz_per_v"].items()))
    rank = f"{RANK_OFFSET / 1e6:g} MHz"
    for group in ("ring", "dac", "bias"):
        figures = result[group]
        print(f"{group}_walk_s2_per_s = {figures['walk_s2_per_s']:.4e}")
        print(f"{group}_flicker_s2 = {figures['flicker_s2']:.4e}")
        print(f"{group}_free_{RANK_OFFSET / 1e6:g}mhz_dbc = "
              f"{phase_noise_dbc(result['f0_hz'], figures['psd_at_rank']):.1f}")
        print(f"{group}: line path fitted over the sweep walk {figures['line_walk_s2_per_s']:.3e} "
              f"s2/s, flicker {figures['line_flicker_s2']:.3e} s2; largest at {rank} "
              f"{figures['largest']}")
    print(f"largest contributors at {rank} (device, group, path, share, walk s2/s, "
          "fitted flicker s2):")
    for entry in result["contributors"]:
        print(f"  {entry['device']:28s} {entry['group']:5s} {entry['path']:10s} "
              f"{entry['share_at_rank'] * 100:5.1f} % {entry['walk_s2_per_s']:.3e} "
              f"{entry['flicker_s2']:.3e}")
    if result["voided"]:
        print("noise read as none (NaN from ngspice, switch on at zero drain voltage): "
              + ", ".join(result["voided"]))
    print(f"signed transfers for {len(result['signed'])} of "
          f"{len(result['signed']) + len(result['unsigned'])} ring-node devices; the rest, whose "
          f"bounds add up to under {SIGNED_REST * 100:g} % of the walk and of the flicker, are "
          "taken at their bounds")
    if result["phased"]:
        print(f"transfers with a phase at {TRANSFER_FREQ / 1e6:g} MHz, taken at their magnitude: "
              + ", ".join(result["phased"]))
    print(f"ring_noise_walk_s2_per_s = {result['walk_s2_per_s']:.4e}")
    print(f"ring_noise_flicker_s2 = {result['flicker_s2']:.4e}")
    print(f"ring_noise_fit_walk_s2_per_s = {result['fit_walk_s2_per_s']:.4e}")
    print(f"ring_noise_fit_flicker_s2 = {result['fit_flicker_s2']:.4e}")
    print(f"ring_noise_flicker_corner_hz = {result['flicker_corner_hz']:.4e}")
    for offset in OFFSETS:
        level = phase_noise_dbc(result["f0_hz"], _free(result, offset))
        print(f"free ring at {offset / 1e6:g} MHz offset: {level:.1f} dBc/Hz")
    for key in ("ref_tdc", "buffer"):
        for name, value in result[key].items():
            print(f"{key}_{name}_jitter_fs = {value * 1e15:.2f}")
    print(f"ring_noise_cpu_s = {result['cpu_s']:.1f}")
