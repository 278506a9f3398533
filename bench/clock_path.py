#!/usr/bin/env python3
# ==============================================================================
# clock_path.py   Benches of divider, retimer, gates and buffers
# ==============================================================================
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("divider", "retimer", "clock_gate", "phase_buffer", "phase_dummy", "sampler_load")

# Highest clock each corner's band map can ask of the divider
TOP_CLOCK = {"tt": 2.0e9, "ff_cold": 2.0e9, "ss_hot": 1.2e9}
LOW_CLOCK = 300e6
CLOCK = 800e6

# Targets, checked at the end of a run
MIN_PULSE_PCT = 40.0
DUTY_PCT = (48.0, 52.0)
BUDGET_MW = {"power_divider_mw": 0.5, "power_gates_mw": 0.4, "power_buffers_mw": 1.2}


# ==============================================================================
# Measurements
# ==============================================================================
def _times(edges, least, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name}: need at least {least} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times must be finite and rising")
    return edges


def transitions(time, value, level):
    """Every crossing of LEVEL in time order, as (times, +1 rising or -1 falling)."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    times = np.concatenate([rise, fall])
    sense = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(times, kind="stable")
    return times[order], sense[order]


def pulse_widths(time, value, level):
    """Widths of the high and of the low intervals that lie between two crossings."""
    times, sense = transitions(time, value, level)
    widths = np.diff(times)
    high = widths[sense[:-1] > 0]
    low = widths[sense[:-1] < 0]
    return high, low


def shortest_pulse(time, value, level, period):
    """Shortest high or low interval between two crossings, in % of PERIOD."""
    if not period > 0:
        raise MeasureError("period must be positive")
    high, low = pulse_widths(time, value, level)
    widths = np.concatenate([high, low])
    if widths.size == 0:
        raise MeasureError("no complete pulse in the waveform")
    return float(widths.min() / period * 100.0)


def duty(time, value, level):
    """Mean high share of the whole cycles, rising edge to rising edge, in %."""
    rise = _times(crossings(time, value, level, "rise"), 2, "duty")
    fall = crossings(time, value, level, "fall")
    periods = np.diff(rise)
    if np.any(np.abs(periods / np.median(periods) - 1.0) > 0.1):
        raise MeasureError("cycles differ by more than 10 %, not one clock")
    shares = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError("each cycle must hold exactly one falling edge")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares) * 100.0)


def edge_delay(cause, effect):
    """For each EFFECT edge, the time since the latest CAUSE edge before it."""
    cause = _times(cause, 1, "cause")
    effect = _times(effect, 1, "effect")
    index = np.searchsorted(cause, effect) - 1
    if np.any(index < 0):
        raise MeasureError("an effect edge comes before every cause edge")
    return effect - cause[index]


def edge_counts(clock, output):
    """Clock edges counted between successive output edges."""
    clock = _times(clock, 2, "clock")
    output = _times(output, 2, "output")
    placed = np.searchsorted(clock, output)
    return np.diff(placed)


def division_ratio(clock, output):
    """The constant number of clock edges per output period."""
    counts = edge_counts(clock, output)
    if not np.all(counts == counts[0]):
        raise MeasureError(f"ratio is not constant: {counts.tolist()}")
    return int(counts[0])


def first_edge(clock, output, release):
    """Ordinal of the clock edge after RELEASE that the first output edge follows."""
    clock = _times(clock, 1, "clock")
    output = _times(output, 1, "output")
    later = output[output > release]
    if later.size == 0:
        raise MeasureError("no output edge after the release")
    count = int(np.sum((clock > release) & (clock < later[0])))
    if count == 0:
        raise MeasureError("the first output edge comes before any clock edge")
    return count


def swing_capacitance(time, current, edges, window, swing):
    """Mean charge drawn within WINDOW either side of each edge, over SWING."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = _times(edges, 1, "edges")
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise MeasureError("current waveform is garbled")
    if not (window > 0 and swing > 0):
        raise MeasureError("window and swing must be positive")
    charges = []
    for edge in edges:
        if edge - window < time[0] or edge + window > time[-1]:
            raise MeasureError("an edge window runs off the waveform")
        inside = (time > edge - window) & (time < edge + window)
        grid = np.concatenate([[edge - window], time[inside], [edge + window]])
        flow = np.interp(grid, time, current)
        charges.append(np.sum(np.diff(grid) * (flow[1:] + flow[:-1]) / 2.0))
    return float(np.mean(charges) / swing)


