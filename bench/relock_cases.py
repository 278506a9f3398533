# ==============================================================================
# relock_cases.py   Standby relock of agrquad_ctrl at a measured corner
# ==============================================================================
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.utils import get_sim_time

from logic_cases import Case, Driver, check_threshold_gain, restarts
from logic_env import T_REF_PS, Corner, Plant, quiet_inputs, resolved

import noise_model                     # noqa: E402

OUT = Path(os.environ["LOGIC_OUT"])
SETUP = Path(os.environ["RELOCK_SETUP"])

STANDBY_CYCLES = 20
FLICKER_PERIODS = 1 << 17  # reference periods of the ring's noise drawn, past the longest run
ENTRY_LIMIT    = 40
GAINS = ["meas_kp_mant", "meas_kp_shift", "meas_ki_mant", "meas_ki_shift",
         "near_kp_mant", "near_kp_shift", "near_ki_mant", "near_ki_shift", "gains_near",
         "q_gain", "pass_share", "near_kp_scale", "near_ki_scale"]
FILTER_GAINS = ["kp_mant", "kp_shift", "ki_mant", "ki_shift"]


def loaded_gains(dut):
    """Gains of the sequencer and of the filter, bit for bit."""
    gains = {name: resolved(getattr(dut.u_seq, name)) for name in GAINS}
    gains["filter"] = [resolved(getattr(dut.u_filter, name)) for name in FILTER_GAINS]
    return gains


async def lock_from_cold(drive, case, n):
    """Cold start, lock and the near-lock gains; False where the calibration never ends."""
    dut, plant = drive.dut, drive.plant
    taken = await drive.cold_start(case, n)
    if taken is None:
        return False
    case.figures["calibration_cycles"] = taken
    case.check(drive.out("cal_fail") == 0, f"N = {n}: cal_fail")
    await drive.check_locked(case, f"N = {n} from cold", n)

    # the calibration's accuracy under this corner's noise is a figure here;
    # the logic bench holds it to its bound on its own corners
    calibration = Case("calibration")
    drive.check_gain(calibration, "plant", n)
    case.figures.update(calibration.figures)
    case.figures["g_note"] = "; ".join(calibration.failures) or None
    case.figures["measured_g"] = round(drive.measured_gain(), 4)
    # The logic bench holds the threshold gain found to the plant's slope; here
    # the model bench's phase modulation judges the loop those gains give, so
    # the comparison is kept as figures and its verdict as a note.
    compared = Case("threshold gain")
    check_threshold_gain(drive, compared)
    case.figures.update((key, compared.figures[key]) for key in
                        ("tdc_slope", "dac_slope", "threshold_gain", "threshold_gain_found")
                        if key in compared.figures)
    case.figures["threshold_gain_note"] = "; ".join(compared.failures) or None
    case.check(resolved(dut.u_seq.gains_near) == 1, "near-lock gains not loaded")

    gains = loaded_gains(dut)
    case.figures["gains"] = gains
    near = [gains[name] for name in GAINS[4:8]]
    case.check(gains["filter"] == near,
               f"the filter runs on {gains['filter']} in lock, the near-lock gains are {near}")
    return True


async def relock(drive, case, key, label, corner, window):
    """Standby from lock, the ring moved to CORNER while asleep, and the exit.

    Returns (ps since the exit request, fine code, phase error about the TDC
    offset or None) at each reference edge of the window. The time until lock
    with the gates open goes in the figures under KEY.
    """
    plant = drive.plant
    requested = float(get_sim_time("ps"))
    drive.set_standby(1)
    taken = await drive.wait_for(lambda: drive.out("dco_en") == 0, ENTRY_LIMIT)
    case.check(taken is not None, f"{label}: ring not clamped after the standby request")
    case.check(drive.out("gate_en") == 0 and drive.out("dac_en") == 0,
               f"{label}: gates or DAC leg on in standby")
    plant.set_corner(corner)
    await drive.cycles(STANDBY_CYCLES)

    # The plant's clock stands at its last event, so the request takes the simulator's.
    drive.set_standby(0)
    woke = float(get_sim_time("ps"))
    lost, calibrated, opened = 0, 1, None
    for _ in range(window):
        await drive.cycles(1)
        lost += drive.out("ref_lost") != 0
        calibrated &= drive.out("cal_done") == 1
        if opened is None and resolved(drive.dut.gate_st):
            opened = float(get_sim_time("ps")) - woke
    case.figures[f"gates_{key}_ps"] = opened

    # the phase error at the first reference edge on which the gates stand open
    errors = dict(plant.readings)
    offset = plant.corner.offset_ps
    if opened is not None:
        after = [t for t in errors if t >= woke + opened and errors[t] is not None]
        case.figures[f"gates_{key}_error_ps"] = \
            round(errors[min(after)] - offset, 1) if after else None

    case.check(not lost, f"{label}: ref_lost shown for {lost} cycles on the exit")
    case.check(calibrated, f"{label}: cal_done fell after the exit")
    count = restarts(plant, requested)
    case.check(count == 1, f"{label}: {count} restarts on the exit, one expected")
    case.check(drive.out("locked") == 1, f"{label}: not locked at the end (state {drive.state()})")
    case.check(drive.out("gate_en") == 1 and resolved(drive.dut.gate_st) == 1,
               f"{label}: gates not open at the end")
    fine = drive.out("fine")
    case.check(fine is not None and 0 < fine < 1023, f"{label}: fine code {fine} at a DAC end")

    rows = []
    for t, _, fine, running in plant.trace:
        if woke < t <= woke + window * T_REF_PS:
            error = errors.get(t) if running else None
            rows.append((t - woke, fine, None if error is None else error - offset))
    return rows


@cocotb.test()
async def relock_cases(dut):
    setup = json.loads(SETUP.read_text())
    quiet_inputs(dut, gates_open=False)

    name, entry, n = setup["name"], setup["entry"], setup["n"]
    plant = Plant(dut, Corner(name, entry), seed=setup["seed"])
    plant.noise_ps = setup["white_ps"]
    # the ring's white, flicker and slow FM drawn as the noise model draws them
    slow = setup.get("slow")
    sources = noise_model.Sources((setup["walk_ps"] * 1e-12) ** 2 / (T_REF_PS * 1e-12),
                                  setup["flicker_s2"], 0.0,
                                  None if slow is None else (slow[0], slow[1]))
    rng = np.random.default_rng(setup["seed"])
    plant.set_increments(noise_model.dco_increments(FLICKER_PERIODS, sources,
                                                    T_REF_PS * 1e-12, rng) * 1e12)
    task = cocotb.start_soon(plant.run())
    drive = Driver(dut, plant)
    drive.set_standby(0)
    case = Case(name)
    relocks = {}
    try:
        if await lock_from_cold(drive, case, n):
            for label, drift in setup["drifts"]:
                moved = Corner(name, entry, scale=1 + drift)
                relocks[label] = await relock(drive, case, label, f"drift {100 * drift:+.3f} %",
                                              moved, setup["window_cycles"])
    except Exception as error:  # a broken run is a failed run, with what it gave so far
        case.failures.append(f"{type(error).__name__}: {error}")
    case.failures += plant.violations
    case.figures["cycles"] = round(plant.now / T_REF_PS)
    # the sequencer's path, for tracing a failed calibration
    case.figures["states"] = [(round(t / T_REF_PS), state) for t, state in plant.states]
    plant.stop()
    await task
    OUT.write_text(json.dumps(dict(figures=case.figures, failures=case.failures,
                                   relocks=relocks)))
