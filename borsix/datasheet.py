"""Tables and plots of doc/datasheet.rst from the output folder of one sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import pyplot

from borsix import measure

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE"
NOMINAL_FIN = 4e9
CODES = 32
BLOCKS = ("run", "corners", "electrical", "design", "balance", "cells",
          "plot_power", "plot_code", "plot_code_power", "plot_band")
PLOTS = {"plot_power": "datasheet_power.png", "plot_code": "datasheet_code.png",
         "plot_code_power": "datasheet_code_power.png", "plot_band": "datasheet_band.png"}

# decimals by unit, three significant digits for the rest
DECIMALS = {"dBm": 1, "dBc": 1, "dB": 1, "mW": 1, "mA": 2, "mV": 2, "V": 3, "deg": 2,
            "ns": 2, "code": 0, "cycles": 0, "codes": 2}

# chain figures shown under a row, read from the post logs of that row's own runs
COMPANIONS = {
    "rejection": ("rej_untrimmed_dbc", "dBc", "before the search, at code 16"),
    "rejection_imbalance": ("rej_untrimmed_dbc", "dBc", "before the search, at code 16"),
    "chain_pair_current_lo_off": ("code", "code", "settled code with the LO off"),
}
DESIGN_BENCHES = ("chain", "core")


class RunError(Exception):
    """A run folder, configuration or datasheet that lacks a file or holds a garbled one."""


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str = ""
    conditions: dict = field(default_factory=dict)
    sample: int | None = None


@dataclass
class Report:
    version: str
    verdict: str
    statuses: dict
    notes: list


# inputs

def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: garbled ({error})") from None


def read_report(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        statuses = {item["name"]: item["status"] for item in spec["items"]}
        return Report(str(report["version"]), str(report["verdict"]), statuses, list(spec["notes"]))
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: garbled ({error!r})") from None


def parse_where(where):
    """Corner, conditions and mismatch sample of a values.csv place such as 'tt fin=3666667000.0'."""
    words = where.split()
    if not words:
        raise RunError("a value with no corner")
    conditions = {}
    sample = None
    rest = iter(words[1:])
    for word in rest:
        name, equals, text = word.partition("=")
        try:
            if word == "sample":
                sample = int(next(rest))
            elif equals:
                conditions[name] = float(text)
            else:
                raise ValueError(word)
        except (ValueError, StopIteration):
            raise RunError(f"garbled place {where!r}") from None
    return words[0], conditions, sample


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    values = []
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
            if missing:
                raise RunError(f"{path}: no column {', '.join(sorted(missing))}")
            for line in reader:
                try:
                    number = float(line["value"])
                except (TypeError, ValueError):
                    raise RunError(f"{path}: garbled value {line['value']!r} in row {line['row']}") from None
                if not math.isfinite(number):
                    raise RunError(f"{path}: {number} in row {line['row']}")
                value = Value(line["row"], line["where"], number, line["unit"] or "", line["netlist"] or "")
                try:
                    value.corner, value.conditions, value.sample = parse_where(line["where"] or "")
                except RunError as error:
                    raise RunError(f"{path}: {error}") from None
                values.append(value)
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    if not values:
        raise RunError(f"{path}: no values")
    return values


def read_figures(path):
    """Figures of a post log, 'name = value' a line."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise RunError(f"{path}: garbled line {line!r}")
        figures[name.strip()] = value
    if not figures:
        raise RunError(f"{path}: no figures")
    return figures


def case_folder(run, bench, where):
    return Path(run) / "spec" / bench / re.sub(r"[ =]", "_", where)


def post_figure(run, bench, where, name):
    path = case_folder(run, bench, where) / "post.log"
    figures = read_figures(path)
    if name not in figures:
        raise RunError(f"{path}: no figure {name}")
    return figures[name]


# formatting

def number(value, unit):
    places = DECIMALS.get(unit)
    text = f"{value:.3g}" if places is None else f"{value:.{places}f}"
    if re.fullmatch(r"-0(\.0*)?", text):
        text = text[1:]
    if unit == "dBm" and value > 0 and not re.fullmatch(r"0(\.0*)?", text):
        text = "+" + text
    return text


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "reported"
    return f"{text} {unit}".strip()


