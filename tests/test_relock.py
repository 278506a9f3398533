# ==============================================================================
# test_relock.py   Relock time, phase walk and the relock simulation
# ==============================================================================
import json
import math
import os
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic                                          # noqa: E402
import relock                                         # noqa: E402
from logic_env import T_REF_PS, Plant, PlantError, load_corner  # noqa: E402
from relock import RelockError, relock_time, worst_time  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import noise_model                                    # noqa: E402


def edges(errors, first=1):
    """One reading a reference period from edge FIRST on."""
    return [((first + index) * T_REF_PS, error) for index, error in enumerate(errors)]


def settling(out_until, total=relock.WINDOW_CYCLES, inside=0.0, outside=400.0):
    """Out of the band through edge OUT_UNTIL, then inside to the end."""
    return edges([outside if k <= out_until else inside for k in range(1, total + 1)])


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------
def test_settles_at_a_known_edge():
    # no readings for five edges, a slew from far out, the last one just out
    errors = [None] * 5 + [600.0 - 15 * k for k in range(36)] + [100.5] + [100.0] * 258
    assert len(errors) == relock.WINDOW_CYCLES
    assert relock_time(edges(errors)) == 43 * T_REF_PS

    # the same below the offset
    assert relock_time(edges([-e if e is not None else None for e in errors])) == 43 * T_REF_PS


def test_one_edge_later_is_one_period_later():
    assert relock_time(settling(42)) == 43 * T_REF_PS
    assert relock_time(settling(43)) == 44 * T_REF_PS
    assert relock_time(settling(0)) == 1 * T_REF_PS


def test_band_edge_and_sign():
    errors = [0.0] * relock.WINDOW_CYCLES
    errors[99] = -100.0
    assert relock_time(edges(errors)) == 1 * T_REF_PS
    errors[99] = -100.01
    assert relock_time(edges(errors)) == 101 * T_REF_PS
    errors[99] = 100.01
    assert relock_time(edges(errors)) == 101 * T_REF_PS
    # a wider band takes the excursion in
    assert relock_time(edges(errors), band_ps=150.0) == 1 * T_REF_PS


def test_leaving_the_band_late_counts():
    errors = [0.0] * relock.WINDOW_CYCLES
    errors[:30] = [300.0] * 30
    errors[249] = -130.0
    assert relock_time(edges(errors)) == 251 * T_REF_PS


def test_missing_reading_is_out_of_the_band():
    errors = [0.0] * relock.WINDOW_CYCLES
    errors[199] = None
    assert relock_time(edges(errors)) == 201 * T_REF_PS


def test_never_settles():
    assert relock_time(settling(relock.WINDOW_CYCLES)) is None
    # only the last edge of the window out
    errors = [0.0] * relock.WINDOW_CYCLES
    errors[-1] = 250.0
    assert relock_time(edges(errors)) is None
    errors[-1] = None
    assert relock_time(edges(errors)) is None


def test_readings_after_the_window_are_not_judged():
    errors = [0.0] * relock.WINDOW_CYCLES + [500.0] * 40
    assert relock_time(edges(errors)) == 1 * T_REF_PS
    # and the window's last reading still decides
    errors[relock.WINDOW_CYCLES - 1] = 500.0
    assert relock_time(edges(errors)) is None


def test_noisy_but_inside():
    draw = random.Random(3)
    errors = [400.0] * 20 + [max(-99.0, min(99.0, draw.gauss(0.0, 40.0))) for _ in range(280)]
    assert max(abs(e) for e in errors[20:]) > 90
    assert relock_time(edges(errors)) == 21 * T_REF_PS


def test_readings_off_the_reference_edges_keep_their_own_times():
    # readings 3.3 ns after each edge, from an exit request between edges
    readings = [(t - 6_700.0, e) for t, e in settling(42, relock.WINDOW_CYCLES + 1)]
    assert relock_time(readings) == 43 * T_REF_PS - 6_700.0


@pytest.mark.parametrize("readings", [
    [],
    edges([0.0] * 150),                                              # ends before the window
    edges([0.0] * 10) + [(10.0 * T_REF_PS, 0.0)] + edges([0.0] * 289, 11),  # a repeated time
    edges([0.0] * 100) + edges([0.0] * 200, 103),                    # a lost edge
    edges([0.0] * 299, 3),                                           # starts late
    edges([0.0] * 50 + [float("nan")] + [0.0] * 249),
    edges([0.0] * 50 + ["12 ps"] + [0.0] * 249),
    edges([0.0] * 299) + [(3.01e6,)],
    [(T_REF_PS, 0.0, 5)] + edges([0.0] * 299, 2),
])
def test_garbled_readings_raise(readings):
    with pytest.raises(RelockError):
        relock_time(readings)


def test_short_window_raises():
    with pytest.raises(RelockError):
        relock_time(settling(10, 150), window_ps=150 * T_REF_PS)


