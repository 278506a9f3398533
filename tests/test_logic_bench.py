# ==============================================================================
# test_logic_bench.py   Plant, measures and result handling of the logic bench
# ==============================================================================
import json
import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
os.environ.setdefault("LOGIC_OUT", str(ROOT / "build" / "unused.json"))
os.environ.setdefault("LOGIC_ORDER", "none")

import logic                                          # noqa: E402
import logic_cases                                    # noqa: E402
import logic_reset                                    # noqa: E402
from logic_env import Corner, Plant, PlantError, load_corner, loop_model, resolved  # noqa: E402


class Value:
    def __init__(self, text):
        self.text = text

    def __int__(self):
        return int(self.text, 2)

    def __str__(self):
        return self.text


class Signal:
    def __init__(self, text):
        self.value = Value(text)


class Dut:
    def __init__(self, **pins):
        for name, text in pins.items():
            setattr(self, name, Signal(text))


def entry(**changes):
    base = json.loads((ROOT / "tests" / "cases" / "logic_corners.json").read_text())["corners"]["tt"]
    return dict(base, **changes)


# ------------------------------------------------------------------------------
# Corner tables
# ------------------------------------------------------------------------------
def test_corner_ends_and_gain():
    corner = Corner("tt", entry())
    low, high = entry()["bands_mhz"][5]
    assert corner.frequency(5, 0) == pytest.approx(low * 1e6)
    assert corner.frequency(5, 1023) == pytest.approx(high * 1e6)

    # the curve is concave: more Hz a code low in the DAC than high
    assert corner.gain(5, 100) > (high - low) * 1e6 / 1023 > corner.gain(5, 900)


def test_loop_gain_known_answer():
    # a straight band of 1.024 MHz over the DAC: 1 kHz a code at 800 MHz, 25 ps step
    line = entry(bands_mhz=[[799.488, 800.512]] * 32, shape=[0, 0.25, 0.5, 0.75, 1.0],
                 tdc_lsb_ps=25.0)
    corner = Corner("line", line)
    assert corner.loop_gain(0, 512, 8) == pytest.approx(8 * 1e3 / (800e6 ** 2 * 25e-12), rel=1e-3)
    assert corner.loop_gain(0, 512, 4) == pytest.approx(corner.loop_gain(0, 512, 8) / 2, rel=1e-3)


def test_lock_point_climbs_from_the_slowest_band():
    corner = load_corner("tt")
    band, fine = corner.lock_point(8)
    assert corner.frequency(band, 480) >= 800e6 > corner.frequency(band + 1, 480)
    assert fine <= 480
    assert abs(corner.frequency(band, fine) - 800e6) < corner.gain(band, fine)

    with pytest.raises(PlantError):
        load_corner("tt", scale=0.5).lock_point(8)


@pytest.mark.parametrize("changes", [
    dict(bands_mhz=[[700.0, 900.0]] * 31),
    dict(bands_mhz=[[900.0, 700.0]] * 32),
    dict(shape=[0, 0.5, 0.4, 0.8, 1.0]),
    dict(shape=[0.1, 0.3, 0.5, 0.8, 1.0]),
])
def test_corner_refuses_garbled_tables(changes):
    with pytest.raises(PlantError):
        Corner("bad", entry(**changes))


# ------------------------------------------------------------------------------
# Reading the controller's pins
# ------------------------------------------------------------------------------
class Pin:
    def __init__(self, value):
        self.value = value


def test_resolved_reads_bits_msb_first():
    from cocotb.types import Logic, LogicArray
    assert resolved(Pin(LogicArray("0110"))) == 6
    assert resolved(Pin(LogicArray("1000000000"))) == 512
    assert resolved(Pin(LogicArray("0000000001"))) == 1
    assert resolved(Pin(LogicArray("H0L1"))) == 9
    assert resolved(Pin(Logic("1")), 0) == 1 and resolved(Pin(Logic("0")), 1) == 0


