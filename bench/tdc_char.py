# ==============================================================================
# tdc_char.py   TDC deck, delay sweep and code arithmetic
# ==============================================================================
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure
import spice

BITS = 12
LOCK_BIT = 6                 # the code crosses from 5 to 6 at this bit's threshold

# ------------------------------------------------------------------------------
# Bench timing and loads
# ------------------------------------------------------------------------------
T_REF       = 10e-9
FIRST_EDGE  = 3e-9           # first reference edge at the source
REF_EDGE    = 0.5e-9
REF_OHM     = 50
DIV_EDGE    = 50e-12
CLR_EDGE    = 100e-12
CLR_OHM     = 1e3
DIV_FALL    = 5.0e-9         # divider falls with the reference so both resets share time steps
PATH_SKEW   = 375e-12        # source-to-pin delay of the reference less that of the divider, at tt
SETUP       = 100e-12        # logic samples this long either side of the falling clk_ref
HOLD        = 100e-12
STEP        = 5e-12
STEP_MAX    = 200e-12

SWEEP_SPAN  = 250e-12        # source offsets of the sweep reach this far each way
SWEEP_COUNT = 12
FAR         = 400e-12        # and two more lie this far out
QUARTER     = 0.25           # a decision may disagree with its threshold by this many steps

LOADS = {"clk_ref": ("9f", "4f"), "div_rt": ("12f", "4f")}
OUTPUT_LOAD = "6f"

OPTIONS = ".options method=trap reltol=1e-3 trtol=3 vntol=1e-3 abstol=1e-9 bypass=1 klu"


