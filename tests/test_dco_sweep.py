# ==============================================================================
# test_dco_sweep.py   Band search, lock point and DCO figures
# ==============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dco_sweep  # noqa: E402
from dco_sweep import SweepError  # noqa: E402

MHZ = 1e6


def band_map(spans):
    """Arrays of low and high ends from (low, high) pairs in MHz, band 0 first."""
    low = np.array([span[0] for span in spans]) * MHZ
    high = np.array([span[1] for span in spans]) * MHZ
    return low, high


# Four bands, frequency falling as the band rises, each 200 MHz wide
PLAIN = [(900, 1100), (800, 1000), (700, 900), (600, 800)]


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------
def test_search_stops_at_first_band_past_the_target():
    low, high = band_map(PLAIN)

    # 650 sits at a quarter of band 3, whose middle (700) is already past it
    assert dco_sweep.lock_codes(low, high, 650 * MHZ) == 3
    # 760: band 3 is below it at its middle, band 2 (middle 800) is the first past it
    assert dco_sweep.lock_codes(low, high, 760 * MHZ) == 2
    # 1050 lies above every middle, so the search ends on band 0
    assert dco_sweep.lock_codes(low, high, 1050 * MHZ) == 0


def test_search_keeps_the_band_with_more_margin_either_way():
    # 850 lies in bands 1 and 2; only the spans decide which is better
    later = band_map([(900, 1100), (790, 1010), (700, 900), (600, 800)])
    earlier = band_map([(900, 1100), (800, 1000), (690, 905), (600, 800)])

    assert dco_sweep.lock_codes(*later, 850 * MHZ) == 1
    assert dco_sweep.lock_codes(*earlier, 850 * MHZ) == 2


def test_search_never_reaches_bands_far_above_the_target():
    # band 1 would centre 800 exactly, but the climb stops at band 2 and keeps it
    low, high = band_map([(950, 1150), (760, 840), (740, 940), (640, 840)])
    assert dco_sweep.lock_codes(low, high, 800 * MHZ) == 2


def test_search_follows_the_frequencies_not_the_array_order():
    low, high = band_map(PLAIN[::-1])
    assert dco_sweep.lock_codes(low, high, 760 * MHZ) == 1


def test_margin_of_a_lock_point():
    assert dco_sweep.lock_margin(700 * MHZ, 900 * MHZ, 850 * MHZ) == pytest.approx(0.25)
    assert dco_sweep.lock_margin(700 * MHZ, 900 * MHZ, 720 * MHZ) == pytest.approx(0.10)


@pytest.mark.parametrize("target", [500 * MHZ, 1200 * MHZ, 0.0, -700 * MHZ, np.nan])
def test_search_refuses_a_target_out_of_reach(target):
    low, high = band_map(PLAIN)
    with pytest.raises(SweepError):
        dco_sweep.lock_codes(low, high, target)


@pytest.mark.parametrize("low, high", [
    ([900e6, 800e6], [1100e6]),                  # lengths differ
    ([900e6, np.nan], [1100e6, 1000e6]),         # not a number
    ([900e6, 800e6], [1100e6, 700e6]),           # high end below low end
    ([[900e6, 800e6]], [[1100e6, 1000e6]]),      # not one-dimensional
    ([900e6], [1100e6]),                         # a single band
    ([], []),                                    # nothing
])
def test_search_refuses_a_garbled_map(low, high):
    with pytest.raises(SweepError):
        dco_sweep.lock_codes(low, high, 950e6)


# ------------------------------------------------------------------------------
# Lock code on a fine curve
# ------------------------------------------------------------------------------
def test_lock_code_interpolates_the_curve():
    codes = [0, 512, 1023]
    curve = np.array([700, 820, 900]) * MHZ
    assert dco_sweep.lock_code(codes, curve, 760 * MHZ) == pytest.approx(256.0)
    assert dco_sweep.lock_code(codes, curve, 860 * MHZ) == pytest.approx(767.5)