# ==============================================================================
# Decks
# ==============================================================================
DRIVER = """\
* Bench drivers of kit inverters, junction areas as the xschem templates
.subckt clock_driver in out VDD VSS
XMN1 mid in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 out mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
.subckt logic_driver in out VDD VSS
XMN1 mid in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 mid in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 out mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMP2 out mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends
* Input inverter of the TDC on div_rt, same sizes as in the tdc cell
.subckt tdc_input in VDD VSS
XMN1 out in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 out in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.70 as=0.70 pd=5.38 ps=5.38
.ends
"""


class Corner:
    def __init__(self, header, top=None):
        self.header = Path(header).resolve()
        if not self.header.is_file():
            raise SystemExit(f"no corner header at {self.header}")
        text = self.header.read_text()
        first = text.splitlines()[0].lstrip("* ").strip() if text else ""
        self.name = first if first in TOP_CLOCK else self.header.stem
        self.top = top or TOP_CLOCK.get(self.name)
        if not self.top:
            raise SystemExit(f"unknown corner {self.name!r} in {self.header}; give its top clock")
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
        if not match:
            raise SystemExit(f"{self.header} sets no vdd")
        self.vdd = float(match.group(1))


class Bench:
    def __init__(self, corner, netlists, folder):
        self.corner = corner
        self.netlists = [Path(path).resolve() for path in netlists]
        self.folder = Path(folder)
        self.figures = {}

    def deck(self, name, body, stop, step, probes):
        includes = "\n".join(f".include {path}" for path in self.netlists)
        data = f"{name}.dat"
        return f"""* {name}.sp   {name} bench of the clock path
.include {self.corner.header}
{includes}
.option method=trap klu
{DRIVER}
{body}
.control
set num_threads=1
set wr_singlescale
option numdgt=9
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {data} {' '.join(probes)}
.endc
.end
"""

    def run(self, name, body, stop, step, probes):
        spice.run(self.deck(name, body, stop, step, probes), self.folder, name)
        path = self.folder / f"{name}.dat"
        data = spice.read_columns(path)
        if data.shape[1] != len(probes) + 1:
            raise spice.SpiceError(f"{path}: expected {len(probes) + 1} columns")
        columns = {"time": data[:, 0]}
        for index, probe in enumerate(probes):
            columns[probe] = data[:, index + 1]
        return columns

    def edges(self, wave, probe, edge="rise"):
        return crossings(wave["time"], wave[probe], self.corner.vdd / 2, edge)

    def put(self, name, value):
        self.figures[name] = value
        print(f"{name} = {value:.6g}", flush=True)


def clock_source(name, node, period, delay=0.0, start_high=False):
    high = "{vdd}"
    low, peak = (high, 0) if start_high else (0, high)
    width = period / 2 - 50e-12
    return (f"v{name} {node} VSS pulse({low} {peak} {delay:.6g} 50p 50p {width:.6g} {period:.6g})")


def logic_source(name, node, points):
    """Piecewise-linear logic level with 50 ps edges, POINTS as (time, level 0 or 1)."""
    pairs = []
    for time, level in points:
        if pairs:
            pairs.append(f"{time - 50e-12:.6g} {pairs[-1].split()[1]}")
        pairs.append(f"{time:.6g} {'{vdd}' if level else 0}")
    return f"v{name} {node} VSS pwl({' '.join(pairs)})"


SUPPLIES = """\
vvss VSS 0 0
vclk VDD_CLK 0 {vdd}
vdiv VDD_DIV 0 {vdd}
vgate VDD_GATE 0 {vdd}
vbuf VDD_BUF 0 {vdd}
vload VDD_LOAD 0 {vdd}
vdum VDD_DUM 0 {vdd}
"""


