#!/usr/bin/env python3
# ==============================================================================
# model.py   Block measurements and the noise model at one corner
# ==============================================================================
import contextlib
import io
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import dco_step                         # noqa: E402
import dco_sweep                        # noqa: E402
import loop_model                       # noqa: E402
import measure                          # noqa: E402
import memo                             # noqa: E402
import noise_model                      # noqa: E402
import spice                            # noqa: E402
import tdc_char                         # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
N_DIV        = 8
T_REF        = 10e-9
TARGET       = N_DIV / T_REF
LAG_STEP     = 64          # codes of the large step, as dco_step's lag
SETTLE_HOLD  = 26e-9       # the restart settles, then the lag's old frequency
LAG_HOLD     = 40e-9
CARRY_HOLD   = 20e-9       # two divider cycles: one settles, one is judged
STEPS_CYCLE  = 100         # at 50 the walk after the exit moved 10 ps with the time grid
DRIFT        = 0.002       # the ring's drift in standby, each sign
WAKE_CYCLES  = 20          # the sequencer's wait from the DAC leg on to the restart
STANDBY      = (2e-9, 22e-9)   # the DAC leg off; vbp reaches its rail within some 5 ns
RELEASE      = STANDBY[1] + WAKE_CYCLES * T_REF
RELOCK_BAND  = 100e-12     # the relock row's band
MOD_SHARE    = 0.25        # modulation amplitude as a share of the reading's rms
MOD_FLOOR    = 0.25e-12
BAND_UNIT    = 0.0556      # a band unit's share of the ring's capacitance, the dco sweep's guess
FIRST_BAND   = 16
SEARCH_CODE  = 480         # the band search's code in rtl/sequencer.sv
SHAPE_CODES  = (0, 256, 512, 768, 1023)
OFFSETS      = (1e4, 1e5, 1e6, 1e7, 5e7)
SEEDS        = (1, 2)     # the plant's noise draws CI runs; MODEL_SEEDS=8 runs eight
BANDWIDTH    = (3e6, 6e6)
GAIN_FIELDS  = ("kp_mant", "kp_shift", "ki_mant", "ki_shift")
PASS_CORRECTION = 1 / (1 - 0.32 / 15)   # rtl/sequencer.sv: P = p corr / 2, 13 fractional bits
LINE         = f"{dco_sweep.INSTANCE}.vbn"
LINE_STEP    = 2e-3        # vbn forced this far each side of its level for the ring's gain
LINE_AC_HZ   = 1e3         # the line's reactance here dwarfs every leak, and Rfilter's pole is far above


class ModelBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ring run: restart, lag and carries in one deck
# ------------------------------------------------------------------------------
def ring_plan(fine):
    """Codes and holds of the ring run: a settled start, the lag's step up
    and back, then the 384 and 512 carries down and up."""
    if not 0 <= fine < dco_sweep.CODES - LAG_STEP:
        raise ModelBenchError(f"no room for the {LAG_STEP}-code step above fine {fine}")
    codes = [fine, fine, fine + LAG_STEP, fine, 384, 383, 384, 512, 511, 512]
    holds = [SETTLE_HOLD, LAG_HOLD, LAG_HOLD] + [CARRY_HOLD] * 6
    return codes, holds


