import os

import pytest

from borsix import cost


def make_run(root, parts, start, end, log="run.log"):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), (log, end)):
        (folder / name).write_text("")
        os.utime(folder / name, (stamp, stamp))
    return folder


def test_spec_and_fault_runs_add_up_by_bench(tmp_path):
    make_run(tmp_path, ["borsix", "spec", "chain", "tt"], 100.0, 340.0)
    make_run(tmp_path, ["borsix", "spec", "chain", "slow_hot"], 100.0, 160.0, log="post.log")
    make_run(tmp_path, ["borsix", "spec", "dac", "tt"], 50.0, 55.0)
    make_run(tmp_path, ["borsix", "faults", "dac_msb_units", "run", "spec", "dac", "tt"], 10.0, 12.0)
    make_run(tmp_path, ["borsix.sim.chain", "spec", "chain", "tt"], 0.0, 999.0)
    times = cost.bench_times(tmp_path)
    assert sorted(times[("borsix", "chain", "spec")]) == [60.0, 240.0]
    assert times[("borsix", "dac", "spec")] == [5.0]
    assert times[("borsix", "dac", "fault")] == [2.0]
    assert not any(".sim." in key[0] for key in times)


def test_a_run_without_a_log_fails(tmp_path):
    folder = tmp_path / "borsix" / "spec" / "core" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(FileNotFoundError):
        cost.bench_times(tmp_path)


def test_an_empty_build_fails_the_command(tmp_path, capsys):
    assert cost.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")
