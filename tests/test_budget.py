import cmath
import math
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from modrin import budget  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "python" / "modrin" / "budget.py"

FREF = 40e6
PERIOD = 1 / FREF
OMEGA = 2 * math.pi * FREF
WIDTH = 500e-12
KVCO = 80e6
SIX_DB = 20 * math.log10(2)


def parameters(**values):
    result = dict.fromkeys(budget.PARAMETER_NAMES, 0.0)
    result["vmid"] = 0.85
    result.update(values)
    return result


def rows(result):
    return {entry["part"]: entry for entry in result["rows"]}


def dbc_of_current(i1_amplitude):
    return 20 * math.log10(KVCO * i1_amplitude * abs(budget.filter_impedance(FREF)) / (2 * FREF))


# FILTER AND SPUR
def test_filter_impedance_is_c1_across_r2_and_c2():
    s = 2j * math.pi * FREF
    z_c1 = 1 / (s * 10e-12)
    z_series = 14e3 + 1 / (s * 150e-12)
    assert budget.filter_impedance(FREF) == pytest.approx(z_c1 * z_series / (z_c1 + z_series), rel=1e-12)
    assert abs(budget.filter_impedance(1e3)) == pytest.approx(1 / (2 * math.pi * 1e3 * 160e-12), rel=1e-3)


def test_spur_is_narrowband_fm():
    assert budget.spur_dbc(1e-6) == pytest.approx(-120.0, abs=1e-9)
    assert budget.spur_dbc(-1e-6) == budget.spur_dbc(1e-6)
    assert budget.spur_dbc(1e-6, kvco_hz_per_v=160e6, fref_hz=20e6) == pytest.approx(-120.0 + 20 * math.log10(4))


# KNOWN PARTS
@pytest.mark.parametrize("ileak", [1e-9, -250e-12])
def test_leakage_alone_is_exact(ileak):
    result = budget.budget(parameters(ileak_c0=ileak))
    leakage = rows(result)["leakage"]
    expected = 20 * math.log10(KVCO * 2 * abs(ileak) * abs(budget.filter_impedance(FREF)) / (2 * FREF))
    assert leakage["spur_dbc"] == pytest.approx(expected, abs=1e-9)
    assert leakage["i1_a"] == pytest.approx(2 * abs(ileak), rel=1e-12)
    assert result["sum_dbc"] == pytest.approx(expected, abs=1e-9)
    assert rows(result)["mismatch"]["spur_dbc"] == -math.inf
    assert rows(result)["injection"]["spur_dbc"] == -math.inf


@pytest.mark.parametrize("dw_up, dw_dn", [(2e-12, 0.0), (0.0, 2e-12), (-2e-12, 0.0)])
def test_edge_charge_alone_is_half_a_charge_moved_by_the_width(dw_up, dw_dn):
    current = 100e-6
    charge = current * (dw_up - dw_dn)
    result = budget.budget(parameters(iup_c0=current, dw_up=dw_up, dw_dn=dw_dn))
    injection = rows(result)["injection"]

    # Exact: each pair widens by dw/2 at both edges; the loop returns the net at t = 0.
    def span(dw):
        return (cmath.exp(1j * OMEGA * dw / 2) - cmath.exp(-1j * OMEGA * (WIDTH + dw / 2))) / (1j * OMEGA)

    exact = 2 * FREF * abs(current * (span(dw_up) - span(dw_dn)) - charge)
    assert injection["i1_a"] == pytest.approx(exact, rel=1e-9)

    moved = 2 * FREF * abs(charge) / 2 * 2 * math.sin(OMEGA * WIDTH / 2)
    assert injection["spur_dbc"] == pytest.approx(dbc_of_current(moved), abs=0.02)
    assert result["sum_dbc"] == pytest.approx(injection["spur_dbc"], abs=1e-9)


