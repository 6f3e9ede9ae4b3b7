import os
import sys

from dilrelax.errors import MeasurementError
from dilrelax.waveform import period_duty, read_table

TARGETS = {"low": 1.0e6, "high": 8.0e6}
WINDOW = {"low": 4e-6, "high": 1.5e-6}


def frequency(folder, name, level, window):
    table = read_table(os.path.join(folder, f"{name}.txt"), ["v(clk_out)"])
    time = table["time"]
    return period_duty(time, table["v(clk_out)"], level, time[-1] - window, time[-1]).frequency


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    covers = []
    try:
        for name, target in TARGETS.items():
            fastest = frequency(folder, f"{name}0", level, WINDOW[name])
            slowest = frequency(folder, f"{name}127", level, WINDOW[name])
            print(f"f_{name}_code0_hz = {fastest:.6g}")
            print(f"f_{name}_code127_hz = {slowest:.6g}")
            # distance of the target inside the span, negative when it lies outside
            cover = 100.0 * min(fastest / target - 1.0, 1.0 - slowest / target)
            print(f"cover_{name}_pct = {cover:.3f}")
            covers.append(cover)
    except MeasurementError as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    print(f"cover_pct = {min(covers):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
