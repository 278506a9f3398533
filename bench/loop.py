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
T_REF       = 10e-9
N_DIV       = 8
RELEASE     = 2e-9        # rst_n rises before the first reference edge
FIRST_EDGE  = 5e-9
CLOSE_CYCLE = 2           # first cycle the filter acts on, after the reset synchroniser
JUDGE_CYCLE = 8           # first judged cycle: the gates are open and the restart over
KEPT        = 20          # judged cycles of each transistor run
STEP        = 100e-12
STEP_CYCLE  = JUDGE_CYCLE # the step run's reference moves late from this edge on
CYCLES      = JUDGE_CYCLE + KEPT + 1
SIGN_BAND   = 2           # TDC steps off the threshold where every correction is judged
STEPS_CYCLE = 100         # time steps a DCO cycle, 52 ppm slow against 200 at 0.64 of its CPU
BEHAVIOURAL_STEPS = 200   # the behavioural TDC sees its inputs only at time points
PRE_RUN     = 62e-9       # the ring's start transient is over by its last divider edges

RING_PH0 = "xana.xring.ph0"
SAVED = (["ref_in", "clk_ref", "div_rt"] + [f"clk_out{phase}" for phase in range(4)]
         + [RING_PH0])
FINE_PINS = [f"fine{bit}" for bit in range(10)]


def corrected_fine(div_edges, n, target, kdco, fine, codes=1024):
    """Preset fine code moved by the frequency error the open-loop pre-run shows.

    The block runs judge frequency a few cycles after the clamp and at
    coarser steps than the loop, so the code they give can sit several
    codes off. The last three divider edges of the pre-run give the ring's
    own frequency under the loop's load and step. Returns (code, frequency
    at that code in Hz).
    """
    if not (kdco > 0 and target > 0 and n > 0 and 0 <= fine < codes):
        raise measure.MeasureError("preset correction needs a positive gain and a code in range")
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.ndim != 1 or div_edges.size < 3:
        raise measure.MeasureError("need three divider edges in the pre-run")
    found = n * measure.frequency(div_edges[-3:])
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


def model_error(errors, fine_start, blocks, parameters):
    """RMS difference of model and transistor phase error after the step, as a share of it.

    ERRORS holds the phase error less the TDC threshold from the cycle
    before the step on. The model starts from that error with FINE_START,
    the code on the pins in the period that follows, and carries the ring's
    measured lag.
    """
    import loop_model

    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("phase error sequence too short for the step window")
    gains = (parameters["KP_MANT"], parameters["KP_SHIFT"], parameters["KI_MANT"],
             parameters["KI_SHIFT"])
    run = loop_model.simulate(gains, N_DIV, blocks["lsb"], dco_table(blocks), errors.size,
                              t_ref_s=T_REF, start_error_s=errors[0], fine_start=int(fine_start),
                              step_s=STEP, step_cycle=1, dco_tau_s=blocks["tau_s"])
    return measure.rms_share_pct(run.error_s[1:], errors[1:], STEP), run.error_s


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
    return dict(PRESET=1, N_SEL=N_DIV - 5, BAND=blocks["band"], FINE=blocks["fine"],
                KP_MANT=kp_mant, KP_SHIFT=kp_shift, KI_MANT=ki_mant, KI_SHIFT=ki_shift,
                LOCK_POINT=6), gain


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_loop(task):
    """One closed-loop deck; TASK as a pool passes it. Returns the data file and CPU seconds."""
    (folder, includes, vvp, shift, cycles, step_cycle, name, ic, parameters, vdd, target,
     steps) = task
    pre_run = cycles == 0
    stop = PRE_RUN if pre_run else FIRST_EDGE + shift + (cycles - 1) * T_REF + 2e-9
    ref = loop_deck.reference_pwl(FIRST_EDGE + shift, int(round(stop / T_REF)) + 1,
                                  step_cycle=step_cycle, step=STEP)
    step_max = 1.0 / (target * steps)
    # The operating point with the ring running and its nodes set by .ic does
    # not converge in the whole deck, so the ring is held clamped through it and
    # restarts from its clamp when the controller takes over dco_en at the
    # hand-over.
    levels = loop_deck.reset_levels(parameters)
    levels["dco_en"] = 0
    text = loop_deck.deck(f"agrquad closed loop, {name}", includes, vvp, ref,
                          stop if pre_run else RELEASE, stop, step_max, ic=ic,
                          save=SAVED + FINE_PINS, data=f"{name}.dat", levels=levels, vdd=vdd)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, name)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return str(Path(folder) / f"{name}.dat"), used


def read_run(path, vdd):
    """Edges of every saved node and the fine pins against time of one run."""
    data = spice.read_columns(path)
    if data.shape[1] != 1 + len(SAVED) + len(FINE_PINS):
        raise spice.SpiceError(f"{path}: expected {1 + len(SAVED) + len(FINE_PINS)} columns")
    found = edges(data[:, :1 + len(SAVED)], SAVED, vdd / 2)
    return found, data[:, 0], data[:, 1 + len(SAVED):]


