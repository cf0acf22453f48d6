import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin import budget  # noqa: E402
from modrin.charge import is_number  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "modrin.toml"
TOP_CELL = ROOT / "cells" / "modrin.spice"
LAYOUT_PICTURE = ROOT / "doc" / "layout_top.png"

NOMINAL_CURRENT = 100e-6  # mismatch is (IUP - IDN)/100 uA
FIGURE_SIZE = (6, 4)
DPI = 100
CORNER_COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]
KIND_COLOURS = {"matched": "tab:blue", "up_leading": "tab:red", "dn_leading": "tab:green", "partial": "tab:gray"}

PINS = {
    "VDD": ("supply", "1.62 to 1.98 V"),
    "VSS": ("ground", "substrate, the only ground"),
    "IREF": ("current input", "10 uA into the pin, sunk by an NMOS diode"),
    "EN": ("1.8 V level", "high runs the pump, low turns both sources off (pin states below)"),
    "UP": ("1.8 V level", "up pulse of the phase-frequency detector"),
    "DN": ("1.8 V level", "down pulse of the phase-frequency detector"),
    "OUT": ("analog", "to the loop filter, 0.7 to 1.05 V"),
}

# What the netlists do in each state of the input pins, in the words of the rows that judge it.
PIN_STATES = [
    ("low", "UP low, DN low",
     "Both sources are off: VBP and VBPC are clamped to VDD, VBN, VBNC and IBA to VSS. PRE is high, so REP is "
     "tied to OUT and VCN to VCP. OUT sees only leakage. IREF still sinks its current, through the start-up "
     "diode into the clamped VBNC. The supply current beyond IREF is the disabled row, which is judged in this "
     "state."),
    ("low", "UP or DN high",
     "As with both low, but the drive chains of UP and DN stay powered with EN low and leak according to their "
     "input state. At ff_hot the supply current beyond IREF is higher with UP or DN high than with both low, "
     "and with both high it exceeds 1 uA."),
    ("rising, until PRE falls", "any",
     "The bias starts with PRE still high, so REP stays tied to OUT and VCN to VCP. PRE falls 0.25 to 0.8 us "
     "after EN rises (the bias block's own row), and the replica loop takes over. The startup and restart "
     "rows judge the time to a steady current."),
    ("high", "UP low, DN low (S00)", "Both sources run into REP. OUT sees only the leakage of the off switches."),
    ("high", "UP high, DN low (S10)", "IUP flows out of OUT, and the N source runs into REP."),
    ("high", "UP low, DN high (S01)", "IDN is drawn from OUT, and the P source runs into REP."),
    ("high", "UP high, DN high (S11)",
     "IUP flows out of OUT and IDN is drawn from it. The replica loop holds their difference within the "
     "mismatch row."),
]

CONDITIONS = [
    ("Supply voltage, VDD", "1.62", "1.8", "1.98", "V"),
    ("Temperature", "-40", "27", "85", "C"),
    ("Reference current into IREF, from an ideal current source with nothing else on the pin", "", "10", "", "uA"),
    ("Reference frequency", "", "40", "", "MHz"),
    ("UP and DN pulse width in lock", "", "500", "", "ps"),
    ("UP and DN edges, each pin from an ideal source of its own (the skew row adds 200 ps)", "", "50", "", "ps"),
    ("Resistance from each of those sources into UP and DN", "", "500", "", "Ohm"),
    ("Output voltage, OUT", "0.7", "0.85", "1.05", "V"),
    ("Pump current", "", "100", "", "uA"),
]

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
VALUES_COLUMNS = {"row", "where", "value", "unit", "netlist"}
CHARGE_COLUMNS = ("cycle", "start_ns", "kind", "q_fc")
LINEARITY_COLUMNS = ("cycle", "error_ns", "q_fc", "residual_fc")

