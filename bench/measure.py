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
# Lock and jitter figures
# ------------------------------------------------------------------------------
def edge_offsets(reference, clock):
    """For each reference edge, the time from it to the nearest clock edge."""
    reference = _edges(reference, 1, "reference edges")
    clock = _edges(clock, 1, "clock edges")
    if clock.size == 1:
        return clock[0] - reference

    after = np.clip(np.searchsorted(clock, reference), 1, clock.size - 1)
    before = after - 1
    near = np.where(np.abs(clock[after] - reference) < np.abs(clock[before] - reference),
                    clock[after], clock[before])
    return near - reference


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
