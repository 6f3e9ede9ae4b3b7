import sys
from functools import partial

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Conditions, SimulationError, in_parallel, run, settled_run
from dilrelax.waveform import crossings, read_table, settle_time

# 10 us supply ramp, EN raised at its end; each record ends with two windows that must agree
# within 0.1 %. The low range runs past the 50 us limit. The high range, at about 2.6 s of CPU
# per clock edge, ends at 34 us, where a tail with a time constant above about 20 us could still
# pass unseen.
RUNS = {"high": (1, 34e-6, 4e-6), "low": (0, 52e-6, 6e-6)}
TOLERANCE = 0.01
SETTLED = 0.001


def window_period(rising, start, stop, name):
    edges = rising[(rising >= start) & (rising <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{name}: {edges.size} rising edges between {start:g} and {stop:g} s")
    return float(np.mean(np.diff(edges)))


def main():
    try:
        # both ranges through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(settled_run, name, Conditions(code=64, range_high=range_high,
                                                                    enable_at=10e-6, ramp=10e-6), length)
                             for name, (range_high, length, _) in RUNS.items()))
        for (name, (range_high, length, window)), (table, bench) in zip(RUNS.items(), runs):
            data = read_table(table, ["v(clk_out)"])
            rising, _ = crossings(data["time"], data["v(clk_out)"], bench.vdd_nominal / 2)

            # the final frequency counts only if the last two windows agree
            final_period = window_period(rising, length - window, length, name)
            before = window_period(rising, length - 2 * window, length - window, name)
            change = before / final_period - 1.0
            print(f"final_{name}_hz = {1.0 / final_period:.6g}")
            print(f"final_change_{name}_pct = {100.0 * change:.4f}")
            if abs(change) > SETTLED:
                raise MeasurementError(
                    f"{name}: the last two windows differ by {100.0 * change:.3f} %, the record ends unsettled")

            # time counts from the start of the supply ramp
            print(f"settle_{name}_us = {settle_time(rising, final_period, TOLERANCE) * 1e6:.3f}")
    except (MeasurementError, SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
