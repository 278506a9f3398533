#!/usr/bin/env python3
# ==============================================================================
# dco_step.py   Fine DAC carries: phase glitches and DNL
# ==============================================================================
# The ring runs at a fixed band while the fine code steps through the
# carries the loop crosses most. For each change the ph0 edges after it are
# compared with ideal edges that keep the old phase at the change and
# advance at the new period. An ideal DAC gives zero; a first-order lag of
# tau gives about -tau * df / f; a switch glitch gives a phase step that
# stays after the period has settled. The loop bench runs the large step
# up and back at its preset code (lag) for the ring's time constant.
#
#   step_error_ps    worst settled phase error over every carry change
#   dac_dnl_lsb      worst DNL of the fine DAC's current at its carries
#                    (the seven unit carries and the binary carries of the
#                    seven low bits), bands 0 and 31, ring clamped
#
# With --dnl the bench measures the DNL alone, without the steps, as the
# crossings configuration runs it.
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import dco_sweep                        # noqa: E402
import loop_model                       # noqa: E402
import measure                          # noqa: E402
import spice                            # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
CODES       = (384, 383, 384, 383, 512, 511, 512, 511)   # carries of 7 and 9 bits
STEP        = 64           # step of the settling run, about 1 % of the frequency
TARGET      = 800e6
RELEASE     = 0.5e-9       # dco_en rises, the ring leaves its clamp
FIRST_HOLD  = 14e-9
HOLD        = 9e-9
STEP_HOLD   = 40e-9
FINAL       = 26e-9        # end of a step hold that gives its final frequency, 20 cycles
DIVIDE      = 8            # the divider's load repeats every DIVIDE ring cycles
SHARE       = 0.05         # settled within this share of the final change
STEP_TIMES  = (1e-9, 2e-9, 5e-9, 10e-9, 20e-9)
WINDOW      = 5e-9         # end of each hold that gives its settled period, 3 edges or more
SETTLED     = 4            # last edges of a hold averaged for the settled error
EDGE        = 60e-12
STEPS_CYCLE = 80
LAG_STEPS   = 50           # 80 moved tau and the settling time by 0.3 % at most
DNL_BANDS   = (0, 31)      # least and most unit current
DNL_CODES   = sorted({0, 1023} | {code for carry in loop_model.DNL_CARRIES
                                  for code in (carry - 1, carry)})
CARRY_CODES = [0, 383, 384, 511, 512, 1023]   # DNL at the stepped carries, end points
MAIN_DIODE  = f"@m.{dco_sweep.INSTANCE}.xdco.xmmain_diode.msky130_fd_pr__pfet_01v8_lvt[id]"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def _line(edges, start, stop):
    """Period and intercept of the edges in [START, STOP), fitted on their count."""
    inside = np.flatnonzero((edges >= start) & (edges < stop))
    if inside.size < 3:
        raise measure.MeasureError(f"fewer than 3 edges between {start * 1e9:.2f} and "
                                   f"{stop * 1e9:.2f} ns")
    period, intercept = np.polyfit(inside.astype(float), edges[inside], 1)
    if not period > 0:
        raise measure.MeasureError("edges do not advance")
    return float(period), float(intercept)


