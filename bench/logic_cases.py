# ==============================================================================
# logic_cases.py   Self-checking cases of agrquad_ctrl around the plant
# ==============================================================================
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from logic_env import T_REF_PS, Plant, load_corner, quiet_inputs, resolved

ONLY = [name for name in os.environ.get("LOGIC_ONLY", "").split(",") if name]

ALPHA       = 0.17
NEAR_GAIN   = 1.0         # rtl/sequencer.sv: near-lock gains alpha / (G K)
G_TOLERANCE = 0.12
LOCK_BAND   = 2           # TDC steps either side of the threshold in lock
COLD_LIMIT  = 40_000      # reference cycles for a whole cold start at the slowest corner
RELOCK_LIMIT = 3_000
OFF_CODE_LIMIT = 64        # reference cycles to find a loop code off the integrator's
RETRY_LIMIT = 8_192 + COLD_LIMIT   # a relock's timeout, then a whole cold start

# Sequencer states, as encoded in rtl/sequencer.sv
STATES = ["BIAS", "BAND_HI", "BAND_LO", "FINE", "GATES_OFF", "CLAMP", "START", "OPEN", "TRACK",
          "MEASURE", "GAINS", "RUN", "LOST", "ENTRY", "SLEEP", "WAKE", "FAIL", "DITHER", "NEAR"]
K_TOLERANCE = 0.25
FLICKER_PERIODS = 1 << 16  # reference periods of the ring's flicker drawn, past a cold start

# The ring's white FM walk and flicker FM that the model bench estimated at ff
# with high resistance and capacitance, -40 C, and twice the flicker it
# estimated at ss_hot (clean-clone CI run of 2da7b74, schematic)
RING_HIGH_G = (4.36, 3.68e-11)
RING_LOW_G  = (2.40, 1.49e-11)
BIAS_CYCLES = 6144        # the sequencer's bias wait and standby wake, as rtl/sequencer.sv
WAKE_CYCLES = 20
SETTLED_CYCLES = 8        # rtl/lock_monitor.sv: readings in the lock window before the gates open


def out_path():
    """The simulation's JSON output, named by the logic bench."""
    return Path(os.environ["LOGIC_OUT"])


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.figures = {}

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)
        return condition


# ------------------------------------------------------------------------------
# Driving the controller
# ------------------------------------------------------------------------------
class Driver:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant

    async def cycles(self, count):
        await Timer(int(count * T_REF_PS), unit="ps")

    def state(self):
        return STATES[resolved(self.dut.u_seq.state, 0)]

    def out(self, name):
        return resolved(getattr(self.dut, name))

    async def wait_for(self, condition, limit):
        """Cycles until CONDITION holds, checked once a reference period, or None."""
        for count in range(limit):
            if condition():
                return count
            await self.cycles(1)
        return None

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        self.plant.poke()
        await Timer(1, unit="ps")
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        self.plant.poke()

    def set_standby(self, value):
        self.dut.standby.value = value
        self.plant.poke()

    async def write(self, address, data):
        await FallingEdge(self.dut.clk_ref)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await RisingEdge(self.dut.clk_ref)
        await Timer(1000, unit="ps")
        self.dut.reg_we.value = 0

    async def start(self, n):
        """Reset, and N written during the bias wait."""
        await self.reset()
        await self.cycles(3)
        await self.write(0x0, n - 5)

    async def cold_start(self, case, n, limit=COLD_LIMIT):
        """Reset, N set during the bias wait, and the whole calibration."""
        await self.start(n)
        taken = await self.wait_for(lambda: self.out("cal_done") or self.out("cal_fail"), limit)
        case.check(taken is not None, f"N = {n}: calibration did not end in {limit} cycles "
                                      f"(state {self.state()})")
        return taken

    def settled(self):
        """Whether the plant's last SETTLED_CYCLES readings all lie in the lock
        monitor's window, two TDC steps either side of the threshold."""
        corner = self.plant.corner
        last = self.plant.readings[-SETTLED_CYCLES:]
        return len(last) == SETTLED_CYCLES and all(
            error is not None and -LOCK_BAND <= (error - corner.offset_ps) / corner.lsb_ps < LOCK_BAND
            for _, error in last)

    def measured_gain(self):
        seq = self.dut.u_seq
        kp = resolved(seq.meas_kp_mant) / 2 ** resolved(seq.meas_kp_shift)
        return ALPHA / kp

    async def check_locked(self, case, label, n):
        """Lock, gates open, frequency and phase over the last 64 cycles."""
        start = self.plant.now
        await self.cycles(64)
        dut, plant = self.dut, self.plant
        case.check(self.out("locked") == 1, f"{label}: not locked (state {self.state()})")
        case.check(self.out("gate_en") == 1 and resolved(dut.gate_st) == 1,
                   f"{label}: gates not open")
        frequency = plant.frequency_over(start, plant.now)
        target = n * 1e12 / T_REF_PS * (1 + plant.ref_ppm * 1e-6)
        case.check(frequency is not None and abs(frequency / target - 1) < 2e-4,
                   f"{label}: ring at {frequency} Hz against {target:.6g}")
        errors = plant.errors_since(start)
        band = LOCK_BAND * plant.corner.lsb_ps
        case.check(errors and max(abs(e - plant.corner.offset_ps) for e in errors) <= band,
                   f"{label}: phase error beyond {LOCK_BAND} TDC steps in lock")
        return errors

    def check_gain(self, case, label, n):
        band, fine = self.out("band"), self.out("fine")
        true = self.plant.corner.loop_gain(band, fine, n)
        found = self.measured_gain()
        error = found / true - 1
        case.figures[f"{label}_g"] = round(true, 4)
        case.figures[f"{label}_g_error_pct"] = round(100 * error, 1)
        case.check(abs(error) <= G_TOLERANCE,
                   f"{label}: measured G {found:.4f} against {true:.4f} ({100 * error:+.1f} %)")


