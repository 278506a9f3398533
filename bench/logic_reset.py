# ==============================================================================
# logic_reset.py   Reset test of agrquad_ctrl from power-up
# ==============================================================================
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from logic_env import quiet_inputs

OUT = Path(os.environ["LOGIC_OUT"])
ORDER = os.environ["LOGIC_ORDER"]
GATES_OPEN = os.environ.get("LOGIC_GATES_OPEN") == "1"

OUTPUTS = ["band", "fine", "dco_en", "bias_en", "dac_en", "n_sel", "div_rst", "tdc_clr",
           "gate_en", "gate_clr", "reg_rdata", "locked", "ref_lost", "cal_fail", "wake_flag"]
PERIOD = 10_000


def unknown_bits(dut):
    """Output bits that are X or Z."""
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        count += sum(1 for bit in text if bit not in "01")
    return count


async def clock(signal, period, phase):
    await Timer(phase, unit="ps")
    while True:
        signal.value = 1
        await Timer(period // 2, unit="ps")
        signal.value = 0
        await Timer(period // 2, unit="ps")


async def gates(dut):
    """Gate latches that close on their own phase while the ring may run."""
    while True:
        await Timer(500, unit="ps")
        ring = dut.dco_en.value
        running = not ring.is_resolvable or int(ring) == 1
        cleared = dut.gate_clr.value.is_resolvable and int(dut.gate_clr.value) == 1
        enabled = dut.gate_en.value.is_resolvable and int(dut.gate_en.value) == 1
        if cleared or (running and not enabled):
            dut.gate_st.value = 0


@cocotb.test()
async def reset_from_power_up(dut):
    # Inputs known from time zero, reset asserted, gate latches as they power up
    quiet_inputs(dut, GATES_OPEN)
    cocotb.start_soon(gates(dut))

    # The orderings: reference first, divider first, both together, neither
    if ORDER in ("ref", "both"):
        cocotb.start_soon(clock(dut.clk_ref, PERIOD, 1000))
    if ORDER in ("div", "both"):
        cocotb.start_soon(clock(dut.div_rt, PERIOD, 3000 if ORDER == "div" else 1000))
    await Timer(5 * PERIOD, unit="ps")
    in_reset = unknown_bits(dut)

    # Release with both clocks running
    if ORDER in ("div", "none"):
        cocotb.start_soon(clock(dut.clk_ref, PERIOD, 2300))
    if ORDER in ("ref", "none"):
        cocotb.start_soon(clock(dut.div_rt, PERIOD, 4100))
    await Timer(2 * PERIOD + 3700, unit="ps")
    dut.rst_n.value = 1
    worst = 0
    for _ in range(40):
        await Timer(PERIOD // 4, unit="ps")
        worst = max(worst, unknown_bits(dut))
    OUT.write_text(json.dumps(dict(order=ORDER, gates_open=GATES_OPEN, in_reset=in_reset,
                                   after_release=worst)))
