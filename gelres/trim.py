"""Production trim of VTC_TRIM and DT_TRIM from residue codes.

A tester holds DC levels at the stage input and reads each conversion's
stage code and residue code from an ideal 10-bit backend over +/-400 mV.
From at most 30 levels in three independent batches we place the +/-150 mV
thresholds at two VTC_TRIM codes, fit the compression with RITC off, and
measure the RITC term at mid codes. VTC_TRIM brings the thresholds to
their places, and DT_TRIM is the code whose RITC term cancels the third
harmonic of the 80 mVpp test sine.

Tu shortens with VDDD while Kvtc holds, so the span of the thresholds goes
as VDDD^-2. The procedure trims the span at the tester's supply to the
value that puts it at 1 at 1.2 V, which centres it over 1.14 to 1.26 V.
"""

import math

import numpy as np

from .waveform import BenchDataError

BACKEND_BITS = 10
BACKEND_SPAN = 0.8
TEST_AMPLITUDE = 0.04
MID_CODE = 8
PROBE_STEP = 4
DT_STEP = 1.08
THRESHOLD_OFFSETS = (-0.04, -0.02, 0.0, 0.02, 0.04)
PROBE_OFFSETS = (-0.045, -0.015, 0.015, 0.045)
COMPRESSION_LEVELS = (-0.04, -0.024, -0.008, 0.008, 0.024, 0.04)
LEVEL_BUDGET = 30
NOMINAL_SUPPLY = 1.2
SUPPLY_EXPONENT = 2.0
SUPPLY_RANGE = (1.1, 1.3)


def residue_code(vout):
    """Output code of the ideal backend for a residue voltage."""
    levels = 2**BACKEND_BITS
    return int(np.clip(math.floor((vout + BACKEND_SPAN / 2) / BACKEND_SPAN * levels), 0, levels - 1))


def residue_voltage(code):
    return (code + 0.5) * BACKEND_SPAN / 2**BACKEND_BITS - BACKEND_SPAN / 2


def threshold_levels(offsets=THRESHOLD_OFFSETS):
    return [sign * 0.15 + offset for sign in (-1, 1) for offset in offsets]


def locate_step(inputs, codes, upper):
    """Midpoint between the last input below code `upper` and the first at or above it."""
    order = np.argsort(inputs)
    inputs = np.asarray(inputs, dtype=float)[order]
    codes = np.asarray(codes)[order]
    above = codes >= upper
    if not above.any() or above.all() or np.any(np.diff(above.astype(int)) < 0):
        raise BenchDataError(f"the step to code {upper} is not inside the ramp")
    first = int(np.argmax(above))
    return 0.5 * (inputs[first - 1] + inputs[first])


def threshold_span(inputs, codes):
    """Distance of the +/-150 mV thresholds, as a share of its ideal 300 mV."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    upper = inputs > 0
    high = locate_step(inputs[upper], codes[upper], 2)
    low = locate_step(inputs[~upper], codes[~upper], -1)
    return (high - low) / 0.3


def probe_code():
    """Second VTC_TRIM code. It is fixed, so that its batch needs no result of another, and
    below mid, where the VTC runs slower and the thresholds close in."""
    return MID_CODE - PROBE_STEP


def vtc_slope(span_mid, span_probe):
    """Change of the log span per VTC_TRIM code."""
    slope = (math.log(span_probe) - math.log(span_mid)) / (probe_code() - MID_CODE)
    if slope == 0:
        raise BenchDataError("VTC_TRIM does not move the thresholds")
    return slope


def span_target(supply):
    """Span at the tester's VDDD that becomes 1 at the nominal supply."""
    if not SUPPLY_RANGE[0] <= supply <= SUPPLY_RANGE[1]:
        raise BenchDataError(f"a VDDD of {supply} V is outside the trim's range")
    return (NOMINAL_SUPPLY / supply) ** SUPPLY_EXPONENT


def vtc_code(span_mid, span_probe, target=1.0):
    """VTC_TRIM that brings the span to target, from spans at the mid and probe codes."""
    slope = vtc_slope(span_mid, span_probe)
    return int(np.clip(round(MID_CODE - math.log(span_mid / target) / slope), 0, 15))


