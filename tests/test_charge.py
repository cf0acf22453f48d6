import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from modrin import charge  # noqa: E402
from post_script import run_post  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "python" / "modrin" / "charge.py"

PERIOD = 25e-9
EDGE = 50e-12
WIDTH = 500e-12
LEAD = 1e-9
HIGH = 1.8
FULL_SCHEDULE = charge.SCHEDULE + ["matched"]  # the record ends inside this 49th cycle


# SYNTHETIC RECORDS
def pulse_times(kind, first_edge, cycle, lead=LEAD):
    nominal = first_edge + cycle * PERIOD
    fall = nominal + WIDTH
    up_rise = nominal - lead if kind == "up_leading" else nominal
    dn_rise = nominal - lead if kind == "dn_leading" else nominal
    return (up_rise, fall), (dn_rise, fall)


def pulse_knots(pulses):
    times, values = [], []
    for rise, fall in pulses:
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, HIGH, HIGH, 0.0]
    return np.array(times), np.array(values)


def locked_record(
    path,
    kinds=FULL_SCHEDULE,
    up_current=100e-6,
    dn_current=100e-6,
    injected=None,
    first_edge=3e-9,
    stop=None,
    swap=False,
    sign=1,
    seed=1,
    lead=LEAD,
):
    """Write a record as the locked deck does and return the charge of each cycle.

    Every corner of the piecewise-linear waveforms is a sample, so the
    expected charges are exact for the trapezoid rule.
    """
    up_pulses, dn_pulses, spikes = [], [], []
    expected = []
    for cycle, kind in enumerate(kinds):
        up, dn = pulse_times(kind, first_edge, cycle, lead)
        extra = 0.0 if injected is None else injected[cycle]
        if kind != "missing":
            up_pulses.append(up)
            dn_pulses.append(dn)
        spike_start = up[1] + 100e-12
        spikes.append((spike_start, extra))
        pump = 0.0 if kind == "missing" else up_current * (up[1] - up[0]) - dn_current * (dn[1] - dn[0])
        expected.append(sign * (pump + extra))
    if stop is None:
        stop = first_edge + (len(kinds) - 1) * PERIOD + 2e-9

    up_times, up_values = pulse_knots(up_pulses)
    dn_times, dn_values = pulse_knots(dn_pulses)
    spike_times = np.ravel([[start, start + 100e-12, start + 200e-12] for start, _ in spikes])
    spike_values = np.ravel([[0.0, extra / 100e-12, 0.0] for _, extra in spikes])

    # Non-uniform grid with the corners in it, and repeated breakpoints
    rng = np.random.default_rng(seed)
    fill = np.cumsum(rng.uniform(20e-12, 1.5e-9, size=int(stop / 20e-12) + 1))
    corners = np.concatenate((up_times, dn_times, spike_times))
    time = np.unique(np.concatenate(([0.0, stop], fill, corners)))
    time = np.sort(np.concatenate((time, up_times[::4], dn_times[1::4])))
    time = time[time <= stop]

    up = np.interp(time, up_times, up_values)
    dn = np.interp(time, dn_times, dn_values)
    spike = np.interp(time, spike_times, spike_values)
    current = sign * (up_current * up / HIGH - dn_current * dn / HIGH + spike)
    if swap:
        up, dn = dn, up

    rows = [" time v(up) v(dn) i(vfilter)"]
    rows += [f" {t:.8e} {u:.8e} {d:.8e} {i: .8e}" for t, u, d, i in zip(time, up, dn, current)]
    Path(path).write_text("\n".join(rows) + "\n")
    return np.array(expected)


