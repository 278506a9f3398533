# ==============================================================================
# dco_sweep.py   Ring frequency runs, band map and lock codes
# ==============================================================================
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "spice" / "agrquad_analog.spice"
RING_CELL = "agrquad_ring"
INSTANCE  = "xring"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
BANDS          = 32
CODES          = 1024
STEPS_CYCLE    = 50
SETTLE_CYCLES  = 1           # from a settled state
STATE_CYCLES   = 3           # from the clamp state
MEASURE_CYCLES = 1.3         # half the ring's edge trains then hold a whole cycle
GUESS_SPREAD   = 0.08        # time step and stop cover a ring this much off its guess
FIRST_SPREAD   = 0.60        # the same for runs with no neighbour to guess from
DRIFT_SPREAD   = 0.15        # the same for runs at another temperature or supply
RERUN_SPREAD   = 0.15        # the same around the frequency a run off its guess measured
RERUNS         = 2           # runs of a point off its guess, after the first
DRIVE_OHM      = 1e3
WORKERS        = int(os.environ.get("AGRQUAD_WORKERS", "3"))
SESSION_RUNS   = 20          # a session expands the netlist in about 3 runs, so a batch splits at 20

RING = ("ph0", "ph90", "ph180", "ph270")
CORE_NODES = ("head1", "foot1", "head2", "foot2",
              "latch_head1a", "latch_head1b", "latch_foot1a", "latch_foot1b",
              "latch_head2a", "latch_head2b", "latch_foot2a", "latch_foot2b")

PORTS = ([f"band{bit}" for bit in range(4, -1, -1)]
         + [f"fine{bit}" for bit in range(9, -1, -1)]
         + ["dco_en", "bias_en", "dac_en", "n_sel1", "n_sel0", "div_rst", "gate_en", "gate_clr",
            "div_rt", "gate_st"] + [f"clk_out{phase}" for phase in range(4)]
         + ["VDD", "VSS"])

# Band search as the IP holds it: ring on, divider at N = 8, gates closed
HELD = {"dco_en": 1, "bias_en": 1, "dac_en": 1, "n_sel1": 1, "n_sel0": 1, "div_rst": 0,
        "gate_en": 0, "gate_clr": 0}


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def header_value(header, name):
    """A number set in the corner header by .param NAME= or .temp."""
    text = Path(header).read_text()
    pattern = r"^\s*\.temp\s+([-+0-9.eE]+)" if name == "temp" else \
        rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)"
    found = re.findall(pattern, text, re.M | re.I)
    if not found:
        raise SweepError(f"{header} sets no {name}")
    return float(found[-1])


def levels(band, fine):
    if not (0 <= band < BANDS and 0 <= fine < CODES):
        raise SweepError(f"codes out of range: band {band}, fine {fine}")
    values = dict(HELD)
    values.update({f"band{bit}": (band >> bit) & 1 for bit in range(5)})
    values.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(10)})
    return values


def preamble(title, header, netlist_files):
    """Title, options, the corner and the netlists, with the supply at the header's vdd."""
    # rshunt (1 Tohm on every node, 2 pA at most) lets the operating point
    # converge without true gmin stepping. KLU runs these decks in about 0.7
    # of Sparse's time; a .noise deck sets sparse again, since KLU refuses it.
    lines = [f"* {title}", ".option method=trap rshunt=1e12 klu",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in netlist_files]
    lines += [f".include {ANALOG}", "", "vsup VDD 0 {vdd}", "vgnd VSS 0 0"]
    return lines


def control_sources(values, vdd):
    """Static control pins, each through the logic's drive resistance."""
    lines = []
    for name, level in values.items():
        lines.append(f"vctl_{name} drv_{name} 0 {vdd * level:g}")
        lines.append(f"rctl_{name} drv_{name} {name} {DRIVE_OHM:g}")
    return lines


def ring_instance():
    return f"{INSTANCE} " + " ".join(PORTS) + f" {RING_CELL}"


