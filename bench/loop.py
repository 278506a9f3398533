#!/usr/bin/env python3
# ==============================================================================
# loop.py   Closed-loop lock run on transistors
# ==============================================================================
import argparse
import itertools
import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_deck
import measure
import spice
from loop_edges import alignment_shift, edges

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "bench" / "behavioural" / "cells.spice"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
# Reference edges are counted from 0, the first after rst_n rises.
T_REF       = 10e-9
N_DIV       = 8
RELEASE     = 2e-9        # rst_n rises before the first reference edge
FIRST_EDGE  = 5e-9
START_CYCLE = 5           # the controller's aligned restart starts the ring on this edge
CLOSE_CYCLE = 6           # first reading the filter acts on, against the first divider edge
JUDGE_CYCLE = 11          # first judged cycle: the gates opened on the edge before
KEPT        = 20          # judged cycles of each transistor run
STEP        = 100e-12
STEP_CYCLE  = JUDGE_CYCLE # the step run's reference moves late from this edge on
CYCLES      = JUDGE_CYCLE + KEPT + 1
SIGN_BAND   = 2           # TDC steps off the threshold where every correction is judged
STEPS_CYCLE = 100         # time steps a DCO cycle, 52 ppm slow against 200 at 0.64 of its CPU
BEHAVIOURAL_STEPS = 800   # the behavioural TDC and ring see their inputs only at time points
# three divider edges after the restart
PRE_RUN     = FIRST_EDGE + START_CYCLE * T_REF + 38e-9
SETTLED     = 40e-9       # the ring's start transient is over this long after the restart
SWEEP       = 8           # readings of the threshold run, from the closing edge on
SWEEP_SPAN  = 1.0         # TDC steps either side of the tdc bench's threshold
LOCK_CODE   = 6           # the TDC code from which the divider counts as late

# Hold run with the lock on a carry of the fine DAC. The candidates are the
# seven unit carries and 448, the carry onto the one-unit leg that lies inside
# the lock codes' span. Each of them switches seven or eight legs.
CARRIES     = (128, 256, 384, 448, 512, 640, 768, 896)
CARRY_NS    = (5, 6, 7, 8)
CARRY_SHARE = 0.5         # lock this far up the carry's step
CARRY_RETRY = 0.01        # a nearest lock further off measures the next band of each N too
CARRY_LIMIT = 0.03        # largest reference offset that may put the lock on the carry
BAND_UNIT   = 0.0556      # a band unit's share of the ring's capacitance, the dco sweep's guess
# the carry's pre-run: its start transient, then four divider edges
CARRY_FREE  = FIRST_EDGE + START_CYCLE * T_REF + SETTLED + 35e-9

RING_PH0 = "xana.xring.ph0"
SAVED = (["ref_in", "clk_ref", "div_rt"] + [f"clk_out{phase}" for phase in range(4)]
         + [RING_PH0])
FINE_PINS = [f"fine{bit}" for bit in range(10)]
TDC_PINS = [f"tdc_q{bit}" for bit in range(12)] + ["tdc_sign"]


def corrected_fine(div_edges, n, target, kdco, fine, codes=1024):
    """Preset fine code moved by the frequency error of the free-running ring.

    The block runs judge frequency a few cycles after the clamp and at
    coarser steps than the loop, so the code they give can sit several
    codes off. A straight line through the divider edges given, free
    running at code FINE, gives the ring's own frequency under the loop's
    load and step. Returns (code, frequency at that code in Hz).
    """
    if not (kdco > 0 and target > 0 and n > 0 and 0 <= fine < codes):
        raise measure.MeasureError("preset correction needs a positive gain and a code in range")
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.ndim != 1 or div_edges.size < 3:
        raise measure.MeasureError("need three divider edges of the free-running ring")
    found = n * measure.frequency(div_edges)
    code = int(np.clip(np.round(fine + (target - found) / kdco), 0, codes - 1))
    return code, float(found + (code - fine) * kdco)


def loop_figures(found, period):
    """Lock wander of div_rt and the worst TIE over the reference edges given.

    FOUND holds the judged reference edges (ref_in), div_rt and the output
    edges.
    """
    reference = found["ref_in"]
    wander = measure.wander_pp(reference, found["div_rt"], reference.size)
    ties = []
    for phase in range(4):
        clock = found[f"clk_out{phase}"]
        if clock.size == 0 or clock[0] > reference[0]:
            raise measure.MeasureError(f"clk_out{phase} is not running from the first "
                                       "judged reference edge")
        ties.append(measure.tie_pp(clock[(clock >= reference[0]) & (clock <= reference[-1])],
                                   period))
    return wander, max(ties)


