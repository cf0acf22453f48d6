import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from modrin import range_change  # noqa: E402
from modrin.charge import MeasurementError  # noqa: E402
from post_script import run_post  # noqa: E402

SCRIPT = ROOT / "python" / "modrin" / "range_change.py"

PERIOD = 25e-9
FIRST_EDGE = 15e-9
WIDTH = 500e-12
EDGE = 50e-12
HIGH = 1.8
OUT_LEVEL = 0.85
CHANGE = 200e-9  # inside cycle 7, 10 ns after its UP edge
CROSSING = CHANGE + EDGE / 2
FIRST_AFTER = 8  # first cycle that starts after the crossing


# SYNTHETIC RECORDS
def cycle_end(cycle):
    return FIRST_EDGE + cycle * PERIOD + PERIOD / 2


def triangles(peaks, width):
    times = np.ravel([[at - width / 2, at, at + width / 2] for at, _ in peaks])
    values = np.ravel([[0.0, peak, 0.0] for _, peak in peaks])
    return times, values


def pin_knots(bit_from, bit_to, back):
    times = [0.0, CHANGE, CHANGE + EDGE]
    values = [bit_from * HIGH, bit_from * HIGH, bit_to * HIGH]
    if back is not None:
        times += [back, back + EDGE]
        values += [bit_to * HIGH, bit_from * HIGH]
    return np.array(times), np.array(values)