def gate_pulses(history, end_ps):
    """Lengths of the gate_en high pulses in a history of (time, level)."""
    pulses, rise = [], None
    for time, level in history:
        if level and rise is None:
            rise = time
        elif not level and rise is not None:
            pulses.append(time - rise)
            rise = None
    return pulses


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def scaled_tdc(corner, n, loop_gain):
    """TDC scale that sets G at the lock point the search will find."""
    plain = load_corner(corner)
    band, fine = plain.lock_point(n)
    return plain.loop_gain(band, fine, n) / loop_gain


async def case_lock(drive, case, corner, n, noise_ps=0.0, loop_gain=None, ring=None):
    """Cold start and lock; RING is (white FM walk in ps a period, flicker FM in
    s^2 Hz^2), the ring's own noise as the model bench draws it."""
    plant = drive.plant
    tdc_scale = 1.0 if loop_gain is None else scaled_tdc(corner, n, loop_gain)
    plant.set_corner(load_corner(corner, tdc_scale=tdc_scale))
    plant.noise_ps = noise_ps
    if ring is not None:
        plant.walk_ps = ring[0]
        plant.set_flicker(ring[1], FLICKER_PERIODS, plant.rng.randrange(1 << 30))
    taken = await drive.cold_start(case, n)
    if taken is None:
        return
    case.figures["calibration_cycles"] = taken
    case.check(drive.out("cal_fail") == 0, f"{corner} N = {n}: cal_fail")
    await drive.check_locked(case, f"{corner} N = {n}", n)
    drive.check_gain(case, corner, n)
    if noise_ps or ring is not None:
        check_threshold_gain(drive, case)


def check_threshold_gain(drive, case):
    """Gain on the threshold the controller found, against the plant's own slope."""
    seq, plant = drive.dut.u_seq, drive.plant
    dither = STATES.index("DITHER")
    spans = [t for t, state in plant.states if state == dither]
    after = [t for t, state in plant.states if spans and t > spans[-1]]
    if not case.check(spans and after, "no dither window in the calibration"):
        return
    tdc = plant.threshold_gain(spans[-1], after[0])
    dac = plant.dac_slope(spans[-1], after[0])
    # The dither reads the DAC's slope over the codes it holds, a carry's step
    # included, times the TDC's slope on the threshold.
    true = tdc * dac if tdc and dac else None
    measured = NEAR_GAIN * resolved(seq.meas_kp_mant) / 2 ** resolved(seq.meas_kp_shift) \
        / (resolved(seq.near_kp_mant) / 2 ** resolved(seq.near_kp_shift))
    case.figures["tdc_slope"] = round(tdc, 2) if tdc else None
    case.figures["dac_slope"] = round(dac, 2) if dac else None
    case.figures["threshold_gain"] = round(true, 2) if true else None
    case.figures["threshold_gain_found"] = round(measured, 2)
    case.check(resolved(seq.gains_near) == 1, "near-lock gains not loaded")
    case.check(true is not None and abs(measured / min(true, 4.0) - 1) <= K_TOLERANCE,
               f"threshold gain {measured:.2f} found, the plant's slope gives {true}")


