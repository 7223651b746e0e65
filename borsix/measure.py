"""Spectral figures of the chain bench, read from the ngspice raw file it writes."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from borsix import law

LOAD_OHM = 100.0
# dc resistance of each winding that carries the pair's current in the quadrature model (rdc)
WINDING_OHM = 0.5
PORT_OHM = 50.0
ORDERS = range(1, 9)
MAIN_ORDER = 6
# largest median step over a measured window of the chain: trapezoidal steps of
# 1 ps read 6f0 as a 0.5 ps gear run does, 2 ps 0.25 dB under it
WINDOW_STEP_MAX = 1.0e-12


class RecordError(Exception):
    """A record that is missing, truncated or garbled."""


# raw file

def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RecordError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            body_kind = line
            break
        if line.startswith("\t") or line.startswith(" "):
            words = line.split()
            if len(words) < 2 or not words[0].isdigit():
                raise RecordError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RecordError(f"{path}: garbled header line {line!r}")
        header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RecordError(f"{path}: header lacks its sizes ({error})") from None
    if "complex" in header.get("flags", "").lower():
        raise RecordError(f"{path}: complex data, a transient record was expected")
    if len(names) != count or count < 2 or points < 2:
        raise RecordError(f"{path}: {len(names)} names for {count} variables and {points} points")

    if body_kind == "Binary:":
        need = count * points * 8
        if len(data) - position < need:
            raise RecordError(f"{path}: truncated, {len(data) - position} of {need} data bytes")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        try:
            numbers = [float(word) for word in data[position:].decode("latin-1").split()]
        except ValueError as error:
            raise RecordError(f"{path}: garbled value ({error})") from None
        if len(numbers) < points * (count + 1):
            raise RecordError(f"{path}: truncated, {len(numbers)} of {points * (count + 1)} numbers")
        table = np.array(numbers[: points * (count + 1)]).reshape(points, count + 1)[:, 1:]

    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise RecordError(f"the record has no vector {name}") from None


# spectrum

def harmonics(time, values, f0, start, periods, orders=ORDERS):
    """Phasors (peak amplitude, cosine reference) at n*f0 over whole periods from start.

    The waveform is resampled on a uniform grid of 64 points per period of the
    highest order, so the simulator's uneven steps do not leak between bins.
    The resampling is cubic, because straight lines between the simulator's
    points already lose 0.1 dB at 8f0 with 2 ps steps.
    """
    stop = start + periods / f0
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    samples = int(periods * max(orders) * 64)
    grid = start + np.arange(samples) * (stop - start) / samples
    uniform = cubic(time, values, grid)
    return {order: 2 * np.mean(uniform * np.exp(-2j * math.pi * order * f0 * (grid - start))) for order in orders}


def cubic(time, values, grid):
    """Hermite interpolation with slopes from the neighbouring points."""
    slopes = np.gradient(values, time)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    s = (grid - time[index]) / step
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return (h00 * values[index] + h10 * step * slopes[index]
            + h01 * values[index + 1] + h11 * step * slopes[index + 1])


def dbm(peak_volts, ohms):
    power = abs(peak_volts) ** 2 / (2 * ohms)
    return 10 * math.log10(max(power, 1e-30) / 1e-3)


def worst_rejection(levels, main=MAIN_ORDER):
    """(order, dBc) of the strongest harmonic other than main, from levels in dBm by order."""
    if main not in levels or len(levels) < 2:
        raise RecordError("worst_rejection needs the main order and at least one other")
    order = max((n for n in levels if n != main), key=lambda n: levels[n])
    return order, levels[main] - levels[order]


def return_loss(voltage, current, ohms=PORT_OHM):
    """Return loss in dB from the port's voltage and the current into it, as phasors at one frequency."""
    incident = voltage + ohms * current
    reflected = voltage - ohms * current
    if abs(incident) == 0:
        raise RecordError("no incident wave at the port")
    return -20 * math.log10(max(abs(reflected / incident), 1e-12))


# chain bench

def window_figures(record, f0, start, periods):
    time = vector(record, "time")
    output = vector(record, "v(rf_out_p)") - vector(record, "v(rf_out_n)")
    phasors = harmonics(time, output, f0, start, periods)
    levels = {order: dbm(phasor, LOAD_OHM) for order, phasor in phasors.items()}
    return levels, worst_rejection(levels)[1]


