# ==============================================================================
# measure.py   Edge, jitter, phase and band measurements
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def _edges(edges, least, what="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"need at least {least} {what}, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} must be finite and rising")
    return edges


def _positive(number, what):
    number = float(number)
    if not (np.isfinite(number) and number > 0):
        raise MeasureError(f"{what} must be a positive number")
    return number


def _count(number, least, what):
    if isinstance(number, bool) or not isinstance(number, (int, np.integer)) or number < least:
        raise MeasureError(f"{what} must be a whole number of at least {least}")
    return int(number)


def _pulses(rises, falls):
    """Rising and falling edges merged, checked to alternate."""
    rises = _edges(rises, 1, "rising edges")
    falls = _edges(falls, 1, "falling edges")
    times = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(np.diff(times) <= 0) or np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return times, kinds


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------
def crossings(time, value, level, edge="rise"):
    """Times where VALUE crosses LEVEL, linearly interpolated."""
    time, value = _waveform(time, value)
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("level must be finite")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a train of like edges, from a straight-line fit."""
    edges = _edges(edges, 3)
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    return float(1.0 / period)


def duty_cycle(rises, falls):
    """Mean high time of a clock over its whole cycles, in percent."""
    times, kinds = _pulses(rises, falls)
    start = np.nonzero(kinds)[0]
    start = start[start + 2 < times.size]
    if start.size == 0:
        raise MeasureError("need one whole cycle, rise to rise")
    high = times[start + 1] - times[start]
    period = times[start + 2] - times[start]
    return float(100.0 * high.sum() / period.sum())


def period_jitter_pp(edges):
    """Peak-to-peak spread of the periods between like edges."""
    periods = np.diff(_edges(edges, 3))
    return float(periods.max() - periods.min())


def min_pulse_pct(rises, falls, period):
    """Shortest high or low pulse between two edges, as a share of PERIOD."""
    period = _positive(period, "period")
    times, _ = _pulses(rises, falls)
    return float(100.0 * np.diff(times).min() / period)


# ------------------------------------------------------------------------------
# Ring frequency over windows and after a step
# ------------------------------------------------------------------------------
def _edge_sets(edges):
    """One train of like edges, or a list of them, as a list of checked arrays."""
    if isinstance(edges, np.ndarray) and edges.ndim == 1:
        edges = [edges]
    sets = [_edges(train, 0) for train in edges]
    if not sets:
        raise MeasureError("need at least one edge train")
    return sets


def common_period(edges):
    """Period fitted to one or more trains of like edges, each with its own offset.

    The trains (such as the rising and falling edges of every ring phase)
    share one slope in a least-squares fit on their edge counts, so a
    window of one cycle already gives the period of every train.
    """
    sets = _edge_sets(edges)
    if any(train.size < 2 for train in sets):
        raise MeasureError("every edge train needs two or more edges")
    counts = [np.arange(train.size, dtype=float) for train in sets]
    centred_counts = np.concatenate([count - count.mean() for count in counts])
    centred_edges = np.concatenate([train - train.mean() for train in sets])
    period = float(np.dot(centred_counts, centred_edges) / np.dot(centred_counts, centred_counts))
    if not period > 0:
        raise MeasureError("edges do not advance")
    return period


def window_frequency(edges, start, stop, least=3):
    """Mean frequency of the edges in [START, STOP), LEAST or more edges a train."""
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError("window must run forward between finite times")
    inside = []
    for train in _edge_sets(edges):
        chosen = train[(train >= start) & (train < stop)]
        if chosen.size < least:
            raise MeasureError(f"{chosen.size} edges between {start * 1e9:.2f} and "
                               f"{stop * 1e9:.2f} ns, {least} needed")
        inside.append(chosen)
    return 1.0 / common_period(inside)


def frequency_change_pct(edges, reference, window):
    """Change of the mean frequency in WINDOW against REFERENCE, in percent.

    REFERENCE and WINDOW are (start, stop) pairs. A ring running faster in
    WINDOW gives a positive change.
    """
    before = window_frequency(edges, *reference)
    after = window_frequency(edges, *window)
    return float((after - before) / before * 100.0)


def cycle_frequencies(edges, pattern=1, after=None):
    """Time of each cycle's closing edge and the cycle's own frequency.

    With PATTERN above 1, the mean deviation of each cycle position modulo
    PATTERN over the last whole patterns that end before AFTER[1] is taken
    off every cycle. A divider by N on the ring loads one edge in N a little
    more, and this removes that fixed pattern from the cycle frequencies.
    """
    edges = _edges(edges, 3)
    ends, frequencies = edges[1:], 1.0 / np.diff(edges)
    pattern = _count(pattern, 1, "pattern")
    if pattern == 1:
        return ends, frequencies
    inside = np.flatnonzero((ends > after[0]) & (ends <= after[1]))
    whole = inside.size // pattern * pattern
    if whole < 2 * pattern:
        raise MeasureError(f"the settled window holds fewer than {2 * pattern} cycles")
    chosen = inside[-whole:]
    deviation = frequencies[chosen] - frequencies[chosen].mean()
    offsets = np.array([deviation[chosen % pattern == position].mean()
                        for position in range(pattern)])
    return ends, frequencies - offsets[np.arange(frequencies.size) % pattern]


def _step_sides(edges, change, before, after):
    """Old and new frequency of a step at CHANGE, from windows BEFORE and AFTER it."""
    if not (np.isfinite(change) and before[1] <= change <= after[0]):
        raise MeasureError("the step must lie between the two windows")
    old = window_frequency(edges, *before)
    new = window_frequency(edges, *after)
    if abs(new - old) < 1e-6 * old:
        raise MeasureError("the frequency did not change by 1 ppm or more")
    return old, new


def settle_time(edges, change, before, after, share=0.05, pattern=1):
    """Time from CHANGE until every cycle's frequency stays within SHARE of the final change.

    EDGES are like edges of one ring phase. BEFORE and AFTER are windows
    (start, stop) holding the old and the settled new frequency, and PATTERN
    is as in cycle_frequencies. A cycle counts from its closing edge, and a
    step the first cycle already meets settles in no time.
    """
    edges = _edges(edges, 3)
    old, new = _step_sides(edges, change, before, after)
    ends, frequencies = cycle_frequencies(edges, pattern, after)
    judged = (ends > change) & (ends < after[1])
    outside = np.flatnonzero(judged & (np.abs(frequencies - new) > share * abs(new - old)))
    if not np.any(judged):
        raise MeasureError("no whole cycle after the step")
    return float(ends[outside[-1]] - change) if outside.size else 0.0


def step_fractions(edges, change, before, after, times, pattern=1):
    """Share of the final frequency change reached TIMES after CHANGE.

    Cycle frequencies are placed at their mid-times and interpolated, so a
    share is an average over the cycle around it.
    """
    edges = _edges(edges, 3)
    old, new = _step_sides(edges, change, before, after)
    times = np.asarray(times, dtype=float)
    middles = (edges[1:] + edges[:-1]) / 2
    if times.size == 0 or np.any(change + times > middles[-1]) or np.any(times <= 0):
        raise MeasureError("step times must be positive and inside the run")
    _, frequencies = cycle_frequencies(edges, pattern, after)
    frequency = np.interp(change + times, middles, frequencies)
    return (frequency - old) / (new - old)


def step_time_constant(edges, change, before, after, longest=50e-9, pattern=1):
    """Time constant of a first-order frequency step fitted to the cycle frequencies.

    Each cycle's frequency is compared with the exact mean of the model
    old + (new - old) (1 - exp(-t / tau)) over that cycle, so cycles near
    the step are fitted without bias. Searches 1 ps to LONGEST.
    """
    edges = _edges(edges, 3)
    old, new = _step_sides(edges, change, before, after)
    use = (edges[1:] > change) & (edges[1:] < after[1])
    if np.count_nonzero(use) < 3:
        raise MeasureError("fewer than 3 cycles after the step")
    start, stop = edges[:-1][use], edges[1:][use]
    measured = (cycle_frequencies(edges, pattern, after)[1][use] - old) / (new - old)

    def model(tau):
        # integral of (1 - exp(-t / tau)) over the part of each cycle past the step
        low = np.maximum(start - change, 0.0)
        high = stop - change
        integral = (high - low) - tau * (np.exp(-low / tau) - np.exp(-high / tau))
        return integral / (stop - start)

    taus = np.geomspace(1e-12, longest, 400)
    errors = [np.sum((model(tau) - measured) ** 2) for tau in taus]
    best = int(np.argmin(errors))
    fine = np.geomspace(taus[max(best - 1, 0)], taus[min(best + 1, taus.size - 1)], 200)
    errors = [np.sum((model(tau) - measured) ** 2) for tau in fine]
    return float(fine[int(np.argmin(errors))])


# ------------------------------------------------------------------------------
# Lock and jitter figures
# ------------------------------------------------------------------------------
def nearest_edges(reference, clock):
    """For each reference edge, the index of the nearest clock edge."""
    reference = _edges(reference, 1, "reference edges")
    clock = _edges(clock, 1, "clock edges")
    if clock.size == 1:
        return np.zeros(reference.size, dtype=int)

    after = np.clip(np.searchsorted(clock, reference), 1, clock.size - 1)
    return np.where(np.abs(clock[after] - reference) < np.abs(clock[after - 1] - reference),
                    after, after - 1)


def edge_offsets(reference, clock):
    """For each reference edge, the time from it to the nearest clock edge."""
    reference = _edges(reference, 1, "reference edges")
    clock = _edges(clock, 1, "clock edges")
    return clock[nearest_edges(reference, clock)] - reference


def rms_share_pct(first, second, step):
    """RMS difference of two equal-length error sequences, in % of STEP."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or first.shape != second.shape:
        raise MeasureError("need two error sequences of one length")
    step = float(step)
    if not (np.isfinite(step) and step != 0.0):
        raise MeasureError("step must be finite and not zero")
    difference = first - second
    if not np.all(np.isfinite(difference)):
        raise MeasureError("an error sequence holds a value that is not finite")
    return float(np.sqrt(np.mean(difference ** 2)) / abs(step) * 100.0)


