# ==============================================================================
# loop_edges.py   Saved-node edges and reference alignment of loop runs
# ==============================================================================
import numpy as np

import measure


def edges(data, names, level):
    """Rising edges of each saved node, by name."""
    time = data[:, 0]
    return {name: measure.crossings(time, data[:, index + 1], level)
            for index, name in enumerate(names)}


def alignment_shift(ref_edges, div_edges, start, cycle, error, scale=1.0):
    """Move of the reference edges after edge START that puts the divider ERROR after edge CYCLE.

    The ring starts on reference edge START, and the divider edge at CYCLE
    is the (CYCLE - START)th divider edge after it. Divider edges past the
    end of the pre-run are carried on at the mean period of its last three.
    A run at another code has its divider edges come SCALE times as late
    after edge START, the ratio of the pre-run's ring frequency to the new
    one. With SCALE 1 the move is the restart offset of the pre-run itself.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or not np.all(np.isfinite(ref_edges)) \
            or np.any(np.diff(ref_edges) <= 0):
        raise measure.MeasureError("reference edges must be finite and rising")
    if not 0 <= start < cycle < ref_edges.size:
        raise measure.MeasureError(f"pre-run of {ref_edges.size} reference edges holds no "
                                   f"closing edge {cycle} after starting edge {start}")
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.ndim != 1 or not np.all(np.isfinite(div_edges)) \
            or np.any(np.diff(div_edges) <= 0):
        raise measure.MeasureError("divider edges must be finite and rising")
    if not (np.isfinite(scale) and 0.5 < scale < 2.0):
        raise measure.MeasureError(f"frequency ratio {scale!r} out of reach of a code correction")

    restart = ref_edges[start]
    running = div_edges[div_edges > restart]
    if running.size < 3:
        raise measure.MeasureError("need three divider edges after the restart")
    running = restart + (running - restart) * scale
    count = cycle - start
    if count <= running.size:
        landed = running[count - 1]
    else:
        period = 1.0 / measure.frequency(running[-3:])
        landed = running[-1] + (count - running.size) * period
    return float(landed - ref_edges[cycle] - error)
