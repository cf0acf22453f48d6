import os
import re
import sys

import numpy as np

# SCHEDULE OF THE LOCKED TESTBENCH
PERIOD = 25e-9
PHASE_STEP = 1e-9  # the deck's default lead
SCHEDULE = ["matched"] * 32 + ["up_leading"] * 8 + ["dn_leading"] * 8
MATCHED = slice(16, 32)
UP_LEADING = slice(32, 40)
DN_LEADING = slice(40, 48)
COLUMNS = 4  # time, V(UP), V(DN), I(VFILTER)

# SPICE NUMBERS
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class MeasurementError(Exception):
    pass


# PHASE STEP
def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    mantissa, suffix = match.groups()
    return float(mantissa) * SCALE[suffix.lower()] if suffix else float(mantissa)


def read_phase_step(environment):
    text = environment.get("SIGNOFF_LEAD")
    if text is None:
        return PHASE_STEP
    try:
        value = spice_number(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_LEAD is {text!r}, not a SPICE number") from None
    if not (np.isfinite(value) and value > 0):
        raise MeasurementError(f"SIGNOFF_LEAD is {text!r}, the phase step must be positive and finite")
    return value


# READING
def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path, columns=COLUMNS):
    try:
        with open(path, errors="replace") as file:
            lines = file.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read the file ({error.strerror})") from None

    # A final line without a line end is dropped because the write was cut,
    # and its last number may be cut short without looking wrong.
    if lines and not lines[-1].endswith("\n"):
        lines.pop()

    rows = []
    line_numbers = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not is_number(fields[0]):
            if len(fields) != columns:
                raise MeasurementError(f"the header names {len(fields)} columns, expected {columns}")
            continue
        if len(fields) != columns:
            raise MeasurementError(f"line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"line {number} has a field that is not a number") from None
        line_numbers.append(number)

    if len(rows) < 2:
        raise MeasurementError(f"{len(rows)} data rows, too few for a waveform")
    data = np.array(rows)

    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasurementError(f"line {line_numbers[bad[0]]} has a value that is not finite")
    bad = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if bad.size:
        raise MeasurementError(f"time goes backwards on line {line_numbers[bad[0] + 1]}")

    return data.T


# EDGES AND PULSES
def crossing_times(time, signal, level, index):
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(time, signal):
    level = (signal.min() + signal.max()) / 2
    above = signal >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return crossing_times(time, signal, level, rising), crossing_times(time, signal, level, falling)


def pulse_width(rises, falls, start, end, name, cycle):
    inside = rises[(rises >= start) & (rises < end)]
    if inside.size != 1:
        raise MeasurementError(f"cycle {cycle} has {inside.size} {name} pulses, expected 1")
    later = falls[falls > inside[0]]
    if later.size == 0 or later[0] > end:
        raise MeasurementError(f"the {name} pulse of cycle {cycle} does not end within its cycle")
    return later[0] - inside[0]


def pulse_kind(up_width, dn_width, phase_step=PHASE_STEP):
    lead = up_width - dn_width
    if lead > phase_step / 2:
        return "up_leading"
    if lead < -phase_step / 2:
        return "dn_leading"
    return "matched"


# CHARGE
def cumulative_charge(time, current, at):
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    charge = np.concatenate(([0.0], np.cumsum(steps)))

    # Finish the trapezoid from the last sample up to each point, so that a
    # boundary between samples is integrated exactly on the linear current.
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    width = time[index + 1] - time[index]
    partial = at - time[index]
    fraction = np.divide(partial, width, out=np.zeros_like(partial), where=width > 0)
    current_at = current[index] + fraction * (current[index + 1] - current[index])
    return charge[index] + partial * (current[index] + current_at) / 2


# CYCLES
def measure_cycles(time, up, dn, current, phase_step=PHASE_STEP):
    up_rises, up_falls = edge_times(time, up)
    dn_rises, dn_falls = edge_times(time, dn)
    if up_rises.size == 0:
        raise MeasurementError("V(UP) has no rising edges")

    spacing = np.diff(up_rises)
    odd = np.flatnonzero(np.abs(spacing - PERIOD) > 0.1 * PERIOD)
    if odd.size:
        first = odd[0]
        raise MeasurementError(
            f"UP edges {first} and {first + 1} are {spacing[first] * 1e9:.4g} ns apart, expected {PERIOD * 1e9:g} ns"
        )

    # Boundaries sit half a period before each UP edge, between the pulses, so
    # that the charge injected at an edge stays in the cycle of that edge.
    starts = up_rises - PERIOD / 2
    ends = np.append(starts[1:], up_rises[-1] + PERIOD / 2)
    charges = cumulative_charge(time, current, ends) - cumulative_charge(time, current, starts)

    cycles = []
    for index, (start, end, charge) in enumerate(zip(starts, ends, charges)):
        cycle = {
            "cycle": index,
            "start": start,
            "end": end,
            "kind": "partial",
            "charge": np.nan,
            "up_width": np.nan,
            "dn_width": np.nan,
        }
        if start >= time[0] and end <= time[-1]:
            up_width = pulse_width(up_rises, up_falls, start, end, "UP", index)
            dn_width = pulse_width(dn_rises, dn_falls, start, end, "DN", index)
            cycle["kind"] = pulse_kind(up_width, dn_width, phase_step)
            cycle["charge"] = charge
            cycle["up_width"] = up_width
            cycle["dn_width"] = dn_width
        cycles.append(cycle)
    return cycles


def check_schedule(cycles, record_end):
    ended = sum(cycle["end"] <= record_end for cycle in cycles)
    if ended < len(SCHEDULE):
        raise MeasurementError(f"the record ends after {ended} of the {len(SCHEDULE)} cycles in the schedule")

    for cycle, expected in zip(cycles, SCHEDULE):
        if cycle["kind"] not in ("partial", expected):
            raise MeasurementError(f"cycle {cycle['cycle']} is {cycle['kind']}, the schedule has {expected}")


def figures(cycles, phase_step=PHASE_STEP):
    charge = np.array([cycle["charge"] for cycle in cycles[: len(SCHEDULE)]])
    qnet_fc = abs(charge[MATCHED].mean()) * 1e15
    gain_ua = (charge[UP_LEADING].mean() - charge[DN_LEADING].mean()) / (2 * phase_step) * 1e6
    return qnet_fc, gain_ua


def measure(path, phase_step=PHASE_STEP):
    time, up, dn, current = read_waveform(path)
    cycles = measure_cycles(time, up, dn, current, phase_step)
    check_schedule(cycles, time[-1])
    qnet_fc, gain_ua = figures(cycles, phase_step)
    return qnet_fc, gain_ua, cycles


# OUTPUT
def write_table(cycles, path):
    lines = ["cycle start_ns kind q_fc\n"]
    for cycle in cycles:
        lines.append(f"{cycle['cycle']} {cycle['start'] * 1e9:.4f} {cycle['kind']} {cycle['charge'] * 1e15:.5g}\n")
    write_lines(lines, path)


def write_lines(lines, path):
    try:
        with open(path, "w") as file:
            file.writelines(lines)
    except OSError as error:
        raise MeasurementError(f"cannot write {path} ({error.strerror})") from None


def record_path(argv, name):
    run_folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) > 1:
        return argv[1], run_folder
    if run_folder:
        return os.path.join(run_folder, name), run_folder
    return None, None


def main(argv):
    path, run_folder = record_path(argv, "locked.txt")
    if path is None:
        print("charge: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        phase_step = read_phase_step(os.environ)
    except MeasurementError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1

    try:
        qnet_fc, gain_ua, cycles = measure(path, phase_step)
        if run_folder:
            write_table(cycles, os.path.join(run_folder, "charge_cycles.txt"))
    except MeasurementError as error:
        print(f"charge: {path}: {error}", file=sys.stderr)
        return 1

    print(f"qnet_fc = {qnet_fc:#.5g}")
    print(f"gain_ua = {gain_ua:#.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
