# ==============================================================================
# loop_settle.py   Settling run on the behavioural ring
# ==============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_deck
import loop_model
import measure
import spice
from loop_edges import alignment_shift, edges

ROOT   = Path(__file__).resolve().parent.parent
RING   = ROOT / "bench" / "behavioural" / "ring.spice"
ANALOG = ROOT / "spice" / "agrquad_analog.spice"
TOP    = "agrquad_analog_settle"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
T_REF       = 10e-9
RELEASE     = 2e-9        # rst_n rises before the first reference edge
FIRST_EDGE  = 5e-9
START_CYCLE = 5           # the aligned restart starts the ring on this edge
CLOSE_CYCLE = 6
PRE_RUN     = 100e-9      # reference edges up to the closing cycle and four divider edges
START_ERROR = 150e-12     # divider edge late at loop closure
STEP_CYCLE  = 24
STEP        = 100e-12
CYCLES      = 64
STEP_WINDOW = 20          # cycles after the step compared with the model
KEPT        = 20          # last cycles, for wander
STEPS_CYCLE = 100         # 200 moved the figures by 0.3 % at 1.5 times the CPU
LOCK_CODES  = 2           # lock monitor window, in TDC steps either side

# ------------------------------------------------------------------------------
# Behavioural ring
# ------------------------------------------------------------------------------
CURVE_POINTS = 5
EDGE         = 50e-12     # output ramp
BUFFER       = 80e-12     # phase buffer delay
PRESET_SHARE = 0.01       # curve at the preset code against f_preset
RUN_SHARE    = 1e-4       # pre-run frequency against the curve

SAVED = ["clk_ref", "div_rt"]
FIGURES = ["settle_cycles", "settle_model_cycles", "settle_excess_cycles", "settle_wander_ps",
           "settle_step_error_pct"]


class SettleError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def _lookup(table, key):
    if key not in table:
        raise SettleError(f"no {key!r} among the figures")
    return table[key]


def _real(value, what, positive=True):
    if isinstance(value, (bool, str, bytes)):
        raise SettleError(f"{what} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SettleError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise SettleError(f"{what} must be a {'positive ' if positive else ''}finite number, "
                          f"not {value!r}")
    return value


def _whole(value, what, top):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
            or not 0 <= value <= top:
        raise SettleError(f"{what} must be a whole number from 0 to {top}, not {value!r}")
    return int(value)


def _series(table, key):
    values = _lookup(table, key)
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") \
            or len(values) != CURVE_POINTS:
        raise SettleError(f"{key} must hold {CURVE_POINTS} values")
    return list(values)


def checked_blocks(blocks):
    """Block figures that the settling run uses, each checked."""
    fitted = {key: _real(_lookup(blocks, key), key)
              for key in ("kdco", "lsb", "target", "f_preset", "tau_s", "div_latency_s")}
    fitted["offset"] = _real(_lookup(blocks, "offset"), "offset", positive=False)
    fitted["band"] = _whole(_lookup(blocks, "band"), "band", 31)
    fitted["fine"] = _whole(_lookup(blocks, "fine"), "fine", loop_model.FINE_MAX)

    codes = [_whole(code, f"curve code {index}", loop_model.FINE_MAX)
             for index, code in enumerate(_series(blocks, "curve_codes"))]
    if codes[0] != 0 or codes[-1] != loop_model.FINE_MAX or np.any(np.diff(codes) <= 0):
        raise SettleError(f"curve codes must rise from 0 to {loop_model.FINE_MAX}, not {codes}")
    hz = [_real(value, f"curve frequency {index}")
          for index, value in enumerate(_series(blocks, "curve_hz"))]
    if np.any(np.diff(hz) <= 0):
        raise SettleError("the DCO curve must rise with the fine code")
    fitted["curve_codes"], fitted["curve_hz"] = codes, hz

    at_preset = float(np.interp(fitted["fine"], codes, hz))
    if abs(at_preset / fitted["f_preset"] - 1.0) > PRESET_SHARE:
        raise SettleError(f"the curve gives {at_preset / 1e6:.3f} MHz at the preset code, "
                          f"f_preset is {fitted['f_preset'] / 1e6:.3f} MHz")
    if fitted["div_latency_s"] <= EDGE / 2 + 2e-12:
        raise SettleError("divider latency shorter than half the output ramp")
    return fitted


def checked_parameters(parameters, fitted):
    """Divide ratio of the controller PARAMETERS, checked against the block figures."""
    names = ("PRESET", "N_SEL", "BAND", "FINE", "KP_MANT", "KP_SHIFT", "KI_MANT", "KI_SHIFT",
             "LOCK_POINT", "BIAS_CYCLES")
    values = {name: _whole(_lookup(parameters, name), name, loop_model.FINE_MAX)
              for name in names}
    if values["PRESET"] != 1:
        raise SettleError("the settling run starts from the preset codes, PRESET must be 1")
    # the deck starts from the operating point with the bias settled
    if values["BIAS_CYCLES"] != 0:
        raise SettleError("the settling run starts with the bias settled, BIAS_CYCLES must be 0")
    if values["BAND"] != fitted["band"] or values["FINE"] != fitted["fine"]:
        raise SettleError("controller preset codes differ from the block figures")
    if values["LOCK_POINT"] != loop_model.LOCK_POINT:
        raise SettleError(f"lock point {values['LOCK_POINT']}, the model's is "
                          f"{loop_model.LOCK_POINT}")
    if values["N_SEL"] > 3:
        raise SettleError("N_SEL must be 0 to 3")
    return 5 + values["N_SEL"]