@pytest.mark.parametrize("codes, curve, target", [
    ([0, 512, 1023], [700e6, 690e6, 900e6], 800e6),   # curve falls
    ([0, 512, 1023], [700e6, 820e6, 900e6], 950e6),   # target beyond the curve
    ([0, 1023], [700e6, 900e6, 950e6], 800e6),        # lengths differ
    ([0, 512, 512], [700e6, 800e6, 900e6], 750e6),    # codes repeat
])
def test_lock_code_refuses_a_bad_curve(codes, curve, target):
    with pytest.raises(SweepError):
        dco_sweep.lock_code(codes, curve, target)


def test_code_margin_counts_from_the_nearer_end():
    assert dco_sweep.code_margin_pct(128) == pytest.approx(12.5)
    assert dco_sweep.code_margin_pct(1023 - 128) == pytest.approx(12.5)
    assert dco_sweep.code_margin_pct(511.5) == pytest.approx(49.95, abs=0.01)
    with pytest.raises(SweepError):
        dco_sweep.code_margin_pct(1100)


# ------------------------------------------------------------------------------
# Band figures and drift
# ------------------------------------------------------------------------------
def test_band_figures_of_a_known_map():
    figures = dco_sweep.band_figures(*band_map(PLAIN))

    assert figures["cover_low_mhz"] == pytest.approx(600)
    assert figures["cover_high_mhz"] == pytest.approx(1100)
    # band 0 spans 900 to 1100, 22.2 %; band 3 spans 600 to 800, 33.3 %
    assert figures["fine_range_pct"] == pytest.approx(200 / 900 * 100)
    # largest step is 700 to 600 at the low ends, 16.7 %
    assert figures["band_step_pct"] == pytest.approx(100 / 600 * 100)
    # each neighbour shares half its span
    assert figures["overlap_pct"] == pytest.approx(50)


def test_band_figures_pick_the_worst_band_wherever_it_sits():
    narrow_top = band_map([(900, 1010), (800, 1000), (700, 900), (600, 800)])
    narrow_bottom = band_map([(900, 1100), (800, 1000), (700, 900), (600, 650)])

    assert dco_sweep.band_figures(*narrow_top)["fine_range_pct"] == pytest.approx(110 / 900 * 100)
    assert dco_sweep.band_figures(*narrow_bottom)["fine_range_pct"] == pytest.approx(50 / 600 * 100)

    big_top = band_map([(950, 1150), (800, 1000), (700, 900), (600, 800)])
    big_bottom = band_map([(900, 1100), (800, 1000), (700, 900), (550, 750)])
    assert dco_sweep.band_figures(*big_top)["band_step_pct"] == pytest.approx(150 / 800 * 100)
    assert dco_sweep.band_figures(*big_bottom)["band_step_pct"] == pytest.approx(150 / 550 * 100)


def test_band_figures_refuse_a_band_that_does_not_fall():
    with pytest.raises(SweepError):
        dco_sweep.band_figures(*band_map([(900, 1100), (950, 1150), (700, 900)]))


def test_drift_is_the_spread_over_the_lowest():
    assert dco_sweep.drift_pct([500e6, 520e6, 510e6]) == pytest.approx(4.0)
    assert dco_sweep.drift_pct([520e6, 500e6, 510e6]) == pytest.approx(4.0)
    for bad in ([500e6], [500e6, np.nan], [500e6, 0.0], []):
        with pytest.raises(SweepError):
            dco_sweep.drift_pct(bad)


def test_codes_and_header_values(tmp_path):
    levels = dco_sweep.levels(19, 645)
    assert [levels[f"band{bit}"] for bit in range(4, -1, -1)] == [1, 0, 0, 1, 1]
    assert sum(levels[f"fine{bit}"] << bit for bit in range(10)) == 645
    assert levels["n_sel1"] == levels["n_sel0"] == 1 and levels["gate_en"] == 0
    with pytest.raises(SweepError):
        dco_sweep.levels(32, 0)

    header = tmp_path / "corner.spice"
    header.write_text("* corner\n.temp -40\n.param vdd=1.89\n")
    assert dco_sweep.header_value(header, "vdd") == pytest.approx(1.89)
    assert dco_sweep.header_value(header, "temp") == pytest.approx(-40)
    header.write_text("* corner without a supply\n.temp 27\n")
    with pytest.raises(SweepError):
        dco_sweep.header_value(header, "vdd")


