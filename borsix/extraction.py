"""Extraction bench: 6f0 of the RF core at a held code, drawn cells as schematics and as extracted.

The top level's RF core (the loop taken out, as in the model bench) runs twice at one corner:
once with the drawn cells' own schematics and once with their extracted netlists from signoff.
The figures are 6f0 at the load of each and the 6f0 lost to extraction.
"""

import argparse
import sys
from pathlib import Path

from borsix import measure
from borsix.model import (F0, LO_OPEN_PEAK, ROOT, STEP_MAX, BenchError, core_preamble, drop_subckts, inline,
                          signoff_paths, simulate, subckt_ports)

DRAWN = ("thg_pair", "quad", "cascode_out")
CODE = 15
STOP = 10e-9
WINDOW_PERIODS = 8


def schematic_cells(netlist_text, schematics):
    """The signoff netlist with each drawn cell's extraction replaced by its schematic's text."""
    found = subckt_ports(netlist_text)
    missing = [name for name in schematics if name not in found]
    if missing:
        raise BenchError(f"the netlist has no {', '.join(missing)}")
    kept = drop_subckts(netlist_text, set(schematics))
    for name, text in schematics.items():
        if name not in subckt_ports(text):
            raise BenchError(f"the schematic of {name} defines no subcircuit {name}")
        kept += "\n" + text
    return kept + "\n"


def held_deck(header, netlist, top, code=CODE, fin=F0, pin=0.0, stop=STOP):
    """The RF core at one code and input power for a fixed time, 6f0's load and outputs saved."""
    if not 0 <= code < 32:
        raise BenchError(f"code {code} is outside 0 to 31")
    lines, codes = core_preamble(f"Borsix extraction bench: RF core at code {code}", header, netlist, top)
    amplitude = LO_OPEN_PEAK * 10 ** (pin / 20)
    lines += ["vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}",
             "* LO from 50 ohm, its available power the specification's input level",
             f"vlo lo_open 0 sin(0 {amplitude:.6g} {fin:.6g})",
             "rlo lo_open rf_in 50",
             "* code inputs held at vddl or 0, as the kit inverters drive them"]
    for net, bit, inverted in codes:
        high = bool((code >> bit) & 1) != inverted
        lines.append(f"vcode{bit} {net} 0 {'{vddl}' if high else '0'}")
    lines += [f"xdut rf_in rf_out_p rf_out_n vdd vddl 0 {' '.join(net for net, _, _ in codes)} borsix_core",
              "rload rf_out_p rf_out_n 100",
              ".save v(rf_out_p) v(rf_out_n)",
              ".option method=trap reltol=1e-3",
              f".tran 1p {stop:.6g} 0 {STEP_MAX}",
              ".control", "set num_threads=1", "run", "write core.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pout6(folder, fin=F0, stop=STOP):
    """6f0 in dBm at the 100 ohm load over the last periods of the record."""
    record = measure.read_raw(Path(folder) / "core.raw")
    time = measure.vector(record, "time")
    output = measure.vector(record, "v(rf_out_p)") - measure.vector(record, "v(rf_out_n)")
    start = stop - WINDOW_PERIODS / fin
    phasor = measure.harmonics(time, output, fin, start, WINDOW_PERIODS, orders=[6])[6]
    return measure.dbm(phasor, measure.LOAD_OHM)


def bench(folder, header, netlist, fin=F0, code=CODE):
    folder = Path(folder)
    top = ROOT / "circuits/borsix.spice"
    figures = {}

    # drawn cells as schematics
    schematics = {name: inline(ROOT / f"circuits/{name}.spice") for name in DRAWN}
    cells = folder / "schematic" / "cells.spice"
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(schematic_cells(Path(netlist).read_text(), schematics))
    figures["cpu_schematic_s"] = simulate(folder / "schematic", held_deck(header, cells, top, code, fin))
    figures["pout6_schematic_dbm"] = pout6(folder / "schematic", fin)

    # drawn cells as extracted
    figures["cpu_extracted_s"] = simulate(folder / "extracted", held_deck(header, netlist, top, code, fin))
    figures["pout6_extracted_dbm"] = pout6(folder / "extracted", fin)

    figures["loss_db"] = figures["pout6_schematic_dbm"] - figures["pout6_extracted_dbm"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borsix.extraction", description=__doc__.splitlines()[0])
    parser.add_argument("--fin", type=float, default=F0, help="LO frequency in Hz")
    parser.add_argument("--code", type=int, default=CODE, help="held bias code")
    arguments = parser.parse_args(argv)
    paths = signoff_paths()
    if paths is None:
        return 2
    folder, header, netlist = paths
    try:
        figures = bench(folder, header, netlist, arguments.fin, arguments.code)
    except (BenchError, measure.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
