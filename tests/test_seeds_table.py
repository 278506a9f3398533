# ==============================================================================
# test_seeds_table.py   Model bench figures over seeds
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import seeds_table                                    # noqa: E402
from seeds_table import SeedsError, read_log          # noqa: E402

LOG = """\
seed1_g_error_pct = 2.9
seed1_bandwidth_mhz = 4.00
seed1_relock_up_us = 0.559
seed1_relock_down_us = 0.449
seed2_g_error_pct = -6.3
seed2_bandwidth_mhz = 3.51
seed2_relock_up_us = 0.5
seed2_gains_step = 33 5 62 10
seed1_gates_up_us = 0.73 (error -19.4 ps)
seed1_gates_down_us = 0.81 (error 5.0 ps)
seed2_gates_up_us = 0.7 (error -0.0 ps)
seeds = 2
calibration_failures = 0
bandwidth_mhz = 3.51
"""


def test_known_log_by_seed():
    found, failed = read_log(LOG)
    assert failed == 0
    assert found == {1: dict(g_error_pct=2.9, bandwidth_mhz=4.0, relock_up_us=0.559,
                             relock_down_us=0.449, gates_us=0.81, gates_error_ps=19.4),
                     2: dict(g_error_pct=-6.3, bandwidth_mhz=3.51, relock_up_us=0.5,
                             gates_us=0.7, gates_error_ps=0.0)}
    assert str(found[2]["gates_error_ps"]) == "0.0"


def test_spread_in_either_order():
    found, _ = read_log(LOG)
    assert seeds_table.spread(found, "bandwidth_mhz") == "3.51 to 4"
    swapped = {1: found[2], 2: found[1]}
    assert seeds_table.spread(swapped, "bandwidth_mhz") == "3.51 to 4"
    assert seeds_table.spread(found, "peaking_db") == "none"


def test_table_rows_hold_the_failures_and_the_relock_of_both_signs():
    found, _ = read_log(LOG)
    text = seeds_table.table([("tt", found, 1)])
    assert "   * - tt\n     - 2\n     - 1\n     - -6.3 to 2.9\n     - 3.51 to 4\n" in text
    assert "     - 0.449 to 0.559\n" in text


@pytest.mark.parametrize("log", [
    "seed1_bandwidth_mhz = 4.0\n",
    "seeds = 1\nseed1_bandwidth_mhz = 4.0\n",
    "seeds = 1\ncalibration_failures = 0\nseed2_bandwidth_mhz = 4.0\n",
    "seeds = 1\ncalibration_failures = 0\nseed1_bandwidth_mhz = four\n",
    "seeds = 1\ncalibration_failures = 0\nseed1_bandwidth_mhz = nan\n",
    "seeds = 1\ncalibration_failures = 0\nseed3_gates_up_us = 0.7 (error 1 ps)\n",
])
def test_missing_or_garbled_logs_fail(log):
    with pytest.raises(SeedsError):
        read_log(log)


def test_a_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["seeds_table.py", str(tmp_path)])
    with pytest.raises(SeedsError):
        seeds_table.main()