class TdcError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Code arithmetic
# ------------------------------------------------------------------------------
def digital(levels, vdd):
    """Bits from output levels; None when any level is between 10 % and 90 % of VDD."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)) or not vdd > 0:
        raise TdcError("output levels must be a finite 1-D array and VDD positive")
    low, high = levels < 0.1 * vdd, levels > 0.9 * vdd
    if not np.all(low | high):
        return None
    return high.astype(int)


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size != BITS or not np.all((bits == 0) | (bits == 1)):
        raise TdcError(f"a code needs {BITS} bits of 0 or 1, bit 0 first")
    return bits.astype(int)


def is_thermometer(bits):
    """True when the ones fill bit 0 upward with no gap."""
    bits = _bits(bits)
    ones = int(bits.sum())
    return bool(np.all(bits[:ones] == 1))


def bubble_correct(bits):
    """Majority of each bit and its two neighbours, with ones below bit 0 and zeros above."""
    bits = _bits(bits)
    padded = np.concatenate(([1], bits, [0]))
    return ((padded[:-2] + padded[1:-1] + padded[2:]) >= 2).astype(int)


def decode(bits):
    """(code, clean): the count of ones after bubble correction, and whether it is a thermometer."""
    corrected = bubble_correct(bits)
    return int(corrected.sum()), is_thermometer(corrected)


def non_monotonic(offsets, codes):
    """Steps down in code as the divider edge moves later."""
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.ndim != 1 or offsets.shape != codes.shape or offsets.size < 2:
        raise TdcError("need two or more offsets with a code each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise TdcError("offsets and codes must be finite")
    ordered = codes[np.argsort(offsets, kind="stable")]
    return int(np.sum(np.diff(ordered) < 0))


# ------------------------------------------------------------------------------
# Thresholds from the sweep
# ------------------------------------------------------------------------------
def _check_decisions(margins, decisions):
    margins = np.asarray(margins, dtype=float)
    decisions = np.asarray(decisions)
    if margins.ndim != 2 or margins.shape != decisions.shape or margins.size == 0:
        raise TdcError("margins and decisions must be equal 2-D arrays")
    if not np.all(np.isfinite(margins)) or not np.all((decisions == 0) | (decisions == 1)):
        raise TdcError("margins must be finite and decisions 0 or 1")
    set_margins = margins[decisions == 1]
    clear_margins = margins[decisions == 0]
    if set_margins.size == 0 or clear_margins.size == 0:
        raise TdcError("the sweep never set or never cleared a bit")
    return set_margins, clear_margins


def feasible(margins, decisions):
    """(low, high): the apertures that agree with every decision lie between them.

    MARGINS[i, k] is the time from the sampling pulse's end to the crossing of
    tap pair k in cycle i, DECISIONS[i, k] the bit that sampler k gave. A bit
    is set when its crossing came before the pulse end plus the aperture, so
    the aperture lies above every margin of a set bit and below every margin
    of a clear one. LOW is not below HIGH when no value agrees with all.
    """
    set_margins, clear_margins = _check_decisions(margins, decisions)
    return float(set_margins.max()), float(clear_margins.min())


def aperture(margins, decisions):
    """Aperture and the decisions that contradict it (their margin less the aperture).

    The middle of the feasible span is taken; when there is none, the value
    that contradicts fewest decisions.
    """
    set_margins, clear_margins = _check_decisions(margins, decisions)
    low, high = set_margins.max(), clear_margins.min()
    if low < high:
        value = 0.5 * (low + high)
    else:
        candidates = np.sort(np.concatenate((set_margins, clear_margins)))
        middles = np.concatenate((candidates[:1] - 1e-15, 0.5 * (candidates[1:] + candidates[:-1]),
                                  candidates[-1:] + 1e-15))
        wrong = [np.sum(set_margins >= m) + np.sum(clear_margins <= m) for m in middles]
        value = float(middles[int(np.argmin(wrong))])
    contradicted = np.concatenate((set_margins[set_margins >= value] - value,
                                   clear_margins[clear_margins <= value] - value))
    return float(value), contradicted


def apertures(margins, decisions):
    """Aperture of each bit, bit 1 first, and the contradicted margins.

    Odd and even bits sample opposite delay lines, which is the one way the
    samplers differ. They share one aperture unless their decisions allow no
    common value, in which case each group gets its own.
    """
    margins = np.asarray(margins, dtype=float)
    decisions = np.asarray(decisions)
    _check_decisions(margins, decisions)
    odd, even = np.arange(0, margins.shape[1], 2), np.arange(1, margins.shape[1], 2)
    spans = [feasible(margins[:, group], decisions[:, group]) for group in (odd, even)]
    common = max(spans[0][0], spans[1][0]) < min(spans[0][1], spans[1][1])
    if common or not all(low < high for low, high in spans):
        value, contradicted = aperture(margins, decisions)
        return np.full(margins.shape[1], value), contradicted
    values = np.empty(margins.shape[1])
    parts = []
    for group in (odd, even):
        value, contradicted = aperture(margins[:, group], decisions[:, group])
        values[group] = value
        parts.append(contradicted)
    return values, np.concatenate(parts)


def thresholds(chain_delays, pulse_delays, aperture_s):
    """Divider-minus-reference offset at which each bit sets.

    CHAIN_DELAYS[i, k] runs from the reference pin edge to the crossing of tap
    pair k, PULSE_DELAYS[i] from the divider pin edge to the end of the
    sampling pulse, APERTURE_S is one value or one a bit. Bit k sets once the
    divider edge is later than the reference edge by chain delay less pulse
    delay less aperture. The median over the cycles is taken.
    """
    chain = np.asarray(chain_delays, dtype=float)
    pulse = np.asarray(pulse_delays, dtype=float)
    if chain.ndim != 2 or pulse.ndim != 1 or chain.shape[0] != pulse.size or chain.size == 0:
        raise TdcError("chain delays must be cycles by bits and pulse delays one per cycle")
    width = np.broadcast_to(np.asarray(aperture_s, dtype=float), (chain.shape[1],))
    if not (np.all(np.isfinite(chain)) and np.all(np.isfinite(pulse)) and np.all(np.isfinite(width))):
        raise TdcError("delays must be finite")
    return np.median(chain - pulse[:, None] - width[None, :], axis=0)


def lsb_fit(levels):
    """(step, intercept) of a straight line through the bit thresholds, bit 1 first."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise TdcError("need three or more finite thresholds")
    index = np.arange(1, levels.size + 1)
    slope, intercept = np.polyfit(index, levels, 1)
    if not slope > 0:
        raise TdcError("thresholds do not rise with the bit number")
    return float(slope), float(intercept)


