import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin.charge import PERIOD, cumulative_charge  # noqa: E402

# MODEL CONSTANTS
# Fixed values of model/modrin.va that the fit does not move.
FIXED = {
    "vmid": 0.85,
    "vlow": 0.6,
    "vhigh": 1.15,
    "vsoft": 0.02,
    "vsat": 0.05,
}
STATIC_KEYS = [f"iup_c{k}" for k in range(4)] + [f"inet_c{k}" for k in range(4)] + ["ileak_c0", "ileak_c1"]
EDGE_KEYS = ["delay_up", "delay_dn", "dw_up", "dw_dn", "q_inj_up", "q_inj_dn"]
MEMORY_KEYS = ["k_mem", "tau_mem"]
NOMINAL_CURRENT = 100e-6
SWEEP = (0.7, 1.05)

# The model's delay chain has three lags of delay/2.674. An extra conduction time within
# three lags keeps its conduction threshold between 0.1 and 0.9.
CHAIN = 2.674
DELAY_RANGE = (20e-12, 1e-9)
MEMORY_TAU_RANGE = (1e-9, 500e-9)


def edge_limit(delay):
    return 3 * delay / CHAIN


class FitError(Exception):
    pass


# READING
def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), first column the scale."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read the file ({error.strerror})") from None
    if not lines:
        raise FitError(f"{path}: empty file")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise FitError(f"{path}: header names {len(header)} columns, expected {len(names) + 1}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise FitError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}: line {number} has a field that is not a number") from None
    if len(rows) < 2:
        raise FitError(f"{path}: {len(rows)} data rows, too few")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(["scale"] + list(names))}


# STATIC CURVES, AS IN THE MODEL
def softplus(z, s):
    return np.where(z > 0, z + s * np.log1p(np.exp(-np.abs(z) / s)), s * np.log1p(np.exp(-np.abs(z) / s)))


def held_offset(vout, p):
    x = np.asarray(vout) - p["vmid"]
    low, high = p["vlow"] - p["vmid"], p["vhigh"] - p["vmid"]
    return low + softplus(x - low, p["vsoft"]) - softplus(x - high, p["vsoft"])


def rail_factors(vout, vdd, p):
    vout = np.asarray(vout)
    up = 1.0 - np.exp(-softplus(vdd - vout, p["vsoft"]) / p["vsat"])
    dn = 1.0 - np.exp(-softplus(vout, p["vsoft"]) / p["vsat"])
    return up, dn


def polynomial(p, prefix, x):
    return p[f"{prefix}_c0"] + x * (p[f"{prefix}_c1"] + x * (p[f"{prefix}_c2"] + x * p[f"{prefix}_c3"]))


def static_current(p, vout, vdd, up_on, dn_on):
    """Current out of OUT of the model with static inputs and no memory."""
    xc = held_offset(vout, p)
    iup = polynomial(p, "iup", xc)
    idn = iup - polynomial(p, "inet", xc)
    ileak = p["ileak_c0"] + p["ileak_c1"] * (np.asarray(vout) - p["vmid"])
    fup, fdn = rail_factors(vout, vdd, p)
    return up_on * fup * iup - dn_on * fdn * idn + ileak


def cubic_fit(x, y):
    if len(x) < 4:
        raise FitError(f"{len(x)} sweep points, a cubic needs four or more")
    coefficients = np.polynomial.polynomial.polyfit(x, y, 3)
    return [float(c) for c in coefficients]