# ------------------------------------------------------------------------------
# Ring frequency from all four phases
# ------------------------------------------------------------------------------
def quadrature(frequency, cycles, vdd=1.8, step=10e-12, skew=0.0):
    """Four phases of a ring, ph0 first, with ph90 SKEW seconds late."""
    time = np.arange(0.0, cycles / frequency, step)
    delays = np.array([0.0, 0.25 / frequency + skew, 0.5 / frequency, 0.75 / frequency])
    waves = [vdd / 2 * (1.0 - np.cos(2 * np.pi * frequency * (time - delay))) for delay in delays]
    return time, np.column_stack(waves)


def whole_trains(time, waves, start):
    """Number of edge trains with a whole cycle after START."""
    return sum(np.count_nonzero(train >= start) >= 2
               for train in dco_sweep.ring_edges(time, waves, 1.8))


# 6 cycles leave every train a whole cycle after the settling edge at 3.25,
# and 4.55 cycles leave the 1.3 cycles of a run, in which exactly four do
@pytest.mark.parametrize("cycles, trains", [(6, 8), (4.55, 4)])
@pytest.mark.parametrize("frequency", [800e6, 450e6])
def test_ring_frequency_from_one_cycle_of_every_phase(frequency, cycles, trains):
    time, waves = quadrature(frequency, cycles, skew=30e-12)
    start = dco_sweep.settled_start(time, waves[:, 0], 1.8, 3)
    assert start == pytest.approx(3.25 / frequency, rel=1e-3)
    assert whole_trains(time, waves, start - 1e-15) == trains
    found = dco_sweep.ring_frequency_of(time, waves, 1.8, start - 1e-15)
    assert found == pytest.approx(frequency, rel=2e-4)


def test_ring_edges_split_phases_and_directions():
    time, waves = quadrature(800e6, 4)
    trains = dco_sweep.ring_edges(time, waves, 1.8)
    assert len(trains) == 8
    # ph0 rises a quarter cycle in, ph90 a quarter cycle later, ph0 falls half a cycle after rising
    assert trains[0][0] == pytest.approx(0.25 / 800e6, rel=1e-3)
    assert trains[2][0] == pytest.approx(0.5 / 800e6, rel=1e-3)
    assert trains[1][0] == pytest.approx(0.75 / 800e6, rel=1e-3)


def test_ring_frequency_refuses_a_short_or_stopped_ring():
    time, waves = quadrature(800e6, 6)
    with pytest.raises(SweepError):
        dco_sweep.ring_frequency_of(time, waves, 1.8, 5.4 / 800e6)
    stopped = waves.copy()
    stopped[:, 2] = 0.9
    with pytest.raises(SweepError):
        dco_sweep.ring_frequency_of(time, stopped, 1.8, 0.0)
    with pytest.raises(SweepError):
        dco_sweep.settled_start(time, waves[:, 0], 1.8, 6)
    with pytest.raises(SweepError):
        dco_sweep.ring_edges(time, waves[:-1], 1.8)


# 1.1 cycles after the settling edge hold a whole cycle of two trains, and
# 1.3 cycles with ph90 a tenth of a cycle late hold one of three
@pytest.mark.parametrize("cycles, skew, trains", [(4.35, 0.0, 2), (4.55, 0.1, 3)])
def test_ring_frequency_refuses_fewer_than_four_whole_trains(cycles, skew, trains):
    time, waves = quadrature(800e6, cycles, skew=skew / 800e6)
    start = dco_sweep.settled_start(time, waves[:, 0], 1.8, 3) - 1e-15
    assert whole_trains(time, waves, start) == trains
    with pytest.raises(SweepError):
        dco_sweep.ring_frequency_of(time, waves, 1.8, start)


