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


TM_RISE = 2e-9
TM_FALL = (steps.ALL_EDGES + 1) * steps.HOLD + 2e-9

# the eleventh edge still steps, the power-down leaves the divider balanced until
# the twelfth hold, and the restart's first step lands in an arbitrary state
RESTART_STATES = [2, 2, 2, 0, 1, 2, 3]
RESTART_CODES = [0, 0, 0, 0, 0, 0, 1]
CLOCK_LEVEL = 0.4
CLOCK_COMMON = 1.2


def clock_columns(time, start_tau, release_tau, common_shift=0.0):
    """A test clock that builds up after the rise of tm, toggles with step and decays after the fall."""
    first_toggle = (steps.RELEASE_EDGES + 1) * steps.HOLD
    sign = np.where(time < first_toggle, -1.0,
                    np.where(((time - first_toggle) // steps.HOLD) % 2 == 0, 1.0, -1.0))
    build = 1 - np.exp(-np.clip(time - TM_RISE, 0, None) / start_tau)
    decay = np.exp(-np.clip(time - TM_FALL, 0, None) / release_tau)
    clock = np.where(time < TM_RISE, 0.0, sign * CLOCK_LEVEL * build * decay)
    common = CLOCK_COMMON + np.where((time > TM_RISE) & (time < TM_FALL), -0.02, 0.0) + \
        np.where(time > TM_FALL, common_shift, 0.0)
    tm = np.where((time > TM_RISE) & (time < TM_FALL), VDD, 0.0)
    return {"v(tm)": tm, "v(xdut.xcore.clk_p)": common + clock / 2, "v(xdut.xcore.clk_n)": common - clock / 2}


def record(path, states, level=0.5, drop=None, sequencer_states=None, sequencer_codes=None,
           start_tau=1e-9, release_tau=1e-9, common_shift=0.0, restart_states=None, restart_codes=None):
    """A steps run with the direct divider in states[k] during the k-th hold.

    The sequencer's divider holds through the two release edges and then
    advances one state a hold, unless sequencer_states gives its own walk,
    and after the power-down it follows restart_states.
    """
    time = np.arange(0, max((steps.DIRECT_EDGES + 1.5) * steps.HOLD, TM_FALL + 31e-9), 0.1e-9)
    hold = np.minimum((time / steps.HOLD).astype(int), steps.DIRECT_EDGES)
    step = np.where(hold % 2 == 1, VDD, 0.0)
    codes = np.array([steps.DIRECT_CODES[min(index // steps.EDGES_PER_CODE, len(steps.DIRECT_CODES) - 1)]
                      for index in hold])
    columns = {"time": time, "v(step)": step}
    columns.update(divider_columns("xdirect", [states[index] for index in hold], level,
                                   hold == drop if drop is not None else None))
    for bit, net in enumerate(steps.DIRECT_CODE_NETS):
        columns[net] = np.where((codes >> (5 - bit)) & 1, VDD, 0.0)

    if sequencer_states is None:
        sequencer_states = [3] * (steps.RELEASE_EDGES + 1) + [k % 4 for k in range(steps.SEQUENCER_STEPS)]
    if sequencer_codes is None:
        sequencer_codes = [max(k - steps.RELEASE_EDGES, 0) // 4 for k in range(steps.SEQUENCER_EDGES + 1)]
    restart_states = RESTART_STATES if restart_states is None else restart_states
    restart_codes = RESTART_CODES if restart_codes is None else restart_codes
    walk = [*sequencer_states, 0, *restart_states]
    walk_codes = [*sequencer_codes, 42, *restart_codes]
    tick = np.minimum((time / steps.HOLD).astype(int), steps.ALL_EDGES)
    phase = (time / steps.HOLD) % 1
    columns["v(tck)"] = np.where((phase < 0.5) & (time >= steps.HOLD) &
                                 (time < (steps.ALL_EDGES + 0.5) * steps.HOLD), VDD, 0.0)
    columns.update(divider_columns("xdut.xcore", [walk[index] for index in tick], level,
                                   tick == steps.SEQUENCER_EDGES + 1))
    sequence = np.array([walk_codes[index] for index in tick])
    power_down = (time > steps.POWER_DOWN[0]) & (time < steps.POWER_DOWN[1])
    columns["v(pd)"] = np.where(power_down, VDD, 0.0)
    for bit, net in enumerate(steps.SEQUENCER_CODE_NETS):
        columns[net] = np.where((sequence >> (5 - bit)) & 1, VDD, 0.0)
    columns.update(clock_columns(time, start_tau, release_tau, common_shift))
    write_raw(path / "steps.raw", columns)


def divider_columns(path, states, level, dropped=None):
    signs = np.array([QUADRATURE[state] for state in states], dtype=float)
    i_level = signs[:, 0] * level
    q_level = signs[:, 1] * level
    if dropped is not None:
        i_level[dropped] = 0.05
    return {f"v({path}.i_p)": VDD - 0.1 + i_level / 2, f"v({path}.i_n)": VDD - 0.1 - i_level / 2,
            f"v({path}.q_p)": VDD - 0.1 + q_level / 2, f"v({path}.q_n)": VDD - 0.1 - q_level / 2}


def run(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    steps.main(["direct"])
    steps.main(["sequencer"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(lines["step_missed_states"]) <= int(lines["sequencer_missed_states"])
    return int(lines["missed_states"]) + int(lines["sequencer_missed_states"])


def test_a_divider_that_advances_every_edge_misses_none(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)])
    assert run(tmp_path, monkeypatch, capsys) == 0


def test_a_step_back_counts_both_edges_around_it(tmp_path, monkeypatch, capsys):
    states = [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)]
    states[7:] = [(state - 2) % 4 for state in states[7:]]
    record(tmp_path, states)
    assert run(tmp_path, monkeypatch, capsys) == 1


def test_an_undecided_reading_misses_both_edges_beside_it(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], drop=10)
    assert run(tmp_path, monkeypatch, capsys) == 2


def test_a_missing_signal_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)])
    text = (tmp_path / "steps.raw").read_bytes().replace(b"v(xdirect.q_n)", b"v(xdirect.q_x)")
    (tmp_path / "steps.raw").write_bytes(text)
    with pytest.raises(steps.BenchError):
        run(tmp_path, monkeypatch, capsys)


def test_a_truncated_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)])
    raw = tmp_path / "steps.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    with pytest.raises(RawFileError):
        run(tmp_path, monkeypatch, capsys)


