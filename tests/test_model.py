import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from borsix import law, measure, model

ROOT = Path(__file__).resolve().parents[1]

# a known law, with signs and sizes that a swapped sign or a factor of 2 would move
TRUTH = {
    "dac_offset": -0.070, "dac_step": 0.0058, "dac_bend": 2e-6,
    "peak_dbm": -2.0, "peak_slope": 1.1, "peak_bend": -0.07,
    "optimum_v": 0.015, "optimum_slope": -0.0012, "optimum_bend": 0.0001,
    "null_v": 0.19, "null_slope": 0.09, "null_bend": -0.004,
    "pin_min": -6.0, "pin_max": 6.0,
}
for number, (base, bias, bias2, slope, bend) in {
        1: (-55, 20, -300, 0.8, 0.02), 2: (-24, -15, 250, 0.5, -0.03), 3: (-50, 10, 100, 1.5, 0.0),
        4: (-16, 30, -400, -0.6, 0.04), 5: (-45, -25, 0, 1.0, -0.02), 7: (-52, 5, 150, 0.3, 0.01),
        8: (-18, -10, -200, 0.9, 0.05)}.items():
    TRUTH.update({f"h{number}_dbm": base, f"h{number}_bias": bias, f"h{number}_bias2": bias2,
                  f"h{number}_slope": slope, f"h{number}_bend": bend, f"h{number}_cross": -4.0 * bias})
TRUTH.update({"h1_imbalance": 0.02, "h3_imbalance": 0.05, "h5_imbalance": 0.0, "h7_imbalance": 0.01})


def synthetic(params=TRUTH):
    points = [{"code": code, "pin": pin, "levels": law.levels(params, code, pin)} for code, pin in model.SLOTS]
    code, pin = model.SLOTS[0]
    imbalanced = {"code": code, "pin": pin, "bal_db": 0.5, "bal_deg": 1.1,
                  "levels": law.levels(params, code, pin, 0.5, 1.1)}
    offsets = [law.dac_offset(params, code) for code in range(law.CODES)]
    return offsets, points, imbalanced


# fit

def test_fit_recovers_a_known_law():
    offsets, points, imbalanced = synthetic()
    fitted, residual = law.fit_model(range(law.CODES), offsets, points, imbalanced)
    assert residual < 1e-9
    for name, value in TRUTH.items():
        tolerance = 0.05 * abs(value) + (1e-9 if "_v" in name or "dac" in name else 1e-4)
        assert abs(fitted[name] - value) <= tolerance, (name, fitted[name], value)


def test_fitted_model_gives_back_the_levels():
    offsets, points, imbalanced = synthetic()
    fitted, _ = law.fit_model(range(law.CODES), offsets, points, imbalanced)
    for code in (0, 9, 17, 31):
        for pin in (-6, -2, 0, 3, 6):
            truth = law.levels(TRUTH, code, pin, 0.5, 1.1)
            again = law.levels(fitted, code, pin, 0.5, 1.1)
            for order in truth:
                assert again[order] == pytest.approx(truth[order], abs=0.01), (code, pin, order)


@pytest.mark.parametrize("optimum_v", [-0.03, 0.06])
def test_peak_on_either_side_of_the_data(optimum_v):
    offsets = np.linspace(-0.05, 0.05, 7)
    levels = [-1.0 + 40 * math.log10(law.peak_shape(v, optimum_v, 0.2) ** 0.5) for v in offsets]
    height, optimum, null = law.fit_peak(offsets, levels)
    assert optimum == pytest.approx(optimum_v, abs=1e-6)
    assert height == pytest.approx(-1.0, abs=1e-4)
    assert null == pytest.approx(0.2, rel=1e-4)


def test_curvature_of_the_law_matches_its_second_difference():
    params = dict(TRUTH)
    top = law.optimum_code(params)
    step = 1e-3
    second = sum(law.levels(params, top + k * step, 0)[6] * w for k, w in ((-1, 1), (0, -2), (1, 1))) / step ** 2
    assert law.curvature_per_code(params, top) == pytest.approx(-second / 2, rel=1e-3)


