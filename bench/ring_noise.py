# ==============================================================================
# ring_noise.py   Device-noise estimates of the ring, DAC, bias and edges
# ==============================================================================
"""Timing noise of agrquad's ring and edge paths, estimated from sensitivities.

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
| `dac`  | dac_feed, dac_diode, legs, splitter, trims, switches, drivers |
| `bias` | every dco_bias device                                        |

Noise reaches the ring by one of two paths.

| Path        | Devices                                       | Estimate                     |
|-------------|-----------------------------------------------|------------------------------|
| ring nodes  | inverters, latches, heads, feet, band switches | ISF times held-node noise    |
| bias lines  | mirrors, base sinks, DAC, bias                 | quasi-static FM through gains |

A device on the ring-node path reaches every ring node it drives with one
sign (an inverter its output, a head or foot the outputs of its stage), so
its node currents add with the ISF of each node. A device behind the bias
lines moves heads and feet the opposite ways, so it enters through the
measured gain of the ring's frequency to the four line voltages instead.
That path holds the noise below the lines' bandwidth alone, which is what
sets the walk there, since the lines filter the noise near the ring's
harmonics.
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
NOISE_FREQS    = (1e4, 1e7)  # flicker and white points of the fit
BAND_SHARE     = 0.01        # each .noise integrates over this share of its frequency
CONTRIBUTORS   = 10          # devices listed by their share of the walk and flicker
OFFSETS        = (1e5, 1e6)  # offsets of the free ring's phase noise in the log

# Line-path devices of dco_core, by the name after "xm". The feet's mirror
# (main_ndiode, main_copy) reaches the ring nodes with one sign, so either path
# can take it: at tt the ring-node path gave 3 times the walk (it lets the
# noise near the ring's harmonics through the line) and 2 times the flicker.
DAC_PATTERN  = re.compile(r"^xm(dac_feed|dac_diode|gate_src|gate_stack|split|trim|leg|to_main|"
                          r"to_latch|dum_main|dum_latch|inv_|pass_)")
LINE_PATTERN = re.compile(r"^xm(main|latch)_(diode|copy|ndiode|base)$")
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


def node_sensitivity(isf, psd):
    """Sensitivity of excess time to one device at each bias point.

    ISF (nodes x points) in s/C and PSD (nodes x points) the one-sided PSD
    in A^2/Hz of the device's current into each node. Currents of one device
    add with one sign, so the result is sum(h sqrt(S)) over the nodes.
    """
    isf = np.asarray(isf, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if isf.ndim != 2 or isf.shape != psd.shape or isf.size == 0:
        raise NoiseError("ISF and PSD must be equal tables of nodes by bias points")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(psd))) or np.any(psd < 0):
        raise NoiseError("ISF and PSD must be finite, the PSD not negative")
    return np.sum(isf * np.sqrt(psd), axis=0)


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


def flicker_corner(walk, flicker):
    """Offset in Hz where the flicker PSD k / f^3 meets the white c / (2 pi^2 f^2)."""
    walk = measurements._positive(walk, "walk coefficient")
    if not (np.isfinite(flicker) and flicker >= 0):
        raise NoiseError("flicker coefficient must be finite and not negative")
    return float(2.0 * math.pi ** 2 * flicker / walk)


def phase_noise_dbc(f0, walk, flicker, offset):
    """Single-sideband phase noise in dBc/Hz at OFFSET of a free ring with these coefficients."""
    for value, name in ((f0, "frequency"), (offset, "offset"), (walk, "walk coefficient")):
        measurements._positive(value, name)
    if not (np.isfinite(flicker) and flicker >= 0):
        raise NoiseError("flicker coefficient must be finite and not negative")
    excess = walk / (2.0 * math.pi ** 2 * offset ** 2) + flicker / offset ** 3
    return float(10.0 * math.log10((2.0 * math.pi * f0) ** 2 * excess / 2.0))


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
    """'ring', 'dac' or 'bias' of an instance path, and whether it sits behind the bias lines."""
    parts = name.lower().split(".")
    if parts and parts[0] == "xring":
        parts = parts[1:]
    if len(parts) < 2:
        raise NoiseError(f"no group for device {name!r}")
    if parts[0] == "xbias":
        return "bias", True
    if parts[0] == "xdco":
        if DAC_PATTERN.match(parts[1]):
            return "dac", True
        return "ring", bool(LINE_PATTERN.match(parts[1]))
    raise NoiseError(f"no group for device {name!r}")


def device_noise(text, band, voided=None):
    """One-sided PSD of each device's noise at the output, from ngspice's noise summary.

    TEXT holds ngspice's 'onoise_total' lines over a band BAND wide, one
    for each device and one for each of its generators. A MOSFET reads
    'onoise_total.m.<path>.<model>', a resistor 'onoise_total_r.<path>.<body>',
    and a generator adds '.id' or '_thermal' and the like to its device,
    so a line whose name less its last field is another line's is left out.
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
    for key, value in found.items():
        cuts = [key.rfind("."), key.rfind("_")]
        if any(cut > 0 and key[:cut] in found for cut in cuts):
            continue
        parts = key.split(".")
        if len(parts) < 3:
            raise NoiseError(f"noise line of no device: {key}")
        try:
            rms_value = float(value)
        except ValueError as error:
            raise NoiseError(f"garbled noise line {key} = {value}") from error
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