# ------------------------------------------------------------------------------
# Generated deck files
# ------------------------------------------------------------------------------
def ring_parameters(fitted, n):
    """.param lines of the behavioural ring from checked block figures."""
    codes = " ".join(f"settle_c{index}={code}" for index, code in enumerate(fitted["curve_codes"]))
    hz = " ".join(f"settle_f{index}={value:.9e}" for index, value in enumerate(fitted["curve_hz"]))
    return "\n".join([
        "* Behavioural ring fitted to the corner's block figures",
        f".param {codes}",
        f".param {hz}",
        f".param settle_fine={fitted['fine']} settle_tau={fitted['tau_s']:.6e}",
        f".param settle_n={n} settle_high={n // 2}",
        f".param settle_latency={fitted['div_latency_s']:.6e} settle_edge={EDGE:.3e} "
        f"settle_buffer={BUFFER:.3e}",
        ""])


def settle_top(text):
    """The agrquad_analog block of TEXT as agrquad_analog_settle on agrquad_ring_beh."""
    found = re.search(r"^[ \t]*\.subckt[ \t]+agrquad_analog\b.*?"
                      r"^[ \t]*\.ends[ \t]+agrquad_analog[ \t]*$",
                      text, re.M | re.S | re.I)
    if not found:
        raise SettleError("no .subckt agrquad_analog ... .ends agrquad_analog block")

    lines = found.group(0).splitlines()
    lines[0] = re.sub(r"agrquad_analog\b", TOP, lines[0], count=1, flags=re.I)
    lines[-1] = re.sub(r"agrquad_analog\b", TOP, lines[-1], count=1, flags=re.I)
    masters = 0
    for index, line in enumerate(lines):
        if line.lstrip().startswith("*"):
            continue
        lines[index], count = re.subn(r"(?<![\w.])agrquad_ring(?![\w.])", "agrquad_ring_beh",
                                      line, flags=re.I)
        masters += count
    if masters != 1:
        raise SettleError(f"agrquad_analog names agrquad_ring {masters} times, once expected")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def phase_errors(reference, divider, count, offset):
    """Divider edge less reference edge less OFFSET, for each of COUNT reference edges.

    Each reference edge is paired with its nearest divider edge, and successive
    reference edges must pair with successive divider edges.
    """
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    for train, what in ((reference, "reference"), (divider, "divider")):
        if train.ndim != 1 or train.size < 2 or not np.all(np.isfinite(train)) \
                or np.any(np.diff(train) <= 0):
            raise SettleError(f"{what} edges must be two or more finite rising times")
    if reference.size != count:
        raise SettleError(f"{reference.size} reference edges, {count} expected")
    offset = float(offset)
    if not math.isfinite(offset):
        raise SettleError("offset must be finite")

    nearest = measure.nearest_edges(reference, divider)
    if np.any(np.diff(nearest) != 1):
        raise SettleError("the divider slips a cycle against the reference")
    return divider[nearest] - reference - offset


def step_error_pct(run, model, start, count, step):
    """RMS difference of two error sequences over COUNT cycles from START, in % of STEP."""
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if run.ndim != 1 or run.shape != model.shape:
        raise SettleError("run and model need error sequences of one length")
    if not (isinstance(start, int) and isinstance(count, int) and start >= 0 and count >= 1
            and start + count <= run.size):
        raise SettleError(f"window of {count} cycles from {start} lies outside {run.size} cycles")
    window = slice(start, start + count)
    try:
        return measure.rms_share_pct(run[window], model[window], step)
    except measure.MeasureError as error:
        raise SettleError(str(error)) from None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def _run(folder, includes, vvp, parameters, target, vdd, name, moves, cycles, stop, steps):
    ref = loop_deck.reference_pwl(FIRST_EDGE, cycles, period=T_REF, steps=moves)
    step_max = 1.0 / (target * steps)
    text = loop_deck.deck(f"agrquad settling run, {name}", includes, vvp, ref, RELEASE, stop,
                          step_max, save=SAVED, data=f"{name}.dat",
                          levels=loop_deck.reset_levels(parameters), vdd=vdd, top=TOP)
    spice.run(text, folder, name)
    return edges(spice.read_columns(folder / f"{name}.dat"), SAVED, vdd / 2)


