import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Conditions, SimulationError, in_parallel, run, settled_run
from dilrelax.waveform import mean_over_periods, read_table

WINDOWS = {"high": (1, 10.2e-6, 13.2e-6), "low": (0, 10.2e-6, 16.2e-6)}
SAVES = ["v(clk_out)", "i(vdd)"]


def main():
    try:
        # both ranges through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(settled_run, name, Conditions(code=64, range_high=range_high), stop, SAVES)
                             for name, (range_high, _, stop) in WINDOWS.items()))
        for (name, (range_high, start, stop)), (table, bench) in zip(WINDOWS.items(), runs):
            data = read_table(table, SAVES)
            # the source current flows out of its positive node, so the supply current is its negative
            current = -mean_over_periods(data["time"], data["v(clk_out)"], data["i(vdd)"],
                                         bench.vdd_nominal / 2, start, stop)
            print(f"idd_{name}_ua = {current * 1e6:.4f}")
    except (MeasurementError, SimulationError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
