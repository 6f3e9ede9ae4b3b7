import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Conditions, SimulationError, TARGET_HZ, frequency, in_parallel, run, settled_run

# record length and final window: 10 us of settling after EN, then at least 3 periods of the
# slowest code (low) or 6 (high)
RUNS = {"high": (1, 11.4e-6, 1.2e-6), "low": (0, 16.2e-6, 6e-6)}


def measure(name, code, range_high, length, window):
    table, bench = settled_run(f"{name}{code}", Conditions(code=code, range_high=range_high), length)
    return frequency(table, length - window, length, bench.vdd_nominal / 2).frequency


def main():
    covers = []
    try:
        # the four transients through in_parallel, side by side while cores are idle
        jobs = [(name, code) for name in RUNS for code in (0, 127)]
        found = in_parallel(*(partial(measure, name, code, *RUNS[name]) for name, code in jobs))
        measured = dict(zip(jobs, found))
        for name, (range_high, length, window) in RUNS.items():
            target = TARGET_HZ[range_high]
            fastest = measured[(name, 0)]
            slowest = measured[(name, 127)]
            print(f"f_{name}_code0_hz = {fastest:.6g}")
            print(f"f_{name}_code127_hz = {slowest:.6g}")
            # distance of the target inside the span, negative when it lies outside
            cover = 100.0 * min(fastest / target - 1.0, 1.0 - slowest / target)
            print(f"cover_{name}_pct = {cover:.3f}")
            covers.append(cover)
    except (MeasurementError, SimulationError) as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    print(f"cover_pct = {min(covers):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
