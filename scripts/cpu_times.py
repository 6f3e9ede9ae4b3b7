#!/usr/bin/env python3
"""CPU time of each bench of a signoff run, from its run folders, beside an estimate from its run lengths."""
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"cpu time of the simulations: ([0-9.]+) s")
RANGE = re.compile(r"range_high=([01])")
# CPU seconds per simulated microsecond of the whole oscillator on each range, from the
# calibration transients named in the verification notes
COST_PER_US = {0: 5.3, 1: 24.7}


def simulated_us(run):
    """Microseconds of whole-oscillator transient per range in one run folder, from its tables."""
    totals = {0: 0.0, 1: 0.0}
    for deck in run.glob("*.sp"):
        match = RANGE.search(deck.read_text(errors="replace"))
        tables = sorted(run.glob(f"{deck.stem}.*.txt"), key=lambda path: int(path.suffixes[-2][1:]))
        if not match or not tables:
            continue
        lines = tables[-1].read_text(errors="replace").strip().splitlines()
        try:
            totals[int(match.group(1))] += float(lines[-1].split()[0]) * 1e6
        except (IndexError, ValueError):
            raise SystemExit(f"cpu_times: cannot read the last time of {tables[-1]}")
    return totals


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dilrelaxclock/spec")
    if not folder.is_dir():
        print(f"no run folder {folder}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU time (s) | Longest run (s) | Simulated us, low / high | Estimate (s) | Source |")
    print("|---|---|---|---|---|---|---|")
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        times, source = [], "command's own report"
        simulated = {0: 0.0, 1: 0.0}
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if not log.exists():
                log = run / "run.log"
            if not log.exists():
                continue
            for key, value in simulated_us(run).items():
                simulated[key] += value
            found = PATTERN.findall(log.read_text(errors="replace"))
            if found:
                times.append(float(found[-1]))
            elif (run / "run.sp").exists():
                # decks report no CPU time, so the wall time between deck and log stands in
                times.append(log.stat().st_mtime - (run / "run.sp").stat().st_mtime)
                source = "wall time of the run folder"
        lengths = f"{simulated[0]:.0f} / {simulated[1]:.0f}"
        if None in COST_PER_US.values():
            estimate = "no calibration"
        else:
            estimate = f"{sum(COST_PER_US[key] * value for key, value in simulated.items()):.0f}"
        if times:
            print(f"| {bench.name} | {len(times)} | {sum(times):.0f} | {max(times):.0f} | {lengths} | {estimate} | {source} |")
        else:
            print(f"| {bench.name} | 0 | not found | | {lengths} | {estimate} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
