import importlib.util
from pathlib import Path

import numpy as np
import pytest

from walkphase.dcsolve import QUADRATURE
from walkphase.rawfile import RawFileError
from tests.rawwrite import write_raw

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("steps", ROOT / "benches" / "steps.py")
steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steps)

VDD = 1.8


def record(path, states, level=0.5, drop=None):
    """A steps run with the divider in states[k] during the k-th hold."""
    time = np.arange(0, (steps.EDGES + 1.5) * steps.HOLD, 0.1e-9)
    hold = np.minimum((time / steps.HOLD).astype(int), steps.EDGES)
    tck = np.where(hold % 2 == 1, VDD, 0.0)
    codes = np.array([steps.CODES[min(index // steps.EDGES_PER_CODE, len(steps.CODES) - 1)] for index in hold])
    signs = np.array([QUADRATURE[states[index]] for index in hold], dtype=float)
    i_level = signs[:, 0] * level
    q_level = signs[:, 1] * level
    if drop is not None:
        i_level[hold == drop] = 0.05
    columns = {"time": time, "v(tck)": tck,
               "v(xdut.i_p)": VDD - 0.1 + i_level / 2, "v(xdut.i_n)": VDD - 0.1 - i_level / 2,
               "v(xdut.q_p)": VDD - 0.1 + q_level / 2, "v(xdut.q_n)": VDD - 0.1 - q_level / 2}
    for bit, pin in enumerate(steps.CODE_PINS):
        columns[f"v({pin})"] = np.where((codes >> (5 - bit)) & 1, VDD, 0.0)
    write_raw(path / "steps.raw", columns)


def run(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    steps.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return int(lines["missed_states"])


def test_a_divider_that_advances_every_edge_misses_none(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.EDGES + 1)])
    assert run(tmp_path, monkeypatch, capsys) == 0


def test_a_step_back_counts_both_edges_around_it(tmp_path, monkeypatch, capsys):
    states = [(1 + k) % 4 for k in range(steps.EDGES + 1)]
    states[7:] = [(state - 2) % 4 for state in states[7:]]
    record(tmp_path, states)
    assert run(tmp_path, monkeypatch, capsys) == 1


def test_an_undecided_reading_misses_both_edges_beside_it(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.EDGES + 1)], drop=10)
    assert run(tmp_path, monkeypatch, capsys) == 2


def test_a_missing_signal_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.EDGES + 1)])
    text = (tmp_path / "steps.raw").read_bytes().replace(b"v(xdut.q_n)", b"v(xdut.q_x)")
    (tmp_path / "steps.raw").write_bytes(text)
    with pytest.raises(steps.BenchError):
        run(tmp_path, monkeypatch, capsys)


def test_a_truncated_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.EDGES + 1)])
    raw = tmp_path / "steps.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    with pytest.raises(RawFileError):
        run(tmp_path, monkeypatch, capsys)
