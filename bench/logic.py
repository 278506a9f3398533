#!/usr/bin/env python3
# ==============================================================================
# logic.py   Logic bench: controller around the plant, and the reset test
# ==============================================================================
import json
import multiprocessing
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "model"))

import loop_model                       # noqa: E402
import spice                            # noqa: E402
from logic_env import load_corner       # noqa: E402

# Corners and N of the limit-cycle figure: the CI corners and the crossings at
# 800 MHz, and the 500 MHz ends where G is highest and lowest
LIMIT_CYCLE_POINTS = [("tt", 8), ("ss_hot", 8), ("ff_cold", 8), ("ss_low_hot", 8),
                      ("ss_low_cold", 8), ("ff_high_cold", 8), ("ff_high_room", 8),
                      ("ff_cold", 5), ("ff_high_cold", 5), ("ff_high_room", 5), ("ss_low_hot", 5)]
ORDERS = [("ref", False), ("div", False), ("both", False), ("none", False),
          ("ref", True), ("div", True), ("both", True), ("none", True)]
# Simulations side by side, each a case or a reset ordering with its own
# simulator slot; the cases take their seeds from their places in CASES, so
# the split leaves every case as the whole run has it.
WORKERS = int(os.environ.get("AGRQUAD_WORKERS", "4"))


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
    """One simulation; its JSON output is the only result taken from it.

    FOLDER holds the build; the simulation runs in OUT's folder, which keeps
    its own results file, so that simulations of one build run side by side.
    """
    if out.exists():
        out.unlink()
    out.parent.mkdir(parents=True, exist_ok=True)
    # one thread a simulation: the plant's NumPy and SciPy would otherwise keep
    # BLAS threads spinning beside the simulator for the whole run
    env = dict(env, LOGIC_OUT=str(out), PYTHONPATH=str(BENCH), OPENBLAS_NUM_THREADS="1",
               OMP_NUM_THREADS="1")

    # The runner lays this process's environment over extra_env, so a variable
    # of the same name here would take the run's place. Such names leave the
    # environment for the run.
    shadowing = {name: os.environ.pop(name) for name in env if name in os.environ}
    try:
        with spice.held_slot():
            runner.test(test_module=module, hdl_toplevel="agrquad_ctrl", build_dir=folder,
                        test_dir=out.parent, results_xml=str(out.with_suffix(".xml")),
                        log_file=out.with_suffix(".log"), extra_env=env)
    finally:
        os.environ.update(shadowing)
    if not out.exists():
        raise LogicError(f"{module}: the simulation left no {out.name}")
    return json.loads(out.read_text())


def limit_cycles():
    """Model's worst limit cycle over one fine step of offset at each point.

    Each point is taken at its lock code on a smooth DAC, and again with the
    lock on each carry that dco_step measures, with the corner's carry DNL
    and phase steps. Returns the worst of each kind.
    """
    smooth, carried = 0.0, 0.0
    for name, n in LIMIT_CYCLE_POINTS:
        corner = load_corner(name)
        band, fine = corner.lock_point(n)
        gain = corner.loop_gain(band, fine, n)
        pp = loop_model.limit_cycle_pp(loop_model.gains(gain), n, corner.lsb_ps * 1e-12,
                                       n * 100e6, corner.gain(band, fine))
        print(f"limit cycle {name} N = {n}: band {band}, fine {fine}, G {gain:.4f}, "
              f"{pp * 1e12:.2f} ps peak-to-peak (model)")
        smooth = max(smooth, pp)

        for carry in sorted(corner.carry_steps):
            carry_gain = corner.loop_gain(band, carry, n)
            on_carry = loop_model.carry_limit_cycle_pp(
                loop_model.gains(carry_gain), n, corner.lsb_ps * 1e-12, corner.table(band),
                carry, corner.carry_steps)
            print(f"limit cycle {name} N = {n} on carry {carry}: band {band}, "
                  f"G {carry_gain:.4f}, {on_carry * 1e12:.2f} ps peak-to-peak (model)")
            carried = max(carried, on_carry)
    return smooth, carried


_runner = None


def _simulate(task):
    """One simulation of the pool: (module, out, env) on the build the parent made."""
    module, folder, out, env = task
    return run(_runner, Path(folder), module, Path(out), **env)


def case_names(only=""):
    """Cases to run, in their order in logic_cases, LOGIC_ONLY's names alone if given."""
    import logic_cases
    names = list(logic_cases.CASES)
    wanted = [name for name in only.split(",") if name]
    unknown = [name for name in wanted if name not in names]
    if unknown:
        raise LogicError(f"LOGIC_ONLY names no case {', '.join(unknown)}")
    return [name for name in names if not wanted or name in wanted]


def main():
    global _runner
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    _runner = build(folder / "sim")
    names = case_names(os.environ.get("LOGIC_ONLY", ""))

    # reset test, one fresh simulation for each ordering, and each case in its
    # own simulation, all side by side; the model's limit cycles meanwhile
    tasks = [("logic_reset", str(folder / "sim"), str(folder / "reset" / f"{order}_{int(gates)}.json"),
              dict(LOGIC_ORDER=order, LOGIC_GATES_OPEN=str(int(gates))))
             for order, gates in ORDERS]
    tasks += [("logic_cases", str(folder / "sim"), str(folder / "cases" / f"{name}.json"),
               dict(LOGIC_ONLY=name)) for name in names]
    with ProcessPoolExecutor(max(1, WORKERS), mp_context=multiprocessing.get_context("fork")) \
            as pool:
        futures = [pool.submit(_simulate, task) for task in tasks]
        smooth_cycle, carry_cycle = limit_cycles()
        outputs = [future.result() for future in futures]

    unknowns = 0
    for (order, gates_open), result in zip(ORDERS, outputs[:len(ORDERS)]):
        bits = result["in_reset"] + result["after_release"]
        print(f"reset, {order} clocks, gates {'open' if gates_open else 'closed'} at power-up: "
              f"{result['in_reset']} unknown output bits in reset, {result['after_release']} "
              "after release")
        unknowns += bits

    # cases around the plant
    results = []
    for name, found in zip(names, outputs[len(ORDERS):]):
        if len(found) != 1 or found[0]["name"] != name:
            raise LogicError(f"the simulation of case {name} returned "
                             f"{[entry.get('name') for entry in found]}")
        results += found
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
    print(f"limit_cycle_smooth_ps = {smooth_cycle * 1e12:.2f}")
    print(f"limit_cycle_carry_ps = {carry_cycle * 1e12:.2f}")
    print(f"limit_cycle_ps = {max(smooth_cycle, carry_cycle) * 1e12:.2f}")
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
