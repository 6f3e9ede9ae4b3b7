import os
import sys

from dilrelax.errors import MeasurementError
from dilrelax.waveform import mean_over_periods, read_table

WINDOWS = {"low": (10.2e-6, 15.2e-6), "high": (10.2e-6, 12.7e-6)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    try:
        for name, (start, stop) in WINDOWS.items():
            table = read_table(os.path.join(folder, f"{name}.txt"), ["v(clk_out)", "i(vdd)"])
            # the source current flows out of its positive node, so the supply current is its negative
            current = -mean_over_periods(table["time"], table["v(clk_out)"], table["i(vdd)"], level, start, stop)
            print(f"idd_{name}_ua = {current * 1e6:.4f}")
    except MeasurementError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
