"""Model bench: fits the Verilog-A model at one corner and holds it against the chain.

It maps the DAC's codes to bias at dc, runs the RF core of the top level (the loop
taken out) at a few codes and input powers, fits the model's laws, sweeps all 32 codes
through the compiled model, and runs the chain's search once. The figures are how far
the search settles from the model's optimum, and the model's 6f0 error at that code.
"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from borsix import law, measure

ROOT = Path(__file__).resolve().parents[1]
OSDI = Path("build/model/borsix.osdi")
LOGIC = Path("build/rtl/search.vvp")
F0 = 4e9
LO_OPEN_PEAK = 0.6325
CORE_BLOCKS = {"balun", "thg_pair", "quadrature", "quad", "interstage", "cascode_out", "tank", "peak_det", "bias_dac"}

# RF core: (code, input dBm) in run order. Steps of 3 to 6 codes leave vbias within 0.2 code
# of its settled value over each slot's window; the first slot carries the start-up and is
# rerun with imbalance.
SLOTS = [(16, 0), (19, 0), (22, 0), (25, 0), (22, 6), (16, 6), (10, 6),
         (13, 0), (10, 0), (7, 0), (10, -6), (16, -6), (22, -6)]
LEAD = 6e-9
SLOT = 4e-9
WINDOW_PERIODS = 8
IMBALANCE = (0.5, 1.1)
SWEEP_TIME = 1.5e-9
# Trapezoidal steps of 2 ps read 6f0 about 0.25 dB under the chain's windows, whose
# step is held near 0.9 ps. Each slot's window is half of it, so a finer step there
# saves little against a finer step throughout, and the model's limit is 1.5 dB.
STEP_MAX = "2p"
SWEEP_PERIODS = 4


class BenchError(Exception):
    """A simulation that failed or a record that is not usable."""


# deck text

def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def inline(path, root=ROOT):
    """A SPICE file with its .include lines replaced by the files they name, recursively, and $ROOT set."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if found:
            lines.append(inline(path.parent / found.group(1), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def subckt_ports(text):
    """{name: [ports]} of every subcircuit a netlist defines."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def drop_subckts(text, names):
    """The netlist without the definitions of the named subcircuits (the cells come from signoff)."""
    kept = []
    skipping = False
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def instance_subckt(words):
    """Subcircuit name of an x line: its last word that is not a parameter."""
    return [word for word in words[1:] if "=" not in word][-1]


def core_subckt(top_text, cell_ports):
    """The top level's RF path, bias DAC and detector with its wire loads, as subcircuit borsix_core.

    Returns the definitions (passives and borsix_core) and [(net, bit, inverted)] for the
    DAC's code inputs, which become ports. The comparator, the kit cells and the logic stay out.
    """
    lines = logical_lines(top_text)
    outside, body, header = [], [], None
    inside = False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "borsix":
            inside, header = True, words
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        (body if inside else outside).append(line)
    if header is None:
        raise BenchError("the top level defines no subcircuit borsix")

    kept, codes = [], None
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x" and instance_subckt(words) in CORE_BLOCKS:
            kept.append(line)
            if instance_subckt(words) == "bias_dac":
                ports = cell_ports.get("bias_dac")
                if not ports:
                    raise BenchError("the netlist has no bias_dac")
                codes = []
                for net, port in zip(words[1:], ports):
                    bit = re.fullmatch(r"code(\d)(_n)?", port)
                    if bit:
                        codes.append((net, int(bit.group(1)), bool(bit.group(2))))
        elif kind in "rclk":
            kept.append(line)
    if not codes or sorted(bit for _, bit, _ in codes) != list(range(5)):
        raise BenchError("the top level's bias_dac has no five code inputs")

    parameters = [word for word in header[2:] if "=" in word]
    ports = ["rf_in", "rf_out_p", "rf_out_n", "vdd", "vddl", "vss"] + [net for net, _, _ in codes]
    definition = [f".subckt borsix_core {' '.join(ports)} {' '.join(parameters)}", *kept, ".ends borsix_core"]
    return "\n".join(outside + definition), codes


def pwl(values, lead, slot, edge=20e-12):
    """A PWL source that holds values[k] over slot k, the first slot lengthened by lead."""
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        change = lead + index * slot
        points += [f"{change:.6g} {values[index - 1]}", f"{change + edge:.6g} {values[index]}"]
    return "pwl(" + " ".join(points) + ")"


def core_preamble(title, header, netlist, top):
    """Title, includes and the top level's RF core (the loop taken out) of a core deck, and its code nets."""
    cells = subckt_ports(Path(netlist).read_text())
    definitions, codes = core_subckt(inline(top), cells)
    lines = [title, f".include {header}", f".include {netlist}", drop_subckts(definitions, cells)]
    return lines, codes


def core_deck(header, netlist, top, slots=SLOTS, imbalance=IMBALANCE):
    """RF core at each slot's code and input power, then the first slot again with imbalance."""
    lines, codes = core_preamble("Borsix model bench: RF core at fixed codes and input powers", header, netlist, top)
    amplitudes = [LO_OPEN_PEAK * 10 ** (pin / 20) for _, pin in slots]
    stop = LEAD + len(slots) * SLOT
    lines += [".param bal_db=0 bal_deg=0",
             "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}",
             "* LO from 50 ohm, open-circuit peak stepped with the input power",
             f"vamplitude lo_peak 0 {pwl([f'{value:.6g}' for value in amplitudes], LEAD, SLOT)}",
             f"blo lo_open 0 v=v(lo_peak)*sin({2 * math.pi * F0:.10g}*time)",
             "rlo lo_open rf_in 50",
             "* code inputs at vddl, as the kit inverters drive them"]
    for net, bit, inverted in codes:
        high = [bool((code >> bit) & 1) != inverted for code, _ in slots]
        lines.append(f"vcode{bit} {net} 0 {pwl(['{vddl}' if level else '0' for level in high], LEAD, SLOT)}")
    lines += [f"xdut rf_in rf_out_p rf_out_n vdd vddl 0 {' '.join(net for net, _, _ in codes)} borsix_core"
              " bal_db={bal_db} bal_deg={bal_deg}",
              "rload rf_out_p rf_out_n 100",
              ".save v(rf_out_p) v(rf_out_n) v(xdut.vbias) v(xdut.vref)",
              # 100 Mohm from every node to ground, as in the chain: without it the operating
              # point at slow_hot found no solution once the detector's bleed was 9:1
              ".option method=trap reltol=1e-3 rshunt=1e8",
              f".tran 1p {stop:.6g} 0 {STEP_MAX}",
              ".control", "set num_threads=1",
              "run", "write core.raw",
              f"alterparam bal_db={imbalance[0]}", f"alterparam bal_deg={imbalance[1]}", "reset",
              f"tran 1p {LEAD + SLOT:.6g} 0 {STEP_MAX}", "write imbalance.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, bench):
    """The DAC bench as it stands, on signoff's models and cells."""
    text = inline(bench)
    body = text.split("\n", 1)[1]
    return "\n".join(["Borsix model bench: DAC map at dc", f".include {header}", f".include {netlist}",
                      drop_subckts(body, subckt_ports(Path(netlist).read_text()))]) + "\n"


def chain_deck(header, netlist, bench, parameters):
    """The chain bench as it stands, on signoff's models and cells, at the given parameters. ngspice lowercases
    the d_cosim path, so the search logic is named from the run folder, where bench() copies it."""
    text = re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["./{LOGIC.name}"]', inline(bench))
    title, body = text.split("\n", 1)
    settings = " ".join(f"{name}={value}" for name, value in parameters.items())
    body = drop_subckts(body, subckt_ports(Path(netlist).read_text()))
    body = re.sub(r"^\.end\s*$", f".param {settings}\n.end", body, flags=re.MULTILINE | re.IGNORECASE)
    return "\n".join([title, f".include {header}", f".include {netlist}", body]) + "\n"


def sweep_deck(params, osdi, pin=0.0):
    """Every code through the compiled model, one instance each, at one input power."""
    cases = [(code, pin, 0.0, 0.0) for code in range(law.CODES)]
    return cases_deck(params, osdi, cases, "Borsix model bench: 32 codes through the model")


def cases_deck(params, osdi, cases, title):
    """The compiled model at each (code, input dBm, imbalance dB, imbalance degrees), one instance each."""
    card = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    lines = [title, f".model borsix_card borsix {card}"]
    saves = []
    for index, (code, pin, bal_db, bal_deg) in enumerate(cases):
        amplitude = LO_OPEN_PEAK * 10 ** (pin / 20)
        balance = f" bal_db={bal_db:.6g} bal_deg={bal_deg:.6g}" if bal_db or bal_deg else ""
        lines += [f"vlo{index} lo{index} 0 sin(0 {amplitude:.6g} {F0:.6g})",
                  f"rlo{index} lo{index} in{index} 50",
                  f"nmodel{index} in{index} outp{index} outn{index} borsix_card code={code}{balance}",
                  f"rload{index} outp{index} outn{index} 100"]
        saves += [f"v(outp{index})", f"v(outn{index})"]
    lines += [".save " + " ".join(saves),
              f".tran 0.5p {SWEEP_TIME:.6g} 0 0.5p",
              ".control", f"pre_osdi {osdi}", "set num_threads=1", "run", "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, deck):
    """Runs one deck in its own folder; returns its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    start = cpu_seconds()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = cpu_seconds() - start
    text = (folder / "run.log").read_text(errors="replace")
    fatal = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if result.returncode or fatal:
        raise BenchError(f"{folder / 'run.sp'}: ngspice failed ({result.returncode}): {fatal[:3]}")
    return seconds


def dac_map(log):
    """Offsets vbias - vref in V by code, from the DAC bench's printout (mV)."""
    found = {int(code): float(value) * 1e-3
             for code, value in re.findall(r"^offset_c(\d+)\s*=\s*(\S+)", Path(log).read_text(), re.MULTILINE)}
    if sorted(found) != list(range(law.CODES)):
        raise BenchError(f"{log}: the DAC map lacks codes {sorted(set(range(law.CODES)) - set(found))}")
    return [found[code] for code in range(law.CODES)]


def slot_levels(record, start):
    time = measure.vector(record, "time")
    output = measure.vector(record, "v(rf_out_p)") - measure.vector(record, "v(rf_out_n)")
    phasors = measure.harmonics(time, output, F0, start, WINDOW_PERIODS, orders=range(1, 9))
    return {order: measure.dbm(phasor, measure.LOAD_OHM) for order, phasor in phasors.items()}


def core_points(folder, slots=SLOTS):
    """Balanced points from core.raw and the imbalanced one from imbalance.raw."""
    record = measure.read_raw(folder / "core.raw")
    points = []
    for index, (code, pin) in enumerate(slots):
        start = LEAD + (index + 1) * SLOT - WINDOW_PERIODS / F0
        points.append({"code": code, "pin": pin, "levels": slot_levels(record, start)})
    record = measure.read_raw(folder / "imbalance.raw")
    code, pin = slots[0]
    imbalanced = {"code": code, "pin": pin, "bal_db": IMBALANCE[0], "bal_deg": IMBALANCE[1],
                  "levels": slot_levels(record, LEAD + SLOT - WINDOW_PERIODS / F0)}
    return points, imbalanced


def sweep_levels(folder):
    """6f0 in dBm at the load for every code of the model sweep."""
    return [levels[law.MAIN_ORDER] for levels in case_levels(folder, law.CODES, [law.MAIN_ORDER])]


def case_levels(folder, count, orders=measure.ORDERS):
    """{order: dBm} at the load for each instance of a deck from cases_deck."""
    record = measure.read_raw(folder / "sweep.raw")
    time = measure.vector(record, "time")
    start = SWEEP_TIME - SWEEP_PERIODS / F0
    result = []
    for index in range(count):
        output = measure.vector(record, f"v(outp{index})") - measure.vector(record, f"v(outn{index})")
        phasors = measure.harmonics(time, output, F0, start, SWEEP_PERIODS, orders=orders)
        result.append({order: measure.dbm(phasor, measure.LOAD_OHM) for order, phasor in phasors.items()})
    return result


def compile_model():
    """The compiled model, built first where it is missing or older than its source."""
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode or not (ROOT / OSDI).is_file():
        raise BenchError(f"make model failed: {result.stdout}{result.stderr}")
    return ROOT / OSDI


# bench

def bench(folder, header, netlist, corner, chain=True):
    folder = Path(folder)
    figures = {}
    osdi = compile_model()

    # DAC map at dc
    figures["cpu_dac_s"] = simulate(folder / "dac", dac_deck(header, netlist, ROOT / "benches/dac.sp"))
    offsets = dac_map(folder / "dac/run.log")

    # RF core at fixed codes
    figures["cpu_core_s"] = simulate(folder / "core", core_deck(header, netlist, ROOT / "circuits/borsix.spice"))
    points, imbalanced = core_points(folder / "core")

    # fit
    params, dac_residual = law.fit_model(range(law.CODES), offsets, points, imbalanced)
    text = json.dumps({"corner": corner, "params": params}, indent=1, sort_keys=True)
    (folder / "model.json").write_text(text + "\n")
    (ROOT / "build/model").mkdir(parents=True, exist_ok=True)
    (ROOT / f"build/model/{corner}.json").write_text(text + "\n")
    errors = [law.levels(params, point["code"], point["pin"])[law.MAIN_ORDER] - point["levels"][law.MAIN_ORDER]
              for point in points]
    figures["fit_rms_db"] = float(np.sqrt(np.mean(np.square(errors))))
    figures["dac_residual_mv"] = dac_residual * 1e3

    # model sweep over every code
    figures["cpu_sweep_s"] = simulate(folder / "sweep", sweep_deck(params, osdi))
    sweep = sweep_levels(folder / "sweep")
    best = int(np.argmax(sweep))
    figures["optimum_code"] = best
    figures["pout6_opt_dbm"] = sweep[best]
    figures["law_optimum_code"] = law.optimum_code(params)
    figures["curvature_db"] = law.curvature_per_code(params, figures["law_optimum_code"])
    figures["compiled_error_db"] = max(abs(level - law.levels(params, code, 0.0)[law.MAIN_ORDER])
                                     for code, level in enumerate(sweep))

    # the chain's search
    if chain:
        parameters = {"fin": F0, "bal_db": 0, "bal_deg": 0, "lo": 1}
        (folder / "chain").mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / LOGIC, folder / "chain" / LOGIC.name)
        figures["cpu_chain_s"] = simulate(folder / "chain", chain_deck(header, netlist, ROOT / "benches/chain.sp", parameters))
        run = measure.chain(folder / "chain")
        figures.update(search_figures(sweep, int(run["code"]), run["pout6_dbm"]))
    return figures


def search_figures(sweep, settled, pout6_chain):
    """The chain's settled code and 6f0 against the model's sweep."""
    if not 0 <= settled < len(sweep):
        raise BenchError(f"the chain settled at code {settled}, outside the sweep")
    best = int(np.argmax(sweep))
    return {"settled_code": settled, "pout6_chain_dbm": pout6_chain, "pout6_model_dbm": sweep[settled],
            "code_error": abs(settled - best), "err_pout6_db": abs(sweep[settled] - pout6_chain)}


def signoff_paths():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, or None with the missing one reported."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"error: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borsix.model", description=__doc__.splitlines()[0])
    parser.add_argument("--no-chain", action="store_true", help="fit and sweep the model, with no chain run")
    arguments = parser.parse_args(argv)
    paths = signoff_paths()
    if paths is None:
        return 2
    folder, header, netlist = paths
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        figures = bench(folder, header, netlist, corner, chain=not arguments.no_chain)
    except (BenchError, law.FitError, measure.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
