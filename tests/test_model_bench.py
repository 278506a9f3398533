# ==============================================================================
# test_model_bench.py   Tests of the model bench's own measurements
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))
import measure  # noqa: E402

# bench/model.py under its own name, since the tests also import the model/ folder as model
_spec = importlib.util.spec_from_file_location("model_bench", BENCH / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

NS = 1e-9
PS = 1e-12


def ring(start, period, count=60):
    return start + period * np.arange(count)


def test_restart_offset_of_known_edges():
    release = 0.5 * NS
    ph0 = ring(release + 0.3 * NS, 1.25 * NS)
    div = release + 0.3 * NS + 8 * 1.25 * NS + 0.15 * NS + 8 * 1.25 * NS * np.arange(5)
    offset = model.restart_offset(ph0, div, release, settled=(20 * NS, 60 * NS))
    assert offset == pytest.approx(0.45 * NS, abs=0.1 * PS)
    # a ring that settles 1 % fast after a slow first cycle moves the offset with it
    assert model.restart_offset(ph0, div + 10 * PS, release, settled=(20 * NS, 60 * NS)) \
        == pytest.approx(0.46 * NS, abs=0.1 * PS)


def test_restart_offset_needs_a_divider_edge_and_ring_edges():
    release = 0.5 * NS
    ph0 = ring(release, 1.25 * NS)
    with pytest.raises(measure.MeasureError):
        model.restart_offset(ph0, np.array([0.1 * NS]), release, settled=(20 * NS, 60 * NS))
    with pytest.raises(measure.MeasureError):
        model.restart_offset(ph0[:3], np.array([11 * NS]), release, settled=(20 * NS, 60 * NS))


def test_carry_steps_take_each_change_by_its_carry_and_direction():
    codes = [469, 384, 383, 384, 383, 512, 511, 512, 511]
    results = [0.0, 3.2 * PS, 2.3 * PS, -1.8 * PS, 9.9 * PS, 4.7 * PS, -3.0 * PS, 0.9 * PS]
    steps = model.carry_steps(codes, results)
    assert steps == {"384": {"up": [2.3], "down": [3.2, -1.8]},
                     "512": {"up": [-3.0], "down": [4.7, 0.9]}}


def test_carry_steps_need_both_directions():
    with pytest.raises(measure.MeasureError):
        model.carry_steps([469, 384, 383, 512, 511], [0.0] * 4)


def test_ring_plan_leaves_room_for_the_step():
    codes, holds = model.ring_plan(469)
    assert codes[:4] == [469, 469, 533, 469] and len(holds) == len(codes) - 1
    with pytest.raises(model.ModelBenchError):
        model.ring_plan(1000)


def test_band_table_keeps_the_measured_band_and_slows_with_units():
    table = np.array(model.band_table(4, 600e6, 960e6))
    assert table.shape == (32, 2)
    assert table[4] == pytest.approx([600.0, 960.0])
    assert np.all(np.diff(table[:, 0]) < 0) and np.all(np.diff(table[:, 1]) < 0)
    assert table[0, 0] == pytest.approx(600.0 * (1 + 4 * model.BAND_UNIT), rel=1e-4)
    with pytest.raises(model.ModelBenchError):
        model.band_table(4, 960e6, 600e6)


def test_band_table_takes_the_measured_ends():
    table = np.array(model.band_table(4, 600e6, 960e6, {5: (560e6, 930e6)}))
    assert table[5] == pytest.approx([560.0, 930.0])
    assert table[6, 1] == pytest.approx(960.0 * (1 + 4 * model.BAND_UNIT) / (1 + 6 * model.BAND_UNIT),
                                        rel=1e-4)
    with pytest.raises(model.ModelBenchError):
        model.band_table(4, 600e6, 960e6, {40: (560e6, 930e6)})


def test_guesses_slow_with_the_band():
    found = model.guesses(800e6, 4)
    assert found[4] == pytest.approx(800e6)
    assert found[0] > found[4] > found[31]
    with pytest.raises(model.ModelBenchError):
        model.guesses(-1.0, 4)


@pytest.mark.parametrize("measured, band, expected", [
    ({4: 805e6, 5: 785e6}, 4, 4),          # 4 reaches, 5 falls short: the search ends at 4
    ({4: 795e6, 5: 785e6}, 4, 3),          # 4 falls short: a faster band
    ({4: 815e6, 5: 801e6}, 4, 5),          # 5 reaches too: a slower band
    ({0: 790e6, 1: 770e6}, 0, 0),          # band 0 falls short: the search ends there
    ({31: 900e6}, 31, 31),                 # the slowest band reaches
])
def test_search_step_follows_the_controller(measured, band, expected):
    assert model.search_step(measured, band, 800e6) == expected


def test_search_step_needs_both_bands():
    with pytest.raises(model.ModelBenchError):
        model.search_step({4: 805e6}, 4, 800e6)


def test_the_ring_run_waits_as_the_sequencer_does():
    import re

    text = (BENCH.parent / "rtl" / "sequencer.sv").read_text()
    found = re.search(r"parameter int WAKE_CYCLES\s*=\s*(\d+)", text)
    assert found and int(found.group(1)) == model.WAKE_CYCLES
    assert model.RELEASE == pytest.approx(model.STANDBY[1] + model.WAKE_CYCLES * model.T_REF)


def test_line_droop_of_a_known_leak():
    # 10 pA out of 10 pF falls 1 V/s, 1000 uV/ms; a current into the line rises
    assert model.line_droop(10e-12, 10e-12) == pytest.approx(1.0, rel=1e-9)
    assert model.line_droop(-5e-12, 10e-12) == pytest.approx(-0.5, rel=1e-9)


def test_line_droop_refuses_a_missing_or_negative_capacitance():
    for leak, capacitance in ((1e-12, 0.0), (1e-12, -1e-11), (float("nan"), 1e-11),
                              (1e-12, float("inf"))):
        with pytest.raises(measure.MeasureError):
            model.line_droop(leak, capacitance)


def test_line_gain_of_a_known_ring():
    # 796 and 804 MHz over 4 mV: 1 % of 800 MHz over 4 mV, 2.5 a volt
    assert model.line_gain((0.818, 0.822), (796e6, 804e6)) == pytest.approx(2.5, rel=1e-9)
    assert model.line_gain((0.822, 0.818), (796e6, 804e6)) == pytest.approx(-2.5, rel=1e-9)


def test_line_gain_refuses_equal_levels_or_a_stopped_ring():
    with pytest.raises(measure.MeasureError):
        model.line_gain((0.82, 0.82), (796e6, 804e6))
    with pytest.raises(measure.MeasureError):
        model.line_gain((0.818, 0.822), (0.0, 804e6))
    with pytest.raises(measure.MeasureError):
        model.line_gain((0.818, float("nan")), (796e6, 804e6))


def test_band_margin_is_the_share_inside_the_nearer_limit():
    assert model.band_margin(4.5e6) == pytest.approx(0.25)
    assert model.band_margin(3.3e6) == pytest.approx(0.1)
    assert model.band_margin(5.4e6) == pytest.approx(0.1)
    assert model.band_margin(2.7e6) == pytest.approx(-0.1)
    assert model.band_margin(6.6e6) == pytest.approx(-0.1)
    with pytest.raises(model.ModelBenchError):
        model.band_margin(float("nan"))


def test_worst_bandwidth_takes_the_nearest_limit_in_any_order():
    assert model.worst_bandwidth({1: 4.5e6, 2: 3.2e6}) == (3.2e6, 2)
    assert model.worst_bandwidth({1: 3.2e6, 2: 4.5e6}) == (3.2e6, 1)
    assert model.worst_bandwidth({1: 5.9e6, 2: 3.4e6}) == (5.9e6, 1)
    assert model.worst_bandwidth({1: 3.4e6, 2: 5.9e6}) == (5.9e6, 2)
    with pytest.raises(model.ModelBenchError):
        model.worst_bandwidth({})


def test_seeds_from_the_environment(monkeypatch):
    monkeypatch.delenv("MODEL_SEEDS", raising=False)
    assert model.seeds() == model.SEEDS
    monkeypatch.setenv("MODEL_SEEDS", "8")
    assert model.seeds() == tuple(range(1, 9))
    for bad in ("0", "eight", "-2", "99"):
        monkeypatch.setenv("MODEL_SEEDS", bad)
        with pytest.raises(model.ModelBenchError):
            model.seeds()