def deck(header, netlist_files, runs, probes=(f"{INSTANCE}.ph0",), ic=None, forced=None):
    """One ngspice session that runs every (band, fine, step, stop, temp, vdd) of RUNS.

    Codes, supply and temperature change between runs with alter and option,
    so the kit's subcircuits are expanded once. FORCED, if given, is a node
    and a level for each run, held by a source.
    """
    vdd_header = header_value(header, "vdd")
    temp_header = header_value(header, "temp")
    lines = preamble("agrquad ring runs", header, netlist_files)

    band, fine = runs[0][:2]
    lines += control_sources(levels(band, fine), vdd_header)
    lines += ["", ring_instance()]
    if forced:
        lines.append(f"vforce {forced[0]} 0 dc {forced[1][0]:.6f}")

    # start from a settled state if given, else from the clamp state with ph0 about to rise
    clamp = (0.0, 0.0, vdd_header, vdd_header)
    start = ic or {f"{INSTANCE}.{node}": value for node, value in zip(RING, clamp)}
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in start.items()))

    saved = " ".join(f"v({node})" for node in probes)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale"]
    for index, (band, fine, step, stop, temp, vdd) in enumerate(runs):
        vdd = vdd_header if vdd is None else vdd
        lines.append(f"option temp={temp_header if temp is None else temp:g}")
        lines.append(f"alter vsup dc={vdd:g}")
        lines += [f"alter vctl_{name} dc={vdd * level:g}"
                  for name, level in levels(band, fine).items()]
        if forced:
            lines.append(f"alter vforce dc={forced[1][index]:.6f}")
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata run{index}.dat {saved}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------
def plan_window(guess, spread, settle):
    step = 1.0 / (guess * (1.0 + spread) * STEPS_CYCLE)
    stop = (settle + MEASURE_CYCLES) / (guess * (1.0 - spread))
    return step, stop


def ring_edges(time, waves, vdd):
    """Rising and falling mid-supply edges of every wave (columns of WAVES)."""
    waves = np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape[0] != np.size(time):
        raise SweepError("waves must be a column for each node")
    return [measure.crossings(time, waves[:, column], vdd / 2, edge)
            for column in range(waves.shape[1]) for edge in ("rise", "fall")]


def ring_frequency_of(time, waves, vdd, start):
    """Frequency from the edges of the ring phases after START.

    Every edge train (phase and direction) with a whole cycle after START
    enters one fit with its own offset. Four of the eight trains must take
    part, which a window of 1.3 cycles from a ph0 rising edge gives.
    """
    waves = np.asarray(waves, dtype=float)
    late = np.asarray(time) >= start
    if not np.any(late) or np.min(np.ptp(waves[late], axis=0)) < 0.6 * vdd:
        raise SweepError("ring swing below 60 % of the supply: stopped or latched")
    edges = [train[train >= start] for train in ring_edges(time, waves, vdd)]
    whole = [train for train in edges if train.size >= 2]
    if len(whole) < min(4, len(edges)):
        raise SweepError(f"only {len(whole)} edge trains hold a whole cycle after settling")
    return 1.0 / measure.common_period(whole)


def last_cycle_frequency(time, waves, vdd):
    """Frequency from the last cycle of every edge train, None without a whole cycle."""
    trains = [train[-2:] for train in ring_edges(time, waves, vdd) if train.size >= 2]
    return 1.0 / measure.common_period(trains) if trains else None


def settled_start(time, wave, vdd, cycles):
    """Time of the rising edge that ends CYCLES cycles of WAVE, counted from its first."""
    edges = measure.crossings(time, wave, vdd / 2, "rise")
    if edges.size <= cycles:
        raise SweepError(f"only {edges.size} rising edges, {cycles + 1} needed to settle")
    return float(edges[cycles])


def settling(ic):
    """Cycles to settle and cycles planned before them, from a state IC or from the clamp.

    The first rising edge comes up to half a cycle late from a state, a
    cycle from the clamp.
    """
    settle = SETTLE_CYCLES if ic else STATE_CYCLES
    return settle, settle + 0.5 if ic else settle + 1