def dnl(levels, step):
    """Width of each in-range code in steps, less one (codes 1 to 11 for 12 thresholds)."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)) or not step > 0:
        raise TdcError("need two or more finite thresholds and a positive step")
    return np.diff(levels) / step - 1.0


# ------------------------------------------------------------------------------
# Sign decisions
# ------------------------------------------------------------------------------
def expected_sign(offset=None, code=None):
    """The sign a case must give, or None where it is not judged.

    A divider edge 300 ps or more after the reference edge, or none at all
    before the read, means the reference leads (1); 300 ps or more before it,
    the divider leads (0). Inside that, a code within two of either end
    decides it.
    """
    if offset is None:
        return 1
    if not np.isfinite(offset):
        raise TdcError("offset must be finite")
    if offset >= 300e-12:
        return 1
    if offset <= -300e-12:
        return 0
    if code is None:
        return None
    if code <= 2:
        return 0
    if code >= BITS - 2:
        return 1
    return None


def sign_errors(cases):
    """Count of (offset, code, sign) cases whose sign is unsettled or wrong; and cases judged."""
    errors = judged = 0
    for offset, code, sign in cases:
        want = expected_sign(offset, code)
        if want is None:
            continue
        judged += 1
        if sign is None or sign != want:
            errors += 1
    return errors, judged


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------
@dataclass
class Cycle:
    """One reference period. Times are from the reference edge at the source."""
    role: str
    target: float = None                        # divider-minus-reference offset at the pins
    extra_div: list = field(default_factory=list)   # (rise, fall) of divider pulses after the read
    clr: list = field(default_factory=list)         # (time, level) changes of clr


def sweep_cycles(count=SWEEP_COUNT, span=SWEEP_SPAN, far=FAR):
    """Sweep cycles alternately early and late, so the arbiter's memory is exercised.

    The two outer cycles lie beyond the range at FAR each way and are the
    steady 400 ps cases of the sign check.
    """
    targets = np.concatenate(([-far], np.linspace(-span, span, count), [far]))
    total = targets.size
    order = np.ravel(np.column_stack((targets[: total // 2], targets[::-1][: total // 2])))
    if total % 2:
        order = np.append(order, targets[total // 2])
    return [Cycle("sweep", float(value)) for value in order]


def sign_cycles():
    """Steady cases of 1 ns and 2 ns, then restarts through clr after a lone edge.

    Each restart holds clr over one reference edge (R0). Before an early
    divider edge the lone edge is a reference edge with no divider edge;
    before a late one it is a divider edge after the read.
    """
    cycles = [Cycle("steady", 1e-9), Cycle("steady", -1e-9), Cycle("steady", 2e-9)]
    for early, late in ((-0.4e-9, 0.4e-9), (-1e-9, 1e-9)):
        cycles += [Cycle("lone", None, clr=[(6e-9, 1)]),
                   Cycle("clear", None, clr=[(2e-9, 0)]),
                   Cycle("restart", early, extra_div=[(6e-9, 8e-9)], clr=[(8.5e-9, 1)]),
                   Cycle("clear", None, clr=[(2e-9, 0)]),
                   Cycle("restart", late)]
    return cycles


def full_schedule():
    start = Cycle("start", None, clr=[(2e-9, 0)])
    return [start] + sign_cycles() + sweep_cycles()


def lsb_schedule():
    return [Cycle("start", None, clr=[(2e-9, 0)])] + sweep_cycles()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def header_vdd(header):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise TdcError(f"{header} sets no vdd")
    return float(found[-1])


def _fet(name, drain, gate, source, body, model, width):
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L=0.15 W={width} nf=1 "
            f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} "
            f"ps={2 * (width + 0.29):.4f} nrd={0.29 / width:.4f} nrs={0.29 / width:.4f} "
            "sa=0 sb=0 sd=0 mult=1 m=1")


def _pwl(points):
    return " ".join(f"{time:.5e} {value}" for time, value in points)


def _sources(schedule, skew):
    """PWL points of the divider source and of clr, and each cycle's divider rise."""
    div = [(0.0, 0)]
    clr = [(0.0, "{vdd}")]
    rises = []
    for index, cycle in enumerate(schedule):
        edge = FIRST_EDGE + index * T_REF
        pulses = []
        if cycle.target is not None:
            pulses.append((cycle.target + skew, DIV_FALL + skew))
        pulses += list(cycle.extra_div)
        rises.append(edge + cycle.target + skew if cycle.target is not None else None)
        for rise, fall in pulses:
            div += [(edge + rise, 0), (edge + rise + DIV_EDGE, "{vdd}"),
                    (edge + fall, "{vdd}"), (edge + fall + DIV_EDGE, 0)]
        for time, level in cycle.clr:
            now = "{vdd}" if level == 0 else 0
            after = "{vdd}" if level else 0
            clr += [(edge + time, now), (edge + time + CLR_EDGE, after)]
    return div, clr, rises