def spur_level(time, values, f0, start, periods, highest=10):
    """Power outside the bins of n*f0 (n = 0 to highest) against 6f0, in dB.

    The window holds whole periods, so every harmonic falls on a bin of its own
    and anything between them is a tone that is not a harmonic of the input.
    """
    stop = start + periods / f0
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError("spur window lies outside the record")
    samples = periods * 64 * highest
    grid = start + np.arange(samples) * (stop - start) / samples
    spectrum = np.abs(np.fft.rfft(cubic(time, values, grid))) ** 2
    limit = periods * highest + periods // 2
    bins = np.arange(limit + 1)
    outside = spectrum[bins[(bins % periods) != 0]].sum()
    return 10 * math.log10(max(outside, 1e-30) / spectrum[MAIN_ORDER * periods])


def device_voltages(record, f0, start, periods):
    """Smallest mean Vce of the pair, quad and output stage, and the largest instantaneous
    Vce and forward Vbc of every npn13G2 in the signal path and the detector."""
    time = vector(record, "time")
    keep = (time >= start) & (time <= start + periods / f0)

    def node(name):
        # the load's nodes are the deck's own, the rest sit inside the block
        full = name if name.startswith("rf_out") else f"xdut.{name}"
        return vector(record, f"v({full})")[keep]

    # in a Gilbert quad every collector meets both emitter nodes and both bases;
    # the pair's catch devices cross their collectors to the other side
    held = [(f"c{c}", f"xpair.e{e}") for c in "pn" for e in "pn"]
    held += [(f"qout{c}", f"e{e}") for c in "pn" for e in "pn"]
    held += [("xoutput.c7", "xoutput.e7_1"), ("xoutput.c8", "xoutput.e8_1"),
             ("rf_out_p", "xoutput.c7"), ("rf_out_n", "xoutput.c8")]
    followers = [("xdetector.vcf", "vdet")]
    base_collector = [("inp", "cp"), ("inn", "cn"), ("vref", "cp"), ("vref", "cn")]
    base_collector += [(f"xquad.qb{b}", f"qout{c}") for b in "pn" for c in "pn"]
    base_collector += [("xoutput.b7", "xoutput.c7"), ("xoutput.b8", "xoutput.c8"),
                       ("xoutput.vcas", "rf_out_p"), ("xoutput.vcas", "rf_out_n")]

    vce = [node(c) - node(e) for c, e in held]
    vce_all = vce + [node(c) - node(e) for c, e in followers]
    vbc = [node(b) - node(c) for b, c in base_collector]
    return min(np.mean(v) for v in vce), max(np.max(v) for v in vce_all), max(np.max(v) for v in vbc)


def window_step(time, start, length):
    """Median simulator step over a window."""
    keep = (time >= start) & (time <= start + length)
    if np.count_nonzero(keep) < 3:
        raise RecordError(f"no steps in the window from {start * 1e9:.2f} ns")
    return float(np.median(np.diff(time[keep])))