def test_resolved_gives_the_fallback_where_cocotb_cannot_resolve():
    from cocotb.types import Logic, LogicArray
    levels = "01XZUWLH-"
    for first in levels:
        assert resolved(Pin(Logic(first)), 7) == (int(Logic(first)) if Logic(first).is_resolvable
                                                 else 7)
        for second in levels:
            value = LogicArray(first + second)
            expected = int(value) if value.is_resolvable else None
            assert resolved(Pin(value)) == expected, first + second
    assert resolved(Pin(LogicArray("01X0")), 5) == 5


# ------------------------------------------------------------------------------
# Ring phase with the DAC lag
# ------------------------------------------------------------------------------
def plant(corner=None):
    dut = Dut(gate_en="0", gate_st="0")
    ring = Plant(dut, corner or load_corner("tt"))
    ring.f_now, ring.f_target, ring.t_anchor, ring.phase = 800e6, 800e6, 0.0, 0.0
    return ring


def test_phase_without_a_step():
    ring = plant()
    assert ring._cycles(10_000.0) == pytest.approx(8.0)
    assert ring._time_for(8.0) == pytest.approx(10_000.0)


def test_phase_after_a_code_step_lags():
    ring = plant()
    ring.f_target = 800.8e6
    tau = ring.corner.tau_ps
    gained = ring._cycles(10_000.0) - 8.0
    assert gained == pytest.approx(0.8e6 * (10e-9 - tau * 1e-12 * (1 - math.exp(-10_000 / tau))),
                                   rel=1e-9)
    assert 0 < gained < 0.8e6 * 10e-9
    assert ring._cycles(ring._time_for(5.0)) == pytest.approx(5.0)

    # a step down takes as long to show
    ring.f_target = 799.2e6
    assert ring._cycles(10_000.0) - 8.0 == pytest.approx(-gained, rel=1e-9)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def test_gate_pulses_known_answer():
    history = [(0, 1), (300, 0), (1000, 1), (1100, 0), (2000, 1)]
    assert logic_cases.gate_pulses(history, 5000) == [300, 100]
    assert logic_cases.gate_pulses([(0, 1)], 5000) == []
    assert logic_cases.gate_pulses([], 5000) == []


def test_unknown_bits_counts_x_and_z():
    pins = {name: "0" for name in logic_reset.OUTPUTS}
    assert logic_reset.unknown_bits(Dut(**pins)) == 0
    pins["fine"] = "01x10z0000"
    pins["gate_en"] = "x"
    assert logic_reset.unknown_bits(Dut(**pins)) == 3


def test_case_records_failures():
    case = logic_cases.Case("example")
    assert case.check(True, "never")
    assert not case.check(False, "counted")
    assert case.failures == ["counted"]


def test_missing_simulation_output_fails(tmp_path):
    class Runner:
        def test(self, **options):
            pass

    with pytest.raises(logic.LogicError):
        logic.run(Runner(), tmp_path, "logic_cases", tmp_path / "cases.json")


def test_limit_cycle_points_cover_every_corner():
    names = {name for name, _ in logic.LIMIT_CYCLE_POINTS}
    corners = json.loads((ROOT / "tests" / "cases" / "logic_corners.json").read_text())["corners"]
    assert names == set(corners)


# ------------------------------------------------------------------------------
# TDC sign beyond range
# ------------------------------------------------------------------------------
def reading_at(ring, now, last_div, next_div):
    """TDC word and sign for a reference edge at NOW."""
    ring.now, ring.last_div, ring.next_div = now, last_div, next_div
    ring._read_tdc()
    return max((event for event in ring.events if event[1] == "tdc"), key=lambda event: event[0])[3]