def noise_deck(header, netlists, band, fine):
    """The oscillator with its ring nodes held through small noiseless resistors.

    The held voltages and the probe's line gains are set with alter. The
    probe sums the line voltages times their gains, so its noise is the
    ring's slow frequency noise in Hz.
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
    lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k noisy=0", ".end", ""]
    return "\n".join(quiet(lines))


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


def _held_noise(session, levels, voided):
    """PSD tables {device: array (freqs, nodes)} of the current into each held node."""
    commands = [f"alter vhold_{node} dc={level:.6f}" for node, level in zip(NODES, levels)]
    session.command("\n".join(commands))
    table = {}
    for frequency_index, frequency in enumerate(NOISE_FREQS):
        for node_index, node in enumerate(NODES):
            devices = noise_summary(session, node, frequency, voided)
            for name, value in devices.items():
                table.setdefault(name, np.zeros((len(NOISE_FREQS), len(NODES))))
                table[name][frequency_index, node_index] = value / HOLD_OHM ** 2
    return table


def _probe_noise(session, gains, levels, voided):
    """Slow frequency-noise PSD in Hz^2/Hz of each device, through the line gains."""
    commands = [f"alter vhold_{node} dc={level:.6f}" for node, level in zip(NODES, levels)]
    commands += [f"alter eprobe_{line} gain={gain:.6e}" for line, gain in zip(LINES, gains)]
    session.command("\n".join(commands))
    table = {}
    for index, frequency in enumerate(NOISE_FREQS):
        devices = noise_summary(session, "probe", frequency, voided)
        for name, value in devices.items():
            table.setdefault(name, np.zeros(len(NOISE_FREQS)))[index] = value
    return table


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def measure(header, netlists, folder, band, fine, target_hz, workers=3):
    """Noise figures of the ring at BAND and FINE, all estimates (see the module notes).

    TARGET_HZ, near the ring's frequency, spaces the kicks. The result holds

    | Key                          | Meaning                                          |
    |------------------------------|--------------------------------------------------|
    | `ring`, `dac`, `bias`        | `walk_s2_per_s`, `flicker_s2`, their share       |
    |                              | through the bias lines, largest devices          |
    | `walk_s2_per_s`              | c of all three groups                            |
    | `flicker_s2`                 | k of all three groups                            |
    | `flicker_corner_hz`          | 2 pi^2 k / c of the totals                       |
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
        with spice.Session(noise_deck(header, netlists, band, fine), folder / "noise",
                           "noise") as session:
            reference = reference_job.result()
            ramp = rise_time(reference, vdd, plan["kicks"][0]) / 0.8
            edges_job = pool.submit(_edge_stage_noise, (header, netlists, folder / "edges", ramp))
            phases, levels = _bias_points(reference, vdd, before=plan["kicks"][0])
            voided = set()
            held = [_held_noise(session, point, voided) for point in levels]

            kicked = kicked_job.result()
            isf, f0 = _isf(kicked, reference, plan, vdd)
            gains = _line_gains(kicked, reference, plan, vdd)
            probe = _probe_noise(session, gains, levels[0], voided)
        edges = edges_job.result()

    result = _combine(isf, phases, held, probe, f0)
    result["f0_hz"] = f0
    result["isf"] = {node: dict(phase=list(map(float, phase)), h_s_per_c=list(map(float, h)),
                                rms=isf_figures(phase, h)[0], dc=isf_figures(phase, h)[1])
                     for node, (phase, h) in isf.items()}
    result["q_max_c"] = KICK_CHARGE
    result["line_gains_hz_per_v"] = dict(zip(LINES, map(float, gains)))
    result["voided"] = sorted(voided)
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