# ------------------------------------------------------------------------------
# Preset search
# ------------------------------------------------------------------------------
def _fake_ring(band, fine):
    """A ring whose bands fall 5 % each from 1.2 GHz and tune 40 % up over the code.

    The fine curve winds about the line between its ends, which it meets at
    both ends and at the middle code.
    """
    share = fine / (dco_sweep.CODES - 1)
    return 1.2e9 / 1.05 ** band * (0.7 + 0.4 * (share + 0.1 * np.sin(2 * np.pi * share)))


# The bisection at mid code and a full map both land on band 6 for 800 MHz,
# though bands 1 to 10 all reach it
PRESET_BAND = 6


def test_fake_ring_chooses_band_6_from_a_full_map():
    low = np.array([_fake_ring(band, 0) for band in range(dco_sweep.BANDS)])
    high = np.array([_fake_ring(band, dco_sweep.CODES - 1) for band in range(dco_sweep.BANDS)])
    assert dco_sweep.lock_codes(low, high, 800 * MHZ) == PRESET_BAND
    assert np.count_nonzero((low <= 800 * MHZ) & (high >= 800 * MHZ)) == 10


def _fake_frequencies(header, netlists, folder, jobs, ic=None):
    return np.array([_fake_ring(band, fine) for band, fine, *_ in jobs])


def test_preset_without_the_curve_takes_the_line_between_the_ends(monkeypatch):
    monkeypatch.setattr(dco_sweep, "ring_frequencies", _fake_frequencies)

    def no_curve(*args, **kwargs):
        raise AssertionError("the inner curve was run")

    monkeypatch.setattr(dco_sweep, "fine_curve", no_curve)
    band, fine, kdco, low, high, (codes, curve) = dco_sweep.preset_for(
        "header", [], "folder", 800 * MHZ, curve=False)
    assert codes == [0, dco_sweep.CODES - 1] and curve == [low, high]
    assert low <= 800 * MHZ <= high
    assert fine == round((800 * MHZ - low) / (high - low) * (dco_sweep.CODES - 1))
    assert kdco == pytest.approx((high - low) / (dco_sweep.CODES - 1))

    assert band == PRESET_BAND
    ends = [_fake_ring(PRESET_BAND, 0), _fake_ring(PRESET_BAND, dco_sweep.CODES - 1)]
    assert [low, high] == ends
    assert fine == round(np.interp(800 * MHZ, ends, codes))


def test_preset_with_the_curve_runs_its_inner_points(monkeypatch):
    monkeypatch.setattr(dco_sweep, "ring_frequencies", _fake_frequencies)
    asked = []

    def inner(header, netlists, folder, band, codes, low, high, ic=None):
        asked.extend(codes)
        return [_fake_ring(band, code) for code in codes]

    monkeypatch.setattr(dco_sweep, "fine_curve", inner)
    band, fine, kdco, low, high, (codes, curve) = dco_sweep.preset_for(
        "header", [], "folder", 800 * MHZ)
    assert asked == [256, 512, 768] and codes == [0, 256, 512, 768, dco_sweep.CODES - 1]
    assert curve[0] == low and curve[-1] == high

    # the inner points move the code 11 codes off the line between the ends
    assert band == PRESET_BAND
    known = [_fake_ring(PRESET_BAND, code) for code in codes]
    assert curve == known
    expected = np.interp(800 * MHZ, known, codes)
    line = np.interp(800 * MHZ, [known[0], known[-1]], [codes[0], codes[-1]])
    assert fine == round(expected) and abs(fine - line) > 10
    assert kdco == pytest.approx(np.interp(expected, codes, np.gradient(known, codes)))


# ------------------------------------------------------------------------------
# Runs off their guess
# ------------------------------------------------------------------------------
STATE = {"xring.ph0": 0.0, "xring.ph90": 0.0, "xring.ph180": 1.8, "xring.ph270": 1.8}