def judge_run(data, job, step, settle, nodes=RING, capture=False, prefix=INSTANCE, where="",
              vdd=None):
    """(frequency, state, error) of one run's columns: time, then NODES.

    A run off its guess returns the frequency it could measure, if any, with
    its error and no state.
    """
    band, fine, guess, spread, temp, supply = job
    time, supply = data[:, 0], supply or vdd
    waves = data[:, 1:1 + len(RING)]
    where = f"{where} (band {band}, fine {fine})"
    try:
        # the settling counts whole ring cycles, whatever the guess
        start = settled_start(time, data[:, 1], supply, settle) - 1e-15
        frequency = ring_frequency_of(time, waves, supply, start)
    except (SweepError, measure.MeasureError) as error:
        return last_cycle_frequency(time, waves, supply), None, f"{where}: {error}"
    if step * frequency * STEPS_CYCLE > 1.0 + 1e-6:
        return frequency, None, (f"{where}: ring at {frequency / 1e6:.1f} MHz outran its guess, "
                                 f"fewer than {STEPS_CYCLE} steps a cycle")
    state = None
    if capture:
        # ph0 at its minimum, just before a rising edge: with ph0 at a rail the
        # divider and retimer it clocks find their operating point at once
        edges = measure.crossings(time, data[:, 1], supply / 2, "rise")
        edges = edges[edges >= start]
        window = (time >= edges[-2]) & (time <= edges[-1])
        instant = np.flatnonzero(window)[np.argmin(data[window, 1])]
        state = {f"{prefix}.{node}": float(data[instant, 1 + column])
                 for column, node in enumerate(nodes)}
    return frequency, state, None


def _session(task):
    """One ngspice session over its jobs; frequency, state if CAPTURE, and error of each."""
    header, netlist_files, folder, jobs, ic, capture, prefix = task
    vdd_header = header_value(header, "vdd")
    settle, planned = settling(ic)
    runs = [(band, fine) + plan_window(guess, spread, planned) + (temp, vdd)
            for band, fine, guess, spread, temp, vdd in jobs]
    nodes = list(RING) + ([f"xdco.{node}" for node in CORE_NODES] if capture else [])
    folder = Path(folder)
    spice.run(deck(header, netlist_files, runs, [f"{INSTANCE}.{node}" for node in nodes], ic),
              folder, "runs")

    found = []
    for index, job in enumerate(jobs):
        data = spice.read_columns(folder / f"run{index}.dat")
        found.append(judge_run(data, job, runs[index][2], settle, nodes, capture, prefix,
                               f"{folder} run {index}", vdd_header))
    return found