def range_record(path, charges, setting_from=0, setting_to=3, bumps=(), back=None, up_early=(), seed=1):
    """Write a record as the range change deck does, with the given charge in each whole cycle.

    The record ends 2 ns into one more cycle. Each bump is a 1 ns triangle of REP - OUT with the
    given peak, and every corner of the piecewise-linear waveforms is a sample.
    """
    count = len(charges)
    stop = FIRST_EDGE + count * PERIOD + 2e-9
    rises = FIRST_EDGE + PERIOD * np.arange(count + 1)

    knots = {}
    for name, early in (("up", up_early), ("dn", ())):
        starts = np.array([rise - (1e-9 if cycle in early else 0.0) for cycle, rise in enumerate(rises)])
        corners = [[start - EDGE / 2, start + EDGE / 2, rise + WIDTH - EDGE / 2, rise + WIDTH + EDGE / 2]
                   for start, rise in zip(starts, rises)]
        times = np.ravel(corners)
        knots[name] = (times, np.tile([0.0, HIGH, HIGH, 0.0], count + 1))

    spike_peaks = [(rise + 5e-9, 2 * charge / 200e-12) for rise, charge in zip(rises, charges)]
    knots["current"] = triangles(spike_peaks, 200e-12)
    knots["difference"] = triangles(bumps, 1e-9) if bumps else (np.array([0.0]), np.array([0.0]))
    knots["range0"] = pin_knots(setting_from % 2, setting_to % 2, back)
    knots["range1"] = pin_knots(setting_from // 2, setting_to // 2, back)

    # Non-uniform grid with the corners in it
    rng = np.random.default_rng(seed)
    fill = np.cumsum(rng.uniform(200e-12, 1.5e-9, size=int(stop / 200e-12) + 1))
    corners = np.concatenate([times for times, _ in knots.values()])
    time = np.unique(np.concatenate(([0.0, stop], fill, corners)))
    time = time[(time >= 0.0) & (time <= stop)]

    def sampled(name):
        times, values = knots[name]
        return np.interp(time, times, values, left=values[0], right=values[-1])

    out = OUT_LEVEL + 0.02 * time / stop
    columns = [
        time,
        sampled("up"),
        sampled("dn"),
        sampled("current"),
        sampled("range0"),
        sampled("range1"),
        out + sampled("difference"),
        out,
    ]
    rows = [" time v(up) v(dn) i(vfilter) v(range0) v(range1) v(xdut.rep) v(out)"]
    rows += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def femtocoulombs(values):
    return np.array(values, dtype=float) * 1e-15


def steady(count=40, charge_fc=-2.0):
    return np.full(count, charge_fc)


# SETTLING TIME
def test_exponential_recovery_gives_known_settle_time(tmp_path):
    cycles = np.arange(60)
    after = cycles >= FIRST_AFTER
    charges = np.where(after, -2.0 + 100.0 * np.exp(-(cycles - FIRST_AFTER) / 5.0), 1.0)
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    results, _ = range_change.measure(record)

    # 100 fC exp(-n/5) leaves the 16 fC band after n = 9
    settled = charges[-8:].mean()
    assert results["k"] == 4
    assert results["settle_us"] == pytest.approx((cycle_end(FIRST_AFTER + 9) - CROSSING) * 1e6, abs=1e-7)
    assert results["q_settled_fc"] == pytest.approx(settled, abs=1e-4)
    assert results["q_excursion_fc"] == pytest.approx(98.0 - settled, abs=1e-4)


def test_stepwise_recovery_gives_known_settle_time(tmp_path):
    charges = steady()
    charges[7:13] += 30.0
    charges[13:16] += 10.0
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    results, _ = range_change.measure(record)
    assert results["settle_us"] == pytest.approx((cycle_end(12) - CROSSING) * 1e6, abs=1e-7)
    assert results["q_settled_fc"] == pytest.approx(-2.0, abs=1e-4)
    assert results["q_excursion_fc"] == pytest.approx(30.0, abs=1e-4)


def test_no_excursion_gives_zero(tmp_path):
    charges = steady() + np.where(np.arange(40) % 2, 0.5, -0.5)
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    results, _ = range_change.measure(record)
    assert results["settle_us"] == 0.0
    assert results["q_settled_fc"] == pytest.approx(-2.0, abs=1e-4)
    assert results["q_excursion_fc"] == pytest.approx(0.5, abs=1e-4)


def test_excursion_before_change_is_ignored(tmp_path):
    charges = steady()
    charges[3] += 200.0
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    results, _ = range_change.measure(record)
    assert results["settle_us"] == 0.0
    assert results["q_excursion_fc"] == pytest.approx(0.0, abs=1e-4)


def test_excursion_in_cycle_of_change_counts(tmp_path):
    charges = steady()
    charges[7] += 50.0
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    results, _ = range_change.measure(record)
    assert results["settle_us"] == pytest.approx((cycle_end(7) - CROSSING) * 1e6, abs=1e-7)
    assert results["q_excursion_fc"] == pytest.approx(50.0, abs=1e-4)


@pytest.mark.parametrize("first, second", [(40.0, -60.0), (-60.0, 40.0)], ids=["small_first", "large_first"])
def test_unequal_excursions_give_the_worst(tmp_path, first, second):
    charges = np.zeros(40)
    charges[10] = first
    charges[14] = second
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    results, _ = range_change.measure(record)
    assert results["settle_us"] == pytest.approx((cycle_end(14) - CROSSING) * 1e6, abs=1e-7)
    assert results["q_excursion_fc"] == pytest.approx(60.0, abs=1e-4)


# FINAL SETTING
@pytest.mark.parametrize(
    "setting_from, setting_to, k",
    [(0, 3, 4), (3, 0, 1), (1, 2, 3), (2, 1, 2)],
)
def test_final_setting_sets_k_and_band(tmp_path, setting_from, setting_to, k):
    # 10 fC is inside the band of 16 and 12 fC, outside that of 8 and 4 fC
    charges = steady()
    charges[10] += 10.0
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges), setting_from, setting_to)
    results, _ = range_change.measure(record)
    assert results["k"] == k
    expected = (cycle_end(10) - CROSSING) * 1e6 if 4 * k < 10 else 0.0
    assert results["settle_us"] == pytest.approx(expected, abs=1e-7)


# REP AGAINST OUT
@pytest.mark.parametrize("sign", [1, -1])
def test_rep_out_peak_ignores_sign(tmp_path, sign):
    bumps = [(100e-9, sign * 0.05), (300e-9, -sign * 0.03), (400e-9, sign * 0.01)]
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady()), bumps=bumps)
    results, _ = range_change.measure(record)
    assert results["rep_out_mv"] == pytest.approx(30.0, abs=1e-6)


# RECORDS THAT CANNOT BE MEASURED
def test_pins_that_never_move_fail(tmp_path):
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady()), 2, 2)
    with pytest.raises(MeasurementError, match="neither RANGE0 nor RANGE1 crosses half the supply"):
        range_change.measure(record)


def test_pin_that_moves_back_fails(tmp_path):
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady()), 0, 1, back=600e-9)
    with pytest.raises(MeasurementError, match="RANGE0 crosses half the supply 2 times"):
        range_change.measure(record)


