#!/usr/bin/env python3
# ==============================================================================
# loop.py   Closed-loop lock run on transistors
# ==============================================================================
import argparse
import itertools
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_deck
import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ROOT / "bench" / "behavioural" / "cells.spice"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
T_REF       = 10e-9
N_DIV       = 8
CYCLES      = 70          # 0.7 us of reference
RELEASE     = 2e-9        # rst_n rises before the first reference edge
FIRST_EDGE  = 5e-9
START_ERROR = 150e-12     # divider edge late at loop closure
CLOSE_CYCLE = 2           # first cycle the filter acts on, after the reset synchroniser
STEP_CYCLE  = 16
STEP        = 100e-12
KEPT        = 20          # locked cycles at the end
STEPS_CYCLE = 200         # time steps a DCO cycle
PRE_RUN     = 62e-9       # the ring's start transient is over by its last divider edges

SAVED = ["ref_in", "clk_ref", "div_rt"] + [f"clk_out{phase}" for phase in range(4)]


def edges(data, names, level):
    """Rising edges of each saved node, by name."""
    time = data[:, 0]
    return {name: measure.crossings(time, data[:, index + 1], level)
            for index, name in enumerate(names)}


def alignment_shift(ref_edges, div_edges, cycle, error):
    """Delay of the reference that puts a divider edge ERROR after reference edge CYCLE.

    The divider edges of the open-loop pre-run are carried on at the mean
    period of the last three, so a preset code off the target still lands
    on ERROR. The delay is less than one divider period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or not 0 <= cycle < ref_edges.size:
        raise measure.MeasureError("pre-run too short for the closing cycle")
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.ndim != 1 or div_edges.size < 3:
        raise measure.MeasureError("need three divider edges in the pre-run")
    period = 1.0 / measure.frequency(div_edges[-3:])
    wanted = ref_edges[cycle] + error
    count = np.ceil((wanted - div_edges[-1]) / period)
    return float(div_edges[-1] + count * period - wanted)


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


def plate_ic(band, vdd):
    """Voltages of the off band plates at the clamp, for the loop's operating point.

    The hold switches tie every off plate to its own ring node, so at the
    clamp each plate sits at its node's clamped level, whatever the clamp's
    length (doc/failures/dco_plate_restart.rst). The operating point of the
    whole deck is found with the ring clamped, and these levels spare it
    the search.
    """
    if not 0 <= band < 32:
        raise ValueError(f"band {band} out of range")
    clamp = {"ph0": 0.0, "ph90": 0.0, "ph180": vdd, "ph270": vdd}
    return {f"xana.xring.xdco.plate{bit}_{phase}": level
            for bit in range(5) if not (band >> bit) & 1 for phase, level in clamp.items()}


def loop_figures(found, period):
    """Lock wander at clk_out0 and the worst TIE over the kept cycles."""
    reference = found["ref_in"]
    wander = measure.wander_pp(reference, found["clk_out0"], KEPT)
    start = reference[-KEPT]
    ties = []
    for phase in range(4):
        clock = found[f"clk_out{phase}"]
        ties.append(measure.tie_pp(clock[clock >= start], period))
    return wander, max(ties)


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


def model_error(offsets, blocks, parameters):
    """RMS difference of model and transistor phase error after the step, as a share of it.

    OFFSETS holds the divider-minus-reference edge time of every reference
    cycle. The model starts from the closing cycle with the preset code and
    the measured error, about the TDC's own threshold.
    """
    import loop_model

    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size <= STEP_CYCLE + 2 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError("phase error sequence too short for the step window")
    measured = offsets[CLOSE_CYCLE:] - blocks["offset"]
    gains = (parameters["KP_MANT"], parameters["KP_SHIFT"], parameters["KI_MANT"],
             parameters["KI_SHIFT"])
    table = loop_model.dco_line(blocks["f_preset"], blocks["kdco"], parameters["FINE"])
    run = loop_model.simulate(gains, N_DIV, blocks["lsb"], table, measured.size, t_ref_s=T_REF,
                              start_error_s=measured[0], fine_start=parameters["FINE"],
                              step_s=STEP, step_cycle=STEP_CYCLE - CLOSE_CYCLE)
    window = slice(STEP_CYCLE - CLOSE_CYCLE, None)
    difference = run.error_s[window] - measured[window]
    return float(np.sqrt(np.mean(difference ** 2)) / STEP * 100.0), run.error_s


# ------------------------------------------------------------------------------
# Block measurements at the corner
# ------------------------------------------------------------------------------
def measure_blocks(header, netlists, folder):
    """DCO codes and gain near 800 MHz, and the TDC step."""
    import dco_sweep
    import tdc_char

    target = N_DIV / T_REF
    band, fine, kdco, f_lo, f_hi = dco_sweep.preset_for(header, netlists, folder / "dco", target)
    lsb, offset = tdc_char.measure_lsb(header, netlists, folder / "tdc")
    # the preset code is the lock code rounded, so it runs within half a step of the target
    return dict(band=band, fine=fine, kdco=kdco, f_lo=f_lo, f_hi=f_hi, lsb=lsb,
                offset=offset, target=target, f_preset=target)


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
def run_loop(folder, includes, vvp, blocks, shift, stop, name, ic, parameters, vdd):
    ref = loop_deck.reference_pwl(FIRST_EDGE + shift, int(round(stop / T_REF)) + 1,
                                  step_cycle=STEP_CYCLE if stop > PRE_RUN else None, step=STEP)
    step_max = 1.0 / (blocks["target"] * STEPS_CYCLE)
    # The operating point with the ring running and its nodes set by .ic does
    # not converge in the whole deck, so the ring is held clamped through it and
    # restarts from its clamp when the controller takes over dco_en at 3 ps.
    levels = loop_deck.reset_levels(parameters)
    levels["dco_en"] = 0
    text = loop_deck.deck(f"agrquad closed loop, {name}", includes, vvp.name, ref,
                          RELEASE if stop > PRE_RUN else stop, stop, step_max,
                          ic=ic, save=SAVED, data=f"{name}.dat", levels=levels, vdd=vdd)
    log = spice.run(text, folder, name)
    return spice.read_columns(folder / f"{name}.dat"), log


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
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    parameters, gain = controller_parameters(blocks)
    vvp = loop_deck.compile_controller(folder, parameters)
    print(f"preset_band = {blocks['band']}")
    print(f"preset_fine = {blocks['fine']}")
    print(f"kdco_khz = {blocks['kdco'] / 1e3:.3f}")
    print(f"tdc_lsb_ps = {blocks['lsb'] * 1e12:.2f}")
    print(f"loop_gain = {gain:.4f}")

    analog = [header, netlist]
    if args.behavioural:
        fitted = folder / "behavioural.spice"
        fitted.write_text(f".param beh_f_lo={blocks['f_lo']:.6e} beh_f_hi={blocks['f_hi']:.6e}\n"
                          f".param beh_lsb={blocks['lsb']:.4e} beh_n={N_DIV} beh_tq=120p\n")
        analog = [header, fitted, BEHAVIOURAL]
    ic = None if args.behavioural else plate_ic(blocks["band"], vdd)

    # loop open through the pre-runs: the first corrects the preset code,
    # the second gives the divider's phase at that code
    data, _ = run_loop(folder, analog, vvp, blocks, 0.0, PRE_RUN, "prerun", ic,
                       parameters, vdd)
    found = edges(data, SAVED, vdd / 2)
    fine, blocks["f_preset"] = corrected_fine(found["div_rt"], N_DIV, blocks["target"],
                                              blocks["kdco"], blocks["fine"])
    print(f"prerun_mhz = {N_DIV * measure.frequency(found['div_rt'][-3:]) / 1e6:.3f}")
    print(f"loop_fine = {fine}")
    if fine != blocks["fine"]:
        blocks["fine"] = parameters["FINE"] = fine
        vvp = loop_deck.compile_controller(folder, parameters)
        data, _ = run_loop(folder, analog, vvp, blocks, 0.0, PRE_RUN, "prerun2", ic,
                           parameters, vdd)
        found = edges(data, SAVED, vdd / 2)
    (folder / "blocks.json").write_text(json.dumps(blocks, indent=1))
    shift = alignment_shift(found["clk_ref"], found["div_rt"], CLOSE_CYCLE, START_ERROR)

    data, _ = run_loop(folder, analog, vvp, blocks, shift, CYCLES * T_REF, "loop", ic,
                       parameters, vdd)
    found = edges(data, SAVED, vdd / 2)
    wander, tie = loop_figures(found, T_REF / N_DIV)

    offsets = measure.edge_offsets(found["clk_ref"], found["div_rt"])
    agreement, predicted = model_error(offsets, blocks, parameters)
    np.savetxt(folder / "phase_error.txt",
               np.column_stack([offsets[CLOSE_CYCLE:], predicted + blocks["offset"]]),
               header="div_rt minus clk_ref from the closing cycle: run, model (s)")
    files = [ROOT / "spice" / "agrquad_analog.spice", netlist]
    print(f"mosfets = {count_mosfets(files) if not args.behavioural else 0}")
    print(f"lock_wander_ps = {wander * 1e12:.2f}")
    print(f"dj_pp_ps = {tie * 1e12:.2f}")
    print(f"model_error_pct = {agreement:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")
    spice.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
