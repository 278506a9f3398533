# ==============================================================================
# test_loop_settle.py   Settling run on the behavioural ring
# ==============================================================================
import contextlib
import io
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import loop
import loop_deck
import loop_edges
import loop_model
import loop_settle
import measure
import spice
from loop_settle import SettleError

NS = 1e-9
PS = 1e-12

# A DCO of 117 kHz a code that runs 0.06 MHz above 800 MHz at code 512, and a
# 25 ps TDC step, as in the behavioural loop test
CODES  = [0, 256, 512, 768, 1023]
HZ     = [740e6 + 120e6 * code / 1023 for code in CODES]
BLOCKS = dict(band=10, fine=512, kdco=120e6 / 1023, lsb=25e-12, offset=0.0, target=800e6,
              f_preset=HZ[2], curve_codes=CODES, curve_hz=HZ, tau_s=1.2e-9,
              div_latency_s=0.35e-9)


def parameters():
    return loop.controller_parameters(BLOCKS)[0]


# ------------------------------------------------------------------------------
# Generated top
# ------------------------------------------------------------------------------
ANALOG = """* analog part
.subckt agrquad_analog ref_in clk_ref div_rt
+ VDD VSS
xref ref_in clk_ref VDD VSS ref_buffer
* ring, agrquad_ring and its loads
xring band4
+ div_rt VDD VSS agrquad_ring
.ends agrquad_analog

.subckt agrquad_ring band4 div_rt VDD VSS
xdco band4 ph0 VDD VSS dco_core
.ends agrquad_ring
"""

TOP = """.subckt agrquad_analog_settle ref_in clk_ref div_rt
+ VDD VSS
xref ref_in clk_ref VDD VSS ref_buffer
* ring, agrquad_ring and its loads
xring band4
+ div_rt VDD VSS agrquad_ring_beh
.ends agrquad_analog_settle
"""


def test_top_renames_the_block_and_its_ring_master():
    assert loop_settle.settle_top(ANALOG) == TOP


def test_top_of_the_project_netlist_changes_three_lines():
    source = loop_settle.ANALOG.read_text().splitlines()
    top = loop_settle.settle_top("\n".join(source)).splitlines()
    start = source.index(top[0].replace("agrquad_analog_settle", "agrquad_analog"))
    changed = [line for line, old in zip(top, source[start:]) if line != old]
    assert changed == [top[0], next(line for line in top if line.endswith(" agrquad_ring_beh")),
                       ".ends agrquad_analog_settle"]
    assert top[-1] == ".ends agrquad_analog_settle"


@pytest.mark.parametrize("text", [
    ANALOG.replace("agrquad_analog", "agrquad_other"),
    ANALOG.replace(".ends agrquad_analog\n", ".ends\n"),
    ANALOG.replace(".subckt agrquad_analog ", ".subckt agrquad_analog_x "),
    "",
])
def test_top_refuses_a_file_without_the_block(text):
    with pytest.raises(SettleError):
        loop_settle.settle_top(text)


@pytest.mark.parametrize("text", [
    ANALOG.replace("VDD VSS agrquad_ring\n", "VDD VSS dco_core\n"),
    ANALOG.replace("xref ref_in clk_ref VDD VSS ref_buffer",
                   "xref ref_in clk_ref VDD VSS agrquad_ring"),
])
def test_top_refuses_a_block_without_exactly_one_ring(text):
    with pytest.raises(SettleError):
        loop_settle.settle_top(text)


# ------------------------------------------------------------------------------
# Phase error and step agreement
# ------------------------------------------------------------------------------
REFERENCE = 5 * NS + 10 * NS * np.arange(6)
LATE      = np.array([150, 120, -30, 0, 10, 40]) * PS


def test_phase_errors_are_divider_minus_reference_less_offset():
    divider = np.concatenate([[REFERENCE[0] - 10 * NS + 3 * PS], REFERENCE + LATE,
                              [REFERENCE[-1] + 10 * NS]])
    errors = loop_settle.phase_errors(REFERENCE, divider, 6, 5 * PS)
    assert errors == pytest.approx((LATE - 5 * PS), abs=1e-18)