def divider_latency(ph0_edges, div_edges):
    """Median time from the last ph0 rising edge before each divider edge to that edge."""
    ph0_edges = np.asarray(ph0_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ph0_edges.ndim != 1 or div_edges.ndim != 1 or div_edges.size < 1 or ph0_edges.size < 2:
        raise measure.MeasureError("need ring and divider edges")
    before = np.searchsorted(ph0_edges, div_edges) - 1
    if np.any(before < 0):
        raise measure.MeasureError("a divider edge comes before any ring edge")
    return float(np.median(div_edges - ph0_edges[before]))


def count_errors(ph0_edges, div_edges, n):
    """Divider cycles that do not hold exactly N ring cycles, and the cycles judged.

    Each pair of successive divider edges must enclose N rising ph0 edges,
    counted from the first divider edge, which it includes.
    """
    ph0_edges = np.asarray(ph0_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.ndim != 1 or div_edges.size < 2 or np.any(np.diff(div_edges) <= 0):
        raise measure.MeasureError("need a rising train of two or more divider edges")
    if ph0_edges.ndim != 1 or ph0_edges.size == 0 or ph0_edges[0] > div_edges[0] \
            or ph0_edges[-1] < div_edges[-1]:
        raise measure.MeasureError("ring edges do not span the divider edges")
    counts = np.diff(np.searchsorted(ph0_edges, div_edges))
    return int(np.count_nonzero(counts != n)), int(counts.size)


def sign_errors(errors, lsb, band=SIGN_BAND):
    """Corrections of the wrong sign, and the corrections judged.

    ERRORS holds the phase error (divider edge after the reference, less
    the TDC threshold) of successive reference cycles. The code of cycle k
    governs the period that ends at cycle k+2. Every cycle more than BAND
    TDC steps off the threshold is judged: that period must move the error
    back toward it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("need three or more finite phase errors")
    if not (np.isfinite(lsb) and lsb > 0):
        raise measure.MeasureError("the TDC step must be positive")
    judged = np.flatnonzero(np.abs(errors[:-2]) > band * lsb)
    moves = errors[judged + 2] - errors[judged + 1]
    wrong = np.sign(moves) == np.sign(errors[judged])
    return int(np.count_nonzero(wrong)), int(judged.size)


def fine_codes(time, pins, vdd, instants):
    """Fine code on the pins (columns fine0 first) at each of INSTANTS."""
    time = np.asarray(time, dtype=float)
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 2 or pins.shape != (time.size, 10):
        raise measure.MeasureError("need the ten fine pins against time")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise measure.MeasureError("an instant lies outside the run")
    codes = np.zeros(instants.size, dtype=int)
    for bit in range(10):
        level = np.interp(instants, time, pins[:, bit])
        if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
            raise measure.MeasureError(f"fine{bit} is between levels at a sampling instant")
        codes += (level > vdd / 2).astype(int) << bit
    return codes


def tdc_readings(time, pins, vdd, instants):
    """TDC code at each of INSTANTS from its pins (columns tdc_q0 first, then tdc_sign).

    A code within the range counts the ones of the thermometer, and beyond
    it the sign reads 0 (divider early) or 12 (late), as the controller does.
    """
    time = np.asarray(time, dtype=float)
    pins = np.asarray(pins, dtype=float)
    if pins.ndim != 2 or pins.shape != (time.size, len(TDC_PINS)):
        raise measure.MeasureError("need the twelve TDC bits and the sign against time")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise measure.MeasureError("an instant lies outside the run")
    levels = np.column_stack([np.interp(instants, time, pins[:, column])
                              for column in range(pins.shape[1])])
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        raise measure.MeasureError("a TDC output is between levels at a sampling instant")
    high = levels > vdd / 2
    readings = []
    for bits in high:
        ones = int(np.count_nonzero(bits[:12]))
        if not np.all(bits[:ones]):
            raise measure.MeasureError("the TDC gave a code that is not a thermometer code")
        readings.append(ones if 0 < ones < 12 else 12 * int(bits[12]))
    return np.array(readings)


def loop_threshold(errors, readings, lock=LOCK_CODE):
    """Phase error at which the TDC turns from LOCK - 1 to LOCK, from readings either side.

    The midpoint between the latest error read below LOCK and the earliest
    read at or above it is taken.
    """
    errors = np.asarray(errors, dtype=float)
    readings = np.asarray(readings)
    if errors.ndim != 1 or errors.shape != readings.shape or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("need one finite phase error for each TDC reading")
    early, late = errors[readings < lock], errors[readings >= lock]
    if early.size == 0 or late.size == 0:
        raise measure.MeasureError("the TDC readings lie on one side of the threshold")
    if early.max() >= late.min():
        raise measure.MeasureError("the TDC read late at an error below one it read early")
    return float((early.max() + late.min()) / 2)


def spice_lines(text):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def count_mosfets(paths, top="agrquad_analog"):
    """MOSFETs under TOP in the SPICE files PATHS, through the hierarchy."""
    cells, current = {}, None
    for path in paths:
        for line in spice_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head.startswith("x"):
                # the master is the last word before the first parameter
                bare = re.sub(r"'[^']*'|\{[^}]*\}", "''", line).split()
                nodes = list(itertools.takewhile(lambda word: "=" not in word, bare[1:]))
                cells[current].append(nodes[-1].lower())

    def count(cell, depth):
        if depth > 20:
            raise ValueError(f"hierarchy too deep at {cell}")
        total = 0
        for master in cells[cell]:
            if master.startswith("sky130_fd_pr__"):
                total += "fet" in master
            elif master in cells:
                total += count(master, depth + 1)
            else:
                raise ValueError(f"{cell} instantiates unknown {master}")
        return total

    if top.lower() not in cells:
        raise ValueError(f"no subckt {top}")
    return count(top.lower(), 0)


def moved_curve(blocks):
    """Fine curve of the preset band, moved to run at F_PRESET at the preset code."""
    curve = np.asarray(blocks["curve_hz"], dtype=float)
    return curve + blocks["f_preset"] - np.interp(blocks["fine"], blocks["curve_codes"], curve)


def dco_table(blocks):
    """The moved fine curve over every code."""
    import loop_model

    return np.interp(np.arange(loop_model.FINE_CODES), blocks["curve_codes"], moved_curve(blocks))


def filter_state(readings, codes, parameters):
    """The controller's state before the last of READINGS, replayed.

    The state is its integrator, residue and count of readings beyond range
    (loop_model.half_codes).

    READINGS are the TDC codes (0 to 12, the sign beyond the range) from the
    closing edge on, and CODES the fine codes on the pins in the periods
    that follow each but the last. The filter leaves the preset code with no
    fraction at closure, and every replayed code must match the pins.
    """
    import loop_model

    readings = np.asarray(readings)
    codes = np.asarray(codes)
    if readings.ndim != 1 or readings.size < 1 or codes.shape != (readings.size - 1,):
        raise measure.MeasureError("need one fine code for each TDC reading but the last")
    gains = (parameters["KP_MANT"], parameters["KP_SHIFT"], parameters["KI_MANT"],
             parameters["KI_SHIFT"])
    integrator, residue, beyond = parameters["FINE"] << loop_model.FRACTION, 0, 0
    for index, (reading, code) in enumerate(zip(readings[:-1], codes)):
        if not 0 <= reading <= loop_model.TOP_CODE:
            raise measure.MeasureError(f"TDC reading {reading} out of range")
        sign = int(reading == loop_model.TOP_CODE)
        error2 = loop_model.half_codes(int(reading), sign, beyond)
        beyond = loop_model.beyond_run(beyond, int(reading), sign)
        fine, integrator, residue = loop_model.filter_step(integrator, error2, gains, residue)
        if fine != code:
            raise measure.MeasureError(f"reading {index} gives fine code {fine}, the pins "
                                       f"show {code}")
    return integrator, residue, beyond


def _step_inputs(errors, parameters, state):
    """Checked error sequence, the controller's gains and its filter state."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("phase error sequence too short for the step window")
    gains = (parameters["KP_MANT"], parameters["KP_SHIFT"], parameters["KI_MANT"],
             parameters["KI_SHIFT"])
    integrator, residue, beyond = state if state is not None else (None, 0, 0)
    return errors, gains, integrator, residue, beyond


def model_error(errors, fine_start, blocks, parameters, state=None):
    """RMS difference of model and transistor phase error after the step, as a share of it.

    ERRORS holds the phase error less the TDC threshold from the cycle
    before the step on. The model starts from that error with FINE_START,
    the code on the pins in the period that follows, and STATE, the
    filter's integrator and residue (by default FINE_START with no fraction),
    and carries the ring's measured lag.
    """
    import loop_model

    errors, gains, integrator, residue, beyond = _step_inputs(errors, parameters, state)
    run = loop_model.simulate(gains, N_DIV, blocks["lsb"], dco_table(blocks), errors.size,
                              t_ref_s=T_REF, start_error_s=errors[0], fine_start=int(fine_start),
                              step_s=STEP, step_cycle=1, dco_tau_s=blocks["tau_s"],
                              integrator_start=integrator, residue_start=residue,
                          beyond_start=beyond)
    return measure.rms_share_pct(run.error_s[1:], errors[1:], STEP), run.error_s


def bandwidth_model_error(errors, fine_start, blocks, parameters, state=None):
    """model_error() for the noise model's recurrence, with its noise off.

    The loop bench measures no device noise, so this checks the recurrence
    that the model bench modulates, step for step, against the same
    transistor step.
    """
    import loop_model
    import noise_model

    errors, gains, integrator, residue, beyond = _step_inputs(errors, parameters, state)
    moves = np.where(np.arange(errors.size) >= 1, STEP, 0.0)
    run = noise_model.run(gains, N_DIV, blocks["lsb"], dco_table(blocks), errors.size,
                          t_ref_s=T_REF, start_error_s=errors[0], fine_start=int(fine_start),
                          reference_s=moves, dco_tau_s=blocks["tau_s"],
                          integrator_start=integrator, residue_start=residue,
                          beyond_start=beyond)
    return measure.rms_share_pct(run.reading_s[1:], errors[1:], STEP)


def behavioural_fit(settling, settling_step, transistor, transistor_step, count=KEPT, before=3):
    """RMS difference of two step responses, in % of STEP.

    Each sequence of phase errors is taken from its own step cycle for COUNT
    cycles, less its mean over the BEFORE cycles ahead of the step, so that
    where the step lands in the dither of the lock matters less.
    """
    responses = []
    for errors, step in ((settling, settling_step), (transistor, transistor_step)):
        errors = np.asarray(errors, dtype=float)
        if errors.ndim != 1 or not before <= step <= errors.size - count \
                or not np.all(np.isfinite(errors)):
            raise measure.MeasureError("a step response is too short or not finite")
        responses.append(errors[step:step + count] - np.mean(errors[step - before:step]))
    return measure.rms_share_pct(responses[0], responses[1], STEP)


# ------------------------------------------------------------------------------
# Block measurements at the corner
# ------------------------------------------------------------------------------
def _dco_blocks(task):
    import dco_sweep

    header, netlists, folder, target = task
    band, fine, kdco, f_lo, f_hi, (codes, curve) = dco_sweep.preset_for(
        header, netlists, folder, target)
    return dict(band=band, fine=fine, kdco=kdco, f_lo=f_lo, f_hi=f_hi, curve_codes=codes,
                curve_hz=curve)


def _tdc_blocks(task):
    import tdc_char

    header, netlists, folder = task
    lsb, offset = tdc_char.measure_lsb(header, netlists, folder)
    return dict(lsb=lsb, offset=offset)


def _settle(task):
    """Settling run on the behavioural ring; its figures and what it printed."""
    import contextlib
    import io

    import loop_settle

    folder, header, netlist, blocks, parameters, vvp, vdd, cells, steps = task
    printed = io.StringIO()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with contextlib.redirect_stdout(printed):
        figures = loop_settle.settling_run(folder, header, netlist, blocks, parameters, vvp, vdd,
                                           analog=cells, steps=steps)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures, printed.getvalue(), used


def _lag(task):
    import dco_step

    header, netlists, folder, band, fine = task
    return dco_step.lag(header, netlists, folder, band, fine)


def measure_blocks(header, netlists, folder):
    """DCO codes, gain and fine curve near 800 MHz, and the TDC step, side by side."""
    target = N_DIV / T_REF
    folder = Path(folder)
    with ProcessPoolExecutor(2) as pool:
        dco = pool.submit(_dco_blocks, (header, netlists, folder / "dco", target))
        tdc = pool.submit(_tdc_blocks, (header, netlists, folder / "tdc"))
        blocks = dict(dco.result(), **tdc.result())
    # the preset code is the lock code rounded, so it runs within half a step of the target
    blocks.update(target=target, f_preset=target)
    return blocks


def controller_parameters(blocks):
    import loop_model

    gain = loop_model.loop_gain(N_DIV, blocks["kdco"], blocks["target"], blocks["lsb"])
    kp_mant, kp_shift, ki_mant, ki_shift = loop_model.gains(gain)
    # The decks start from the operating point, where the bias has already
    # settled, so the cold start skips its bias wait.
    return dict(PRESET=1, N_SEL=N_DIV - 5, BAND=blocks["band"], FINE=blocks["fine"],
                KP_MANT=kp_mant, KP_SHIFT=kp_shift, KI_MANT=ki_mant, KI_SHIFT=ki_shift,
                LOCK_POINT=6, BIAS_CYCLES=0), gain


# ------------------------------------------------------------------------------
# Carry run plan
# ------------------------------------------------------------------------------
def worst_carry(dnl):
    """The carry of {code: DNL in LSB} with the largest step, 1 + DNL, the lower code on a tie."""
    if not dnl:
        raise measure.MeasureError("no carry to choose from")
    for code, value in dnl.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"carry {code} has no finite DNL")
    return max(sorted(dnl), key=lambda code: dnl[code])


def band_guesses(frequency_hz, band, bands=32):
    """Ring frequency at one code in every band, from FREQUENCY_HZ measured in BAND.

    Each band unit adds BAND_UNIT of the ring's capacitance, as the dco
    sweep's first guess has it.
    """
    if not (np.isfinite(frequency_hz) and frequency_hz > 0 and 0 <= band < bands):
        raise measure.MeasureError("band guesses need a positive frequency and a band in range")
    units = np.arange(bands)
    return frequency_hz * (1.0 + BAND_UNIT * band) / (1.0 + BAND_UNIT * units)


def lock_offset(frequency_hz, n, period=T_REF):
    """Share by which FREQUENCY_HZ runs above N times the reference."""
    return frequency_hz * period / n - 1.0


def nearest_bands(guesses_hz, ns=CARRY_NS):
    """(N, band) pairs, for each N the band whose guess lies nearest N times the reference."""
    guesses_hz = np.asarray(guesses_hz, dtype=float)
    return [(n, int(np.argmin(np.abs(np.log1p(lock_offset(guesses_hz, n)))))) for n in ns]


def next_bands(measured, bands=32):
    """For each measured (N, band, Hz), the neighbouring band on the side of the target."""
    pairs = []
    for n, band, frequency in measured:
        # a higher band holds more capacitance and runs slower
        other = band + 1 if lock_offset(frequency, n) > 0 else band - 1
        if 0 <= other < bands and (n, other) not in [(m, b) for m, b, _ in measured]:
            pairs.append((n, other))
    return pairs


def nearest_lock(measured):
    """The (N, band, Hz) of MEASURED whose frequency needs the smallest reference offset."""
    if not measured:
        raise measure.MeasureError("no band measured for the carry run")
    return min(measured, key=lambda item: (abs(lock_offset(item[2], item[0])), item[0], item[1]))


def carry_reference(below_hz, step_hz, n, share=CARRY_SHARE, limit=CARRY_LIMIT):
    """Reference period that locks N ring cycles SHARE up the step from BELOW_HZ, and its offset.

    The offset is the reference frequency's share above 1 / T_REF, and it
    must stay within LIMIT.
    """
    if not (np.isfinite(below_hz) and below_hz > 0 and np.isfinite(step_hz) and step_hz > 0):
        raise measure.MeasureError("the carry needs a positive frequency and step")
    if not 0 < share < 1:
        raise measure.MeasureError("the lock must lie inside the carry's step")
    period = n / (below_hz + share * step_hz)
    offset = T_REF / period - 1.0
    if abs(offset) > limit:
        raise measure.MeasureError(f"the carry needs the reference {offset * 100:+.2f} % off, "
                                   f"beyond {limit * 100:g} %")
    return period, offset


def carry_crossings(codes, carry):
    """Changes of the fine code in CODES that cross from below CARRY to it or above, or back."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2:
        raise measure.MeasureError("need two or more fine codes")
    above = codes >= carry
    return int(np.count_nonzero(above[1:] != above[:-1]))


def measure_carry(header, netlists, folder, blocks):
    """Carry, N, band and step of the carry run, measured at the corner.

    The carry with the larger step at the preset band is taken. Its lower
    code is run in the band of each N that the capacitance guess puts
    nearest, and in the next band of each if none lies within CARRY_RETRY.
    """
    import dco_step
    import dco_sweep

    folder = Path(folder)
    codes = sorted({0, dco_sweep.CODES - 1} | {code + shift for code in CARRIES
                                                 for shift in (-1, 0)})

    def dnl_at(band):
        currents = dco_step.dac_currents(header, netlists, folder / "dnl", band, codes)
        steps, _ = dco_step.carry_dnl(codes, currents)
        return {code: steps[code - 1] for code in CARRIES}

    dnl = dnl_at(blocks["band"])
    carry = worst_carry(dnl)
    curve_codes, curve_hz = blocks["curve_codes"], blocks["curve_hz"]
    below = float(np.interp(carry - 1, curve_codes, curve_hz))
    slope = float(np.interp(carry - 1, curve_codes, np.gradient(curve_hz, curve_codes)))
    guesses = band_guesses(below, blocks["band"])

    measured = []
    pairs = nearest_bands(guesses)
    for attempt in range(2):
        bands = sorted({band for _, band in pairs})
        jobs = [(band, carry - 1, float(guesses[band]), None, None) for band in bands]
        found = dict(zip(bands, dco_sweep.ring_frequencies(header, netlists,
                                                            folder / f"search{attempt}", jobs)))
        measured += [(n, band, float(found[band])) for n, band in pairs]
        n, _, frequency = nearest_lock(measured)
        if abs(lock_offset(frequency, n)) <= CARRY_RETRY:
            break
        pairs = next_bands(measured)
        if not pairs:
            break
    n, band, frequency = nearest_lock(measured)

    at_band = dnl if band == blocks["band"] else dnl_at(band)
    # the fine range is a share of the band's frequency, so the gain scales with it
    kdco = slope * frequency / below
    return dict(carry=carry, n=n, band=band, below_hz=frequency, kdco=kdco,
                dnl=at_band[carry], preset_dnl=dnl, step_hz=kdco * (1.0 + at_band[carry]),
                searched=measured)


def behavioural_carry(blocks):
    """Carry plan on the behavioural ring: no DAC errors, N_DIV, the carry nearest the preset."""
    carry = min(CARRIES, key=lambda code: abs(code - blocks["fine"]))
    curve_codes, curve_hz = blocks["curve_codes"], blocks["curve_hz"]
    below = float(np.interp(carry - 1, curve_codes, moved_curve(blocks)))
    kdco = float(np.interp(carry - 1, curve_codes, np.gradient(curve_hz, curve_codes)))
    return dict(carry=carry, n=N_DIV, band=blocks["band"], below_hz=below, kdco=kdco, dnl=0.0,
                preset_dnl={}, step_hz=kdco, searched=[])


def carry_parameters(parameters, plan, lsb):
    """Controller settings of the carry run: its N, band, the carry's lower code and its gains."""
    import loop_model

    lock = plan["below_hz"] + CARRY_SHARE * plan["step_hz"]
    gain = loop_model.loop_gain(plan["n"], plan["kdco"], lock, lsb)
    kp_mant, kp_shift, ki_mant, ki_shift = loop_model.gains(gain)
    return dict(parameters, N_SEL=plan["n"] - 5, BAND=plan["band"], FINE=plan["carry"] - 1,
                KP_MANT=kp_mant, KP_SHIFT=kp_shift, KI_MANT=ki_mant, KI_SHIFT=ki_shift), gain


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_loop(task):
    """One closed-loop deck; TASK as a pool passes it. Returns the data file and CPU seconds.

    MOVES holds the (cycle, delay) steps of the reference, and PINS the
    pins saved after the nodes of SAVED. A thirteenth item gives the
    reference period, T_REF by default.
    """
    folder, includes, vvp, moves, stop, name, ic, parameters, vdd, target, steps, pins = task[:12]
    period = task[12] if len(task) > 12 else T_REF
    ref = loop_deck.reference_pwl(FIRST_EDGE, int(stop / period) + 2, period=period, steps=moves)
    step_max = 1.0 / (target * steps)
    text = loop_deck.deck(f"agrquad closed loop, {name}", includes, vvp, ref, RELEASE, stop,
                          step_max, ic=ic, save=SAVED + list(pins), data=f"{name}.dat",
                          levels=loop_deck.reset_levels(parameters), vdd=vdd)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, name)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return str(Path(folder) / f"{name}.dat"), used