def divider_block(n_sel, rst_points):
    high, low = (n_sel >> 1) & 1, n_sel & 1
    return f"""\
vns1 ns1 VSS {'{vdd}' if high else 0}
vns0 ns0 VSS {'{vdd}' if low else 0}
{logic_source('rst', 'rst_src', rst_points)}
xrstdrv rst_src div_rst VDD_CLK VSS logic_driver
xdiv ph0 ns1 ns0 div_rst div VDD_DIV VSS divider
cw_div div VSS 2f
xrt div ph0 div_rt VDD_DIV VSS retimer
cw_divrt div_rt VSS 12f
cl_divrt div_rt VSS 4f
xtdcin div_rt VDD_LOAD VSS tdc_input
"""


def phase_block(index, phase):
    """Phase route, gate, buffer and lane load for one phase."""
    enable = "gate_en" if index == 0 else f"en{index}"
    enable_next = "gate_st" if index == 3 else f"en{index + 1}"
    return f"""\
cw_{phase} {phase} VSS 4f
xg{index} {phase} {enable} gate_clr {enable_next} gclk{index} VDD_GATE VSS clock_gate
xpb{index} gclk{index} clk_out{index} VDD_BUF VSS phase_buffer
cw_out{index} clk_out{index} VSS 20f
xs{index} clk_out{index} VDD_LOAD VSS sampler_load
"""


CHAIN_WIRES = """\
cw_en1 en1 VSS 2f
cw_en2 en2 VSS 2f
cw_en3 en3 VSS 2f
cl_gst gate_st VSS 6f
"""

PHASES = ("ph0", "ph90", "ph180", "ph270")


def four_phases(period, start=100e-12, start_high=False):
    lines = []
    for index, phase in enumerate(PHASES):
        lines.append(clock_source(f"src{index}", f"src{index}", period, start + index * period / 4,
                                  start_high))
        lines.append(f"xdrv{index} src{index} {phase} VDD_CLK VSS clock_driver")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Benches
# ==============================================================================
def ratio_run(bench, n_sel, clock, tag):
    """Divider and retimer at one clock; returns the ratio on div and on div_rt."""
    period = 1.0 / clock
    ratio = 5 + n_sel
    release = 3 * period
    stop = release + (4 * ratio + 4) * period
    body = (SUPPLIES + clock_source("src", "src", period, 100e-12) +
            "\nxdrv src ph0 VDD_CLK VSS clock_driver\ncw_ph0 ph0 VSS 4f\n" +
            "xgate ph0 VSS VSS en_next gclk VDD_GATE VSS clock_gate\n" +
            divider_block(n_sel, [(0, 1), (release, 0)]))
    wave = bench.run(f"ratio_{tag}", body, stop, period / 60, ["v(ph0)", "v(div)", "v(div_rt)"])
    clock_edges = bench.edges(wave, "v(ph0)")
    found = []
    for probe in ("v(div)", "v(div_rt)"):
        out = bench.edges(wave, probe)
        out = out[out > release + period]
        found.append(division_ratio(clock_edges, out))
    return found


def bench_ratio(bench):
    corner = bench.corner
    misses = 0
    for clock in (LOW_CLOCK, corner.top):
        for n_sel in range(4):
            tag = f"n{5 + n_sel}_{clock / 1e6:.0f}mhz"
            try:
                found = ratio_run(bench, n_sel, clock, tag)
            except MeasureError as error:
                print(f"# ratio {tag}: {error}")
                found = [0, 0]
            bench.put(f"ratio_{tag}", found[1])
            misses += int(found != [5 + n_sel] * 2)
    bench.put("ratio_misses", misses)


def bench_range(bench):
    """Highest and lowest clock at which every ratio is right."""
    high = [3.2e9, 2.8e9, 2.5e9, 2.2e9, 2.0e9, 1.8e9, 1.6e9, 1.4e9, 1.2e9, 1.0e9]
    low = [100e6, 30e6, 10e6]

    def works(clock):
        for n_sel in range(4):
            try:
                if ratio_run(bench, n_sel, clock, f"range_n{5 + n_sel}_{clock / 1e6:.0f}mhz") \
                        != [5 + n_sel] * 2:
                    return False
            except MeasureError:
                return False
        return True

    top = next((clock for clock in high if works(clock)), 0.0)
    bench.put("range_high_mhz", top / 1e6)
    bottom = LOW_CLOCK
    for clock in low:
        if not works(clock):
            break
        bottom = clock
    bench.put("range_low_mhz", bottom / 1e6)