def test_phase_errors_keep_a_late_sign():
    errors = loop_settle.phase_errors(REFERENCE, REFERENCE + 2.4 * NS, 6, 0.0)
    assert errors == pytest.approx(np.full(6, 2.4 * NS), abs=1e-18)
    errors = loop_settle.phase_errors(REFERENCE, REFERENCE - 2.4 * NS, 6, 0.0)
    assert errors == pytest.approx(np.full(6, -2.4 * NS), abs=1e-18)


@pytest.mark.parametrize("reference, divider, count, offset", [
    (REFERENCE, np.delete(REFERENCE + LATE, 3), 6, 0.0),
    (REFERENCE, REFERENCE + LATE, 5, 0.0),
    (REFERENCE, REFERENCE + LATE, 6, np.nan),
    (np.where(np.arange(6) == 2, np.nan, REFERENCE), REFERENCE + LATE, 6, 0.0),
    (REFERENCE, (REFERENCE + LATE)[::-1], 6, 0.0),
    (REFERENCE, [], 6, 0.0),
])
def test_phase_errors_refuse_a_slip_or_garbled_edges(reference, divider, count, offset):
    with pytest.raises(SettleError):
        loop_settle.phase_errors(reference, divider, count, offset)


def test_step_error_is_the_rms_difference_in_the_window():
    model = np.linspace(-100, 0, 30) * PS
    run = model.copy()
    run[10:20] += np.where(np.arange(10) % 2, 20 * PS, -20 * PS)
    run[:10] += 500 * PS
    run[20:] -= 500 * PS
    assert loop_settle.step_error_pct(run, model, 10, 10, 100 * PS) == pytest.approx(20.0)
    assert loop_settle.step_error_pct(run, model, 10, 10, -50 * PS) == pytest.approx(40.0)
    run[10:20] = model[10:20] + 5 * PS
    assert loop_settle.step_error_pct(run, model, 10, 10, 100 * PS) == pytest.approx(5.0)


@pytest.mark.parametrize("run, model, start, count, step", [
    (np.zeros(30), np.zeros(29), 0, 10, 1e-10),
    (np.zeros(30), np.zeros(30), 25, 10, 1e-10),
    (np.zeros(30), np.zeros(30), 0, 0, 1e-10),
    (np.zeros(30), np.zeros(30), 0, 10, 0.0),
    (np.where(np.arange(30) == 4, np.nan, 0.0), np.zeros(30), 0, 10, 1e-10),
])
def test_step_error_refuses_a_bad_window_or_sequence(run, model, start, count, step):
    with pytest.raises(SettleError):
        loop_settle.step_error_pct(run, model, start, count, step)


# ------------------------------------------------------------------------------
# Block figures and controller parameters
# ------------------------------------------------------------------------------
def test_blocks_pass_as_given():
    fitted = loop_settle.checked_blocks(BLOCKS)
    assert fitted["curve_hz"] == HZ and fitted["fine"] == 512


@pytest.mark.parametrize("key", sorted(BLOCKS))
def test_blocks_refuse_a_missing_key(key):
    blocks = {name: value for name, value in BLOCKS.items() if name != key}
    with pytest.raises(SettleError):
        loop_settle.checked_blocks(blocks)


@pytest.mark.parametrize("key, value", [
    ("lsb", "25p"), ("lsb", -25e-12), ("kdco", np.nan), ("tau_s", None), ("offset", np.inf),
    ("band", 32), ("fine", 512.0), ("fine", True), ("curve_codes", CODES[:4]),
    ("curve_codes", [1, 256, 512, 768, 1023]), ("curve_codes", [0, 512, 256, 768, 1023]),
    ("curve_hz", HZ[::-1]), ("curve_hz", "740e6"), ("f_preset", 1.02 * HZ[2]),
    ("div_latency_s", 20e-12),
])
def test_blocks_refuse_a_garbled_value(key, value):
    with pytest.raises(SettleError):
        loop_settle.checked_blocks(dict(BLOCKS, **{key: value}))


