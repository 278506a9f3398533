# ==============================================================================
# loop_deck.py   Closed-loop deck around agrquad_analog and the controller
# ==============================================================================
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

CONTROL_IN = (["clk_ref", "div_rt", "rst_n", "standby"]
              + [f"tdc_q{bit}" for bit in range(11, -1, -1)]
              + ["tdc_sign", "gate_st"]
              + [f"reg_addr{bit}" for bit in range(3, -1, -1)]
              + [f"reg_wdata{bit}" for bit in range(7, -1, -1)]
              + ["reg_we", "wake_late"])
CONTROL_OUT = ([f"band{bit}" for bit in range(4, -1, -1)]
               + [f"fine{bit}" for bit in range(9, -1, -1)]
               + ["dco_en", "bias_en", "dac_en", "n_sel1", "n_sel0", "div_rst", "tdc_clr",
                  "gate_en", "gate_clr"]
               + [f"reg_rdata{bit}" for bit in range(7, -1, -1)]
               + ["locked", "ref_lost", "cal_fail", "wake_flag"])
# Outputs that drive agrquad_analog; the rest stay digital
ANALOG_OUT = CONTROL_OUT[:CONTROL_OUT.index("gate_clr") + 1]
TIED_LOW = (["standby"] + [f"reg_addr{bit}" for bit in range(3, -1, -1)]
            + [f"reg_wdata{bit}" for bit in range(7, -1, -1)] + ["reg_we", "wake_late"])

ANALOG_PORTS = (["ref_in"] + [f"band{bit}" for bit in range(4, -1, -1)]
                + [f"fine{bit}" for bit in range(9, -1, -1)]
                + ["dco_en", "bias_en", "dac_en", "n_sel1", "n_sel0", "div_rst", "tdc_clr",
                   "gate_en", "gate_clr", "clk_ref", "div_rt"]
                + [f"tdc_q{bit}" for bit in range(11, -1, -1)]
                + ["tdc_sign", "gate_st"]
                + [f"clk_out{phase}" for phase in range(4)] + ["VDD", "0"])

# Logic outputs: a 1 kohm driver into the pin. d_cosim passes outputs on only
# after an input event, so at the operating point every bridge output is low.
# Each pin's driver therefore holds the register's reset level until HANDOVER.
# The reset edge at 1 ps has the controller driving, and its bridges have
# finished their 60 ps ramps well before HANDOVER; a hand-over inside the ramps
# dipped bias_en and the codes for 100 ps and left the ring creeping by 0.45 %
# over 100 ns (doc/failures/loop_handover_glitch.rst). The flop's own
# clock-to-output delay is left out; it would move each code update by 3 % of
# a reference period.
LOGIC_DELAY = 1e-12
HANDOVER = 0.5e-9
LOGIC_EDGE = 60e-12
LOGIC_DRIVE = 1e3


