import argparse
import cmath
import csv
import json
import math
import re
import sys

# SYNTHESIZER OF THE SPECIFICATION
FREF_HZ = 40e6
WIDTH_S = 500e-12
KVCO_HZ_PER_V = 80e6
C1_F = 10e-12
R2_OHM = 14e3
C2_F = 150e-12

PARAMETER_NAMES = (
    "vmid",
    "iup_c0", "iup_c1", "iup_c2", "iup_c3",
    "inet_c0", "inet_c1", "inet_c2", "inet_c3",
    "ileak_c0", "ileak_c1",
    "delay_up", "delay_dn", "dw_up", "dw_dn", "q_inj_up", "q_inj_dn", "k_mem", "tau_mem",
)

MISMATCH_ROW = "mismatch"  # spec row of dc.mismatch_pct at 1.62 V
MISMATCH_WHERE = re.compile(r"tt vdd=1\.62 sample (\d+)")
FULL_SCALE_A = 100e-6  # mismatch_pct is (IUP - IDN)/100 uA

AGREEMENT_DB = 1.0


class BudgetError(ValueError):
    pass


# FILTER AND SPUR
def filter_impedance(frequency_hz, c1=C1_F, r2=R2_OHM, c2=C2_F):
    s = 2j * math.pi * frequency_hz
    return 1 / (s * c1 + 1 / (r2 + 1 / (s * c2)))


def spur_dbc(v1_amplitude_v, kvco_hz_per_v=KVCO_HZ_PER_V, fref_hz=FREF_HZ):
    # A part with no ripple reads -inf rather than a made-up floor.
    deviation = kvco_hz_per_v * abs(v1_amplitude_v) / (2 * fref_hz)
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation)


def agreement_db(budget_sum_dbc, record_dbc):
    if budget_sum_dbc == record_dbc:  # two -inf figures agree
        return 0.0
    return budget_sum_dbc - record_dbc


# FUNDAMENTAL PHASORS
# Every waveform is made of rectangles and impulses, so the Fourier integral
# I1 = (2/T) * integral(i(t) * exp(-j*w*t) dt) is taken in closed form.
def rectangle_phasor(current, start, end, fref_hz):
    omega = 2 * math.pi * fref_hz
    return 2 * fref_hz * current * (cmath.exp(-1j * omega * start) - cmath.exp(-1j * omega * end)) / (1j * omega)


def impulse_phasor(charge, time, fref_hz):
    return 2 * fref_hz * charge * cmath.exp(-2j * math.pi * fref_hz * time)


def locked(phasor, net_charge, fref_hz, at=0.0):
    # In lock the loop offsets the phase until the leading pulse returns the
    # net charge of the cycle, taken here as an impulse where that pulse starts.
    return phasor + impulse_phasor(-net_charge, at, fref_hz)


def mismatch_phasor(inet, width, fref_hz, at=0.0):
    return locked(rectangle_phasor(inet, 0.0, width, fref_hz), inet * width, fref_hz, at)


def injection_phasor(iup, idn, delay_up, delay_dn, dw_up, dw_dn, q_inj_up, q_inj_dn, width, fref_hz, at=0.0):
    # The model widens each pair's conduction by dw/2 at both edges around its delayed
    # pulse, and its injected charge comes in at turn-on and goes back at turn-off. The
    # undelayed overlap (IUP - IDN over [0, w]) belongs to the mismatch part.
    up = rectangle_phasor(iup, delay_up - dw_up / 2, delay_up + width + dw_up / 2, fref_hz)
    dn = rectangle_phasor(idn, delay_dn - dw_dn / 2, delay_dn + width + dw_dn / 2, fref_hz)
    overlap = rectangle_phasor(iup - idn, 0.0, width, fref_hz)
    injected = (impulse_phasor(q_inj_up, delay_up, fref_hz) - impulse_phasor(q_inj_up, delay_up + width, fref_hz)
                - impulse_phasor(q_inj_dn, delay_dn, fref_hz) + impulse_phasor(q_inj_dn, delay_dn + width, fref_hz))
    return locked(up - dn - overlap + injected, iup * dw_up - idn * dw_dn, fref_hz, at)


def leakage_phasor(ileak, fref_hz, at=0.0):
    period = 1 / fref_hz
    return locked(rectangle_phasor(ileak, 0.0, period, fref_hz), ileak * period, fref_hz, at)


# BUDGET
def row(part, i1, fref_hz):
    v1 = abs(i1 * filter_impedance(fref_hz))
    return {"part": part, "i1_a": abs(i1), "v1_v": v1, "spur_dbc": spur_dbc(v1, fref_hz=fref_hz)}


def sum_dbc(phasors, fref_hz):
    return spur_dbc(abs(sum(phasors) * filter_impedance(fref_hz)), fref_hz=fref_hz)