@pytest.mark.parametrize("count, following", [(14, 6), (15, 7)])
def test_record_cut_short_after_change_fails(tmp_path, count, following):
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady(count)))
    message = f"{following} whole cycles follow the range change, expected at least 8"
    with pytest.raises(MeasurementError, match=message):
        range_change.measure(record)


def test_eight_cycles_after_change_are_enough(tmp_path):
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady(16)))
    results, _ = range_change.measure(record)
    assert results["q_settled_fc"] == pytest.approx(-2.0, abs=1e-4)


def test_record_too_short_to_settle_fails(tmp_path):
    cycles = np.arange(24)
    charges = -2.0 + 100.0 * np.exp(-np.maximum(cycles - FIRST_AFTER, 0) / 5.0)
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(charges))
    with pytest.raises(MeasurementError, match="too short to have settled"):
        range_change.measure(record)


def test_leading_pulse_fails(tmp_path):
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady()), up_early=(20,))
    with pytest.raises(MeasurementError, match="cycle 20 is up_leading, the testbench drives matched pulses"):
        range_change.measure(record)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read the file"):
        range_change.measure(tmp_path / "range_change.txt")


def edit_line(path, number, edit):
    lines = Path(path).read_text().splitlines(keepends=True)
    lines[number - 1] = edit(lines[number - 1].split()) + "\n"
    Path(path).write_text("".join(lines))


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda fields: " ".join(fields[:5] + ["0.8x"] + fields[6:]), "line 200 has a field that is not a number"),
        (lambda fields: " ".join(fields[:7]), "line 200 has 7 fields, expected 8"),
        (lambda fields: " ".join(fields + ["0.85"]), "line 200 has 9 fields, expected 8"),
    ],
    ids=["garbled", "short", "long"],
)
def test_garbled_line_fails(tmp_path, edit, message):
    record = tmp_path / "range_change.txt"
    range_record(record, femtocoulombs(steady()))
    edit_line(record, 200, edit)
    with pytest.raises(MeasurementError, match=message):
        range_change.measure(record)


def test_record_of_locked_bench_fails(tmp_path):
    record = tmp_path / "range_change.txt"
    record.write_text(" time v(up) v(dn) i(vfilter)\n 0 0 0 0\n 1e-9 0 0 0\n")
    with pytest.raises(MeasurementError, match="the header names 4 columns, expected 8"):
        range_change.measure(record)


# COMMAND LINE
def run_script(*arguments, run_folder=None):
    return run_post(SCRIPT, *arguments, run_folder=run_folder)


def test_script_prints_figures_and_table(tmp_path):
    charges = steady()
    charges[7:13] += 30.0
    range_record(tmp_path / "range_change.txt", femtocoulombs(charges), 3, 0, bumps=[(300e-9, -0.0125)])
    result = run_script(run_folder=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in printed] == ["settle_us", "rep_out_mv", "q_settled_fc", "q_excursion_fc", "k"]
    values = dict((name, float(value)) for name, value in printed)
    assert values["settle_us"] == pytest.approx((cycle_end(12) - CROSSING) * 1e6, abs=1e-5)
    assert values["rep_out_mv"] == pytest.approx(12.5, abs=1e-3)
    assert values["q_settled_fc"] == pytest.approx(-2.0, abs=1e-3)
    assert values["q_excursion_fc"] == pytest.approx(30.0, abs=1e-3)
    assert values["k"] == 1

    table = (tmp_path / "range_change_cycles.txt").read_text().splitlines()
    assert table[0].split() == ["cycle", "start_ns", "q_fc"]
    rows = [line.split() for line in table[1:]]
    assert len(rows) == len(charges) + 1
    assert float(rows[8][1]) == pytest.approx((FIRST_EDGE + 8 * PERIOD - PERIOD / 2) * 1e9, abs=1e-3)
    assert float(rows[8][2]) == pytest.approx(28.0, abs=1e-3)
    assert rows[-1][2] == "nan"


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
def test_script_failure_is_one_line(tmp_path, name):
    path = tmp_path / name
    if name == "garbled.txt":
        range_record(path, femtocoulombs(steady()))
        edit_line(path, 200, lambda fields: " ".join(fields[:3] + ["?"] + fields[4:]))
    result = run_script(path, run_folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(path) in result.stderr
    assert not (tmp_path / "range_change_cycles.txt").exists()


def test_script_without_file_or_run_folder_fails():
    result = run_script()
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