async def case_cal_fail(drive, case, corner, n, loop_gain=None, scale=1.0, band_expected=None):
    tdc_scale = 1.0
    if loop_gain is not None:
        tdc_scale = scaled_tdc(corner, n, loop_gain)
        case.figures["g"] = loop_gain
    drive.plant.set_corner(load_corner(corner, tdc_scale=tdc_scale, scale=scale))
    if await drive.cold_start(case, n) is None:
        return
    case.check(drive.out("cal_fail") == 1, f"{corner}: calibration passed, cal_fail expected")
    for _ in range(300):
        await drive.cycles(1)
        if drive.out("gate_en") or drive.out("cal_fail") != 1:
            case.check(False, "gates opened or cal_fail fell after a failed calibration")
            break
    case.check(drive.out("dco_en") == 1, "the DCO is not parked running")
    if band_expected is not None:
        case.check(drive.out("band") == band_expected,
                   f"parked in band {drive.out('band')}, nearest is {band_expected}")
    case.figures["state"] = drive.state()


async def case_holdover(drive, case, phases):
    dut, plant = drive.dut, drive.plant
    plant.set_corner(load_corner("tt"))
    if await drive.cold_start(case, 8) is None:
        return
    await drive.check_locked(case, "before loss", 8)

    for delay in phases:
        # Loss of reference in lock, at a cycle whose loop code differs from the
        # integrator's rounding, so that a held live code would show.
        for _ in range(OFF_CODE_LIMIT):
            await FallingEdge(dut.clk_ref)
            integ = resolved(dut.u_filter.integ)
            expected = min((integ + 512) >> 10, 1023)
            if drive.out("fine") != expected:
                break
        case.check(drive.out("fine") != expected,
                   f"the loop code stayed at the integrator's {expected} for {OFF_CODE_LIMIT} cycles")
        plant.stop_reference()
        lost_at = plant.now
        taken = await drive.wait_for(lambda: drive.out("ref_lost") == 1, 20)
        case.figures["lost_after_cycles"] = max(case.figures.get("lost_after_cycles", 0),
                                                round((plant.now - lost_at) / T_REF_PS))
        # four periods unseen, three flops of synchroniser and edge compare, one poll
        case.check(taken is not None and plant.now - lost_at <= 8 * T_REF_PS,
                   f"ref_lost {taken} periods after the loss")
        await drive.cycles(2)
        case.check(drive.out("locked") == 0, "locked stays high in holdover")
        case.check(drive.out("fine") == expected,
                   f"holdover code {drive.out('fine')}, the integrator gives {expected}")
        case.check(drive.out("gate_en") == 1, "gates closed during holdover")
        held = plant.frequency_over(plant.now, plant.now + 20 * T_REF_PS)
        await drive.cycles(20)
        held = plant.frequency_over(plant.now - 19 * T_REF_PS, plant.now)
        want = plant.corner.frequency(plant.band, expected)
        case.check(held is not None and abs(held / want - 1) < 1e-4,
                   f"holdover ring {held} Hz, the held code gives {want:.6g}")

        # return at a swept phase, first readings garbled
        started = restarts(plant)
        gates_before = len(plant.gate_history)
        plant.garble = 2
        plant.start_reference(delay)
        returned = plant.now + delay
        lowest = 1023
        highest = 0
        for _ in range(RELOCK_LIMIT):
            await drive.cycles(1)
            fine = drive.out("fine")
            lowest, highest = min(lowest, fine), max(highest, fine)
            if drive.out("locked") and drive.out("gate_en") and drive.out("ref_lost") == 0:
                break
        case.figures["return_relock_cycles"] = max(case.figures.get("return_relock_cycles", 0),
                                                   round((plant.now - returned) / T_REF_PS))
        case.check(drive.out("locked") == 1 and drive.out("gate_en") == 1,
                   f"return at {delay} ps: no relock with the gates open (state {drive.state()})")
        case.check(lowest > 0 and highest < 1023,
                   f"return at {delay} ps: fine code reached {lowest} to {highest}")
        case.check(restarts(plant) == started + 1,
                   f"return at {delay} ps: not exactly one restart")
        pulses = gate_pulses(plant.gate_history[gates_before:], plant.now)
        case.check(all(pulse >= 16 * T_REF_PS for pulse in pulses),
                   f"return at {delay} ps: gate enable pulse of {pulses} ps")
        await drive.check_locked(case, f"after return at {delay} ps", 8)