def test_injected_charge_alone_moves_back_by_the_width():
    result = budget.budget(parameters(q_inj_up=5e-15, q_inj_dn=2e-15))
    exact = 2 * FREF * 3e-15 * abs(1 - cmath.exp(-1j * OMEGA * WIDTH))
    assert rows(result)["injection"]["i1_a"] == pytest.approx(exact, rel=1e-12)


def grid_phasor(current, impulses):
    step = 0.5e-12
    time = (np.arange(round(PERIOD / step)) + 0.5) * step
    phasor = 2 * FREF * np.sum(current(time) * np.exp(-1j * OMEGA * time)) * step
    for charge, at in impulses:
        phasor += 2 * FREF * charge * cmath.exp(-1j * OMEGA * at)
    return phasor


def test_closed_form_agrees_with_a_fine_grid():
    iup, inet, dw_up, dw_dn, q_inj, ileak = 101e-6, 2e-6, 20e-12, 5e-12, 1.5e-15, 3e-9
    idn = iup - inet
    result = rows(
        budget.budget(
            parameters(iup_c0=iup, inet_c0=inet, dw_up=dw_up, dw_dn=dw_dn, q_inj_up=q_inj, ileak_c0=ileak)
        )
    )

    mismatch = grid_phasor(lambda t: np.where(t < WIDTH, inet, 0.0), [(-inet * WIDTH, 0.0)])
    edge_charge = iup * dw_up - idn * dw_dn
    # the widening before t = 0 wraps to the end of the period
    injection = grid_phasor(
        lambda t: iup * (((t > PERIOD - dw_up / 2) | (t < 0)) | ((t > WIDTH) & (t < WIDTH + dw_up / 2)))
        - idn * (((t > PERIOD - dw_dn / 2) | (t < 0)) | ((t > WIDTH) & (t < WIDTH + dw_dn / 2))),
        [(q_inj, 0.0), (-q_inj, WIDTH), (-edge_charge, 0.0)],
    )
    leakage = grid_phasor(lambda t: np.full(t.shape, ileak), [(-ileak * PERIOD, 0.0)])

    assert result["mismatch"]["i1_a"] == pytest.approx(abs(mismatch), rel=1e-4)
    assert result["injection"]["i1_a"] == pytest.approx(abs(injection), rel=1e-4)
    assert result["leakage"]["i1_a"] == pytest.approx(abs(leakage), rel=1e-4)


def test_zero_model_reads_minus_infinity_without_warnings():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        result = budget.budget(parameters(), mismatch_samples_pct=[0.0, 0.0])
        table = budget.format_table(result)
    assert [entry["spur_dbc"] for entry in result["rows"]] == [-math.inf] * 4
    assert [entry["v1_v"] for entry in result["rows"]] == [0.0] * 4
    assert result["sum_dbc"] == -math.inf
    assert result["sum_worst_dbc"] == -math.inf
    assert "-inf" in table
    assert budget.agreement_db(result["sum_dbc"], -math.inf) == 0.0
    assert budget.agreement_db(result["sum_dbc"], -110.0) == -math.inf


# SCALING AND SIGNS
@pytest.mark.parametrize(
    "part, names",
    [
        ("leakage", ["ileak_c0"]),
        ("mismatch", ["inet_c0"]),
        ("injection", ["iup_c0", "inet_c0", "q_inj_up", "q_inj_dn"]),
    ],
)
def test_twice_a_part_is_six_db(part, names):
    base = parameters(
        iup_c0=98e-6, inet_c0=0.8e-6, ileak_c0=60e-12, dw_up=15e-12, dw_dn=4e-12, q_inj_up=3e-15, q_inj_dn=1e-15
    )
    doubled = dict(base, **{name: 2 * base[name] for name in names})
    before = rows(budget.budget(base))
    after = rows(budget.budget(doubled))
    assert after[part]["spur_dbc"] - before[part]["spur_dbc"] == pytest.approx(SIX_DB, abs=1e-9)
    assert after[part]["v1_v"] == pytest.approx(2 * before[part]["v1_v"], rel=1e-12)