def bench_latency(bench):
    """Ordinal of the ph0 edge after rst falls that the first div_rt edge follows."""
    period = 1.0 / CLOCK
    release, start = 2e-9, 4e-9
    misses = 0
    for n_sel in range(4):
        ratio = 5 + n_sel
        for start_high in (False, True):
            stop = start + (2 * ratio + 3) * period
            body = (SUPPLIES + clock_source("src", "src", period, start, start_high) +
                    "\nxdrv src ph0 VDD_CLK VSS clock_driver\ncw_ph0 ph0 VSS 4f\n" +
                    divider_block(n_sel, [(0, 1), (release, 0)]))
            level = "high" if start_high else "low"
            wave = bench.run(f"latency_n{ratio}_{level}", body, stop, period / 60,
                             ["v(ph0)", "v(div)", "v(div_rt)"])
            clock_edges = bench.edges(wave, "v(ph0)")
            count = first_edge(clock_edges, bench.edges(wave, "v(div_rt)"), release)
            then = first_edge(clock_edges, bench.edges(wave, "v(div)"), release)
            bench.put(f"latency_n{ratio}_{level}", count)
            bench.put(f"latency_div_n{ratio}_{level}", then)
            # ph0 rises first when the ring is released, so the first div_rt edge
            # comes one reference period after the first ph0 edge
            misses += int(count != ratio + 1)
    bench.put("latency_misses", misses)


def bench_retimer(bench):
    """Clock-to-q of div_rt rising at 800 MHz, over N = 5 and 8."""
    period = 1.0 / CLOCK
    delays = []
    for n_sel in (0, 3):
        release = 3 * period
        stop = release + (6 * (5 + n_sel) + 2) * period
        body = (SUPPLIES + clock_source("src", "src", period, 100e-12) +
                "\nxdrv src ph0 VDD_CLK VSS clock_driver\ncw_ph0 ph0 VSS 4f\n" +
                "xgate ph0 VSS VSS en_next gclk VDD_GATE VSS clock_gate\n" +
                divider_block(n_sel, [(0, 1), (release, 0)]))
        wave = bench.run(f"retimer_n{5 + n_sel}", body, stop, period / 250, ["v(ph0)", "v(div_rt)"])
        out = bench.edges(wave, "v(div_rt)")
        delays.append(edge_delay(bench.edges(wave, "v(ph0)"), out[out > release]))
    delays = np.concatenate(delays)
    if delays.size < 6:
        raise MeasureError("too few div_rt edges")
    bench.put("retimer_tcq_ps", float(np.mean(delays)) * 1e12)
    bench.put("retimer_tcq_spread_ps", float(np.ptp(delays)) * 1e12)


def gate_offsets(period):
    """Enable change times within one period: a coarse sweep, then 10 ps steps near both ph0 edges."""
    coarse = [k * period / 16 for k in range(16)]
    fine = [edge + k * 10e-12 for edge in (0.0, period / 2) for k in range(16)]
    return sorted(coarse + fine)


def bench_gate(bench):
    """Shortest pulse on every gated phase while gate_en changes at points across one period."""
    period = 1.0 / CLOCK
    spacing = 6 * period
    offsets = gate_offsets(period)
    first = 4 * period
    points = [(0, 0)]
    for index, offset in enumerate(offsets):
        for level in (1, 0):
            slot = 2 * index + (1 - level)
            points.append((first + slot * spacing + 100e-12 + offset, level))
    stop = points[-1][0] + spacing
    body = (SUPPLIES + four_phases(period) + CHAIN_WIRES +
            logic_source("en", "en_src", points) + "\nxendrv en_src gate_en VDD_CLK VSS logic_driver\n" +
            "vclr gate_clr VSS 0\n" +
            "".join(phase_block(index, phase) for index, phase in enumerate(PHASES)))
    probes = [f"v(gclk{k})" for k in range(4)] + [f"v(clk_out{k})" for k in range(4)] + ["v(gate_st)"]
    wave = bench.run("gate", body, stop, period / 150, probes)
    worst = 100.0
    for probe in probes[:8]:
        rise = bench.edges(wave, probe)
        if rise.size < 3 * len(offsets):
            raise MeasureError(f"{probe} passed too few pulses ({rise.size})")
        worst = min(worst, shortest_pulse(wave["time"], wave[probe], bench.corner.vdd / 2, period))
    bench.put("gate_min_pulse_pct", worst)
    # the last gate must report every opening and closing, after the power-up state
    changes = np.concatenate([bench.edges(wave, "v(gate_st)"), bench.edges(wave, "v(gate_st)", "fall")])
    bench.put("gate_st_changes", int(np.sum(changes > first)))
    bench.put("gate_changes", 2 * len(offsets))