def test_worst_in_both_orders():
    assert worst_time([0.3, 0.7]) == 0.7
    assert worst_time([0.7, 0.3]) == 0.7
    assert worst_time([None, 0.3]) is None
    assert worst_time([0.3, None]) is None
    with pytest.raises(RelockError):
        worst_time([])


# ------------------------------------------------------------------------------
# Phase walk of the ring
# ------------------------------------------------------------------------------
class Value:
    def __init__(self, number):
        self.number = number

    def __int__(self):
        return self.number

    def __str__(self):
        return format(self.number, "b")


class Signal:
    def __init__(self, number):
        self.value = Value(number)


class Dut:
    gate_en = Signal(0)
    gate_st = Signal(0)


def errors_read(walk_ps, noise_ps, count=6, seed=5, flicker_s2=0.0, periods=64):
    """Errors the plant reads at COUNT edges with the divider on each edge."""
    ring = Plant(Dut(), load_corner("tt"), seed=seed)
    ring.set_flicker(flicker_s2, periods, seed=9)
    ring.running, ring.tdc_clear = True, 0
    ring.walk_ps, ring.noise_ps = walk_ps, noise_ps
    for k in range(count):
        ring.now = ring.last_div = ring.next_div = k * T_REF_PS
        ring.div_edges.append(ring.now)
        ring._read_tdc()
    return ring, [error for _, error in ring.readings]


def test_no_walk_draws_as_before():
    _, read = errors_read(0.0, 3.0)
    draw = random.Random(5)
    assert read == [draw.gauss(0.0, 3.0) for _ in range(6)]
    _, quiet = errors_read(0.0, 0.0)
    assert quiet == [0.0] * 6


def test_walk_accumulates_one_step_an_edge():
    ring, read = errors_read(2.0, 0.0)
    draw = random.Random(5)
    steps = [draw.gauss(0.0, 2.0) for _ in range(6)]
    assert read == pytest.approx([sum(steps[:k + 1]) for k in range(6)], abs=1e-12)
    assert ring.walk == pytest.approx(sum(steps), abs=1e-12)

    # the walk moves the phase that the threshold gain is judged on as well
    assert [error for _, error, _ in ring.codes] == pytest.approx(read, abs=1e-12)


def test_walk_and_white_noise_together():
    _, read = errors_read(2.0, 3.0)
    draw = random.Random(5)
    walk, expected = 0.0, []
    for _ in range(6):
        walk += draw.gauss(0.0, 2.0)
        expected.append(walk + draw.gauss(0.0, 3.0))
    assert read == pytest.approx(expected, abs=1e-12)


def test_walk_stops_with_the_ring_and_restarts_from_zero():
    ring, _ = errors_read(2.0, 0.0)
    walked = ring.walk
    assert walked != 0.0
    ring.running = False
    ring._read_tdc()
    assert ring.walk == walked
    ring._start()
    assert ring.walk == 0.0


def flicker_read(flicker_s2, count=6, periods=64):
    return errors_read(0.0, 0.0, count=count, flicker_s2=flicker_s2, periods=periods)


def test_flicker_adds_the_noise_models_sequence():
    level = 1.2e-10
    ring, read = flicker_read(level)
    drawn = noise_model.pink(64, 4 * math.pi ** 2 * 1e-16 * level, 1e8,
                             np.random.default_rng(9)) * 1e12
    assert ring.flicker_ps == pytest.approx(drawn, abs=1e-12)
    assert read == pytest.approx(np.cumsum(drawn[:6]), abs=1e-9)
    assert ring.flicker_at == 6
    # its steps hold the level they were drawn at: 1/f, about 2 ps a period here
    assert 0.5 < float(np.std(drawn)) < 5


def test_flicker_off_and_garbled():
    ring, read = flicker_read(0.0)
    assert ring.flicker_ps is None and read == [0.0] * 6
    for bad in (-1e-10, float("nan")):
        with pytest.raises(PlantError):
            Plant(Dut(), load_corner("tt")).set_flicker(bad, 64, seed=1)


def test_flicker_that_runs_out_fails():
    with pytest.raises(PlantError):
        flicker_read(1e-10, count=6, periods=4)


def test_flicker_stops_with_the_ring():
    ring, _ = flicker_read(1e-10)
    walked, at = ring.walk, ring.flicker_at
    ring.running = False
    ring._read_tdc()
    assert (ring.walk, ring.flicker_at) == (walked, at)


# ------------------------------------------------------------------------------
# The simulation
# ------------------------------------------------------------------------------
def test_run_variables_win_over_the_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("LOGIC_OUT", str(tmp_path / "elsewhere.json"))
    monkeypatch.setenv("RELOCK_SETUP", "stale.json")
    seen = {}

    class Runner:
        def test(self, **options):
            seen.update(options["extra_env"], shadowed=[name for name in options["extra_env"]
                                                         if name in os.environ])
            Path(options["extra_env"]["LOGIC_OUT"]).write_text("[]")

    out = tmp_path / "relock.json"
    assert logic.run(Runner(), tmp_path, "relock_cases", out, RELOCK_SETUP="setup.json") == []
    assert seen["LOGIC_OUT"] == str(out) and seen["RELOCK_SETUP"] == "setup.json"
    assert seen["shadowed"] == []
    assert os.environ["RELOCK_SETUP"] == "stale.json"
    assert not (tmp_path / "elsewhere.json").exists()


