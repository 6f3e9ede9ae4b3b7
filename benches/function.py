import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import (SETTLE, ClockStopped, Conditions, SimulationError, in_parallel, run,
                                 windowed_run)
from dilrelax.waveform import alternation, crossings, high_fraction, read_table

RANGES = {"high": 1, "low": 0}


def record(name, range_high):
    try:
        return windowed_run(f"function_{name}", Conditions(code=64, range_high=range_high), SETTLE[range_high])
    except ClockStopped as stopped:
        return stopped


def main():
    duties, alternations = [], []
    status = 0
    try:
        # both ranges through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(record, name, range_high) for name, range_high in RANGES.items()))
    except (MeasurementError, SimulationError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    for name, result in zip(RANGES, runs):
        if isinstance(result, ClockStopped):
            # a stopped clock reads 0 or 100 over the last microsecond of its record
            print(f"function: {name} range: {result}", file=sys.stderr)
            data = read_table(result.table, ["v(clk_out)"])
            stop = float(data["time"][-1])
            fraction = high_fraction(data["time"], data["v(clk_out)"], result.level, stop - 1e-6, stop)
            status = 1
        else:
            data, (stats,), (start,), bench = result
            fraction = 100.0 * stats.duty
            rising, _ = crossings(data["time"], data["v(clk_out)"], bench.vdd_nominal / 2)
            periods = [later - earlier for earlier, later in zip(rising[:-1], rising[1:])
                       if earlier >= start][: stats.periods]
            print(f"f_{name}_hz = {stats.frequency:.6g}")
            alternations.append(100.0 * alternation(periods))
            print(f"alternation_{name}_pct = {alternations[-1]:.4f}")
        duties.append(fraction)
        print(f"duty_{name}_pct = {fraction:.4f}")

    if alternations:
        print(f"alternation_pct = {max(alternations):.4f}")

    # the row holds the duty that lies furthest from 50 %
    print(f"duty_pct = {max(duties, key=lambda value: abs(value - 50.0)):.4f}")
    return status


if __name__ == "__main__":
    sys.exit(run(main))