def settling_run(folder, header, netlist, blocks, parameters, vvp, vdd, analog=None,
                 steps=STEPS_CYCLE):
    """Settling of the start error and of a reference step on the behavioural ring.

    ANALOG lists the files that define ref_buffer and tdc, by default the
    transistor NETLIST. STEPS is the time steps a DCO cycle. Returns the
    figures, which are also printed.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fitted = checked_blocks(blocks)
    n = checked_parameters(parameters, fitted)
    vdd = _real(vdd, "vdd")
    vvp = Path(vvp).resolve()
    cells = [Path(path).resolve() for path in (analog if analog is not None else [netlist])]
    for path in [Path(header), vvp, *cells]:
        if not path.is_file():
            raise SettleError(f"no file {path}")

    fit = folder / "settle_ring.spice"
    fit.write_text(ring_parameters(fitted, n))
    top = folder / f"{TOP}.spice"
    top.write_text(f"* {TOP}: agrquad_analog with the behavioural ring\n"
                   + settle_top(ANALOG.read_text()))
    includes = [Path(header).resolve(), *cells, fit, RING, top]

    # The pre-run goes through the aligned restart with zero gains, so the ring
    # runs free at the preset code and gives the divider's phase after the
    # starting edge.
    free = loop_deck.compile_controller(folder / "prerun", loop_deck.zero_gains(parameters))
    found = _run(folder, includes, str(free), parameters, fitted["target"], vdd,
                 "settle_prerun", (), round(PRE_RUN / T_REF) + 1, PRE_RUN, steps)
    if found["clk_ref"].size <= CLOSE_CYCLE:
        raise SettleError("the pre-run ends before the closing reference edge")
    divider = found["div_rt"][found["div_rt"] > found["clk_ref"][START_CYCLE]]
    running = n * measure.frequency(divider)
    wanted = float(np.interp(fitted["fine"], fitted["curve_codes"], fitted["curve_hz"]))
    if abs(running / wanted - 1.0) > RUN_SHARE:
        raise SettleError(f"behavioural ring runs at {running / 1e6:.4f} MHz in the pre-run, "
                          f"its curve gives {wanted / 1e6:.4f} MHz")
    shift = alignment_shift(found["clk_ref"], divider, START_CYCLE, CLOSE_CYCLE, START_ERROR)

    # one divider edge past the last reference edge, which wander_pp needs
    stop = FIRST_EDGE + shift + (CYCLES + 0.5) * T_REF
    found = _run(folder, includes, str(vvp), parameters, fitted["target"], vdd, "settle",
                 [(CLOSE_CYCLE, shift), (STEP_CYCLE, STEP)], CYCLES, stop, steps)
    # errors from the closing edge on, since the divider is held until the restart
    measured = phase_errors(found["clk_ref"][CLOSE_CYCLE:], found["div_rt"],
                            CYCLES - CLOSE_CYCLE, fitted["offset"])
    if abs(measured[0] + fitted["offset"] - START_ERROR) > fitted["lsb"]:
        raise SettleError(f"divider {measured[0] * 1e12:.1f} ps off at closure, "
                          f"{START_ERROR * 1e12:.0f} ps wanted")

    # model from the same closing error and preset code
    gains = tuple(parameters[name] for name in ("KP_MANT", "KP_SHIFT", "KI_MANT", "KI_SHIFT"))
    table = np.interp(np.arange(loop_model.FINE_CODES), fitted["curve_codes"], fitted["curve_hz"])
    predicted = loop_model.simulate(
        gains, n, fitted["lsb"], table, measured.size,
        t_ref_s=T_REF,
        start_error_s=float(measured[0]),
        fine_start=fitted["fine"],
        step_s=STEP,
        step_cycle=STEP_CYCLE - CLOSE_CYCLE,
        dco_tau_s=fitted["tau_s"],
    ).error_s

    # figures
    band = LOCK_CODES * fitted["lsb"]
    before = STEP_CYCLE - CLOSE_CYCLE
    try:
        cycles = loop_model.settling_cycles(measured[:before], band)
        model_cycles = loop_model.settling_cycles(predicted[:before], band)
        after_step = loop_model.settling_cycles(measured[before:], band)
    except loop_model.ModelError as error:
        raise SettleError(f"no settling within the run: {error}") from error
    if before + after_step > measured.size - KEPT:
        raise SettleError("the step has not settled before the last cycles kept for wander")
    figures = {
        "settle_cycles":         cycles,
        "settle_model_cycles":   model_cycles,
        "settle_excess_cycles":  cycles - model_cycles,
        "settle_wander_ps":      measure.wander_pp(found["clk_ref"], found["div_rt"], KEPT) * 1e12,
        "settle_step_error_pct": step_error_pct(measured, predicted, before, STEP_WINDOW, STEP),
    }

    np.savetxt(folder / "settle_error.txt",
               np.column_stack([np.arange(measured.size), measured, predicted]),
               fmt=["%d", "%.6e", "%.6e"],
               header="reference cycle from loop closure, then div_rt minus clk_ref less the "
                      "TDC offset (s) in the run and in the model")
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return figures