def outside(value, row):
    return (row.get("min") is not None and value < row["min"]) or (row.get("max") is not None and value > row["max"])


def condition_label(name, value):
    if name == "fin":
        return f"{measure.MAIN_ORDER * value / 1e9:.0f} GHz"
    if name == "pin":
        return f"{value:+g} dBm in"
    if name == "lo":
        return "LO on" if value else "LO off"
    return f"{name} {value:g}"


def cell(values, row, unit, bold):
    """One corner's figures of a row: a value, a range over samples, or values by condition."""
    if not values:
        return ""

    def show(value):
        text = number(value, unit)
        return f"**{text}**" if bold and outside(value, row) else text

    if any(value.sample is not None for value in values):
        numbers = [value.value for value in values]
        return f"{show(min(numbers))} to {show(max(numbers))} ({len(numbers)} samples)"
    if len(values) == 1:
        return show(values[0].value)
    names = sorted({name for value in values for name in value.conditions})
    varying = [name for name in names if len({value.conditions.get(name) for value in values}) > 1]
    parts = []
    for value in values:
        label = ", ".join(condition_label(name, value.conditions[name]) for name in varying if name in value.conditions)
        parts.append(f"{show(value.value)} at {label}" if label else show(value.value))
    return ", ".join(parts)


def row_status(row, report, measured):
    name = row["name"]
    if row.get("stretch"):
        for note in report.notes:
            found = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
            if found:
                return f"{found.group(1)} (stretch)"
        if measured:
            raise RunError(f"report.json has no verdict for stretch row {name}")
        return "not measured (stretch)"
    if not measured:
        return "not measured"
    if name not in report.statuses:
        raise RunError(f"report.json has no verdict for row {name}")
    return "met" if report.statuses[name] == "pass" else "missed"


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, entry in enumerate(line):
            paragraphs = str(entry).split("\n\n")
            lead = "   * - " if index == 0 else "     - "
            text.append((lead + paragraphs[0]).rstrip())
            for paragraph in paragraphs[1:]:
                text += ["", "       " + paragraph]
    return "\n".join(text)


# tables

def row_lines(row, values, report, corners, run):
    bench = row["figure"].split(".")[0]
    unit = row.get("unit", "")
    status = row_status(row, report, bool(values))
    netlists = " and ".join(sorted({value.netlist for value in values}))
    source = f"{bench}, {netlists}" if netlists else bench
    by_corner = {corner: [value for value in values if value.corner == corner] for corner in corners}
    unknown = {value.corner for value in values} - set(corners)
    if unknown:
        raise RunError(f"row {row['name']} has values at unknown corners {sorted(unknown)}")
    bold = status.startswith("missed")
    label = f"``{row['name']}``\n\n{row.get('about', '')}"
    lines = [[label, limit_text(row)] + [cell(by_corner[corner], row, unit, bold) for corner in corners] + [source, status]]

    if row["name"] in COMPANIONS and values:
        name, companion_unit, about = COMPANIONS[row["name"]]
        companions = [Value(row["name"], value.where, post_figure(run, bench, value.where, name), companion_unit,
                            value.netlist, value.corner, value.conditions, value.sample) for value in values]
        lines.append([f"``{row['name']}``, {about} (``{name}``)", "reported"]
                     + [cell([item for item in companions if item.corner == corner], {}, companion_unit, False)
                        for corner in corners]
                     + [source, "reported"])
    return lines


def rows_table(rows, values, report, corners, run):
    header = ["Row", "Limit"] + list(corners) + ["Source", "Status"]
    lines = []
    for row in rows:
        lines += row_lines(row, [value for value in values if value.row == row["name"]], report, corners, run)
    return list_table(header, lines, [30, 12] + [10] * len(corners) + [10, 8])