@pytest.mark.parametrize("centre", [6.3, 24.6])
def test_sweep_figures_find_the_optimum_at_either_end(centre):
    params = dict(TRUTH)
    params["optimum_v"] = law.dac_offset(params, centre)
    offsets = [law.dac_offset(params, code) for code in range(law.CODES)]
    levels = [law.levels(params, code, 0)[6] for code in range(law.CODES)]
    figures = law.sweep_figures(levels, offsets)
    assert figures["optimum_code"] == pytest.approx(centre, abs=0.01)
    assert figures["pout6_dbm"] == pytest.approx(TRUTH["peak_dbm"], abs=0.01)
    assert figures["curvature_db"] == pytest.approx(law.curvature_per_code(params, centre), rel=0.01)
    assert law.best_code(params) == round(centre)


def test_imbalance_that_lowers_an_odd_harmonic_adds_nothing():
    offsets, points, imbalanced = synthetic()
    lowered = dict(imbalanced, levels=dict(points[0]["levels"]))
    lowered["levels"][3] -= 3.0
    lowered["levels"][5] += 3.0
    fitted, _ = law.fit_model(range(law.CODES), offsets, points, lowered)
    assert fitted["h3_imbalance"] == 0.0
    assert fitted["h5_imbalance"] > 0.0


def test_imbalance_grows_with_either_skew():
    assert law.imbalance(0, 0) == 0
    assert law.imbalance(0.5, 0) == pytest.approx(10 ** (0.5 / 20) - 1)
    assert law.imbalance(0, 1.1) == pytest.approx(2 * math.sin(math.radians(0.55)))
    assert law.imbalance(0.5, 1.1) > max(law.imbalance(0.5, 0), law.imbalance(0, 1.1))


def test_input_below_the_fitted_range_falls_by_the_order():
    at_edge = law.levels(TRUTH, 16, -6)
    under = law.levels(TRUTH, 16, -16)
    for order in at_edge:
        assert at_edge[order] - under[order] == pytest.approx(10 * order)


# broken inputs

def test_missing_order_fails():
    offsets, points, _ = synthetic()
    del points[3]["levels"][4]
    with pytest.raises(law.FitError):
        law.fit_model(range(law.CODES), offsets, points)


def test_level_that_is_not_a_number_fails():
    offsets, points, _ = synthetic()
    points[2]["levels"][6] = float("nan")
    with pytest.raises(law.FitError):
        law.fit_model(range(law.CODES), offsets, points)


def test_sweep_with_no_maximum_fails():
    with pytest.raises(law.FitError):
        law.fit_peak([0.0, 0.01, 0.02, 0.03], [-1.0, -1.5, -1.5, -1.0])


def test_falling_dac_map_fails():
    with pytest.raises(law.FitError):
        law.fit_dac(range(law.CODES), [0.1 - 0.005 * code for code in range(law.CODES)])


def test_dac_log_with_a_missing_code_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"offset_c{code:02d} = {code * 5.7 - 70}\n" for code in range(law.CODES) if code != 12))
    with pytest.raises(model.BenchError):
        model.dac_map(log)


def test_missing_core_record_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        model.core_points(tmp_path)


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) != 0
    assert "SIGNOFF_" in capsys.readouterr().err


# figures

@pytest.mark.parametrize("settled, error", [(13, 3), (19, 3), (16, 0)])
def test_code_error_either_side(settled, error):
    sweep = [-10 + 0.01 * code for code in range(16)] + [-5.0] + [-10 - 0.01 * code for code in range(15)]
    figures = model.search_figures(sweep, settled, sweep[settled] + (0.4 if settled < 16 else -0.7))
    assert figures["code_error"] == error
    assert figures["err_pout6_db"] == pytest.approx(0.4 if settled < 16 else 0.7)


def test_settled_code_outside_the_sweep_fails():
    with pytest.raises(model.BenchError):
        model.search_figures([0.0] * law.CODES, 32, 0.0)


# decks

NETLIST_PORTS = {"bias_dac": ["code4_n", "code3_n", "code2_n", "code1_n", "code0_n", "vbias", "vref", "vlim", "vdd", "vddl", "vss"]}


