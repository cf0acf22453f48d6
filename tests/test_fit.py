import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from modrin import fit, model_bench, records  # noqa: E402

VDD = 1.62
VOUT = np.arange(0.7, 1.05 + 1e-9, 0.025)
KNOWN = dict(fit.FIXED)
KNOWN.update({
    "iup_c0": 99.2e-6, "iup_c1": -1.8e-6, "iup_c2": 2.5e-6, "iup_c3": -4.0e-6,
    "inet_c0": 0.6e-6, "inet_c1": 1.1e-6, "inet_c2": -0.9e-6, "inet_c3": 2.2e-6,
    "ileak_c0": 0.3e-9, "ileak_c1": -1.5e-9,
})


def sweeps(p, vout=VOUT, vdd=VDD):
    return (fit.static_current(p, vout, vdd, 1, 1), fit.static_current(p, vout, vdd, 1, 0),
            fit.static_current(p, vout, vdd, 0, 0))


def write_wrdata(path, names, columns):
    lines = ["".join(f" {name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


# STATIC FIT
def test_known_static_parameters_are_recovered():
    p = fit.fit_static(VOUT, *sweeps(KNOWN), VDD)
    for key in fit.STATIC_KEYS:
        assert p[key] == pytest.approx(KNOWN[key], rel=1e-6, abs=1e-15), key


def test_recovered_model_matches_its_curve():
    i_s11, i_s10, i_s00 = sweeps(KNOWN)
    p = fit.fit_static(VOUT, i_s11, i_s10, i_s00, VDD)
    model = fit.static_current(p, VOUT, VDD, 1, 1)
    assert fit.curve_error_pp(VOUT, i_s11, model) < 1e-6


def test_a_kink_is_beyond_a_cubic():
    i_s11, i_s10, i_s00 = sweeps(KNOWN)
    kinked = i_s11 - 8e-6 * np.maximum(0.0, 0.95 - VOUT) / 0.25
    p = fit.fit_static(VOUT, kinked, i_s10, i_s00, VDD)
    model = fit.static_current(p, VOUT, VDD, 1, 1)
    assert fit.curve_error_pp(VOUT, kinked, model) > 0.2


def test_factor_of_two_is_caught():
    i_s11 = sweeps(KNOWN)[0]
    assert fit.curve_error_pp(VOUT, i_s11, 2 * i_s11) > 0.5


def test_swapped_sign_is_caught():
    i_s11 = sweeps(KNOWN)[0]
    assert fit.curve_error_pp(VOUT, i_s11, -i_s11) > 1.0


def test_curve_error_is_in_percentage_points_of_100_ua():
    i_s11 = np.zeros_like(VOUT)
    model = np.where(np.isclose(VOUT, 0.9), 0.3e-6, 0.0)
    assert fit.curve_error_pp(VOUT, i_s11, model) == pytest.approx(0.3)


def test_points_outside_the_range_do_not_count():
    vout = np.arange(0.6, 1.15 + 1e-9, 0.025)
    i_s11 = np.where(vout < 0.69, 5e-6, 0.0)
    assert fit.curve_error_pp(vout, i_s11, np.zeros_like(vout)) == 0.0


# OFF THE FIT POINTS
FINE = np.arange(0.7, 1.05 + 1e-9, 0.0125)
MIDPOINTS = np.arange(0.7125, 1.0375 + 1e-9, 0.025)


def test_sweep_splits_into_fit_and_check_points():
    fit_index, check_index = fit.split_sweep(FINE, MIDPOINTS)
    assert FINE[fit_index] == pytest.approx(MIDPOINTS)
    assert FINE[check_index] == pytest.approx(VOUT)


def test_off_fit_error_of_a_known_step():
    model = np.where(np.isclose(FINE, 0.9), -0.42e-6, 0.0)
    result = fit.off_fit_error(FINE, MIDPOINTS, np.zeros_like(FINE), model)
    assert result["error_pp"] == pytest.approx(0.42)
    assert result["worst_vout"] == pytest.approx(0.9)
    assert FINE[result["check_index"]] == pytest.approx(VOUT)


@pytest.mark.parametrize("first, second", [(0.2e-6, -0.3e-6), (-0.3e-6, 0.2e-6), (0.3e-6, 0.2e-6), (0.2e-6, 0.3e-6)])
def test_off_fit_error_picks_the_larger_difference_in_either_order(first, second):
    model = np.zeros_like(FINE)
    model[np.isclose(FINE, 0.75)] = first
    model[np.isclose(FINE, 1.05)] = second
    result = fit.off_fit_error(FINE, MIDPOINTS, np.zeros_like(FINE), model)
    assert result["error_pp"] == pytest.approx(0.3)
    assert result["worst_vout"] == pytest.approx(0.75 if abs(first) > abs(second) else 1.05)


def test_fit_points_do_not_count_off_the_fit():
    model = np.where(np.isclose(FINE, 0.8875), 5e-6, 0.0)
    assert fit.off_fit_error(FINE, MIDPOINTS, np.zeros_like(FINE), model)["error_pp"] == 0.0


def test_a_wiggle_between_the_fit_points_is_caught():
    i_s11, _, _ = sweeps(KNOWN, FINE)
    _, i_s10, i_s00 = sweeps(KNOWN, MIDPOINTS)
    wiggle = i_s11 + 0.8e-6 * np.cos(np.pi * (FINE - 0.7) / 0.0125)
    fit_index, _ = fit.split_sweep(FINE, MIDPOINTS)
    p = fit.fit_static(MIDPOINTS, wiggle[fit_index], i_s10, i_s00, VDD)
    model = fit.static_current(p, FINE, VDD, 1, 1)
    assert fit.curve_error_pp(MIDPOINTS, wiggle[fit_index], model[fit_index]) < 0.01
    result = fit.off_fit_error(FINE, MIDPOINTS, wiggle, model)
    assert result["error_pp"] == pytest.approx(1.6, rel=0.01)


def test_a_sweep_without_a_fit_point_fails():
    with pytest.raises(fit.FitError, match="lacks the fit points at 0.8875"):
        fit.split_sweep(FINE[~np.isclose(FINE, 0.8875)], MIDPOINTS)


@pytest.mark.parametrize("keep, message", [
    (FINE > 0.71, "span 0.725 to 1.05 V"),
    (FINE < 1.04, "span 0.7 to 1.025 V"),
    (np.isin(np.round(FINE, 4), np.round(MIDPOINTS, 4)) | np.isclose(FINE, 0.7), "fewer than two"),
])
def test_check_points_that_miss_the_range_fail(keep, message):
    vout = FINE[keep]
    with pytest.raises(fit.FitError, match=message):
        fit.off_fit_error(vout, MIDPOINTS, np.zeros_like(vout), np.zeros_like(vout))


def test_garbled_off_fit_input_fails():
    zeros = np.zeros_like(FINE)
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.off_fit_error(FINE, MIDPOINTS, zeros, zeros[:-1])
    with pytest.raises(fit.FitError, match="not finite"):
        fit.off_fit_error(FINE, MIDPOINTS, zeros, np.where(np.isclose(FINE, 0.9), np.nan, 0.0))


def test_too_few_points_fail():
    with pytest.raises(fit.FitError, match="cubic"):
        fit.fit_static(VOUT[:3], *(s[:3] for s in sweeps(KNOWN)), VDD)


def test_a_sweep_that_carries_no_source_current_fails():
    i_s11, _, i_s00 = sweeps(KNOWN)
    with pytest.raises(fit.FitError, match="not a source current"):
        fit.fit_static(VOUT, i_s11, np.zeros_like(VOUT), i_s00, VDD)


# EDGES AND MEMORY
def test_turn_on_time_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    current = np.clip((time - 200e-12) / 100e-12, 0, 1) * 100e-6
    assert fit.turn_on_time(time, current, 0.0, 100e-6) == pytest.approx(250e-12, abs=1e-13)
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.turn_on_time(time, current, 0.0, -100e-6)


def lone(q_matched=1.7e-15, q_up=51e-15, q_dn=-49e-15):
    return {"q_matched": q_matched, "q_up_alone": q_up, "q_dn_alone": q_dn, "intercept_up": -19e-15,
            "intercept_dn": 20e-15, "delay_up": 190e-12, "delay_dn": 170e-12}


def edge_parameters():
    p = dict(KNOWN)
    p.update({"iup_c0": 100e-6, "inet_c0": 0.0, "delay_up": 190e-12, "delay_dn": 170e-12, "dw_up": 10e-12,
              "dw_dn": 10e-12, "q_inj_up": 0.0, "q_inj_dn": 0.0, "k_mem": 0.0, "tau_mem": 30e-9})
    return p


def test_edge_step_moves_the_right_way():
    p = edge_parameters()
    model = lone()
    transistor = lone(q_matched=2.7e-15, q_up=52e-15, q_dn=-49e-15)
    q = fit.edge_correction(p, transistor, model)
    assert q["dw_up"] == pytest.approx(p["dw_up"] + 10e-12)
    assert q["dw_dn"] == pytest.approx(p["dw_dn"])
    transistor = lone(q_matched=1.7e-15, q_up=51e-15, q_dn=-50e-15)
    q = fit.edge_correction(p, transistor, model)
    assert q["dw_dn"] > p["dw_dn"]
    assert q["dw_up"] == pytest.approx(p["dw_up"] + 5e-12)  # matched charge kept, shared


def test_memory_is_recovered():
    kinds, errors = records.fit_schedule()
    refs = records.references(len(kinds))
    up, dn = records.pulses(kinds, errors)
    p = edge_parameters()
    truth = 1.4e7 * fit.memory_response(up, dn, refs, p, 6e-9) + 0.05e-15
    result = fit.fit_memory(truth, up, dn, refs, p, slice(6, None))
    assert result["k_mem"] == pytest.approx(1.4e7, rel=0.02)
    assert result["tau_mem"] == pytest.approx(6e-9, rel=0.02)
    assert result["rms_after"] < 1e-3 * result["rms_before"]


def test_memory_of_the_other_sign_is_recovered():
    kinds, errors = records.fit_schedule()
    refs = records.references(len(kinds))
    up, dn = records.pulses(kinds, errors)
    p = edge_parameters()
    truth = -0.7e7 * fit.memory_response(up, dn, refs, p, 20e-9)
    result = fit.fit_memory(truth, up, dn, refs, p, slice(6, None))
    assert result["k_mem"] == pytest.approx(-0.7e7, rel=0.02)


def test_cycle_charge_of_known_pulses():
    time = np.linspace(0, 100e-9, 100001)
    refs = np.array([15e-9, 40e-9, 65e-9])
    current = np.zeros_like(time)
    for ref, amplitude in zip(refs, [100e-6, -50e-6, 20e-6]):
        current[(time >= ref) & (time < ref + 0.5e-9)] = amplitude
    charges = fit.cycle_charges(time, current, refs)
    assert charges == pytest.approx([50e-15, -25e-15, 10e-15], rel=2e-3)
    with pytest.raises(fit.FitError, match="before its last cycle"):
        fit.cycle_charges(time[:50000], current[:50000], refs)


# READING
def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_columns(tmp_path / "dc_s11.txt", ["i(vout)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" v-sweep i(vout)\n 7.0e-01 1.0e-04\n", "too few"),
    (" v-sweep i(vout)\n 7.0e-01 1.0e-04\n 7.25e-01 x\n", "not a number"),
    (" v-sweep i(vout)\n 7.0e-01 1.0e-04\n 7.25e-01\n", "fields"),
    (" v-sweep i(vout) i(vdd)\n 7.0e-01 1.0e-04 1\n", "header"),
    (" v-sweep i(vout)\n 7.0e-01 1.0e-04\n 7.25e-01 nan\n", "not finite"),
])
def test_garbled_file_fails_clearly(tmp_path, text, message):
    path = tmp_path / "dc_s11.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError, match=message) as error:
        fit.read_columns(path, ["i(vout)"])
    assert str(path) in str(error.value)


def test_wrdata_columns_are_read(tmp_path):
    path = tmp_path / "dc_s11.txt"
    write_wrdata(path, ["v-sweep", "i(vout)"], [VOUT, np.full_like(VOUT, 1e-4)])
    data = fit.read_columns(path, ["i(vout)"])
    assert data["scale"] == pytest.approx(VOUT)
    assert data["i(vout)"] == pytest.approx(1e-4)


def write_sweeps(folder, s11=FINE, s10=MIDPOINTS, s00=MIDPOINTS):
    for state, vout in (("s11", s11), ("s10", s10), ("s00", s00)):
        write_wrdata(folder / f"dc_{state}.txt", ["v-sweep", "i(vout)"], [vout, np.full_like(vout, 1e-7)])


def test_bench_reads_its_three_sweeps(tmp_path):
    write_sweeps(tmp_path)
    sweeps = model_bench.read_sweeps(tmp_path, "dc")
    assert sweeps["s11"]["scale"] == pytest.approx(FINE)
    assert sweeps["s00"]["scale"] == pytest.approx(MIDPOINTS)


def test_bench_refuses_sweeps_on_other_points(tmp_path):
    write_sweeps(tmp_path, s00=MIDPOINTS[:-1])
    with pytest.raises(model_bench.BenchError, match="dc_s00.txt: sweep points differ"):
        model_bench.read_sweeps(tmp_path, "dc")


def test_bench_fails_on_a_missing_sweep(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "dc_s11.txt").unlink()
    with pytest.raises(fit.FitError, match="dc_s11.txt: cannot read"):
        model_bench.read_sweeps(tmp_path, "dc")


def test_bench_outside_signoff_fails_with_a_message():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "python" / "modrin" / "model_bench.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr


@pytest.mark.parametrize("case, kind", [
    ("netlist_head_schematic.spice", "schematic"),
    ("netlist_head_magic.spice", "extracted layout"),
    ("netlist_head_project.spice", "extracted layout"),
    ("netlist_head_run_schematic.spice", "schematic"),
    ("netlist_head_run_project.spice", "extracted layout"),
])
def test_netlist_kind_reads_the_first_line_that_signoff_writes(case, kind):
    assert model_bench.netlist_kind(ROOT / "tests" / "cases" / case) == kind


def test_netlist_kind_fails_on_a_netlist_it_cannot_tell():
    with pytest.raises(model_bench.BenchError, match="cannot tell"):
        model_bench.netlist_kind(ROOT / "tests" / "cases" / "netlist_head_none.spice")


# RECORDS
def test_mash_keeps_the_fraction():
    offsets = records.mash111(records.FRACTION, 4096, 3)
    assert offsets.mean() == pytest.approx(records.FRACTION, abs=2e-3)
    assert set(np.unique(offsets)) <= set(range(-3, 5))


def test_fractional_phase_error_stays_within_a_few_vco_periods():
    errors = records.fractional_errors()
    vco = 1 / (records.FREF * (records.DIVIDER + records.FRACTION))
    assert np.max(np.abs(errors)) < 3 * vco


def test_fourier_amplitude_of_a_sine_on_a_ramp():
    time = np.linspace(0, 256 * records.PERIOD, 256 * 200 + 1)
    value = 0.85 + 3e-6 * np.sin(2 * math.pi * records.FREF * time + 0.4) + 1e3 * time
    amplitude = records.fourier_amplitude(time, value, records.FREF, 0.0, time[-1])
    assert amplitude == pytest.approx(3e-6, rel=1e-3)


# MODEL AGAINST ITS EQUATIONS
def test_compiled_model_follows_the_fit_equations(tmp_path):
    assert shutil.which("openvaf") and shutil.which("ngspice"), "openvaf and ngspice must be on PATH"
    built = subprocess.run(["openvaf", str(ROOT / "model" / "modrin.va"), "-o", str(tmp_path / "modrin.osdi")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    p = dict(KNOWN)
    p.update({"delay_up": 190e-12, "delay_dn": 170e-12, "dw_up": 10e-12, "dw_dn": 5e-12, "q_inj_up": 0.0,
              "q_inj_dn": 0.0, "k_mem": 1e7, "tau_mem": 10e-9})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = f"""* model static curves
.param vdd={VDD}
.option reltol=1e-7 abstol=1e-15
{fit.model_card(p)}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vup up 0 {{vdd}}
Vdn dn 0 0
Nmodel vdd 0 iref en up dn out modrin_fitted
Riref iref 0 1k
Vout out 0 0.85
.control
pre_osdi modrin.osdi
set wr_singlescale
set wr_vecnames
dc vout 0.7 1.05 0.025
wrdata s10.txt i(vout)
alter vdn dc={VDD}
dc vout 0.7 1.05 0.025
wrdata s11.txt i(vout)
.endc
.end
"""
    (tmp_path / "model.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    for state, up_on, dn_on in (("s10", 1, 0), ("s11", 1, 1)):
        data = fit.read_columns(tmp_path / f"{state}.txt", ["i(vout)"])
        expected = fit.static_current(p, data["scale"], VDD, up_on, dn_on)
        assert data["i(vout)"] == pytest.approx(expected, rel=1e-7, abs=1e-13), state
