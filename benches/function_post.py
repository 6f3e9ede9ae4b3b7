import os
import sys

from dilrelax.waveform import MeasurementError, high_fraction, period_duty, read_table

WINDOWS = {"low": (10.2e-6, 15.2e-6), "high": (10.2e-6, 12.7e-6)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    level = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    duties = []
    try:
        for name, (start, stop) in WINDOWS.items():
            table = read_table(os.path.join(folder, f"{name}.txt"), ["v(clk_out)"])
            time, clock = table["time"], table["v(clk_out)"]
            duty = high_fraction(time, clock, level, start, stop)
            duties.append(duty)
            print(f"duty_{name}_pct = {duty:.4f}")
            stats = period_duty(time, clock, level, start, stop)
            print(f"f_{name}_hz = {stats.frequency:.6g}")
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    # the row holds the duty that lies furthest from 50 %
    worst = max(duties, key=lambda duty: abs(duty - 50.0))
    print(f"duty_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
