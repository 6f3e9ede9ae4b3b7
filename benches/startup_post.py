import os
import sys

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.waveform import crossings, read_table, settle_time

FINAL_WINDOW = 5e-6
TOLERANCE = 0.01


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    try:
        for name in ("low", "high"):
            table = read_table(os.path.join(folder, f"{name}.txt"), ["v(clk_out)"])
            time = table["time"]
            rising, _ = crossings(time, table["v(clk_out)"], level)
            final = rising[rising >= time[-1] - FINAL_WINDOW]
            if final.size < 3:
                raise MeasurementError(f"{name}: {final.size} edges in the last {FINAL_WINDOW:g} s")
            final_period = float(np.mean(np.diff(final)))
            settle = settle_time(rising, final_period, TOLERANCE)
            print(f"final_{name}_hz = {1.0 / final_period:.6g}")
            print(f"settle_{name}_us = {settle * 1e6:.3f}")
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
