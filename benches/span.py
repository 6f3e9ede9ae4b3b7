import sys

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Conditions, SimulationError, TARGET_HZ, frequency, run, settled_run

# record length and final window: at least 10 us of settling, 5 periods (low) or 20 (high)
RUNS = {"low": (0, 18e-6, 7.5e-6), "high": (1, 14e-6, 4e-6)}


def measure(name, code, range_high, length, window):
    table, bench = settled_run(f"{name}{code}", Conditions(code=code, range_high=range_high), length)
    return frequency(table, length - window, length, bench.vdd_nominal / 2).frequency


def main():
    covers = []
    try:
        for name, (range_high, length, window) in RUNS.items():
            target = TARGET_HZ[range_high]
            fastest = measure(name, 0, range_high, length, window)
            slowest = measure(name, 127, range_high, length, window)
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
