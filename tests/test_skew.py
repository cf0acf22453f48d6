import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from modrin import skew  # noqa: E402
from modrin.charge import MeasurementError  # noqa: E402
from test_linearity import write_record  # noqa: E402
from post_script import run_post  # noqa: E402

SCRIPT = ROOT / "python" / "modrin" / "skew.py"

PERIOD = 25e-9
FIRST_EDGE = 15e-9
WIDTH = 500e-12


# SYNTHETIC RECORDS
def skew_record(path, delay=50e-12, edge=50e-12, cycles=24, extra=None, dn_widths=None):
    """Write a skew record with extra charge (C) added in each cycle after both pulses."""
    up_pulses, dn_pulses, spikes = [], [], []
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * PERIOD
        dn_width = WIDTH if dn_widths is None else dn_widths[cycle]
        up_pulses.append((rise, rise + WIDTH))
        dn_pulses.append((rise + delay, rise + delay + dn_width))
        if extra is not None:
            spikes.append((rise + max(WIDTH, delay + dn_width) + 200e-12, extra[cycle]))
    write_record(path, up_pulses, dn_pulses, FIRST_EDGE + cycles * PERIOD, spikes=spikes, edge=edge)


# MEAN OVER UNEQUAL CYCLES
@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
@pytest.mark.parametrize(
    "delay, edge, sign",
    [(100e-12, 50e-12, 1), (-100e-12, 200e-12, -1)],
    ids=["up_first", "dn_first"],
)
def test_mean_over_unequal_cycles(tmp_path, delay, edge, sign, order):
    settling = [400.0] * 8
    measured = list(sign * np.linspace(-8.0, 12.0, 16)[::order])  # mean 2 times sign, largest 12
    record = tmp_path / "skew.txt"
    skew_record(record, delay=delay, edge=edge, extra=np.array(settling + measured) * 1e-15)
    qnet_fc, qnet_signed_fc, cycles = skew.measure(record)
    assert qnet_fc == pytest.approx(2.0, abs=0.005)
    assert qnet_signed_fc == pytest.approx(2.0 * sign, abs=0.005)
    assert cycles[0]["charge"] == pytest.approx(400e-15, abs=1e-18)


# PULSES
def test_unmatched_cycle_fails(tmp_path):
    dn_widths = [WIDTH] * 24
    dn_widths[12] = WIDTH + 60e-12
    record = tmp_path / "skew.txt"
    skew_record(record, dn_widths=dn_widths)
    with pytest.raises(MeasurementError, match="cycle 12 has UP 0.5000 ns and DN 0.5600 ns wide, more than 50 ps"):
        skew.measure(record)


def test_short_record_fails(tmp_path):
    record = tmp_path / "skew.txt"
    skew_record(record, cycles=22)
    with pytest.raises(MeasurementError, match="the record holds 22 whole cycles, expected at least 24"):
        skew.measure(record)


# COMMAND LINE
def run_script(*arguments, run_folder=None):
    return run_post(SCRIPT, *arguments, run_folder=run_folder)


def test_script_prints_figures(tmp_path):
    skew_record(tmp_path / "skew.txt", extra=np.full(24, -3e-15))
    result = run_script(run_folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "qnet_fc = 3.0000\nqnet_signed_fc = -3.0000\n"
    assert len((tmp_path / "skew_cycles.txt").read_text().splitlines()) == 25


def test_script_failure_is_one_line(tmp_path):
    result = run_script(tmp_path / "missing.txt", run_folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "missing.txt" in result.stderr