@pytest.mark.parametrize("change", [
    dict(FINE=511), dict(BAND=9), dict(LOCK_POINT=5), dict(PRESET=0), dict(N_SEL=4),
    dict(KP_MANT=-1), dict(KI_SHIFT="10"), dict(BIAS_CYCLES=32), dict(BIAS_CYCLES=None),
])
def test_parameters_refuse_a_mismatch(change):
    with pytest.raises(SettleError):
        loop_settle.checked_parameters(dict(parameters(), **change),
                                       loop_settle.checked_blocks(BLOCKS))


def test_parameters_give_the_divide_ratio():
    assert loop_settle.checked_parameters(parameters(), loop_settle.checked_blocks(BLOCKS)) == 8


@pytest.mark.parametrize("blocks", [
    {name: value for name, value in BLOCKS.items() if name != "tau_s"},
    dict(BLOCKS, lsb="garbled"),
])
def test_settling_run_refuses_bad_blocks_before_simulating(tmp_path, monkeypatch, blocks):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(SettleError):
        loop_settle.settling_run(tmp_path, header, header, blocks, parameters(),
                                 tmp_path / "none.vvp", 1.8)
    assert not list(tmp_path.glob("*.sp"))

    # With every file present, only the block check is left to refuse them.
    class Simulated(Exception):
        pass

    def simulate(text, folder, name):
        raise Simulated(name)

    monkeypatch.setattr(spice, "run", simulate)
    vvp = tmp_path / "agrquad_ctrl.vvp"
    vvp.write_text("#! vvp\n")
    with pytest.raises(Simulated):
        loop_settle.settling_run(tmp_path / "good", header, header, dict(BLOCKS), parameters(),
                                 vvp, 1.8)
    with pytest.raises(SettleError):
        loop_settle.settling_run(tmp_path / "bad", header, header, blocks, parameters(), vvp,
                                 1.8)
    assert not list((tmp_path / "bad").iterdir())


# ------------------------------------------------------------------------------
# Behavioural ring alone
# ------------------------------------------------------------------------------
RING_PORTS = ("band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 "
              "fine1 fine0 dco_en bias_en dac_en n_sel1 n_sel0 div_rst gate_en gate_clr "
              "div_rt gate_st clk_out0 clk_out1 clk_out2 clk_out3 VDD 0")
RING_SAVED = ["div_rt", "gate_st", "clk_out0", "clk_out1", "clk_out2", "clk_out3"]
RELEASE    = 1 * NS
GATE_ON    = 10 * NS
CODE_STEP  = 40 * NS
FIRST_CODE = 470
NEXT_CODE  = 480


