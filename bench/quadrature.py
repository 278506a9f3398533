#!/usr/bin/env python3
# ==============================================================================
# quadrature.py   Phase spacing and duty of the four outputs at 800 MHz
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock_path  # noqa: E402
import dco_sweep  # noqa: E402
import loop_deck  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
TARGET       = 800e6
N_DIV        = 8
T_REF        = 10e-9
WINDOW       = 5e-9         # judged window opens here, every gate open
CYCLES       = 16           # ring cycles judged, so that two divider edges fall among them
STEPS_CYCLE  = 100
SPREAD       = 0.02         # time step covers a ring this much faster than its target
REF_EDGE     = 0.5e-9       # reference edges through 50 ohm
DUTY         = 50.0
TOLERANCE    = 0.01         # judged run's frequency against the target
SEARCH_RUNS  = 6            # runs after the first before the search gives up
FIRST_SPREAD = 0.4          # first run's window about the law, 0.71 to 1.13 of it at the corners
PROBE_SPREAD = 0.15         # probe run's window, over the 7 % that mismatch moves the ring at tt

# 800 MHz code of each corner without mismatch, and the ring's gain there over
# 100 codes either side (development run, schematic). A corner or condition
# without a code searches for it.
TARGET_CODES = {
    #           temp  vdd   band  fine  gain (Hz a code)
    "tt":      (27,   1.80, 5,    510,  323e3),
    "ss_hot":  (125,  1.71, 0,    604,  230e3),
    "ff_cold": (-40,  1.89, 14,   531,  409e3),
}

OUTPUTS = [f"clk_out{phase}" for phase in range(4)]
GATED   = [f"{dco_sweep.INSTANCE}.gclk{phase}" for phase in range(4)]
RING    = [f"{dco_sweep.INSTANCE}.{node}" for node in dco_sweep.RING]
SAVED   = OUTPUTS + GATED + RING + ["div_rt", "gate_st"]

# master and slave latches of each gate start closed, as gate_en low leaves them
GATES_CLOSED = {f"{dco_sweep.INSTANCE}.xg{gate}.{node}": 0 for gate in range(4)
                for node in ("m", "s")}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def spacing_error(rises):
    """Worst error in degrees of the four adjacent spacings, from each phase's rising edges."""
    return measure.worst_of(measure.phase_spacing(rises))


def duty_error(rises, falls):
    """Worst departure of any phase from 50 % duty, in percent of the period."""
    return measure.worst_of([measure.duty_cycle(up, down) for up, down in zip(rises, falls)],
                            DUTY)


def division(ph0, div_rt):
    """Ring cycles in every divider cycle; all must equal N_DIV."""
    counts = clock_path.edge_counts(ph0, div_rt)
    if np.any(counts != N_DIV):
        raise measure.MeasureError(f"divider counts {counts.tolist()}, not {N_DIV} each")
    return int(counts.size)


def edges_in(time, waves, vdd, start, stop):
    """Rising and falling mid-supply edges of each column within (START, STOP)."""
    rises, falls = [], []
    for column in range(waves.shape[1]):
        for edge, found in (("rise", rises), ("fall", falls)):
            train = measure.crossings(time, waves[:, column], vdd / 2, edge)
            found.append(train[(train > start) & (train < stop)])
    return rises, falls


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------
def stop_time(frequency):
    return WINDOW + (CYCLES + 1) / frequency


def circuit(header, netlist_files, stop):
    """agrquad_analog less its TDC, control pins at rest and the ring clamped at the start.

    The TDC loads neither the ring nor its clock path. The codes and gate_en
    change by alter between runs, so every run of a session simulates this
    one circuit.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    lines = dco_sweep.preamble("agrquad quadrature at 800 MHz", header, netlist_files)

    # 100 MHz reference through 50 ohm, as the pad drives it
    cycles = int(stop / T_REF) + 1
    points = loop_deck.reference_pwl(2e-9, cycles, T_REF, REF_EDGE)
    lines += [f"vref ref_src 0 {spice.pwl([(time, level * vdd) for time, level in points])}",
              "rref ref_src ref_in 50"]

    # The reference buffer stays ahead of the ring, as in agrquad_analog. The
    # kit draws mismatch device by device in netlist order, so a seed then
    # gives every device of the ring the draw it has in agrquad_analog.
    lines += ["xref ref_in clk_ref VDD VSS ref_buffer",
              "cw_ref clk_ref VSS 9f",
              "cl_ref clk_ref VSS 4f"]

    # control pins through the logic's drive
    lines += dco_sweep.control_sources(dco_sweep.levels(0, 0), vdd)
    lines += ["", dco_sweep.ring_instance()]

    # every run starts from the clamp state with the gates closed
    clamp = (0.0, 0.0, vdd, vdd)
    lines.append(".ic " + " ".join(f"v({node})={level:g}" for node, level in zip(RING, clamp)))
    lines.append(".ic " + " ".join(f"v({node})={level * vdd:g}"
                                   for node, level in GATES_CLOSED.items()))
    lines.append(".save " + " ".join(f"v({node})" for node in SAVED))
    return "\n".join(lines + [".end", ""])


def alter(session, band, fine, gates_open, vdd):
    levels = dict(dco_sweep.levels(band, fine), gate_en=int(gates_open))
    return session.command("\n".join(f"alter vctl_{name} dc={vdd * level:g}"
                                      for name, level in levels.items()))


class SearchRuns:
    """Ring runs of the code search, made in one session on the bench's own circuit."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0

    def __call__(self, folder, jobs, ic, capture):
        settle, planned = dco_sweep.settling(None)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        found = []
        for job in jobs:
            band, fine, guess, spread, _, _ = job
            step, stop = dco_sweep.plan_window(guess, spread, planned)
            data = folder / f"run{self.runs}.dat"
            alter(self.session, band, fine, False, self.vdd)
            self.session.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
                                 f"wrdata {data} {' '.join(f'v({node})' for node in RING)}\n"
                                 "destroy all")
            found.append(dco_sweep.judge_run(spice.read_columns(data), job, step, settle,
                                             where=f"{data}", vdd=self.vdd))
            self.runs += 1
        return found


