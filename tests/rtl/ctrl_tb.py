# ==============================================================================
# ctrl_tb.py   cocotb tests of agrquad_ctrl reset and registers
# ==============================================================================

import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from reference import LoopFilter, clean_code

PARAMS = json.loads(os.environ["CTRL_PARAMS"])
PERIOD_PS = 10_000
DIV_DELAY_PS = 200

OUTPUTS = ["band", "fine", "dco_en", "bias_en", "dac_en", "n_sel", "div_rst", "tdc_clr",
           "gate_en", "gate_clr", "reg_rdata", "locked", "ref_lost", "cal_fail", "wake_flag"]

# Rising edges from the release of rst_n: two for the synchroniser, one to leave
# the bias wait (none in preset runs), two of clamp and one that sets up the
# release, which the ring register takes on RESTART. The arbiter clear falls on
# the falling edge after it, the reading taken there is not used, and the first
# fine update comes two edges after the restart. The gates open three edges
# after that.
RESTART = 6
FIRST_UPDATE = RESTART + 2
GATE_OPEN = FIRST_UPDATE + 3


def known(signal) -> int:
    value = signal.value
    assert value.is_resolvable, f"{signal._name} is unknown: {value}"
    return int(value)


def gains():
    return (PARAMS["KP_MANT"], PARAMS["KP_SHIFT"], PARAMS["KI_MANT"], PARAMS["KI_SHIFT"],
            PARAMS["LOCK_POINT"])