MODEL_NUMBERS = [
    "vdd", "temp", "curve_err_pp",
    "spur.fref_hz", "spur.kvco_hz_per_v", "spur.n", "spur.c1_f", "spur.r2_ohm", "spur.c2_f", "spur.cycles",
    "spur.lock_offset_s", "spur.spur_dbc",
    "fractional.seed", "fractional.cycles", "fractional.inband_rise_db", "fractional.largest_spur_dbc",
    "budget.sum_dbc", "budget.record_dbc",
]
MODEL_TEXTS = ["corner", "process", "netlist"]
MODEL_LISTS = [
    ("dc.vout", "dc.iup_transistor", "dc.inet_transistor", "dc.iup_model", "dc.inet_model"),
    ("check.vout", "check.inet_transistor", "check.inet_model"),
    ("cycles.error_ns", "cycles.q_transistor_fc", "cycles.q_model_fc"),
    ("spur.spectrum.freq_hz", "spur.spectrum.vctrl_v"),
]
LONE_KINDS = ("up_alone", "dn_alone")
SPUR_SETTINGS = [
    ("Reference frequency", "spur.fref_hz", 1e-6, "MHz"),
    ("VCO gain", "spur.kvco_hz_per_v", 1e-6, "MHz/V"),
    ("Division ratio N", "spur.n", 1, ""),
    ("C1", "spur.c1_f", 1e12, "pF"),
    ("R2", "spur.r2_ohm", 1e-3, "kOhm"),
    ("C2", "spur.c2_f", 1e12, "pF"),
    ("Reference cycles in the record", "spur.cycles", 1, ""),
    ("Phase offset in lock, UP leading", "spur.lock_offset_s", 1e12, "ps"),
]


class DatasheetError(Exception):
    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")