async def case_standby_exit(drive, case, corner="tt", n=8, drift=0.0):
    plant = drive.plant
    plant.set_corner(load_corner(corner))
    if await drive.cold_start(case, n) is None:
        return
    await drive.check_locked(case, "before standby", n)

    lost = []
    started = restarts(plant)
    drive.set_standby(1)
    taken = await drive.wait_for(lambda: drive.out("dco_en") == 0, 40)
    case.figures["entry_cycles"] = taken
    case.check(taken is not None, "ring not clamped after the standby request")
    case.check(drive.out("gate_en") == 0 and drive.out("dac_en") == 0,
               "gates or DAC leg on in standby")
    if drift:
        plant.set_corner(load_corner(corner, scale=1 + drift))
    await drive.cycles(20)
    drive.set_standby(0)
    woke = plant.now
    for cycle in range(RELOCK_LIMIT):
        await drive.cycles(1)
        lost.append(drive.out("ref_lost"))
        if drive.out("locked") and drive.out("gate_en"):
            break
    case.figures["relock_cycles"] = round((plant.now - woke) / T_REF_PS)
    case.check(not any(lost), "ref_lost shown on an ordinary standby exit")
    case.check(drive.out("cal_done") == 1, "the exit reran the cold start")
    case.check(restarts(plant) == started + 1, "not exactly one restart on the exit")
    fine = drive.out("fine")
    case.check(0 < fine < 1023, f"fine code {fine} at a DAC end after the exit")
    await drive.check_locked(case, "after standby", n)


async def case_standby_in_search(drive, case):
    plant = drive.plant
    plant.set_corner(load_corner("tt"))
    await drive.start(8)
    await drive.wait_for(lambda: drive.state() == "BAND_HI", BIAS_CYCLES + 200)
    await drive.cycles(300)
    drive.set_standby(1)
    taken = await drive.wait_for(lambda: drive.state() == "SLEEP", 40)
    case.check(taken is not None, f"no standby from the band search (state {drive.state()})")
    await drive.cycles(2)
    case.check(drive.out("dco_en") == 0 and drive.out("gate_en") == 0, "ring or gates on in standby")
    await drive.cycles(20)
    drive.set_standby(0)
    taken = await drive.wait_for(lambda: drive.state() == "BIAS", WAKE_CYCLES + 10)
    case.check(taken is not None, "the exit did not rerun the cold start")
    done = await drive.wait_for(lambda: drive.out("cal_done"), COLD_LIMIT)
    case.check(done is not None, "no calibration after the exit")
    await drive.check_locked(case, "after the exit", 8)


async def case_standby_from_power_up(drive, case):
    plant = drive.plant
    plant.set_corner(load_corner("tt"))
    drive.set_standby(1)
    await drive.reset()
    await drive.cycles(100)
    case.check(drive.state() == "SLEEP", f"state {drive.state()} with standby held from power-up")
    case.check(drive.out("dco_en") == 0 and drive.out("gate_en") == 0 and drive.out("dac_en") == 0,
               "ring, gates or DAC on with standby held")
    drive.set_standby(0)
    done = await drive.wait_for(lambda: drive.out("cal_done"), COLD_LIMIT)
    case.check(done is not None, "no calibration after standby from power-up")
    await drive.check_locked(case, "after the release", 8)


async def case_resets(drive, case):
    dut, plant = drive.dut, drive.plant
    plant.set_corner(load_corner("tt"))
    points = ["BAND_HI", "FINE", "MEASURE", "RUN"]
    for point in points:
        await drive.start(8)
        reached = await drive.wait_for(lambda: drive.state() == point, COLD_LIMIT)
        if not case.check(reached is not None, f"{point} not reached"):
            return
        await drive.cycles(7)
        await Timer(3333, unit="ps")
        dut.rst_n.value = 0
        plant.poke()
        await Timer(2, unit="ps")
        case.check(drive.out("gate_en") == 0, f"reset in {point}: gate_en did not fall at once")
        taken = await drive.wait_for(lambda: drive.out("dco_en") == 0, 10)
        case.check(taken is not None, f"reset in {point}: ring not clamped")
        case.check(drive.out("gate_clr") == 1 and resolved(dut.gate_st) == 0,
                   f"reset in {point}: gates not cleared with the ring clamped")
        dut.rst_n.value = 1
        plant.poke()
    done = await drive.wait_for(lambda: drive.out("cal_done"), COLD_LIMIT)
    case.check(done is not None, "no calibration after the last reset")
    await drive.check_locked(case, "after the resets", 8)