def session_chunks(count, workers=None):
    """Indices of COUNT jobs split into sessions: one per SESSION_RUNS, at most WORKERS."""
    workers = WORKERS if workers is None else workers
    sessions = max(1, min(workers, -(-count // SESSION_RUNS)))
    return np.array_split(np.arange(count), sessions)


def _sessions(header, netlist_files, folder, jobs, ic, capture, prefix):
    """Results of _session for JOBS, a session a worker.

    Each session expands the netlist once, which costs as much as a few
    short runs, so a batch takes one more session only for SESSION_RUNS runs.
    """
    chunks = session_chunks(len(jobs))
    count = len(chunks)
    tasks = [(str(header), [str(path) for path in netlist_files],
              str(Path(folder) / f"worker{index}"), [jobs[item] for item in chunk], ic, capture,
              prefix)
             for index, chunk in enumerate(chunks)]
    if count > 1:
        with ProcessPoolExecutor(count) as pool:
            results = list(pool.map(_session, tasks))
    else:
        results = [_session(tasks[0])]
    return [result for chunk in results for result in chunk]


def _runs(header, netlist_files, folder, jobs, ic=None, capture=False, prefix=INSTANCE,
          runner=None):
    """(frequency, state) of JOBS (band, fine, guess, spread, temp, vdd).

    The runs off their guess run again as one more batch, each around the
    frequency it measured. A point still off after RERUNS such batches
    fails the batch. RUNNER, if given, runs a batch in place of new
    sessions, as runner(folder, jobs, ic, capture) with _session's results.
    """
    jobs = list(jobs)
    found = [None] * len(jobs)
    pending = list(range(len(jobs)))
    for attempt in range(RERUNS + 1):
        where = Path(folder) / f"rerun{attempt}" if attempt else folder
        batch = [jobs[index] for index in pending]
        results = runner(where, batch, ic, capture) if runner else \
            _sessions(header, netlist_files, where, batch, ic, capture, prefix)
        failed = []
        for index, (frequency, state, error) in zip(pending, results):
            if error is None:
                found[index] = (frequency, state)
                continue
            band, fine, guess, spread, temp, vdd = jobs[index]
            # No whole cycle in the window means a stopped ring or one far below
            # the window, so the next window reaches down to a fifth of its low end.
            window = (frequency, RERUN_SPREAD) if frequency else \
                (guess * (1.0 - spread) / 2, FIRST_SPREAD)
            jobs[index] = (band, fine) + window + (temp, vdd)
            failed.append((index, error))
        if not failed:
            return found
        pending = [index for index, _ in failed]
    raise SweepError(f"{failed[0][1]}, still after {RERUNS} reruns")


def _guess(band, fine):
    """First guess before any run: 1.24 GHz at the top, 5.6 % of C0 a band unit.

    The guess sits 10 % over the typical ring. With FIRST_SPREAD it covers
    band 31 at ff_cold, 1.57 times its typical frequency, and band 0 at the
    ss crossing, 0.78 times.
    """
    return 1.24e9 * (0.667 + 0.333 * fine / (CODES - 1)) / (1.0 + 0.0556 * band)


def ring_frequencies(header, netlist_files, folder, jobs, ic=None):
    """Frequencies in Hz of (band, fine, guess, temp, vdd) jobs in one batch.

    A guess of None starts the run from the clamp state with a wide window.
    """
    spread = [((GUESS_SPREAD if temp is None and vdd is None else DRIFT_SPREAD), guess)
              if guess else (FIRST_SPREAD, _guess(band, fine))
              for band, fine, guess, temp, vdd in jobs]
    full = [(band, fine, first, width, temp, vdd)
            for (band, fine, _, temp, vdd), (width, first) in zip(jobs, spread)]
    found = _runs(header, netlist_files, folder, full, ic)
    return np.array([frequency for frequency, _ in found])


def ring_frequency(header, netlist_files, folder, band, fine, temp=None, vdd=None, guess=None,
                   ic=None):
    """Frequency in Hz at one code pair with the ring's loads in agrquad_analog."""
    return float(ring_frequencies(header, netlist_files, folder, [(band, fine, guess, temp, vdd)],
                                  ic)[0])


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------
def band_map(header, netlist_files, folder, states=None):
    """Arrays (low_hz, high_hz) of bands 0..31 at fine 0 and fine 1023.

    STATES, if a dict, receives the settled state of band 0 at each DAC end.
    """
    folder = Path(folder)
    ends = (0, CODES - 1)

    # both ends of bands 0 and 31 from the clamp state
    jobs = [(band, fine, _guess(band, fine), FIRST_SPREAD, None, None)
            for band in (0, BANDS - 1) for fine in ends]
    first = _runs(header, netlist_files, folder / "ends", jobs, capture=True)
    top = {fine: first[index][0] for index, fine in enumerate(ends)}
    bottom = {fine: first[2 + index][0] for index, fine in enumerate(ends)}
    found = {fine: first[index][1] for index, fine in enumerate(ends)}
    if states is not None:
        states.update(found)

    # the rest from band 0's state, guessed from f = f0 / (1 + s k)
    jobs = []
    for fine in ends:
        slope = (top[fine] / bottom[fine] - 1.0) / (BANDS - 1)
        jobs += [(band, fine, top[fine] / (1.0 + slope * band), GUESS_SPREAD, None, None)
                 for band in range(1, BANDS - 1)]
    rest = np.array([frequency for frequency, _ in
                     _runs(header, netlist_files, folder / "bands", jobs, found[0])])
    rest = rest.reshape(2, BANDS - 2)
    low = np.concatenate(([top[0]], rest[0], [bottom[0]]))
    high = np.concatenate(([top[ends[1]]], rest[1], [bottom[ends[1]]]))
    return low, high


def fine_curve(header, netlist_files, folder, band, codes, low_hz=None, high_hz=None, ic=None):
    """Frequencies at CODES in one band; LOW_HZ and HIGH_HZ, if known, guide the runs."""
    jobs = []
    for code in (int(code) for code in codes):
        guess = low_hz + (high_hz - low_hz) * code / (CODES - 1) if low_hz and high_hz else None
        jobs.append((band, code, guess, None, None))
    return ring_frequencies(header, netlist_files, folder, jobs, ic)


# ------------------------------------------------------------------------------
# Band search and lock point
# ------------------------------------------------------------------------------
def _checked_map(low_hz, high_hz):
    low = np.asarray(low_hz, dtype=float)
    high = np.asarray(high_hz, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise SweepError("band map needs equal 1-D arrays of two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise SweepError("band map holds a non-finite frequency")
    if np.any(low <= 0) or np.any(high <= low):
        raise SweepError("each band's high end must lie above its positive low end")
    return low, high


def lock_codes(low_hz, high_hz, target_hz):
    """Band that the search chooses for TARGET_HZ.

    The search climbs from the band of lowest frequency (the highest band
    code) and stops at the first band whose middle lies at or above the
    target. Of that band and the one before it, it chooses the one that
    leaves the target farther from both DAC ends, which is the band a search
    that keeps 12.5 % of the range chooses whenever such a band exists. The
    bench prints the margin, so a shortfall shows there.
    """
    low, high = _checked_map(low_hz, high_hz)
    if not (np.isfinite(target_hz) and target_hz > 0):
        raise SweepError(f"target must be a positive frequency, not {target_hz!r}")
    if target_hz < low.min() or target_hz > high.max():
        raise SweepError(f"no band reaches {target_hz / 1e6:.1f} MHz")

    order = np.argsort(low)
    candidates = []
    for band in order:
        candidates = (candidates + [int(band)])[-2:]
        if (low[band] + high[band]) / 2 >= target_hz:
            break
    margins = [lock_margin(low[band], high[band], target_hz) for band in candidates]
    return candidates[int(np.argmax(margins))]


def lock_margin(low, high, target):
    """Least distance of TARGET to a band end, as a share of the band's span."""
    position = (target - low) / (high - low)
    return float(min(position, 1.0 - position))


def lock_code(codes, frequencies, target):
    """Fine code that gives TARGET, interpolated on a monotonic fine curve."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < 2:
        raise SweepError("fine curve needs equal 1-D arrays of two or more points")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise SweepError("fine curve must rise with the code")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise SweepError(f"{target / 1e6:.1f} MHz lies outside the fine curve")
    return float(np.interp(target, frequencies, codes))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def band_figures(low_hz, high_hz):
    """Cover (MHz), least overlap, least fine range and largest band step (%)."""
    low, high = _checked_map(low_hz, high_hz)
    cover_low, cover_high, overlap = measure.band_cover(low, high)
    fine_range = float(np.min(high / low - 1.0) * 100.0)
    steps = np.concatenate((low[:-1] / low[1:], high[:-1] / high[1:])) - 1.0
    if np.any(steps <= 0):
        raise SweepError("frequency does not fall at every band step")
    return dict(cover_low_mhz=cover_low / 1e6, cover_high_mhz=cover_high / 1e6,
                overlap_pct=overlap, fine_range_pct=fine_range,
                band_step_pct=float(steps.max() * 100.0))


def drift_pct(frequencies):
    """Largest frequency change over a set of conditions, as a share of the lowest."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise SweepError("drift needs two or more frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise SweepError("drift needs positive finite frequencies")
    return float((frequencies.max() - frequencies.min()) / frequencies.min() * 100.0)


def code_margin_pct(code):
    """Distance of a fine code to the nearer DAC end, as a share of the code range."""
    if not (np.isfinite(code) and 0 <= code <= CODES - 1):
        raise SweepError(f"fine code {code!r} outside the DAC")
    return float(min(code, CODES - 1 - code) / CODES * 100.0)


# ------------------------------------------------------------------------------
# Preset for the loop bench
# ------------------------------------------------------------------------------
def search_band(run, target, first=BANDS // 2):
    """Highest band whose mid code reaches TARGET, band 0 where none does.

    RUN(bands) gives the mid-code frequencies of a list of bands in one
    batch. The period grows about linearly with the band, so the edge is
    guessed on that line, between the measured bands either side of the
    target once there are such, and the guessed edge and the band above it
    run next. The search takes a few batches where a bisection takes six
    runs one after another.
    """
    middle = CODES // 2
    measured = {first: float(run([first])[0])}
    for _ in range(BANDS):
        reaching = [band for band, hz in measured.items() if hz >= target]
        low = max(reaching) if reaching else None
        missing = [band for band, hz in measured.items()
                   if hz < target and (low is None or band > low)]
        high = min(missing) if missing else None
        if low is not None and high == low + 1:
            return low
        if low == BANDS - 1:
            return low
        if low is None and high == 0:
            return 0

        if low is not None and high is not None:
            # the period's line between the two bands either side
            share = (1 / target - 1 / measured[low]) / (1 / measured[high] - 1 / measured[low])
            band = min(max(int(low + share * (high - low)), low), high - 1)
        else:
            known = low if low is not None else high
            scale = measured[known] / _guess(known, middle)
            guessed = [band for band in range(BANDS) if scale * _guess(band, middle) >= target]
            band = max(guessed) if guessed else 0
            band = max(band, low + 1) if low is not None else min(band, high - 1)
        wanted = [each for each in (band, band + 1) if each < BANDS and each not in measured]
        if not wanted:
            raise SweepError(f"the ring's mid-code frequency does not fall with the band "
                             f"about band {band}")
        measured.update(zip(wanted, (float(value) for value in run(wanted))))
    raise SweepError("the band search did not settle")


def preset_for(header, netlist_files, folder, target, curve=True):
    """Band, fine code, Kdco (Hz a code), band ends and fine curve near TARGET.

    The curve is a pair of lists, codes and frequencies in Hz. Without CURVE
    it holds the band's ends alone and the code lies on the line between them.

    Finds the highest band whose mid code reaches the target instead of
    mapping every band, and lands on the band that lock_codes picks from a
    full map.
    """
    folder = Path(folder)
    found = search_band(lambda bands: ring_frequencies(
        header, netlist_files, folder / f"search{min(bands)}",
        [(band, CODES // 2, None, None, None) for band in bands]), target)

    bands = sorted({found, min(found + 1, BANDS - 1)})
    jobs = [(band, fine, None, None, None) for band in bands for fine in (0, CODES - 1)]
    measured = ring_frequencies(header, netlist_files, folder / "ends", jobs)
    measured = measured.reshape(len(bands), 2)
    band = bands[0]
    if len(bands) > 1:
        band = bands[lock_codes(measured[:, 0], measured[:, 1], target)]

    low_hz, high_hz = measured[bands.index(band)]
    codes = [0, 256, 512, 768, CODES - 1] if curve else [0, CODES - 1]
    inner = list(fine_curve(header, netlist_files, folder / "curve", band, codes[1:-1],
                            low_hz, high_hz)) if curve else []
    found = np.array([low_hz] + inner + [high_hz])
    code = lock_code(codes, found, target)
    fine = int(round(code))
    kdco = float(np.interp(code, codes, np.gradient(found, codes)))
    return band, fine, kdco, float(low_hz), float(high_hz), (codes, [float(f) for f in found])