def quadrature_run(session, data, band, fine, vdd):
    """Columns of the run at BAND and FINE with the gates opened, written to DATA.

    The time step and the stop hold the judged window of any ring within
    TOLERANCE of the target.
    """
    step = 1.0 / (TARGET * (1.0 + SPREAD) * STEPS_CYCLE)
    stop = stop_time(TARGET * (1.0 - TOLERANCE))
    alter(session, band, fine, True, vdd)
    session.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
                    f"wrdata {data} {' '.join(f'v({node})' for node in SAVED)}\n"
                    "destroy all")
    columns = spice.read_columns(data)
    if columns.shape[1] != 1 + len(SAVED):
        raise spice.SpiceError(f"{data}: unexpected columns")
    return columns


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def judge(data, vdd, frequency):
    """Figures of one run from its columns: time, outputs, gated phases, ring, div_rt, gate_st."""
    time = data[:, 0]
    start, stop = WINDOW, stop_time(frequency)
    inside = (time > start) & (time < stop)
    if not np.any(inside) or np.min(data[inside, -1]) < vdd / 2:
        raise measure.MeasureError("the clock gates were not all open in the judged window")

    groups = {"": data[:, 1:5], "gate_": data[:, 5:9], "ring_": data[:, 9:13]}
    found = {}
    for prefix, waves in groups.items():
        rises, falls = edges_in(time, waves, vdd, start, stop)
        found[f"{prefix}spacing_error_deg"] = spacing_error(rises)
        found[f"{prefix}duty_error_pct"] = duty_error(rises, falls)
        if prefix == "":
            found["frequency_mhz"] = measure.frequency(rises[0]) / 1e6
            for index, error in enumerate(measure.phase_spacing(rises)):
                found[f"spacing{index}_deg"] = error
            for index, (up, down) in enumerate(zip(rises, falls)):
                found[f"duty{index}_pct"] = measure.duty_cycle(up, down)
        if prefix == "ring_":
            ph0 = rises[0]
    div_rt = measure.crossings(time, data[:, 13], vdd / 2, "rise")
    found["divider_cycles"] = division(ph0, div_rt[(div_rt > start) & (div_rt < stop)])
    return found


def law(band, fine, scale):
    """Frequency of the typical tuning law, scaled to the runs at hand."""
    return scale * dco_sweep._guess(band, fine)


def law_code(target, scale):
    """Band whose middle by the law lies nearest TARGET, and the law's fine code there."""
    if not (np.isfinite(scale) and scale > 0):
        raise dco_sweep.SweepError(f"the law's scale must be a positive number, not {scale!r}")
    middle = (dco_sweep.CODES - 1) / 2
    band = int(np.argmin([abs(law(band, middle, scale) - target)
                          for band in range(dco_sweep.BANDS)]))
    top = dco_sweep.CODES - 1
    # the law is linear in the fine code
    low, high = law(band, 0, scale), law(band, top, scale)
    return band, int(round(min(max((target - low) / (high - low) * top, 0), top)))


def target_code(corner, temp, vdd):
    """Band, fine code and gain typed in for CORNER at TEMP and VDD, or None."""
    if corner not in TARGET_CODES:
        return None
    code_temp, code_vdd, band, fine, gain = TARGET_CODES[corner]
    if abs(temp - code_temp) > 0.5 or abs(vdd - code_vdd) > 1e-3:
        return None
    return band, fine, gain


