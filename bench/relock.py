#!/usr/bin/env python3
# ==============================================================================
# relock.py   Standby relock time of the controller at a corner
# ==============================================================================
import json
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic                            # noqa: E402
from logic_env import CORNERS, T_REF_PS, Corner  # noqa: E402

BAND_PS       = 100.0
WINDOW_CYCLES = 300       # 3 us after the exit request
STANDBYS      = {"1ms": 1e-3, "100ms": 0.1}   # long standbys whose droop adds to the drift
TRACE_CYCLES  = 200
GAIN_NAMES    = ["meas_kp_mant", "meas_kp_shift", "meas_ki_mant", "meas_ki_shift",
                 "near_kp_mant", "near_kp_shift", "near_ki_mant", "near_ki_shift", "gains_near",
                 "q_gain", "pass_share", "near_kp_scale", "near_ki_scale"]
FILTER_NAMES  = ["filter_kp_mant", "filter_kp_shift", "filter_ki_mant", "filter_ki_shift"]


class RelockError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------
def relock_time(readings, window_ps=WINDOW_CYCLES * T_REF_PS, band_ps=BAND_PS):
    """ps from the exit request until the phase error stays within BAND_PS for
    the rest of the window, or None where the last reading of the window is out.

    READINGS holds (ps since the exit request, phase error in ps about the TDC
    offset), one a reference edge, the error None where the TDC gave no reading.
    The time is that of the first reading of the last run inside the band.
    """
    if window_ps < 2e6:
        raise RelockError(f"a window of {window_ps / 1e6:.2f} us, at least 2 us needed")
    inside = []
    last = 0.0
    for point in readings:
        try:
            t, error = point
            t = float(t)
            error = None if error is None else float(error)
        except (TypeError, ValueError):
            raise RelockError(f"reading {point!r} is not a time and an error") from None
        if not math.isfinite(t) or (error is not None and not math.isfinite(error)):
            raise RelockError(f"reading {point!r} is not finite")
        # a missing edge could hide an excursion
        if t <= last or t - last > 1.5 * T_REF_PS:
            raise RelockError(f"reading at {t:.0f} ps follows {last:.0f} ps, not one period on")
        last = t
        if t > window_ps:
            break
        inside.append((t, error is not None and abs(error) <= band_ps))
    if not inside or window_ps - inside[-1][0] >= T_REF_PS:
        raise RelockError(f"the readings end before the window of {window_ps / 1e6:.2f} us")

    settled = None
    for t, within in reversed(inside):
        if not within:
            break
        settled = t
    return settled


def worst_time(times):
    """Longest of the relock times, None if any relock never settled."""
    times = list(times)
    if not times:
        raise RelockError("no relock times")
    if any(t is None for t in times):
        return None
    return max(times)


# ------------------------------------------------------------------------------
# One simulation
# ------------------------------------------------------------------------------
def _cpu_s():
    thread = resource.getrusage(resource.RUSAGE_THREAD)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return thread.ru_utime + thread.ru_stime + children.ru_utime + children.ru_stime


def relock_drifts(drift, droop_per_s=0.0, standbys=STANDBYS):
    """(label, fractional frequency change) of every relock: +DRIFT and -DRIFT,
    then each again with what DROOP_PER_S (the ring's fractional fall a second
    in standby, from the vbn line's droop) adds over each long standby. A
    standby whose droop takes the ring 5 % or more away is left out, since no
    retained code reaches back; its relock has no time."""
    if not (math.isfinite(drift) and 0 <= drift < 0.05 and math.isfinite(droop_per_s)):
        raise RelockError(f"drift {drift!r}, droop {droop_per_s!r}")
    found = [("up", drift), ("down", -drift)]
    for name, seconds in standbys.items():
        moved = -droop_per_s * seconds
        if abs(moved) + drift < 0.05:
            found += [(f"up_{name}", drift + moved), (f"down_{name}", -drift + moved)]
    return found