def chain(folder):
    record = read_raw(Path(folder) / "chain.raw")
    time = vector(record, "time")
    f0 = float(np.median(vector(record, "v(fin_probe)")))
    if not 1e9 < f0 < 10e9:
        raise RecordError(f"fin probe reads {f0:g} Hz")
    done = vector(record, "v(done)")
    vddl = float(np.max(done))
    rise = np.flatnonzero(done > vddl / 2)
    if vddl < 0.5 or not len(rise):
        raise RecordError("done never rose")
    t_done = time[rise[0]]

    # windows: 16 periods before the search, 16 periods from 4 ns after done
    periods = 16
    before = 9e-9
    after = t_done + 4e-9
    untrimmed, rejection_untrimmed = window_figures(record, f0, before, periods)
    trimmed, rejection = window_figures(record, f0, after, periods)

    port = harmonics(time, vector(record, "v(rf_in)"), f0, after, periods, orders=[1])[1]
    current = harmonics(time, vector(record, "i(vsense)"), f0, after, periods, orders=[1])[1]
    output = vector(record, "v(rf_out_p)") - vector(record, "v(rf_out_n)")

    keep = (time >= after) & (time <= after + periods / f0)
    weights = np.gradient(time[keep])
    supply = vector(record, "i(vvdd)")
    logic = vector(record, "i(vvddl)")
    vdd = np.mean(vector(record, "v(vdd)")[keep])
    vddl_level = np.mean(vector(record, "v(vddl)")[keep])
    power = -(np.sum(supply[keep] * weights) * vdd + np.sum(logic[keep] * weights) * vddl_level) / np.sum(weights)

    bits = [vector(record, f"v(code{bit})")[keep][-1] > vddl / 2 for bit in range(5)]
    code = sum(1 << bit for bit, high in enumerate(bits) if high)
    vce_min, vce_peak, vbc = device_voltages(record, f0, after, periods)

    # The pair's dc current, read across the quadrature model's windings. Each side's
    # source feeds two signal and two catch units, so no unit's mean can exceed half
    # of its side's current, which is a quarter of the pair's.
    drops = [vector(record, f"v(xdut.e{side})") - vector(record, f"v(xdut.xquadrature.w{side})") for side in "pn"]
    pair_ma = sum(1e3 * np.sum(drop[keep] * weights) / np.sum(weights) for drop in drops) / WINDING_OHM

    figures = {
        "pout6_dbm": trimmed[MAIN_ORDER],
        "rej_worst_dbc": rejection,
        "rej_untrimmed_dbc": rejection_untrimmed,
        "pdc_mw": power * 1e3,
        "code": code,
        "pout6_untrimmed_dbm": untrimmed[MAIN_ORDER],
        "done_ns": t_done * 1e9,
        "vce_dc_min_v": vce_min,
        "vce_peak_max_v": vce_peak,
        "vbc_fwd_max_v": vbc,
        "ic_emitter_max_ma": pair_ma / 4,
        "pair_ma": pair_ma,
        "vdet_v": float(np.mean(vector(record, "v(xdut.vdet)")[keep])),
        "spur_dbc": spur_level(time, output, f0, after, periods),
    }
    # with the LO off there is no incident wave to reflect
    if abs(port) > 1e-3:
        figures["rl_in_db"] = return_loss(port, current)
        # the deck holds the step near 0.9 ps over both windows; a coarser step
        # reads 6f0 low (0.25 dB at 2 ps), so a record without it is refused
        steps = [window_step(time, start, periods / f0) for start in (before, after)]
        if max(steps) > WINDOW_STEP_MAX:
            raise RecordError(f"median step of {max(steps) * 1e12:.2f} ps in a measured window, "
                              f"above {WINDOW_STEP_MAX * 1e12:.2f} ps")
        figures["window_step_ps"] = max(steps) * 1e12
    for order in ORDERS:
        if order != MAIN_ORDER:
            figures[f"h{order}_dbc"] = trimmed[order] - trimmed[MAIN_ORDER]
    return figures


# code sweep

def maxima(levels):
    """Indices of the local maxima of a sequence, its ends included, plateaus counted once."""
    values = list(levels)
    if len(values) < 2:
        raise RecordError("a sweep needs at least two points")
    found = []
    index = 0
    while index < len(values):
        end = index
        while end + 1 < len(values) and values[end + 1] == values[index]:
            end += 1
        left_lower = index == 0 or values[index - 1] < values[index]
        right_lower = end == len(values) - 1 or values[end + 1] < values[index]
        if left_lower and right_lower:
            found.append(index)
        index = end + 1
    return found


def zero_crossings(time, values, rising):
    """Times where values cross zero upwards (rising) or downwards, by linear interpolation."""
    sign = np.signbit(values)
    edges = np.flatnonzero(sign[:-1] & ~sign[1:]) if rising else np.flatnonzero(~sign[:-1] & sign[1:])
    share = values[edges] / (values[edges] - values[edges + 1])
    return time[edges] + share * (time[edges + 1] - time[edges])