def restart_offset(ph0_edges, div_edges, release, n=N_DIV, settled=(20e-9, 40e-9)):
    """First divider edge after RELEASE, less the release and N settled ring periods.

    The settled period comes from the ph0 edges inside SETTLED.
    """
    ph0_edges = np.asarray(ph0_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    inside = ph0_edges[(ph0_edges >= settled[0]) & (ph0_edges <= settled[1])]
    if inside.size < 3:
        raise measure.MeasureError("too few ring edges in the settled window")
    after = div_edges[div_edges > release]
    if after.size == 0 or after[0] > settled[0]:
        raise measure.MeasureError("no divider edge between the release and the settled window")
    return float(after[0] - release - n / measure.frequency(inside))


def carry_steps(codes, results):
    """{'384': {'up': [...], 'down': [...]}, '512': ...} in ps from the settled step errors."""
    found = {"384": {"up": [], "down": []}, "512": {"up": [], "down": []}}
    for old, new, settled in zip(codes[:-1], codes[1:], results):
        for carry in (384, 512):
            if {old, new} == {carry - 1, carry}:
                found[str(carry)]["up" if new == carry else "down"].append(
                    round(settled * 1e12, 2))
    if any(not steps for pair in found.values() for steps in pair.values()):
        raise measure.MeasureError("the ring run holds no change of each carry each way")
    return found


def ring_run(header, netlists, folder, band, fine):
    """Restart offset, DAC lag, carry steps and supply power at BAND and FINE.

    The ring starts clamped, goes through a short standby with the DAC leg
    off, and leaves it as a standby exit does: the DAC leg on, and
    WAKE_CYCLES reference periods later the ring released with the divider.
    The vbn line's filter holds its charge through standby, which an
    operating point taken in standby would not know.
    """
    vdd = dco_sweep.header_value(header, "vdd")
    codes, holds = ring_plan(fine)
    saved = [f"v({dco_sweep.INSTANCE}.ph0)", "v(div_rt)", "i(vsup)"]
    text, changes, stop = dco_step.deck(header, netlists, band, codes,
                                        1.0 / (TARGET * STEPS_CYCLE), holds, saved=saved,
                                        restarted=True, release=RELEASE, standby=STANDBY)
    spice.run(text, folder, "ring")
    data = spice.read_columns(Path(folder) / "steps.dat")
    if data.shape[1] != 1 + len(saved):
        raise spice.SpiceError(f"{folder}/steps.dat: expected {1 + len(saved)} columns")
    time = data[:, 0]
    ph0 = measure.crossings(time, data[:, 1], vdd / 2, "rise")
    div = measure.crossings(time, data[:, 2], vdd / 2, "rise")

    offset = restart_offset(ph0, div, RELEASE, settled=(changes[0], changes[1]))
    taus = [dco_step.step_response(ph0, change, LAG_HOLD)[2] for change in changes[1:3]]

    # the same code early after the restart and again after the lag's step and
    # back, which shows a bias line still creeping back from standby
    early = (changes[0], changes[1])
    late = (changes[3] - dco_step.FINAL, changes[3])
    drift = measure.frequency_change_pct(ph0, late, early)
    span = (late[0] + late[1] - early[0] - early[1]) / 2
    results = dco_step.cycle_step_errors(ph0, changes[3:], stop)
    steps = carry_steps(codes[3:], results)
    window = (time >= changes[0]) & (time <= changes[1])
    power = float(-np.trapezoid(data[window, 3], time[window])
                  / (time[window][-1] - time[window][0]) * vdd)
    return dict(restart_offset_s=offset, tau_s=float(np.mean(taus)), carry_steps_ps=steps,
                ring_power_w=power, restart_drift_pct=drift, restart_drift_s=drift / 100 * span)


# ------------------------------------------------------------------------------
# Standby droop of the vbn line
# ------------------------------------------------------------------------------
def line_droop(leak_a, capacitance_f):
    """Fall rate of the line in V/s from the current LEAK_A leaving it."""
    if not (math.isfinite(leak_a) and math.isfinite(capacitance_f) and capacitance_f > 0):
        raise measure.MeasureError("the droop needs a finite leak and a positive capacitance")
    return leak_a / capacitance_f


def line_gain(levels_v, frequencies_hz):
    """Fractional change of the ring's frequency per volt of the line, from two runs."""
    low, high = (float(value) for value in levels_v)
    f_low, f_high = (float(value) for value in frequencies_hz)
    if not (math.isfinite(high - low) and high != low):
        raise measure.MeasureError("the line's two levels must differ")
    if not (f_low > 0 and f_high > 0 and math.isfinite(f_low + f_high)):
        raise measure.MeasureError("the ring's frequencies must be positive")
    return (f_high - f_low) / (high - low) / ((f_high + f_low) / 2)


def droop_deck(header, netlists, band, fine):
    """Operating points in lock and in standby with the line held at its lock level,
    then the line's capacitance in standby from its current at LINE_AC_HZ."""
    vdd = dco_sweep.header_value(header, "vdd")
    lines = dco_sweep.preamble("agrquad standby droop", header, netlists)

    # No rshunt, and a low gmin: 1 Tohm or 1 pS on the line would draw as much
    # as the leakage measured.
    lines[1] = ".option klu gmin=1e-15"
    held = dco_sweep.levels(band, fine)
    held["dco_en"] = 0
    lines += dco_sweep.control_sources(held, vdd)
    lines += ["", dco_sweep.ring_instance(),
              "vforce force 0 dc 0 ac 1", "rforce force " + LINE + " 1e15"]

    # in lock the source is cut off by rforce, in standby it holds the line
    lines += ["", ".control", "set num_threads=1",
              "op", f"let line_level = v({LINE})", "print line_level",
              "alter vforce dc = $&line_level", "alter rforce = 1", "alter vctl_dac_en dc=0",
              "op", "let standby_leak = -i(vforce)", "print standby_leak",
              f"ac lin 1 {LINE_AC_HZ:g} {LINE_AC_HZ:g}",
              f"let line_cap = -imag(i(vforce)) / (2 * pi * {LINE_AC_HZ:g})", "print line_cap",
              ".endc", ".end", ""]
    return "\n".join(lines)


def standby_droop(header, netlists, folder, band, fine, guess=TARGET):
    """Leak from the vbn line in standby, its capacitance, the ring's gain to it and the droop.

    The ring's gain comes from two runs at BAND and FINE with the line forced
    LINE_STEP each side of its lock level.
    """
    folder = Path(folder)
    found = spice.figures(spice.run(droop_deck(header, netlists, band, fine), folder, "droop"),
                          ("line_level", "standby_leak", "line_cap"))
    level = found["line_level"]
    forced = (level - LINE_STEP, level + LINE_STEP)

    settle, planned = dco_sweep.settling(None)
    runs = [(band, fine) + dco_sweep.plan_window(guess, dco_sweep.GUESS_SPREAD, planned)
            + (None, None)] * 2
    vdd = dco_sweep.header_value(header, "vdd")
    probes = [f"{dco_sweep.INSTANCE}.{node}" for node in dco_sweep.RING]
    spice.run(dco_sweep.deck(header, netlists, runs, probes, forced=(LINE, forced)),
              folder / "gain", "runs")
    frequencies = []
    for index, (_, _, step, _, _, _) in enumerate(runs):
        data = spice.read_columns(folder / "gain" / f"run{index}.dat")
        job = (band, fine, guess, dco_sweep.GUESS_SPREAD, None, None)
        frequency, _, error = dco_sweep.judge_run(data, job, step, settle, vdd=vdd,
                                                  where=f"{folder} gain run {index}")
        if error:
            raise ModelBenchError(error)
        frequencies.append(frequency)

    gain = line_gain(forced, frequencies)
    droop = line_droop(found["standby_leak"], found["line_cap"])
    return dict(line_level_v=level, standby_leak_a=found["standby_leak"],
                line_cap_f=found["line_cap"], line_gain_per_v=gain,
                droop_v_per_s=droop, droop_share_per_s=droop * gain)


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------
def guesses(frequency_hz, band, bands=dco_sweep.BANDS):
    """Frequency of every band at one code, from FREQUENCY_HZ in BAND, each band
    unit adding BAND_UNIT of the ring's capacitance."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0 and 0 <= band < bands):
        raise ModelBenchError("band guesses need a positive frequency and a band in range")
    return frequency_hz * (1.0 + BAND_UNIT * band) / (1.0 + BAND_UNIT * np.arange(bands))


def search_step(measured, band, target=TARGET, bands=dco_sweep.BANDS):
    """Next band to try from BAND, or BAND itself once the search would end there.

    MEASURED maps bands to their frequency at the search code and must hold
    BAND and the next. The search ends at the slowest band that reaches
    TARGET, or at band 0 where even that one falls short.
    """
    if band not in measured or (band + 1 < bands and band + 1 not in measured):
        raise ModelBenchError(f"band {band} and the next must be measured")
    if measured[band] < target and band > 0:
        return band - 1
    if band + 1 < bands and measured[band + 1] >= target:
        return band + 1
    return band


def lock_point(header, netlists, folder, target=TARGET):
    """Band the controller's search takes for TARGET, its fine curve and the next band's ends.

    The search takes the slowest band whose search code reaches TARGET, and
    band 0 where none does. One wide run in band FIRST_BAND places every
    band by the capacitance guess, runs at the search code confirm the band
    and the next, and the chosen band's curve and the next band's ends
    follow in one batch.
    """
    folder = Path(folder)
    first = dco_sweep.ring_frequency(header, netlists, folder / "first", FIRST_BAND, SEARCH_CODE)
    guessed = guesses(first, FIRST_BAND)
    reaching = np.flatnonzero(guessed >= target)
    band = int(reaching.max()) if reaching.size else 0
    measured = {FIRST_BAND: first}
    for attempt in range(6):
        pair = [b for b in (band, band + 1) if b < dco_sweep.BANDS and b not in measured]
        jobs = [(b, SEARCH_CODE, float(guessed[b]), None, None) for b in pair]
        if jobs:
            found = dco_sweep.ring_frequencies(header, netlists, folder / f"search{attempt}", jobs)
            measured.update(zip(pair, (float(value) for value in found)))
        moved = search_step(measured, band, target)
        if moved == band:
            break
        band = moved
    else:
        raise ModelBenchError("the band search did not settle")
    if band + 1 >= dco_sweep.BANDS:
        raise ModelBenchError("the slowest band still reaches the target")

    # the curve of the band and the ends of the next, guessed from their search-code runs
    def guess(b, code):
        return measured[b] * dco_sweep._guess(b, code) / dco_sweep._guess(b, SEARCH_CODE)

    jobs = [(band, code, guess(band, code), None, None) for code in SHAPE_CODES]
    jobs += [(band + 1, code, guess(band + 1, code), None, None) for code in (0, 1023)]
    found = dco_sweep.ring_frequencies(header, netlists, folder / "curve", jobs)
    curve = [float(value) for value in found[:len(SHAPE_CODES)]]
    code = dco_sweep.lock_code(list(SHAPE_CODES), curve, target)
    kdco = float(np.interp(code, SHAPE_CODES, np.gradient(curve, SHAPE_CODES)))
    return dict(band=band, fine=int(round(code)), kdco=kdco, low=curve[0], high=curve[-1],
                curve_codes=list(SHAPE_CODES), curve_hz=curve,
                next_ends=[float(found[-2]), float(found[-1])], search=measured)


def _dco(task):
    header, netlists, folder = task
    return lock_point(header, netlists, folder)


def _tdc(task):
    header, netlists, folder = task
    result = tdc_char.run_bench(header, netlists, folder, tdc_char.lsb_schedule(), name="tdc_lsb")
    return dict(lsb=result.lsb, offset=result.offset, tdc_power_w=result.power)


def _dnl(task):
    header, netlists, folder, band = task
    currents = dco_step.dac_currents(header, netlists, folder, band)
    steps, _ = dco_step.carry_dnl(dco_step.DNL_CODES, currents)
    # the step onto 2^k stands for every step whose lowest set bit is k < 7,
    # and each unit's carry for itself
    return [round(steps[carry - 1], 3) for carry in loop_model.DNL_CARRIES]


def _ring(task):
    header, netlists, folder, band, fine = task
    return ring_run(header, netlists, folder, band, fine)


def _droop(task):
    header, netlists, folder, band, fine = task
    return standby_droop(header, netlists, folder, band, fine)


def _noise(task):
    import ring_noise

    header, netlists, folder, band, fine = task
    folder.mkdir(parents=True, exist_ok=True)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        found = ring_noise.measure(header, netlists, folder, band, fine, TARGET)
    (folder / "ring_noise.txt").write_text(printed.getvalue())
    return found


def measure_blocks(header, netlists, folder):
    folder = Path(folder)
    with ProcessPoolExecutor(3) as pool:
        dco = pool.submit(_dco, (header, netlists, folder / "dco"))
        tdc = pool.submit(_tdc, (header, netlists, folder / "tdc"))
        dnl = [pool.submit(_dnl, (header, netlists, folder / f"dnl{band}", band))
               for band in dco_step.DNL_BANDS]
        blocks = dict(dco.result())
        ring = pool.submit(_ring, (header, netlists, folder / "ring", blocks["band"],
                                   blocks["fine"]))
        noise = pool.submit(_noise, (header, netlists, folder / "noise", blocks["band"],
                                     blocks["fine"]))
        droop = pool.submit(_droop, (header, netlists, folder / "standby", blocks["band"],
                                     blocks["fine"]))
        blocks.update(tdc.result())
        blocks["carry_dnl_lsb"] = [future.result() for future in dnl]
        blocks.update(ring.result())
        blocks["noise"] = noise.result()
        blocks["standby"] = droop.result()
    return blocks


# ------------------------------------------------------------------------------
# Plant entry
# ------------------------------------------------------------------------------
def band_table(band, low_hz, high_hz, measured=None, bands=dco_sweep.BANDS):
    """Ends of every band in MHz from the ends of BAND, each band unit adding
    BAND_UNIT of the ring's capacitance, and MEASURED {band: (low, high)}
    where known."""
    if not (0 <= band < bands and 0 < low_hz < high_hz):
        raise ModelBenchError("band ends must rise and the band lie in range")
    table = np.column_stack([guesses(low_hz, band, bands), guesses(high_hz, band, bands)])
    for other, ends in (measured or {}).items():
        if not (0 <= other < bands and 0 < ends[0] < ends[1]):
            raise ModelBenchError(f"band {other}: ends must rise and the band lie in range")
        table[other] = ends
    return [[round(low / 1e6, 3), round(high / 1e6, 3)] for low, high in table]


def plant_entry(blocks):
    """The corner in the form of tests/cases/logic_corners.json, from this bench's blocks."""
    curve = np.asarray(blocks["curve_hz"], dtype=float)
    shape = (curve - curve[0]) / (curve[-1] - curve[0])
    return dict(tdc_lsb_ps=round(blocks["lsb"] * 1e12, 3),
                tdc_offset_ps=round(blocks["offset"] * 1e12, 3),
                dac_tau_ns=round(blocks["tau_s"] * 1e9, 4),
                shape=[round(float(value), 5) for value in shape],
                bands_mhz=band_table(blocks["band"], blocks["low"], blocks["high"],
                                     {blocks["band"] + 1: blocks["next_ends"]}),
                restart_offset_ps=round(blocks["restart_offset_s"] * 1e12, 1),
                carry_band=0, carry_dnl_lsb=blocks["carry_dnl_lsb"],
                carry_steps_ps=blocks["carry_steps_ps"])


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def decoded(mantissa, shift):
    return mantissa / (1 << shift)


def loop_setup(corner, band, gains, lsb_s, tau_s, sources):
    """Keywords of noise_model.run() for the loop locked at TARGET in BAND."""
    table = corner.table(band)
    if not table[0] < TARGET < table[-1]:
        raise ModelBenchError(f"band {band} does not hold {TARGET / 1e6:g} MHz")
    lock = float(np.interp(TARGET, table, np.arange(table.size)))
    return dict(gains=gains, n=N_DIV, t_lsb_s=lsb_s, dco_hz=table, t_ref_s=T_REF,
                sources=sources, fine_start=int(lock), dco_tau_s=tau_s,
                carry_steps=corner.carry_steps)


def bandwidth(loop, reading_rms_s, gain_g, seed):
    """Bandwidth and peaking by phase modulation, with the fitted threshold gain."""
    amplitude = max(MOD_SHARE * reading_rms_s, MOD_FLOOR)
    f_hz, response = noise_model.modulation_response(loop, amplitude, seed=seed)
    found, peaking = noise_model.bandwidth_of(f_hz, response)
    kp_mant, kp_shift, ki_mant, ki_shift = loop["gains"]
    alpha = gain_g * decoded(kp_mant, kp_shift)
    beta = gain_g * decoded(ki_mant, ki_shift)
    k = noise_model.fit_gain(f_hz, response, alpha, beta, T_REF, loop["dco_tau_s"])
    return dict(bandwidth_hz=found, peaking_db=peaking, amplitude_s=amplitude,
                f_hz=f_hz.tolist(), gain_db=(20 * np.log10(np.abs(response))).tolist(),
                effective=k, alpha=alpha * k, beta=beta * k)


def slow_table(noise, group=None):
    """The ring's slow table (frequencies, PSDs) of one group, or of all three."""
    figures = noise if group is None else noise[group]
    return (noise["sweep_hz"], figures["slow_psd_s2"])


def free_psd(noise, f_hz, group=None):
    """Excess-time PSD of the free ring at F_HZ, of one group or of all three."""
    figures = noise if group is None else noise[group]
    return (noise_model.dco_psd(f_hz, figures["walk_s2_per_s"], figures["flicker_s2"])
            + noise_model.slow_psd(f_hz, slow_table(noise, group)))


def jitter(loop, noise, effective, seed):
    """Integrated jitter of the quantised loop with noise, and its budget by block."""
    f_ref = 1 / T_REF
    run = noise_model.run(cycles=noise_model.RECORD, seed=seed, **loop)
    exact = noise_model.run(cycles=noise_model.RECORD, seed=seed, exact_fine=True, **loop)
    f_hz, psd = noise_model.spectrum(run.divider_s, f_ref)
    total = noise_model.band_rms(f_hz, psd)
    _, psd_exact = noise_model.spectrum(exact.divider_s, f_ref)
    tdc_only = noise_model.band_rms(f_hz, psd_exact)

    # linear shares through the loop at its fitted gain on the threshold
    h_ref, h_ring = noise_model.linear_transfers(effective["alpha"], effective["beta"], f_hz,
                                                 T_REF, loop["dco_tau_s"])
    budget, spectra = {}, {}
    for group in ("ring", "dac", "bias"):
        spectra[group] = np.abs(h_ring) ** 2 * free_psd(noise, f_hz, group)
        budget[group] = noise_model.band_rms(f_hz, spectra[group])
    reading = noise["ref_tdc"]["rss"]
    spectra["ref_tdc"] = np.abs(h_ref) ** 2 * noise_model.reading_psd(reading, f_ref)
    budget["ref_tdc"] = noise_model.band_rms(f_hz, spectra["ref_tdc"])
    linear = math.sqrt(sum(value ** 2 for value in budget.values()))

    # quantisation: what the quantised run holds beyond the device noise
    budget["tdc_quantisation"] = math.sqrt(max(tdc_only ** 2 - linear ** 2, 0.0))
    budget["fine_quantisation"] = math.sqrt(max(total ** 2 - tdc_only ** 2, 0.0))
    budget["gate_buffer"] = noise_model.edge_band_rms(noise["buffer"]["rss"], TARGET)
    return dict(loop_s=total, tdc_only_s=tdc_only, linear_s=linear,
                total_s=math.sqrt(total ** 2 + budget["gate_buffer"] ** 2), budget=budget,
                f_hz=f_hz, psd=psd, spectra=spectra,
                reading_rms_s=float(np.std(run.reading_s[noise_model.SETTLE:])))


# ------------------------------------------------------------------------------
# One noise draw
# ------------------------------------------------------------------------------
def seeds():
    """The noise draws to run: SEEDS, or 1 to MODEL_SEEDS where that is set."""
    text = os.environ.get("MODEL_SEEDS")
    if text is None:
        return SEEDS
    if not text.isdigit() or not 1 <= int(text) <= 32:
        raise ModelBenchError(f"MODEL_SEEDS={text!r}: a count from 1 to 32")
    return tuple(range(1, int(text) + 1))


def band_margin(bandwidth_hz, limits=BANDWIDTH):
    """Share of the bandwidth window's nearer limit by which BANDWIDTH_HZ lies inside
    it, negative outside."""
    low, high = limits
    if not (math.isfinite(bandwidth_hz) and 0 < low < high):
        raise ModelBenchError(f"bandwidth {bandwidth_hz!r} against {limits!r}")
    return min(bandwidth_hz / low - 1, 1 - bandwidth_hz / high)


def worst_bandwidth(found, limits=BANDWIDTH):
    """The bandwidth of FOUND {seed: Hz} nearest a limit of the window, and its seed."""
    if not found:
        raise ModelBenchError("no bandwidths")
    seed = min(found, key=lambda key: (band_margin(found[key], limits), key))
    return found[seed], seed


def judge_seed(task):
    """The controller's cold start and relocks around the plant with the ring's
    white and flicker FM drawn with SEED, then the loop on the gains it loaded:
    bandwidth, peaking and jitter with the same seed's noise."""
    import logic_env
    import relock

    entry, blocks, folder, options, seed = task
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        rtl = relock.run(entry, folder / f"relock_seed{seed}", seed=seed, **options)
    found = dict(seed=seed, rtl=rtl, printed=printed.getvalue())
    step_gains = tuple(rtl[f"meas_{name}"] for name in GAIN_FIELDS)
    live_gains = rtl["filter_gains"]
    # the cold start's own checks are worded from N; a relock's failure leaves
    # its row without a figure but the gains stand
    cold = [text for text in rtl["failures"] if text.startswith("N = ")]
    if cold or None in step_gains or not live_gains or None in live_gains:
        return found

    noise = blocks["noise"]
    corner = logic_env.Corner("measured", entry)
    sources = noise_model.Sources(noise["walk_s2_per_s"], noise["flicker_s2"],
                                  noise["ref_tdc"]["rss"], slow_table(noise))
    loop = loop_setup(corner, blocks["band"], loop_model.Gains(*live_gains), blocks["lsb"],
                      blocks["tau_s"], sources)
    plain = loop_setup(corner, blocks["band"], loop_model.Gains(*step_gains), blocks["lsb"],
                       blocks["tau_s"], sources)
    true_g = corner.loop_gain(blocks["band"], loop["fine_start"], N_DIV)
    first = noise_model.run(cycles=4 * noise_model.WINDOW, seed=seed, **loop)
    reading_rms = float(np.std(first.reading_s[noise_model.SETTLE:]))
    found["reading_rms_s"] = reading_rms
    found["locked"] = bandwidth(loop, reading_rms, true_g, seed)
    # the step's gains' loop is a figure for comparison, from the first seed alone
    if seed == 1:
        found["step"] = bandwidth(plain, reading_rms, true_g, seed)
    found["budget"] = jitter(loop, noise, found["locked"], seed)
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    import relock

    spice.set_chain()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlists = [Path(path).resolve() for path in os.environ["SIGNOFF_NETLIST"].split(os.pathsep)]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the transistor runs depend on the header, the netlists and the bench
    # code alone, so a rerun on the same files (a fault in the RTL) reads them back
    blocks, kept_as, read = memo.kept("model.measure_blocks", [header] + netlists,
                                      lambda: measure_blocks(header, netlists, folder / "blocks"))
    print(f"blocks {'read back from' if read else 'measured and kept as'} {kept_as}")
    noise = blocks["noise"]
    entry = plant_entry(blocks)
    (folder / "entry.json").write_text(json.dumps(entry, indent=1))
    gain = loop_model.loop_gain(N_DIV, blocks["kdco"], TARGET, blocks["lsb"])
    print(f"band = {blocks['band']}")
    print(f"fine = {blocks['fine']}")
    print(f"kdco_khz = {blocks['kdco'] / 1e3:.1f}")
    print(f"tdc_lsb_ps = {blocks['lsb'] * 1e12:.2f}")
    print(f"dac_tau_ns = {blocks['tau_s'] * 1e9:.3f}")
    print(f"restart_offset_ps = {blocks['restart_offset_s'] * 1e12:.1f}")
    print(f"restart_drift_pct = {blocks['restart_drift_pct']:.4f}")
    print(f"restart_walk_ps = {blocks['restart_drift_s'] * 1e12:.1f}")
    print(f"carry_steps_ps = {json.dumps(blocks['carry_steps_ps'])}")
    standby = blocks["standby"]
    print(f"standby_line_v = {standby['line_level_v']:.4f}")
    print(f"standby_leak_pa = {standby['standby_leak_a'] * 1e12:.3f}")
    print(f"standby_line_pf = {standby['line_cap_f'] * 1e12:.2f}")
    print(f"line_gain_pct_per_mv = {standby['line_gain_per_v'] * 100 / 1e3:.3f}")
    print(f"standby_droop_uv_per_ms = {standby['droop_v_per_s'] * 1e6 / 1e3:.2f}")
    print(f"standby_droop_pct_per_ms = {standby['droop_share_per_s'] * 100 / 1e3:.5f}")
    print(f"loop_gain = {gain:.4f}")

    # Controller through the RTL around a plant with the ring's white and
    # flicker FM and the reading noise, one run a seed: calibration, relocks
    # and the loop on the gains it loaded. Every row takes its worst seed.
    walk_ps = math.sqrt(noise["walk_s2_per_s"] * T_REF) * 1e12
    white_ps = noise["ref_tdc"]["rss"] * 1e12
    corner_name = os.environ.get("SIGNOFF_CORNER", folder.name)
    options = dict(n=N_DIV, walk_ps=walk_ps, white_ps=white_ps, drift=DRIFT, name=corner_name,
                   flicker_s2=noise["flicker_s2"], slow=slow_table(noise),
                   droop_per_s=blocks["standby"]["droop_share_per_s"])
    drawn = seeds()
    with ProcessPoolExecutor(min(len(drawn), 4)) as pool:
        runs = list(pool.map(judge_seed, [(entry, blocks, folder / "relock", options, seed)
                                           for seed in drawn]))
    (folder / "relock" / "relock.txt").write_text("".join(run["printed"] for run in runs))

    failed = [run for run in runs if "locked" not in run]
    relock_labels = [label for label, _ in relock.relock_drifts(DRIFT, options["droop_per_s"])]
    for run in runs:
        rtl, seed = run["rtl"], run["seed"]
        for text in rtl["failures"]:
            print(f"seed {seed}: relock run: {text}")
        if rtl["g_error_pct"] is not None:
            print(f"seed{seed}_g_error_pct = {rtl['g_error_pct']:.1f}")
        for key in ("g_note", "threshold_gain_note"):
            if rtl.get(key):
                print(f"seed {seed}: relock run, note: {rtl[key]}")
        if rtl["threshold_gain_found"] is not None:
            print(f"seed{seed}_threshold_gain_rtl = {rtl['threshold_gain_found']:.2f}")
        if rtl["pass_share"] is not None:
            print(f"seed{seed}_pass_through = {2 * rtl['pass_share'] / 8192 / PASS_CORRECTION:.3f}")
        print(f"seed{seed}_gains_step = {' '.join(map(str, (rtl[f'meas_{name}'] for name in GAIN_FIELDS)))}")
        print(f"seed{seed}_gains_in_lock = {' '.join(map(str, rtl['filter_gains'] or []))}")
        for key in ("relock_up_us", "relock_down_us", "relock_1ms_us", "relock_100ms_us"):
            if rtl[key] is not None:
                print(f"seed{seed}_{key} = {rtl[key]}")
        for label in relock_labels:
            if rtl[f"gates_{label}_us"] is not None:
                print(f"seed{seed}_gates_{label}_us = {rtl[f'gates_{label}_us']} "
                      f"(error {rtl[f'gates_{label}_error_ps']} ps)")
        if "locked" in run:
            print(f"seed{seed}_bandwidth_mhz = {run['locked']['bandwidth_hz'] / 1e6:.2f}")
            print(f"seed{seed}_peaking_db = {run['locked']['peaking_db']:.2f}")
            print(f"seed{seed}_jitter_rms_ps = {run['budget']['total_s'] * 1e12:.2f}")
    print(f"seeds = {len(runs)}")
    print(f"calibration_failures = {len(failed)}")
    errors = [run["rtl"]["g_error_pct"] for run in runs]
    if None not in errors:
        print(f"g_error_pct = {max(errors, key=abs):.1f}")
    if failed:
        raise ModelBenchError(f"the controller did not calibrate around the plant on seeds "
                              f"{', '.join(str(run['seed']) for run in failed)}")

    # the worst seed of each row; the budget and spectra are the worst jitter's
    by_seed = {run["seed"]: run for run in runs}
    least, least_seed = worst_bandwidth({seed: run["locked"]["bandwidth_hz"]
                                         for seed, run in by_seed.items()})
    worst = max(runs, key=lambda run: (run["budget"]["total_s"], -run["seed"]))
    budget, locked, measured = worst["budget"], worst["locked"], by_seed[1].get("step")
    reading_rms = worst["reading_rms_s"]
    print(f"worst_jitter_seed = {worst['seed']}")
    print(f"worst_bandwidth_seed = {least_seed}")

    # figures
    power = blocks["ring_power_w"] + blocks["tdc_power_w"]
    for name, value in budget["budget"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.2f}")
    print(f"jitter_loop_ps = {budget['loop_s'] * 1e12:.2f}")
    print(f"jitter_linear_ps = {budget['linear_s'] * 1e12:.2f}")
    print(f"analog_power_mw = {power * 1e3:.2f}")
    print(f"fom_db = {noise_model.figure_of_merit(budget['total_s'], power):.1f}")
    print(f"reading_rms_ps = {reading_rms * 1e12:.2f}")
    print(f"threshold_gain = {locked['effective']:.3f}")
    if measured is not None:
        print(f"bandwidth_step_gains_mhz = {measured['bandwidth_hz'] / 1e6:.2f}")
        print(f"peaking_step_gains_db = {measured['peaking_db']:.2f}")
    # free-running ring by source, and the locked loop, at a few offsets
    for group in ("ring", "dac", "bias"):
        level = float(noise_model.phase_noise_dbc(free_psd(noise, 1e6, group), TARGET))
        print(f"free_{group}_group_1mhz_dbc = {level:.1f}")
    print(f"flicker_corner_khz = {noise['flicker_corner_hz'] / 1e3:.0f}")
    for offset in OFFSETS:
        label = f"{offset / 1e6:g}".replace(".", "p")
        free = free_psd(noise, offset)
        locked_psd = np.interp(offset, budget["f_hz"], budget["psd"])
        print(f"free_total_{label}mhz_dbc = {float(noise_model.phase_noise_dbc(free, TARGET)):.1f}")
        print(f"locked_{label}mhz_dbc = "
              f"{float(noise_model.phase_noise_dbc(locked_psd, TARGET)):.1f}")
    for sign in ("up", "down"):
        longest = relock.worst_time(run["rtl"][f"relock_{sign}_us"] for run in runs)
        if longest is not None:
            print(f"relock_{sign}_us = {longest:.3f}")
    (folder / "spectra.json").write_text(json.dumps(dict(
        f_hz=budget["f_hz"].tolist(), total=budget["psd"].tolist(),
        **{name: values.tolist() for name, values in budget["spectra"].items()},
        carrier_hz=TARGET, modulation=dict(f_hz=locked["f_hz"], gain_db=locked["gain_db"]))))

    print(f"jitter_rms_ps = {budget['total_s'] * 1e12:.2f}")
    print(f"bandwidth_mhz = {least / 1e6:.2f}")
    print(f"bandwidth_margin_pct = {100 * band_margin(least):.1f}")
    print(f"peaking_db = {max(run['locked']['peaking_db'] for run in runs):.2f}")
    gates = [run["rtl"][f"gates_{label}_us"] for run in runs for label in relock_labels]
    opened = [run["rtl"][f"gates_{label}_error_ps"] for run in runs for label in relock_labels]
    if None not in gates and None not in opened:
        print(f"gates_us = {max(gates):.3f}")
        print(f"gates_error_ps = {max(abs(value) for value in opened):.1f}")
    # The plant restarts the ring at its settled frequency. A ring still
    # coming back from standby walks away from that, so the relock is judged
    # only while the walk between the run's two windows stays within half the
    # relock band; a relock run that fails leaves the row without its figure too.
    settled = abs(blocks["restart_drift_s"]) <= RELOCK_BAND / 2
    if not settled:
        print(f"relock not judged: the ring walked {blocks['restart_drift_s'] * 1e12:.0f} ps "
              "between its windows after the standby exit")
    for key in ["relock_us"] + [f"relock_{name}_us" for name in relock.STANDBYS]:
        longest = relock.worst_time(run["rtl"][key] for run in runs)
        if settled and longest is not None:
            print(f"{key} = {longest:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelBenchError, dco_sweep.SweepError, measure.MeasureError, spice.SpiceError,
            loop_model.ModelError, KeyError, FileNotFoundError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        spice.print_cpu()
