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


def alignment_shift(ref_edges, div_edges, cycle, error, release=0.0, scale=1.0):
    """Delay of the reference that puts a divider edge ERROR after reference edge CYCLE.

    The divider edges of the open-loop pre-run are carried on at the mean
    period of the last three, so a preset code off the target still lands
    on ERROR. A run at another code has its divider edges come SCALE times
    as late after RELEASE, the ratio of the old ring frequency to the new.
    The delay is less than one divider period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.ndim != 1 or not 0 <= cycle < ref_edges.size:
        raise measure.MeasureError("pre-run too short for the closing cycle")
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.ndim != 1 or div_edges.size < 3:
        raise measure.MeasureError("need three divider edges in the pre-run")
    if not (np.isfinite(scale) and 0.5 < scale < 2.0):
        raise measure.MeasureError(f"frequency ratio {scale!r} out of reach of a code correction")
    div_edges = release + (div_edges - release) * scale
    period = 1.0 / measure.frequency(div_edges[-3:])
    wanted = ref_edges[cycle] + error
    count = np.ceil((wanted - div_edges[-1]) / period)
    return float(div_edges[-1] + count * period - wanted)