def fit_static(vout, i_s11, i_s10, i_s00, vdd):
    """Cubic IUP and INET, straight-line leakage, fitted through the model's own rail factors."""
    vout = np.asarray(vout, dtype=float)
    if len(vout) != len(i_s11) or len(vout) != len(i_s10) or len(vout) != len(i_s00):
        raise FitError("the three static sweeps differ in length")
    p = dict(FIXED)

    leak = np.polynomial.polynomial.polyfit(vout - p["vmid"], i_s00, 1)
    p["ileak_c0"], p["ileak_c1"] = float(leak[0]), float(leak[1])
    ileak = p["ileak_c0"] + p["ileak_c1"] * (vout - p["vmid"])

    xc = held_offset(vout, p)
    fup, fdn = rail_factors(vout, vdd, p)
    iup_points = (np.asarray(i_s10) - ileak) / fup
    for k, c in enumerate(cubic_fit(xc, iup_points)):
        p[f"iup_c{k}"] = c

    # S11 = fup*IUP - fdn*(IUP - INET) + ILEAK, solved for INET point by point
    iup_fit = polynomial(p, "iup", xc)
    inet_points = (np.asarray(i_s11) - ileak - (fup - fdn) * iup_fit) / fdn
    for k, c in enumerate(cubic_fit(xc, inet_points)):
        p[f"inet_c{k}"] = c
    if not math.isfinite(p["iup_c0"]) or p["iup_c0"] <= 0:
        raise FitError(f"fitted IUP at {p['vmid']} V is {p['iup_c0']:.3g} A, not a source current")
    return p


def mismatch_curve_pct(i_s11):
    return 100.0 * np.asarray(i_s11) / NOMINAL_CURRENT


def curve_error_pp(vout, i_s11_transistor, i_s11_model):
    """Largest difference of (IUP - IDN)/100 uA between model and transistors over the sweep, in pp."""
    vout = np.asarray(vout)
    inside = (vout >= SWEEP[0] - 1e-9) & (vout <= SWEEP[1] + 1e-9)
    if inside.sum() < 2:
        raise FitError("no sweep points within 0.7 to 1.05 V")
    if len(i_s11_transistor) != len(vout) or len(i_s11_model) != len(vout):
        raise FitError("model and transistor sweeps differ in length")
    difference = mismatch_curve_pct(i_s11_model) - mismatch_curve_pct(i_s11_transistor)
    return float(np.max(np.abs(difference[inside])))


def split_sweep(vout, fit_vout, tolerance=1e-6):
    """Indices of the S11 sweep at the fit's output voltages, and of the points the fit did not use."""
    vout = np.asarray(vout, dtype=float)
    fit_vout = np.asarray(fit_vout, dtype=float)
    distance = np.abs(vout[:, None] - fit_vout[None, :])
    used = distance.min(axis=1) <= tolerance
    found = distance.min(axis=0) <= tolerance
    if not found.all():
        missing = ", ".join(f"{v:.4g}" for v in fit_vout[~found])
        raise FitError(f"the S11 sweep lacks the fit points at {missing} V")
    fit_index = np.array([int(np.argmin(distance[:, k])) for k in range(len(fit_vout))])
    return fit_index, np.flatnonzero(~used)


def off_fit_error(vout, fit_vout, i_s11_transistor, i_s11_model):
    """Model against transistors on the S11 points that the fit did not use, across the whole sweep.

    Returns the largest difference in pp, the output voltage where it occurs and the points compared.
    """
    vout = np.asarray(vout, dtype=float)
    if len(i_s11_transistor) != len(vout) or len(i_s11_model) != len(vout):
        raise FitError("model and transistor sweeps differ in length")
    if not (np.all(np.isfinite(i_s11_transistor)) and np.all(np.isfinite(i_s11_model))):
        raise FitError("a current of the S11 sweeps is not finite")
    _, check = split_sweep(vout, fit_vout)
    check = check[(vout[check] >= SWEEP[0] - 1e-9) & (vout[check] <= SWEEP[1] + 1e-9)]
    if len(check) < 2:
        raise FitError("fewer than two points off the fit within 0.7 to 1.05 V")

    # both ends of the range must be judged, not only the points between the fit's
    if vout[check].min() > SWEEP[0] + 1e-6 or vout[check].max() < SWEEP[1] - 1e-6:
        raise FitError(f"the points off the fit span {vout[check].min():.4g} to {vout[check].max():.4g} V, "
                       f"not 0.7 to 1.05 V")
    model = mismatch_curve_pct(np.asarray(i_s11_model)[check])
    transistor = mismatch_curve_pct(np.asarray(i_s11_transistor)[check])
    difference = model - transistor
    worst = int(np.argmax(np.abs(difference)))
    return {"error_pp": float(abs(difference[worst])), "worst_vout": float(vout[check][worst]),
            "check_index": check}


