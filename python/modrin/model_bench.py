import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin import budget, fit, records  # noqa: E402
from modrin.phase_drive import FALL_DELAY  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "modrin.va"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
EDGE_STEPS = 3


class BenchError(Exception):
    pass


# RUNS
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def write_deck(folder, name, title, body, header, netlist=None, generated=()):
    lines = [f"* {title}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += [f".include {folder / part}" for part in generated]
    lines.append(f".include {BENCHES / body}")
    lines.append(".end")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def start(folder, deck):
    log = open(folder / (deck.stem + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log, deck


def finish(run):
    # A hung run is ended by signoff's own limit on the bench, so none is set here.
    process, log, deck = run
    status = process.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    if status != 0 or "error" in text.lower().replace("errors=", ""):
        errors = [line for line in text.splitlines() if "error" in line.lower()][:3]
        raise BenchError(f"{deck.name}: ngspice failed (exit {status}): {' | '.join(errors)}")


def simulate(folder, *decks):
    runs = [start(folder, deck) for deck in decks]
    failures = []
    for run in runs:
        try:
            finish(run)
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


def same_points(first, second):
    return len(first) == len(second) and np.allclose(first, second, rtol=0, atol=1e-6)


def read_sweeps(folder, prefix):
    sweeps = {state: fit.read_columns(folder / f"{prefix}_{state}.txt", ["i(vout)"]) for state in ("s11", "s10", "s00")}
    if not same_points(sweeps["s00"]["scale"], sweeps["s10"]["scale"]):
        raise BenchError(f"{prefix}_s00.txt: sweep points differ from {prefix}_s10.txt")
    return sweeps


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "modrin.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "modrin.osdi").exists():
        raise BenchError(f"openvaf failed: {result.stderr.strip()[-300:]}")


def netlist_kind(netlist):
    """What signoff handed the bench, from the comment lines at the head of the netlist. signoff heads
    a schematic cell "* modrin", Magic's netlist "* modrin, extracted by Magic" and the project's own
    extraction (here Magic's, with the fingers of each device joined) "* modrin, extracted by the
    project"; in a sign-off run a line naming the bench comes first."""
    head = []
    for line in Path(netlist).read_text(errors="replace").splitlines():
        if line.strip() and not line.lstrip().startswith("*"):
            break
        head.append(line.strip())
    if any(re.fullmatch(r"\*\s*\S+,\s*extracted by (Magic|the project)", line) for line in head):
        return "extracted layout"
    if any(re.fullmatch(r"\*\s*\S+", line) for line in head):
        return "schematic"
    raise BenchError(f"{netlist}: cannot tell the schematic from an extraction by the comment lines at its head")


# MEASUREMENTS ON A PULSE RECORD
def lone_pulse_figures(data, kinds, refs, iup, idn, leak):
    time, current = data["scale"], data["i(vout)"]
    charges = fit.cycle_charges(time, current, refs)
    up_cycle = kinds.index("up_alone")
    dn_cycle = kinds.index("dn_alone")
    up_ref, dn_ref = refs[up_cycle], refs[dn_cycle]
    matched = [k for k, kind in enumerate(kinds[:up_cycle]) if kind == "matched"][-2:]
    return charges, {
        "q_matched": float(np.mean(charges[matched])),
        "q_up_alone": float(charges[up_cycle]),
        "q_dn_alone": float(charges[dn_cycle]),
        "delay_up": fit.turn_on_time(time, current, up_ref, iup),
        "delay_dn": fit.turn_on_time(time, current, dn_ref, -idn),
        "intercept_up": fit.turn_on_intercept(time, current, up_ref - 5e-9, up_ref, iup) - leak * 5.4e-9,
        "intercept_dn": fit.turn_on_intercept(time, current, dn_ref - 5e-9, dn_ref, -idn) - leak * 5.4e-9,
    }


def model_cycles(folder, p, names, header, kinds, refs):
    (folder / "model_card.inc").write_text(fit.model_card(p))
    deck = write_deck(folder, "model_cycles.sp", "Modrin model, fit pulses", "model_cycles.inc", header,
                      generated=("cycles_drive.inc", "model_card.inc"))
    simulate(folder, deck)
    data = fit.read_columns(folder / "model_cycles.txt", names)
    return lone_pulse_figures(data, kinds, refs, p["iup_c0"], p["iup_c0"] - p["inet_c0"], p["ileak_c0"])


def record(folder, p, header, errors, comment, stop_step="100p", body="model_record.inc"):
    kinds = ["random"] * len(errors)
    drive = records.drive_text(kinds, list(errors), "record_stop", comment)
    (folder / "record_drive.inc").write_text(drive + f".param record_step={stop_step}\n")
    (folder / "model_card.inc").write_text(fit.model_card(p))
    deck = write_deck(folder, "model_record.sp", "Modrin model, loop filter record", body, header,
                      generated=("record_drive.inc", "model_card.inc"))
    simulate(folder, deck)
    names = ["v(filt)", "v(mid)", "i(vfilter)"] if body == "model_record.inc" else ["v(filt)", "v(mid)"]
    data = fit.read_columns(folder / "record.txt", names)
    refs = records.references(len(errors))
    charges = records.filter_charges(data["scale"], data["v(filt)"], data["v(mid)"], refs)
    return data, refs, charges


# BENCH
def run(env):
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    kind = netlist_kind(netlist)
    vdd = float(env["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    compile_model(folder)

    # transistors: static sweeps and the pulse train
    kinds, errors = records.fit_schedule()
    refs = records.references(len(kinds))
    (folder / "cycles_drive.inc").write_text(
        records.drive_text(kinds, errors, "cycles_stop", "Generated by python/modrin/model_bench.py, fit pulses"))
    dc_deck = write_deck(folder, "transistor_dc.sp", "Modrin transistors, static curves", "transistor_dc.inc",
                         header, netlist)
    cycles_deck = write_deck(folder, "transistor_cycles.sp", "Modrin transistors, fit pulses",
                             "transistor_cycles.inc", header, netlist, generated=("cycles_drive.inc",))
    simulate(folder, dc_deck, cycles_deck)

    # static fit on the S10 points, with S11 taken at the same voltages
    sweeps = read_sweeps(folder, "dc")
    vout, s11_vout = sweeps["s10"]["scale"], sweeps["s11"]["scale"]
    fit_index, _ = fit.split_sweep(s11_vout, vout)
    p = fit.fit_static(vout, sweeps["s11"]["i(vout)"][fit_index], sweeps["s10"]["i(vout)"],
                       sweeps["s00"]["i(vout)"], vdd)

    # edges: a first guess, then one secant step on the compiled model
    names = ["v(up)", "v(dn)", "i(vout)"]
    transistor = fit.read_columns(folder / "cycles.txt", names)
    q_transistor, lone = lone_pulse_figures(transistor, kinds, refs, p["iup_c0"], p["iup_c0"] - p["inet_c0"],
                                            p["ileak_c0"])
    p = fit.edge_start(p, lone, FALL_DELAY, p["ileak_c0"] * records.PERIOD)
    for step in range(EDGE_STEPS):
        q_memoryless, lone_model = model_cycles(folder, p, names, header, kinds, refs)
        p = fit.edge_correction(p, lone, lone_model)

    # memory from what a memoryless model leaves, from the first lone pulse on
    up, dn = records.pulses(kinds, errors)
    first = kinds.index("up_alone")
    memory = fit.fit_memory(q_transistor - q_memoryless, up, dn, refs, p, slice(first, None))
    p["k_mem"], p["tau_mem"] = memory["k_mem"], memory["tau_mem"]
    for step in range(EDGE_STEPS - 1):
        q_model, lone_model = model_cycles(folder, p, names, header, kinds, refs)
        p = fit.edge_correction(p, lone, lone_model)
    q_model, lone_model = model_cycles(folder, p, names, header, kinds, refs)

    (folder / "model_card.inc").write_text(fit.model_card(p))
    dc_model = write_deck(folder, "model_dc.sp", "Modrin model, static curves", "model_dc.inc", header,
                          generated=("model_card.inc",))
    simulate(folder, dc_model)
    model_sweeps = read_sweeps(folder, "model_dc")
    for state in ("s11", "s10"):
        if not same_points(model_sweeps[state]["scale"], sweeps[state]["scale"]):
            raise BenchError(f"model_dc_{state}.txt: sweep points differ from dc_{state}.txt")
    s11_transistor, s11_model = sweeps["s11"]["i(vout)"], model_sweeps["s11"]["i(vout)"]
    off_fit = fit.off_fit_error(s11_vout, vout, s11_transistor, s11_model)
    check_index = off_fit["check_index"]
    curve_err = off_fit["error_pp"]
    fit_residual = fit.curve_error_pp(vout, s11_transistor[fit_index], s11_model[fit_index])

    # reference spur: the model locked in the loop filter
    matched = [k for k, kind in enumerate(kinds[:first]) if kind == "matched"][-1]
    gain = p["iup_c0"]
    offset = -float(q_model[matched]) / gain
    data, rec_refs, rec_charges = record(
        folder, p, header, [offset] * records.LOCK_CYCLES, "Generated by python/modrin/model_bench.py, lock")
    offset -= float(np.mean(rec_charges[-4:])) / gain
    data, rec_refs, rec_charges = record(
        folder, p, header, [offset] * records.SPUR_CYCLES, "Generated by python/modrin/model_bench.py, spur")
    start_time = rec_refs[-records.SPUR_WINDOW] - 5e-9
    stop_time = rec_refs[-1] - 5e-9 + records.PERIOD
    frequencies, amplitudes = records.ripple_spectrum(data["scale"], data["v(filt)"], start_time, stop_time)
    spur = budget.spur_dbc(amplitudes[0], fref_hz=records.FREF)
    lock_residual = float(np.mean(rec_charges[-records.SPUR_WINDOW:]))

    # fractional-N record
    fractional = records.fractional_errors() + offset
    data_f, _, frac_charges = record(
        folder, p, header, list(fractional), "Generated by python/modrin/model_bench.py, fractional-N record",
        stop_step="5p", body="model_fractional.inc")
    frac = records.fractional_figures(frac_charges, fractional, records.loop_bandwidth())

    # error budget from the fitted parameters
    split = budget.budget(p)
    agreement = budget.agreement_db(split["sum_dbc"], spur)

    result = {
        "corner": env["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "netlist": kind,
        "parameters": p,
        "dc": {
            "vout": vout.tolist(),
            "iup_transistor": sweeps["s10"]["i(vout)"].tolist(),
            "inet_transistor": s11_transistor[fit_index].tolist(),
            "ileak_transistor": sweeps["s00"]["i(vout)"].tolist(),
            "iup_model": model_sweeps["s10"]["i(vout)"].tolist(),
            "inet_model": s11_model[fit_index].tolist(),
            "ileak_model": model_sweeps["s00"]["i(vout)"].tolist(),
        },
        "check": {
            "vout": s11_vout[check_index].tolist(),
            "inet_transistor": s11_transistor[check_index].tolist(),
            "inet_model": s11_model[check_index].tolist(),
            "worst_vout": off_fit["worst_vout"],
        },
        "curve_err_pp": curve_err,
        "fit_residual_pp": fit_residual,
        "cycles": {
            "kind": kinds,
            "error_ns": [e * 1e9 for e in errors],
            "q_transistor_fc": (q_transistor * 1e15).tolist(),
            "q_model_fc": (q_model * 1e15).tolist(),
            "lone_transistor": lone,
            "lone_model": lone_model,
        },
        "memory_fit": memory,
        "spur": {
            "fref_hz": records.FREF, "kvco_hz_per_v": records.KVCO, "n": records.DIVIDER,
            "c1_f": records.C1, "r2_ohm": records.R2, "c2_f": records.C2,
            "cycles": records.SPUR_CYCLES, "window_cycles": records.SPUR_WINDOW,
            "lock_offset_s": offset, "lock_residual_c": lock_residual, "spur_dbc": spur,
            "spectrum": {"freq_hz": frequencies.tolist(), "vctrl_v": amplitudes.tolist()},
        },
        "fractional": {
            "seed": records.FRACTIONAL_SEED, "cycles": records.FRACTIONAL_CYCLES, "fraction": records.FRACTION,
            "bandwidth_hz": records.loop_bandwidth(),
            "inband_rise_db": frac["inband_rise_db"], "largest_spur_dbc": frac["largest_spur_dbc"],
            "spectrum": {"freq_hz": frac["frequency_hz"], "phase_rad2_per_hz": frac["pump_rad2_per_hz"],
                         "ideal_rad2_per_hz": frac["ideal_rad2_per_hz"]},
        },
        "budget": {"rows": split["rows"], "sum_dbc": split["sum_dbc"], "record_dbc": spur,
                   "agreement_db": agreement},
    }
    (folder / "model_fit.json").write_text(json.dumps(result, indent=1, default=float) + "\n")

    matched_cycles = [k for k, kind in enumerate(kinds) if k >= first]
    cycle_err = float(np.sqrt(np.mean((q_model[matched_cycles] - q_transistor[matched_cycles]) ** 2)))
    figures = {
        "curve_err_pp": curve_err,
        "curve_err_vout": off_fit["worst_vout"],
        "fit_residual_pp": fit_residual,
        "spur_dbc": spur,
        "budget_sum_dbc": split["sum_dbc"],
        "budget_agreement_db": agreement,
        "cycle_err_fc": cycle_err * 1e15,
        "inband_rise_db": frac["inband_rise_db"],
        "fractional_spur_dbc": frac["largest_spur_dbc"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    print("* spur figures are estimates from the model")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run(environment())
    except (BenchError, fit.FitError, records.RecordError, budget.BudgetError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