def fit_compression(inputs, vouts):
    """Gain g and relative cubic a3 of vout = g (x + a3 x^3) + even terms, RITC off."""
    x = np.asarray(inputs, dtype=float)
    basis = np.column_stack([np.ones_like(x), x, x**2, x**3])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(vouts, dtype=float), rcond=None)
    return coefficients[1], coefficients[3] / coefficients[1]


def fit_ritc(inputs, vouts_on, vouts_off, gain):
    """Relative RITC term b, from what RITC adds to the same levels: g b x|x|.

    The difference leaves the compression out, which x|x| alone could not
    be told apart from over so narrow a range.
    """
    x = np.asarray(inputs, dtype=float)
    added = np.asarray(vouts_on, dtype=float) - np.asarray(vouts_off, dtype=float)
    basis = np.column_stack([np.ones_like(x), x, x * np.abs(x)])
    coefficients, *_ = np.linalg.lstsq(basis, added, rcond=None)
    return coefficients[2] / gain


def third_harmonic(b, a3, amplitude=TEST_AMPLITUDE):
    """Third harmonic of x + b x|x| + a3 x^3 for x = amplitude cos(wt), relative to amplitude."""
    return b * amplitude * 8 / (15 * math.pi) + a3 * amplitude**2 / 4


def dt_code(a3, b_mid):
    """DT_TRIM whose RITC term, b_mid x 1.08^(code - 8), best nulls the third harmonic."""
    if b_mid == 0:
        raise BenchDataError("RITC shows no effect at DT_TRIM = 8")
    residual = [abs(third_harmonic(b_mid * DT_STEP ** (code - MID_CODE), a3)) for code in range(16)]
    return int(np.argmin(residual))


def optimum_ratio(a3, b_mid):
    """RITC term that nulls the third harmonic exactly, as a multiple of the one at mid code."""
    return -a3 * TEST_AMPLITUDE * 15 * math.pi / 32 / b_mid


def procedure(measure, supply=NOMINAL_SUPPLY):
    """Run the procedure on measure(batches) -> one list of (stage code, residue code)
    for each batch, a batch being (levels, vtc_code, dt_code, ritc), at a VDDD of
    supply volts. The batches are independent, so a tester or a bench may run
    them side by side. Returns the codes and what they rest on."""
    target = span_target(supply)
    ramp = threshold_levels()
    probe_ramp = threshold_levels(PROBE_OFFSETS)
    compression = list(COMPRESSION_LEVELS)
    batches = [(ramp + compression, MID_CODE, MID_CODE, False),
               (probe_ramp, probe_code(), MID_CODE, False),
               (compression, MID_CODE, MID_CODE, True)]
    count = sum(len(batch[0]) for batch in batches)
    if count > LEVEL_BUDGET:
        raise BenchDataError(f"{count} levels, more than {LEVEL_BUDGET}")
    results = measure(batches)
    if len(results) != len(batches) or any(len(r) != len(b[0]) for r, b in zip(results, batches)):
        raise BenchDataError("one result is needed for each level")
    codes = [[r[0] for r in result] for result in results]
    vouts = [[residue_voltage(r[1]) for r in result] for result in results]

    span_mid = threshold_span(ramp, codes[0][:len(ramp)])
    span_probe = threshold_span(probe_ramp, codes[1])
    vtc = vtc_code(span_mid, span_probe, target)

    if any(code != 0 for code in codes[0][len(ramp):] + codes[2]):
        raise BenchDataError("a compression level left code 0")
    vouts_off = vouts[0][len(ramp):]
    gain, a3 = fit_compression(compression, vouts_off)
    b_mid = fit_ritc(compression, vouts[2], vouts_off, gain)

    # The RITC term follows Kvtc, and with the delay cells untrimmed the span goes as 1/Kvtc,
    # so moving VTC_TRIM from mid scales b by the inverse of the span's change.
    b_chosen = b_mid * math.exp(-vtc_slope(span_mid, span_probe) * (vtc - MID_CODE))

    # dt_target_ratio: the dt that nulls the third harmonic, as a multiple of dt at mid codes
    return {"vtc_code": vtc, "dt_code": dt_code(a3, b_chosen), "gain": gain, "a3": a3, "b_mid": b_mid,
            "b_chosen": b_chosen, "span_mid": span_mid, "span_probe": span_probe, "span_target": target,
            "levels": count,
            "dt_target_ratio": optimum_ratio(a3, b_mid)}