# CHARGE PER CYCLE
def cycle_charges(time, current, references, before=5e-9):
    """Charge out of OUT in windows [reference - before, reference - before + PERIOD)."""
    time = np.asarray(time)
    if np.any(np.diff(time) < 0):
        raise FitError("time runs backwards")
    current = np.asarray(current)
    starts = np.asarray(references) - before
    ends = starts + PERIOD
    if starts[0] < time[0] or ends[-1] > time[-1]:
        raise FitError(f"the record ends at {time[-1]:.4g} s, before its last cycle")
    return cumulative_charge(time, current, ends) - cumulative_charge(time, current, starts)


def turn_on_intercept(time, current, start, reference, level, after=400e-12):
    """Charge delivered by a lone pulse up to reference + after, less level*(after): the turn-on step."""
    time, current = np.asarray(time), np.asarray(current)
    delivered = cumulative_charge(time, current, np.array([reference + after, start]))
    return float(delivered[0] - delivered[1] - level * after)


def turn_on_time(time, current, reference, level):
    """First time after the reference at which the current passes half its settled level."""
    time = np.asarray(time)
    after = np.where(time >= reference)[0]
    half = level / 2
    beyond = np.sign(level) * (np.asarray(current)[after] - half) > 0
    if not beyond.any():
        raise FitError(f"the current never reaches half of {level:.3g} A after {reference:.4g} s")
    k = after[np.argmax(beyond)]
    t0, t1 = time[k - 1], time[k]
    i0, i1 = current[k - 1], current[k]
    return float(t0 + (half - i0) * (t1 - t0) / (i1 - i0) - reference)


# EDGES
def clip_edges(p):
    q = dict(p)
    for side in ("up", "dn"):
        q[f"delay_{side}"] = float(np.clip(q[f"delay_{side}"], *DELAY_RANGE))
        limit = edge_limit(q[f"delay_{side}"])
        q[f"dw_{side}"] = float(np.clip(q[f"dw_{side}"], -limit, limit))
    return q


def edge_start(p, lone, width, leak_charge):
    """First guess of the edge parameters from lone pulses, before any model run."""
    iup = p["iup_c0"]
    idn = p["iup_c0"] - p["inet_c0"]
    q = dict(p)
    q["delay_up"] = lone["delay_up"]
    q["delay_dn"] = lone["delay_dn"]
    q["dw_up"] = (lone["q_up_alone"] - leak_charge) / iup - width
    q["dw_dn"] = -(lone["q_dn_alone"] - leak_charge) / idn - width
    q["q_inj_up"] = 0.0
    q["q_inj_dn"] = 0.0
    q["k_mem"] = 0.0
    q["tau_mem"] = 30e-9
    return clip_edges(q)


def edge_correction(p, transistor, model):
    """One secant step of the edge parameters from a model run on the same pulses.

    transistor and model hold q_matched, q_up_alone, q_dn_alone, intercept_up, intercept_dn, delay_up
    and delay_dn. The lone pulses set each pair's extra conduction time. What they leave of the
    matched charge, the net of a locked cycle, is then shared evenly between the two pairs.
    """
    iup = p["iup_c0"]
    idn = p["iup_c0"] - p["inet_c0"]
    up = transistor["q_up_alone"] - model["q_up_alone"]
    dn = transistor["q_dn_alone"] - model["q_dn_alone"]
    shared = (transistor["q_matched"] - model["q_matched"] - up - dn) / 2
    q = dict(p)
    q["delay_up"] = p["delay_up"] + transistor["delay_up"] - model["delay_up"]
    q["delay_dn"] = p["delay_dn"] + transistor["delay_dn"] - model["delay_dn"]
    q["dw_up"] = p["dw_up"] + (up + shared) / iup
    q["dw_dn"] = p["dw_dn"] - (dn + shared) / idn
    q["q_inj_up"] = p["q_inj_up"] + transistor["intercept_up"] - model["intercept_up"]
    q["q_inj_dn"] = p["q_inj_dn"] - (transistor["intercept_dn"] - model["intercept_dn"])
    return clip_edges(q)