# READING
def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(path, f"cannot read the file ({error.strerror})") from None


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise DatasheetError(path, f"cannot read the file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(path, f"is not valid TOML ({error})") from None


def read_config(path):
    config = read_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners = list(config.get("corner", []))
    specs = list(config.get("spec", []))
    for include in includes:
        included = read_toml(ROOT / include)
        corners += included.get("corner", [])
        specs += included.get("spec", [])
    if not corners:
        raise DatasheetError(path, "has no [[corner]]")
    for spec in specs:
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(path, "a [[spec]] has no name or no figure")
    return corners, specs


def read_pins(path):
    match = re.search(r"^\.subckt\s+modrin\s+([^\n]*)$", read_text(path), re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise DatasheetError(path, "has no .subckt modrin line")
    pins = match.group(1).split()
    unknown = [pin for pin in pins if pin not in PINS]
    if unknown:
        raise DatasheetError(path, f"pin {unknown[0]} has no description in the datasheet")
    return pins


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip().startswith("|")]
    if len(lines) < 3 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise DatasheetError(path, "has no Markdown table with rows")
    header = split_cells(lines[0])
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise DatasheetError(path, f"has no {', '.join(missing)} column")

    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(path, f"a row has {len(cells)} cells, the header {len(header)}")
        row = dict(zip(header, cells))
        if row["Worst"] and not is_number(row["Worst"]):
            raise DatasheetError(path, f"the worst figure of '{row['Row']}' is not a number")
        rows.append(row)
    return rows


def read_values(path):
    text = read_text(path)
    try:
        lines = list(csv.DictReader(text.splitlines()))
    except csv.Error as error:
        raise DatasheetError(path, f"is not a readable CSV file ({error})") from None
    if not lines or not VALUES_COLUMNS <= set(lines[0]):
        raise DatasheetError(path, f"has no {', '.join(sorted(VALUES_COLUMNS))} columns")

    values = {}
    for number, line in enumerate(lines, 2):
        if None in line.values():
            raise DatasheetError(path, f"line {number} has fewer fields than the header")
        if not line["value"]:
            continue
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(path, f"line {number} ({line['row']} at {line['where']}) is not a number") from None
        values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def read_columns(path, columns):
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != columns:
        raise DatasheetError(path, f"the header is not '{' '.join(columns)}'")
    if len(lines) < 2:
        raise DatasheetError(path, "has no data rows")

    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(columns):
            raise DatasheetError(path, f"a line has {len(fields)} fields, expected {len(columns)}")
        for name, field in zip(columns, fields):
            if name == "kind":
                table[name].append(field)
            elif is_number(field):
                table[name].append(float(field))
            else:
                raise DatasheetError(path, f"'{field}' in column {name} is not a number")
    return {name: np.array(column) for name, column in table.items()}


def read_wrdata(path):
    """Vectors of an ngspice wrdata file with wr_vecnames, as (name, scale, values)."""
    names = None
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if names is None and not rows:
            if is_number(fields[0]):
                raise DatasheetError(path, "has no header line of vector names")
            names = fields
            continue
        if len(fields) != len(names):
            raise DatasheetError(path, f"line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(path, f"line {number} has a field that is not a number") from None
    if len(rows) < 2:
        raise DatasheetError(path, f"has {len(rows)} data rows, too few for a curve")
    data = np.array(rows).T

    # Without wr_singlescale the scale is repeated before every vector, and a
    # complex vector takes two columns under one name.
    vectors = []
    scale = data[0]
    index = 1
    while index < len(names):
        if names[index] == names[0]:
            scale = data[index]
        elif index + 1 < len(names) and names[index + 1] == names[index]:
            raise DatasheetError(path, f"vector {names[index]} is complex, expected real columns")
        else:
            vectors.append((names[index], scale, data[index]))
        index += 1
    if not vectors:
        raise DatasheetError(path, "has no vector besides its scale")
    return vectors


def read_loop(path):
    vectors = read_wrdata(path)
    if len(vectors) != 2:
        raise DatasheetError(path, f"has {len(vectors)} vectors, expected the gain in dB and the phase in degrees")
    (_, frequency, gain), (_, phase_frequency, phase) = vectors
    if not np.array_equal(frequency, phase_frequency) or np.any(frequency <= 0):
        raise DatasheetError(path, "the gain and phase frequencies differ or are not positive")
    return frequency, gain, phase


# MODEL FIT
def lookup(fit, key, path):
    value = fit
    for part in key.split("."):
        if not isinstance(value, dict) or part not in value:
            raise DatasheetError(path, f"has no key {key}")
        value = value[part]
    return value


def is_value(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_model_fit(path, corner):
    try:
        fit = json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(path, f"is not valid JSON ({error})") from None
    if not isinstance(fit, dict):
        raise DatasheetError(path, "is not a JSON object")

    for key in MODEL_TEXTS:
        if not isinstance(lookup(fit, key, path), str):
            raise DatasheetError(path, f"key {key} is not text")
    for key in MODEL_NUMBERS:
        if not is_value(lookup(fit, key, path)):
            raise DatasheetError(path, f"key {key} is not a number")
    for group in MODEL_LISTS:
        length = None
        for key in group:
            values = lookup(fit, key, path)
            if not isinstance(values, list) or len(values) < 2 or not all(is_value(value) for value in values):
                raise DatasheetError(path, f"key {key} is not a list of numbers")
            if length is not None and len(values) != length:
                raise DatasheetError(path, f"key {key} has {len(values)} values, {group[0]} has {length}")
            length = len(values)

    rows = lookup(fit, "budget.rows", path)
    if not isinstance(rows, list) or not rows:
        raise DatasheetError(path, "key budget.rows is not a list of parts")
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("part"), str):
            raise DatasheetError(path, "a part of budget.rows has no name")
        for key in ("spur_dbc", "v1_v"):
            if not is_value(row.get(key)):
                raise DatasheetError(path, f"part {row['part']} of budget.rows has no number {key}")

    if fit["corner"] != corner:
        raise DatasheetError(path, f"is for corner {fit['corner']}, its folder for {corner}")
    return fit


# RUN FOLDER
def read_run(run, config, pins_path):
    spec = Path(run) / "spec"
    corners, specs = read_config(config)
    names = [corner["name"] for corner in corners]
    run_data = {
        "corners": corners,
        "specs": specs,
        "pins": read_pins(pins_path),
        "table": read_table(spec / "table.md"),
        "table_path": spec / "table.md",
        "values": read_values(spec / "values.csv"),
        "charge": read_columns(spec / "locked" / "tt" / "charge_cycles.txt", CHARGE_COLUMNS),
        "linearity": {},
        "loop": {},
        "startup": {},
        "model": {},
    }
    for name in names:
        run_data["linearity"][name] = read_columns(
            spec / "linearity" / name / "linearity_cycles.txt", LINEARITY_COLUMNS
        )
        run_data["loop"][name] = {
            state: read_loop(spec / "loop" / name / f"loop_{state}.txt") for state in ("s00", "s11")
        }
        run_data["startup"][name] = read_wrdata(spec / "startup" / name / "startup.txt")
        run_data["model"][name] = read_model_fit(spec / "model" / name / "model_fit.json", name)
    run_data["rows"], run_data["misses"] = spec_rows(run_data)
    return run_data


# FORMATTING
def number(value, digits=5):
    if math.isinf(value):
        return "-inf" if value < 0 else "inf"
    return f"{value:.{digits}g}"


def cell(text):
    return text.replace("|", "\\|")


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(str(item)) for item in row) + " |" for row in rows]
    return lines


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g} {unit}".strip())
    if "max" in spec:
        parts.append(f"at most {spec['max']:g} {unit}".strip())
    return ", ".join(parts)