def tt_entry():
    return json.loads((ROOT / "tests" / "cases" / "logic_corners.json").read_text())["corners"]["tt"]


def test_garbled_entry_fails_before_the_simulation(tmp_path):
    entry = dict(tt_entry(), bands_mhz=[[700.0, 900.0]] * 31)
    with pytest.raises(PlantError):
        relock.run(entry, tmp_path)
    entry = dict(tt_entry())
    del entry["carry_steps_ps"]
    with pytest.raises(PlantError):
        relock.run(entry, tmp_path)
    with pytest.raises(RelockError):
        relock.run(tt_entry(), tmp_path, n=9)
    for flicker in (-1e-10, float("nan")):
        with pytest.raises(RelockError):
            relock.run(tt_entry(), tmp_path, flicker_s2=flicker)
    assert not (tmp_path / "sim").exists()


def test_relock_at_tt_with_noise(tmp_path):
    result = relock.run(tt_entry(), tmp_path, walk_ps=2.0, white_ps=4.0, name="tt")
    assert result["failures"] == []
    assert result["gains_near"] == 1
    assert result["filter_gains"] == [result[name] for name in
                                      ("near_kp_mant", "near_kp_shift", "near_ki_mant",
                                       "near_ki_shift")]
    assert abs(result["measured_g"] / result["true_g"] - 1) <= 0.12
    assert result["threshold_gain"] > 1 and result["threshold_gain_found"] > 1

    # both relocks settle within the window
    up, down = result["relock_up_us"], result["relock_down_us"]
    assert 0.05 < up < 1.0 and 0.05 < down < 1.0
    assert result["relock_us"] == max(up, down)
    assert 0.05 < result["gates_up_us"] < 3.0 and 0.05 < result["gates_down_us"] < 3.0
    for label in ("up", "down"):
        trace = result["trace"][label]
        assert len(trace) == relock.TRACE_CYCLES
        assert [row[0] for row in trace] == list(range(1, relock.TRACE_CYCLES + 1))
        assert trace[0][2] is None and abs(trace[-1][2]) <= relock.BAND_PS
    assert result["cpu_s"] <= 40


# ------------------------------------------------------------------------------
# Long standbys and the walk on the divider's edges
# ------------------------------------------------------------------------------
def test_relock_drifts_add_the_droop_of_each_standby():
    found = dict(relock.relock_drifts(0.002, droop_per_s=0.02))
    assert found["up"] == 0.002 and found["down"] == -0.002
    # a line that falls slows the ring: 0.02 a second is -0.002 % over 1 ms
    assert found["up_1ms"] == pytest.approx(0.002 - 2e-5)
    assert found["down_1ms"] == pytest.approx(-0.002 - 2e-5)
    assert found["up_100ms"] == pytest.approx(0.0)
    assert found["down_100ms"] == pytest.approx(-0.004)
    rising = dict(relock.relock_drifts(0.002, droop_per_s=-0.02))
    assert rising["up_100ms"] == pytest.approx(0.004)


@pytest.mark.parametrize("drift, droop", [(-0.001, 0.0), (0.002, float("nan")), (0.05, 0.0)])
def test_relock_drifts_refuse_garbled_drifts(drift, droop):
    with pytest.raises(RelockError):
        relock.relock_drifts(drift, droop_per_s=droop)


def test_relock_drifts_leave_out_a_standby_the_droop_takes_out_of_reach():
    # 1.34 a second: 0.134 % over 1 ms, 13.4 % over 100 ms
    found = dict(relock.relock_drifts(0.002, droop_per_s=1.34))
    assert sorted(found) == ["down", "down_1ms", "up", "up_1ms"]
    assert found["up_1ms"] == pytest.approx(0.002 - 0.00134)


class Pin:
    def __init__(self):
        self.value = 0


def test_walk_moves_the_divider_from_its_next_edge():
    periods = []
    for walked in (0.0, 300.0):
        ring = Plant(Dut(), load_corner("tt"))
        ring.dut.div_rt = Pin()
        ring.band, ring.fine = 4, 450
        ring._start()
        ring.now = ring.next_div
        ring.walk = walked
        ring._handle("div_rise", None)
        periods.append(ring.next_div - ring.now)
        assert ring.walk == 0.0
    # the whole pending walk lands on the edge after this one, later for a positive walk
    assert periods[1] - periods[0] == pytest.approx(300.0, abs=1.0)


def test_increments_must_be_a_finite_sequence():
    ring = Plant(Dut(), load_corner("tt"))
    ring.set_increments([1.0, -2.0])
    assert list(ring.flicker_ps) == [1.0, -2.0]
    for bad in ([], [1.0, float("nan")], [[1.0]]):
        with pytest.raises(PlantError):
            ring.set_increments(bad)