def bench_clear(bench):
    """Gates powered up open with the ring stopped, cleared, then restarted closed."""
    period = 1.0 / CLOCK
    clear_on, clear_off, start = 1e-9, 2e-9, 3e-9
    stop = start + 8 * period
    probes = [f"v(gclk{k})" for k in range(4)] + [f"v(clk_out{k})" for k in range(4)]
    # latch states of a gate that powered up open
    vdd = bench.corner.vdd
    starts = "".join(f".ic v(xg{k}.m)={vdd} v(xg{k}.mb)=0 v(xg{k}.s)={vdd} v(xg{k}.sb)=0 "
                     f"v(xg{k}.enabled)={vdd}\n" for k in range(4))
    starts += f".ic v(en1)={vdd} v(en2)={vdd} v(en3)={vdd} v(gate_st)={vdd}\n"
    for start_high in (True, False):
        level = "high" if start_high else "low"
        body = (SUPPLIES + four_phases(period, start, start_high) + CHAIN_WIRES +
                "vgate_en gate_en VSS 0\n" +
                logic_source("clr", "clr_src", [(0, 0), (clear_on, 1), (clear_off, 0)]) +
                "\nxclrdrv clr_src gate_clr VDD_CLK VSS logic_driver\n" +
                "".join(phase_block(index, phase) for index, phase in enumerate(PHASES)) + starts)
        wave = bench.run(f"clear_{level}", body, stop, period / 100, probes + ["v(gate_clr)"])
        time = wave["time"]
        if start_high:
            early = time < clear_on
            opened = min(float(np.max(wave[f"v(clk_out{k})"][early])) for k in range(4))
            bench.put("clear_open_before_v", opened)
            asserted = bench.edges(wave, "v(gate_clr)")[0]
            closed = max(bench.edges(wave, f"v(clk_out{k})", "fall")[0] for k in range(4))
            bench.put("clear_close_ps", (closed - asserted) * 1e12)
        late = time > clear_off
        stray = max(float(np.max(wave[probe][late])) for probe in probes)
        bench.put(f"clear_stray_{level}_v", stray)