def judged(found, time, pins, blocks, vdd, first):
    """Phase errors, codes and divider counts of a run.

    The errors are those of every reference edge, the codes those of the
    periods from the one that ends at edge FIRST, and the counts those of
    the divider cycles from edge FIRST on.
    """
    reference = found["clk_ref"]
    if reference.size < first + 3:
        raise measure.MeasureError(f"only {reference.size} reference edges, "
                                   f"{first + 3} needed")
    errors = measure.edge_offsets(reference, found["div_rt"]) - blocks["offset"]
    # each code is read midway through the period it governs, from the period
    # that ends at FIRST on
    middles = reference[first - 1:] + T_REF / 2
    middles = middles[middles < time[-1]]
    codes = fine_codes(time, pins, vdd, middles)
    divider = found["div_rt"]
    divider = divider[(divider >= reference[first] - T_REF / 2)]
    return errors, codes, count_errors(found[RING_PH0], divider, N_DIV)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true",
                        help="behavioural analog cells fitted to this corner's blocks")
    args = parser.parse_args()

    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    started = time.time()

    blocks = measure_blocks(header, [netlist], folder / "blocks")
    parameters, gain = controller_parameters(blocks)
    vvp = loop_deck.compile_controller(folder / "preset", parameters)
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

    # one open-loop pre-run at the preset code, beside the ring's lag at that code
    with ProcessPoolExecutor(2) as pool:
        lag = None if args.behavioural else pool.submit(
            _lag, (header, [netlist], folder / "lag", blocks["band"], blocks["fine"]))
        prerun = pool.submit(run_loop, (str(folder), analog, str(vvp), 0.0, 0, None, "prerun",
                                        ic, parameters, vdd, target, steps))
        path, used = prerun.result()
        found, _, _ = read_run(path, vdd)
        print(f"prerun_cpu_min = {used / 60:.1f}")
        blocks["tau_s"], blocks["dco_settle_s"] = lag.result() if lag else (
            blocks.get("tau_s", 0.0), 0.0)

    # The pre-run's frequency corrects the preset code, and the divider edges,
    # carried on at the corrected code, place the reference so that the loop
    # closes on the TDC's threshold.
    ring = N_DIV * measure.frequency(found["div_rt"][-3:])
    fine, blocks["f_preset"] = corrected_fine(found["div_rt"], N_DIV, target, blocks["kdco"],
                                              blocks["fine"])
    blocks["div_latency_s"] = divider_latency(found[RING_PH0], found["div_rt"])
    shift = alignment_shift(found["clk_ref"], found["div_rt"], CLOSE_CYCLE, blocks["offset"],
                            RELEASE, ring / blocks["f_preset"])
    blocks["fine"] = parameters["FINE"] = fine
    vvp = loop_deck.compile_controller(folder, parameters)
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    print(f"prerun_mhz = {ring / 1e6:.3f}")
    print(f"loop_fine = {fine}")
    print(f"dco_tau_ns = {blocks['tau_s'] * 1e9:.3f}")
    print(f"dco_settle_ns = {blocks['dco_settle_s'] * 1e9:.3f}")
    print(f"divider_latency_ps = {blocks['div_latency_s'] * 1e12:.1f}")

    # hold and step runs side by side, both from the same restart, beside the
    # settling run on the behavioural ring
    import loop_settle

    runs = {}
    settle_cells = analog[1:] if args.behavioural else None
    with ProcessPoolExecutor(3) as pool:
        # the behavioural ring runs where the transistor ring ran in the pre-run
        fitted_blocks = dict(blocks, curve_hz=[float(value) for value in moved_curve(blocks)])
        # the behavioural TDC needs the finer steps in the settling run too
        settle_steps = BEHAVIOURAL_STEPS if args.behavioural else loop_settle.STEPS_CYCLE
        settling = pool.submit(_settle, (folder / "settle", header, netlist, fitted_blocks,
                                         dict(parameters), vvp, vdd, settle_cells, settle_steps))
        for name, step_cycle in (("hold", None), ("step", STEP_CYCLE)):
            runs[name] = pool.submit(run_loop, (str(folder), analog, str(vvp), shift, CYCLES,
                                                step_cycle, name, ic, parameters, vdd, target,
                                                steps))
        runs = {name: future.result() for name, future in runs.items()}
        _, printed, used = settling.result()
    print(printed, end="")
    print(f"settle_cpu_min = {used / 60:.1f}")
    for name, (_, spent) in runs.items():
        print(f"{name}_cpu_min = {spent / 60:.1f}")
    runs = {name: read_run(path, vdd) for name, (path, _) in runs.items()}

    counts, wrong, signs, lengths = 0, 0, 0, []
    figures = {}
    for name, (found, moments, pins) in runs.items():
        errors, codes, (miscounts, cycles) = judged(found, moments, pins, blocks, vdd,
                                                    JUDGE_CYCLE)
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

    # hold run: wander and TIE over the judged cycles
    found = runs["hold"][0]
    kept = dict(found)
    kept["ref_in"] = found["ref_in"][JUDGE_CYCLE:JUDGE_CYCLE + KEPT]
    wander, tie = loop_figures(kept, T_REF / N_DIV)

    # step run against the model from the cycle before the step
    errors, codes, _ = figures["step"]
    before = STEP_CYCLE - 1
    agreement, predicted = model_error(errors[before:JUDGE_CYCLE + KEPT], codes[0], blocks,
                                       parameters)
    np.savetxt(folder / "phase_error.txt",
               np.column_stack([errors[before:JUDGE_CYCLE + KEPT], predicted]),
               header="divider minus reference less the TDC threshold from the cycle before "
                      "the step: step run, model (s)")
    np.savetxt(folder / "hold_error.txt", figures["hold"][0],
               header="divider minus reference less the TDC threshold: hold run (s)")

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
    print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"dj_pp_ps = {tie * 1e12:.2f}")
    print(f"model_error_pct = {agreement:.1f}")
    print(f"settle_fit_pct = {fit:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