async def case_registers(drive, case):
    dut, plant = drive.dut, drive.plant
    plant.set_corner(load_corner("ss_hot"))
    await drive.start(7)
    await drive.wait_for(lambda: drive.state() == "BAND_HI", BIAS_CYCLES + 200)

    # mid calibration: N and gains are taken at defined points only
    await drive.write(0x0, 3)
    await drive.write(0x4, 7)
    await drive.write(0x6, 0x11)
    case.check(drive.out("n_sel") == 2, "N changed in the middle of the calibration")
    done = await drive.wait_for(lambda: drive.out("cal_done") or drive.out("cal_fail"), COLD_LIMIT)
    case.check(done is not None and drive.out("cal_done") == 1, "no calibration with the writes")
    await drive.check_locked(case, "N = 7 after the writes", 7)
    drive.check_gain(case, "ss_hot", 7)

    # in lock: gains from the registers, on the next rising edge
    kp = resolved(dut.u_seq.meas_kp_mant), resolved(dut.u_seq.meas_kp_shift)
    await drive.write(0x4, kp[0])
    await drive.write(0x6, (resolved(dut.u_seq.meas_ki_shift) << 4) | kp[1])
    await drive.write(0x5, resolved(dut.u_seq.meas_ki_mant))
    await drive.write(0x0, 0x10 | 2)
    case.check(resolved(dut.u_filter.kp_mant) == kp[0], "override gains not applied on the edge")
    await drive.check_locked(case, "gains from the registers", 7)

    # a recalibration command reruns the cold start, now at N = 8
    await drive.write(0x0, 3)
    await drive.write(0x8, 0x80)
    taken = await drive.wait_for(lambda: drive.state() == "BIAS", 40)
    case.check(taken is not None, "the recalibration command did not restart")
    case.check(drive.out("gate_en") == 0,
               f"gate_en {drive.out('gate_en')} in the recalibration (state {drive.state()})")
    done = await drive.wait_for(lambda: drive.out("cal_done"), COLD_LIMIT)
    case.check(done is not None, "no calibration after the command: " + " ".join(
        f"{t / 1e3:.0f}:{STATES[k] if 0 <= k < len(STATES) else k}" for t, k in plant.states[-12:]))
    await drive.check_locked(case, "after the recalibration", 8)
    status = None
    dut.reg_addr.value = 0x8
    await drive.cycles(2)
    status = resolved(dut.reg_rdata)
    case.check(status is not None and status & 0x0F == 0x09, f"status {status} in lock")


async def asleep_in_lock(drive, case):
    """Cold start at tt, N = 8, then standby entered in lock; False if no lock."""
    drive.plant.set_corner(load_corner("tt"))
    if await drive.cold_start(case, 8) is None:
        return False
    await drive.check_locked(case, "before standby", 8)
    drive.set_standby(1)
    await drive.wait_for(lambda: drive.state() == "SLEEP", 40)
    return True


async def case_lost_in_standby(drive, case):
    plant = drive.plant
    if not await asleep_in_lock(drive, case):
        return
    plant.stop_reference()
    await drive.cycles(5)
    drive.set_standby(0)
    await drive.cycles(30)
    case.check(drive.out("ref_lost") == 1, "no ref_lost with the request released and no reference")
    plant.start_reference(3700)
    taken = await drive.wait_for(lambda: drive.out("locked") and drive.out("gate_en"), RELOCK_LIMIT)
    case.check(taken is not None, f"no relock after the reference came back (state {drive.state()})")
    case.check(drive.out("ref_lost") == 0, "ref_lost stays after the restart")
    await drive.check_locked(case, "after the return", 8)


def restarts(plant, since=0.0):
    return len([1 for t, level in plant.dco_history if level and t >= since])


async def relock_after(drive, limit=RELOCK_LIMIT):
    """Cycles until lock with the gates open; on the way, the cycles with the gates
    enabled while neither locked nor settled in the lock window, and the times
    they were enabled so."""
    enabled, opened, before = 0, 0, drive.out("gate_en")
    for cycle in range(limit):
        gate, locked = drive.out("gate_en"), drive.out("locked")
        if locked and gate:
            return cycle, enabled, opened
        held = locked or drive.settled()
        enabled += bool(gate and not held)
        opened += bool(gate and not before and not held)
        before = gate
        await drive.cycles(1)
    return None, enabled, opened