def quarter_error(time, current, steering, f0, start, stop):
    """Mean lag of the steering's crossings behind the current's, less a quarter period, in degrees.

    Rising and falling crossings are averaged apart and the larger error is returned,
    so a duty error cannot hide behind a delay error.
    """
    keep = (time >= start) & (time <= stop)
    errors = []
    for rising in (True, False):
        lead = zero_crossings(time[keep], current[keep], rising)
        lag = zero_crossings(time[keep], steering[keep], rising)
        delays = [lag[lag > t][0] - t for t in lead if np.any(lag > t)]
        if len(delays) < 4:
            raise RecordError("too few crossings for the quarter-period error")
        errors.append((np.mean(delays) * f0 - 0.25) * 360)
    return max(errors, key=abs)


def core(folder):
    record = read_raw(Path(folder) / "core.raw")
    time = vector(record, "time")
    f0 = float(np.median(vector(record, "v(fin_probe)")))
    slot = float(np.median(vector(record, "v(slot_probe)")))
    lead = float(np.median(vector(record, "v(lead_probe)")))
    if not 1e9 < f0 < 10e9 or not 1e-9 <= slot <= 20e-9:
        raise RecordError(f"probes read {f0:g} Hz and a {slot:g} s slot")
    periods = int(slot * f0 / 2)
    output = vector(record, "v(rf_out_p)") - vector(record, "v(rf_out_n)")
    cascode_in = vector(record, "v(outp)") - vector(record, "v(outn)")

    # 6f0 at the load and the bias offset over the last half of every code's slot
    offset = vector(record, "v(vbias)") - vector(record, "v(vref)")
    levels, offsets = [], []
    for code in range(32):
        start = lead + (code + 1) * slot - periods / f0
        levels.append(dbm(harmonics(time, output, f0, start, periods, orders=[MAIN_ORDER])[MAIN_ORDER], LOAD_OHM))
        offsets.append(float(np.mean(offset[(time >= start) & (time <= start + periods / f0)])))
    best = int(np.argmax(levels))
    neighbours = [levels[c] for c in (best - 1, best + 1) if 0 <= c < 32]
    start = lead + (best + 1) * slot - periods / f0
    stop = start + periods / f0

    inner = harmonics(time, cascode_in, f0, start, periods)
    inner_dbv = {order: 20 * math.log10(max(abs(phasor), 1e-15)) for order, phasor in inner.items()}
    current = vector(record, "i(vicp)") - vector(record, "i(vicn)")
    steering = vector(record, "v(xquad.qbp)") - vector(record, "v(xquad.qbn)")
    keep = (time >= start) & (time <= stop)
    weights = np.gradient(time[keep])
    pair_ma = -1e3 * np.sum((vector(record, "i(vicp)") + vector(record, "i(vicn)"))[keep] * weights) / np.sum(weights)

    figures = {"optimum_code": best, "maxima": len(maxima(levels)), "pout6_opt_dbm": levels[best],
               "drop1_db": levels[best] - max(neighbours), "span_db": levels[best] - min(levels)}
    for order in (1, 2, 3, 4, 5, 7, 8):
        figures[f"h{order}_dbc"] = inner_dbv[order] - inner_dbv[MAIN_ORDER]
    figures["h6_dbv"] = inner_dbv[MAIN_ORDER]
    figures["quarter_error_deg"] = abs(quarter_error(time, current, steering, f0, start, stop))
    figures["pair_ma"] = pair_ma
    figures["ic_per_emitter_ma"] = pair_ma / 8
    figures["vbc_pair_max_v"] = max(np.max((vector(record, f"v(in{side})") - vector(record, f"v(c{side})"))[keep]) for side in "pn")
    for code, level in enumerate(levels):
        figures[f"p6_c{code:02d}_dbm"] = level

    # the model's 6f0 law fitted to this sweep
    try:
        fitted = law.sweep_figures(levels, offsets)
    except law.FitError as error:
        print(f"warning: no model fit: {error}", file=sys.stderr)
    else:
        figures.update({f"model_{name}": value for name, value in fitted.items()})
    return figures


# quad bench

STEERING_ORDERS = (1, 3, 5)