def bench_path(bench):
    """Four phases at 800 MHz with the divider, dummies, gates open and buffers loaded."""
    period = 1.0 / CLOCK
    release = 3 * period
    settle = release + 8 * period
    stop = settle + 4 * 8 * period
    body = (SUPPLIES + four_phases(period) + CHAIN_WIRES + "vgate_en gate_en VSS {vdd}\nvclr gate_clr VSS 0\n" +
            "".join(phase_block(index, phase) for index, phase in enumerate(PHASES)) +
            divider_block(3, [(0, 1), (release, 0)]) +
            "xdum90 ph90 VDD_DUM VSS phase_dummy\nxdum180 ph180 VDD_DUM VSS phase_dummy\n"
            "xdum270 ph270 VDD_DUM VSS phase_dummy\n")
    probes = (list(f"v({phase})" for phase in PHASES) + [f"v(gclk{k})" for k in range(4)] +
              [f"v(clk_out{k})" for k in range(4)] +
              ["v(div_rt)", "i(vdiv)", "i(vgate)", "i(vbuf)", "i(vdum)"])
    wave = bench.run("path", body, stop, period / 200, probes)
    keep = wave["time"] > settle
    window = {key: value[keep] for key, value in wave.items()}
    vdd = bench.corner.vdd
    level = vdd / 2

    def rising(probe):
        return crossings(window["time"], window[probe], level, "rise")

    def delay(cause, effect):
        cause, effect = rising(cause), rising(effect)
        return float(np.mean(edge_delay(cause, effect[effect > cause[0]])))

    duties = [duty(window["time"], window[f"v(clk_out{k})"], level) for k in range(4)]
    inputs = [duty(window["time"], window[f"v({phase})"], level) for phase in PHASES]
    bench.put("duty_min_pct", min(duties))
    bench.put("duty_max_pct", max(duties))
    bench.put("duty_shift_pct", max(abs(out - into) for out, into in zip(duties, inputs)))
    gate_delay = [delay(f"v({phase})", f"v(gclk{k})") for k, phase in enumerate(PHASES)]
    buffer_delay = [delay(f"v(gclk{k})", f"v(clk_out{k})") for k in range(4)]
    bench.put("gate_delay_ps", np.mean(gate_delay) * 1e12)
    bench.put("buffer_delay_ps", np.mean(buffer_delay) * 1e12)

    # phase nodes show the load match, outputs the path match
    skew, load_skew = [], []
    for k in range(1, 4):
        out = delay("v(clk_out0)", f"v(clk_out{k})")
        ring = delay("v(ph0)", f"v({PHASES[k]})")
        skew.append(abs(out - ring))
        load_skew.append(abs(ring - k * period / 4))
    bench.put("path_skew_ps", max(skew) * 1e12)
    bench.put("phase_load_skew_ps", max(load_skew) * 1e12)

    # supply currents over whole divider periods
    div_edges = rising("v(div_rt)")
    if div_edges.size < 3:
        raise MeasureError("too few div_rt edges for the supply average")
    span = (window["time"] >= div_edges[0]) & (window["time"] <= div_edges[-1])
    time = window["time"][span]
    for probe, name in (("i(vdiv)", "power_divider_mw"), ("i(vgate)", "power_gates_mw"),
                        ("i(vbuf)", "power_buffers_mw"), ("i(vdum)", "power_dummies_mw")):
        current = -window[probe][span]
        mean = np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2) / (time[-1] - time[0])
        bench.put(name, mean * vdd * 1e3)


def bench_load(bench):
    """Charge drawn per rising swing by the real ph0 load, the dummy and the sampler."""
    period = 1.0 / CLOCK
    release = 3 * period
    settle = release + 8 * period
    stop = settle + 2 * 8 * period
    body = (SUPPLIES + clock_source("src", "src", period, 100e-12) +
            "\nxdrv src ph0 VDD_CLK VSS clock_driver\n" +
            clock_source("srd", "srd", period, 100e-12) + "\nxdrd srd phd VDD_CLK VSS clock_driver\n" +
            clock_source("srs", "srs", period, 100e-12) + "\nxdrs srs phs VDD_CLK VSS clock_driver\n" +
            "vreal ph0 ph0_pin 0\nvdummy phd phd_pin 0\nvsampler phs phs_pin 0\n" +
            divider_block(3, [(0, 1), (release, 0)]).replace("xdiv ph0 ", "xdiv ph0_pin ")
            .replace("xrt div ph0 ", "xrt div ph0_pin ") +
            "xdum phd_pin VDD_LOAD VSS phase_dummy\nxsl phs_pin VDD_LOAD VSS sampler_load\n")
    probes = ["v(ph0)", "v(phd)", "v(phs)", "i(vreal)", "i(vdummy)", "i(vsampler)"]
    wave = bench.run("load", body, stop, period / 200, probes)
    keep = wave["time"] > settle
    time = wave["time"][keep]
    vdd = bench.corner.vdd
    results = {}
    for node, probe, name in (("v(ph0)", "i(vreal)", "real"), ("v(phd)", "i(vdummy)", "dummy"),
                              ("v(phs)", "i(vsampler)", "sampler")):
        edges = crossings(time, wave[node][keep], vdd / 2, "rise")
        edges = edges[(edges > time[0] + period / 4) & (edges < time[-1] - period / 4)]
        results[name] = swing_capacitance(time, wave[probe][keep], edges, period / 4, vdd)
        bench.put(f"load_{name}_ff", results[name] * 1e15)
    bench.put("load_error_pct", (results["dummy"] - results["real"]) / results["real"] * 100.0)


