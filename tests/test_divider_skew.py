import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.rawwrite import write_raw

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("divider_skew", ROOT / "benches" / "divider_skew.py")
divider_skew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider_skew)

LO = 1.6e9
CARRIER = LO / 2
VDD = 1.8


def record(path, q_lag_deg, drop=None):
    time = np.arange(0, 20e-9, 5e-12)
    clock = 0.3 * np.sin(2 * np.pi * LO * time)
    i_wave = 0.35 * np.sin(2 * np.pi * CARRIER * time - np.radians(60))
    q_wave = 0.35 * np.sin(2 * np.pi * CARRIER * time - np.radians(60 + q_lag_deg))
    columns = {
        "time": time,
        "v(clk_p)": VDD - 0.6 + clock, "v(clk_n)": VDD - 0.6 - clock,
        "v(i_p)": VDD - 0.3 + i_wave, "v(i_n)": VDD - 0.3 - i_wave,
        "v(q_p)": VDD - 0.3 + q_wave, "v(q_n)": VDD - 0.3 - q_wave,
    }
    if drop is not None:
        del columns[drop]
    raw = path / "divider_skew.raw"
    write_raw(raw, columns)
    return raw


def test_a_known_skew_is_read_back(tmp_path):
    assert divider_skew.skew(record(tmp_path, 90.37)) == pytest.approx(0.37, abs=0.01)


def test_a_skew_either_way_is_a_magnitude(tmp_path):
    assert divider_skew.skew(record(tmp_path, 89.85)) == pytest.approx(0.15, abs=0.01)


def test_q_leading_i_fails(tmp_path):
    with pytest.raises(divider_skew.QuadratureError):
        divider_skew.skew(record(tmp_path, -90))


def test_a_missing_signal_fails(tmp_path):
    with pytest.raises(divider_skew.BenchError):
        divider_skew.skew(record(tmp_path, 90, drop="v(q_n)"))


def test_a_run_that_fails_exits_non_zero(tmp_path):
    record(tmp_path, 90, drop="v(clk_n)")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "divider_skew.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "skew_deg" not in result.stdout