# MEMORY
def memory_response(up_intervals, dn_intervals, references, p, tau, step=10e-12, before=5e-9):
    """Charge per cycle added by the memory with k_mem = 1/s, ideal conduction intervals."""
    stop = references[-1] - before + PERIOD
    time = np.arange(0.0, stop + step, step)
    gup = np.zeros_like(time)
    gdn = np.zeros_like(time)
    for start, end in up_intervals:
        gup[(time >= start + p["delay_up"]) & (time < end + p["delay_up"] + p["dw_up"])] = 1.0
    for start, end in dn_intervals:
        gdn[(time >= start + p["delay_dn"]) & (time < end + p["delay_dn"] + p["dw_dn"])] = 1.0

    # one lag, exact for inputs held over each step
    decay = math.exp(-step / tau)
    memory = signal.lfilter([tau * (1 - decay)], [1.0, -decay], gup - gdn)

    idn = p["iup_c0"] - p["inet_c0"]
    extra = -idn * gdn * memory * step
    cumulative = np.concatenate([[0.0], np.cumsum(extra)])
    starts = np.searchsorted(time, np.asarray(references) - before)
    ends = np.searchsorted(time, np.asarray(references) - before + PERIOD)
    return cumulative[ends] - cumulative[starts]


def fit_memory(residual, up_intervals, dn_intervals, references, p, cycles):
    """k_mem and tau_mem from the per-cycle charge left over by a memoryless model run.

    An offset common to every fitted cycle is taken out with them, so that the memory does not
    stand in for an edge charge error.
    """
    residual = np.asarray(residual)[cycles]

    def solve(tau):
        response = memory_response(up_intervals, dn_intervals, references, p, tau)[cycles]
        scale = np.max(np.abs(response))
        if scale == 0:
            raise FitError("the fit pulses leave no memory to fit")
        size = np.max(np.abs(residual)) or 1.0
        matrix = np.column_stack([np.ones_like(response), response / scale])
        solution, *_ = np.linalg.lstsq(matrix, residual / size, rcond=None)
        left = residual - size * (matrix @ solution)
        return np.array([solution[0] * size, solution[1] * size / scale]), left

    def cost(log_tau):
        return float(np.sum(solve(math.exp(log_tau))[1] ** 2))

    bounds = tuple(math.log(t) for t in MEMORY_TAU_RANGE)
    best = optimize.minimize_scalar(cost, bounds=bounds, method="bounded", options={"xatol": 1e-3})
    if not best.success:
        raise FitError(f"memory fit did not converge: {best.message}")
    tau = math.exp(best.x)
    (offset, k_mem), left = solve(tau)
    return {"k_mem": float(k_mem), "tau_mem": float(tau), "offset": float(offset),
            "rms_before": float(np.std(residual)), "rms_after": float(np.std(left))}


# MODEL CARD
def model_card(p, name="modrin_fitted"):
    keys = list(FIXED) + STATIC_KEYS + EDGE_KEYS + MEMORY_KEYS
    missing = [key for key in keys if key not in p]
    if missing:
        raise FitError(f"model card lacks {', '.join(missing)}")
    lines = [f".model {name} modrin_model"]
    lines += [f"+ {key}={p[key]:.9e}" for key in keys]
    return "\n".join(lines) + "\n"