def _combine(isf, phases, held, probe, f0):
    """Walk and flicker coefficients by group and path, and the largest contributors."""
    table = np.array([isf_at(*isf[node], phases) for node in NODES])
    devices = sorted(set().union(*[point.keys() for point in held]) | set(probe))
    groups = {name: dict(walk_s2_per_s=0.0, flicker_s2=0.0, line_walk_s2_per_s=0.0,
                         line_flicker_s2=0.0) for name in ("ring", "dac", "bias")}
    contributors = []
    for device in devices:
        group, behind_lines = device_group(device)
        if behind_lines:
            if device not in probe:
                raise NoiseError(f"the probe run lost {device}")
            walk, flicker = quasi_static(*fit_white_flicker(NOISE_FREQS, probe[device]), f0)
            groups[group]["line_walk_s2_per_s"] += walk
            groups[group]["line_flicker_s2"] += flicker
        else:
            white = np.zeros((len(NODES), len(phases)))
            slow = np.zeros((len(NODES), len(phases)))
            for index, point in enumerate(held):
                if device not in point:
                    raise NoiseError(f"a held run lost {device}")
                for node in range(len(NODES)):
                    white[node, index], slow[node, index] = fit_white_flicker(
                        NOISE_FREQS, point[device][:, node])
            walk = walk_coefficient(node_sensitivity(table, white))
            flicker = flicker_coefficient(node_sensitivity(table, slow))
        groups[group]["walk_s2_per_s"] += walk
        groups[group]["flicker_s2"] += flicker
        contributors.append(dict(device=device, group=group,
                                 path="lines" if behind_lines else "ring nodes",
                                 walk_s2_per_s=walk, flicker_s2=flicker))
    total_walk = sum(figures["walk_s2_per_s"] for figures in groups.values())
    total_flicker = sum(figures["flicker_s2"] for figures in groups.values())
    for name, figures in groups.items():
        mine = [entry for entry in contributors if entry["group"] == name]
        figures["largest_walk"] = max(mine, key=lambda entry: entry["walk_s2_per_s"])["device"]
        figures["largest_flicker"] = max(mine, key=lambda entry: entry["flicker_s2"])["device"]
    contributors.sort(key=lambda entry: -(entry["walk_s2_per_s"] / total_walk
                                          + entry["flicker_s2"] / max(total_flicker, 1e-300)))
    return dict(groups, walk_s2_per_s=total_walk, flicker_s2=total_flicker,
                flicker_corner_hz=flicker_corner(total_walk, total_flicker),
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


def _print(result):
    print("ring noise: estimates from the ISF, line gains and .noise at held bias points, "
          "not from a noisy simulation")
    print(f"ring_noise_f0_mhz = {result['f0_hz'] / 1e6:.3f}")
    print(f"ring_noise_kick_charge_fc = {result['q_max_c'] * 1e15:.2f}")
    for node in NODES:
        figures = result["isf"][node]
        print(f"isf_{node}: rms {figures['rms']:.4g} s/C, dc {figures['dc']:+.4g} s/C")
    print("bias-line gains (Hz/V): " + ", ".join(
        f"{line} {gain:.3e}" for line, gain in result["line_gains_hz_per_v"].items()))
    for group in ("ring", "dac", "bias"):
        figures = result[group]
        print(f"{group}_walk_s2_per_s = {figures['walk_s2_per_s']:.4e}")
        print(f"{group}_flicker_s2 = {figures['flicker_s2']:.4e}")
        print(f"{group}: through the bias lines walk {figures['line_walk_s2_per_s']:.3e} s2/s, "
              f"flicker {figures['line_flicker_s2']:.3e} s2; largest {figures['largest_walk']} "
              f"(walk), {figures['largest_flicker']} (flicker)")
    print("largest contributors (device, group, path, walk s2/s, flicker s2):")
    for entry in result["contributors"]:
        print(f"  {entry['device']:28s} {entry['group']:5s} {entry['path']:10s} "
              f"{entry['walk_s2_per_s']:.3e} {entry['flicker_s2']:.3e}")
    if result["voided"]:
        print("noise read as none (NaN from ngspice, switch on at zero drain voltage): "
              + ", ".join(result["voided"]))
    print(f"ring_noise_walk_s2_per_s = {result['walk_s2_per_s']:.4e}")
    print(f"ring_noise_flicker_s2 = {result['flicker_s2']:.4e}")
    print(f"ring_noise_flicker_corner_hz = {result['flicker_corner_hz']:.4e}")
    for offset in OFFSETS:
        level = phase_noise_dbc(result["f0_hz"], result["walk_s2_per_s"], result["flicker_s2"],
                                offset)
        print(f"free ring at {offset / 1e6:g} MHz offset: {level:.1f} dBc/Hz")
    for key in ("ref_tdc", "buffer"):
        for name, value in result[key].items():
            print(f"{key}_{name}_jitter_fs = {value * 1e15:.2f}")
    print(f"ring_noise_cpu_s = {result['cpu_s']:.1f}")