def pin(name, points):
    pwl = " ".join(f"{time:.6e} {level * 1.8:g}" for time, level in points)
    return f"v{name} {name} 0 pwl({pwl})"


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    codes = [0, 256, 512, 768, 1023]
    raw = np.array([655e6, 740e6, 818e6, 893e6, 982e6])
    hz = list(raw - (np.interp(FIRST_CODE, codes, raw) - 800e6))
    blocks = dict(BLOCKS, band=4, fine=FIRST_CODE, f_preset=800e6, curve_codes=codes,
                  curve_hz=hz)
    fitted = loop_settle.checked_blocks(blocks)
    (folder / "fit.spice").write_text(".param vdd=1.8\n" + loop_settle.ring_parameters(fitted, 8))

    lines = ["* behavioural ring alone", ".include fit.spice",
             f".include {loop_settle.RING}", "vsup VDD 0 1.8"]
    for bit in range(10):
        before, after = (FIRST_CODE >> bit) & 1, (NEXT_CODE >> bit) & 1
        lines.append(pin(f"fine{bit}", [(0, before), (CODE_STEP, before),
                                        (CODE_STEP + 20 * PS, after)]))
    for bit in range(5):
        lines.append(pin(f"band{bit}", [(0, (4 >> bit) & 1)]))
    for name, level in (("bias_en", 1), ("dac_en", 1), ("n_sel1", 1), ("n_sel0", 1),
                        ("gate_clr", 0)):
        lines.append(pin(name, [(0, level)]))
    lines.append(pin("dco_en", [(0, 0), (RELEASE, 0), (RELEASE + 20 * PS, 1)]))
    lines.append(pin("div_rst", [(0, 1), (RELEASE, 1), (RELEASE + 20 * PS, 0)]))
    lines.append(pin("gate_en", [(0, 0), (GATE_ON, 0), (GATE_ON + 20 * PS, 1)]))
    lines += [f"xring {RING_PORTS} agrquad_ring_beh",
              ".control", "set num_threads=1", "set wr_singlescale", "set numdgt=15",
              "tran 6.25p 100n 0 6.25p",
              "wrdata ring.dat " + " ".join(f"v({node})" for node in RING_SAVED)
              + " v(xring.lagged)",
              ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "ring")
    data = spice.read_columns(folder / "ring.dat")
    return fitted, loop_edges.edges(data[:, :-1], RING_SAVED, 0.9), (data[:, 0], data[:, -1])


def test_ring_runs_at_the_curve_and_follows_the_code_with_its_lag(ring):
    fitted, found, _ = ring
    clock = found["clk_out0"]
    before = measure.window_frequency(clock, 15 * NS, CODE_STEP)
    after = measure.window_frequency(clock, 70 * NS, 100 * NS)
    expected = np.interp([FIRST_CODE, NEXT_CODE], fitted["curve_codes"], fitted["curve_hz"])
    assert before == pytest.approx(expected[0], rel=1e-6)
    assert after == pytest.approx(expected[1], rel=1e-6)
    tau = measure.step_time_constant(clock, CODE_STEP + 10 * PS, (15 * NS, CODE_STEP),
                                     (70 * NS, 100 * NS))
    # d_osc lets its phase trail a gradual change of control, which here adds 5 %
    assert tau == pytest.approx(fitted["tau_s"], rel=0.1)


def test_ring_code_lags_by_tau(ring):
    fitted, _, (time, lagged) = ring
    after = np.array([0.1, 0.5, 1.0, 2.0, 5.0]) * fitted["tau_s"]
    expected = FIRST_CODE + (NEXT_CODE - FIRST_CODE) * (1 - np.exp(-after / fitted["tau_s"]))
    found = np.interp(CODE_STEP + 10 * PS + after, time, lagged)
    assert found == pytest.approx(expected, abs=0.03)
    assert np.interp(CODE_STEP, time, lagged) == pytest.approx(FIRST_CODE, abs=1e-6)


def test_ring_divides_by_eight_with_the_fitted_latency(ring):
    fitted, found, _ = ring
    clock, divider = found["clk_out0"], found["div_rt"]
    # released with the clamp, the first edge comes on the ninth ph0 edge, which
    # is eight periods after the first one, itself within a quarter period
    period = 1 / 800e6
    first = divider[0] - RELEASE - fitted["div_latency_s"]
    assert 8 * period < first < 8.25 * period + 5 * PS
    late = divider[divider > GATE_ON + 2 * NS]
    counts = np.diff(np.searchsorted(clock, late))
    assert np.all(counts == 8)
    # clk_out0 crosses vdd/2 after ph0 by the gate's 1 ps, the buffer and half a ramp
    delay = late - clock[np.searchsorted(clock, late) - 1]
    expected = fitted["div_latency_s"] - loop_settle.BUFFER - loop_settle.EDGE / 2 - 1 * PS
    assert delay == pytest.approx(np.full(delay.size, expected), abs=0.5 * PS)


