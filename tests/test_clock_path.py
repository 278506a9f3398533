# ==============================================================================
# test_clock_path.py   Tests of the clock path measurements
# ==============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import clock_path as cp  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12


def square(high, low, cycles=6, step=1 * PS, edge=20 * PS, start=0.5 * NS):
    """Trapezoid train starting low, HIGH and LOW measured at half swing."""
    time = np.arange(0, start + cycles * (high + low) + 1 * NS, step)
    value = np.zeros_like(time)
    for k in range(cycles):
        rise = start + k * (high + low)
        fall = rise + high
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return time, value


def pulses(widths, gap=0.6 * NS, step=1 * PS):
    """High pulses of the given WIDTHS separated by GAP."""
    time = np.arange(0, 0.5 * NS + sum(widths) + gap * (len(widths) + 1), step)
    value = np.zeros_like(time)
    start = 0.5 * NS
    for width in widths:
        value[(time >= start) & (time < start + width)] = 1.0
        start += width + gap
    return time, value


# ------------------------------------------------------------------------------
# Pulse widths and duty
# ------------------------------------------------------------------------------
def test_pulse_widths_known():
    time, value = square(0.3 * NS, 0.7 * NS)
    high, low = cp.pulse_widths(time, value, 0.5)
    assert np.allclose(high, 0.3 * NS, atol=2 * PS)
    assert np.allclose(low, 0.7 * NS, atol=2 * PS)


def test_pulse_widths_inverted_swaps():
    time, value = square(0.3 * NS, 0.7 * NS)
    high, low = cp.pulse_widths(time, 1.0 - value, 0.5)
    assert np.allclose(low, 0.3 * NS, atol=2 * PS)
    assert np.allclose(high[high < 0.9 * NS], 0.7 * NS, atol=2 * PS)


@pytest.mark.parametrize("widths", [[0.2 * NS, 0.5 * NS, 0.5 * NS], [0.5 * NS, 0.5 * NS, 0.2 * NS]])
def test_shortest_pulse_either_order(widths):
    time, value = pulses(widths)
    assert cp.shortest_pulse(time, value, 0.5, 1.0 * NS) == pytest.approx(20.0, abs=0.3)


def test_shortest_pulse_sees_short_low():
    time, value = pulses([0.5 * NS, 0.5 * NS], gap=0.15 * NS)
    assert cp.shortest_pulse(time, value, 0.5, 1.0 * NS) == pytest.approx(15.0, abs=0.3)


def test_shortest_pulse_scales_with_period():
    time, value = pulses([0.5 * NS, 0.5 * NS])
    assert cp.shortest_pulse(time, value, 0.5, 1.25 * NS) == pytest.approx(40.0, abs=0.3)


def test_shortest_pulse_needs_a_pulse():
    time = np.linspace(0, 10 * NS, 1000)
    with pytest.raises(MeasureError):
        cp.shortest_pulse(time, np.zeros_like(time), 0.5, 1 * NS)
    time, value = pulses([0.5 * NS])
    with pytest.raises(MeasureError):
        cp.shortest_pulse(time, value, 0.5, 0.0)


@pytest.mark.parametrize("high, expected", [(0.3, 30.0), (0.52, 52.0), (0.7, 70.0)])
def test_duty_known(high, expected):
    time, value = square(high * NS, (1 - high) * NS)
    assert cp.duty(time, value, 0.5) == pytest.approx(expected, abs=0.2)


def test_duty_inverted():
    time, value = square(0.3 * NS, 0.7 * NS)
    assert cp.duty(time, 1.0 - value, 0.5) == pytest.approx(70.0, abs=0.2)


def test_duty_rejects_garbled():
    time, value = square(0.3 * NS, 0.7 * NS)
    with pytest.raises(MeasureError):
        cp.duty(time[:50], value[:50], 0.5)
    broken = value.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError):
        cp.duty(time, broken, 0.5)
    runt = value.copy()
    runt[(time > 0.6 * NS) & (time < 0.65 * NS)] = 0.0
    with pytest.raises(MeasureError):
        cp.duty(time, runt, 0.5)


# ------------------------------------------------------------------------------
# Edge timing and counting
# ------------------------------------------------------------------------------
def test_edge_delay_known():
    delay = cp.edge_delay([0, 1 * NS, 2 * NS], [0.1 * NS, 1.25 * NS, 2.3 * NS])
    assert np.allclose(delay, [0.1 * NS, 0.25 * NS, 0.3 * NS])


def test_edge_delay_swapped_fails():
    with pytest.raises(MeasureError):
        cp.edge_delay([0.1 * NS, 1.25 * NS, 2.3 * NS], [0, 1 * NS, 2 * NS])


def test_edge_delay_rejects_garbled():
    with pytest.raises(MeasureError):
        cp.edge_delay([], [1 * NS])
    with pytest.raises(MeasureError):
        cp.edge_delay([2 * NS, 1 * NS], [3 * NS])


@pytest.mark.parametrize("ratio", [5, 6, 7, 8])
def test_division_ratio(ratio):
    clock = np.arange(1, 60) * NS
    output = clock[3::ratio] + 0.1 * NS
    assert cp.division_ratio(clock, output) == ratio


def test_division_ratio_uneven_fails():
    clock = np.arange(1, 60) * NS
    output = clock[[3, 8, 14, 19]] + 0.1 * NS
    with pytest.raises(MeasureError):
        cp.division_ratio(clock, output)
    with pytest.raises(MeasureError):
        cp.division_ratio(clock, output[:1])