class Bench:
    """Clocks, quiet inputs and a record of every output change."""

    def __init__(self, dut):
        self.dut = dut
        self.rises = set()
        self.falls = set()
        self.resets = set()
        self.changes = []

    async def reference_clock(self):
        while True:
            self.dut.clk_ref.value = 1
            self.rises.add(get_sim_time("ps"))
            await Timer(PERIOD_PS // 2, unit="ps")
            self.dut.clk_ref.value = 0
            self.falls.add(get_sim_time("ps"))
            await Timer(PERIOD_PS // 2, unit="ps")

    async def divider_clock(self):
        # Retimed divider edge, a little late on the reference
        self.dut.div_rt.value = 0
        await Timer(DIV_DELAY_PS, unit="ps")
        while True:
            self.dut.div_rt.value = 1
            await Timer(PERIOD_PS // 2, unit="ps")
            self.dut.div_rt.value = 0
            await Timer(PERIOD_PS // 2, unit="ps")

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.changes.append((get_sim_time("ps"), name))

    async def sample(self):
        # Every output is checked a quarter period after every clock edge
        while True:
            await Timer(PERIOD_PS // 4, unit="ps")
            for name in OUTPUTS:
                known(getattr(self.dut, name))
            await Timer(PERIOD_PS // 4, unit="ps")

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        self.resets.add(0)
        dut.standby.value = 0
        dut.tdc_q.value = clean_code(PARAMS["LOCK_POINT"])
        dut.tdc_sign.value = 0
        dut.gate_st.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.wake_late.value = 0
        cocotb.start_soon(self.reference_clock())
        cocotb.start_soon(self.divider_clock())
        for name in OUTPUTS:
            cocotb.start_soon(self.watch(name))
        await Timer(1, unit="ps")
        for name in OUTPUTS:
            known(getattr(dut, name))
        cocotb.start_soon(self.sample())

    async def assert_reset(self):
        self.dut.rst_n.value = 0
        self.resets.add(get_sim_time("ps"))
        await Timer(1, unit="ps")

    def check_glitches(self):
        allowed = self.rises | self.resets
        stray = [(time, name) for time, name in self.changes
                 if time not in allowed and not (name == "tdc_clr" and time in self.falls)]
        assert not stray, f"outputs changed away from clk_ref rising edges: {stray[:10]}"

    async def after_rise(self):
        await RisingEdge(self.dut.clk_ref)
        await Timer(1000, unit="ps")


def check_preset_controls(dut, running=True):
    assert known(dut.dco_en) == running
    assert known(dut.bias_en) == 1
    assert known(dut.dac_en) == 1
    assert known(dut.div_rst) == (not running)
    assert known(dut.gate_clr) == (not running)
    assert known(dut.n_sel) == PARAMS["N_SEL"]
    assert known(dut.locked) == 0
    assert known(dut.ref_lost) == 0
    assert known(dut.cal_fail) == 0


async def preset_release(bench, rng, cycles=24):
    """Release rst_n between edges and follow the loop until the gates are open."""
    dut = bench.dut
    model = LoopFilter(PARAMS["FINE"], gains())
    await Timer(3100, unit="ps")
    dut.rst_n.value = 1

    word, sign = clean_code(PARAMS["LOCK_POINT"]), 0
    for rise in range(1, cycles + 1):
        await RisingEdge(dut.clk_ref)
        if rise >= FIRST_UPDATE:
            model.step(word, sign, gains())
        await Timer(1000, unit="ps")

        check_preset_controls(dut, rise >= RESTART)
        if rise > 2:
            assert known(dut.band) == PARAMS["BAND"]
            assert known(dut.n_sel) == PARAMS["N_SEL"]
        assert known(dut.tdc_clr) == (rise <= RESTART), f"rise {rise}: tdc_clr wrong"
        assert known(dut.fine) == model.fine, f"rise {rise}: fine {known(dut.fine)} != {model.fine}"
        assert known(dut.gate_en) == (rise >= GATE_OPEN), f"rise {rise}: gate_en wrong"

        # Reading for the next falling edge, large enough to move the code every cycle
        count = rng.choice([0, 1, 3, 9, 11, 12])
        word, sign = clean_code(count), int(count >= PARAMS["LOCK_POINT"])
        dut.tdc_q.value = word
        dut.tdc_sign.value = sign
    return model


# ------------------------------------------------------------------------------
# Preset mode
# ------------------------------------------------------------------------------
@cocotb.test()
async def preset_reset_sequence(dut):
    rng = random.Random(7)
    bench = Bench(dut)
    await bench.start()

    # Held in reset for several cycles, ring clamped and gates shut
    for _ in range(4):
        await bench.after_rise()
        check_preset_controls(dut, False)
        assert known(dut.tdc_clr) == 1
        assert known(dut.gate_en) == 0
        assert known(dut.fine) == PARAMS["FINE"]
        assert known(dut.u_filter.integ) == PARAMS["FINE"] << 10

    await preset_release(bench, rng)

    # A reset between edges clears gate_en and the loop at once
    await FallingEdge(dut.clk_ref)
    await Timer(1700, unit="ps")
    await bench.assert_reset()
    assert known(dut.gate_en) == 0
    assert known(dut.fine) == PARAMS["FINE"]
    assert known(dut.tdc_clr) == 1
    check_preset_controls(dut, False)

    for _ in range(3):
        await bench.after_rise()
        assert known(dut.gate_en) == 0
        assert known(dut.fine) == PARAMS["FINE"]

    await preset_release(bench, rng)
    bench.check_glitches()


@cocotb.test()
async def preset_registers(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.after_rise()
    dut.rst_n.value = 1
    for _ in range(GATE_OPEN + 1):
        await bench.after_rise()

    async def read(address):
        dut.reg_addr.value = address
        await bench.after_rise()
        return known(dut.reg_rdata)

    async def write(address, data):
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await bench.after_rise()
        dut.reg_we.value = 0

    # Reset values
    reset = {
        0x0: 0x30 | PARAMS["N_SEL"],
        0x1: PARAMS["BAND"],
        0x2: PARAMS["FINE"] & 0xFF,
        0x3: PARAMS["FINE"] >> 8,
        0x4: PARAMS["KP_MANT"],
        0x5: PARAMS["KI_MANT"],
        0x6: PARAMS["KI_SHIFT"] << 4 | PARAMS["KP_SHIFT"],
        0x7: PARAMS["LOCK_POINT"],
        0x8: 0x08,
        0xB: PARAMS["BAND"],
        0xC: PARAMS["KP_MANT"],
        0xD: PARAMS["KI_MANT"],
        0xE: PARAMS["KI_SHIFT"] << 4 | PARAMS["KP_SHIFT"],
    }
    for address, value in reset.items():
        assert await read(address) == value, f"register {address:#x} after reset"

    # Writable fields, with the bits outside them ignored
    written = {0x0: (0xFE, 0x32), 0x1: (0xF3, 0x13), 0x2: (0x5A, 0x5A), 0x3: (0xFD, 0x01),
               0x4: (0xC5, 0x05), 0x5: (0x7F, 0x3F), 0x6: (0xA7, 0xA7), 0x7: (0x3B, 0x0B)}
    for address, (data, value) in written.items():
        await write(address, data)
        assert await read(address) == value, f"register {address:#x} after writing {data:#x}"
    # N and band wait for the next restart
    assert known(dut.n_sel) == PARAMS["N_SEL"]
    assert known(dut.band) == PARAMS["BAND"]

    # Read-only registers ignore writes
    await write(0xB, 0x00)
    assert await read(0xB) == PARAMS["BAND"]

    # Zero gains stop the integrator, the fine code dithers on its fraction,
    # and the code reads back. Gains reach the filter one cycle after the register.
    await write(0x4, 0)
    await write(0x5, 0)
    await bench.after_rise()
    await bench.after_rise()
    integ = known(dut.u_filter.integ)
    for count in (0, 12, 3, 9):
        dut.tdc_q.value = clean_code(count)
        dut.tdc_sign.value = int(count > 6)
        await bench.after_rise()
        assert known(dut.u_filter.integ) == integ
        assert known(dut.fine) in ((integ >> 10), (integ >> 10) + 1)
    dut.reg_addr.value = 0x9
    await bench.after_rise()
    await bench.after_rise()
    fine = known(dut.fine)
    await bench.after_rise()
    # the read port registers the code of the edge before
    assert known(dut.reg_rdata) == fine & 0xFF
    bench.check_glitches()


# ------------------------------------------------------------------------------
# Calibration mode: bias wait with the ring clamped and the gates closed
# ------------------------------------------------------------------------------
@cocotb.test()
async def idle_reset(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.after_rise()
    await bench.after_rise()
    dut.rst_n.value = 1

    for rise in range(24):
        dut.tdc_q.value = clean_code(rise % 13)
        dut.tdc_sign.value = rise & 1
        await bench.after_rise()
        assert known(dut.dco_en) == 0
        assert known(dut.gate_en) == 0
        assert known(dut.gate_clr) == 1
        assert known(dut.div_rst) == 1
        assert known(dut.tdc_clr) == 1
        assert known(dut.bias_en) == 1
        assert known(dut.fine) == PARAMS["FINE"]
        assert known(dut.locked) == 0
        assert known(dut.ref_lost) == 0
        assert known(dut.cal_fail) == 0
    bench.check_glitches()