def deck(header, netlist_files, schedule, data="tdc.dat", skew=PATH_SKEW):
    """Bench deck of ref_buffer and tdc as agrquad_analog joins them."""
    div, clr, _ = _sources(schedule, skew)
    stop = FIRST_EDGE + len(schedule) * T_REF
    outputs = [f"q{bit}" for bit in range(BITS - 1, -1, -1)]
    lines = ["* tdc bench: reference buffer and TDC through a delay sweep and sign cases",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in netlist_files]
    lines += ["", "vip vip 0 {vdd}", "vdrv vdrv 0 {vdd}", "",
              f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
              f"{T_REF / 2 - REF_EDGE:.4e} {T_REF:.4e})",
              f"rref ref_src ref_in {REF_OHM}",
              "xbuf ref_in clk_ref vip 0 ref_buffer", "",
              f"vdiv div_src 0 pwl({_pwl(div)})",
              _fet("dn1", "div_mid", "div_src", "0", "0", "nfet_01v8", 1.0),
              _fet("dp1", "div_mid", "div_src", "vdrv", "vdrv", "pfet_01v8", 2.0),
              _fet("dn2", "div_rt", "div_mid", "0", "0", "nfet_01v8", 2.0),
              _fet("dp2", "div_rt", "div_mid", "vdrv", "vdrv", "pfet_01v8", 4.0), "",
              f"vclr clr_src 0 pwl({_pwl(clr)})",
              f"rclr clr_src clr {CLR_OHM}", "",
              "xtdc clk_ref div_rt clr " + " ".join(outputs) + " sign vip 0 tdc"]
    for net, (wire, load) in LOADS.items():
        lines += [f"cw_{net} {net} 0 {wire}", f"cl_{net} {net} 0 {load}"]
    lines += [f"cl_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs + ["sign"]]
    taps = [f"v(xtdc.ta{bit}) v(xtdc.tb{bit})" for bit in range(1, BITS + 1)]
    saved = (["v(clk_ref)", "v(div_rt)", "v(sign)", "i(vip)", "v(xtdc.pls)"]
             + [f"v(q{bit})" for bit in range(BITS)] + taps)
    lines += ["", OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {STEP:.1e} {stop:.5e} 0 {STEP_MAX:.1e}",
              f"wrdata {data} " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


COLUMNS = ["time", "clk_ref", "div_rt", "sign", "supply", "pulse"] \
    + [f"q{bit}" for bit in range(BITS)] \
    + [f"{line}{bit}" for bit in range(1, BITS + 1) for line in ("ta", "tb")]


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
@dataclass
class Record:
    role: str
    offset: float = None          # divider minus reference at the pins, None with no divider edge
    bits: np.ndarray = None       # at the read, None when unsettled or changing
    sign: int = None
    chain: np.ndarray = None      # reference pin edge to each tap-pair crossing
    pulse: float = None           # divider pin edge to the sampling pulse end


def _level_at(time, wave, when):
    return float(np.interp(when, time, wave))


def _after(edges, start, stop):
    found = edges[(edges > start) & (edges < stop)]
    if found.size == 0:
        raise TdcError(f"no edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def _crossing(time, first, second, start, stop):
    """First time after START at which FIRST and SECOND cross."""
    window = (time > start) & (time < stop)
    difference = (first - second)[window]
    times = time[window]
    sign = np.sign(difference)
    if sign.size < 2 or sign[0] == 0:
        raise TdcError(f"tap lines start level at {start * 1e9:.3f} ns")
    index = np.nonzero(sign[1:] != sign[0])[0]
    if index.size == 0:
        raise TdcError(f"tap lines do not cross after {start * 1e9:.3f} ns")
    i = index[0]
    return float(times[i] - difference[i] * (times[i + 1] - times[i]) / (difference[i + 1] - difference[i]))


def read_run(data, schedule, vdd, skew=PATH_SKEW):
    """One Record a cycle, from the columns of a bench run."""
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise TdcError(f"run data has {data.shape[1] if data.ndim == 2 else 0} columns, "
                       f"not {len(COLUMNS)}")
    column = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    time = column["time"]
    half = vdd / 2
    ref_rise = measure.crossings(time, column["clk_ref"], half, "rise")
    ref_fall = measure.crossings(time, column["clk_ref"], half, "fall")
    div_rise = measure.crossings(time, column["div_rt"], half, "rise")
    pulse_fall = measure.crossings(time, column["pulse"], half, "fall")
    _, _, rises = _sources(schedule, skew)

    records = []
    for index, cycle in enumerate(schedule):
        edge = FIRST_EDGE + index * T_REF
        ref = _after(ref_rise, edge, edge + T_REF / 2)
        read = _after(ref_fall, ref, ref + T_REF)
        record = Record(cycle.role)

        # outputs either side of the read must agree and sit at the rails
        early = [_level_at(time, column[f"q{bit}"], read - SETUP) for bit in range(BITS)]
        late = [_level_at(time, column[f"q{bit}"], read + HOLD) for bit in range(BITS)]
        bits_early, bits_late = digital(early, vdd), digital(late, vdd)
        if bits_early is not None and bits_late is not None and np.array_equal(bits_early, bits_late):
            record.bits = bits_early
        signs = [digital([_level_at(time, column["sign"], when)], vdd)
                 for when in (read - SETUP, read + HOLD)]
        if signs[0] is not None and signs[1] is not None and signs[0][0] == signs[1][0]:
            record.sign = int(signs[0][0])

        if rises[index] is not None:
            near = div_rise[np.argmin(np.abs(div_rise - rises[index]))] if div_rise.size else np.nan
            if not abs(near - rises[index]) < 0.5e-9:
                raise TdcError(f"cycle {index}: divider edge missing at the TDC pin")
            record.offset = float(near - ref)
            if cycle.role == "sweep":
                end = _after(pulse_fall, near, near + 2e-9)
                record.pulse = end - near
                record.chain = np.array([
                    _crossing(time, column[f"ta{bit}"], column[f"tb{bit}"], ref, ref + 2e-9) - ref
                    for bit in range(1, BITS + 1)])
        records.append(record)
    return records


def supply_power(data, vdd):
    """Mean power drawn from the IP supply over the run."""
    time = data[:, 0]
    current = -data[:, COLUMNS.index("supply")]
    return float(np.trapezoid(current, time) / (time[-1] - time[0]) * vdd)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
@dataclass
class Result:
    lsb: float
    offset: float
    levels: np.ndarray
    dnl_max: float
    code_errors: int
    sign_errors: int
    sign_cases: int
    power: float


def analyse(records):
    """Step, offset, thresholds and error counts from the Records of one run."""
    sweep = [record for record in records if record.role == "sweep"]
    if len(sweep) < 5:
        raise TdcError("too few sweep cycles")
    code_errors = 0
    codes, offsets = [], []
    for record in records:
        if record.offset is None or not -1.05e-9 <= record.offset <= 2.05e-9:
            continue
        if record.bits is None:
            code_errors += 1
            continue
        code, clean = decode(record.bits)
        if not clean:
            code_errors += 1
        if record.role == "sweep":
            codes.append(code)
            offsets.append(record.offset)
    if len(codes) < 5:
        raise TdcError("too few settled sweep codes")
    code_errors += non_monotonic(offsets, codes)
    if min(codes) > 0 or max(codes) < BITS:
        raise TdcError(f"sweep codes {min(codes)} to {max(codes)} do not span the range")

    # thresholds from the tap crossings, placed by the sampler decisions
    judged = [record for record in sweep if record.bits is not None]
    chain = np.array([record.chain for record in judged])
    pulse = np.array([record.pulse for record in judged])
    decisions = np.array([record.bits for record in judged])
    margins = chain - pulse[:, None] - np.array([record.offset for record in judged])[:, None]
    values, contradicted = apertures(margins, decisions)
    levels = thresholds(chain, pulse, values)
    lsb, _ = lsb_fit(levels)
    code_errors += int(np.sum(np.abs(contradicted) > QUARTER * lsb))
    if np.any(np.diff(levels) <= 0):
        code_errors += int(np.sum(np.diff(levels) <= 0))

    cases = []
    for record in records:
        if record.role in ("start", "clear"):
            continue
        code = decode(record.bits)[0] if record.bits is not None else None
        cases.append((record.offset, code, record.sign))
    errors, count = sign_errors(cases)
    return Result(lsb=lsb, offset=float(levels[LOCK_BIT - 1]), levels=levels,
                  dnl_max=float(np.max(np.abs(dnl(levels, lsb)))), code_errors=int(code_errors),
                  sign_errors=errors, sign_cases=count, power=float("nan"))


def run_bench(header, netlist_files, folder, schedule, name="tdc"):
    """Simulate SCHEDULE and return its Result."""
    folder = Path(folder)
    vdd = header_vdd(header)
    spice.run(deck(header, netlist_files, schedule, data=f"{name}.dat"), folder, name)
    data = spice.read_columns(folder / f"{name}.dat")
    result = analyse(read_run(data, schedule, vdd))
    result.power = supply_power(data, vdd)
    return result


def measure_lsb(header, netlist_files, folder):
    """(lsb_s, offset_s) of the transistor TDC with ref_buffer driving ref."""
    result = run_bench(header, netlist_files, folder, lsb_schedule(), name="tdc_lsb")
    return result.lsb, result.offset