async def case_standby_in_holdover(drive, case):
    plant = drive.plant
    plant.set_corner(load_corner("tt"))
    if await drive.cold_start(case, 8) is None:
        return
    await drive.check_locked(case, "before loss", 8)

    # a plain standby exit first, for its relock time
    drive.set_standby(1)
    await drive.wait_for(lambda: drive.state() == "SLEEP", 40)
    await drive.cycles(20)
    drive.set_standby(0)
    plain, _, _ = await relock_after(drive)
    case.figures["plain_relock_cycles"] = plain
    case.check(plain is not None, "no relock after a plain standby exit")
    await drive.cycles(64)

    plant.stop_reference()
    await drive.wait_for(lambda: drive.out("ref_lost") == 1, 20)
    drive.set_standby(1)
    requested = plant.now
    gates_before = len(plant.gate_history)
    taken = await drive.wait_for(lambda: drive.out("dco_en") == 0, 20)
    case.check(taken is not None, "standby in holdover did not clamp the ring")
    case.check(drive.out("gate_en") == 0, "gates open in standby during holdover")
    await drive.cycles(10)
    plant.start_reference(6100)
    await drive.cycles(40)
    case.check(drive.state() == "SLEEP", f"state {drive.state()} with standby held on return")
    case.check(drive.out("dco_en") == 0, "ring running in standby after the return")
    case.check(restarts(plant, requested) == 0, "the ring ran again in standby")
    drive.set_standby(0)
    released = plant.now
    taken, open_unlocked, _ = await relock_after(drive)
    case.figures["relock_cycles"] = taken
    case.check(taken is not None, f"no relock after standby in holdover (state {drive.state()})")
    case.check(drive.out("cal_done") == 1, "the calibration was lost")

    # one aligned restart, and the gates enabled once, in the lock window
    count = restarts(plant, released)
    case.check(count == 1, f"{count} restarts after the release, one expected")
    rises = [t for t, level in plant.gate_history[gates_before:] if level]
    case.check(len(rises) == 1, f"gate enable rose {len(rises)} times after the request, once expected")
    case.check(open_unlocked == 0, f"gates enabled for {open_unlocked} cycles out of the lock window")
    case.check(taken is None or plain is None or taken <= plain + 8,
               f"relock {taken} cycles after the release, a plain exit takes {plain}")
    await drive.check_locked(case, "after the exit", 8)


class EdgeWatch:
    """Times at which signals change, to be held against the reference edges."""

    def __init__(self, signals):
        self.changes = []
        self.tasks = [cocotb.start_soon(self._watch(name, signal)) for name, signal in signals]

    async def _watch(self, name, signal):
        from cocotb.utils import get_sim_time

        while True:
            await signal.value_change
            self.changes.append((get_sim_time("ps"), name))

    def off_edges(self, rises):
        edges = set(round(t) for t in rises)
        return [(t, name) for t, name in self.changes if round(t) not in edges]

    def stop(self):
        for task in self.tasks:
            task.cancel()


async def case_short_gaps(drive, case, gaps, phases):
    """The reference drops for a few periods and returns at swept phases, so the
    watchdog can fire after it is back. The sequencer, the filter and the lock
    monitor must take the loss only on reference edges."""
    dut, plant = drive.dut, drive.plant
    plant.set_corner(load_corner("tt"))
    if await drive.cold_start(case, 8) is None:
        return
    await drive.check_locked(case, "before the gaps", 8)
    watch = EdgeWatch([("sequencer", dut.u_seq.hold_ref), ("filter", dut.u_filter.hold),
                       ("lock monitor", dut.u_lock.ref_lost), ("sequencer lock", dut.u_seq.locked)])
    worst = 0
    for gap in gaps:
        for phase in phases:
            label = f"gap of {gap} periods at {phase} ps"
            await RisingEdge(dut.clk_ref)
            await FallingEdge(dut.clk_ref)
            last_edge = plant.now - T_REF_PS / 2
            plant.stop_reference()
            since = plant.now
            # the edge already due is dropped before the reference starts again
            await Timer(int(T_REF_PS), unit="ps")
            plant.start_reference(last_edge + gap * T_REF_PS + phase - plant.now)
            taken, _, opened = await relock_after(drive)
            if taken is not None:
                worst = max(worst, round((plant.now - since) / T_REF_PS))
            case.check(taken is not None,
                       f"{label}: no relock with the gates open (state {drive.state()})")
            case.check(opened == 0, f"{label}: gates enabled {opened} times out of the lock window")
            case.check(drive.out("cal_done") == 1 and drive.out("cal_fail") == 0,
                       f"{label}: calibration lost or failed")
            count = restarts(plant, since)
            case.check(count <= 1, f"{label}: {count} restarts")
            await drive.wait_for(lambda: drive.out("ref_lost") == 0, 40)
            await drive.cycles(20)
    watch.stop()
    case.figures["worst_relock_cycles"] = worst
    stray = watch.off_edges(t for t, *_ in plant.trace)
    case.figures["loss_changes_off_edges"] = len(stray)
    case.check(not stray, "loss or lock taken between reference edges: " + ", ".join(
        f"{name} at {t / 1e3:.2f} ns" for t, name in stray[:4]))
    await drive.check_locked(case, "after the gaps", 8)