def test_injected_charge_sign_against_mismatch():
    # Mismatch delays a charge of INET*w by w/2, the injected charge q advances
    # one by w, so q = INET*w/2 cancels to first order and -q doubles.
    inet = 1e-6
    q = inet * WIDTH / 2
    cancel = budget.budget(parameters(inet_c0=inet, q_inj_up=q))
    add = budget.budget(parameters(inet_c0=inet, q_inj_dn=q))
    alone = rows(cancel)["mismatch"]["spur_dbc"]
    assert rows(add)["injection"]["spur_dbc"] == pytest.approx(rows(cancel)["injection"]["spur_dbc"], abs=1e-9)
    assert cancel["sum_dbc"] < alone - 30
    assert add["sum_dbc"] == pytest.approx(alone + SIX_DB, abs=0.05)


def test_edge_charge_sign_against_mismatch():
    iup, inet = 100e-6, 1e-6
    idn = iup - inet
    # Half of an edge charge comes at turn-on, next to the loop's return, and half at
    # turn-off, so INET*w of it cancels the mismatch to first order.
    charge = inet * WIDTH
    cancel = budget.budget(parameters(iup_c0=iup, inet_c0=inet, dw_dn=charge / idn))
    add = budget.budget(parameters(iup_c0=iup, inet_c0=inet, dw_up=charge / iup))
    alone = rows(cancel)["mismatch"]["spur_dbc"]
    assert rows(add)["injection"]["spur_dbc"] == pytest.approx(rows(cancel)["injection"]["spur_dbc"], abs=0.01)
    assert cancel["sum_dbc"] < alone - 30
    assert add["sum_dbc"] == pytest.approx(alone + SIX_DB, abs=0.05)


# MISMATCH SAMPLES
@pytest.mark.parametrize("dw_up", [6e-12, -6e-12])
def test_worst_sample_replaces_the_nominal_mismatch(dw_up):
    base = parameters(iup_c0=100e-6, inet_c0=0.3e-6, ileak_c0=0.1e-9, dw_up=dw_up)
    result = budget.budget(base, mismatch_samples_pct=[0.4, -1.25, 0.9])
    worst = rows(result)["mismatch, worst sample"]
    assert worst == rows(budget.budget(dict(base, inet_c0=1.25e-6)))["mismatch"] | {"part": "mismatch, worst sample"}

    # The bench's figure has no sign, so the larger of the two sums is kept.
    both = [budget.budget(dict(base, inet_c0=sign * 1.25e-6))["sum_dbc"] for sign in (1, -1)]
    assert result["sum_worst_dbc"] == pytest.approx(max(both), abs=1e-9)
    assert max(both) - min(both) > 5
    assert result["sum_dbc"] == budget.budget(base)["sum_dbc"]
    assert budget.budget(base)["sum_worst_dbc"] is None
    assert len(budget.budget(base)["rows"]) == 3


def test_samples_are_the_mismatch_rows_at_tt_and_1v62():
    samples = budget.read_mismatch_samples(CASES / "budget_values.csv")
    assert samples == [0.487349, 0.2756337, 1.224261, 0.004971583]


# BAD FILES
@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.json", "cannot read the file"),
        ("budget_bad_json.json", "not valid JSON"),
        ("budget_no_parameters.json", 'no "parameters" object'),
        ("budget_missing_key.json", 'parameter "dw_dn" is missing'),
        ("budget_string_value.json", 'parameter "q_inj_up" is not a finite number'),
    ],
)
def test_bad_fit_fails_clearly(name, message):
    path = CASES / name
    with pytest.raises(budget.BudgetError, match=message) as error:
        budget.read_fit(path)
    assert str(path) in str(error.value)
    assert isinstance(error.value, ValueError)


@pytest.mark.parametrize("value", ["NaN", "true", "null"])
def test_fit_value_that_is_not_a_number_fails(tmp_path, value):
    text = (CASES / "budget_tt_like.json").read_text().replace('"ileak_c1": 2.5e-11', f'"ileak_c1": {value}')
    path = tmp_path / "model_fit.json"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match='parameter "ileak_c1" is not a finite number'):
        budget.read_fit(path)