def test_arbiter_keeps_the_edge_order_of_a_slow_divider():
    ring = plant()
    ring.running, ring.tdc_clear = True, 0

    # divider edges every 16 ns against a 10 ns reference
    ring.div_edges = [6_000.0]
    assert reading_at(ring, 10_000.0, 6_000.0, 22_000.0) == (0, 0)
    assert reading_at(ring, 20_000.0, 6_000.0, 22_000.0) == (0xFFF, 1)

    # the nearest divider edge lies 8 ns before this reference edge, yet it
    # answered the last reference edge: still late, as at every edge after
    ring.div_edges.append(22_000.0)
    assert reading_at(ring, 30_000.0, 22_000.0, 38_000.0) == (0xFFF, 1)
    ring.div_edges.append(38_000.0)
    assert reading_at(ring, 40_000.0, 38_000.0, 54_000.0) == (0xFFF, 1)
    assert reading_at(ring, 50_000.0, 38_000.0, 54_000.0) == (0xFFF, 1)


def test_arbiter_of_a_fast_divider_and_in_range_codes():
    ring = plant()
    ring.running, ring.tdc_clear = True, 0
    lsb, offset = ring.corner.lsb_ps, ring.corner.offset_ps

    # two divider edges a reference period: early, though the next edge is nearer
    ring.div_edges = [2_000.0, 7_000.0]
    assert reading_at(ring, 10_000.0, 7_000.0, 12_000.0) == (0, 0)

    # in range the flash code stands, on either side of the threshold
    ring.div_edges.append(20_000.0 + offset + 2.5 * lsb)
    word, sign = reading_at(ring, 20_000.0, 20_000.0 + offset + 2.5 * lsb, 30_000.0)
    assert (word, sign) == ((1 << 8) - 1, 1)
    word, sign = reading_at(ring, 30_000.0, 20_000.0, 30_000.0 + offset - 1.5 * lsb)
    assert (word, sign) == ((1 << 4) - 1, 0)

    # a clear forgets every edge before it
    ring.tdc_clear = 1
    assert reading_at(ring, 40_000.0, 20_000.0, 41_000.0) == (0, 0)
    assert ring.arbiter == 0 and ring.arbiter_seen == len(ring.div_edges)


# ------------------------------------------------------------------------------
# DAC slope over the held codes
# ------------------------------------------------------------------------------
def held_codes(codes, band=5, corner=None):
    ring = plant(corner)
    ring.trace = [(1000.0 * index, band, code, True) for index, code in enumerate(codes)]
    return ring


def test_dac_slope_away_from_the_carries_is_near_one():
    ring = held_codes([300, 301] * 20)
    step = ring.corner.frequency(5, 301) - ring.corner.frequency(5, 300)
    assert ring.dac_slope(0, 1e9) == pytest.approx(step / ring.corner.gain(5, 300), rel=1e-6)
    # the carries' DNL takes a few percent from the other codes' steps
    assert ring.dac_slope(0, 1e9) == pytest.approx(1.0, abs=0.05)


def test_dac_slope_across_a_carry_carries_its_dnl():
    # a DNL of +0.5 LSB planted at unit 3's carry (384) in both bands
    dnl = [0.0] * len(loop_model.DNL_CARRIES)
    dnl[loop_model.DNL_CARRIES.index(384)] = 0.5
    corner = Corner("tt", entry(carry_dnl_lsb=[dnl, dnl]))
    ring = held_codes([383, 384] * 20, corner=corner)
    step = ring.corner.frequency(5, 384) - ring.corner.frequency(5, 383)
    expected = step / ring.corner.gain(5, 384)
    assert ring.dac_slope(0, 1e9) == pytest.approx(expected, rel=1e-6)
    # the carry is a wide step, not a smooth one
    assert expected == pytest.approx(1.5, abs=0.05)
    # the same codes in the other order give the same slope
    assert held_codes([384, 383] * 20, corner=corner).dac_slope(0, 1e9) == \
        pytest.approx(expected, rel=1e-6)


