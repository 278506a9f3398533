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
    """Lock code, margin, drift and supply pushing for each target.

    The middle code of each chosen band runs first, and the lock code comes
    from the curve through it and the band's ends. The drift runs then sit
    at that code, where the nominal point is the corner's own temperature
    and supply.
    """
    middle = dco_sweep.CODES // 2
    bands = {name: dco_sweep.lock_codes(low, high, target) for name, target in TARGETS.items()}
    found = dco_sweep.ring_frequencies(
        header, netlists, folder / "middle",
        [(band, middle, (low[band] + high[band]) / 2, None, None) for band in bands.values()],
        ic=state)

    plan, jobs = {}, []
    for (name, target), centre in zip(TARGETS.items(), found):
        band = bands[name]
        curve = [low[band], centre, high[band]]
        lock = dco_sweep.lock_code([0, middle, dco_sweep.CODES - 1], curve, target)
        plan[name] = (band, lock, curve, len(jobs))
        jobs += [(band, int(round(lock)), target, temp, vdd)
                 for temp, vdd in ((None, None),) + DRIFT_TV]
    drift_found = dco_sweep.ring_frequencies(header, netlists, folder / "drift", jobs, ic=state)

    results = {}
    for name, target in TARGETS.items():
        band, lock, curve, first = plan[name]
        drift = drift_found[first:first + 1 + len(DRIFT_TV)]
        kdco = (curve[2] - curve[0]) / (dco_sweep.CODES - 1)
        print(f"lock at {name} MHz: band {band}, fine {lock:.1f}, "
              f"{kdco / 1e3:.1f} kHz a code ({kdco / target * 100:.4f} %)")
        for (temp, vdd), frequency in zip(((None, None),) + DRIFT_TV, drift):
            where = "corner" if temp is None else f"{temp} C {vdd:.2f} V"
            print(f"  fine {int(round(lock))} at {where}: {frequency / 1e6:8.2f} MHz")
        results[name] = (dco_sweep.code_margin_pct(lock), dco_sweep.drift_pct(drift),
                         pushing_pct(drift[1:]))
    return results


def pushing_pct(drift):
    """Frequency change in % per 100 mV over the supply range at the cold end.

    DRIFT holds the frequencies at DRIFT_TV, in order.
    """
    (cold, low_vdd), (cold_again, high_vdd) = DRIFT_TV[:2]
    if cold != cold_again or high_vdd <= low_vdd:
        raise dco_sweep.SweepError("the first two drift points must be one temperature, "
                                   "low supply then high")
    low_hz, high_hz = drift[0], drift[1]
    if not (np.isfinite(low_hz) and np.isfinite(high_hz) and low_hz > 0 and high_hz > 0):
        raise dco_sweep.SweepError("pushing needs positive finite frequencies")
    return float((high_hz / low_hz - 1.0) * 100.0 * 0.1 / (high_vdd - low_vdd))


def main():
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

    lock = {f"margin_{name}_pct": margin for name, (margin, _, _) in results.items()}
    lock["drift_pct"] = max(drift for _, drift, _ in results.values())
    lock["drift_margin_pct"] = (figures["fine_range_pct"] - figures["band_step_pct"]
                                - 2.0 * lock["drift_pct"])
    lock["restart_error_pct"] = abs(restart_error)
    lock["gate_step_pct"] = abs(gate_step)
    # % per 100 mV at -40 C, at the 800 MHz lock code
    lock["pushing_pct_100mv"] = results["800"][2]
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