def test_first_edge_known():
    clock = np.arange(1, 30) * NS
    assert cp.first_edge(clock, [8.1 * NS, 16.1 * NS], 0.5 * NS) == 8
    assert cp.first_edge(clock, [8.1 * NS, 16.1 * NS], 2.5 * NS) == 6


def test_first_edge_ignores_edges_before_release():
    clock = np.arange(1, 30) * NS
    assert cp.first_edge(clock, [1.1 * NS, 9.1 * NS], 1.5 * NS) == 8


def test_first_edge_fails_without_edges():
    clock = np.arange(1, 30) * NS
    with pytest.raises(MeasureError):
        cp.first_edge(clock, [8.1 * NS], 10 * NS)
    with pytest.raises(MeasureError):
        cp.first_edge(clock, [0.7 * NS], 0.5 * NS)


# ------------------------------------------------------------------------------
# Load capacitance
# ------------------------------------------------------------------------------
def ramp_current(capacitance, swing=1.8, period=1.25 * NS, edge=60 * PS):
    time = np.arange(0, 6 * period, 1 * PS)
    value = np.zeros_like(time)
    edges = []
    for k in range(1, 5):
        rise = k * period
        fall = rise + period / 2
        value += swing * (np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1))
        edges.append(rise)
    current = capacitance * np.gradient(value, time)
    return time, current, np.array(edges), period


@pytest.mark.parametrize("capacitance", [10e-15, 20e-15])
def test_swing_capacitance_known(capacitance):
    time, current, edges, period = ramp_current(capacitance)
    found = cp.swing_capacitance(time, current, edges, period / 4, 1.8)
    assert found == pytest.approx(capacitance, rel=0.01)


def test_swing_capacitance_sign():
    time, current, edges, period = ramp_current(20e-15)
    assert cp.swing_capacitance(time, -current, edges, period / 4, 1.8) < 0


def test_swing_capacitance_rejects_garbled():
    time, current, edges, period = ramp_current(20e-15)
    with pytest.raises(MeasureError):
        cp.swing_capacitance(time, current, edges + 5 * period, period / 4, 1.8)
    broken = current.copy()
    broken[10] = np.inf
    with pytest.raises(MeasureError):
        cp.swing_capacitance(time, broken, edges, period / 4, 1.8)
    with pytest.raises(MeasureError):
        cp.swing_capacitance(time, current[:-1], edges, period / 4, 1.8)


# ------------------------------------------------------------------------------
# Targets and set-up
# ------------------------------------------------------------------------------
def test_misses_flags_each_target():
    good = {"ratio_misses": 0, "latency_misses": 0, "gate_min_pulse_pct": 49.0,
            "gate_st_changes": 96, "gate_changes": 96, "duty_min_pct": 49.5, "duty_max_pct": 50.5,
            "power_divider_mw": 0.2, "power_gates_mw": 0.2, "power_buffers_mw": 0.6}
    assert cp.misses(good) == []
    for name, value in (("ratio_misses", 1), ("gate_min_pulse_pct", 39.0), ("duty_min_pct", 47.9),
                        ("duty_max_pct", 52.1), ("power_buffers_mw", 1.3), ("gate_st_changes", 95)):
        assert len(cp.misses(dict(good, **{name: value}))) == 1, name


def test_corner_reads_header(tmp_path):
    header = tmp_path / "ss_hot.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.71\n")
    corner = cp.Corner(header)
    assert corner.name == "ss_hot" and corner.vdd == pytest.approx(1.71)


@pytest.mark.parametrize("text", ["* nokit\n.param vdd=1.8\n", "* tt\n.temp 27\n"])
def test_corner_rejects_bad_header(tmp_path, text):
    header = tmp_path / "nokit.spice"
    header.write_text(text)
    with pytest.raises(SystemExit):
        cp.Corner(header)


def test_bench_needs_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        cp.main(["ratio"])


def test_deck_settings(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    bench = cp.Bench(cp.Corner(header), [], tmp_path)
    deck = bench.deck("probe", "", 1e-9, 1e-12, ["v(a)"])
    assert "set num_threads=1" in deck and "method=trap" in deck


# ------------------------------------------------------------------------------
# Schematic ports
# ------------------------------------------------------------------------------
PORTS = {
    "divider": ["clk", "n_sel[1:0]", "rst", "div", "VDD", "VSS"],
    "retimer": ["d", "clk", "q", "VDD", "VSS"],
    "clock_gate": ["clk", "en", "clr", "en_next", "gclk", "VDD", "VSS"],
    "phase_buffer": ["in", "out", "VDD", "VSS"],
    "phase_dummy": ["in", "VDD", "VSS"],
    "sampler_load": ["in", "VDD", "VSS"],
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_schematic_port_order(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    found = re.findall(r"^C \{(?:ipin|opin|iopin)\.sym\} .*?lab=([^ }]+)", text, re.M)
    assert found == PORTS[cell]


# ------------------------------------------------------------------------------
# Sampler load on the kit models
# ------------------------------------------------------------------------------
def test_sampler_load_is_20ff(tmp_path):
    netlist = ROOT / "build" / "netlist" / "sampler_load.spice"
    assert netlist.is_file(), "run make netlist first"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    models = pdk / "libs.tech" / "combined"
    assert models.is_dir(), f"no kit models under {models}"
    header = tmp_path / "tt.spice"
    header.write_text(cp.typical_header(models))
    bench = cp.Bench(cp.Corner(header), [netlist], tmp_path)
    capacitance = cp.bench_sampler(bench)
    assert capacitance == pytest.approx(20e-15, rel=0.1)