def wander_pp(reference, clock, cycles):
    """Peak-to-peak offset of CLOCK from REFERENCE over the last CYCLES edges."""
    cycles = _count(cycles, 2, "cycles")
    reference = _edges(reference, cycles, "reference edges")[-cycles:]
    clock = _edges(clock, 2, "clock edges")
    if reference[0] < clock[0] or reference[-1] > clock[-1]:
        raise MeasureError("clock edges do not span the reference edges")

    # An offset near half a clock period flips between the two neighbouring
    # edges, so fold every offset into one period around their circular mean.
    offsets = edge_offsets(reference, clock)
    after = np.clip(np.searchsorted(clock, reference), 1, clock.size - 1)
    local = clock[after] - clock[after - 1]
    centre = np.angle(np.mean(np.exp(2j * np.pi * offsets / local))) / (2 * np.pi)
    offsets = offsets - local * np.round(offsets / local - centre)
    return float(offsets.max() - offsets.min())


def tie_pp(edges, period):
    """Peak-to-peak time interval error against an ideal clock of PERIOD."""
    edges = _edges(edges, 2)
    period = _positive(period, "period")
    ideal = edges[0] + period * np.arange(edges.size)
    error = edges - ideal
    return float(error.max() - error.min())


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------
def phase_spacing(phases):
    """Error of each spacing between successive phases from an even split.

    PHASES holds the rising edges of each phase in phase order (ph0 first).
    Each phase's position is its circular mean delay after ph0 over the
    whole ph0 cycles. Spacing i runs from phase i to phase i+1, the last one
    back to ph0, and its error is in degrees against 360/len(PHASES).
    """
    if len(phases) < 2:
        raise MeasureError("need two or more phases")
    first = _edges(phases[0], 2, "ph0 edges")
    edges = [_edges(p, 1, "phase edges") for p in phases[1:]]
    start, period = first[:-1], np.diff(first)

    position = [0.0]
    for phase in edges:
        index = np.searchsorted(phase, start)
        if np.any(index >= phase.size):
            raise MeasureError("a phase stops before ph0")
        delay = (phase[index] - start) / period
        if np.any(delay >= 1.0):
            raise MeasureError("a phase misses a ph0 cycle")
        angle = np.angle(np.mean(np.exp(2j * np.pi * delay)), deg=True)
        position.append(float(angle % 360.0))

    spacing = np.diff(position + [360.0])
    error = (spacing - 360.0 / len(phases) + 180.0) % 360.0 - 180.0
    return [float(e) for e in error]


