#!/usr/bin/env python3
# ==============================================================================
# cold_start.py   vbn line and ring through a cold start
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_sweep                        # noqa: E402
import measure                          # noqa: E402
import model                            # noqa: E402
import spice                            # noqa: E402

# ------------------------------------------------------------------------------
# Sequence, as rtl/sequencer.sv and rtl/agrquad_ctrl.sv hold it
# ------------------------------------------------------------------------------
T_REF         = 10e-9
N_DIV         = 8
RESET_SYNC    = 2
BIAS_CYCLES   = 6144
SETTLE_CYCLES = 8
BAND_WINDOW   = 128
CODE_HIGH     = 896        # the fastest band's check code
RESET_FINE    = 512
RAMP          = 20e-9      # supply ramp, reset released at its end
TOLERANCE     = 1e-4       # the ring within 0.01 % of its settled frequency
MAX_STEP      = 200e-9

# Reset and the bias wait: the DAC leg on, the ring clamped, the divider held
COLD = dict(dco_en=0, bias_en=1, dac_en=1, n_sel1=1, n_sel0=1, div_rst=1, gate_en=0,
            gate_clr=1)


class ColdStartError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def wait_end(release=RAMP, bias_cycles=BIAS_CYCLES):
    """End of the bias wait, when the band search starts at band 31."""
    return release + (RESET_SYNC + bias_cycles) * T_REF


def check_window(release=RAMP, bias_cycles=BIAS_CYCLES, bands=dco_sweep.BANDS):
    """Counting window of the fastest band's check at CODE_HIGH, after every band
    has failed the search at its search code."""
    band = SETTLE_CYCLES + BAND_WINDOW
    start = wait_end(release, bias_cycles) + (bands * band + SETTLE_CYCLES) * T_REF
    return start, start + BAND_WINDOW * T_REF


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def cold_levels():
    values = dco_sweep.levels(0, RESET_FINE)
    values.update(COLD)
    return values


def line_deck(header, netlists, stop=None):
    """The IP's pins as in reset and the bias wait, with the supply ramped from
    zero and no initial condition, or held at the corner's level for STOP=None."""
    vdd = dco_sweep.header_value(header, "vdd")
    title = "agrquad cold start" if stop else "agrquad cold start operating point"
    lines = dco_sweep.preamble(title, header, netlists)

    # The settling is read to some 50 uV, below the default tolerance.
    lines[1] += " reltol=1e-4"
    if stop:
        supply = spice.pwl([(0.0, 0.0), (RAMP, vdd)])
        lines[lines.index(f"vsup VDD 0 {{vdd}}")] = f"vsup VDD 0 {supply}"
        lines.append(f"vlogic logic 0 {supply}")
    else:
        lines.append(f"vlogic logic 0 {vdd:g}")

    # the logic's outputs rise with its supply
    for name, level in cold_levels().items():
        lines.append(f"rctl_{name} {'logic' if level else 'VSS'} {name} "
                     f"{dco_sweep.DRIVE_OHM:g}")
    lines += ["", dco_sweep.ring_instance(), "", ".control", "set num_threads=1",
              "set wr_singlescale"]
    if stop:
        lines += [f"tran {RAMP:.4e} {stop:.4e} 0 {MAX_STEP:.4e}",
                  f"wrdata line.dat v({model.LINE})"]
    else:
        lines += ["op", f"let line_level = v({model.LINE})", "print line_level"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Ring at forced line levels
# ------------------------------------------------------------------------------
def ring_at(header, netlists, folder, levels, band=0, fine=CODE_HIGH):
    """Ring frequency at BAND and FINE with the vbn line forced to each of LEVELS.

    The forced line stands in for its filter over the run's few ns, in which
    the line's 25 pF moves by microvolts.
    """
    guess = dco_sweep._guess(band, fine)
    settle, planned = dco_sweep.settling(None)
    window = dco_sweep.plan_window(guess, dco_sweep.FIRST_SPREAD, planned)
    runs = [(band, fine) + window + (None, None)] * len(levels)
    probes = [f"{dco_sweep.INSTANCE}.{node}" for node in dco_sweep.RING]
    spice.run(dco_sweep.deck(header, netlists, runs, probes, forced=(model.LINE, levels)),
              folder, "runs")
    vdd = dco_sweep.header_value(header, "vdd")
    found = []
    for index in range(len(levels)):
        data = spice.read_columns(Path(folder) / f"run{index}.dat")
        job = (band, fine, guess, dco_sweep.FIRST_SPREAD, None, None)
        frequency, _, error = dco_sweep.judge_run(data, job, window[0], settle, vdd=vdd,
                                                  where=f"{folder} run {index}")
        if error:
            raise ColdStartError(error)
        found.append(frequency)
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(time, line, settled, gain, check_hz, release=RAMP, bias_cycles=BIAS_CYCLES):
    """Error at the end of the bias wait, settling time and the check's frequency.

    LINE is the vbn line against TIME from the ramp, SETTLED its operating
    point and GAIN the ring's fractional change a volt of the line.
    """
    if not (np.isfinite(gain) and gain > 0):
        raise ColdStartError("the ring must speed up with the line")
    error = gain * (np.asarray(line, dtype=float) - settled)
    end = wait_end(release, bias_cycles)
    found = dict(wait_error_pct=abs(float(np.interp(end, time, error))) * 100,
                 check_mhz=check_hz / 1e6)
    try:
        found["settle_us"] = (measure.settled_after(time, error, TOLERANCE) - release) * 1e6
    except measure.MeasureError:
        print(f"the ring is not within {TOLERANCE * 100:g} % of its settled frequency "
              f"by {(time[-1] - release) * 1e6:.1f} us after the reset")
    return found


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlists = [Path(path) for path in os.environ["SIGNOFF_NETLIST"].split(os.pathsep)]
    folder = Path(os.environ["SIGNOFF_DIR"])

    settled = spice.figures(spice.run(line_deck(header, netlists), folder / "op", "op"),
                            ("line_level",))["line_level"]
    window = check_window()
    stop = window[1] + 10 * T_REF
    spice.run(line_deck(header, netlists, stop), folder / "ramp", "ramp")
    data = spice.read_columns(folder / "ramp" / "line.dat")
    time, line = data[:, 0], data[:, 1]
    if time[-1] < window[1]:
        raise ColdStartError(f"the ramp run ended at {time[-1] * 1e6:.2f} us")
    checked = measure.window_mean(time, line, *window)

    levels = [settled - model.LINE_STEP, settled + model.LINE_STEP, checked]
    low, high, check_hz = ring_at(header, netlists, folder / "ring", levels)
    gain = model.line_gain(levels[:2], (low, high))
    found = figures(time, line, settled, gain, check_hz)

    print(f"vbn line settled at {settled:.5f} V, {float(np.interp(wait_end(), time, line)):.5f} V "
          f"at the end of the bias wait ({(wait_end() - RAMP) * 1e6:.2f} us), "
          f"{checked:.5f} V over the band 0 check ({(window[0] - RAMP) * 1e6:.2f} to "
          f"{(window[1] - RAMP) * 1e6:.2f} us)")
    print(f"ring at band 0, fine {CODE_HIGH}: {(low + high) / 2e6:.2f} MHz settled, "
          f"{check_hz / 1e6:.2f} MHz at the check against {N_DIV * 100} MHz, "
          f"{gain * 100 / 1e3:.4f} % a mV of the line")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ColdStartError, measure.MeasureError, spice.SpiceError, dco_sweep.SweepError,
            model.ModelBenchError, KeyError, FileNotFoundError) as error:
        print(f"cold start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