async def case_band_moved(drive, case, scale):
    """The band table moves in standby. Where the retained band no longer reaches
    the target, the relock times out and the cold start runs again."""
    plant = drive.plant
    if not await asleep_in_lock(drive, case):
        return
    moved = load_corner("tt", scale=scale)
    plant.set_corner(moved)
    band = drive.out("band")
    reach = bool(moved.frequency(band, 0) <= 8e8 <= moved.frequency(band, 1023))
    case.figures["retained_band_reaches"] = reach
    await drive.cycles(20)
    drive.set_standby(0)
    released = plant.now
    gates_before = len(plant.gate_history)

    cold = None
    open_unlocked = 0
    for cycle in range(RETRY_LIMIT):
        if cold is None and drive.state() == "BIAS":
            cold = cycle
        if drive.out("cal_fail") or (drive.out("locked") and drive.out("gate_en")):
            break
        open_unlocked += bool(drive.out("gate_en") and not drive.out("locked")
                              and not drive.settled())
        await drive.cycles(1)
    case.figures["cold_start_after"] = cold
    case.figures["relock_cycles"] = round((plant.now - released) / T_REF_PS)
    case.check(drive.out("locked") and drive.out("gate_en"),
               f"no lock with the gates open after the exit (state {drive.state()}, "
               f"gate_en {drive.out('gate_en')}, cal_fail {drive.out('cal_fail')})")
    if reach:
        case.check(cold is None, "a cold start though the retained band reaches the target")
    else:
        case.check(cold is not None, "no cold start though the retained band misses the target")
    case.check(drive.out("cal_fail") == 0 and drive.out("cal_done") == 1,
               "not calibrated after the move")
    case.check(open_unlocked == 0, f"gates enabled for {open_unlocked} cycles out of the lock window")
    rises = [t for t, level in plant.gate_history[gates_before:] if level]
    case.check(len(rises) == 1, f"gate enable rose {len(rises)} times after the exit")
    await drive.check_locked(case, "after the move", 8)


async def case_recal_in_calibration(drive, case):
    """A recalibration request in the fine search is held and taken after it."""
    plant = drive.plant
    plant.set_corner(load_corner("tt"))
    await drive.start(8)
    reached = await drive.wait_for(lambda: drive.state() == "FINE", COLD_LIMIT)
    if not case.check(reached is not None, "no fine search"):
        return
    await drive.write(0x8, 0x80)
    written = plant.now
    again = await drive.wait_for(lambda: drive.state() == "BIAS" or drive.out("cal_fail"),
                                 COLD_LIMIT)
    case.check(again is not None and drive.state() == "BIAS",
               f"the held request was not taken (state {drive.state()})")
    finished = [t for t, state in plant.states if t > written and state == STATES.index("NEAR")]
    case.check(finished, "the calibration in progress was cut short")
    case.check(not any(level for _, level in plant.gate_history),
               "gates enabled before the held request was taken")
    done = await drive.wait_for(lambda: drive.out("cal_done") or drive.out("cal_fail"), COLD_LIMIT)
    case.check(done is not None and drive.out("cal_done") == 1, "no calibration after the request")
    await drive.check_locked(case, "after the recalibration", 8)