def corners_table(limits):
    header = ["Corner", "MOS", "Resistors, capacitors, HBT", "vdd (V)", "vddl (V)", "Temperature (C)"]
    lines = []
    for corner in limits["corner"]:
        passives = sorted({corner.get(key, "typical") for key in ("res", "cap", "hbt")})
        params = corner.get("params", {})
        lines.append([corner["name"], corner.get("process", ""), " and ".join(passives),
                      f"{corner['vdd']:g}", f"{params['vddl']:g}" if "vddl" in params else "", f"{corner['temp']:g}"])
    return list_table(header, lines)


def balance_table(values, corner, run):
    """Harmonics at the load after the search, balanced and with imbalance and mismatch."""
    cases = [value for value in values if value.row == "rejection" and value.corner == corner]
    cases += [value for value in values if value.row == "rejection_imbalance"]
    if not cases:
        raise RunError("values.csv has no rejection rows")
    header = ["Case", "Settled code", "6f0 (dBm)", "4f0 (dBc)", "5f0 (dBc)", "7f0 (dBc)", "8f0 (dBc)"]
    lines = []
    for value in cases:
        figures = [post_figure(run, "chain", value.where, name)
                   for name in ("code", "pout6_dbm", "h4_dbc", "h5_dbc", "h7_dbc", "h8_dbc")]
        if value.sample is None and not value.conditions:
            label = f"{value.corner}, balanced"
        else:
            imbalance = f"{value.conditions.get('bal_db', 0):g} dB / {value.conditions.get('bal_deg', 0):g} deg"
            label = f"{value.corner}, {imbalance}" + (f", sample {value.sample}" if value.sample is not None else "")
        lines.append([label, f"{figures[0]:.0f}", number(figures[1], "dBm")] + [number(level, "dBc") for level in figures[2:]])
    return list_table(header, lines)


def cells_table(config, run):
    header = ["Cell", "Area (um^2)", "Wiring, extracted (fF)", "Verdict of its own configuration"]
    lines = []
    for drawn in config.get("cell", []):
        if "layout" not in drawn:
            continue
        name = drawn["name"]
        path = Path(run).parent / name / "report.json"
        try:
            report = json.loads(path.read_text())
            figures = report["figures"]
            lines.append([f"``{name}``", f"{figures[f'{name}.area_um2']:.0f}", f"{figures[f'{name}.wiring_fF']:.1f}",
                          f"SIGNOFF {report['verdict']}"])
        except FileNotFoundError:
            raise RunError(f"{path}: no such file") from None
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise RunError(f"{path}: garbled ({error!r})") from None
    if not lines:
        raise RunError("the configuration lists no drawn cell")
    return list_table(header, lines)


# records

def load_harmonics(folder):
    """Harmonic levels at the load in dBm, at the optimum code of a core sweep record."""
    figures = read_figures(folder / "post.log")
    for name in ("optimum_code", "pout6_opt_dbm"):
        if name not in figures:
            raise RunError(f"{folder / 'post.log'}: no figure {name}")
    record = measure.read_raw(folder / "core.raw")
    time = measure.vector(record, "time")
    f0 = float(np.median(measure.vector(record, "v(fin_probe)")))
    slot = float(np.median(measure.vector(record, "v(slot_probe)")))
    lead = float(np.median(measure.vector(record, "v(lead_probe)")))
    if not 1e9 < f0 < 10e9 or not 1e-9 <= slot <= 20e-9:
        raise RunError(f"{folder}: probes read {f0:g} Hz and a {slot:g} s slot")

    # the last half of the optimum code's slot, as the core bench reads it
    periods = int(slot * f0 / 2)
    start = lead + (int(figures["optimum_code"]) + 1) * slot - periods / f0
    output = measure.vector(record, "v(rf_out_p)") - measure.vector(record, "v(rf_out_n)")
    phasors = measure.harmonics(time, output, f0, start, periods)
    levels = {order: measure.dbm(phasor, measure.LOAD_OHM) for order, phasor in phasors.items()}
    if abs(levels[measure.MAIN_ORDER] - figures["pout6_opt_dbm"]) > 0.05:
        raise RunError(f"{folder}: 6f0 of the record ({levels[measure.MAIN_ORDER]:.2f} dBm) disagrees with its post log")
    return levels