def find_code(run, target=TARGET):
    """Band, fine code and frequency within TOLERANCE / 4 of TARGET.

    RUN(band, fine, guess, spread) gives the ring's frequency. The first run,
    with a wide window, scales the typical law to this corner and sample.
    The law then names the band whose middle lies nearest the target, and
    the fine code follows from the last run in that band by the law's
    slope, then on the secant through the last two runs in it.
    """
    band, fine = law_code(target, 1.0)
    measured = run(band, fine, law(band, fine, 1.0), FIRST_SPREAD)
    runs = [(band, fine, measured)]
    for attempt in range(SEARCH_RUNS + 1):
        if abs(measured / target - 1.0) <= TOLERANCE / 4:
            return band, fine, measured
        if attempt == SEARCH_RUNS:
            break
        scale = measured / law(band, fine, 1.0)
        chosen, guess = law_code(target, scale)
        same = [(code, hz) for runs_band, code, hz in runs if runs_band == chosen]
        if len(same) >= 2 and same[-1][0] != same[-2][0] and same[-1][1] != same[-2][1]:
            (first, first_hz), (last, last_hz) = same[-2], same[-1]
            guess = last + (target - last_hz) * (last - first) / (last_hz - first_hz)
        elif same:
            last, last_hz = same[-1]
            slope = (law(chosen, dco_sweep.CODES - 1, scale) - law(chosen, 0, scale)) / \
                (dco_sweep.CODES - 1)
            guess = last + (target - last_hz) / slope
        band, fine = chosen, int(round(min(max(guess, 0), dco_sweep.CODES - 1)))
        measured = run(band, fine, target, dco_sweep.RERUN_SPREAD)
        runs.append((band, fine, measured))
    raise dco_sweep.SweepError(f"no code within {TOLERANCE / 4:.2%} of {target / 1e6:.0f} MHz "
                               f"after {SEARCH_RUNS + 1} runs; the last ran at "
                               f"{measured / 1e6:.2f} MHz (band {band}, fine {fine})")


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not np.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"{what} is not a positive number: {value!r}")
    return float(value)


def corrected_fine(measured, fine, gain, target=TARGET):
    """Fine code that moves a ring MEASURED at FINE onto TARGET at the nominal GAIN."""
    measured = positive(measured, "the probe run's frequency")
    gain = positive(gain, "the ring's gain")
    code = fine + (target - measured) / gain
    if not 0 <= code <= dco_sweep.CODES - 1:
        raise dco_sweep.SweepError(f"a ring at {measured / 1e6:.2f} MHz on fine {fine} needs "
                                   f"fine {code:.0f} for {target / 1e6:.0f} MHz, outside the DAC")
    return int(round(code))


def judged(run, band, fine, target=TARGET):
    """Figures of RUN(band, fine), refused more than TOLERANCE from TARGET."""
    found = run(band, fine)
    frequency = positive(found.get("frequency_mhz"), "the judged run's frequency") * 1e6
    if abs(frequency / target - 1.0) > TOLERANCE:
        raise measure.MeasureError(f"the judged run ran at {frequency / 1e6:.2f} MHz (band "
                                   f"{band}, fine {fine}), not within {TOLERANCE:.0%} of "
                                   f"{target / 1e6:.0f} MHz")
    return found


def corrected_run(probe, run, start, target=TARGET):
    """Band, fine code and figures of the judged run, from the typed-in code START corrected once.

    PROBE(band, fine) gives the ring's frequency from a short run, and
    RUN(band, fine) the figures of a judged run. START holds the band, the
    fine code and the nominal gain. The probe at the typed-in code moves the
    fine code on that gain, and the judged run follows there.
    """
    band, fine, gain = start
    fine = corrected_fine(probe(band, fine), fine, gain, target)
    return band, fine, judged(run, band, fine, target)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlists = [Path(path) for path in os.environ["SIGNOFF_NETLIST"].split(os.pathsep)]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = dco_sweep.header_value(header, "vdd")
    temp = dco_sweep.header_value(header, "temp")
    start = target_code(os.environ.get("SIGNOFF_CORNER"), temp, vdd)

    # A mismatch sample keeps its draw only within one session, so the ring
    # runs that find the code and the judged run share it.
    with spice.Session(circuit(header, netlists, stop_time(0.9 * TARGET)), folder,
                       "quadrature") as session:
        searched = SearchRuns(session, vdd)

        def search(band, fine, guess, spread):
            job = (band, fine, guess, spread, None, None)
            return dco_sweep._runs(header, netlists, folder / "code", [job],
                                   runner=searched)[0][0]

        def probe(band, fine):
            return search(band, fine, TARGET, PROBE_SPREAD)

        def run(band, fine):
            data = folder / "quadrature.dat"
            return judge(quadrature_run(session, data, band, fine, vdd), vdd, TARGET)

        if start is None:
            band, fine, _ = find_code(search)
            found = judged(run, band, fine)
        else:
            band, fine, found = corrected_run(probe, run, start)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"search_runs = {searched.runs}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (dco_sweep.SweepError, measure.MeasureError, spice.SpiceError, KeyError,
            FileNotFoundError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
