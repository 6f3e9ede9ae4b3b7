#!/usr/bin/env python3
"""Print the CPU time of each bench of a signoff run, from its run folders."""
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"cpu time of the simulations: ([0-9.]+) s")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dilrelaxclock/spec")
    if not folder.is_dir():
        print(f"no run folder {folder}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU time (s) | Longest run (s) | Source |")
    print("|---|---|---|---|---|")
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        times, source = [], "command's own report"
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if not log.exists():
                log = run / "run.log"
            if not log.exists():
                continue
            found = PATTERN.findall(log.read_text(errors="replace"))
            if found:
                times.append(float(found[-1]))
            elif (run / "run.sp").exists():
                # decks report no CPU time, so the wall time between deck and log stands in
                times.append(log.stat().st_mtime - (run / "run.sp").stat().st_mtime)
                source = "wall time of the run folder"
        if times:
            print(f"| {bench.name} | {len(times)} | {sum(times):.0f} | {max(times):.0f} | {source} |")
        else:
            print(f"| {bench.name} | 0 | not found | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
