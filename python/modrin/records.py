import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from modrin.budget import C1_F as C1, C2_F as C2, KVCO_HZ_PER_V as KVCO, R2_OHM as R2  # noqa: E402
from modrin.budget import filter_impedance  # noqa: E402
from modrin.charge import PERIOD  # noqa: E402
from modrin.phase_drive import EDGE, FALL_DELAY, FIRST_REFERENCE, nanoseconds  # noqa: E402

# SYNTHESIZER OF THE SPECIFICATION
FREF = 1.0 / PERIOD
DIVIDER = 60
PUMP_CURRENT = 100e-6

# FIT RUN
FIT_SEED = 5
FIT_RANDOM_CYCLES = 16
MAX_ERROR = 1e-9

# LONG RECORDS
SPUR_CYCLES = 400
SPUR_WINDOW = 256  # last cycles taken into the spectrum
FRACTIONAL_SEED = 11
FRACTIONAL_CYCLES = 1024
FRACTION = 0.1234  # fractional part of the division ratio
LOCK_CYCLES = 24


class RecordError(Exception):
    pass


# FIT RUN SCHEDULE
def fit_schedule(seed=FIT_SEED, random_cycles=FIT_RANDOM_CYCLES):
    """Cycle kinds and phase errors of the transistor fit run (positive: UP leads)."""
    kinds = ["matched"] * 6
    kinds += ["up_alone"] + ["matched"] * 3
    kinds += ["dn_alone"] + ["matched"] * 3
    kinds += ["up_lead"] + ["matched"] * 3
    kinds += ["dn_lead"] + ["matched"] * 3
    errors = [0.0] * len(kinds)
    errors[kinds.index("up_lead")] = MAX_ERROR
    errors[kinds.index("dn_lead")] = -MAX_ERROR

    # sign alternating, size new every cycle, as in the linearity testbench
    rng = np.random.default_rng(seed)
    sizes = rng.uniform(0.0, MAX_ERROR, size=random_cycles)
    signs = rng.choice([-1.0, 1.0]) * (-1.0) ** np.arange(random_cycles)
    kinds += ["random"] * random_cycles
    errors += [float(e) for e in signs * sizes]
    return kinds, errors


def references(cycles):
    return FIRST_REFERENCE + PERIOD * np.arange(cycles)


def pulses(kinds, errors):
    """UP and DN pulses (50% rise, 50% fall) of each cycle; a PFD lets the leading input rise first."""
    up, dn = [], []
    for reference, kind, error in zip(references(len(kinds)), kinds, errors):
        fall = reference + FALL_DELAY
        if kind != "dn_alone":
            up.append((reference - max(error, 0.0), fall))
        if kind != "up_alone":
            dn.append((reference - max(-error, 0.0), fall))
    return up, dn


def pwl_source(name, node, intervals):
    lines = [f"{name} {node} 0 pwl(", "+ 0 0"]
    for rise, fall in intervals:
        knots = [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"), (fall - EDGE / 2, "{vdd}"),
                 (fall + EDGE / 2, "0")]
        lines.append("+ " + " ".join(f"{nanoseconds(t)} {level}" for t, level in knots))
    lines.append("+ )")
    return lines


def drive_text(kinds, errors, stop_name, comment):
    up, dn = pulses(kinds, errors)
    stop = FIRST_REFERENCE + PERIOD * len(kinds) - 5e-9 + 1e-9
    lines = [f"* {comment}", f".param {stop_name}={stop:.6e}"]
    lines += pwl_source("Vup_s", "up_s", up)
    lines += pwl_source("Vdn_s", "dn_s", dn)
    return "\n".join(lines) + "\n"


# FRACTIONAL-N PHASE ERROR
def mash111(fraction, cycles, seed):
    """Division ratio offsets of a third-order MASH 1-1-1 with a seeded first-stage start."""
    rng = np.random.default_rng(seed)
    accumulators = [float(rng.uniform(0.0, 1.0)), 0.0, 0.0]
    out = np.zeros(cycles)
    previous = [0.0, 0.0, 0.0, 0.0]
    for k in range(cycles):
        carries = []
        value = fraction
        for stage in range(3):
            accumulators[stage] += value
            carry = math.floor(accumulators[stage])
            accumulators[stage] -= carry
            carries.append(carry)
            value = accumulators[stage]
        c1, c2, c3 = carries
        # c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
        out[k] = c1 + (c2 - previous[0]) + (c3 - 2 * previous[1] + previous[2])
        previous = [c2, c3, previous[1]]
    return out


