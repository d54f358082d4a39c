import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def seconds(run):
    """CPU seconds of one bench run: the bench's own cpu_s line, else ngspice's analysis time."""
    for name in ("command.log", "post.log"):
        path = run / name
        if path.exists():
            found = CPU.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    path = run / "run.log"
    if path.exists():
        found = ANALYSIS.findall(path.read_text(errors="replace"))
        if found:
            return sum(float(value) for value in found)
    return None


def main():
    parser = argparse.ArgumentParser(description="CPU time of each bench of a signoff run")
    parser.add_argument("folder", type=Path, help="build/signoff/NAME")
    args = parser.parse_args()
    spec = args.folder / "spec"
    if not spec.is_dir():
        sys.exit(f"cpu_report: {spec} does not exist")

    table = defaultdict(dict)
    missing = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            value = seconds(run)
            if value is None:
                missing.append(f"{bench.name}/{run.name}")
            else:
                table[bench.name][run.name] = value
    for bench, runs in table.items():
        total = sum(runs.values())
        detail = ", ".join(f"{run} {value:.0f}" for run, value in runs.items())
        print(f"cpu {bench}: {total:.0f} s ({detail})")
    for run in missing:
        print(f"cpu {run}: not recorded")


if __name__ == "__main__":
    main()