def compile_controller(folder, parameters):
    """Icarus build of agrquad_ctrl with register reset values overridden."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FileNotFoundError("no rtl/*.sv")
    overrides = []
    for name, value in parameters.items():
        overrides += ["-P", f"agrquad_ctrl.{name}={int(value)}"]
    target = folder / "agrquad_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "agrquad_ctrl", *overrides, "-o", str(target),
                    *sources], check=True)
    return target


def zero_gains(parameters):
    """PARAMETERS with both gains zero, so that the fine code holds its preset."""
    return dict(parameters, KP_MANT=0, KI_MANT=0)


def reference_pwl(first_edge, cycles, period=10e-9, edge=0.5e-9, steps=()):
    """Reference edges of a 100 MHz clock, (time, share of vdd).

    STEPS holds (cycle, delay) pairs. Each delays the edges of its cycle and
    of every later one, so a delay that follows another adds to it.
    """
    moved = np.zeros(cycles)
    for cycle, delay in steps:
        if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)) \
                or not 0 <= cycle < cycles:
            raise ValueError(f"step at cycle {cycle!r} lies outside {cycles} cycles")
        if not np.isfinite(float(delay)):
            raise ValueError(f"step of {delay!r} at cycle {cycle}")
        moved[cycle:] += float(delay)

    rises = first_edge + period * np.arange(cycles) + moved
    if cycles and rises[0] < 0:
        raise ValueError("the first reference edge comes before time zero")
    # every rise must follow the last fall's ramp
    if np.any(np.diff(rises) <= period / 2 + edge):
        raise ValueError("a step moves a reference edge into the cycle before it")

    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, 1.0), (fall, 1.0), (fall + edge, 0.0)]
    return points


def reset_levels(parameters):
    """Controlled pins in preset mode while the controller is held in reset, as shares of vdd."""
    levels = {f"band{bit}": (parameters["BAND"] >> bit) & 1 for bit in range(5)}
    levels.update({f"fine{bit}": (parameters["FINE"] >> bit) & 1 for bit in range(10)})
    levels.update({f"n_sel{bit}": (parameters["N_SEL"] >> bit) & 1 for bit in range(2)})
    levels.update(dco_en=0, bias_en=1, dac_en=1, div_rst=1, tdc_clr=1, gate_en=0, gate_clr=1)
    return levels


def deck(title, includes, vvp, ref_points, release, stop, step_max, ic=None, save=(),
         data="loop.dat", vdd_line=None, levels=None, vdd=1.8, top="agrquad_analog"):
    """Text of a closed-loop deck. REF_POINTS are (time, share of vdd).

    IC holds node voltages for the operating point, and LEVELS the
    controlled pins' reset levels (shares of vdd) until the controller drives.
    TOP is the analog subcircuit, agrquad_analog or one of the same ports
    that an included file defines.
    """
    # ngspice lowers the case of the netlist, the d_cosim path with it
    if str(vvp) != str(vvp).lower():
        raise ValueError(f"{vvp}: ngspice would lower the case of this path")
    lines = [f"* {title}", ".option method=trap klu"]
    if vdd_line:
        lines.append(vdd_line)
    lines += [f".include {path}" for path in includes]
    lines.append(f".include {ROOT / 'spice' / 'agrquad_analog.spice'}")
    lines += ["", "vsup VDD 0 {vdd}", "vzero tie_low 0 0"]

    # reference through 50 ohm
    pwl = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in ref_points)
    lines += [f"vref ref_src 0 pwl({pwl})", "rref ref_src ref_in 50"]

    # reset: a falling edge just after time zero, since a level held low from
    # the start gives Icarus no event and leaves the asynchronous resets unapplied
    lines.append(f"vrst rst_n 0 pwl(0 {{vdd}} 0.5p {{vdd}} 1p 0 {release:.6e} 0 "
                 f"{release + 100e-12:.6e} {{vdd}})")

    # controller
    analog_in = [("tie_low" if name in TIED_LOW else name) for name in CONTROL_IN]
    digital_in = [f"d_{name}" for name in CONTROL_IN]
    digital_out = [f"d_{name}" for name in CONTROL_OUT]
    lines += [
        f"abin [{' '.join(analog_in)}] [{' '.join(digital_in)}] logic_in",
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        f"actl [{' '.join(digital_in)}] [{' '.join(digital_out)}] ctl",
        f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.3e}',
        f"about [{' '.join('d_' + name for name in ANALOG_OUT)}] "
        f"[{' '.join('drv_' + name for name in ANALOG_OUT)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}",
    ]
    for name in ANALOG_OUT:
        level = (levels or {}).get(name)
        source = f"drv_{name}"
        if level is not None:
            source = f"hold_{name}"
            lines.append(f"bhold_{name} {source} 0 V = time < {HANDOVER:.1e} ? "
                         f"{level * vdd:g} : v(drv_{name})")
        lines.append(f"rdrv_{name} {source} {name} {LOGIC_DRIVE:g}")

    # the IP's analog part
    lines += ["", f"xana {' '.join(ANALOG_PORTS)} {top}"]
    if ic:
        lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ic.items()))

    nodes = " ".join(f"v({node})" for node in save)
    lines += [
        "", ".control", "set num_threads=1", "set wr_singlescale",
        # time points after a breakpoint can lie 1e-16 s apart
        "set numdgt=15",
        f"tran {step_max:.4e} {stop:.4e} 0 {step_max:.4e}",
        f"wrdata {data} {nodes}",
        "rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)