def step_errors(edges, changes, stop, window=WINDOW, settled=SETTLED):
    """(worst, settled) phase error in seconds after each change, later edges positive.

    EDGES are the rising edges of one ring phase; CHANGES the times the code
    changes; STOP the end of the last hold. Each hold must hold WINDOW of
    edges before its end.
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("need a rising train of at least 8 edges")
    if changes.size == 0 or np.any(np.diff(changes) <= window) or stop - changes[-1] <= window:
        raise measure.MeasureError("every hold must last longer than the fit window")
    ends = np.append(changes[1:], stop)
    results = []
    for change, end in zip(changes, ends):
        period_old, intercept_old = _line(edges, change - window, change)
        period_new, _ = _line(edges, end - window, end)
        after = np.flatnonzero((edges >= change) & (edges < end))
        if after.size < settled + 2:
            raise measure.MeasureError("too few edges after a change")
        count_at_change = (change - intercept_old) / period_old
        ideal = change + (after - count_at_change) * period_new
        error = edges[after] - ideal
        results.append((float(error[np.argmax(np.abs(error))]),
                        float(np.mean(error[-settled:]))))
    return results


def cycle_step_errors(edges, changes, stop, cycles=DIVIDE):
    """Settled phase error in seconds after each change, on whole divider cycles.

    Like step_errors(), but each period is the span of the last CYCLES ring
    cycles before the change or before the end of the hold, the old phase is
    the mean over the CYCLES edges before the change, and the settled error
    the mean over the last CYCLES edges, so that the divider's load pattern,
    which repeats every CYCLES ring cycles, falls out of each.
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * cycles + 2 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"need a rising train of at least {2 * cycles + 2} edges")
    ends = np.append(changes[1:], stop)
    results = []
    for change, end in zip(changes, ends):
        before = np.flatnonzero(edges < change)[-(cycles + 1):]
        last = np.flatnonzero(edges < end)[-(cycles + 1):]
        if before.size < cycles + 1 or last[0] <= before[-1]:
            raise measure.MeasureError(f"the hold at {change * 1e9:.2f} ns holds fewer than "
                                       f"{cycles + 1} edges on each side")
        period_old = (edges[before[-1]] - edges[before[0]]) / cycles
        period_new = (edges[last[-1]] - edges[last[0]]) / cycles
        phase_old = np.mean(edges[before[1:]] - before[1:] * period_old)
        count_at_change = (change - phase_old) / period_old
        after = last[1:]
        results.append(float(np.mean(edges[after] - change
                                     - (after - count_at_change) * period_new)))
    return results


def carry_dnl(codes, currents, full=1023):
    """DNL in LSB of each one-code step among CODES, and the worst by size.

    CURRENTS are the DAC's output at CODES, which must hold 0 and FULL. The
    LSB is the end-point one. Returns ({lower code: dnl}, worst signed dnl).
    """
    codes = np.asarray(codes, dtype=int)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("need one finite current for each code")
    if np.unique(codes).size != codes.size:
        raise measure.MeasureError("a code is given twice")
    at = dict(zip(codes.tolist(), currents.tolist()))
    if 0 not in at or full not in at:
        raise measure.MeasureError(f"codes 0 and {full} set the LSB")
    lsb = (at[full] - at[0]) / full
    if not lsb > 0:
        raise measure.MeasureError("the DAC's output does not rise over the range")
    steps = {code: (at[code + 1] - at[code]) / lsb - 1.0 for code in sorted(at)
             if code + 1 in at}
    if not steps:
        raise measure.MeasureError("no one-code step among the codes")
    worst = max(steps.values(), key=abs)
    return steps, float(worst)


def dac_currents(header, netlist_files, folder, band, codes=DNL_CODES):
    """Current in A of the main tails' diode at each fine code, the ring clamped."""
    vdd = dco_sweep.header_value(header, "vdd")
    lines = dco_sweep.preamble("agrquad fine DAC currents", header, netlist_files)
    lines += dco_sweep.control_sources(dict(dco_sweep.levels(band, 0), dco_en=0), vdd)
    lines += ["", dco_sweep.ring_instance(), "", ".control", "set num_threads=1"]
    for code in codes:
        for bit in range(10):
            lines.append(f"alter vctl_fine{bit} dc={vdd * ((code >> bit) & 1):g}")
        lines += ["op", f"echo dac_current {code} $&{MAIN_DIODE}"]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, f"dac{band}")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "dac_current":
            found[int(words[1])] = abs(float(words[2]))
    missing = [code for code in codes if code not in found]
    if missing:
        raise measure.MeasureError(f"band {band}: no DAC current at codes {missing}")
    return np.array([found[code] for code in codes])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def step_response(edges, change, hold, final=FINAL, share=SHARE, times=STEP_TIMES,
                  pattern=DIVIDE):
    """(settle time, shares of the change at TIMES, time constant) of one large step.

    The old frequency comes from FINAL before CHANGE and the final one from
    the last FINAL of the HOLD after it. The divider's fixed pattern over
    PATTERN cycles is taken off the cycle frequencies first.
    """
    edges = measure._edges(edges, 4)
    # A run cut short still leaves enough edges in the final window to look
    # settled, so the edges must reach the end of the hold.
    period = (edges[-1] - edges[-4]) / 3
    if edges[-1] < change + hold - 1.5 * period:
        raise measure.MeasureError(f"edges stop {(change + hold - edges[-1]) * 1e9:.2f} ns "
                                   "before the end of the hold")

    before = (change - final, change)
    after = (change + hold - final, change + hold)
    return (measure.settle_time(edges, change, before, after, share, pattern),
            measure.step_fractions(edges, change, before, after, times, pattern),
            measure.step_time_constant(edges, change, before, after, pattern=pattern))