def test_a_sequencer_that_steps_on_a_release_edge_misses_both(tmp_path, monkeypatch, capsys):
    walk = [3, 3] + [k % 4 for k in range(steps.SEQUENCER_STEPS + 1)]
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], sequencer_states=walk)
    assert run(tmp_path, monkeypatch, capsys) == 1


def test_a_sequencer_code_out_of_order_fails(tmp_path, monkeypatch, capsys):
    codes = [max(k - steps.RELEASE_EDGES, 0) // 4 for k in range(steps.SEQUENCER_EDGES + 1)]
    codes[6] = 0
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], sequencer_codes=codes)
    with pytest.raises(steps.BenchError):
        run(tmp_path, monkeypatch, capsys)


def test_a_miss_on_a_release_edge_is_not_a_step_miss(tmp_path, monkeypatch, capsys):
    walk = [3, 3, 0] + [(1 + k) % 4 for k in range(steps.SEQUENCER_STEPS)]
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], sequencer_states=walk)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    steps.main(["sequencer"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (lines["sequencer_missed_states"], lines["step_missed_states"]) == ("1", "0")


def test_an_unknown_part_fails():
    with pytest.raises(steps.BenchError):
        steps.main(["both"])


def figures(path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    steps.main(["sequencer"])
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_test_clock_times_follow_their_time_constants(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], start_tau=3e-9, release_tau=1e-9)
    lines = figures(tmp_path, monkeypatch, capsys)
    # a tenth of the level is left after ln(10) time constants
    assert float(lines["test_clock_start_ns"]) == pytest.approx(3 * np.log(10), abs=0.15)
    assert float(lines["test_clock_release_ns"]) == pytest.approx(1 * np.log(10), abs=0.15)


def test_a_clock_common_mode_that_does_not_return_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], common_shift=0.1)
    with pytest.raises(steps.BenchError, match="common mode"):
        figures(tmp_path, monkeypatch, capsys)


def test_a_slow_clock_reads_long(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], start_tau=20e-9)
    lines = figures(tmp_path, monkeypatch, capsys)
    assert float(lines["test_clock_start_ns"]) > 30


def test_a_clean_restart_misses_none(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)])
    assert figures(tmp_path, monkeypatch, capsys)["restart_missed_states"] == "0"


def test_a_restart_that_stalls_on_one_step_misses_it(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], restart_states=[2, 2, 2, 0, 1, 1, 2])
    assert figures(tmp_path, monkeypatch, capsys)["restart_missed_states"] == "1"


def test_a_sequencer_that_counts_through_the_power_down_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, [(1 + k) % 4 for k in range(steps.DIRECT_EDGES + 1)], restart_codes=[2, 2, 2, 2, 3, 3, 3])
    with pytest.raises(steps.BenchError, match="after the power-down"):
        figures(tmp_path, monkeypatch, capsys)
