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
STEPS_CYCLE  = 50          # carries within 1.3 ps of 80 steps a cycle at tt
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
SEED         = 1
GAIN_FIELDS  = ("kp_mant", "kp_shift", "ki_mant", "ki_shift")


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


def _noise(task):
    import ring_noise

    header, netlists, folder, band, fine = task
    folder.mkdir(parents=True, exist_ok=True)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        found = ring_noise.measure(header, netlists, folder, band, fine, TARGET)
    (folder / "ring_noise.txt").write_text(printed.getvalue())
    return found


def _relock(task):
    """relock.run in a worker; its figures and what it printed."""
    import relock

    entry, folder, options = task
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        found = relock.run(entry, folder, **options)
    return found, printed.getvalue()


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
        blocks.update(tdc.result())
        blocks["carry_dnl_lsb"] = [future.result() for future in dnl]
        blocks.update(ring.result())
        blocks["noise"] = noise.result()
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


def bandwidth(loop, reading_rms_s, gain_g):
    """Bandwidth and peaking by phase modulation, with the fitted threshold gain."""
    amplitude = max(MOD_SHARE * reading_rms_s, MOD_FLOOR)
    f_hz, response = noise_model.modulation_response(loop, amplitude, seed=SEED)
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


def jitter(loop, noise, effective):
    """Integrated jitter of the quantised loop with noise, and its budget by block."""
    f_ref = 1 / T_REF
    run = noise_model.run(cycles=noise_model.RECORD, seed=SEED, **loop)
    exact = noise_model.run(cycles=noise_model.RECORD, seed=SEED, exact_fine=True, **loop)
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
# Bench
# ------------------------------------------------------------------------------
def main():
    import logic_env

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
    print(f"loop_gain = {gain:.4f}")

    # controller through the RTL around a plant with the ring's white FM and
    # the reading noise: gains, threshold gain and relock. The same run with
    # the ring's flicker FM added, as the noise model has it, is printed beside
    # it; its calibration is not yet robust to that flicker, so the rows take
    # the first run's gains (calibration_flicker in signoff/pending).
    walk_ps = math.sqrt(noise["walk_s2_per_s"] * T_REF) * 1e12
    white_ps = noise["ref_tdc"]["rss"] * 1e12
    corner_name = os.environ.get("SIGNOFF_CORNER", folder.name)
    plain = dict(n=N_DIV, walk_ps=walk_ps, white_ps=white_ps, drift=DRIFT, seed=SEED,
                 name=corner_name)
    with ProcessPoolExecutor(2) as pool:
        rtl = pool.submit(_relock, (entry, folder / "relock", plain))
        flickered = pool.submit(_relock, (entry, folder / "relock_flicker",
                                          dict(plain, flicker_s2=noise["fit_flicker_s2"])))
        (rtl, printed), (flickered, printed_flicker) = rtl.result(), flickered.result()
    (folder / "relock" / "relock.txt").write_text(printed + printed_flicker)
    print(f"flicker_run_failures = {len(flickered['failures'])}")
    for text in flickered["failures"]:
        print(f"relock run with flicker, not judged: {text}")
    for key in ("g_error_pct", "threshold_gain_found", "relock_us"):
        if flickered[key] is not None:
            print(f"flicker_run_{key} = {flickered[key]}")
    for text in rtl["failures"]:
        print(f"relock run: {text}")
    step_gains = tuple(rtl[f"meas_{name}"] for name in GAIN_FIELDS)
    live_gains = rtl["filter_gains"]
    if None in step_gains or not live_gains or None in live_gains:
        raise ModelBenchError("the relock run left the controller's gains unread")
    print(f"measured_g = {rtl['measured_g']:.4f}")
    if rtl["g_error_pct"] is not None:
        print(f"measured_g_error_pct = {rtl['g_error_pct']:.1f}")
    for key in ("g_note", "threshold_gain_note"):
        if rtl.get(key):
            print(f"relock run, note: {rtl[key]}")
    if rtl["threshold_gain_found"] is not None:
        print(f"threshold_gain_rtl = {rtl['threshold_gain_found']:.2f}")
    print(f"gains_step = {' '.join(map(str, step_gains))}")
    print(f"gains_in_lock = {' '.join(map(str, live_gains))}")

    corner = logic_env.Corner("measured", entry)
    band = blocks["band"]
    sources = noise_model.Sources(noise["walk_s2_per_s"], noise["flicker_s2"],
                                  noise["ref_tdc"]["rss"], slow_table(noise))
    # the gains the filter runs on at the end of the cold start, the near-lock
    # ones where the controller loaded them, and the step's for comparison
    loop = loop_setup(corner, band, loop_model.Gains(*live_gains), blocks["lsb"],
                      blocks["tau_s"], sources)
    plain = loop_setup(corner, band, loop_model.Gains(*step_gains), blocks["lsb"],
                       blocks["tau_s"], sources)
    true_g = corner.loop_gain(band, loop["fine_start"], N_DIV)

    first = noise_model.run(cycles=4 * noise_model.WINDOW, seed=SEED, **loop)
    reading_rms = float(np.std(first.reading_s[noise_model.SETTLE:]))
    locked = bandwidth(loop, reading_rms, true_g)
    measured = bandwidth(plain, reading_rms, true_g)
    budget = jitter(loop, noise, locked)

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
        if rtl[f"relock_{sign}_us"] is not None:
            print(f"relock_{sign}_us = {rtl[f'relock_{sign}_us']:.3f}")
    (folder / "spectra.json").write_text(json.dumps(dict(
        f_hz=budget["f_hz"].tolist(), total=budget["psd"].tolist(),
        **{name: values.tolist() for name, values in budget["spectra"].items()},
        carrier_hz=TARGET, modulation=dict(f_hz=locked["f_hz"], gain_db=locked["gain_db"]))))

    print(f"jitter_rms_ps = {budget['total_s'] * 1e12:.2f}")
    print(f"bandwidth_mhz = {locked['bandwidth_hz'] / 1e6:.2f}")
    print(f"peaking_db = {locked['peaking_db']:.2f}")
    # The plant restarts the ring at its settled frequency. A ring still
    # coming back from standby walks away from that, so the relock is judged
    # only while the walk between the run's two windows stays within half the
    # relock band; a relock run that fails leaves the row without its figure too.
    settled = abs(blocks["restart_drift_s"]) <= RELOCK_BAND / 2
    if not settled:
        print(f"relock not judged: the ring walked {blocks['restart_drift_s'] * 1e12:.0f} ps "
              "between its windows after the standby exit")
    if settled and not rtl["failures"] and rtl["relock_us"] is not None:
        print(f"relock_us = {rtl['relock_us']:.3f}")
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
