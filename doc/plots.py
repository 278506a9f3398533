#!/usr/bin/env python3
# ==============================================================================
# plots.py   Datasheet plots from sign-off run folders
# ==============================================================================
# Writes doc/plots/tuning_curves.png, doc/plots/lock_transient.png,
# doc/plots/cold_start.png and doc/plots/phase_noise.png, all committed, from
# the folders of a signoff run (default build/signoff/agrquad).
import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BAND = re.compile(r"^band\s+(\d+):\s+([0-9.]+) to\s+([0-9.]+) MHz")
CORNERS = ("tt", "ss_hot", "ff_cold")


def band_map(log):
    """Band number, low and high frequency (MHz) printed by the dco bench."""
    rows = [BAND.match(line) for line in Path(log).read_text().splitlines()]
    rows = [(int(m.group(1)), float(m.group(2)), float(m.group(3))) for m in rows if m]
    if len(rows) != 32:
        raise ValueError(f"{log}: expected 32 bands, found {len(rows)}")
    return np.array(rows)


def tuning_curves(run, target):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, colour in zip(CORNERS, ("k", "tab:red", "tab:blue")):
        rows = band_map(run / "spec" / "dco" / corner / "command.log")
        for band, low, high in rows:
            axes.plot([0, 1023], [low, high], color=colour, linewidth=0.7,
                      label=corner if band == 0 else None)
    axes.axhspan(500, 800, color="0.9", zorder=0)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("DCO bands, fine code 0 to 1023 (schematic)")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def lock_transient(run, target):
    """Settling run, transistor step run and model on one axis of cycles after the step."""
    folder = run / "spec" / "loop" / "tt"
    settling = np.loadtxt(folder / "settle" / "settle_error.txt")
    step = np.loadtxt(folder / "phase_error.txt")
    step_at = int(np.flatnonzero(np.diff(settling[:, 1]) < -50e-12)[0]) + 1
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(settling[:, 0] - settling[step_at, 0], settling[:, 1] * 1e12, "b.-",
              linewidth=0.8, label="settling run (behavioural ring, transistor TDC)")
    cycles = np.arange(step.shape[0]) - 1
    axes.plot(cycles, step[:, 0] * 1e12, "k.-", linewidth=0.8, label="step run (transistors)")
    axes.plot(cycles, step[:, 1] * 1e12, "r-", linewidth=0.8,
              label="model from the step run's state")
    axes.axhline(0.0, color="0.6", linewidth=0.5)
    axes.set_xlabel("reference cycle after the 100 ps step")
    axes.set_ylabel("divider minus reference, less threshold (ps)")
    axes.set_title("Lock from 150 ps and a 100 ps reference step, tt (schematic)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def cold_start(run, target):
    """Band, fine code and phase error of the logic bench's cold start at tt, N = 6."""
    trace = json.loads((run / "spec" / "logic" / "tt" / "cases" / "trace_lock_n6_tt.json").read_text())
    rows = trace["rows"]
    cycles = np.array([row[0] for row in rows])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(cycles, [row[2] for row in rows], "k-", linewidth=0.6, label="fine code")
    twin = top.twinx()
    twin.plot(cycles, [row[1] for row in rows], "tab:red", linewidth=0.8, label="band")
    twin.set_ylabel("band", color="tab:red")
    top.set_ylabel("fine code")
    locked = [(row[0], row[3] * 1e-3) for row in rows if row[3] is not None and abs(row[3]) < 2e3]
    bottom.plot([c for c, _ in locked], [e for _, e in locked], "b.", markersize=1)
    bottom.set_ylabel("phase error (ns)")
    bottom.set_xlabel("reference cycle after reset")
    for cycle, state in trace["states"]:
        if state in ("BAND_HI", "FINE", "OPEN", "MEASURE", "DITHER", "RUN"):
            for axes in (top, bottom):
                axes.axvline(cycle, color="0.7", linewidth=0.5)
            top.text(cycle, 0.95, state.lower(), fontsize=6, rotation=90, va="top",
                     transform=top.get_xaxis_transform())
    top.set_title("Cold start at tt, N = 6 (logic bench)")
    figure.tight_layout()
    figure.savefig(target)


def worst_jitter_corner(run):
    """The corner whose model bench printed the largest jitter_rms_ps."""
    found = {}
    for corner in CORNERS:
        log = (run / "spec" / "model" / corner / "command.log").read_text()
        values = re.findall(r"^jitter_rms_ps = ([0-9.]+)$", log, re.M)
        if len(values) != 1:
            raise ValueError(f"{corner}: the model bench printed no single jitter_rms_ps")
        found[corner] = float(values[0])
    return max(found, key=found.get), found


def phase_noise(run, target):
    """Closed-loop phase noise by source at the corner with the most jitter (model)."""
    corner, _ = worst_jitter_corner(run)
    data = json.loads((run / "spec" / "model" / corner / "spectra.json").read_text())
    f_hz = np.asarray(data["f_hz"])
    carrier = data["carrier_hz"]

    def dbc(psd):
        return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.maximum(psd, 1e-300) / 2)

    # the quantised run's spectrum averaged over 20 bins a decade, for reading
    edges = np.geomspace(f_hz[0], f_hz[-1], int(20 * np.log10(f_hz[-1] / f_hz[0])) + 1)
    index = np.digitize(f_hz, edges)
    total = np.asarray(data["total"])
    kept = [i for i in np.unique(index) if np.any(index == i)]
    centres = [np.exp(np.mean(np.log(f_hz[index == i]))) for i in kept]
    means = [np.mean(total[index == i]) for i in kept]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(centres, dbc(np.asarray(means)), "k-", linewidth=0.8,
                  label="quantised loop, all in-loop sources")
    names = {"ring": "ring devices", "dac": "fine DAC", "bias": "bias",
             "ref_tdc": "reference buffer and TDC"}
    for key, label in names.items():
        axes.semilogx(f_hz, dbc(np.asarray(data[key])), linewidth=0.8, label=label)
    axes.axvspan(10e3, 50e6, color="0.93", zorder=0)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner} (model, estimate from device noise)",
                   fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run")
    parser.add_argument("run", nargs="?", default=ROOT / "build" / "signoff" / "agrquad",
                        type=Path)
    args = parser.parse_args()
    out = ROOT / "doc" / "plots"
    out.mkdir(exist_ok=True)
    tuning_curves(args.run, out / "tuning_curves.png")
    lock_transient(args.run, out / "lock_transient.png")
    cold_start(args.run, out / "cold_start.png")
    phase_noise(args.run, out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
