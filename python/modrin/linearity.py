import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin import phase_drive  # noqa: E402
from modrin.charge import (  # noqa: E402
    PERIOD,
    MeasurementError,
    cumulative_charge,
    edge_times,
    pulse_width,
    read_waveform,
    record_path,
)

FALL_TOLERANCE = 50e-12  # UP and DN falls taken as one
ERROR_TOLERANCE = 50e-12  # measured against intended phase error
CENTRE_BEFORE_FALL = 250e-12


# CYCLES
def nearest_distance(times, others):
    if others.size == 0:
        return np.full(times.shape, np.inf)
    index = np.searchsorted(others, times)
    before = others[np.clip(index - 1, 0, others.size - 1)]
    after = others[np.clip(index, 0, others.size - 1)]
    return np.minimum(np.abs(times - before), np.abs(times - after))


def common_falls(up_falls, dn_falls, record_end):
    # A record cut between the two falls of one pulse would leave a lone fall,
    # so falls this close to the end are dropped. Their cycles are incomplete.
    up_falls = up_falls[up_falls < record_end - FALL_TOLERANCE]
    dn_falls = dn_falls[dn_falls < record_end - FALL_TOLERANCE]
    if up_falls.size == 0:
        raise MeasurementError("V(UP) has no falling edges")

    for name, falls, others, other_name in (("UP", up_falls, dn_falls, "DN"), ("DN", dn_falls, up_falls, "UP")):
        apart = np.flatnonzero(nearest_distance(falls, others) > FALL_TOLERANCE)
        if apart.size:
            raise MeasurementError(
                f"the {name} fall at {falls[apart[0]] * 1e9:.4f} ns has no {other_name} fall within "
                f"{FALL_TOLERANCE * 1e12:g} ps"
            )
    return up_falls


def measure_cycles(time, up, dn, current, intended):
    up_rises, up_falls = edge_times(time, up)
    dn_rises, dn_falls = edge_times(time, dn)
    falls = common_falls(up_falls, dn_falls, time[-1])

    spacing = np.diff(falls)
    odd = np.flatnonzero(np.abs(spacing - PERIOD) > 0.1 * PERIOD)
    if odd.size:
        first = odd[0]
        raise MeasurementError(
            f"falls {first} and {first + 1} are {spacing[first] * 1e9:.4g} ns apart, expected {PERIOD * 1e9:g} ns"
        )

    # Windows hang from the falls, which keep the reference timing while the
    # rises move with the phase error.
    centres = falls - CENTRE_BEFORE_FALL
    starts = centres - PERIOD / 2
    ends = centres + PERIOD / 2
    count = len(intended)
    if falls.size > count:
        raise MeasurementError(f"the record has {falls.size} pulses, the sequence {count}")
    ended = int(np.sum(ends <= time[-1]))
    if ended < count:
        raise MeasurementError(f"the record ends after {ended} of the {count} cycles in the sequence")
    if starts[0] < time[0]:
        raise MeasurementError("the first cycle starts before the record")

    errors = np.empty(count)
    for cycle in range(count):
        up_width = pulse_width(up_rises, up_falls, starts[cycle], ends[cycle], "UP", cycle)
        dn_width = pulse_width(dn_rises, dn_falls, starts[cycle], ends[cycle], "DN", cycle)
        errors[cycle] = up_width - dn_width
        if abs(errors[cycle] - intended[cycle]) > ERROR_TOLERANCE:
            raise MeasurementError(
                f"cycle {cycle} has a phase error of {errors[cycle] * 1e9:.4f} ns, "
                f"the sequence has {intended[cycle] * 1e9:.4f} ns"
            )

    charges = cumulative_charge(time, current, ends) - cumulative_charge(time, current, starts)
    return errors, charges


# STRAIGHT LINE
def fit(errors, charges, settling_cycles):
    random = slice(settling_cycles, None)
    gain, offset = np.polyfit(errors[random], charges[random], 1)
    residuals = np.full(errors.shape, np.nan)
    residuals[random] = charges[random] - (offset + gain * errors[random])
    figures = {
        "lin_worst_fc": np.abs(residuals[random]).max() * 1e15,
        "lin_rms_fc": np.sqrt(np.mean(residuals[random] ** 2)) * 1e15,
        "lin_gain_ua": gain * 1e6,
        "lin_offset_fc": offset * 1e15,
    }
    return figures, residuals


def measure(
    path,
    seed=phase_drive.SEED,
    settling_cycles=phase_drive.SETTLING_CYCLES,
    random_cycles=phase_drive.RANDOM_CYCLES,
):
    intended = phase_drive.phase_errors(seed, settling_cycles, random_cycles)
    time, up, dn, current = read_waveform(path)
    errors, charges = measure_cycles(time, up, dn, current, intended)
    figures, residuals = fit(errors, charges, settling_cycles)
    return figures, errors, charges, residuals


# OUTPUT
def write_table(errors, charges, residuals, path):
    lines = ["cycle error_ns q_fc residual_fc\n"]
    for cycle, (error, charge, residual) in enumerate(zip(errors, charges, residuals)):
        lines.append(f"{cycle} {error * 1e9:.4f} {charge * 1e15:.5g} {residual * 1e15:.5g}\n")
    try:
        with open(path, "w") as file:
            file.writelines(lines)
    except OSError as error:
        raise MeasurementError(f"cannot write {path} ({error.strerror})") from None


def main(argv):
    path, run_folder = record_path(argv, "linearity.txt")
    if path is None:
        print("linearity: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures, errors, charges, residuals = measure(path)
        if run_folder:
            write_table(errors, charges, residuals, os.path.join(run_folder, "linearity_cycles.txt"))
    except MeasurementError as error:
        print(f"linearity: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:#.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
