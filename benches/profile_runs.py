#!/usr/bin/env python3
"""midcol run-time profile of a sign-off run"""

import argparse
import math
import sys
from pathlib import Path

# ngspice's rusage lines that the profile reads, by the name used here
RUSAGE = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
}


class ProfileError(Exception):
    pass


def read_rusage(path):
    """Figures of an ngspice 'rusage all' report written after a transient."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProfileError(f"cannot read {path}: {error}")
    found = {}
    for line in text.splitlines():
        label, separator, value = line.partition("=")
        if not separator:
            continue
        label = label.strip()
        if label.endswith("(seconds)"):
            label = label[:-len("(seconds)")].strip()
        for name, wanted in RUSAGE.items():
            if label == wanted:
                try:
                    number = float(value)
                except ValueError:
                    raise ProfileError(f"{path}: {wanted} is not a number: {value.strip()!r}")
                if not math.isfinite(number) or number < 0:
                    raise ProfileError(f"{path}: {wanted} is {number}")
                found[name] = number
    missing = [RUSAGE[name] for name in RUSAGE if name not in found]
    if missing:
        raise ProfileError(f"{path}: no {', '.join(missing)}")
    if found["accepted"] <= 0 or found["analysis_s"] <= 0:
        raise ProfileError(f"{path}: no transient was run")
    return found


def run_seconds(folder):
    """Wall time of one run, from its deck, or its command bench's command line, to its last written file."""
    files = [path for path in Path(folder).iterdir() if path.is_file() and not path.is_symlink()]
    starts = [path.stat().st_mtime for path in files if path.name in ("run.sp", "run.log.cmd", "command.log.cmd")]
    if not starts:
        raise ProfileError(f"{folder}: no run.sp, run.log.cmd or command.log.cmd, so no start time")
    end = max(path.stat().st_mtime for path in files)
    return max(0.0, end - min(starts))


def profile(spec_folder):
    """Runs, seconds and transient statistics of each bench under a run's spec folder."""
    spec = Path(spec_folder)
    if not spec.is_dir():
        raise ProfileError(f"{spec} is not a folder")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            continue
        entry = {"runs": len(runs), "seconds": 0.0, "profiled": 0,
                 "accepted": 0.0, "rejected": 0.0, "iterations": 0.0, "analysis_s": 0.0, "load_s": 0.0}
        for run in runs:
            entry["seconds"] += run_seconds(run)
            for rusage in sorted(run.rglob("rusage.txt")):
                figures = read_rusage(rusage)
                entry["profiled"] += 1
                for name in RUSAGE:
                    entry[name] += figures[name]
        benches[bench.name] = entry
    if not benches:
        raise ProfileError(f"{spec} holds no bench runs")
    return benches


def table(benches):
    """Markdown table of the profile, most expensive bench first."""
    lines = ["| Bench | Runs | Core-minutes | Time points a run | Rejected | Iterations a point | Device load |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for name, entry in sorted(benches.items(), key=lambda item: -item[1]["seconds"]):
        minutes = entry["seconds"] / 60
        total += minutes
        if entry["profiled"]:
            points = entry["accepted"] + entry["rejected"]
            stats = (f"{points / entry['profiled']:.0f} | {100 * entry['rejected'] / points:.0f}% | "
                     f"{entry['iterations'] / points:.2f} | {100 * entry['load_s'] / entry['analysis_s']:.0f}%")
        else:
            stats = "| | |"
        lines.append(f"| {name} | {entry['runs']} | {minutes:.1f} | {stats} |")
    lines.append(f"| total | | {total:.1f} | | | | |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="run-time profile of a sign-off run")
    parser.add_argument("spec", nargs="+", help="a run's spec folder, such as build/signoff/midcol/spec")
    args = parser.parse_args(argv[1:])
    try:
        for spec in args.spec:
            print(f"profile: {spec}")
            print(table(profile(spec)))
    except ProfileError as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
