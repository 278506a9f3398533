#!/usr/bin/env python3
# ==============================================================================
# seeds_table.py   Model bench figures over seeds, as a datasheet table
# ==============================================================================
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_low_cold", "ss_low_hot", "ff_high_room",
           "ff_high_cold")
FIGURES = ("g_error_pct", "bandwidth_mhz", "peaking_db", "jitter_rms_ps", "relock_up_us",
           "relock_down_us", "relock_100ms_us")


class SeedsError(ValueError):
    pass


def read_log(text):
    """{seed: {figure: value}} and the count of seeds that failed to calibrate,
    from the model bench's printed lines."""
    count = re.search(r"^seeds = (\d+)$", text, re.M)
    failed = re.search(r"^calibration_failures = (\d+)$", text, re.M)
    if not count or not failed:
        raise SeedsError("the log holds no seed count or calibration failures")
    found = {seed: {} for seed in range(1, int(count.group(1)) + 1)}
    for seed, name, value in re.findall(r"^seed(\d+)_(\w+) = (\S+)$", text, re.M):
        if int(seed) not in found:
            raise SeedsError(f"seed {seed} beyond the {count.group(1)} run")
        if name in FIGURES:
            found[int(seed)][name] = number(value, f"seed {seed}: {name}")
    # the gates' opening after each relock, the latest and the largest error
    for seed, label, opened, error in re.findall(
            r"^seed(\d+)_gates_(\w+)_us = (\S+) \(error (\S+) ps\)$", text, re.M):
        if int(seed) not in found:
            raise SeedsError(f"seed {seed} beyond the {count.group(1)} run")
        figures = found[int(seed)]
        opened = number(opened, f"seed {seed}: gates {label}")
        error = abs(number(error, f"seed {seed}: gates {label} error"))
        figures["gates_us"] = max(figures.get("gates_us", opened), opened)
        figures["gates_error_ps"] = max(figures.get("gates_error_ps", error), error)
    return found, int(failed.group(1))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SeedsError(f"{what} = {text!r}") from None
    if value != value:
        raise SeedsError(f"{what} is not a number")
    return value + 0.0


def spread(found, name):
    values = [figures[name] for figures in found.values() if name in figures]
    if not values:
        return "none"
    return f"{min(values):g} to {max(values):g}" if len(values) > 1 else f"{values[0]:g}"


def table(rows):
    """An RST list table of (corner, figures by seed, failures)."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Seeds", "     - Failed", "     - G error (%)",
             "     - Bandwidth (MHz)", "     - Peaking (dB)", "     - Jitter (ps)",
             "     - Relock (us)", "     - Relock, 100 ms (us)", "     - Gates open (us)",
             "     - Error at opening (ps)"]
    for corner, found, failed in rows:
        relock = [figures[name] for figures in found.values()
                  for name in ("relock_up_us", "relock_down_us") if name in figures]
        lines += [f"   * - {corner}", f"     - {len(found)}", f"     - {failed}",
                  f"     - {spread(found, 'g_error_pct')}",
                  f"     - {spread(found, 'bandwidth_mhz')}",
                  f"     - {spread(found, 'peaking_db')}",
                  f"     - {spread(found, 'jitter_rms_ps')}",
                  f"     - {f'{min(relock):g} to {max(relock):g}' if relock else 'none'}",
                  f"     - {spread(found, 'relock_100ms_us')}",
                  f"     - {spread(found, 'gates_us')}",
                  f"     - {spread(found, 'gates_error_ps')}"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1])
    rows = []
    for corner in CORNERS:
        log = folder / corner / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SeedsError(f"no model bench log at {log}")
        found, failed = read_log(log.read_text())
        rows.append((corner, found, failed))
    print(table(rows), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SeedsError, IndexError) as error:
        print(f"seeds table failed: {error}", file=sys.stderr)
        sys.exit(1)
