import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin.charge import MeasurementError, measure_cycles, read_waveform, record_path, write_table  # noqa: E402

RECORDED_CYCLES = 24
MEASURED = slice(8, 24)
WIDTH_TOLERANCE = 50e-12


def check_cycles(cycles):
    whole = [cycle for cycle in cycles if cycle["kind"] != "partial"]
    if len(whole) < RECORDED_CYCLES:
        raise MeasurementError(f"the record holds {len(whole)} whole cycles, expected at least {RECORDED_CYCLES}")

    for cycle in whole:
        if abs(cycle["up_width"] - cycle["dn_width"]) > WIDTH_TOLERANCE:
            raise MeasurementError(
                f"cycle {cycle['cycle']} has UP {cycle['up_width'] * 1e9:.4f} ns and DN "
                f"{cycle['dn_width'] * 1e9:.4f} ns wide, more than {WIDTH_TOLERANCE * 1e12:g} ps apart"
            )


def figures(cycles):
    mean = np.mean([cycle["charge"] for cycle in cycles[MEASURED]])
    return abs(mean) * 1e15, mean * 1e15


def measure(path):
    time, up, dn, current = read_waveform(path)
    cycles = measure_cycles(time, up, dn, current)
    check_cycles(cycles)
    qnet_fc, qnet_signed_fc = figures(cycles)
    return qnet_fc, qnet_signed_fc, cycles


def main(argv):
    path, run_folder = record_path(argv, "skew.txt")
    if path is None:
        print("skew: no FILE given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        qnet_fc, qnet_signed_fc, cycles = measure(path)
        if run_folder:
            write_table(cycles, os.path.join(run_folder, "skew_cycles.txt"))
    except MeasurementError as error:
        print(f"skew: {path}: {error}", file=sys.stderr)
        return 1

    print(f"qnet_fc = {qnet_fc:#.5g}")
    print(f"qnet_signed_fc = {qnet_signed_fc:#.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