def fake_spice(monkeypatch, ring, held=None, lag=0.45):
    """ngspice stand-in: each run writes the phases of RING(band, fine) in Hz.

    ph0 first rises LAG cycles in, and the phases in HELD (column, level)
    stay at their level. Returns the (band, fine, step, stop) of every run,
    a list a session.
    """
    sessions = []

    def run(deck, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        runs = []
        for block in deck.split(".control")[1].split("destroy all")[:-1]:
            levels = {pin: float(value) > 0
                      for pin, value in re.findall(r"alter vctl_(\w+) dc=(\S+)", block)}
            band = sum(levels[f"band{bit}"] << bit for bit in range(5))
            fine = sum(levels[f"fine{bit}"] << bit for bit in range(10))
            step, stop = map(float, re.search(r"^tran (\S+) (\S+)", block, re.M).groups())
            probes = re.search(r"^wrdata \S+ (.*)$", block, re.M).group(1).split()
            runs.append((band, fine, step, stop))

            time = np.arange(0.0, stop, step)
            phases = np.arange(4) / 4
            waves = 0.9 * (1 + np.sin(2 * np.pi * (ring(band, fine) * time[:, None] - lag
                                                   - phases)))
            for column, level in (held or {}).items():
                waves[:, column] = level
            data = np.zeros((time.size, 1 + len(probes)))
            data[:, 0], data[:, 1:5] = time, waves
            np.savetxt(folder / f"run{len(runs) - 1}.dat", data)
        sessions.append(runs)
        return ""

    monkeypatch.setattr(dco_sweep.spice, "run", run)
    return sessions


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "corner.spice"
    path.write_text("* corner\n.temp 27\n.param vdd=1.8\n")
    return path


def test_run_within_its_guess_runs_once(monkeypatch, header, tmp_path):
    sessions = fake_spice(monkeypatch, lambda band, fine: 800e6)
    found = dco_sweep.ring_frequency(header, [], tmp_path / "runs", 7, 1023, guess=770e6,
                                     ic=STATE)
    assert found == pytest.approx(800e6, rel=1e-4)
    step, stop = dco_sweep.plan_window(770e6, dco_sweep.GUESS_SPREAD, 1.5)
    assert sessions == [[(7, 1023, pytest.approx(step, rel=1e-4), pytest.approx(stop, rel=1e-4))]]


# a guess 20 % low outruns its time step, one 20 % high stops before a whole cycle
@pytest.mark.parametrize("guess", [640e6, 960e6])
def test_run_off_its_guess_runs_again_from_what_it_measured(monkeypatch, header, tmp_path,
                                                            guess):
    sessions = fake_spice(monkeypatch, lambda band, fine: 800e6)
    found = dco_sweep.ring_frequency(header, [], tmp_path / "runs", 7, 1023, guess=guess,
                                     ic=STATE)
    assert found == pytest.approx(800e6, rel=1e-4)
    assert len(sessions) == 2 and len(sessions[1]) == 1
    window = dco_sweep.plan_window(800e6, dco_sweep.RERUN_SPREAD, 1.5)
    assert sessions[1][0][2:] == pytest.approx(window, rel=1e-3)


def test_runs_off_their_guess_share_one_more_session(monkeypatch, header, tmp_path):
    sessions = fake_spice(monkeypatch, lambda band, fine: 1.2e9 / (1 + 0.05 * band))
    jobs = [(band, 512, 1.2e9 / (1 + 0.05 * band) * scale, None, None)
            for band, scale in ((3, 0.8), (4, 1.0), (5, 1.2))]
    found = dco_sweep.ring_frequencies(header, [], tmp_path / "runs", jobs, ic=STATE)
    assert found == pytest.approx(1.2e9 / (1 + 0.05 * np.array([3, 4, 5])), rel=1e-4)
    assert [[run[:2] for run in runs] for runs in sessions] == [[(3, 512), (4, 512), (5, 512)],
                                                                 [(3, 512), (5, 512)]]


@pytest.mark.parametrize("held", [
    {0: 0.0, 1: 0.0, 2: 1.8, 3: 1.8},     # stopped in the clamp state
    {2: 0.9},                             # ph180 latched at mid supply
])
def test_ring_that_cannot_be_measured_fails_after_its_reruns(monkeypatch, header, tmp_path,
                                                             held):
    sessions = fake_spice(monkeypatch, lambda band, fine: 800e6, held)
    with pytest.raises(SweepError, match="band 7, fine 1023"):
        dco_sweep.ring_frequency(header, [], tmp_path / "runs", 7, 1023, guess=800e6, ic=STATE)
    assert len(sessions) == 1 + dco_sweep.RERUNS


def test_band_map_takes_bands_off_the_line_between_its_ends(monkeypatch, header, tmp_path):
    # the middle bands run up to 25 % fast of f0 / (1 + s k) and the upper ones as slow
    def ring(band, fine):
        line = 1.2e9 / (1 + 0.05 * band) * (0.7 + 0.4 * fine / (dco_sweep.CODES - 1))
        return line * (1 + 0.25 * np.sin(2 * np.pi * band / (dco_sweep.BANDS - 1)))

    sessions = fake_spice(monkeypatch, ring)
    # one worker, so that every session runs in this process and is recorded
    monkeypatch.setattr(dco_sweep, "WORKERS", 1)
    low, high = dco_sweep.band_map(header, [], tmp_path / "map")
    bands = np.arange(dco_sweep.BANDS)
    assert low == pytest.approx(ring(bands, 0), rel=1e-4)
    assert high == pytest.approx(ring(bands, dco_sweep.CODES - 1), rel=1e-4)

    # ends, bands and one rerun of the bands off their guess
    assert len(sessions) == 3
    share = 1 + 0.25 * np.sin(2 * np.pi * bands / (dco_sweep.BANDS - 1))
    again = {band for band, _, _, _ in sessions[2]}
    assert {band for band in bands if share[band] > 1.08} <= again
    assert all(abs(share[band] - 1) > 0.08 for band in again)


@pytest.mark.parametrize("count, sizes", [(4, [4]), (10, [10]), (20, [20]), (21, [11, 10]),
                                          (60, [20, 20, 20]), (200, [67, 67, 66])])
def test_batches_split_into_sessions_of_at_most_twenty_runs_on_three_workers(count, sizes):
    chunks = dco_sweep.session_chunks(count, workers=3)
    assert [chunk.size for chunk in chunks] == sizes
    assert np.concatenate(chunks).tolist() == list(range(count))


@pytest.mark.parametrize("skew", [0.0, 0.25, -0.25])
@pytest.mark.parametrize("target_mhz", [300, 500, 640, 800, 1000, 1300, 2000])
def test_band_search_finds_the_highest_band_whose_mid_code_reaches(skew, target_mhz):
    # bands off the capacitance guess by up to SKEW, still falling with the band
    def ring(band):
        return _fake_ring(band, dco_sweep.CODES // 2) * (1 + skew * band / dco_sweep.BANDS)

    batches = []

    def run(bands):
        batches.append(list(bands))
        return [ring(band) for band in bands]

    target = target_mhz * MHZ
    reaching = [band for band in range(dco_sweep.BANDS) if ring(band) >= target]
    assert dco_sweep.search_band(run, target) == (max(reaching) if reaching else 0)
    assert all(len(set(batch)) == len(batch) for batch in batches)
    assert len(batches) <= 4


@pytest.mark.parametrize("target_mhz", [400, 640, 800, 900])
def test_band_search_on_the_capacitance_law_takes_two_batches(target_mhz):
    batches = []

    def run(bands):
        batches.append(list(bands))
        return [0.93 * dco_sweep._guess(band, dco_sweep.CODES // 2) for band in bands]

    target = target_mhz * MHZ
    found = dco_sweep.search_band(run, target)
    assert 0.93 * dco_sweep._guess(found, dco_sweep.CODES // 2) >= target
    assert 0.93 * dco_sweep._guess(found + 1, dco_sweep.CODES // 2) < target
    assert len(batches) == 2
