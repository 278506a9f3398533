#!/usr/bin/env python3
# ==============================================================================
# dco.py   Band map, lock margins and drift of the DCO
# ==============================================================================
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco_restart
import dco_sweep
import measure
import spice

TARGETS  = {"500": 500e6, "800": 800e6}
DRIFT_TV = ((-40, 1.71), (-40, 1.89), (125, 1.71), (125, 1.89))


def straight_code(low, high, target):
    """Band the search chooses and the fine code a straight line across it predicts."""
    band = dco_sweep.lock_codes(low, high, target)
    code = int(round((target - low[band]) / (high[band] - low[band]) * (dco_sweep.CODES - 1)))
    return band, code


def lock_and_drift(header, netlists, folder, low, high, state):
    """Lock code, margin and drift for each target, from one batch of runs.

    The drift runs sit at the code that a straight line across the band
    predicts, a few codes from the true lock point. Their nominal point is
    the corner's own temperature and supply.
    """
    middle = dco_sweep.CODES // 2
    plan, jobs = {}, []
    for name, target in TARGETS.items():
        band, code = straight_code(low, high, target)
        plan[name] = (band, code, len(jobs))
        guess_middle = (low[band] + high[band]) / 2
        jobs.append((band, middle, guess_middle, None, None))
        jobs += [(band, code, target, temp, vdd) for temp, vdd in ((None, None),) + DRIFT_TV]
    found = dco_sweep.ring_frequencies(header, netlists, folder, jobs, ic=state)

    results = {}
    for name, target in TARGETS.items():
        band, code, first = plan[name]
        curve = [low[band], found[first], high[band]]
        lock = dco_sweep.lock_code([0, middle, dco_sweep.CODES - 1], curve, target)
        drift = found[first + 1:first + 2 + len(DRIFT_TV)]
        kdco = (curve[2] - curve[0]) / (dco_sweep.CODES - 1)
        print(f"lock at {name} MHz: band {band}, fine {lock:.1f}, "
              f"{kdco / 1e3:.1f} kHz a code ({kdco / target * 100:.4f} %)")
        for (temp, vdd), frequency in zip(((None, None),) + DRIFT_TV, drift):
            where = "corner" if temp is None else f"{temp} C {vdd:.2f} V"
            print(f"  fine {code} at {where}: {frequency / 1e6:8.2f} MHz")
        results[name] = (dco_sweep.code_margin_pct(lock), dco_sweep.drift_pct(drift))
    return results


def main():
    # The loop bench's pre-run and transistor runs are the longest chain of a
    # sign-off run, so the DCO benches yield the cores to it.
    os.nice(5)
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlists = [Path(path) for path in os.environ["SIGNOFF_NETLIST"].split(os.pathsep)]
    folder = Path(os.environ["SIGNOFF_DIR"])

    states = {}
    low, high = dco_sweep.band_map(header, netlists, folder / "map", states)
    for band in range(dco_sweep.BANDS):
        print(f"band {band:2d}: {low[band] / 1e6:8.2f} to {high[band] / 1e6:8.2f} MHz")
    figures = dco_sweep.band_figures(low, high)
    # band figures first, so that a target out of reach still leaves them in the log
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # restart and gate opening at the 800 MHz code beside the lock runs
    band, code = straight_code(low, high, TARGETS["800"])
    task = (str(header), [str(path) for path in netlists], str(folder / "restart"), band, code,
            TARGETS["800"])
    with ProcessPoolExecutor(1) as pool:
        restart = pool.submit(dco_restart.run, task)
        results = lock_and_drift(header, netlists, folder / "lock", low, high, states[0])
        restart_error, gate_step = restart.result()
    print(f"restart at 800 MHz (band {band}, fine {code}): {restart_error:+.4f} % "
          f"{dco_restart.EARLY * 1e9:.0f} ns after the release, gates opened {gate_step:+.4f} %")

    lock = {f"margin_{name}_pct": margin for name, (margin, _) in results.items()}
    lock["drift_pct"] = max(drift for _, drift in results.values())
    lock["drift_margin_pct"] = (figures["fine_range_pct"] - figures["band_step_pct"]
                                - 2.0 * lock["drift_pct"])
    lock["restart_error_pct"] = abs(restart_error)
    lock["gate_step_pct"] = abs(gate_step)
    for name, value in lock.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (dco_sweep.SweepError, measure.MeasureError, dco_sweep.spice.SpiceError,
            KeyError, FileNotFoundError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
