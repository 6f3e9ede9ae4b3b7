import sys
from functools import partial

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import WINDOW_PERIODS, Conditions, SimulationError, in_parallel, run, settled_run
from dilrelax.waveform import crossings, read_table, settle_time

# 10 us supply ramp, EN raised at its end; each record ends with two windows of whole periods that
# must agree within 0.1 %. The low range runs past the 50 us limit; the high range ends at 34 us,
# where a tail with a time constant above about 20 us could still pass unseen.
RUNS = {"high": (1, 34e-6, 2 * WINDOW_PERIODS[1]), "low": (0, 52e-6, WINDOW_PERIODS[0])}
TOLERANCE = 0.01
SETTLED = 0.001
ENABLE_AT = 10e-6


def main():
    try:
        # both ranges through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(settled_run, f"startup_{name}", Conditions(
            code=64, range_high=range_high, enable_at=ENABLE_AT, ramp=10e-6), length)
            for name, (range_high, length, _) in RUNS.items()))
        for (name, (range_high, length, count)), (table, bench) in zip(RUNS.items(), runs):
            data = read_table(table, ["v(clk_out)"])
            rising, falling = crossings(data["time"], data["v(clk_out)"], bench.vdd_nominal / 2)
            if rising.size < 2 * count + 1:
                raise MeasurementError(f"{name}: {rising.size} rising edges, the two closing windows need {2 * count + 1}")

            # the final frequency counts only if the last two windows of whole periods agree
            final_period = (rising[-1] - rising[-1 - count]) / count
            before = (rising[-1 - count] - rising[-1 - 2 * count]) / count
            change = before / final_period - 1.0
            print(f"final_{name}_hz = {1.0 / final_period:.6g}")
            print(f"final_change_{name}_pct = {100.0 * change:.4f}")
            if abs(change) > SETTLED:
                raise MeasurementError(
                    f"{name}: the last two windows differ by {100.0 * change:.3f} %, the record ends unsettled")

            # the shortest half period after EN against the final one, a clock that overspeeds reads below 1
            edges = np.sort(np.concatenate([rising, falling]))
            halves = np.diff(edges[edges > ENABLE_AT])
            print(f"shortest_half_{name}_fraction = {2.0 * float(np.min(halves)) / final_period:.4f}")

            # time counts from the start of the supply ramp
            print(f"settle_{name}_us = {settle_time(rising, final_period, TOLERANCE) * 1e6:.3f}")
    except (MeasurementError, SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
