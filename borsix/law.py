"""Laws of the behavioural model and their fits to transistor runs.

The bias code reaches the pair through the DAC's map from code to vbias - vref (the
offset). 6f0 at the load follows the pair's third harmonic squared, so its amplitude
goes as cos^2 of the offset's distance from the optimum, scaled so that the first null
falls at null_v; height, optimum and null move with input power along quadratics.
The other harmonics are quadratics in dB of offset and input power, and the odd ones
add a term that grows with the balun's complex imbalance.
"""

import math

import numpy as np

ORDERS = (1, 2, 3, 4, 5, 7, 8)
MAIN_ORDER = 6
LOAD_OHM = 100.0
CODES = 32


class FitError(Exception):
    """Data that no law of the model can be fitted to."""


# laws

def peak_volts(dbm_level, ohms=LOAD_OHM):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm_level / 10))


def imbalance(bal_db, bal_deg):
    """Magnitude of the complex ratio of the balun's halves less one."""
    ratio = 10 ** (bal_db / 20) * complex(math.cos(math.radians(bal_deg)), math.sin(math.radians(bal_deg)))
    return abs(ratio - 1)


def dac_offset(params, code):
    return params["dac_offset"] + params["dac_step"] * code + params["dac_bend"] * code * code


def quadratic(value, slope, bend, pin):
    return value + slope * pin + bend * pin * pin


def peak_shape(offset, optimum, null):
    """cos^2 of the distance from the optimum, with its first null at null volts."""
    return math.cos(math.pi / 2 * (offset - optimum) / null) ** 2


def curvature_per_volt(null):
    """dB per V^2 at the top of the cos^2 law: 40 log10 cos(x) ~ -(20 / ln 10) x^2."""
    return 20 / math.log(10) * (math.pi / (2 * null)) ** 2


def main_terms(params, pin):
    """(height in dBm, optimum in V, null in V) of 6f0 at an input power inside the fitted range."""
    height = quadratic(params["peak_dbm"], params["peak_slope"], params["peak_bend"], pin)
    optimum = quadratic(params["optimum_v"], params["optimum_slope"], params["optimum_bend"], pin)
    null = params["null_v"] * math.exp(params["null_slope"] * pin + params["null_bend"] * pin * pin)
    return height, optimum, null


def levels(params, code, pin, bal_db=0.0, bal_deg=0.0):
    """Level in dBm of each harmonic at the load, as the Verilog-A model computes it."""
    held = min(max(pin, params["pin_min"]), params["pin_max"])
    offset = dac_offset(params, code)
    height, optimum, null = main_terms(params, held)
    amplitudes = {MAIN_ORDER: peak_volts(height) * peak_shape(offset, optimum, null)}
    mismatch = imbalance(bal_db, bal_deg)
    for order in ORDERS:
        name = f"h{order}"
        level = (params[f"{name}_dbm"] + params[f"{name}_bias"] * offset + params[f"{name}_bias2"] * offset ** 2
                 + params[f"{name}_slope"] * held + params[f"{name}_bend"] * held ** 2
                 + params[f"{name}_cross"] * offset * held)
        amplitude = peak_volts(level)
        if order % 2:
            amplitude = math.hypot(amplitude, params[f"{name}_imbalance"] * mismatch)
        amplitudes[order] = amplitude
    # Below the fitted range each harmonic falls by its order in dB per dB, as at small signal,
    # so that the model's output vanishes with its input.
    below = min(pin - params["pin_min"], 0.0)
    result = {}
    for order, amplitude in amplitudes.items():
        power = amplitude ** 2 / (2 * LOAD_OHM) / 1e-3
        result[order] = 10 * math.log10(max(power, 1e-30)) + order * below
    return result


# fits

def fit_dac(codes, offsets):
    """dac_offset, dac_step and dac_bend from the offset at each code."""
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if len(codes) != len(offsets) or len(codes) < 3 or not np.all(np.isfinite(offsets)):
        raise FitError("the DAC map needs a finite offset at three codes or more")
    bend, step, offset = np.polyfit(codes, offsets, 2)
    if step <= 0:
        raise FitError(f"the DAC's offset falls with the code ({step * 1e3:.3g} mV a code)")
    residual = offsets - np.polyval([bend, step, offset], codes)
    return {"dac_offset": float(offset), "dac_step": float(step), "dac_bend": float(bend)}, float(np.max(np.abs(residual)))