def save_trace(plant, started):
    """Band, fine code, phase error and state of every reference edge of a case."""
    errors = dict(plant.readings)
    rows = [(round((t - started) / T_REF_PS), band, fine, errors.get(t) if running else None)
            for t, band, fine, running in plant.trace]
    states = [(round((t - started) / T_REF_PS), STATES[k] if 0 <= k < len(STATES) else str(k))
              for t, k in plant.states]
    (out_path().parent / f"trace_{TRACED}.json").write_text(json.dumps(dict(
        corner=plant.corner.name, lsb_ps=plant.corner.lsb_ps, rows=rows, states=states)))


TRACED = "lock_n6_tt"

CASES = {
    "lock_n5_high_g":        lambda d, c: case_lock(d, c, "ff_high_cold", 5),
    "lock_n6_tt":            lambda d, c: case_lock(d, c, "tt", 6),
    "lock_n7_ss_hot":        lambda d, c: case_lock(d, c, "ss_hot", 7),
    "lock_n8_low_g":         lambda d, c: case_lock(d, c, "ss_low_hot", 8),
    "lock_noise_ss_hot":     lambda d, c: case_lock(d, c, "ss_hot", 8, noise_ps=7.0),
    "lock_noise_tt":         lambda d, c: case_lock(d, c, "tt", 8, noise_ps=4.0),
    "cal_fail_g_low":        lambda d, c: case_cal_fail(d, c, "ss_low_hot", 8, loop_gain=0.036),
    "cal_fail_g_high":       lambda d, c: case_cal_fail(d, c, "ff_high_cold", 5, loop_gain=0.66),
    "no_band":               lambda d, c: case_cal_fail(d, c, "tt", 8, scale=0.5, band_expected=0),
    "holdover_return":       lambda d, c: case_holdover(d, c, [2500, 5000, 7500, 9900]),
    "standby_exit":          lambda d, c: case_standby_exit(d, c),
    "standby_drift_up":      lambda d, c: case_standby_exit(d, c, "ff_cold", 5, drift=0.002),
    "standby_drift_down":    lambda d, c: case_standby_exit(d, c, "ff_cold", 5, drift=-0.002),
    "standby_in_search":     case_standby_in_search,
    "standby_from_power_up": case_standby_from_power_up,
    "resets":                case_resets,
    "registers":             case_registers,
    "lost_in_standby":       case_lost_in_standby,
    "standby_in_holdover":   case_standby_in_holdover,
    "holdover_short_gaps":   lambda d, c: case_short_gaps(d, c, [3, 4, 5, 6, 7],
                                                          [1300, 3700, 6100, 8500]),
    "standby_band_down":     lambda d, c: case_band_moved(d, c, 0.8),
    "standby_band_up":       lambda d, c: case_band_moved(d, c, 1.2),
    "recal_in_calibration":  case_recal_in_calibration,
    "lock_g_0045":           lambda d, c: case_lock(d, c, "ss_low_hot", 8, loop_gain=0.045),
    "lock_g_055":            lambda d, c: case_lock(d, c, "ff_high_cold", 5, loop_gain=0.55),
    "flicker_g_0045":        lambda d, c: case_lock(d, c, "ss_low_hot", 8, noise_ps=0.2,
                                                    loop_gain=0.045, ring=RING_LOW_G),
    "flicker_g_055":         lambda d, c: case_lock(d, c, "ff_high_cold", 5, noise_ps=0.15,
                                                    loop_gain=0.55, ring=RING_HIGH_G),
}


@cocotb.test()
async def logic_cases(dut):
    quiet_inputs(dut, gates_open=False)

    results = []
    for seed, (name, run) in enumerate(CASES.items(), 1):
        if ONLY and name not in ONLY:
            continue
        # the seed is the case's place in CASES, whichever cases this simulation runs
        plant = Plant(dut, load_corner("tt"), seed=seed)
        task = cocotb.start_soon(plant.run())
        drive = Driver(dut, plant)
        drive.set_standby(0)
        case = Case(name)
        started = plant.now
        try:
            await run(drive, case)
        except Exception as error:  # a case that breaks is a failed case, the rest still run
            case.failures.append(f"{type(error).__name__}: {error}")
        case.failures += plant.violations
        case.figures["cycles"] = round((plant.now - started) / T_REF_PS)
        results.append(dict(name=name, failures=case.failures, figures=case.figures))
        if name == TRACED:
            save_trace(plant, started)
        plant.stop()
        await task
        out_path().write_text(json.dumps(results, indent=1))
