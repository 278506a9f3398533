# ==============================================================================
# test_rtl.py   Controller benches on Icarus and synthesis in Yosys
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl_tests"

# The runner hands sys.path to the simulator as PYTHONPATH, so the benches
# and their reference must be on it.
sys.path.insert(0, str(BENCHES))

from flop_outputs import NetlistError, drivers, synthesise, unregistered  # noqa: E402
from reference import LoopFilter, clean_code, decode, scaled  # noqa: E402

# Outputs of agrquad_ctrl that reach an analog pin
ANALOG_PORTS = ["band", "fine", "n_sel", "dco_en", "dac_en", "div_rst", "tdc_clr", "gate_en",
                "gate_clr"]

# Register reset values of agrquad_ctrl, and the preset run's overrides
DEFAULTS = dict(PRESET=0, N_SEL=3, BAND=0, FINE=512, KP_MANT=48, KP_SHIFT=4,
                KI_MANT=45, KI_SHIFT=9, LOCK_POINT=6, BIAS_CYCLES=32)
PRESET = dict(PRESET=1, N_SEL=1, BAND=9, FINE=700, BIAS_CYCLES=0)


def run_bench(name, top, module, parameters=None, testcase=None):
    parameters = parameters or {}
    runner = get_runner("icarus")
    build_dir = BUILD / name
    runner.build(
        sources=RTL,
        hdl_toplevel=top,
        parameters=parameters,
        build_dir=build_dir,
        always=True,
    )
    runner.test(
        test_module=module,
        hdl_toplevel=top,
        testcase=testcase,
        build_dir=build_dir,
        test_dir=build_dir,
        extra_env={"CTRL_PARAMS": json.dumps(dict(DEFAULTS, **parameters))},
    )


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------
def test_reference_known_answers():
    # Decode: clean codes, a bubble inside the ones, a garbled word
    assert [decode(clean_code(count)) for count in (0, 1, 6, 12)] == [0, 1, 6, 12]
    assert decode(0b000011011111) == 8
    assert decode(0b111111000000) == 0

    # Kp e2/2 with 10 fractional bits, floored toward minus infinity
    assert scaled(48, 4, 1) == 1536
    assert scaled(63, 15, 1) == 0
    assert scaled(63, 15, -1) == -1
    assert scaled(1, 0, -24) == -12288

    # Kp = 3 from code 700, threshold at 5.5: readings 7 and 4 lie 1.5 codes
    # either side, so P is +4.5 and -4.5 steps; the half is carried, so the
    # second reading gives 700.5 - 4.5
    model = LoopFilter(700, (48, 4, 0, 0, 6))
    assert model.step(clean_code(7), 0, (48, 4, 0, 0, 6)) == 704
    assert model.residue == 512
    assert model.step(clean_code(4), 0, (48, 4, 0, 0, 6)) == 696
    assert model.residue == 0

    # Dither of -1.25 codes on I = 700 with no gains: the quarter is carried
    model = LoopFilter(700, (0, 0, 0, 0, 6))
    assert model.step(clean_code(6), 0, (0, 0, 0, 0, 6), dither=-1280) == 698
    assert model.residue == 768
    assert model.integ == 700 << 10

    # Clamps at both ends
    model = LoopFilter(1020, (63, 0, 63, 0, 6))
    assert model.step(clean_code(12), 1, (63, 0, 63, 0, 6)) == 1023
    assert model.integ == (1 << 20) - 1
    model = LoopFilter(3, (63, 0, 63, 0, 6))
    assert model.step(clean_code(0), 0, (63, 0, 63, 0, 6)) == 0
    assert model.integ == 0


def test_loop_filter():
    run_bench("loop_filter", "loop_filter", "loop_filter_tb")


# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------


def test_ctrl_preset():
    run_bench("ctrl_preset", "agrquad_ctrl", "ctrl_tb", PRESET,
              ["preset_reset_sequence", "preset_registers"])


def test_ctrl_idle():
    run_bench("ctrl_idle", "agrquad_ctrl", "ctrl_tb", {}, ["idle_reset"])


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("preset", [0, 1])
def test_yosys_synth(preset):
    BUILD.mkdir(parents=True, exist_ok=True)
    sources = " ".join(str(path) for path in RTL)
    script = (f"read_slang -G PRESET={preset} {sources}; "
              "synth -top agrquad_ctrl; check -assert; stat")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    (BUILD / f"yosys_preset{preset}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "Build succeeded: 0 errors" in result.stdout
    assert "=== agrquad_ctrl ===" in result.stdout


# ------------------------------------------------------------------------------
# Analog pins straight from flops
# ------------------------------------------------------------------------------
def test_analog_outputs_come_from_flops():
    netlist = synthesise(RTL, "agrquad_ctrl", BUILD / "flop_outputs")
    assert unregistered(netlist, "agrquad_ctrl", ANALOG_PORTS, constant=["bias_en"]) == []
    assert drivers(netlist, "agrquad_ctrl")["bias_en"] == [("const", "1")]


def test_flop_check_finds_a_decoded_output():
    source = ROOT / "tests" / "cases" / "decoded_outputs.sv"
    netlist = synthesise([source], "decoded_outputs", BUILD / "flop_outputs")
    problems = unregistered(netlist, "decoded_outputs", ["gate_en", "dco_en", "state_out"])
    assert len(problems) == 1 and problems[0].startswith("gate_en[0] driven by gate"), problems
    assert unregistered(netlist, "decoded_outputs", ["dco_en"]) == []
    assert unregistered(netlist, "decoded_outputs", [], constant=["dco_en"]) == \
        ["dco_en[0] is not tied, driven by flop $_DFF_PN0_"]


def test_flop_check_refuses_missing_and_garbled_netlists(tmp_path):
    with pytest.raises(NetlistError):
        unregistered(tmp_path / "absent.json", "agrquad_ctrl", ["gate_en"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"agrquad_ctrl": ')
    with pytest.raises(NetlistError):
        unregistered(garbled, "agrquad_ctrl", ["gate_en"])
    empty = tmp_path / "empty.json"
    empty.write_text('{"modules": {}}')
    with pytest.raises(NetlistError):
        unregistered(empty, "agrquad_ctrl", ["gate_en"])
    source = ROOT / "tests" / "cases" / "decoded_outputs.sv"
    netlist = synthesise([source], "decoded_outputs", tmp_path)
    with pytest.raises(NetlistError):
        unregistered(netlist, "decoded_outputs", ["gate_en", "no_such_port"])
    with pytest.raises(NetlistError):
        synthesise([tmp_path / "absent.sv"], "decoded_outputs", tmp_path)
