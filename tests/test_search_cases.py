import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("make_search_cases", ROOT / "tests/cases/make_search_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_search_cases_follow_the_fitted_laws():
    module = generator()
    assert module.OUTPUT.read_text() == module.text(), "run make cases after make sweeps"


def test_every_case_peaks_inside_the_code_range():
    module = generator()
    text = module.OUTPUT.read_text()
    optimums = text.split("int model_case_optimum [MODEL_CASES] = '{")[1].split("}")[0].split(", ")
    assert optimums and all(0 < int(code) < 31 for code in optimums)