def run(entry, folder, n=8, walk_ps=0.0, white_ps=0.0, drift=0.002, seed=1, name="corner",
        flicker_s2=0.0, droop_per_s=0.0, slow=None):
    """Cold start at N around the plant at ENTRY, then standby relocks with the
    ring moved by +DRIFT and -DRIFT while asleep, and by each of those with the
    droop of every long standby added (relock_drifts). Returns the figures and
    failures.

    The ring walks WALK_PS a reference period and carries the flicker FM
    FLICKER_S2 (S_t(f) = FLICKER_S2 / f^3, in s^2 Hz^2) and the slow excess
    time SLOW (frequencies in Hz, PSDs in s^2/Hz), drawn as the noise model
    draws them; WHITE_PS moves each reading alone.

    The CPU counts this thread and every child that ended during the call.
    """
    started = _cpu_s()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    Corner(name, entry)
    if not 5 <= n <= 8 or walk_ps < 0 or white_ps < 0 or not 0 <= drift < 0.05 \
            or not (math.isfinite(flicker_s2) and flicker_s2 >= 0):
        raise RelockError(f"N {n}, walk {walk_ps} ps, white {white_ps} ps, flicker "
                          f"{flicker_s2}, drift {drift}")
    drifts = relock_drifts(drift, droop_per_s)
    setup = folder / "relock_setup.json"
    setup.write_text(json.dumps(dict(name=name, entry=entry, n=n, walk_ps=walk_ps,
                                     white_ps=white_ps, flicker_s2=flicker_s2,
                                     drift=drift, drifts=drifts, seed=seed,
                                     slow=None if slow is None else [list(map(float, part))
                                                                     for part in slow],
                                     window_cycles=WINDOW_CYCLES), indent=1))

    runner = logic.build(folder / "sim")
    found = logic.run(runner, folder / "sim", "relock_cases", folder / "relock.json",
                      RELOCK_SETUP=str(setup))
    figures = found["figures"]
    failures = list(found["failures"])

    result = dict(name=name, n=n, walk_ps=walk_ps, white_ps=white_ps, flicker_s2=flicker_s2,
                  drift=drift, seed=seed, droop_per_s=droop_per_s)
    gains = figures.get("gains", {})
    for key in GAIN_NAMES:
        result[key] = gains.get(key)
    result["filter_gains"] = gains.get("filter")
    result["measured_g"] = figures.get("measured_g")
    result["true_g"] = figures.get("plant_g")
    result["g_error_pct"] = figures.get("plant_g_error_pct")
    result["threshold_gain"] = figures.get("threshold_gain")
    result["threshold_gain_found"] = figures.get("threshold_gain_found")
    result["threshold_gain_note"] = figures.get("threshold_gain_note")
    result["g_note"] = figures.get("g_note")
    result["calibration_cycles"] = figures.get("calibration_cycles")
    result["states"] = figures.get("states")

    # relock times, the row's over the plain drifts and the long standbys' apart
    times, trace = {}, {}
    for label, moved in drifts:
        rows = found["relocks"].get(label)
        if rows is None:
            failures.append(f"relock with the drift {label}: not run")
            times[label] = None
            continue
        settled = relock_time([(t, error) for t, _, error in rows])
        if settled is None:
            failures.append(f"relock with {100 * moved:+.3f} % drift: the phase error "
                            f"did not stay within {BAND_PS:.0f} ps by "
                            f"{WINDOW_CYCLES * T_REF_PS / 1e6:.1f} us")
        times[label] = None if settled is None else round(settled / 1e6, 3)
        trace[label] = [(index + 1, fine, None if error is None else round(error, 1))
                        for index, (_, fine, error) in enumerate(rows[:TRACE_CYCLES])]
    result["relock_up_us"] = times["up"]
    result["relock_down_us"] = times["down"]
    result["relock_us"] = worst_time([times["up"], times["down"]])
    for name, seconds in STANDBYS.items():
        result[f"relock_{name}_us"] = worst_time([times.get(f"up_{name}"),
                                                  times.get(f"down_{name}")])
        if f"up_{name}" not in times:
            failures.append(f"no relock after {name} of standby: the vbn line's droop moves "
                            f"the ring {-100 * droop_per_s * seconds:+.1f} %")
    for label, _ in drifts:
        opened = figures.get(f"gates_{label}_ps")
        result[f"gates_{label}_us"] = None if opened is None else round(opened / 1e6, 3)
        result[f"gates_{label}_error_ps"] = figures.get(f"gates_{label}_error_ps")
    result["failures"] = failures
    result["cpu_s"] = round(_cpu_s() - started, 1)
    result["trace"] = trace
    report(result)
    return result


def report(result):
    print(f"relock at {result['name']}, N = {result['n']}, walk {result['walk_ps']} ps, "
          f"white {result['white_ps']} ps, flicker {result.get('flicker_s2', 0.0):.3g} s^2 Hz^2, "
          f"drift {100 * result['drift']:.2f} %, droop {result.get('droop_per_s', 0.0):.3g} "
          f"a second, seed {result['seed']}")
    for key in GAIN_NAMES + ["measured_g", "true_g", "g_error_pct", "threshold_gain",
                             "threshold_gain_found", "calibration_cycles", "relock_up_us",
                             "relock_down_us", "relock_us", "relock_1ms_us", "relock_100ms_us",
                             "gates_up_us", "gates_down_us", "gates_up_error_ps",
                             "gates_down_error_ps", "cpu_s"]:
        print(f"{key} = {result[key]}")
    for key, value in zip(FILTER_NAMES, result["filter_gains"] or [None] * 4):
        print(f"{key} = {value}")
    print(f"failures = {len(result['failures'])}")
    for text in result["failures"]:
        print(f"    {text}")
    for key in ("g_note", "threshold_gain_note"):
        if result.get(key):
            print(f"note: {result[key]}")


def main():
    corners = sys.argv[1:] or ["tt"]
    table = json.loads(CORNERS.read_text())["corners"]
    folder = ROOT / "build" / "relock"
    failed = 0
    for name in corners:
        result = run(table[name], folder / name, walk_ps=2.0, white_ps=2.0, name=name)
        failed += len(result["failures"])
    return int(bool(failed))


if __name__ == "__main__":
    sys.exit(main())
