import shutil
import tomllib
from pathlib import Path

import pytest

from borsix import datasheet, measure

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "datasheet"
KNOWN = {1: 0.010, 2: 0.030, 3: 0.005, 4: 0.020, 5: 0.004, 6: 0.300, 7: 0.006, 8: 0.015}


@pytest.fixture
def run(tmp_path):
    """The synthetic run laid out as signoff leaves it, with a copy of the datasheet beside it."""
    folder = tmp_path / "build" / "signoff" / "borsix"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(SYNTHETIC / "report.json", folder / "report.json")
    shutil.copy(SYNTHETIC / "values.csv", folder / "spec" / "values.csv")
    (folder.parent / "quad").mkdir()
    shutil.copy(SYNTHETIC / "quad_report.json", folder.parent / "quad" / "report.json")

    # post logs, and the core record in every core case
    with open(SYNTHETIC / "figures.toml", "rb") as file:
        cases = tomllib.load(file)
    for case, figures in cases.items():
        target = folder / "spec" / case
        target.mkdir(parents=True)
        levels = figures.pop("sweep", [])
        figures.update({f"p6_c{code:02d}_dbm": level for code, level in enumerate(levels)})
        (target / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
        if case.startswith("core/"):
            shutil.copy(SYNTHETIC / "core.rec", target / "core.raw")

    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(SYNTHETIC / "datasheet.rst", doc / "datasheet.rst")
    return folder


def arguments(run):
    return [str(run), "--commit", "0123abc", "--date", "2026-01-02",
            "--limits", str(SYNTHETIC / "limits.toml"), "--config", str(SYNTHETIC / "config.toml"),
            "--doc", str(run.parents[2] / "doc")]


def lines_of(run, name, configuration="limits.toml"):
    rows = datasheet.load_toml(SYNTHETIC / configuration)["spec"]
    row = next(row for row in rows if row["name"] == name)
    values = [value for value in datasheet.read_values(run) if value.row == name]
    return datasheet.row_lines(row, values, datasheet.read_report(run), ["tt", "slow_hot"], run)


# rows

def test_a_known_table_gives_its_row(run):
    [line] = lines_of(run, "pout6")
    assert line[0].startswith("``pout6``")
    assert line[1:] == ["at least -4 dBm", "-2.3", "**-14.7**", "chain, schematic", "missed"]


def test_untrimmed_rejection_sits_under_the_trimmed_row(run):
    trimmed, untrimmed = lines_of(run, "rejection")
    assert trimmed[1:] == ["at least 20 dBc", "**17.5**", "**7.3**", "chain, schematic", "missed"]
    assert "rej_untrimmed_dbc" in untrimmed[0]
    assert untrimmed[1:] == ["reported", "17.6", "10.4", "chain, schematic", "reported"]


def test_samples_read_as_a_range(run):
    trimmed, untrimmed = lines_of(run, "rejection_imbalance")
    assert trimmed[2:4] == ["**14.0** to 17.7 (2 samples)", ""]
    assert untrimmed[2] == "17.1 to 17.8 (2 samples)"


def test_conditions_are_named_in_the_cell(run):
    [line] = lines_of(run, "pout6_band")
    assert line[2:4] == ["+1.3 at 22 GHz, **-9.2** at 26 GHz", "-6.6 at 22 GHz, **-20.6** at 26 GHz"]


def test_a_row_without_figures_reads_not_measured(run):
    [line] = lines_of(run, "search")
    assert line[1:] == ["at most 1 codes", "", "", "model", "not measured"]


def test_a_stretch_row_takes_its_verdict_from_the_notes(run):
    [line] = lines_of(run, "pout6_stretch")
    assert line[-1] == "missed (stretch)"


def test_the_lo_off_row_shows_the_settled_code(run):
    current, code = lines_of(run, "chain_pair_current_lo_off", "config.toml")
    assert current[1:] == ["at most 3.5 mA", "2.12", "1.72", "chain, schematic", "met"]
    assert code[2:4] == ["31", "30"]


@pytest.mark.parametrize("value, unit, text", [
    (5.678, "dBm", "+5.7"), (-0.04, "dBm", "0.0"), (0.02, "dBm", "0.0"), (-14.72, "dBm", "-14.7"),
    (0.4240, "V", "0.424"), (31.0, "code", "31"), (1.04196, "", "1.04"),
])
def test_numbers(value, unit, text):
    assert datasheet.number(value, unit) == text


# records

def test_load_harmonics_of_a_known_record(run):
    levels = datasheet.load_harmonics(run / "spec" / "core" / "tt")
    for order, amplitude in KNOWN.items():
        assert levels[order] == pytest.approx(measure.dbm(amplitude, measure.LOAD_OHM), abs=0.1), order


def test_a_record_that_disagrees_with_its_post_log_fails(run):
    log = run / "spec" / "core" / "tt" / "post.log"
    log.write_text(log.read_text().replace("pout6_opt_dbm = -3.468", "pout6_opt_dbm = -1.2"))
    with pytest.raises(datasheet.RunError, match="disagrees"):
        datasheet.load_harmonics(log.parent)


# the command

def test_the_command_fills_every_block_and_keeps_the_prose(run, capsys):
    assert datasheet.main(arguments(run)) == 0
    doc = run.parents[2] / "doc"
    text = (doc / "datasheet.rst").read_text()
    assert text.startswith("Synthetic datasheet")
    assert text.rstrip().endswith("The last paragraph stays too.")
    for name in datasheet.BLOCKS:
        assert text.count(f".. begin generated {name}, written by python3 -m borsix.datasheet") == 1
    assert "commit 0123abc (2026-01-02)" in text
    assert "``dac_steps``" not in text
    assert "SIGNOFF PASS" in text and "``bias_dac``" not in text
    for name in datasheet.PLOTS.values():
        assert 5_000 < (doc / name).stat().st_size < 100_000, name

    # a second run rewrites the blocks in place
    assert datasheet.main(arguments(run)) == 0
    assert (doc / "datasheet.rst").read_text() == text


def drop(path):
    path.unlink()


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


BROKEN = {
    "no report": lambda run: drop(run / "report.json"),
    "garbled report": lambda run: garble(run / "report.json", '"items"', '"things"'),
    "no values": lambda run: drop(run / "spec" / "values.csv"),
    "garbled value": lambda run: garble(run / "spec" / "values.csv", "-14.7214", "minus fourteen"),
    "garbled place": lambda run: garble(run / "spec" / "values.csv", "tt lo=0", "tt lo 0"),
    "no post log": lambda run: drop(run / "spec" / "chain" / "tt_lo_0" / "post.log"),
    "garbled post log": lambda run: garble(run / "spec" / "chain" / "tt" / "post.log", "code = 17", "code: 17"),
    "post log without a figure": lambda run: garble(run / "spec" / "chain" / "slow_hot" / "post.log", "rej_untrimmed", "rej_other"),
    "truncated record": lambda run: (run / "spec" / "core" / "tt_pin_6" / "core.raw").write_bytes(
        (SYNTHETIC / "core.rec").read_bytes()[:20_000]),
    "record from another run": lambda run: garble(run / "spec" / "core" / "tt_pin_-6" / "post.log",
                                                  "pout6_opt_dbm = -3.468", "pout6_opt_dbm = 2"),
    "no cell report": lambda run: drop(run.parent / "quad" / "report.json"),
    "datasheet without a block": lambda run: garble(run.parents[2] / "doc" / "datasheet.rst",
                                                    ".. end generated balance", ""),
}


@pytest.mark.parametrize("case", BROKEN)
def test_a_missing_or_garbled_input_fails_and_writes_nothing(run, capsys, case):
    BROKEN[case](run)
    doc = run.parents[2] / "doc"
    before = (doc / "datasheet.rst").read_text()
    assert datasheet.main(arguments(run)) == 1
    assert capsys.readouterr().err.startswith("error: ")
    assert (doc / "datasheet.rst").read_text() == before
    assert not list(doc.glob("*.png"))


@pytest.mark.parametrize("option, value", [("--commit", "HEAD"), ("--date", "21.12.2026")])
def test_a_run_must_be_named(run, capsys, option, value):
    given = arguments(run)
    given[given.index(option) + 1] = value
    assert datasheet.main(given) == 1
    assert capsys.readouterr().err.startswith("error: ")