def read_run(path, vdd, pins=FINE_PINS):
    """Edges of every saved node and the PINS against time of one run."""
    data = spice.read_columns(path)
    if data.shape[1] != 1 + len(SAVED) + len(pins):
        raise spice.SpiceError(f"{path}: expected {1 + len(SAVED) + len(pins)} columns")
    found = edges(data[:, :1 + len(SAVED)], SAVED, vdd / 2)
    return found, data[:, 0], data[:, 1 + len(SAVED):]


def judged(found, time, pins, blocks, vdd, first, n=N_DIV, period=T_REF):
    """Phase errors, codes and divider counts of a run.

    The errors are those of every reference edge less the TDC's threshold
    in the loop, the codes those of the periods from the one that ends at
    edge FIRST, and the counts those of the divider cycles from edge FIRST
    on, each of N ring cycles. PERIOD is the run's reference period.
    """
    reference = found["clk_ref"]
    if reference.size < first + 3:
        raise measure.MeasureError(f"only {reference.size} reference edges, "
                                   f"{first + 3} needed")
    errors = measure.edge_offsets(reference, found["div_rt"]) - blocks["loop_offset"]
    # each code is read midway through the period it governs, from the period
    # that ends at FIRST on
    middles = reference[first - 1:] + period / 2
    middles = middles[middles < time[-1]]
    codes = fine_codes(time, pins, vdd, middles)
    divider = found["div_rt"]
    divider = divider[(divider >= reference[first] - period / 2)]
    return errors, codes, count_errors(found[RING_PH0], divider, n)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="behavioural analog cells fitted to this corner's blocks")
    args = parser.parse_args()
    spice.set_chain()

    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    started = time.time()

    blocks = measure_blocks(header, [netlist], folder / "blocks")
    parameters, gain = controller_parameters(blocks)
    free = loop_deck.compile_controller(folder / "preset", loop_deck.zero_gains(parameters))
    print(f"preset_band = {blocks['band']}")
    print(f"preset_fine = {blocks['fine']}")
    print(f"kdco_khz = {blocks['kdco'] / 1e3:.3f}")
    print(f"tdc_lsb_ps = {blocks['lsb'] * 1e12:.2f}")
    print(f"loop_gain = {gain:.4f}")

    analog = [str(header), str(netlist)]
    if args.behavioural:
        fitted = folder / "behavioural.spice"
        fitted.write_text(f".param beh_f_lo={blocks['f_lo']:.6e} beh_f_hi={blocks['f_hi']:.6e}\n"
                          f".param beh_lsb={blocks['lsb']:.4e} beh_n={N_DIV} beh_tq=120p\n")
        analog = [str(header), str(fitted), str(BEHAVIOURAL)]
    # every run starts from the operating point with the ring clamped, the
    # state that a clamp of any length leaves (doc/failures/dco_plate_restart.rst)
    ic = None
    target = blocks["target"]
    steps = BEHAVIOURAL_STEPS if args.behavioural else STEPS_CYCLE

    # The pre-run goes through the aligned restart with zero gains, so the ring
    # runs free at the preset code, beside the ring's lag at that code. Its
    # first divider edges place the reference in the later runs, and its
    # frequency gives a first correction of the preset code. Both start
    # before the carry search, which needs neither.
    import loop_settle

    with ProcessPoolExecutor(3) as pool:
        lag = None if args.behavioural else pool.submit(
            _lag, (header, [netlist], folder / "lag", blocks["band"], blocks["fine"]))
        prerun = pool.submit(run_loop, (str(folder), analog, str(free), (), PRE_RUN, "prerun", ic,
                                        dict(parameters), vdd, target, steps, FINE_PINS))

        # The hold run sits on the carry of the fine DAC with the larger step,
        # at the N and band that bring its lock code nearest, and its reference
        # moves by the small offset that puts the lock a half step up the carry.
        plan = behavioural_carry(blocks) if args.behavioural else \
            measure_carry(header, [netlist], folder / "carry", blocks)
        for code, value in sorted(plan["preset_dnl"].items()):
            print(f"carry {code} at the preset band: DNL {value:+.3f} LSB")
        for n, band, found_hz in plan["searched"]:
            print(f"carry search: N = {n}, band {band}, fine {plan['carry'] - 1} runs at "
                  f"{found_hz / 1e6:.3f} MHz, {lock_offset(found_hz, n) * 100:+.2f} % off")
        carried, carry_gain = carry_parameters(parameters, plan, blocks["lsb"])
        carry_period, carry_offset = carry_reference(plan["below_hz"], plan["step_hz"],
                                                     plan["n"])
        carry_free = loop_deck.compile_controller(folder / "carry_free",
                                                  loop_deck.zero_gains(carried))
        print(f"carry_code = {plan['carry']}")
        print(f"carry_n = {plan['n']}")
        print(f"carry_band = {plan['band']}")
        print(f"carry_dnl_lsb = {plan['dnl']:.3f}")
        print(f"carry_loop_gain = {carry_gain:.4f}")

        # the carry's pre-run runs free long enough to give the ring's own
        # frequency at the carry's lower code after its start
        carry_target = plan["n"] / carry_period
        carry_pre = pool.submit(run_loop, (str(folder), analog, str(carry_free), (), CARRY_FREE,
                                           "carry_prerun", ic, dict(carried), vdd, carry_target,
                                           steps, FINE_PINS, carry_period))
        path, used = prerun.result()
        print(f"prerun_cpu_min = {used / 60:.1f}")
        found, _, _ = read_run(path, vdd)
        restart = found["clk_ref"][START_CYCLE]
        divider = found["div_rt"][found["div_rt"] > restart]
        blocks["restart_offset_s"] = alignment_shift(found["clk_ref"], divider, START_CYCLE,
                                                     CLOSE_CYCLE, blocks["offset"])
        print(f"restart_offset_ps = {blocks['restart_offset_s'] * 1e12:.1f}")
        print(f"prerun_mhz = {N_DIV * measure.frequency(divider) / 1e6:.3f}")
        first, expected = corrected_fine(divider, N_DIV, target, blocks["kdco"], blocks["fine"])
        freed = dict(parameters, FINE=first)
        if first != blocks["fine"]:
            free = loop_deck.compile_controller(folder / "free", loop_deck.zero_gains(freed))

        # In the loop, where the retimer drives div_rt, the TDC can turn from
        # code 5 to 6 at another phase error than on the tdc bench. The
        # threshold run repeats the pre-run, longer and at the first corrected
        # code, with every reference edge from the closing one placed at its
        # own error about the tdc bench's threshold, and reads the TDC at each
        # (doc/failures/loop_tdc_threshold.rst).
        references = restart + T_REF * (np.arange(CLOSE_CYCLE + SWEEP) - START_CYCLE)
        wanted = blocks["offset"] + blocks["lsb"] * np.linspace(-SWEEP_SPAN, SWEEP_SPAN, SWEEP)
        scale = N_DIV * measure.frequency(divider) / expected
        placed = [alignment_shift(references, divider, START_CYCLE, CLOSE_CYCLE + index, error,
                                  scale) for index, error in enumerate(wanted)]
        sweep = [(CLOSE_CYCLE + index, delay - (placed[index - 1] if index else 0.0))
                 for index, delay in enumerate(placed)]
        stop = FIRST_EDGE + (CLOSE_CYCLE + SWEEP - 0.5) * T_REF + placed[-1] + 1e-9
        path, used = pool.submit(run_loop, (str(folder), analog, str(free), sweep, stop,
                                            "threshold", ic, freed, vdd, target, steps,
                                            TDC_PINS)).result()
        print(f"threshold_cpu_min = {used / 60:.1f}")
        swept, moments, pins = read_run(path, vdd, TDC_PINS)
        edges_read = swept["clk_ref"][CLOSE_CYCLE:CLOSE_CYCLE + SWEEP]
        if edges_read.size != SWEEP:
            raise measure.MeasureError(f"the threshold run holds {edges_read.size} of its "
                                       f"{SWEEP} reference edges")
        readings = tdc_readings(moments, pins, vdd, edges_read + T_REF / 2)
        swept_errors = measure.edge_offsets(edges_read, swept["div_rt"]) - blocks["offset"]
        blocks["loop_offset"] = blocks["offset"] + loop_threshold(swept_errors, readings)
        print(f"loop_threshold_ps = {(blocks['loop_offset'] - blocks['offset']) * 1e12:.1f}")

        # The ring's frequency in the threshold run, once its start is over,
        # corrects the code again. The first correction can cross a carry of
        # the fine DAC, whose step differs from the mean gain.
        restarted = swept["div_rt"][swept["div_rt"] > restart]
        running = restarted[restarted > restart + SETTLED]
        ring = N_DIV * measure.frequency(running)
        fine, blocks["f_preset"] = corrected_fine(running, N_DIV, target, blocks["kdco"], first)
        blocks["div_latency_s"] = divider_latency(swept[RING_PH0], running)
        blocks["fine"] = parameters["FINE"] = fine
        vvp = loop_deck.compile_controller(folder, parameters)
        blocks["tau_s"], blocks["dco_settle_s"] = lag.result() if lag else (
            blocks.get("tau_s", 0.0), 0.0)
        print(f"free_fine = {first}")
        print(f"free_mhz = {ring / 1e6:.3f}")
        print(f"loop_fine = {fine}")
        print(f"dco_tau_ns = {blocks['tau_s'] * 1e9:.3f}")
        print(f"dco_settle_ns = {blocks['dco_settle_s'] * 1e9:.3f}")
        print(f"divider_latency_ps = {blocks['div_latency_s'] * 1e12:.1f}")

        # Hold and step runs from the same restart, beside the settling run on
        # the behavioural ring. The first divider edge of the threshold run,
        # stretched to the corrected code, gives the reference move after the
        # starting edge that closes the loop on the TDC's threshold.
        shift = alignment_shift(references, restarted, START_CYCLE, CLOSE_CYCLE,
                                blocks["loop_offset"], ring / blocks["f_preset"])
        (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
        print(f"reference_move_ps = {shift * 1e12:.1f}")
        settle_cells = analog[1:] if args.behavioural else None
        # the behavioural ring runs where the transistor ring ran in the pre-run
        fitted_blocks = dict(blocks, curve_hz=[float(value) for value in moved_curve(blocks)])
        # the behavioural TDC needs the finer steps in the settling run too
        settle_steps = BEHAVIOURAL_STEPS if args.behavioural else loop_settle.STEPS_CYCLE
        settling = pool.submit(_settle, (folder / "settle", header, netlist, fitted_blocks,
                                         dict(parameters), vvp, vdd, settle_cells, settle_steps))
        runs = {}
        stop = FIRST_EDGE + shift + (CYCLES - 1) * T_REF + 2e-9
        runs["step"] = pool.submit(run_loop, (str(folder), analog, str(vvp),
                                              [(CLOSE_CYCLE, shift), (STEP_CYCLE, STEP)], stop,
                                              "step", ic, parameters, vdd, target, steps,
                                              FINE_PINS + TDC_PINS))

        # The carry's reference comes from its pre-run's frequency once the
        # start is over. Its divider edges, taken from that run's starting edge
        # to the hold run's, place the closing edge on the loop's threshold,
        # which the threshold run above measured at N_DIV: the TDC sees only
        # the retimer's edge, whatever the ring's speed.
        path, used = carry_pre.result()
        print(f"carry_prerun_cpu_min = {used / 60:.1f}")
        found, _, _ = read_run(path, vdd)
        restart = found["clk_ref"][START_CYCLE]
        running = found["div_rt"][found["div_rt"] > restart]
        free_hz = plan["n"] * measure.frequency(running[running > restart + SETTLED])
        carry_period, carry_offset = carry_reference(free_hz, plan["step_hz"], plan["n"])
        carry_vvp = loop_deck.compile_controller(folder / "carry", carried)
        start = FIRST_EDGE + START_CYCLE * carry_period
        placed = start + carry_period * (np.arange(CLOSE_CYCLE + 1) - START_CYCLE)
        carry_shift = alignment_shift(placed, running - restart + start, START_CYCLE,
                                      CLOSE_CYCLE, blocks["loop_offset"])
        # two ring periods past the last divider edge, so that the count holds it at N = 5
        carry_stop = FIRST_EDGE + carry_shift + (CYCLES - 1) * carry_period + 2e-9 \
            + 2 * carry_period / plan["n"]
        runs["carry"] = pool.submit(run_loop, (str(folder), analog, str(carry_vvp),
                                               [(CLOSE_CYCLE, carry_shift)], carry_stop, "carry",
                                               ic, carried, vdd, plan["n"] / carry_period, steps,
                                               FINE_PINS + TDC_PINS, carry_period))
        print(f"carry_free_mhz = {free_hz / 1e6:.3f}")
        print(f"carry_step_khz = {plan['step_hz'] / 1e3:.1f}")
        # the reference of the carry run, 100 MHz moved by this share
        print(f"carry_ref_offset_pct = {carry_offset * 100:.3f}")
        print(f"carry_ref_mhz = {1e-6 / carry_period:.4f}")
        print(f"carry_reference_move_ps = {carry_shift * 1e12:.1f}")
        runs = {name: future.result() for name, future in runs.items()}
        _, printed, settle_used = settling.result()
    print(printed, end="")
    print(f"settle_cpu_min = {settle_used / 60:.1f}")
    for name, (_, spent) in runs.items():
        print(f"{name}_cpu_min = {spent / 60:.1f}")
    runs = {name: read_run(path, vdd, FINE_PINS + TDC_PINS) for name, (path, _) in runs.items()}

    counts, wrong, signs, lengths = 0, 0, 0, []
    figures = {}
    timing = {"step": (N_DIV, T_REF), "carry": (plan["n"], carry_period)}
    for name, (found, moments, pins) in runs.items():
        n, period = timing[name]
        errors, codes, (miscounts, cycles) = judged(found, moments, pins[:, :len(FINE_PINS)],
                                                    blocks, vdd, JUDGE_CYCLE, n, period)
        closure = errors[CLOSE_CYCLE]
        window = errors[JUDGE_CYCLE:JUDGE_CYCLE + KEPT]
        bad, judged_signs = sign_errors(errors[JUDGE_CYCLE:], blocks["lsb"])
        counts = counts + miscounts
        wrong, signs = wrong + bad, signs + judged_signs
        lengths.append(min(window.size, cycles))
        figures[name] = (errors, codes, closure)
        print(f"{name} run: closing error {closure * 1e12:+.1f} ps, {cycles} divider cycles "
              f"counted, {miscounts} miscounted, {judged_signs} corrections judged, "
              f"{bad} of the wrong sign")

    # hold run on the carry: wander and TIE over the judged cycles
    found = runs["carry"][0]
    kept = dict(found)
    kept["ref_in"] = found["ref_in"][JUDGE_CYCLE:JUDGE_CYCLE + KEPT]
    wander, tie = loop_figures(kept, carry_period / plan["n"])
    carry_codes = figures["carry"][1][:KEPT + 1]
    crossings = carry_crossings(carry_codes, plan["carry"])

    # Step run against the model from the cycle before the step. The fine code
    # on the pins leaves out the fraction that the filter carries, so its state
    # there is replayed from the TDC readings since closure.
    errors, codes, _ = figures["step"]
    before = STEP_CYCLE - 1
    found, moments, pins = runs["step"]
    reference = found["clk_ref"]
    readings = tdc_readings(moments, pins[:, len(FINE_PINS):], vdd,
                            reference[CLOSE_CYCLE:STEP_CYCLE] + T_REF / 2)
    replayed = fine_codes(moments, pins[:, :len(FINE_PINS)], vdd,
                          reference[CLOSE_CYCLE + 1:STEP_CYCLE] + T_REF / 2)
    state = filter_state(readings, replayed, parameters)
    agreement, predicted = model_error(errors[before:JUDGE_CYCLE + KEPT], codes[0], blocks,
                                       parameters, state)
    noise_agreement = bandwidth_model_error(errors[before:JUDGE_CYCLE + KEPT], codes[0], blocks,
                                            parameters, state)
    print(f"noise_model_error_pct = {noise_agreement:.1f}")
    np.savetxt(folder / "phase_error.txt",
               np.column_stack([errors[before:JUDGE_CYCLE + KEPT], predicted]),
               header="divider minus reference less the TDC threshold from the cycle before "
                      "the step: step run, model (s)")
    np.savetxt(folder / "hold_error.txt", figures["carry"][0],
               header="divider minus reference less the TDC threshold: hold run on the "
                      "carry (s)")

    # the behavioural fit against the transistor step run, each from its level before the step
    response = np.loadtxt(folder / "settle" / "settle_error.txt")[:, 1]
    fit = behavioural_fit(response, loop_settle.STEP_CYCLE - loop_settle.CLOSE_CYCLE,
                          errors[:JUDGE_CYCLE + KEPT], STEP_CYCLE,
                          count=min(KEPT, JUDGE_CYCLE + KEPT - STEP_CYCLE))

    files = [ROOT / "spice" / "agrquad_analog.spice", netlist]
    print(f"mosfets = {count_mosfets(files) if not args.behavioural else 0}")
    print(f"closure_error_lsb = "
          f"{max(abs(closure) for _, _, closure in figures.values()) / blocks['lsb']:.3f}")
    print(f"judged_cycles = {min(lengths)}")
    print(f"count_errors = {counts}")
    print(f"sign_errors = {wrong}")
    print(f"sign_cases = {signs}")
    print(f"carry run: fine codes {int(carry_codes.min())} to {int(carry_codes.max())} over "
          "the judged cycles")
    print(f"carry_crossings = {crossings}")
    print(f"carry_wander_ps = {wander * 1e12:.2f}")
    print(f"carry_dj_pp_ps = {tie * 1e12:.2f}")
    print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"dj_pp_ps = {tie * 1e12:.2f}")
    print(f"model_error_pct = {agreement:.1f}")
    print(f"settle_fit_pct = {fit:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
