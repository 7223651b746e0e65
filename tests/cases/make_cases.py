"""Writes the synthetic records in this folder (harmonics.rec, truncated.rec, garbled.rec, datasheet/core.rec).

Run from the project root: python3 tests/cases/make_cases.py
"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
F0 = 4e9

# known output: peak volts and phase in degrees by order, differential
KNOWN = {1: (0.010, 30.0), 2: (0.030, -45.0), 3: (0.005, 90.0), 4: (0.020, 10.0),
         5: (0.004, -120.0), 6: (0.300, 60.0), 7: (0.006, 170.0), 8: (0.015, -80.0)}


def raw_bytes(names, columns):
    points = len(columns[0])
    header = ["Title: synthetic record written by tests/cases/make_cases.py", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns).astype("<f8")
    return ("\n".join(header) + "\n").encode() + table.tobytes()


def main():
    # uneven steps, as a simulator takes them
    steps = 1.5e-12 + 1.0e-12 * np.abs(np.sin(np.arange(3000) * 0.7))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    differential = sum(amplitude * np.cos(2 * math.pi * order * F0 * time + math.radians(phase))
                       for order, (amplitude, phase) in KNOWN.items())
    common = 2.5
    names = ["time", "v(out_p)", "v(out_n)"]
    columns = [time, common + differential / 2, common - differential / 2]
    whole = raw_bytes(names, columns)
    (HERE / "harmonics.rec").write_bytes(whole)
    (HERE / "truncated.rec").write_bytes(whole[: len(whole) // 2])
    garbled = whole.decode("latin-1").split("Binary:")[0].replace("No. Points: ", "No. Points: twelve")
    (HERE / "garbled.rec").write_bytes(garbled.encode("latin-1") + b"Binary:\n" + b"\x00" * 64)

    # core sweep record for the datasheet: the known output over 2 ns, with probes that put
    # the windows of codes 15 and 16 inside it (1 ns slots, a lead of -15 ns)
    short = time[time <= 2.05e-9]
    wave = sum(amplitude * np.cos(2 * math.pi * order * F0 * short + math.radians(phase))
               for order, (amplitude, phase) in KNOWN.items())
    names = ["time", "v(fin_probe)", "v(slot_probe)", "v(lead_probe)", "v(rf_out_p)", "v(rf_out_n)"]
    probes = [np.full_like(short, level) for level in (F0, 1e-9, -15e-9)]
    columns = [short] + probes + [common + wave / 2, common - wave / 2]
    (HERE / "datasheet" / "core.rec").write_bytes(raw_bytes(names, columns))


if __name__ == "__main__":
    main()