def worst_settle(edges, changes, hold):
    """Longest settling time over CHANGES, each followed by a hold of HOLD, and every response."""
    responses = [step_response(edges, change, hold) for change in changes]
    if not responses:
        raise measure.MeasureError("no step to judge")
    return max(settle for settle, _, _ in responses), responses


def deck(header, netlist_files, band, codes, step, holds=None, saved=None, restarted=False,
         release=RELEASE, standby=None):
    """Ring at BAND stepping through CODES; returns (deck, change times, stop).

    HOLDS gives the hold of each code after the first, HOLD by default.
    SAVED lists the vectors written, ph0 alone by default. RESTARTED holds
    the divider and the gates cleared until RELEASE, as the controller's
    restart flop does, and opens the gates after it, as in lock. STANDBY,
    if given, is the (start, end) of a standby: the DAC leg, on at the
    operating point, goes off at the start and comes back on at the end,
    before the release, as a standby exit does.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    holds = np.full(len(codes) - 1, HOLD) if holds is None else np.asarray(holds, dtype=float)
    if holds.size != len(codes) - 1:
        raise dco_sweep.SweepError("one hold for each code after the first")
    if standby is not None and not EDGE < standby[0] < standby[1] < release - EDGE:
        raise dco_sweep.SweepError("a standby must start and end before the release")
    changes = release + FIRST_HOLD + np.concatenate(([0.0], np.cumsum(holds[:-1])))
    stop = changes[-1] + holds[-1]
    lines = dco_sweep.preamble("agrquad fine-code steps", header, netlist_files)

    # static controls, then the fine bits and dco_en with the logic's edges
    levels = dco_sweep.levels(band, codes[0])
    released = ("div_rst", "gate_clr") if restarted else ()
    if restarted:
        levels["gate_en"] = 1
    timed = set(released) | ({"dac_en"} if standby is not None else set())
    for name, level in levels.items():
        if not (name.startswith("fine") or name == "dco_en" or name in timed):
            lines.append(f"vctl_{name} drv_{name} 0 {vdd * level:g}")
    for name in released:
        falling = [(0.0, vdd), (release - EDGE / 2, vdd), (release + EDGE / 2, 0.0)]
        lines.append(f"vctl_{name} drv_{name} 0 {spice.pwl(falling)}")
    if standby is not None:
        start, end = standby
        leg = [(0.0, vdd), (start - EDGE / 2, vdd), (start + EDGE / 2, 0.0),
               (end - EDGE / 2, 0.0), (end + EDGE / 2, vdd)]
        lines.append(f"vctl_dac_en drv_dac_en 0 {spice.pwl(leg)}")
    for bit in range(10):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for time, old, new in zip(changes, codes[:-1], codes[1:]):
            if (old >> bit) & 1 != (new >> bit) & 1:
                points += [(time - EDGE / 2, vdd * ((old >> bit) & 1)),
                           (time + EDGE / 2, vdd * ((new >> bit) & 1))]
        lines.append(f"vctl_fine{bit} drv_fine{bit} 0 {spice.pwl(points)}")
    lines.append(f"vctl_dco_en drv_dco_en 0 "
                 f"{spice.pwl([(0.0, 0.0), (release - EDGE / 2, 0.0), (release + EDGE / 2, vdd)])}")
    lines += [f"rctl_{name} drv_{name} {name} {dco_sweep.DRIVE_OHM:g}" for name in levels]
    lines += ["", dco_sweep.ring_instance()]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata steps.dat {' '.join(saved or [f'v({dco_sweep.INSTANCE}.ph0)'])}",
              ".endc", ".end", ""]
    return "\n".join(lines), changes, stop


def lag(header, netlists, folder, band, fine):
    """(time constant, settling time) in seconds of a STEP-code step up and back at FINE.

    The time constant is the mean of the two directions' first-order fits,
    for the loop bench's model and its behavioural ring; the settling time
    is the slower direction's, to within SHARE of the change.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    codes = [fine, fine + STEP, fine]
    text, changes, stop = deck(header, netlists, band, codes, 1.0 / (TARGET * LAG_STEPS),
                               [STEP_HOLD, STEP_HOLD])
    spice.run(text, folder, "lag")
    data = spice.read_columns(Path(folder) / "steps.dat")
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2, "rise")
    slowest, responses = worst_settle(edges, changes, STEP_HOLD)
    for (settle, shares, tau), direction in zip(responses, ("up", "down")):
        listed = ", ".join(f"{share:.3f} at {time * 1e9:g} ns"
                           for share, time in zip(shares, STEP_TIMES))
        print(f"{STEP}-code step {direction}: settled in {settle * 1e9:.2f} ns, tau "
              f"{tau * 1e9:.2f} ns, share of the change {listed}")
    return float(np.mean([tau for _, _, tau in responses])), float(slowest)