def fit_peak(offsets, levels_dbm, iterations=30):
    """(height in dBm, optimum in V, null in V) of the cos^2 law through 6f0 at three offsets or more.

    A parabola in dB gives the start, and Gauss-Newton steps on the law follow it.
    """
    v = np.asarray(offsets, dtype=float)
    y = np.asarray(levels_dbm, dtype=float)
    if len(v) != len(y) or len(v) < 3 or not np.all(np.isfinite(y)) or np.ptp(v) <= 0:
        raise FitError("the peak needs finite levels at three offsets or more")
    bend, slope, constant = np.polyfit(v, y, 2)
    if bend >= 0:
        raise FitError("6f0 has no maximum over these offsets")
    optimum = -slope / (2 * bend)
    scale = math.sqrt(-bend * math.log(10) / 20)
    height = constant - slope ** 2 / (4 * bend)
    theta = np.array([height, optimum, scale])
    # cap the phase below a null so that log(cos) stays finite
    for _ in range(iterations):
        phase = np.clip(theta[2] * (v - theta[1]), -1.5, 1.5)
        model = theta[0] + 40 * np.log10(np.cos(phase))
        tangent = np.tan(phase) * 40 / math.log(10)
        jacobian = np.column_stack([np.ones_like(v), tangent * theta[2], -tangent * (v - theta[1])])
        step = np.linalg.lstsq(jacobian, y - model, rcond=None)[0]
        theta = theta + step
        if theta[2] <= 0:
            raise FitError("the peak's width does not converge")
        if np.all(np.abs(step) <= [1e-6, 1e-9, 1e-6 * abs(theta[2])]):
            break
    height, optimum, scale = (float(value) for value in theta)
    return height, optimum, math.pi / (2 * scale)


def power_law(pins, values):
    """(value at 0 dBm, slope, bend) through values at one to three input powers or more."""
    pins = np.asarray(pins, dtype=float)
    degree = min(2, len(set(pins.tolist())) - 1)
    coefficients = np.polyfit(pins, np.asarray(values, dtype=float), degree)[::-1] if degree else [np.mean(values)]
    padded = list(coefficients) + [0.0] * (3 - len(coefficients))
    return tuple(float(value) for value in padded)


def fit_main(params, points):
    """Adds the 6f0 law to params (which holds the DAC map): its terms at each input power,
    then quadratics in input power through them."""
    pins = sorted({point["pin"] for point in points})
    if not pins:
        raise FitError("no points to fit")
    params["pin_min"] = float(min(pins))
    params["pin_max"] = float(max(pins))
    terms = []
    for pin in pins:
        chosen = [point for point in points if point["pin"] == pin]
        offsets = [dac_offset(params, point["code"]) for point in chosen]
        terms.append(fit_peak(offsets, [point["levels"][MAIN_ORDER] for point in chosen]))
    heights, optimums, nulls = zip(*terms)
    params["peak_dbm"], params["peak_slope"], params["peak_bend"] = power_law(pins, heights)
    params["optimum_v"], params["optimum_slope"], params["optimum_bend"] = power_law(pins, optimums)
    log_null, params["null_slope"], params["null_bend"] = power_law(pins, np.log(nulls))
    params["null_v"] = math.exp(log_null)
    return params


def fit_harmonics(params, points):
    """Adds each other harmonic's law to params: one least-squares fit in offset, offset^2,
    input power, its square and offset times input power, as far as the points' powers reach."""
    offsets = np.array([dac_offset(params, point["code"]) for point in points])
    pins = np.array([point["pin"] for point in points], dtype=float)
    columns = {"dbm": np.ones_like(offsets), "bias": offsets, "bias2": offsets ** 2}
    distinct = len(set(pins.tolist()))
    if distinct > 1:
        columns["slope"] = pins
        columns["cross"] = offsets * pins
    if distinct > 2:
        columns["bend"] = pins ** 2
    design = np.column_stack(list(columns.values()))
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError("the points do not fix the harmonics' laws: too few distinct codes")
    for order in ORDERS:
        values = np.array([point["levels"][order] for point in points])
        solution = dict(zip(columns, np.linalg.lstsq(design, values, rcond=None)[0]))
        for name in ("dbm", "bias", "bias2", "slope", "bend", "cross"):
            params[f"h{order}_{name}"] = float(solution.get(name, 0.0))
        if order % 2:
            params[f"h{order}_imbalance"] = 0.0
    return params