def steering_errors(current, steering, f0):
    """Lag of each odd harmonic of the steering behind the current's, less a quarter period, in s.

    Both arguments are phasors by order. Each error is wrapped into half a period of its
    own harmonic, so a late steering is positive.
    """
    errors = {}
    for order in STEERING_ORDERS:
        if abs(current[order]) == 0 or abs(steering[order]) == 0:
            raise RecordError(f"no phase at {order} f0")
        reference = current[order] * np.exp(-0.5j * math.pi * order)
        turn = -np.angle(steering[order] / reference)
        errors[order] = float(turn / (2 * math.pi * order * f0))
    return errors


def quad(folder):
    record = read_raw(Path(folder) / "quad.raw")
    time = vector(record, "time")
    f0 = float(np.median(vector(record, "v(fin_probe)")))
    stop = float(np.median(vector(record, "v(stop_probe)")))
    periods = int(round(float(np.median(vector(record, "v(periods_probe)")))))
    if not 1e9 < f0 < 10e9 or periods < 2:
        raise RecordError(f"probes read {f0:g} Hz and {periods} periods")
    start = stop - periods / f0
    keep = (time >= start) & (time <= stop)

    # the pair's differential current and the steering at the quad's bases
    current = vector(record, "i(vicp)") - vector(record, "i(vicn)")
    steering = vector(record, "v(xquad.qbp)") - vector(record, "v(xquad.qbn)")
    a = harmonics(time, current, f0, start, periods, orders=STEERING_ORDERS)
    b = harmonics(time, steering, f0, start, periods, orders=STEERING_ORDERS)
    errors = steering_errors(a, b, f0)

    # primary drops, and the one at the pair's largest forward Vbc, positive where the
    # collector sits under its quad emitter and so adds to that forward bias
    drops = {side: (vector(record, f"v(c{side})") - vector(record, f"v(e{side})"))[keep] for side in "pn"}
    junctions = [(f"in{side}", side) for side in "pn"] + [("vref", side) for side in "pn"]
    vbc_max, drop_at_vbc = -math.inf, 0.0
    for base, side in junctions:
        vbc = (vector(record, f"v({base})") - vector(record, f"v(c{side})"))[keep]
        index = int(np.argmax(vbc))
        if vbc[index] > vbc_max:
            vbc_max, drop_at_vbc = float(vbc[index]), float(-drops[side][index])

    cascode_in = vector(record, "v(outp)") - vector(record, "v(outn)")
    inner = harmonics(time, cascode_in, f0, start, periods)
    inner_dbv = {order: 20 * math.log10(max(abs(phasor), 1e-15)) for order, phasor in inner.items()}
    output = vector(record, "v(rf_out_p)") - vector(record, "v(rf_out_n)")
    out6 = harmonics(time, output, f0, start, periods, orders=[MAIN_ORDER])[MAIN_ORDER]
    weights = np.gradient(time[keep])
    pair_ma = -1e3 * np.sum((vector(record, "i(vicp)") + vector(record, "i(vicn)"))[keep] * weights) / np.sum(weights)

    figures = {
        "steering_peak_v": float(np.max(np.abs(steering[keep]))),
        "b3_b1": abs(b[3]) / abs(b[1]),
        "a3_a1": abs(a[3]) / abs(a[1]),
        "b5_b1": abs(b[5]) / abs(b[1]),
        "a5_a1": abs(a[5]) / abs(a[1]),
    }
    for order in STEERING_ORDERS:
        figures[f"phase_f{order}_ps"] = errors[order] * 1e12
    figures.update({
        "drop_peak_mv": 1e3 * max(float(np.max(np.abs(drop))) for drop in drops.values()),
        "drop_at_vbc_mv": 1e3 * drop_at_vbc,
        "vbc_pair_max_v": vbc_max,
        "h2_dbc": inner_dbv[2] - inner_dbv[MAIN_ORDER],
        "h4_dbc": inner_dbv[4] - inner_dbv[MAIN_ORDER],
        "h8_dbc": inner_dbv[8] - inner_dbv[MAIN_ORDER],
        "pout6_dbm": dbm(out6, LOAD_OHM),
        "pair_ma": pair_ma,
    })
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borsix.measure", description=__doc__)
    parser.add_argument("bench", choices=["chain", "core", "quad"])
    parser.add_argument("folder")
    arguments = parser.parse_args(argv)
    try:
        figures = {"chain": chain, "core": core, "quad": quad}[arguments.bench](arguments.folder)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