def test_ring_gates_open_in_phase_order_in_quadrature(ring):
    _, found, _ = ring
    period = 1 / 800e6
    firsts = [found[f"clk_out{phase}"][0] for phase in range(4)]
    assert GATE_ON < firsts[0] < GATE_ON + period + loop_settle.BUFFER + loop_settle.EDGE
    assert np.diff(firsts) == pytest.approx(np.full(3, period / 4), abs=1 * PS)
    assert GATE_ON < found["gate_st"][0] < firsts[3]
    spacing = measure.phase_spacing([found[f"clk_out{phase}"] for phase in range(4)])
    assert max(abs(error) for error in spacing) < 0.1


# ------------------------------------------------------------------------------
# Settling run on an all-behavioural analog part
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def settled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("settle")
    header = folder / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    fitted = folder / "behavioural.spice"
    fitted.write_text(".param beh_f_lo=740e6 beh_f_hi=860e6 beh_lsb=25e-12 beh_n=8 "
                      "beh_tq=120p\n")
    vvp = loop_deck.compile_controller(folder, parameters())
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        figures = loop_settle.settling_run(folder, header, header, dict(BLOCKS), parameters(),
                                           vvp, 1.8, analog=[fitted, loop.BEHAVIOURAL])
    return folder, figures, printed.getvalue()


def test_settling_figures_are_printed(settled):
    _, figures, printed = settled
    assert sorted(figures) == sorted(loop_settle.FIGURES)
    found = spice.figures(printed, loop_settle.FIGURES)
    for name in loop_settle.FIGURES:
        assert found[name] == pytest.approx(figures[name], abs=0.01)


def test_settling_run_starts_late_and_settles(settled):
    folder, figures, _ = settled
    table = np.loadtxt(folder / "settle_error.txt")
    assert (folder / "settle_error.txt").read_text().startswith("# reference cycle")
    assert table.shape == (loop_settle.CYCLES - loop_settle.CLOSE_CYCLE, 3)
    assert np.all(table[:, 0] == np.arange(table.shape[0]))
    run = table[:, 1]
    assert run[0] == pytest.approx(150e-12, abs=5e-12)
    step = loop_settle.STEP_CYCLE - loop_settle.CLOSE_CYCLE
    assert run[step] < run[step - 1] - 80e-12
    assert 2 <= figures["settle_cycles"] < step
    assert np.all(np.abs(run[-loop_settle.KEPT:]) <= 2 * BLOCKS["lsb"])
    assert figures["settle_wander_ps"] < 2 * BLOCKS["lsb"] * 1e12


def test_settling_run_follows_the_model(settled):
    folder, figures, _ = settled
    table = np.loadtxt(folder / "settle_error.txt")
    assert table[0, 2] == table[0, 1]
    assert abs(figures["settle_excess_cycles"]) <= 2
    assert figures["settle_excess_cycles"] == \
        figures["settle_cycles"] - figures["settle_model_cycles"]
    assert figures["settle_step_error_pct"] < 20.0

    # both run the first period at the preset code
    assert table[1, 2] == pytest.approx(table[1, 1], abs=1 * PS)

    # counts taken again from each column of the saved errors
    band = loop_settle.LOCK_CODES * BLOCKS["lsb"]
    step = loop_settle.STEP_CYCLE - loop_settle.CLOSE_CYCLE
    cycles = loop_model.settling_cycles(table[:step, 1], band)
    model_cycles = loop_model.settling_cycles(table[:step, 2], band)
    assert figures["settle_cycles"] == cycles
    assert figures["settle_model_cycles"] == model_cycles
    assert figures["settle_excess_cycles"] == cycles - model_cycles

    # the model takes the step in the run's cycle and is judged on its saved errors
    assert table[step, 2] < table[step - 1, 2] - 80 * PS
    window = slice(step, step + loop_settle.STEP_WINDOW)
    rms = np.sqrt(np.mean((table[window, 1] - table[window, 2]) ** 2))
    assert figures["settle_step_error_pct"] == pytest.approx(rms / loop_settle.STEP * 100,
                                                             rel=1e-4)