def test_fit_is_read():
    fit = budget.read_fit(CASES / "budget_tt_like.json")
    assert set(budget.PARAMETER_NAMES) <= set(fit)
    assert fit["iup_c0"] == 97.9e-6


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.csv", "cannot read the file"),
        ("budget_values_garbled.csv", r"line 7 \(tt vdd=1.62 sample 3\) has a value that is not a number"),
        ("budget_values_no_samples.csv", 'no "mismatch" rows at tt vdd=1.62'),
        ("budget_tt_like.json", "expected the columns row, where and value"),
    ],
)
def test_bad_values_fail_clearly(name, message):
    path = CASES / name
    with pytest.raises(budget.BudgetError, match=message) as error:
        budget.read_mismatch_samples(path)
    assert str(path) in str(error.value)


# AGREEMENT
def test_agreement_is_the_difference():
    assert budget.AGREEMENT_DB == 1.0
    assert budget.agreement_db(-101.2, -100.0) == pytest.approx(-1.2)
    assert budget.agreement_db(-100.0, -100.4) == pytest.approx(0.4)


# COMMAND LINE
def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figure(stdout, name):
    values = [line.split(" = ")[1] for line in stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1
    return float(values[0])


def test_script_prints_table_and_sum():
    result = run_script(CASES / "budget_tt_like.json")
    assert result.returncode == 0, result.stderr
    expected = budget.budget(budget.read_fit(CASES / "budget_tt_like.json"))
    assert figure(result.stdout, "budget_sum_dbc") == pytest.approx(expected["sum_dbc"], abs=0.005)
    assert "budget_worst_dbc" not in result.stdout
    assert "estimate" in result.stdout.splitlines()[0]
    parts = [line[:24].strip() for line in result.stdout.splitlines()[1:5]]
    assert parts == ["mismatch", "injection", "leakage", "sum"]


def test_script_with_values_prints_worst_sample():
    result = run_script(CASES / "budget_tt_like.json", "--values", CASES / "budget_values.csv")
    assert result.returncode == 0, result.stderr
    expected = budget.budget(
        budget.read_fit(CASES / "budget_tt_like.json"), [0.487349, 0.2756337, 1.224261, 0.004971583]
    )
    assert figure(result.stdout, "budget_worst_dbc") == pytest.approx(expected["sum_worst_dbc"], abs=0.005)
    assert "mismatch, worst sample" in result.stdout
    assert "sum, worst sample" in result.stdout


@pytest.mark.parametrize(
    "arguments",
    [
        ["missing.json"],
        ["budget_bad_json.json"],
        ["budget_missing_key.json"],
        ["budget_string_value.json"],
        ["budget_tt_like.json", "--values", "budget_values_garbled.csv"],
        ["budget_tt_like.json", "--values", "missing.csv"],
    ],
)
def test_script_failure_is_one_line(arguments):
    paths = [CASES / argument if argument != "--values" else argument for argument in arguments]
    result = run_script(*paths)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("budget: ")
    assert str(paths[-1]) in result.stderr


# DELAYS
def test_a_common_delay_changes_nothing():
    base = parameters(iup_c0=100e-6, dw_up=12e-12, dw_dn=3e-12, q_inj_up=2e-15, q_inj_dn=-1e-15)
    delayed = dict(base, delay_up=180e-12, delay_dn=180e-12)
    assert budget.budget(delayed)["sum_dbc"] == pytest.approx(budget.budget(base)["sum_dbc"], abs=0.01)


def test_a_delay_between_the_pairs_is_a_charge_moved_by_the_width():
    current, skew = 100e-6, 10e-12
    result = budget.budget(parameters(iup_c0=current, delay_up=180e-12 + skew, delay_dn=180e-12))
    moved = 2 * FREF * current * skew * 2 * math.sin(OMEGA * WIDTH / 2)
    assert rows(result)["injection"]["spur_dbc"] == pytest.approx(dbc_of_current(moved), abs=0.05)
