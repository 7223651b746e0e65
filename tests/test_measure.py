import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from borsix import measure

CASES = Path(__file__).parent / "cases"
F0 = 4e9
KNOWN = {1: (0.010, 30.0), 2: (0.030, -45.0), 3: (0.005, 90.0), 4: (0.020, 10.0),
         5: (0.004, -120.0), 6: (0.300, 60.0), 7: (0.006, 170.0), 8: (0.015, -80.0)}


def differential(record, swapped=False):
    p, n = record["v(out_p)"], record["v(out_n)"]
    return n - p if swapped else p - n


def test_known_harmonics_within_a_tenth_of_a_db():
    record = measure.read_raw(CASES / "harmonics.rec")
    phasors = measure.harmonics(record["time"], differential(record), F0, 0.5e-9, 16)
    for order, (amplitude, _) in KNOWN.items():
        expected = measure.dbm(amplitude, measure.LOAD_OHM)
        assert abs(measure.dbm(phasors[order], measure.LOAD_OHM) - expected) < 0.1, order


def test_known_phase_of_the_sixth():
    record = measure.read_raw(CASES / "harmonics.rec")
    phasor = measure.harmonics(record["time"], differential(record), F0, 0.0, 16)[6]
    assert abs(math.degrees(math.atan2(phasor.imag, phasor.real)) - 60.0) < 1.0


def test_swapped_polarity_moves_the_sixth_by_half_a_turn():
    record = measure.read_raw(CASES / "harmonics.rec")
    straight = measure.harmonics(record["time"], differential(record), F0, 0.5e-9, 16)[6]
    swapped = measure.harmonics(record["time"], differential(record, swapped=True), F0, 0.5e-9, 16)[6]
    turn = math.degrees(math.atan2((swapped / straight).imag, (swapped / straight).real))
    assert abs(abs(turn) - 180.0) < 0.5
    assert abs(abs(swapped) - abs(straight)) < 1e-9


def test_power_is_not_off_by_two():
    # 0.3 V peak across 100 ohm is 0.45 mW, -3.47 dBm
    assert measure.dbm(0.3, 100.0) == pytest.approx(-3.468, abs=0.01)


@pytest.mark.parametrize("levels, order, rejection", [
    ({1: -30.0, 2: -25.0, 6: 0.0, 8: -28.0}, 2, 25.0),
    ({1: -25.0, 2: -30.0, 6: 0.0, 8: -28.0}, 1, 25.0),
    ({2: -12.0, 6: 1.0, 8: -19.0}, 2, 13.0),
    ({2: -19.0, 6: 1.0, 8: -12.0}, 8, 13.0),
])
def test_worst_harmonic_pick(levels, order, rejection):
    assert measure.worst_rejection(levels) == (order, pytest.approx(rejection))


def test_return_loss_of_known_loads():
    # a matched port reflects nothing; 100 ohm on 50 ohm reflects a third
    assert measure.return_loss(1.0, 1.0 / 50) > 100
    assert measure.return_loss(1.0, 1.0 / 100) == pytest.approx(-20 * math.log10(1 / 3), abs=1e-6)
    assert measure.return_loss(1.0, 1.0 / 25) == pytest.approx(-20 * math.log10(1 / 3), abs=1e-6)


@pytest.mark.parametrize("name, words", [("truncated.rec", "truncated"), ("garbled.rec", "sizes")])
def test_broken_record_raises(name, words):
    with pytest.raises(measure.RecordError, match=words):
        measure.read_raw(CASES / name)


