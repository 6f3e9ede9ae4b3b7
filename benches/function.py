import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Conditions, SimulationError, in_parallel, run, settled_run
from dilrelax.waveform import crossings, high_fraction, period_duty, read_table

# 10 us of settling, then a fixed window of at least 5 periods (low) or 20 (high)
WINDOWS = {"high": (1, 10.2e-6, 13.2e-6), "low": (0, 10.2e-6, 16.2e-6)}


def duty(time, clock, level, start, stop):
    # whole periods inside the fixed window; a stopped clock has none and reads 0 or 100
    rising, _ = crossings(time, clock, level)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size >= 2:
        start, stop = rising[0], rising[-1]
    return high_fraction(time, clock, level, start, stop)


def main():
    duties = []
    status = 0
    try:
        # both ranges through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(settled_run, name, Conditions(code=64, range_high=range_high), stop)
                             for name, (range_high, _, stop) in WINDOWS.items()))
    except SimulationError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for (name, (range_high, start, stop)), (table, bench) in zip(WINDOWS.items(), runs):
        try:
            data = read_table(table, ["v(clk_out)"])
            level = bench.vdd_nominal / 2
            time, clock = data["time"], data["v(clk_out)"]
            fraction = duty(time, clock, level, start, stop)
        except (MeasurementError, SimulationError) as error:
            print(f"function: {error}", file=sys.stderr)
            return 1
        duties.append(fraction)
        print(f"duty_{name}_pct = {fraction:.4f}")

        # a stopped clock still reports its duty, then fails here
        try:
            print(f"f_{name}_hz = {period_duty(time, clock, level, start, stop).frequency:.6g}")
        except MeasurementError as error:
            print(f"function: {name} range: {error}", file=sys.stderr)
            status = 1

    # the row holds the duty that lies furthest from 50 %
    print(f"duty_pct = {max(duties, key=lambda value: abs(value - 50.0)):.4f}")
    return status


if __name__ == "__main__":
    sys.exit(run(main))