def cut_record(path, at):
    """Cut the record in the middle of the first row at or after time at."""
    lines = Path(path).read_text().splitlines(keepends=True)
    for number, line in enumerate(lines[1:], 1):
        if float(line.split()[0]) >= at:
            Path(path).write_text("".join(lines[:number]) + line[: len(line) // 2])
            return
    raise ValueError("cut beyond the record")


def femtocoulombs(values):
    return np.array(values) * 1e-15


# KNOWN CHARGE
@pytest.mark.parametrize("first_edge", [3e-9, 20e-9])
def test_mismatch_gives_known_net_charge(tmp_path, first_edge):
    record = tmp_path / "locked.txt"
    locked_record(record, up_current=103e-6, dn_current=97e-6, first_edge=first_edge)
    qnet_fc, gain_ua, _ = charge.measure(record)
    assert qnet_fc == pytest.approx(3.0, abs=0.05)
    assert gain_ua == pytest.approx(100.0, abs=0.05)


def test_negative_net_reads_as_magnitude(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record, up_current=97e-6, dn_current=103e-6)
    qnet_fc, gain_ua, cycles = charge.measure(record)
    assert cycles[20]["charge"] == pytest.approx(-3e-15, abs=0.05e-15)
    assert qnet_fc == pytest.approx(3.0, abs=0.05)
    assert gain_ua == pytest.approx(100.0, abs=0.05)


def test_reversed_current_keeps_gain_sign(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record, up_current=103e-6, dn_current=97e-6, sign=-1)
    qnet_fc, gain_ua, _ = charge.measure(record)
    assert qnet_fc == pytest.approx(3.0, abs=0.05)
    assert gain_ua == pytest.approx(-100.0, abs=0.05)


def test_each_cycle_gets_its_own_charge(tmp_path):
    record = tmp_path / "locked.txt"
    injected = femtocoulombs(np.arange(len(FULL_SCHEDULE)) % 7 - 3)
    expected = locked_record(record, up_current=103e-6, dn_current=97e-6, injected=injected)
    _, _, cycles = charge.measure(record)
    measured = np.array([cycle["charge"] for cycle in cycles[1:48]])
    assert measured == pytest.approx(expected[1:48], abs=1e-18)
    assert cycles[0]["kind"] == "partial"
    assert cycles[48]["kind"] == "partial"


# PHASE STEP FROM THE LEAD PARAMETER
@pytest.mark.parametrize("text", ["250p", "0.25n", "250P", "2.5e-10"])
def test_short_lead_gives_known_gain(tmp_path, text):
    record = tmp_path / "locked.txt"
    locked_record(record, up_current=412e-6, dn_current=388e-6, lead=250e-12)
    phase_step = charge.read_phase_step({"SIGNOFF_LEAD": text})
    qnet_fc, gain_ua, cycles = charge.measure(record, phase_step)
    assert phase_step == pytest.approx(250e-12, rel=1e-12)
    assert [cycle["kind"] for cycle in cycles[1:48]] == charge.SCHEDULE[1:48]
    assert qnet_fc == pytest.approx(12.0, abs=0.05)
    assert gain_ua == pytest.approx(400.0, abs=0.1)


def test_short_lead_with_default_step_fails_the_schedule(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record, up_current=412e-6, dn_current=388e-6, lead=250e-12)
    phase_step = charge.read_phase_step({})
    assert phase_step == charge.PHASE_STEP
    with pytest.raises(charge.MeasurementError, match="cycle 32 is matched, the schedule has up_leading"):
        charge.measure(record, phase_step)


@pytest.mark.parametrize(
    "text, value",
    [("1n", 1e-9), ("1e-9", 1e-9), ("1E-9", 1e-9), ("0.001u", 1e-9), ("1000p", 1e-9), (".5N", 0.5e-9), ("1meg", 1e6)],
)
def test_spice_numbers(text, value):
    assert charge.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1x", "1ns", "n", "1e", "nan", "inf", "1_0n", "1 n"])
def test_text_that_is_no_spice_number_fails(text):
    with pytest.raises(charge.MeasurementError, match="not a SPICE number"):
        charge.read_phase_step({"SIGNOFF_LEAD": text})


@pytest.mark.parametrize("text", ["-1n", "0", "0p", "1e400"])
def test_lead_that_is_not_positive_and_finite_fails(text):
    with pytest.raises(charge.MeasurementError, match="must be positive and finite"):
        charge.read_phase_step({"SIGNOFF_LEAD": text})


# MEANS OVER UNEQUAL CYCLES
@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_means_over_unequal_cycles(tmp_path, order):
    settling = [400.0] * 16
    matched = list(np.linspace(-8.0, 12.0, 16)[::order])  # mean 2, largest 12
    up_leading = list(np.linspace(0.0, 14.0, 8)[::order])  # mean 7
    dn_leading = list(np.linspace(-6.0, 8.0, 8)[::order])  # mean 1
    extra = [1000.0]
    record = tmp_path / "locked.txt"
    locked_record(record, injected=femtocoulombs(settling + matched + up_leading + dn_leading + extra))
    qnet_fc, gain_ua, _ = charge.measure(record)
    assert qnet_fc == pytest.approx(2.0, abs=0.05)
    assert gain_ua == pytest.approx(100.0 + (7.0 - 1.0) / 2, abs=0.05)


# SCHEDULE AGAINST WAVEFORM
def test_swapped_up_and_dn_fail_the_schedule(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record, swap=True)
    with pytest.raises(charge.MeasurementError, match="cycle 32 is dn_leading, the schedule has up_leading"):
        charge.measure(record)


def test_swapped_lead_blocks_fail_the_schedule(tmp_path):
    kinds = ["matched"] * 32 + ["dn_leading"] * 8 + ["up_leading"] * 8 + ["matched"]
    record = tmp_path / "locked.txt"
    locked_record(record, kinds=kinds)
    with pytest.raises(charge.MeasurementError, match="cycle 32 is dn_leading, the schedule has up_leading"):
        charge.measure(record)


def test_matched_cycle_in_lead_block_fails(tmp_path):
    kinds = list(FULL_SCHEDULE)
    kinds[44] = "matched"
    record = tmp_path / "locked.txt"
    locked_record(record, kinds=kinds)
    with pytest.raises(charge.MeasurementError, match="cycle 44 is matched, the schedule has dn_leading"):
        charge.measure(record)


def test_missing_pulse_fails(tmp_path):
    kinds = list(FULL_SCHEDULE)
    kinds[20] = "missing"
    record = tmp_path / "locked.txt"
    locked_record(record, kinds=kinds)
    with pytest.raises(charge.MeasurementError, match="UP edges 19 and 20 are 50 ns apart"):
        charge.measure(record)


# TRUNCATED RECORDS
def test_truncated_record_still_measures(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record, up_current=103e-6, dn_current=97e-6, stop=3e-9 + 48 * PERIOD + 8e-9)
    cut_record(record, 3e-9 + 48 * PERIOD + 250e-12)
    assert not record.read_text().endswith("\n")
    qnet_fc, gain_ua, cycles = charge.measure(record)
    assert qnet_fc == pytest.approx(3.0, abs=0.05)
    assert gain_ua == pytest.approx(100.0, abs=0.05)
    assert cycles[-1]["kind"] == "partial"


def test_truncated_record_too_short_fails(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record)
    cut_record(record, 3e-9 + 45 * PERIOD + 5e-9)
    with pytest.raises(charge.MeasurementError, match="ends after 45 of the 48 cycles"):
        charge.measure(record)


# BAD FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(charge.MeasurementError, match="cannot read the file"):
        charge.measure(tmp_path / "locked.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("locked_garbled.txt", "line 4 has a field that is not a number"),
        ("locked_columns.txt", "line 3 has 3 fields, expected 4"),
        ("locked_two_scales.txt", "the header names 6 columns, expected 4"),
        ("locked_backwards.txt", "time goes backwards on line 4"),
        ("locked_header_only.txt", "0 data rows"),
        ("locked_no_edges.txt", "V\\(UP\\) has no rising edges"),
    ],
)
def test_garbled_file_fails(name, message):
    with pytest.raises(charge.MeasurementError, match=message):
        charge.measure(CASES / name)


def test_empty_file_fails(tmp_path):
    record = tmp_path / "locked.txt"
    record.write_text("")
    with pytest.raises(charge.MeasurementError, match="0 data rows"):
        charge.measure(record)


def test_value_not_finite_fails(tmp_path):
    record = tmp_path / "locked.txt"
    locked_record(record)
    lines = record.read_text().splitlines(keepends=True)
    lines[100] = " ".join(lines[100].split()[:3] + ["nan"]) + "\n"
    record.write_text("".join(lines))
    with pytest.raises(charge.MeasurementError, match="line 101 has a value that is not finite"):
        charge.measure(record)


# INTEGRATION
def test_charge_is_exact_between_samples():
    time = np.array([0.0, 1.0, 1.0, 2.5, 4.0, 7.0])
    current = 2.0 + 3.0 * time
    at = np.array([0.0, 0.4, 1.0, 3.3, 7.0])
    assert charge.cumulative_charge(time, current, at) == pytest.approx(2.0 * at + 1.5 * at**2, rel=1e-12)


# COMMAND LINE
def run_script(*arguments, run_folder=None, lead=None):
    return run_post(SCRIPT, *arguments, run_folder=run_folder, settings=None if lead is None else {"SIGNOFF_LEAD": lead})


def test_script_prints_figures_and_table(tmp_path):
    locked_record(tmp_path / "locked.txt", up_current=103e-6, dn_current=97e-6)
    result = run_script(run_folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "qnet_fc = 3.0000\ngain_ua = 100.00\n"

    table = (tmp_path / "charge_cycles.txt").read_text().splitlines()
    assert table[0].split() == ["cycle", "start_ns", "kind", "q_fc"]
    rows = [line.split() for line in table[1:]]
    assert len(rows) == len(FULL_SCHEDULE)
    assert [row[2] for row in rows[1:48]] == charge.SCHEDULE[1:48]
    assert float(rows[16][1]) == pytest.approx((3e-9 + 16 * PERIOD - PERIOD / 2) * 1e9, abs=1e-3)
    assert float(rows[20][3]) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("lead", ["250p", "0.25n"])
def test_script_takes_phase_step_from_lead(tmp_path, lead):
    locked_record(tmp_path / "locked.txt", up_current=412e-6, dn_current=388e-6, lead=250e-12)
    result = run_script(run_folder=tmp_path, lead=lead)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "qnet_fc = 12.000\ngain_ua = 400.00\n"


def test_script_without_lead_fails_on_short_lead(tmp_path):
    locked_record(tmp_path / "locked.txt", up_current=412e-6, dn_current=388e-6, lead=250e-12)
    result = run_script(run_folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cycle 32 is matched, the schedule has up_leading" in result.stderr


@pytest.mark.parametrize("lead", ["abc", "-1n", "0"])
def test_script_with_garbled_lead_fails(tmp_path, lead):
    locked_record(tmp_path / "locked.txt")
    result = run_script(run_folder=tmp_path, lead=lead)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "SIGNOFF_LEAD" in result.stderr
    assert not (tmp_path / "charge_cycles.txt").exists()


@pytest.mark.parametrize("name", ["missing.txt", "locked_garbled.txt"])
def test_script_failure_is_one_line(tmp_path, name):
    path = CASES / name
    result = run_script(path, run_folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(path) in result.stderr
    assert not (tmp_path / "charge_cycles.txt").exists()


def test_script_without_file_or_run_folder_fails():
    result = run_script()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


# NGSPICE RECORD
def pwl_lines(times, values):
    return "\n".join(f"+ {t:.6e} {v:g}" for t, v in zip(times, values))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_record(tmp_path):
    first_edge = 3e-9
    up_pulses, dn_pulses = zip(*(pulse_times(kind, first_edge, cycle) for cycle, kind in enumerate(FULL_SCHEDULE)))
    up_times, up_values = pulse_knots(up_pulses)
    dn_times, dn_values = pulse_knots(dn_pulses)
    stop = first_edge + 48 * PERIOD + 2e-9
    deck = f"""* charge measurement on an ngspice record
vup up 0 pwl(
+ 0 0
{pwl_lines(up_times, up_values)} )
vdn dn 0 pwl(
+ 0 0
{pwl_lines(dn_times, dn_values)} )
bpump 0 out i = 103u*v(up)/1.8 - 97u*v(dn)/1.8
vfilter out filter 0
rfilter filter 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6e}
wrdata locked.txt v(up) v(dn) i(vfilter)
.endc
.end
"""
    (tmp_path / "locked.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "locked.sp"], cwd=tmp_path, capture_output=True, timeout=300, check=True)
    qnet_fc, gain_ua, _ = charge.measure(tmp_path / "locked.txt")
    assert qnet_fc == pytest.approx(3.0, abs=0.05)
    assert gain_ua == pytest.approx(100.0, abs=0.05)