def sweep(run, where):
    path = case_folder(run, "core", where) / "post.log"
    figures = read_figures(path)
    try:
        levels, optimum = [figures[f"p6_c{code:02d}_dbm"] for code in range(CODES)], int(figures["optimum_code"])
    except KeyError as error:
        raise RunError(f"{path}: no figure {error}") from None
    if not 0 <= optimum < CODES:
        raise RunError(f"{path}: optimum code {optimum}")
    return levels, optimum


def core_cases(values):
    """Places of the core sweeps: [(corner, input power, where)], from the optimum code's rows."""
    cases = {}
    for value in values:
        if value.row in ("core_optimum", "core_optimum_power"):
            cases[value.where] = (value.corner, value.conditions.get("pin", 0.0), value.where)
    if not cases:
        raise RunError("values.csv has no core sweep")
    return list(cases.values())


# plots

def new_plot(xlabel, ylabel):
    chart, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85")
    return chart, axes


def save_plot(chart, axes, path):
    axes.legend(fontsize=8, loc="best")
    chart.tight_layout()
    chart.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(chart)


def plot_code(sweeps, settled, path):
    chart, axes = new_plot("bias code", "6f0 at the load (dBm)")
    for label, (levels, optimum) in sweeps.items():
        line, = axes.plot(range(CODES), levels, label=label)
        axes.plot([optimum], [levels[optimum]], "o", color=line.get_color())
        if label in settled:
            code = int(settled[label])
            axes.plot([code], [levels[code]], "x", color=line.get_color(), markersize=9)
    axes.set_xlim(-0.5, CODES - 0.5)
    save_plot(chart, axes, path)


def plot_band(points, limits, path):
    chart, axes = new_plot("output frequency (GHz)", "6f0 at the load after the search (dBm)")
    for corner, curve in points.items():
        frequencies = sorted(curve)
        axes.plot(frequencies, [curve[frequency] for frequency in frequencies], "o-", label=corner)
    highest = max(frequency for curve in points.values() for frequency in curve)
    for level, label in limits:
        axes.axhline(level, color="0.3", linestyle="--", linewidth=1)
        axes.annotate(label, (highest, level), xytext=(0, 3), textcoords="offset points", fontsize=8,
                      color="0.3", horizontalalignment="right")
    save_plot(chart, axes, path)


def plot_power(levels, path):
    chart, axes = new_plot("input power (dBm)", "level at the load (dBm)")
    powers = sorted(levels)
    for order in measure.ORDERS:
        style = {"linewidth": 2.5, "color": "black"} if order == measure.MAIN_ORDER else {"linewidth": 1}
        label = "f0" if order == 1 else f"{order}f0"
        axes.plot(powers, [levels[power][order] for power in powers], "o-", label=label, **style)
    axes.set_xticks(powers)
    save_plot(chart, axes, path)


def power_label(power):
    return f"{power:+g} dBm" if power else "0 dBm"


def chartblock(name, caption):
    return f".. figure:: {PLOTS[name]}\n   :width: 640\n\n   {caption}"


# datasheet

def replace_block(text, name, body):
    pattern = re.compile(rf"^\.\. begin generated {name}\b.*?^\.\. end generated {name}$", re.M | re.S)
    found = pattern.findall(text)
    if len(found) != 1:
        raise RunError(f"the datasheet needs exactly one generated block {name}, it has {len(found)}")
    block = f".. begin generated {name}, written by {COMMAND}\n\n{body}\n\n.. end generated {name}"
    return pattern.sub(lambda _: block, text)