def fit_imbalance(params, reference, imbalanced):
    """Adds the odd harmonics' growth with imbalance: the power each gained over the
    balanced reference at the same code and input power, per unit of imbalance."""
    mismatch = imbalance(imbalanced["bal_db"], imbalanced["bal_deg"])
    if mismatch <= 0:
        raise FitError("the imbalanced point is balanced")
    if (reference["code"], reference["pin"]) != (imbalanced["code"], imbalanced["pin"]):
        raise FitError("the imbalanced point and its reference differ in code or input power")
    for order in (n for n in ORDERS if n % 2):
        grown = peak_volts(imbalanced["levels"][order]) ** 2 - peak_volts(reference["levels"][order]) ** 2
        params[f"h{order}_imbalance"] = math.sqrt(max(grown, 0.0)) / mismatch
    return params


def check_points(points):
    for point in points:
        missing = [order for order in (*ORDERS, MAIN_ORDER) if order not in point["levels"]]
        if missing:
            raise FitError(f"code {point['code']} at {point['pin']} dBm lacks orders {missing}")
        if not all(math.isfinite(value) for value in point["levels"].values()):
            raise FitError(f"code {point['code']} at {point['pin']} dBm has a level that is not a number")


def fit_model(dac_codes, dac_offsets, points, imbalanced=None):
    """Every parameter of the model, from the DAC's map and the RF core's harmonic levels.

    points: [{"code", "pin", "levels": {order: dBm}}], balanced. imbalanced: the same with
    "bal_db" and "bal_deg", or None; its reference is the balanced point at its code and power.
    """
    check_points(points)
    params, residual = fit_dac(dac_codes, dac_offsets)
    fit_main(params, points)
    fit_harmonics(params, points)
    if imbalanced is not None:
        check_points([imbalanced])
        reference = [point for point in points
                     if (point["code"], point["pin"]) == (imbalanced["code"], imbalanced["pin"])]
        if not reference:
            raise FitError("the imbalanced point has no balanced point at its code and input power")
        fit_imbalance(params, reference[0], imbalanced)
    return params, residual


# figures of a fitted model

def optimum_code(params, pin=0.0):
    """Code, as a real number, where the DAC's map meets the law's optimum."""
    _, optimum, _ = main_terms(params, min(max(pin, params["pin_min"]), params["pin_max"]))
    a, b, c = params["dac_bend"], params["dac_step"], params["dac_offset"] - optimum
    if abs(a) < 1e-12 * abs(b):
        return -c / b
    root = math.sqrt(max(b * b - 4 * a * c, 0.0))
    return (-b + root) / (2 * a) if b > 0 else (-b - root) / (2 * a)


def curvature_per_code(params, code, pin=0.0):
    """dB per code^2 of 6f0 at the top of its law, through the DAC's step at that code."""
    _, _, null = main_terms(params, min(max(pin, params["pin_min"]), params["pin_max"]))
    step = params["dac_step"] + 2 * params["dac_bend"] * code
    return curvature_per_volt(null) * step ** 2


def best_code(params, pin=0.0):
    """Integer code of the largest 6f0 over the whole range."""
    return max(range(CODES), key=lambda code: levels(params, code, pin)[MAIN_ORDER])


def sweep_figures(levels_dbm, offsets, half_span=9):
    """The 6f0 law fitted to a sweep of every code at one input power, over the codes
    within half_span of the largest, and its optimum code, height and curvature per code."""
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    if len(levels_dbm) != len(offsets) or len(levels_dbm) < 3:
        raise FitError("a sweep needs a level and an offset at every code")
    params, _ = fit_dac(range(len(offsets)), offsets)
    best = int(np.argmax(levels_dbm))
    codes = range(max(0, best - half_span), min(len(levels_dbm), best + half_span + 1))
    fit_main(params, [{"code": code, "pin": 0.0, "levels": {MAIN_ORDER: levels_dbm[code]}} for code in codes])
    optimum = optimum_code(params)
    return {"optimum_code": optimum, "pout6_dbm": params["peak_dbm"],
            "curvature_db": curvature_per_code(params, optimum), "null_mv": params["null_v"] * 1e3}