def source_text(spec, entries):
    if spec["figure"].startswith("model."):
        return "model"
    netlists = {netlist for _, _, netlist in entries}
    if netlists == {"schematic"}:
        return "schematic"
    if netlists <= {"configured", "extracted", "layout"}:
        return "extracted layout"
    return ", ".join(sorted(netlists))


def typical_text(entries, unit):
    if not entries:
        return "not run"
    exact = [value for where, value, _ in entries if where == "tt"]
    if exact:
        return f"{number(exact[0])} {unit}"
    swept = [value for where, value, _ in entries if where.startswith("tt ")]
    if not swept:
        return "no run at tt"
    return f"{number(min(swept))} to {number(max(swept))} {unit} ({len(swept)} runs)"


# SPECIFICATION ROWS
def spec_rows(run_data):
    by_about = {spec.get("about", spec["name"]): spec for spec in run_data["specs"]}
    rows, misses = [], []
    for row in run_data["table"]:
        spec = by_about.get(row["Row"])
        if spec is None:
            raise DatasheetError(run_data["table_path"], f"row '{row['Row']}' is not in the configuration")
        entries = run_data["values"].get(spec["name"], [])
        if entries and row["Worst"]:
            worst = f"{row['Worst']} {row['Unit']}"
            where = row["Where"]
        else:
            worst, where = "not run", ""
        status = row["Status"]
        if spec.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        limit = limit_text(spec)
        rows.append((row["Row"], limit, worst, where, typical_text(entries, row["Unit"]), source_text(spec, entries),
                     status))

        if status.startswith("met"):
            continue
        if where:
            misses.append(f"{row['Row']}: {worst} at {where} against {limit}, {status}")
        else:
            misses.append(f"{row['Row']}: not run, {status}")
    return rows, misses


# PLOTS
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, folder, name):
    figure.tight_layout()
    path = folder / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def colour(index):
    return CORNER_COLOURS[index % len(CORNER_COLOURS)]


def plot_dc(run_data, folder):
    figure, (current_axis, mismatch_axis) = new_figure(2)
    for index, (name, fit) in enumerate(run_data["model"].items()):
        dc = fit["dc"]
        vout = np.array(dc["vout"])
        iup_t, inet_t = np.array(dc["iup_transistor"]), np.array(dc["inet_transistor"])
        iup_m, inet_m = np.array(dc["iup_model"]), np.array(dc["inet_model"])
        current_axis.plot(vout, iup_t * 1e6, "^", color=colour(index), markersize=3)
        current_axis.plot(vout, (iup_t - inet_t) * 1e6, "v", color=colour(index), markersize=3)
        current_axis.plot(vout, iup_m * 1e6, "-", color=colour(index), linewidth=1, label=name)
        current_axis.plot(vout, (iup_m - inet_m) * 1e6, "--", color=colour(index), linewidth=1)
        check = fit["check"]
        check_vout, check_t = np.array(check["vout"]), np.array(check["inet_transistor"])
        line_vout = np.concatenate([vout, check_vout])
        order = np.argsort(line_vout)
        line_m = np.concatenate([inet_m, np.array(check["inet_model"])])[order]
        mismatch_axis.plot(vout, inet_t / NOMINAL_CURRENT * 100, "o", color=colour(index), markersize=3)
        mismatch_axis.plot(check_vout, check_t / NOMINAL_CURRENT * 100, "x", color=colour(index), markersize=4)
        mismatch_axis.plot(line_vout[order], line_m / NOMINAL_CURRENT * 100, "-", color=colour(index), linewidth=1)
    current_axis.set_ylabel("IUP, IDN (uA)")
    current_axis.set_title("IUP (up triangles) and IDN (down); lines are the model", fontsize=9)
    current_axis.legend(fontsize=7, ncol=2)
    mismatch_axis.set_xlabel("V(OUT) (V)")
    mismatch_axis.set_ylabel("(IUP - IDN)/100 uA (%)")
    for axis in (current_axis, mismatch_axis):
        axis.grid(True, alpha=0.3)
    return save(figure, folder, "dc.png")


