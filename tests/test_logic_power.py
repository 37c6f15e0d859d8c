import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_power  # noqa: E402

VDD = 1.2
PERIOD = logic_power.PERIOD
RELEASE = logic_power.RELEASE_CLOCKS * PERIOD
EDGE = 0.1e-9


def levels(time, changes, start):
    """A logic waveform from (time, level) changes, with linear edges."""
    wave = np.full(time.shape, float(start))
    for when, level in changes:
        wave = np.where(time >= when, wave + (level - wave) * np.clip((time - when) / EDGE, 0, 1), wave)
    return VDD * wave


def write_run(folder, pattern, dout_lag=0, ready_clock=66):
    time = np.arange(0, RELEASE + len(pattern) * PERIOD, 0.05e-9)
    q_changes = [(RELEASE + (k + 0.5) * PERIOD + logic_power.Q_DELAY, bit) for k, bit in enumerate(pattern)]
    dout_changes = [(RELEASE + (k + 1 + dout_lag) * PERIOD + 0.3e-9, bit) for k, bit in enumerate(pattern)]
    ready_at = RELEASE + (ready_clock - 0.5) * PERIOD + 0.4e-9
    columns = {
        "time": time,
        "v(clk)": VDD * (np.mod(time - PERIOD / 2, PERIOD) < PERIOD / 2),
        "v(q)": levels(time, q_changes, 0),
        "v(dout)": levels(time, dout_changes, 0),
        "v(ready)": levels(time, [(ready_at, 1)], 0),
    }
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / "logic_power.txt", table, fmt="%.8e", header="  ".join(columns), comments=" ")
    return ready_at


@pytest.fixture
def pattern():
    return logic_power.bits(logic_power.READY_CLOCKS + logic_power.SETTLE_CLOCKS + logic_power.WINDOW_CLOCKS)


def test_pattern_is_seeded_and_toggles(pattern):
    assert pattern == logic_power.bits(len(pattern))
    toggles = sum(a != b for a, b in zip(pattern, pattern[1:]))
    assert 0.3 * len(pattern) < toggles < 0.7 * len(pattern)


def test_logic_that_works_passes(tmp_path, pattern):
    ready_at = write_run(tmp_path, pattern)
    logic_power.check_function(tmp_path, VDD, pattern, ready_at)


def test_dout_a_clock_late_fails(tmp_path, pattern):
    ready_at = write_run(tmp_path, pattern, dout_lag=1)
    with pytest.raises(SystemExit, match="DOUT missed"):
        logic_power.check_function(tmp_path, VDD, pattern, ready_at)


@pytest.mark.parametrize("clock", [65, 67])
def test_ready_on_another_edge_fails(tmp_path, pattern, clock):
    ready_at = write_run(tmp_path, pattern, ready_clock=clock)
    with pytest.raises(SystemExit, match="READY rose"):
        logic_power.check_function(tmp_path, VDD, pattern, ready_at)


def test_missing_table_fails(tmp_path, pattern):
    with pytest.raises((SystemExit, OSError)):
        logic_power.check_function(tmp_path, VDD, pattern, RELEASE + 65.5 * PERIOD + 0.4e-9)


def test_garbled_table_fails(tmp_path, pattern):
    (tmp_path / "logic_power.txt").write_text(" time v(q)\n0 0\nnan 1\n")
    with pytest.raises(SystemExit):
        logic_power.check_function(tmp_path, VDD, pattern, RELEASE + 65.5 * PERIOD + 0.4e-9)


def test_supply_is_measured_apart_from_the_stand_ins(pattern):
    text = logic_power.deck("* header", VDD, pattern)
    assert "Xgate clk pd clkl vdd_logic 0 logic_clock" in text
    assert "vdd_logic 0 sd_ctrl" in text
    assert "Xq q q_src vdd_other 0" in text
    assert ".subckt logic_clock" in text