def fractional_errors(cycles=FRACTIONAL_CYCLES, seed=FRACTIONAL_SEED, fraction=FRACTION):
    """Phase error of the divided VCO against the reference, seconds, mean taken out."""
    offsets = mash111(fraction, cycles, seed)
    vco_period = 1.0 / (FREF * (DIVIDER + fraction))
    error = vco_period * np.cumsum(offsets - fraction)  # positive: the divided VCO is late, UP leads
    return error - error.mean()


# CHARGE PER CYCLE IN THE FILTER
def filter_charges(time, v_filt, v_mid, refs, before=5e-9):
    """Charge into the filter in each cycle, from its capacitor voltages at quiet instants.

    Taken from the stored charge rather than from the sampled current, whose spikes at the
    switch edges the trapezoid over the written points does not follow closely enough.
    """
    starts = np.asarray(refs) - before
    ends = starts + PERIOD
    if ends[-1] > time[-1]:
        raise RecordError(f"the record ends at {time[-1]:.4g} s, before its last cycle")

    def stored(at):
        return C1 * np.interp(at, time, v_filt) + C2 * np.interp(at, time, v_mid)

    return stored(ends) - stored(starts)


# SPECTRA
def fourier_amplitude(time, value, frequency, start, stop):
    """Amplitude of one frequency in value(t) over [start, stop], straight trend taken out."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], np.asarray(value)[inside]
    if len(t) < 16:
        raise RecordError("too few points in the spectrum window")
    trend = np.polyfit(t - start, v, 1)
    v = v - np.polyval(trend, t - start)
    phasor = np.exp(-2j * math.pi * frequency * t)
    integral = np.sum(np.diff(t) * (v[1:] * phasor[1:] + v[:-1] * phasor[:-1]) / 2)
    return float(2.0 * abs(integral) / (stop - start))


def ripple_spectrum(time, value, start, stop, harmonics=8):
    frequencies = FREF * np.arange(1, harmonics + 1)
    amplitudes = [fourier_amplitude(time, value, f, start, stop) for f in frequencies]
    return frequencies, np.array(amplitudes)


def loop_bandwidth():
    """Unity-gain frequency of the open loop, Hz, found on a grid."""
    frequency = np.logspace(3, 8, 2001)
    s = 2j * math.pi * frequency
    gain = PUMP_CURRENT / (2 * math.pi) * filter_impedance(frequency) * 2 * math.pi * KVCO / (DIVIDER * s)
    crossing = np.argmax(np.abs(gain) < 1.0)
    return float(frequency[crossing])


def fractional_figures(charges, errors, bandwidth):
    """In-band rise of the phase noise and the largest in-band spur from the model's nonlinearity.

    The charge of each cycle is taken as an equivalent time error q/I; in band the loop carries
    it to the VCO multiplied by N. Compared with the same sequence through an ideal linear pump.
    """
    charges = np.asarray(charges)
    errors = np.asarray(errors)
    gain, offset = np.polyfit(errors, charges, 1)
    equivalent = charges / gain
    cycles = len(charges)
    window = np.hanning(cycles)
    scale = np.sum(window ** 2) * FREF

    def psd(sequence):
        phase = 2 * math.pi * FREF * DIVIDER * (sequence - sequence.mean())
        spectrum = np.fft.rfft(window * phase)
        return 2 * np.abs(spectrum) ** 2 / scale

    frequency = np.fft.rfftfreq(cycles, d=1.0 / FREF)
    band = (frequency > 0) & (frequency <= bandwidth)
    if band.sum() < 2:
        raise RecordError("fewer than two spectrum bins in the loop bandwidth")
    pump = psd(equivalent)
    ideal = psd(errors)
    rise = 10 * math.log10(np.sum(pump[band]) / np.sum(ideal[band]))

    # largest in-band line of the nonlinear part, as a phase tone of amplitude A: A/2 in dBc
    residual = equivalent - errors - (equivalent - errors).mean()
    amplitude = 2 * np.abs(np.fft.rfft(window * 2 * math.pi * FREF * DIVIDER * residual)) / np.sum(window)
    largest = float(np.max(amplitude[band]))
    spur = 20 * math.log10(largest / 2) if largest > 0 else -math.inf
    return {
        "gain_a": float(gain),
        "offset_c": float(offset),
        "inband_rise_db": float(rise),
        "largest_spur_dbc": float(spur),
        "frequency_hz": frequency.tolist(),
        "pump_rad2_per_hz": pump.tolist(),
        "ideal_rad2_per_hz": ideal.tolist(),
    }
