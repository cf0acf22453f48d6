import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin.charge import (  # noqa: E402
    MeasurementError,
    crossing_times,
    measure_cycles,
    read_waveform,
    record_path,
    write_lines,
)

COLUMNS = 8  # time, V(UP), V(DN), I(VFILTER), V(RANGE0), V(RANGE1), V(XDUT.REP), V(OUT)
SETTLED_CYCLES = 8
BAND_PER_SETTING = 4e-15  # settling band per 100 uA of pump current


# RANGE PINS
def pin_crossing(time, pin, level, name):
    above = pin > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size > 1:
        raise MeasurementError(f"{name} crosses half the supply {index.size} times, expected at most once")
    if index.size == 0:
        return None
    return crossing_times(time, pin, level, index[0])


def change_time(time, range0, range1, level):
    crossings = [pin_crossing(time, range0, level, "RANGE0"), pin_crossing(time, range1, level, "RANGE1")]
    crossings = [crossing for crossing in crossings if crossing is not None]
    if not crossings:
        raise MeasurementError("neither RANGE0 nor RANGE1 crosses half the supply")
    return min(crossings)


def final_multiple(range0, range1, level):
    return 1 + int(range0[-1] > level) + 2 * int(range1[-1] > level)


# CYCLES
def whole_cycles(cycles):
    whole = [cycle for cycle in cycles if cycle["kind"] != "partial"]
    for cycle in whole:
        if cycle["kind"] != "matched":
            raise MeasurementError(f"cycle {cycle['cycle']} is {cycle['kind']}, the testbench drives matched pulses")
    return whole


def settled_charge(whole, change, band):
    following = [cycle for cycle in whole if cycle["start"] >= change]
    if len(following) < SETTLED_CYCLES:
        raise MeasurementError(
            f"{len(following)} whole cycles follow the range change, expected at least {SETTLED_CYCLES}"
        )

    last = np.array([cycle["charge"] for cycle in whole[-SETTLED_CYCLES:]])
    spread = last.max() - last.min()
    if spread > band / 2:
        raise MeasurementError(
            f"the last {SETTLED_CYCLES} cycles spread by {spread * 1e15:.4g} fC, more than half the "
            f"{band * 1e15:g} fC band, so the record is too short to have settled"
        )
    return last.mean()


# FIGURES
def figures(time, rep, out, whole, change, band):
    settled = settled_charge(whole, change, band)

    # The cycle that holds the change counts as after it, because the pins move inside it.
    after = [cycle for cycle in whole if cycle["end"] > change]
    deviation = np.array([abs(cycle["charge"] - settled) for cycle in after])
    outside = [cycle for cycle, value in zip(after, deviation) if value > band]
    settle = outside[-1]["end"] - change if outside else 0.0

    difference = np.abs(rep - out)[time >= change]
    return {
        "settle_us": settle * 1e6,
        "rep_out_mv": difference.max() * 1e3,
        "q_settled_fc": settled * 1e15,
        "q_excursion_fc": deviation.max() * 1e15,
    }


def measure(path):
    time, up, dn, current, range0, range1, rep, out = read_waveform(path, COLUMNS)
    cycles = measure_cycles(time, up, dn, current)
    whole = whole_cycles(cycles)

    level = up.max() / 2
    change = change_time(time, range0, range1, level)
    multiple = final_multiple(range0, range1, level)
    band = BAND_PER_SETTING * multiple

    results = figures(time, rep, out, whole, change, band)
    results["k"] = multiple
    return results, cycles


# OUTPUT
def write_table(cycles, path):
    lines = ["cycle start_ns q_fc\n"]
    for cycle in cycles:
        lines.append(f"{cycle['cycle']} {cycle['start'] * 1e9:.4f} {cycle['charge'] * 1e15:.5g}\n")
    write_lines(lines, path)


def main(argv):
    path, run_folder = record_path(argv, "range_change.txt")
    if path is None:
        print("range_change: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        results, cycles = measure(path)
        if run_folder:
            write_table(cycles, os.path.join(run_folder, "range_change_cycles.txt"))
    except MeasurementError as error:
        print(f"range_change: {path}: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {results['settle_us']:#.5g}")
    print(f"rep_out_mv = {results['rep_out_mv']:#.5g}")
    print(f"q_settled_fc = {results['q_settled_fc']:#.5g}")
    print(f"q_excursion_fc = {results['q_excursion_fc']:#.5g}")
    print(f"k = {results['k']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
