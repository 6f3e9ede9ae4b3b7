import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import SETTLE, Conditions, SimulationError, in_parallel, run, windowed_run

SUPPLIES = (1.08, 1.32)


def main():
    measured = []
    try:
        # both supplies through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(windowed_run, f"pushing_{vdd}", Conditions(code=64, range_high=0, vdd=vdd),
                                     SETTLE[0]) for vdd in SUPPLIES))
        for vdd, (_, (stats,), _, _) in zip(SUPPLIES, runs):
            measured.append(stats.frequency)
            print(f"f_{int(round(vdd * 100))}_hz = {measured[-1]:.6g}")
    except (MeasurementError, SimulationError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    change = abs(measured[1] / measured[0] - 1.0) * 100.0
    print(f"pushing_pct_per_v = {change / (SUPPLIES[1] - SUPPLIES[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