def bench_sampler(bench):
    """Charge drawn per rising swing by one lane sampler load."""
    period = 1.0 / CLOCK
    settle = 3 * period
    stop = settle + 6 * period
    body = (SUPPLIES + clock_source("src", "src", period, 100e-12) +
            "\nxdrv src phs VDD_CLK VSS clock_driver\nvsampler phs phs_pin 0\n"
            "xsl phs_pin VDD_LOAD VSS sampler_load\n")
    wave = bench.run("sampler", body, stop, period / 200, ["v(phs)", "i(vsampler)"])
    keep = wave["time"] > settle
    time = wave["time"][keep]
    edges = crossings(time, wave["v(phs)"][keep], bench.corner.vdd / 2, "rise")
    edges = edges[(edges > time[0] + period / 4) & (edges < time[-1] - period / 4)]
    capacitance = swing_capacitance(time, wave["i(vsampler)"][keep], edges, period / 4, bench.corner.vdd)
    bench.put("sampler_ff", capacitance * 1e15)
    return capacitance


def typical_header(models):
    """Typical corner includes of the kit's continuous models under MODELS."""
    models = Path(models)
    parts = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             "corners/tt.spice", "corners/tt/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    switches = "".join(f".param {name}=1\n" for name in
                       ("corner_factor", "process_mc_factor", "mismatch_factor"))
    return ("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n" + switches +
            "".join(f".include {models / part}\n" for part in parts) + ".temp 27\n.param vdd=1.8\n")


BENCHES = {"ratio": bench_ratio, "latency": bench_latency, "retimer": bench_retimer,
           "gate": bench_gate, "clear": bench_clear, "path": bench_path, "load": bench_load,
           "range": bench_range, "sampler": bench_sampler}
DEFAULT = ("ratio", "latency", "retimer", "gate", "clear", "path", "load", "sampler")


def misses(figures):
    """Targets missed by the figures of this run, as readable lines."""
    found = []
    for name in ("ratio_misses", "latency_misses"):
        if figures.get(name, 0) != 0:
            found.append(f"{name} = {figures[name]:g}")
    if "gate_min_pulse_pct" in figures and figures["gate_min_pulse_pct"] < MIN_PULSE_PCT:
        found.append(f"gate_min_pulse_pct {figures['gate_min_pulse_pct']:.1f} < {MIN_PULSE_PCT}")
    if figures.get("gate_st_changes") != figures.get("gate_changes"):
        found.append("gate_st missed an opening or a closing")
    for name in ("clear_stray_high_v", "clear_stray_low_v"):
        if name in figures and figures[name] > 0.3:
            found.append(f"{name}: a cleared gate let a pulse through")
    if "clear_open_before_v" in figures and figures["clear_open_before_v"] < 1.0:
        found.append("clear bench did not start with the gates open")
    for name in ("duty_min_pct", "duty_max_pct"):
        if name in figures and not DUTY_PCT[0] <= figures[name] <= DUTY_PCT[1]:
            found.append(f"{name} {figures[name]:.2f} outside {DUTY_PCT}")
    for name, budget in BUDGET_MW.items():
        if name in figures and figures[name] > budget:
            found.append(f"{name} {figures[name]:.3f} over {budget}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Short benches of the clock path cells.")
    parser.add_argument("benches", nargs="*", help=f"any of {', '.join(BENCHES)}")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cells netlist (default the xschem netlists in build/netlist)")
    parser.add_argument("--out", default=None, help="run folder (default build/clock_path/CORNER)")
    parser.add_argument("--top-mhz", type=float, default=None,
                        help="highest divider clock, for a corner outside the three of the limits")
    args = parser.parse_args(argv)
    if not args.header:
        parser.error("give --header or set SIGNOFF_HEADER")
    corner = Corner(args.header, args.top_mhz * 1e6 if args.top_mhz else None)
    if args.netlist:
        netlists = [args.netlist]
    else:
        netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    for path in netlists:
        if not Path(path).is_file():
            raise SystemExit(f"no netlist at {path} (run make netlist)")
    names = args.benches or list(DEFAULT)
    unknown = [name for name in names if name not in BENCHES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    bench = Bench(corner, netlists, args.out or ROOT / "build" / "clock_path" / corner.name)
    print(f"# corner {corner.name}, vdd {corner.vdd}")
    for name in names:
        BENCHES[name](bench)
    missed = misses(bench.figures)
    for line in missed:
        print(f"# miss: {line}")
    bench.put("misses", len(missed))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