def print_dnl(header, netlists, folder):
    """The DNL at every carry of bands DNL_BANDS, and the worst as dac_dnl_lsb."""
    worst = []
    for dnl_band in DNL_BANDS:
        steps, band_worst = carry_dnl(DNL_CODES, dac_currents(header, netlists, folder / "dnl",
                                                              dnl_band))
        for carry in loop_model.DNL_CARRIES:
            kind = "unit" if carry % loop_model.UNIT_CODES == 0 else "binary"
            print(f"band {dnl_band} DNL at the {kind} carry {carry - 1}/{carry}: "
                  f"{steps[carry - 1]:+.3f} LSB")
        worst.append(band_worst)
    print(f"dac_dnl_lsb = {max(abs(value) for value in worst):.3f}")


def main(argv):
    if argv not in ([], ["--dnl"]):
        raise ValueError(f"usage: dco_step.py [--dnl], not {' '.join(argv)}")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlists = [Path(path) for path in os.environ["SIGNOFF_NETLIST"].split(os.pathsep)]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = dco_sweep.header_value(header, "vdd")
    if argv:
        print_dnl(header, netlists, folder)
        return

    band, fine, *_ = dco_sweep.preset_for(header, netlists, folder / "preset", TARGET,
                                          curve=False)
    codes = [fine] + list(CODES)
    text, changes, stop = deck(header, netlists, band, codes, 1.0 / (TARGET * STEPS_CYCLE))
    spice.run(text, folder, "steps")
    data = spice.read_columns(folder / "steps.dat")
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2, "rise")
    results = step_errors(edges, changes, stop)

    for (old, new), (worst, settled) in zip(zip(codes[:-1], codes[1:]), results):
        print(f"fine {old:4d} to {new:4d}: worst {worst * 1e12:7.1f} ps, "
              f"settled {settled * 1e12:7.1f} ps")
    carries = [settled for (old, new), (_, settled) in zip(zip(codes[:-1], codes[1:]), results)
               if {old, new} in ({383, 384}, {511, 512})]
    print(f"band = {band}")
    print(f"step_error_ps = {max(abs(value) for value in carries) * 1e12:.2f}")

    print_dnl(header, netlists, folder)

    # DNL of the stepped carries at the band of the steps, for the loop model
    currents = dac_currents(header, netlists, folder / "dnl_steps", band, CARRY_CODES)
    steps, _ = carry_dnl(CARRY_CODES, currents)
    listed = ", ".join(f"{code}: {steps[code]:+.2f}" for code in (383, 511))
    print(f"band {band} DNL at the stepped carries (LSB): {listed}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (dco_sweep.SweepError, measure.MeasureError, spice.SpiceError,
            KeyError, FileNotFoundError, ValueError) as error:
        print(f"dco step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
