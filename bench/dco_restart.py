# ==============================================================================
# dco_restart.py   Ring restart after a long clamp and clock-gate opening
# ==============================================================================
from pathlib import Path

import numpy as np

import dco_sweep
import measure
import spice

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
RELEASE      = 1e-9        # dco_en rises
EARLY        = 50e-9       # restart window opens this long after the release
WINDOW       = 16e-9       # every averaging window, 13 cycles at 800 MHz
SETTLED      = 120e-9      # end of the settled window, after the release
GATE_DELAY   = 5e-9        # gate-open window starts this long after gate_en rises
EDGE         = 60e-12
STEPS_CYCLE  = 50
SPREAD       = 0.02        # time step covers a ring this much faster than its target

# master and slave latch of each clock gate, shares of vdd
GATES_CLOSED = {f"xg{gate}.{node}": 0 for gate in range(4) for node in ("m", "s")}


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
def windows(release=RELEASE):
    """(restart, settled, gate-open) windows and the time gate_en rises."""
    gate_open = release + SETTLED
    restart = (release + EARLY, release + EARLY + WINDOW)
    settled = (gate_open - WINDOW, gate_open)
    opened = (gate_open + GATE_DELAY, gate_open + GATE_DELAY + WINDOW)
    return restart, settled, opened, gate_open


def check_gates(time, gate_st, vdd, release=RELEASE):
    """Fail unless gate_st stays low until gate_en rises and is high through the open window."""
    _, _, opened, gate_open = windows(release)
    time, gate_st = np.asarray(time), np.asarray(gate_st)
    before = gate_st[time < gate_open]
    after = gate_st[(time >= opened[0]) & (time <= opened[1])]
    if before.size == 0 or after.size == 0:
        raise measure.MeasureError("the run does not cover both gate windows")
    if np.max(before) > vdd / 2:
        raise measure.MeasureError("a clock gate opened before gate_en rose")
    if np.min(after) < vdd / 2:
        raise measure.MeasureError("the clock gates were not all open in the gate-open window")


def figures(edges, release=RELEASE):
    """Restart error and gate step in percent, signed, from the ring's edge trains.

    The restart error compares the early window with the settled one, and
    the gate step compares the window with the gates open with the settled
    one before gate_en rose.
    """
    restart, settled, opened, _ = windows(release)
    return (measure.frequency_change_pct(edges, settled, restart),
            measure.frequency_change_pct(edges, settled, opened))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(header, netlist_files, band, fine, step, hold_ic):
    """Ring held clamped through the operating point, then released and its gates opened."""
    vdd = dco_sweep.header_value(header, "vdd")
    _, _, opened, gate_open = windows()
    stop = opened[1]
    lines = dco_sweep.preamble("agrquad ring restart and gate opening", header, netlist_files)

    # static controls, then dco_en and gate_en with the logic's edges
    levels = dco_sweep.levels(band, fine)
    for name, level in levels.items():
        if name not in ("dco_en", "gate_en"):
            lines.append(f"vctl_{name} drv_{name} 0 {vdd * level:g}")
    lines.append(f"vctl_dco_en drv_dco_en 0 "
                 f"{spice.pwl([(0.0, 0.0), (RELEASE - EDGE / 2, 0.0), (RELEASE + EDGE / 2, vdd)])}")
    opening = [(0.0, 0.0), (gate_open - EDGE / 2, 0.0), (gate_open + EDGE / 2, vdd)]
    lines.append(f"vctl_gate_en drv_gate_en 0 {spice.pwl(opening)}")
    lines += [f"rctl_{name} drv_{name} {name} {dco_sweep.DRIVE_OHM:g}" for name in levels]
    lines += ["", dco_sweep.ring_instance()]

    # The operating point with dco_en low is the state a clamp of any length
    # leaves. The clock gates' latches that the held phases leave closed are
    # bistable there, so only they are set, to the closed state that gate_en
    # low gives. Leakage decides the divider's dynamic nodes.
    if hold_ic:
        lines.append(".ic " + " ".join(f"v({dco_sweep.INSTANCE}.{node})={level * vdd:g}"
                                       for node, level in hold_ic.items()))

    saved = " ".join(f"v({dco_sweep.INSTANCE}.{node})" for node in dco_sweep.RING) + " v(gate_st)"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata restart.dat {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(task):
    """Restart and gate figures (percent, signed) of one code pair, TASK as a pool passes it."""
    header, netlist_files, folder, band, fine, target = task
    vdd = dco_sweep.header_value(header, "vdd")
    step = 1.0 / (target * (1.0 + SPREAD) * STEPS_CYCLE)
    folder = Path(folder)
    spice.run(deck(header, netlist_files, band, fine, step, GATES_CLOSED), folder, "restart")
    data = spice.read_columns(folder / "restart.dat")
    columns = 2 + len(dco_sweep.RING)
    if data.shape[1] != columns:
        raise spice.SpiceError(f"{folder / 'restart.dat'}: expected {columns} columns")
    check_gates(data[:, 0], data[:, -1], vdd)
    edges = dco_sweep.ring_edges(data[:, 0], data[:, 1:-1], vdd)
    return figures(edges)