def budget(parameters, mismatch_samples_pct=None, fref_hz=FREF_HZ, width_s=WIDTH_S):
    # At vmid (x = 0) every polynomial reduces to its constant term. The replica
    # memory only holds a steady value in lock, so it has no part here.
    iup = parameters["iup_c0"]
    inet = parameters["inet_c0"]
    idn = iup - inet
    delay_up = parameters.get("delay_up", 0.0)
    delay_dn = parameters.get("delay_dn", 0.0)
    net = (inet * width_s + iup * parameters["dw_up"] - idn * parameters["dw_dn"]
           + parameters["ileak_c0"] / fref_hz)
    at = delay_dn if net > 0 else delay_up  # DN leads when the cycle's charge is positive

    mismatch = mismatch_phasor(inet, width_s, fref_hz, at)
    injection = injection_phasor(iup, idn, delay_up, delay_dn, parameters["dw_up"], parameters["dw_dn"],
                                 parameters["q_inj_up"], parameters["q_inj_dn"], width_s, fref_hz, at)
    leakage = leakage_phasor(parameters["ileak_c0"], fref_hz, at)
    rows = [
        row("mismatch", mismatch, fref_hz),
        row("injection", injection, fref_hz),
        row("leakage", leakage, fref_hz),
    ]
    result = {"rows": rows, "sum_dbc": sum_dbc([mismatch, injection, leakage], fref_hz), "sum_worst_dbc": None}

    if mismatch_samples_pct:
        # The bench gives the magnitude over the output range without a sign,
        # so the worst sample is summed with both signs and the larger is kept.
        worst_pct = max(abs(value) for value in mismatch_samples_pct)
        worst = mismatch_phasor(worst_pct / 100 * FULL_SCALE_A, width_s, fref_hz, at)
        rows.append(row("mismatch, worst sample", worst, fref_hz))
        result["sum_worst_dbc"] = max(
            sum_dbc([sign * worst, injection, leakage], fref_hz) for sign in (1, -1)
        )
    return result


# READING
def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_fit(path):
    try:
        with open(path) as file:
            fit = json.load(file)
    except OSError as error:
        raise BudgetError(f"{path}: cannot read the file ({error.strerror})") from None
    except ValueError as error:
        raise BudgetError(f"{path}: not valid JSON ({error})") from None

    if not isinstance(fit, dict) or not isinstance(fit.get("parameters"), dict):
        raise BudgetError(f"{path}: no \"parameters\" object")
    parameters = fit["parameters"]
    for name in PARAMETER_NAMES:
        if name not in parameters:
            raise BudgetError(f"{path}: parameter \"{name}\" is missing")
        if not is_number(parameters[name]):
            raise BudgetError(f"{path}: parameter \"{name}\" is not a finite number ({parameters[name]!r})")
    return parameters


def read_mismatch_samples(values_csv):
    try:
        with open(values_csv, newline="") as file:
            lines = list(csv.DictReader(file))
    except OSError as error:
        raise BudgetError(f"{values_csv}: cannot read the file ({error.strerror})") from None
    except csv.Error as error:
        raise BudgetError(f"{values_csv}: not a readable CSV file ({error})") from None

    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise BudgetError(f"{values_csv}: expected the columns row, where and value")

    samples = {}
    for number, line in enumerate(lines, 2):
        where = MISMATCH_WHERE.fullmatch(line["where"] or "")
        if line["row"] != MISMATCH_ROW or where is None:
            continue
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise BudgetError(f"{values_csv}: line {number} ({line['where']}) has a value that is not a number")
        samples[int(where.group(1))] = value

    if not samples:
        raise BudgetError(f"{values_csv}: no \"{MISMATCH_ROW}\" rows at tt vdd=1.62")
    return [samples[sample] for sample in sorted(samples)]


# OUTPUT
def v1_from_dbc(dbc, kvco_hz_per_v=KVCO_HZ_PER_V, fref_hz=FREF_HZ):
    return 2 * fref_hz * 10 ** (dbc / 20) / kvco_hz_per_v


def format_table(result):
    rows = result["rows"]
    lines = [("part", "V1 (uV)", "spur (dBc, estimate)")]
    for entry in rows[:3]:
        lines.append((entry["part"], f"{entry['v1_v'] * 1e6:.4g}", f"{entry['spur_dbc']:.2f}"))
    lines.append(("sum", f"{v1_from_dbc(result['sum_dbc']) * 1e6:.4g}", f"{result['sum_dbc']:.2f}"))
    if result["sum_worst_dbc"] is not None:
        worst = rows[3]
        lines.append((worst["part"], f"{worst['v1_v'] * 1e6:.4g}", f"{worst['spur_dbc']:.2f}"))
        worst_sum = result["sum_worst_dbc"]
        lines.append(("sum, worst sample", f"{v1_from_dbc(worst_sum) * 1e6:.4g}", f"{worst_sum:.2f}"))
    return "\n".join(f"{part:<24}{v1:>10}{spur:>24}" for part, v1, spur in lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="budget", description="Reference spur budget from a model fit (estimate).")
    parser.add_argument("model_fit", help="model_fit.json")
    parser.add_argument("--values", help="signoff spec/values.csv with the mismatch samples")
    arguments = parser.parse_args(argv[1:])

    try:
        parameters = read_fit(arguments.model_fit)
        samples = read_mismatch_samples(arguments.values) if arguments.values else None
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    result = budget(parameters, samples)
    print(format_table(result))
    print(f"budget_sum_dbc = {result['sum_dbc']:.2f}")
    if samples:
        print(f"budget_worst_dbc = {result['sum_worst_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