def build(run, commit, date, limits, config):
    """Every generated block of the datasheet and the data of every plot, before anything is written."""
    run = Path(run)
    report = read_report(run)
    values = read_values(run)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise RunError("the limits have no corners")
    specification = limits.get("spec", [])
    design = [row for row in config.get("spec", []) if row["figure"].split(".")[0] in DESIGN_BENCHES]
    named = f"the sign-off run of commit {commit} ({date})"

    blocks = {
        "run": (f"The figures below come from {named}, made by ``signoff run signoff/borsix.toml`` "
                f"(signoff {report.version}, verdict {report.verdict}) and read from its output folder."),
        "corners": corners_table(limits),
        "electrical": rows_table(specification, values, report, corners, run),
        "design": rows_table(design, values, report, corners, run),
        "balance": balance_table(values, corners[0], run),
        "cells": cells_table(config, run),
    }

    # code sweeps at 0 dBm by corner, and over input power at the first corner
    cases = core_cases(values)
    at_zero = {corner: sweep(run, where) for corner, power, where in cases if power == 0}
    first = corners[0]
    by_power = {power_label(power): sweep(run, where) for corner, power, where in sorted(cases, key=lambda case: case[1])
                if corner == first}
    settled = {corner: post_figure(run, "chain", corner, "code") for corner in at_zero}
    if any(not 0 <= code < CODES for code in settled.values()):
        raise RunError(f"settled codes {settled} outside the code range")

    band = {}
    for value in values:
        if value.row in ("pout6", "pout6_band"):
            frequency = measure.MAIN_ORDER * value.conditions.get("fin", NOMINAL_FIN) / 1e9
            band.setdefault(value.corner, {})[round(frequency, 2)] = value.value
    if not band:
        raise RunError("values.csv has no pout6 rows")
    band_limits = [(row["min"], f"{row['name']}, at least {row['min']:g} dBm")
                   for row in specification if row["name"] in ("pout6", "pout6_band") and "min" in row]

    harmonics = {power: load_harmonics(case_folder(run, "core", where)) for corner, power, where in cases if corner == first}

    plots = {
        "plot_power": (plot_power, (harmonics,),
                       f"Harmonics at the 100 ohm load against input power, core bench at {first} and the optimum code "
                       f"of each sweep, no loop, read from the bench's records of {named}."),
        "plot_code": (plot_code, (at_zero, settled),
                      f"6f0 at the load over the 32 codes at 0 dBm, core bench, no loop. A dot marks each sweep's optimum "
                      f"and a cross the code where the chain's search settled at that corner. From {named}."),
        "plot_code_power": (plot_code, (by_power, {}),
                            f"6f0 at the load over the 32 codes at {first} for each input power of the core bench, "
                            f"with a dot at each optimum. From {named}."),
        "plot_band": (plot_band, (band, band_limits),
                      f"6f0 at the load after a fresh search at 22, 24 and 26 GHz, chain bench at every corner, "
                      f"from {named}."),
    }
    for name, (_, _, caption) in plots.items():
        blocks[name] = chartblock(name, caption)
    return blocks, plots


def write(doc, blocks, plots):
    doc = Path(doc)
    sheet = doc / "datasheet.rst"
    try:
        text = sheet.read_text()
    except FileNotFoundError:
        raise RunError(f"{sheet}: no such file") from None
    for name in BLOCKS:
        try:
            text = replace_block(text, name, blocks[name])
        except RunError as error:
            raise RunError(f"{sheet}: {error}") from None
    for name, (draw, arguments, _) in plots.items():
        draw(*arguments, doc / PLOTS[name])
    sheet.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borsix.datasheet", description=__doc__)
    parser.add_argument("run", help="build/signoff/borsix of one sign-off run")
    parser.add_argument("--commit", required=True, help="commit that the run checked out")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--limits", default=ROOT / "signoff" / "borsix.limits.toml")
    parser.add_argument("--config", default=ROOT / "signoff" / "borsix.toml")
    parser.add_argument("--doc", default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
            raise RunError(f"{arguments.commit!r} is not a commit hash")
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", arguments.date):
            raise RunError(f"{arguments.date!r} is not a date")
        limits = load_toml(arguments.limits)
        config = load_toml(arguments.config)
        blocks, plots = build(arguments.run, arguments.commit, arguments.date, limits, config)
        write(arguments.doc, blocks, plots)
    except (RunError, measure.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(arguments.doc) / 'datasheet.rst'} and {len(PLOTS)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
