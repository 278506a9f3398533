# ==============================================================================
# test_dco_bench.py   Lock code, drift points and supply pushing of the dco bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import dco  # noqa: E402
import dco_sweep  # noqa: E402
from dco_sweep import SweepError  # noqa: E402

CODES = dco_sweep.CODES


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------
def test_pushing_of_a_known_rise():
    # 800 to 840 MHz over 180 mV is 5 % over 1.8 steps of 100 mV
    assert dco.pushing_pct([800e6, 840e6, 801e6, 835e6]) == pytest.approx(5.0 / 1.8, rel=1e-9)


def test_pushing_keeps_its_sign():
    assert dco.pushing_pct([840e6, 800e6, 801e6, 835e6]) == pytest.approx(
        (800 / 840 - 1) * 100 / 1.8, rel=1e-9)


def test_pushing_reads_only_the_cold_pair():
    # the hot points move twice as far and must not enter
    assert dco.pushing_pct([800e6, 808e6, 700e6, 900e6]) == pytest.approx(1.0 / 1.8, rel=1e-9)


@pytest.mark.parametrize("drift", [[800e6, np.nan, 1, 1], [0.0, 800e6, 1, 1], [-8e8, 8e8, 1, 1],
                                   [800e6, np.inf, 1, 1]])
def test_pushing_refuses_garbled_frequencies(drift):
    with pytest.raises(SweepError):
        dco.pushing_pct(drift)


def test_pushing_refuses_a_short_list():
    with pytest.raises((SweepError, IndexError)):
        dco.pushing_pct([800e6])


# ------------------------------------------------------------------------------
# Lock code and drift points on a fake ring
# ------------------------------------------------------------------------------
BANDS = 4
BOTTOM = np.array([900e6, 700e6, 560e6, 420e6])
RANGE = 0.5


def fake_frequency(band, fine, temp=None, vdd=None):
    """A bowed fine curve: a quarter of the range below the line at mid code."""
    share = fine / (CODES - 1)
    frequency = BOTTOM[band] * (1.0 + RANGE * (share - 0.5 * share * (1.0 - share)))
    if vdd is not None:
        frequency *= 1.0 + 0.3 * (vdd - 1.8)
    if temp is not None:
        frequency *= 1.0 - 1e-4 * (temp - 27)
    return frequency


def fake_batch(calls):
    def ring_frequencies(header, netlists, folder, jobs, ic=None):
        calls.append(list(jobs))
        return np.array([fake_frequency(band, fine, temp, vdd)
                         for band, fine, _, temp, vdd in jobs])
    return ring_frequencies


def three_point_code(band, target):
    """Fine code for TARGET on the line through the fake curve at 0, 512 and 1023."""
    codes = [0, CODES // 2, CODES - 1]
    return float(np.interp(target, [fake_frequency(band, code) for code in codes], codes))


def test_drift_runs_sit_at_the_lock_code_of_the_bowed_curve(monkeypatch):
    calls = []
    monkeypatch.setattr(dco_sweep, "ring_frequencies", fake_batch(calls))
    low = np.array([fake_frequency(band, 0) for band in range(BANDS)])
    high = np.array([fake_frequency(band, CODES - 1) for band in range(BANDS)])

    results = dco.lock_and_drift("header", [], Path("unused"), low, high, None)

    assert len(calls) == 2
    drift_jobs = calls[1]
    for name, target in dco.TARGETS.items():
        band = dco_sweep.lock_codes(low, high, target)
        straight = dco.straight_code(low, high, target)[1]
        codes = {fine for job_band, fine, guess, _, _ in drift_jobs
                 if job_band == band and guess == target}
        assert len(codes) == 1
        code = codes.pop()
        assert code == round(three_point_code(band, target))
        assert abs(code - straight) > 40

        margin, drift, pushing = results[name]
        assert margin == pytest.approx(min(code, CODES - 1 - code) / CODES * 100, abs=0.1)
        assert pushing == pytest.approx((1.0 + 0.3 * 0.09) / (1.0 - 0.3 * 0.09) * 100 / 1.8
                                        - 100 / 1.8, rel=1e-6)
        assert drift > 0