def worst_of(values, target=0.0):
    """Largest distance of any value from TARGET, such as the worst phase."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("need one or more values")
    if not (np.all(np.isfinite(values)) and np.isfinite(target)):
        raise MeasureError("values must be finite")
    return float(np.abs(values - target).max())


# ------------------------------------------------------------------------------
# Slow waveforms
# ------------------------------------------------------------------------------
def window_mean(time, value, start, stop):
    """Time average of a waveform over [START, STOP], which it must span."""
    time, value = _waveform(time, value)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError("window must run forward between finite times")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the waveform does not span the window")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    return float(np.trapezoid(levels, points) / (stop - start))


def settled_after(time, error, bound):
    """First time from which ERROR stays within +-BOUND to the waveform's end.

    The waveform must end inside the bound, and the time is interpolated
    on the last crossing of the bound.
    """
    time, error = _waveform(time, error)
    bound = _positive(bound, "bound")
    outside = np.flatnonzero(np.abs(error) > bound)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the waveform ends outside its bound")
    level = np.sign(error[last]) * bound
    share = (error[last] - level) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------
def band_cover(low, high):
    """Cover and least overlap of bands given each band's frequency span.

    LOW and HIGH hold each band's lowest and highest frequency, in band code
    order. The overlap of two neighbouring codes is their shared span as a
    share of the wider of their two fine ranges, so a gap is negative. When
    every neighbouring pair overlaps, the bands cover the whole span from the
    lowest to the highest frequency returned.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError("need the span of two or more bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("band span holds a non-finite value")
    if np.any(high <= low):
        raise MeasureError("each band's high end must lie above its low end")

    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    wider = np.maximum(high[:-1] - low[:-1], high[1:] - low[1:])
    overlap = 100.0 * shared / wider
    return float(low.min()), float(high.max()), float(overlap.min())
