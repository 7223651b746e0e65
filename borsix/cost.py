"""Simulation time of every bench in a sign-off run, read from its run folders.

Each run is one single-threaded ngspice process, from its deck being written
(run.sp) to its last log line (run.log, or post.log where a Python post reads
the record). With no more runs than cores at once this is the run's CPU time.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from a run's deck to the last of its logs."""
    start = (folder / "run.sp").stat().st_mtime
    ends = [(folder / name).stat().st_mtime for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not ends:
        raise FileNotFoundError(f"{folder}: no log")
    return max(ends) - start


def bench_times(build):
    """{(configuration, bench, kind): [seconds per run]} for the spec runs and the fault reruns."""
    times = defaultdict(list)
    for deck in sorted(Path(build).glob("*/**/run.sp")):
        folder = deck.parent
        parts = folder.relative_to(build).parts
        configuration = parts[0]
        if ".sim." in configuration or "spec" not in parts:
            continue
        kind = "fault" if "faults" in parts else "spec"
        bench = parts[parts.index("spec") + 1]
        times[configuration, bench, kind].append(run_seconds(folder))
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="borsix.cost", description=__doc__.splitlines()[0])
    parser.add_argument("build", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    times = bench_times(arguments.build)
    if not times:
        print(f"error: no runs under {arguments.build}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'configuration':14} {'bench':14} {'kind':6} {'runs':>5} {'longest s':>10} {'sum s':>9}")
    for (configuration, bench, kind), seconds in sorted(times.items()):
        total += sum(seconds)
        print(f"{configuration:14} {bench:14} {kind:6} {len(seconds):5d} {max(seconds):10.0f} {sum(seconds):9.0f}")
    print(f"simulation minutes in all: {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
