import math
from pathlib import Path

import numpy as np
import pytest

from borsix import extraction, measure, model

ROOT = Path(__file__).resolve().parents[1]
F0 = 4e9

NETLIST = """* cells
.subckt bias_dac code4_n code3_n code2_n code1_n code0_n vbias vref vlim vdd vddl vss
.ends bias_dac
.subckt quad ep en bp bn outp outn vdd vss
cw1 outp vss 5f
.ends quad
.subckt peak_det inp inn vdet vdd vss
.ends peak_det
"""


# netlists

def test_schematic_replaces_the_extraction(tmp_path):
    schematic = ".subckt quad ep en bp bn outp outn vdd vss\nxq3a outp qbp ep vss npn13G2 Nx=1\n.ends quad"
    text = extraction.schematic_cells(NETLIST, {"quad": schematic})
    assert "cw1" not in text and "xq3a" in text
    assert text.count(".subckt quad ") == 1
    assert ".subckt bias_dac " in text and ".subckt peak_det " in text


def test_netlist_without_a_drawn_cell_fails():
    with pytest.raises(model.BenchError, match="cascode_out"):
        extraction.schematic_cells(NETLIST, {"cascode_out": ".subckt cascode_out a\n.ends"})


def test_schematic_without_its_subcircuit_fails():
    with pytest.raises(model.BenchError, match="defines no subcircuit"):
        extraction.schematic_cells(NETLIST, {"quad": ".subckt other a\n.ends"})


# deck

@pytest.mark.parametrize("code", [15, 16])
def test_held_deck_sets_the_code_bits(tmp_path, code):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    deck = extraction.held_deck("header.spice", netlist, ROOT / "circuits/borsix.spice", code=code)
    sources = {line.split()[0]: line.split()[3] for line in deck.splitlines() if line.startswith("vcode")}
    # the DAC takes inverted bits, so a set bit is held low
    expected = {f"vcode{bit}": "0" if (code >> bit) & 1 else "{vddl}" for bit in range(5)}
    assert sources == expected
    assert "vlo lo_open 0 sin(0 0.6325 4e+09)" in deck
    assert ".subckt quad " not in deck and ".subckt borsix_core " in deck


def test_held_deck_outside_the_code_range_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(model.BenchError):
        extraction.held_deck("header.spice", netlist, ROOT / "circuits/borsix.spice", code=32)


# measurement

def write_record(folder, time, values):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f"{index}\t{t:.15e}\n\t{p:.15e}\n\t{n:.15e}"
                     for index, (t, p, n) in enumerate(zip(time, values / 2, -values / 2)))
    (folder / "core.raw").write_text(
        "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
        f"No. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(rf_out_p)\tvoltage\n"
        "\t2\tv(rf_out_n)\tvoltage\nValues:\n" + rows + "\n")


@pytest.mark.parametrize("fin", [4e9, 3.667e9])
def test_pout6_of_a_known_tone(tmp_path, fin):
    time = np.arange(0, extraction.STOP + 0.25e-12, 0.5e-12)
    # 0.5 V peak across 100 ohm is +1.0 dBm, beside a 2f0 twice as large
    values = 0.5 * np.cos(2 * math.pi * 6 * fin * time + 0.3) + 1.0 * np.cos(2 * math.pi * 2 * fin * time)
    write_record(tmp_path, time, values)
    assert extraction.pout6(tmp_path, fin) == pytest.approx(10 * math.log10(0.5 ** 2 / 200 / 1e-3), abs=0.05)


def test_pout6_of_a_short_record_fails(tmp_path):
    time = np.arange(0, extraction.STOP / 4, 0.5e-12)
    write_record(tmp_path, time, np.cos(2 * math.pi * 6 * F0 * time))
    with pytest.raises(measure.RecordError):
        extraction.pout6(tmp_path)


def test_pout6_of_a_missing_record_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        extraction.pout6(tmp_path)


def test_pout6_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "core.raw").write_text("Title: test\nNo. Variables: three\nValues:\n")
    with pytest.raises(measure.RecordError):
        extraction.pout6(tmp_path)


# figures

def test_loss_is_schematic_minus_extracted(tmp_path, monkeypatch):
    levels = iter([4.0, -1.5])
    monkeypatch.setattr(extraction, "simulate", lambda folder, deck: 1.0)
    monkeypatch.setattr(extraction, "pout6", lambda folder, fin=F0: next(levels))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace(".subckt peak_det", ".subckt thg_pair a\n.ends thg_pair\n"
                                       ".subckt cascode_out a\n.ends cascode_out\n.subckt peak_det"))
    figures = extraction.bench(tmp_path, "header.spice", netlist)
    assert figures["loss_db"] == pytest.approx(5.5)
    assert figures["pout6_schematic_dbm"] == 4.0 and figures["pout6_extracted_dbm"] == -1.5


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert extraction.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