def test_dac_slope_needs_codes_in_one_band():
    assert held_codes([300] * 40).dac_slope(0, 1e9) is None
    assert held_codes([300, 301] * 4).dac_slope(0, 1e9) is None
    ring = held_codes([300, 301] * 20)
    ring.trace[5] = (5000.0, 6, 301, True)
    assert ring.dac_slope(0, 1e9) is None


def test_near_gain_follows_the_sequencer_constants():
    import re

    text = (Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv").read_text()
    kp = re.search(r"localparam int NEAR_FROM_P_KP\s*=\s*(\d+)", text)
    ki = re.search(r"localparam int NEAR_FROM_P_KI\s*=\s*(\d+)", text)
    assert kp and ki
    # 2 NEAR alpha / corr and 2 NEAR beta / corr, 16 fractional bits, with the
    # lag's correction of the gain passes for lambda = 0.16 over halves of 15
    corr = 1 / (1 - 0.32 / 15)
    assert int(kp.group(1)) == round(2 * logic_cases.NEAR_GAIN * 0.17 / corr * 2 ** 16)
    assert int(ki.group(1)) == round(2 * logic_cases.NEAR_GAIN * 0.005 / corr * 2 ** 16)


def test_gain_constants_follow_their_formulas():
    import re

    text = (Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv").read_text()

    def value(name):
        found = re.search(rf"localparam int {name}\s*=\s*(\d+)", text)
        assert found, name
        return int(found.group(1))

    corr = 1 / (1 - 0.32 / 15)
    q = 2 ** 13
    assert value("KP_FROM_Q") == round(2 * 0.17 / corr * 2 ** 16)
    assert value("KI_FROM_Q") == round(2 * 0.01 / corr * 2 ** 16)
    # G = corr / (2 Q) at the window's ends, and the dithers' sizes there
    assert value("Q_HIGH_G") == round(corr / (2 * 0.6) * q)
    assert value("Q_LOW_G") == round(corr / (2 * 0.04) * q)
    assert value("FAST_MIN") == value("Q_HIGH_G") >> 2
    assert value("FAST_MAX") + value("SLOW_MAX") < 32 << 10
    assert value("SLOW_MIN") == round(2 * 2.5 / (0.6 * 15) * 2 ** 10)
    assert value("SLOW_MAX") == round(2 * 2.5 / (0.04 * 15) * 2 ** 10)
    assert value("P_DEFAULT") == round(0.65 * corr / 2 * q)


def test_case_waits_follow_the_sequencer_parameters():
    import re

    text = (Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv").read_text()
    source = (Path(__file__).resolve().parents[1] / "bench" / "logic_cases.py").read_text()
    text += (Path(__file__).resolve().parents[1] / "rtl" / "lock_monitor.sv").read_text()
    for name in ("BIAS_CYCLES", "WAKE_CYCLES", "SETTLED_CYCLES"):
        rtl = re.search(rf"parameter int {name}\s*=\s*(\d+)", text)
        bench = re.search(rf"^{name} = (\d+)", source, re.M)
        assert rtl and bench and rtl.group(1) == bench.group(1), name


def settled_after(errors_lsb):
    """Whether the gates may open after readings at ERRORS_LSB TDC steps off the threshold."""
    ring = plant()
    corner = ring.corner
    ring.readings = [(1000.0 * index, None if error is None else
                      corner.offset_ps + error * corner.lsb_ps)
                     for index, error in enumerate(errors_lsb)]
    return logic_cases.Driver(None, ring).settled()


def test_settled_needs_the_whole_count_inside_the_window():
    count = logic_cases.SETTLED_CYCLES
    assert settled_after([5.0] + [0.3] * count)
    assert settled_after([-1.99] * count) and settled_after([1.99] * count)
    assert not settled_after([0.3] * (count - 1))
    assert not settled_after([0.3] * (count - 1) + [2.0])
    assert not settled_after([-2.01] + [0.3] * (count - 1))
    assert not settled_after([0.3] * (count - 1) + [None])