def test_core_keeps_the_rf_path_and_drops_the_loop():
    definitions, codes = model.core_subckt(model.inline(ROOT / "circuits/borsix.spice"), NETLIST_PORTS)
    core = definitions[definitions.index(".subckt borsix_core"):]
    assert sorted(bit for _, bit, _ in codes) == [0, 1, 2, 3, 4]
    assert all(inverted for _, _, inverted in codes)
    blocks = {model.instance_subckt(line.split()) for line in core.splitlines() if line.startswith("x")}
    assert blocks == model.CORE_BLOCKS
    for gone in ("samp_comp", "sg13g2_", "d_cosim", "adc_bridge"):
        assert gone not in core
    assert "cw_out_p" in core


def test_code_sources_follow_the_slots():
    source = model.pwl(["a", "b", "c"], lead=6e-9, slot=4e-9)
    assert source == "pwl(0 a 1e-08 a 1.002e-08 b 1.4e-08 b 1.402e-08 c)"


def test_chain_deck_takes_the_bench_as_it_stands(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias_dac a b\n.ends bias_dac\n")
    deck = model.chain_deck("header.spice", netlist, ROOT / "benches/chain.sp", {"fin": 4e9, "lo": 1})
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert "$ROOT" not in deck and ".include ../" not in deck
    assert 'sim_args=["./search.vvp"]' in deck
    assert ".subckt borsix " in deck
    assert lines[-2] == ".param fin=4000000000.0 lo=1" and lines[-1] == ".end"


def test_cases_deck_sets_imbalance_only_where_asked():
    deck = model.cases_deck(TRUTH, "borsix.osdi", [(14, -6.0, 0.0, 0.0), (14, 0.0, 0.5, 2.0)], "title")
    instances = [line for line in deck.splitlines() if line.startswith("nmodel")]
    assert instances == ["nmodel0 in0 outp0 outn0 borsix_card code=14",
                         "nmodel1 in1 outp1 outn1 borsix_card code=14 bal_db=0.5 bal_deg=2"]
    assert "vlo0 lo0 0 sin(0 0.317001 4e+09)" in deck
    assert model.sweep_deck(TRUTH, "borsix.osdi").count("nmodel") == law.CODES


# the compiled model against the law

@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="needs openvaf and ngspice")
def test_compiled_model_follows_the_law(tmp_path):
    osdi = tmp_path / "borsix.osdi"
    subprocess.run(["openvaf", "-o", str(osdi), str(ROOT / "model/borsix.va")], check=True, capture_output=True)
    cases = [(16, 0.0, 0.0, 0.0), (9, -3.0, 0.5, 1.1), (27, 8.0, 0.0, 2.0), (16, -12.0, 0.0, 0.0)]
    card = " ".join(f"{name}={value}" for name, value in TRUTH.items())
    lines = ["model check", f".model card borsix {card}"]
    for index, (code, pin, bal_db, bal_deg) in enumerate(cases):
        lines += [f"v{index} lo{index} 0 sin(0 {0.6325 * 10 ** (pin / 20)} 4e9)", f"r{index} lo{index} in{index} 50",
                  f"n{index} in{index} p{index} n{index} card code={code} bal_db={bal_db} bal_deg={bal_deg}",
                  f"rl{index} p{index} n{index} 100"]
    lines += [".tran 0.5p 1.5n 0 0.5p", ".control", f"pre_osdi {osdi}", "run", "write check.raw", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, check=True, capture_output=True)
    record = measure.read_raw(tmp_path / "check.raw")
    for index, (code, pin, bal_db, bal_deg) in enumerate(cases):
        output = record[f"v(p{index})"] - record[f"v(n{index})"]
        phasors = measure.harmonics(record["time"], output, 4e9, 0.5e-9, 4)
        expected = law.levels(TRUTH, code, pin, bal_db, bal_deg)
        strongest = max(expected.values())
        for order, phasor in phasors.items():
            if expected[order] > strongest - 50:
                assert measure.dbm(phasor, 100) == pytest.approx(expected[order], abs=0.05), (index, order)