@pytest.mark.parametrize("name", ["truncated.rec", "garbled.rec", None])
def test_broken_record_fails_the_command(tmp_path, capsys, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "chain.raw")
    assert measure.main(["chain", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("error: ")


def test_window_outside_the_record_fails():
    record = measure.read_raw(CASES / "harmonics.rec")
    with pytest.raises(measure.RecordError, match="outside"):
        measure.harmonics(record["time"], differential(record), F0, 5e-9, 16)


def test_window_step_reads_the_median_step():
    # 4 ps steps, then 1 ps steps over the window, then one long step after it
    time = np.concatenate([np.arange(0, 2e-9, 4e-12), np.arange(2e-9, 3e-9, 1e-12), [3.05e-9]])
    assert measure.window_step(time, 2e-9, 1e-9) == pytest.approx(1e-12, rel=1e-6)
    assert measure.window_step(time, 0.5e-9, 1e-9) == pytest.approx(4e-12, rel=1e-6)


def test_window_step_without_steps_fails():
    with pytest.raises(measure.RecordError, match="no steps"):
        measure.window_step(np.array([0.0, 1e-9, 2e-9]), 5e-9, 1e-9)


# code sweep

@pytest.mark.parametrize("levels, found", [
    ([0.0, 1.0, 2.0, 1.5, 0.5], [2]),
    ([0.5, 1.5, 2.0, 1.0, 0.0], [2]),
    ([3.0, 2.0, 1.0, 2.5], [0, 3]),
    ([1.0, 2.0, 2.0, 2.0, 1.0], [1]),
    ([2.0, 1.0, 1.5, 1.0, 2.5], [0, 2, 4]),
])
def test_maxima_counts_ends_and_plateaus_once(levels, found):
    assert measure.maxima(levels) == found


def test_maxima_of_one_point_fails():
    with pytest.raises(measure.RecordError):
        measure.maxima([1.0])


def steering_pair(delay_periods):
    time = np.linspace(0, 16 / F0, 16 * 400 + 1)
    current = np.tanh(20 * np.sin(2 * math.pi * F0 * time))
    steering = np.tanh(20 * np.sin(2 * math.pi * F0 * (time - delay_periods / F0)))
    return time, current, steering


@pytest.mark.parametrize("error_deg", [-10.0, 0.0, 4.0])
def test_quarter_error_of_known_delays(error_deg):
    time, current, steering = steering_pair(0.25 + error_deg / 360)
    measured = measure.quarter_error(time, current, steering, F0, 2 / F0, 14 / F0)
    assert measured == pytest.approx(error_deg, abs=0.2)


def test_quarter_error_needs_crossings():
    time, current, _ = steering_pair(0.25)
    with pytest.raises(measure.RecordError, match="crossings"):
        measure.quarter_error(time, current, np.ones_like(time), F0, 2 / F0, 14 / F0)


def test_spur_level_of_a_known_tone():
    # 6f0 at 0.3 V and a 10 GHz tone 40 dB under it, on uneven steps
    steps = 1e-12 + 0.5e-12 * np.abs(np.sin(np.arange(9000) * 0.7))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = 0.3 * np.cos(2 * math.pi * 6 * F0 * time) + 0.1 * np.cos(2 * math.pi * 2 * F0 * time)
    tone = 0.003 * np.cos(2 * math.pi * 10e9 * time)
    clean = measure.spur_level(time, wave, F0, 0.5e-9, 16)
    assert clean < -80
    assert measure.spur_level(time, wave + tone, F0, 0.5e-9, 16) == pytest.approx(-40.0, abs=0.5)


# quad bench

QUAD_CURRENT = {1: 10e-3, 3: 3e-3, 5: 1.2e-3}
QUAD_STEERING = {1: 0.2, 3: 0.05, 5: 0.03}
# steering errors in ps, late positive
QUAD_ERRORS = {1: 3.0, 3: -2.0, 5: 1.0}


def write_record(path, names, columns):
    points = len(columns[0])
    header = ["Title: synthetic quad record written by tests/test_measure.py", "Date: none",
              "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def quad_waves(time):
    """Known waveforms of the quad bench: the steering lags the current by a quarter
    period plus QUAD_ERRORS, with b3/b1 of 0.25 against a3/a1 of 0.3."""
    omega = 2 * math.pi * F0
    current = sum(a * np.sin(n * omega * time) for n, a in QUAD_CURRENT.items())
    steering = sum(b * np.sin(n * omega * (time - 0.25 / F0 - QUAD_ERRORS[n] * 1e-12))
                   for n, b in QUAD_STEERING.items())
    return current, steering


def quad_record(folder, swapped=False):
    steps = 0.6e-12 + 0.6e-12 * np.abs(np.sin(np.arange(6000) * 0.7))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    omega = 2 * math.pi * F0
    current, steering = quad_waves(time)
    cosine = np.cos(omega * time)
    # side p: its collector 80 mV under its emitter at the base's peak, Vbc 0.18 V there;
    # side n: a 20 mV drop and at most 0.08 V of Vbc
    worst = {"in": 1.1 + 0.4 * cosine, "c": 1.35 - 0.03 * cosine, "e": np.full_like(time, 1.4)}
    other = {"in": 1.1 - 0.4 * cosine, "c": np.full_like(time, 1.38), "e": np.full_like(time, 1.4)}
    sides = {"n": worst, "p": other} if swapped else {"p": worst, "n": other}
    cascode = 0.2 * np.cos(6 * omega * time) + 0.1 * np.cos(2 * omega * time + 1.0) \
        + 0.02 * np.cos(4 * omega * time) + 0.01 * np.cos(8 * omega * time - 0.5)
    load = 0.5 * np.cos(6 * omega * time + 0.3)
    columns = {
        "time": time,
        "v(fin_probe)": np.full_like(time, F0),
        "v(stop_probe)": np.full_like(time, time[-1]),
        "v(periods_probe)": np.full_like(time, 12.0),
        "i(vicp)": -4.2e-3 + current / 2,
        "i(vicn)": -4.2e-3 - current / 2,
        "v(xquad.qbp)": 2.3 + steering / 2,
        "v(xquad.qbn)": 2.3 - steering / 2,
        "v(vref)": np.full_like(time, 1.0),
        "v(outp)": 2.5 + cascode / 2,
        "v(outn)": 2.5 - cascode / 2,
        "v(rf_out_p)": 2.5 + load / 2,
        "v(rf_out_n)": 2.5 - load / 2,
    }
    for side, waves in sides.items():
        columns[f"v(in{side})"] = waves["in"]
        columns[f"v(c{side})"] = waves["c"]
        columns[f"v(e{side})"] = waves["e"]
    write_record(Path(folder) / "quad.raw", list(columns), list(columns.values()))
    return time


@pytest.mark.parametrize("swapped", [False, True])
def test_quad_figures_of_a_known_record(tmp_path, swapped):
    time = quad_record(tmp_path, swapped)
    figures = measure.quad(tmp_path)
    for order, error in QUAD_ERRORS.items():
        assert figures[f"phase_f{order}_ps"] == pytest.approx(error, abs=0.2), order
    assert figures["b3_b1"] == pytest.approx(0.25, abs=0.002)
    assert figures["a3_a1"] == pytest.approx(0.3, abs=0.002)
    window = time >= time[-1] - 12 / F0
    assert figures["steering_peak_v"] == pytest.approx(np.max(np.abs(quad_waves(time)[1][window])), rel=0.01)
    assert figures["drop_peak_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["drop_at_vbc_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["vbc_pair_max_v"] == pytest.approx(0.18, abs=0.002)
    assert figures["h2_dbc"] == pytest.approx(-6.02, abs=0.1)
    assert figures["h4_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert figures["h8_dbc"] == pytest.approx(-26.02, abs=0.1)
    assert figures["pout6_dbm"] == pytest.approx(0.969, abs=0.05)
    assert figures["pair_ma"] == pytest.approx(8.4, abs=0.01)


def test_quad_steering_half_a_period_off_reads_far_off():
    # the inverted steering sits a half period away, which no small error may hide
    time = np.linspace(0, 12 / F0, 12 * 500 + 1)
    current, steering = quad_waves(time)
    a = measure.harmonics(time, current, F0, 0.0, 12, orders=measure.STEERING_ORDERS)
    b = measure.harmonics(time, -steering, F0, 0.0, 12, orders=measure.STEERING_ORDERS)
    errors = measure.steering_errors(a, b, F0)
    assert abs(errors[1]) * 1e12 > 100


@pytest.mark.parametrize("name", ["garbled.rec", None])
def test_broken_quad_record_fails_the_command(tmp_path, capsys, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "quad.raw")
    assert measure.main(["quad", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("error: ")


def test_quad_record_without_the_steering_fails(tmp_path):
    quad_record(tmp_path)
    record = (tmp_path / "quad.raw").read_bytes().replace(b"v(xquad.qbn)", b"v(xquad.qbx)")
    (tmp_path / "quad.raw").write_bytes(record)
    with pytest.raises(measure.RecordError, match="qbn"):
        measure.quad(tmp_path)
