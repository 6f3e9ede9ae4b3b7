import sys

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Bench, Conditions, SimulationError, frequency

SUPPLIES = (1.08, 1.32)
SETTLED = 25e-6
WINDOW = 5e-6


def main():
    bench = Bench()
    measured = []
    try:
        for vdd in SUPPLIES:
            session = bench.session(f"pushing_{vdd}", Conditions(code=64, range_high=0, vdd=vdd), ["v(clk_out)"])
            try:
                table = session.run_until(SETTLED, 2e-9)
            finally:
                session.close()
            measured.append(frequency(table, SETTLED - WINDOW, SETTLED, vdd / 2).frequency)
            print(f"f_{int(round(vdd * 100))}_hz = {measured[-1]:.6g}")
    except (MeasurementError, SimulationError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 1
    change = abs(measured[1] / measured[0] - 1.0) * 100.0
    print(f"pushing_pct_per_v = {change / (SUPPLIES[1] - SUPPLIES[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
