import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import SETTLE, Conditions, SimulationError, in_parallel, run, windowed_run
from dilrelax.waveform import mean_over_periods

RANGES = {"high": 1, "low": 0}
SAVES = ["v(clk_out)", "i(vdd)"]


def main():
    try:
        # both ranges through in_parallel, side by side while cores are idle
        runs = in_parallel(*(partial(windowed_run, f"supply_{name}", Conditions(code=64, range_high=range_high),
                                     SETTLE[range_high], 1, SAVES) for name, range_high in RANGES.items()))
        for name, (data, (stats,), (start,), bench) in zip(RANGES, runs):
            # the source current flows out of its positive node, so the supply current is its negative
            stop = start + stats.periods * stats.period
            current = -mean_over_periods(data["time"], data["v(clk_out)"], data["i(vdd)"],
                                         bench.vdd_nominal / 2, start, stop * (1 + 1e-9))
            print(f"idd_{name}_ua = {current * 1e6:.4f}")
    except (MeasurementError, SimulationError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