def plot_charge(run_data, folder):
    charge = run_data["charge"]
    figure, (axis,) = new_figure()
    for kind, kind_colour in KIND_COLOURS.items():
        chosen = (charge["kind"] == kind) & np.isfinite(charge["q_fc"])
        if chosen.any():
            axis.plot(charge["cycle"][chosen], charge["q_fc"][chosen], "o", color=kind_colour, markersize=4,
                      label=kind.replace("_", " "))
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("charge into the filter (fC)")
    axis.set_title("Charge per cycle, locked testbench at tt", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    return save(figure, folder, "charge_tt.png")


def line_departure(error, charge):
    usable = np.isfinite(error) & np.isfinite(charge)
    slope, offset = np.polyfit(error[usable], charge[usable], 1)
    return charge - (slope * error + offset)


def plot_linearity(run_data, folder):
    figure, (charge_axis, departure_axis) = new_figure(2)
    for index, name in enumerate(run_data["model"]):
        transistors = run_data["linearity"][name]
        cycles = run_data["model"][name]["cycles"]
        # the lone UP and DN pulses of the fit run are no phase error of a locked loop
        paired = np.array([kind not in LONE_KINDS for kind in cycles.get("kind", ["paired"] * len(cycles["error_ns"]))])
        error_model = np.array(cycles["error_ns"])[paired]
        q_model = np.array(cycles["q_model_fc"])[paired]
        charge_axis.plot(transistors["error_ns"], transistors["q_fc"], "o", color=colour(index), markersize=3,
                         label=name)
        charge_axis.plot(error_model, q_model, "x", color=colour(index), markersize=4)
        driven = np.isfinite(transistors["residual_fc"])
        departure_axis.plot(transistors["error_ns"][driven], transistors["residual_fc"][driven], "o",
                            color=colour(index), markersize=3)
        departure_axis.plot(error_model, line_departure(error_model, q_model), "x", color=colour(index),
                            markersize=4)
    charge_axis.set_ylabel("charge (fC)")
    charge_axis.set_title("Transistors (dots) and model (crosses)", fontsize=9)
    charge_axis.legend(fontsize=7, ncol=2)
    departure_axis.set_xlabel("phase error, UP leading (ns)")
    departure_axis.set_ylabel("from best line (fC)")
    for axis in (charge_axis, departure_axis):
        axis.grid(True, alpha=0.3)
    return save(figure, folder, "linearity.png")


def plot_loop(run_data, folder):
    figure, (gain_axis, phase_axis) = new_figure(2)
    for index, (name, states) in enumerate(run_data["loop"].items()):
        for state, style in (("s00", "-"), ("s11", "--")):
            frequency, gain, phase = states[state]
            label = f"{name} {state.upper()}"
            gain_axis.semilogx(frequency, gain, style, color=colour(index), linewidth=1, label=label)
            phase_axis.semilogx(frequency, phase, style, color=colour(index), linewidth=1)
    gain_axis.axhline(0, color="black", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_title("Replica loop, S00 solid, S11 dashed", fontsize=9)
    gain_axis.legend(fontsize=6, ncol=4)
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylabel("phase (deg)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    return save(figure, folder, "loop.png")


def plot_startup(run_data, folder):
    count = max(len(vectors) for vectors in run_data["startup"].values())
    figure, axes = new_figure(count)
    for index, (name, vectors) in enumerate(run_data["startup"].items()):
        for axis, (vector, time, values) in zip(axes, vectors):
            axis.plot(time * 1e6, values * 1e6, color=colour(index), linewidth=1, label=name)
            axis.set_ylabel(f"{vector} (uA)", fontsize=8)
    axes[0].set_title("Start-up from EN at 0.1 us, OUT held at 0.85 V", fontsize=9)
    for axis in axes:
        axis.set_xlim(0, 3)  # settled long before the 10 us the testbench runs
    axes[0].legend(fontsize=7, ncol=2)
    axes[-1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    return save(figure, folder, "startup.png")


def plot_spur(run_data, folder):
    figure, (axis,) = new_figure()
    for index, (name, fit) in enumerate(run_data["model"].items()):
        spectrum = fit["spur"]["spectrum"]
        frequency, amplitude = np.array(spectrum["freq_hz"]), np.array(spectrum["vctrl_v"])
        shown = (frequency > 0) & (amplitude > 0)
        few = shown.sum() <= 50
        axis.semilogy(frequency[shown] / 1e6, amplitude[shown], marker="o" if few else "", markersize=3,
                      linestyle=":" if few else "-", linewidth=0.8, color=colour(index),
                      label=f"{name}, spur {number(fit['spur']['spur_dbc'], 4)} dBc")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("V(OUT) amplitude (V)")
    axis.set_title("Spur record of the model at each corner (estimate)", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.3)
    return save(figure, folder, "spur.png")


def write_plots(run_data, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "dc": plot_dc(run_data, folder),
        "charge": plot_charge(run_data, folder),
        "linearity": plot_linearity(run_data, folder),
        "loop": plot_loop(run_data, folder),
        "startup": plot_startup(run_data, folder),
        "spur": plot_spur(run_data, folder),
    }


# DOCUMENT
def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100, break_long_words=False, break_on_hyphens=False).split("\n")


def picture(text, path, output):
    return [f"![{text}]({Path(os.path.relpath(path, output.parent)).as_posix()})", ""]


def corner_lines(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives))
    return table_lines(("Corner", "Process", "VDD (V)", "Temp (C)", "Resistors and capacitors"), rows)


def in_brackets(text):
    return f" ({text})" if text else ""


def figure_spec(specs, figure):
    for spec in specs:
        if spec["figure"] == figure:
            return spec
    return {}


def model_lines(models):
    rows = []
    for name, fit in models.items():
        rows.append((
            name, fit["process"], f"{fit['vdd']:g}", f"{fit['temp']:g}", fit["netlist"],
            number(fit["curve_err_pp"], 3), number(fit["spur"]["spur_dbc"], 4),
        ))
    header = ("Corner", "Process", "VDD (V)", "Temp (C)", "Fitted on", "Curve difference (pp)", "Spur, estimate (dBc)")
    return table_lines(header, rows)


def settings_lines(models):
    rows = []
    for label, key, scale, unit in SPUR_SETTINGS:
        values = [number(lookup(fit, key, "") * scale) for fit in models.values()]
        rows.append((f"{label} ({unit})" if unit else label, *values))
    return table_lines(("Setting", *models), rows)


def budget_lines(models, samples=None):
    parts = []
    for fit in models.values():
        parts += [row["part"] for row in fit["budget"]["rows"] if row["part"] not in parts]
    rows = []
    for part in parts:
        cells = []
        for fit in models.values():
            found = [row for row in fit["budget"]["rows"] if row["part"] == part]
            if found:
                cells.append(f"{number(found[0]['spur_dbc'], 4)} ({number(found[0]['v1_v'] * 1e6, 3)} uV)")
            else:
                cells.append("")
        rows.append((part, *cells))
    rows.append(("sum of the parts", *(number(fit["budget"]["sum_dbc"], 4) for fit in models.values())))
    rows.append(("spur record", *(number(fit["budget"]["record_dbc"], 4) for fit in models.values())))
    if samples:
        worst = [budget.budget(fit["parameters"], samples) for fit in models.values()]
        rows.append(("mismatch of the worst sample", *(
            f"{number(result['rows'][3]['spur_dbc'], 4)} ({number(result['rows'][3]['v1_v'] * 1e6, 3)} uV)"
            for result in worst)))
        rows.append(("sum with the worst sample", *(number(result["sum_worst_dbc"], 4) for result in worst)))
    return table_lines(("Part", *(f"{name}: dBc (V1)" for name in models)), rows)


def fractional_lines(models):
    rows = []
    for name, fit in models.items():
        fractional = fit["fractional"]
        rows.append((
            name, f"{fractional['seed']:g}", f"{fractional['cycles']:g}",
            number(fractional["inband_rise_db"], 3), number(fractional["largest_spur_dbc"], 4),
        ))
    return table_lines(("Corner", "Seed", "Cycles", "In-band rise (dB)", "Largest in-band spur (dBc)"), rows)


def document(run_data, label, output, images, layout):
    specs = run_data["specs"]
    models = run_data["model"]
    rows, misses = run_data["rows"], run_data["misses"]
    charge = {where: value for where, value, _ in run_data["values"].get("charge", [])}
    gain = {where: value for where, value, _ in run_data["values"].get("function_typical", [])}
    model_match = limit_text(figure_spec(specs, "model.curve_err_pp"))
    spur = limit_text(figure_spec(specs, "model.spur_dbc"))
    fitted = ", ".join(sorted({fit["netlist"] for fit in models.values()}))
    charge_limit = in_brackets(limit_text(figure_spec(specs, "locked.qnet_fc")))
    startup_limit = in_brackets(limit_text(figure_spec(specs, "startup.t_settle_us")))

    lines = ["# Modrin charge pump", ""]
    lines += paragraph(f"Generated by python/modrin/datasheet.py from {label}. Do not edit by hand.")
    lines += [""]
    lines += paragraph(
        "Modrin is the charge pump of a 2.4 GHz fractional-N synthesizer in SKY130 with 1.8 V devices.",
        "It pumps 100 uA at a 40 MHz reference.",
        "Both current sources run all the time, and a switch pair steers each of them either to OUT or to REP,",
        "the middle node of a replica branch.",
        "A two-stage amplifier holds REP at the voltage of OUT by moving the gate of a small control part in",
        "every N source, so the pump balances IUP against IDN at the output voltage itself and the source nodes",
        "keep their voltage whichever way they are steered.",
        "Its main figure is the net charge per reference cycle in locked operation, which sets the reference spur.",
    )

    # PINS AND CONDITIONS
    lines += ["", "## Pins", ""]
    lines += table_lines(("Pin", "Type", "Description"), [(pin, *PINS[pin]) for pin in run_data["pins"]])
    lines += ["", "### Pin states", ""]
    lines += table_lines(("EN", "UP and DN", "Behaviour"), PIN_STATES)
    lines += ["", "## Operating conditions", ""]
    lines += table_lines(("Parameter", "Min", "Typ", "Max", "Unit"), CONDITIONS)
    lines += [""]
    lines += paragraph(
        "Every row is judged at the corners below unless the specification names fewer.",
        "The mismatch rows add fixed-seed mismatch samples at tt, and some rows add swept conditions, which the",
        "Where column of the results names.",
    )
    lines += [""]
    lines += corner_lines(run_data["corners"])

    # ROWS
    lines += ["", "## Results", ""]
    lines += paragraph(
        "Each row of the specification is given with its limit, the worst figure with the corner where it",
        "occurs, and the figure at tt (the range over the runs at tt where the row has several).",
        "The Source column gives where the figure comes from: the extracted layout (the top cell `modrin`, or",
        "its extracted leaf cells in the loop testbench) or the Verilog-A model.",
        "The extracted layout is Magic's extraction with the fingers of each device joined into one instance",
        "(`make extracted`).",
        "A stretch row is printed and gates nothing, and a row with no figure in this run reads \"not run\".",
    )
    lines += [""]
    lines += table_lines(("Row", "Limit", "Worst", "Where", "At tt", "Source", "Status"), rows)
    lines += [""]
    if misses:
        lines += ["These rows are not met or were not run:", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines += ["Every row is met."]

    # TRANSISTOR FIGURES
    lines += ["", "## Transistor-level figures", "", "### Current and mismatch against output voltage", ""]
    lines += picture("IUP, IDN and mismatch against V(OUT) at each corner, with the model", images["dc"], output)
    lines += paragraph(
        "IUP is the current out of OUT in S10 (UP high, DN low), and IDN is IUP less the current in S11 (both",
        "high). The points are the transistor sweeps that the model bench recorded on the",
        f"{fitted} netlist of the top, and the lines are the model fitted at the same corner.",
        "The crosses in the mismatch plot are the S11 points that the fit did not use, where the model is judged.",
    )
    lines += ["", "### Charge per cycle in locked operation", ""]
    lines += picture("Charge per cycle in the locked testbench at tt", images["charge"], output)
    sentences = [
        "Each point is the charge into the loop filter in one reference cycle of the locked testbench at tt,",
        "with matched pulses and with UP or DN leading by 1 ns.",
        "The drawn top loads UP and DN unequally, and the resistive drive of the operating conditions delays",
        "both edges of a pulse alike.",
        "A driver whose rising and falling edges differ in strength turns the unequal loads of UP and DN into a",
        "difference in pulse width, and with kit inverter cells (inv_2, inv_4) as the drive the net charge at",
        f"ss_cold fails the net charge row{charge_limit}.",
    ]
    if "tt" in charge and "tt" in gain:
        sentences += [
            f"In this run the net charge per cycle is {number(charge['tt'])} fC and the phase-error-to-charge",
            f"gain is {number(gain['tt'])} uA.",
        ]
    lines += paragraph(*sentences)
    lines += ["", "### Charge against phase error", ""]
    lines += picture("Charge per cycle against phase error, transistors and model", images["linearity"], output)
    lines += paragraph(
        "The dots are the linearity testbench, whose fixed-seed phase error is new every cycle, and the crosses",
        "are the model in the model bench's record.",
        "The lower plot gives the departure of each from its own best straight line, for the transistors as the",
        "linearity testbench reports it.",
    )
    lines += ["", "### Replica loop", ""]
    lines += picture("Replica loop gain and phase at each corner", images["loop"], output)
    lines += paragraph(
        "The loop testbench breaks the replica loop at VCN, in S00 with the loop filter on OUT and in S11 with",
        "OUT held at 0.85 V. The phase margin row takes the lower margin of the two states.",
    )
    lines += ["", "### Start-up", ""]
    lines += picture("Start-up from enable at each corner", images["startup"], output)
    lines += paragraph(
        "The start-up testbench raises EN with OUT held at 0.85 V.",
        "The upper panel is IUP in S10 and the lower one the net current in S11, at each corner.",
        "Capacitance on IREF slows start-up, and a few pF on the pin take start-up at ss_cold past the startup",
        f"row{startup_limit}.",
    )
    lines += ["", "### Acquisition", ""]
    lines += paragraph(
        "Every row judges locked operation.",
        "During a long acquisition pulse one main source is dumped into REP alone, and the replica loop drives",
        "VCN to the end of its authority (Modrin architecture, Pump states).",
        "No row measures the charge of such pulses.",
    )

    # MODEL
    lines += ["", "## Model", ""]
    lines += paragraph(
        "The Verilog-A model of `modrin` is event-free and takes UP and DN as voltages.",
        "It is fitted at each corner from the model bench's transistor runs on the netlist that the Fitted on",
        "column names, and it carries the long spur records.",
        "Every spur figure below is an estimate by the model.",
    )
    lines += [""]
    lines += model_lines(models)
    lines += [""]
    sentences = [
        "The curve difference is the largest difference between the mismatch-against-output curves of the model",
        "and the transistors, taken at output voltages that the fit did not use.",
        "The fit takes the points halfway along the 25 mV grid from 0.7 to 1.05 V, and the model is judged on",
        "the grid itself, both ends included.",
    ]
    if model_match:
        sentences.append(f"The specification's limit is {model_match}.")
    sentences += [
        "The spur is the narrowband FM sideband of the control-voltage ripple at the reference,",
        "20 log10(Kvco V1/(2 fref)), where V1 is the ripple's fundamental amplitude in the model's record.",
    ]
    if spur:
        sentences.append(f"The specification's stretch limit is {spur}.")
    sentences.append("The record runs the model in the synthesizer's loop with these settings.")
    lines += paragraph(*sentences)
    lines += [""]
    lines += settings_lines(models)
    lines += [""]
    lines += picture("Spectrum of V(OUT) in the model's spur record (estimate)", images["spur"], output)
    lines += ["### Spur budget (estimate)", ""]
    lines += paragraph(
        "The budget splits the reference spur into its parts, each with the fundamental amplitude V1 of its",
        "ripple on OUT. The sum of the parts is set against the spur of the model's record.",
    )
    lines += [""]
    samples = [value for where, value, _ in sorted(
        run_data["values"].get(budget.MISMATCH_ROW, []),
        key=lambda entry: int(entry[0].rsplit(" ", 1)[-1]) if budget.MISMATCH_WHERE.fullmatch(entry[0]) else 0)
        if budget.MISMATCH_WHERE.fullmatch(where)]
    lines += budget_lines(models, samples)
    lines += ["", "### Fractional-N operation (estimate)", ""]
    lines += paragraph(
        "The model also runs a fixed-seed fractional-N record in the same loop.",
        "The table gives the rise of the in-band phase noise against an ideal linear pump and the largest",
        "in-band spur from the pump's departure from a straight line.",
    )
    lines += [""]
    lines += fractional_lines(models)

    # LAYOUT
    lines += ["", "## Layout", ""]
    lines += picture("The drawn top cell", layout, output)
    lines += paragraph(
        "The drawn top cell has the bias at the upper left, the amplifier at the lower left and the core with Cr",
        "at the right.",
    )
    return "\n".join(lines) + "\n"


# COMMAND
def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet", description="Datasheet of Modrin from a signoff run folder.")
    parser.add_argument("run", help="run folder of signoff run signoff/modrin.toml (build/signoff/modrin)")
    parser.add_argument("--run", dest="label", required=True, help="words that name the run")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--config", default=str(CONFIG), help="configuration of the run")
    parser.add_argument("--layout", default=str(LAYOUT_PICTURE), help="picture of the drawn top")
    arguments = parser.parse_args(argv[1:])

    output = Path(arguments.output)
    layout = Path(arguments.layout)
    try:
        if not layout.is_file():
            raise DatasheetError(layout, "no such file")
        run_data = read_run(arguments.run, arguments.config, TOP_CELL)
        output.parent.mkdir(parents=True, exist_ok=True)
        images = write_plots(run_data, output.with_suffix(""))
        text = document(run_data, arguments.label, output, images, layout)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"datasheet: {output} written with {len(images)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
