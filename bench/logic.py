#!/usr/bin/env python3
# ==============================================================================
# logic.py   Logic bench: controller around the plant, and the reset test
# ==============================================================================
import json
import os
import resource
import sys
import time
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
ORDERS = [("ref", False), ("div", False), ("both", False), ("none", False),
          ("ref", True), ("div", True), ("both", True), ("none", True)]


class LogicError(RuntimeError):
    pass


def build(folder):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError("no rtl/*.sv")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="agrquad_ctrl", build_dir=folder, always=True,
                 log_file=Path(folder) / "build.log")
    return runner


def run(runner, folder, module, out, **env):
    """One simulation; its JSON output is the only result taken from it."""
    if out.exists():
        out.unlink()
    runner.test(test_module=module, hdl_toplevel="agrquad_ctrl", build_dir=folder,
                test_dir=folder, log_file=out.with_suffix(".log"),
                extra_env=dict(env, LOGIC_OUT=str(out), PYTHONPATH=str(BENCH)))
    if not out.exists():
        raise LogicError(f"{module}: the simulation left no {out.name}")
    return json.loads(out.read_text())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(BENCH))
    started = time.time()
    runner = build(folder / "sim")

    # reset test, one fresh simulation for each ordering
    unknowns = 0
    for order, gates_open in ORDERS:
        result = run(runner, folder / "sim", "logic_reset", folder / "reset.json",
                     LOGIC_ORDER=order, LOGIC_GATES_OPEN=str(int(gates_open)))
        bits = result["in_reset"] + result["after_release"]
        print(f"reset, {order} clocks, gates {'open' if gates_open else 'closed'} at power-up: "
              f"{result['in_reset']} unknown output bits in reset, {result['after_release']} "
              "after release")
        unknowns += bits

    # cases around the plant
    only = os.environ.get("LOGIC_ONLY", "")
    results = run(runner, folder / "sim", "logic_cases", folder / "cases.json", LOGIC_ONLY=only)
    failures = 0
    for result in results:
        figures = " ".join(f"{key} {value}" for key, value in result["figures"].items())
        verdict = "ok" if not result["failures"] else "FAILED"
        print(f"case {result['name']}: {verdict}  {figures}")
        for text in result["failures"]:
            print(f"    {text}")
        failures += len(result["failures"])

    print(f"logic_wall_s = {time.time() - started:.0f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
