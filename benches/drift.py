import sys

from benches.trim import TRIM_TEMP, TRIM_VDD, low_range_trim, resistor_table, settled
from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Bench, SimulationError, error_pct, in_parallel, progress, run

# the drift rows' conditions, at the code found at 27 C and 1.2 V on this corner's process and passives
CONDITIONS = [(-40.0, 1.08), (-40.0, 1.32), (125.0, 1.08), (125.0, 1.32)]


def main():
    bench = Bench()
    try:
        law = resistor_table(bench)
        code, measured, offset, _ = low_range_trim(bench, law, TRIM_VDD / 2)
        high, _, _ = settled(code, 1, TRIM_TEMP, TRIM_VDD)
        print(f"code = {code}")
        print(f"error_low_27c_1v2_pct = {error_pct(measured[code], 0):.4f}")
        print(f"error_high_27c_1v2_pct = {error_pct(high, 1):.4f}")
        print(f"offset_27c_1v2_mv = {offset:.4f}")
        for temp, vdd in CONDITIONS:
            progress(f"drift: {temp:g} C, {vdd:g} V")
            (high, _, _), (low, _, offset) = in_parallel(
                lambda: settled(code, 1, temp, vdd), lambda: settled(code, 0, temp, vdd))
            tag = f"{'m' if temp < 0 else ''}{abs(temp):.0f}c_{vdd:.2f}".replace(".", "v")
            print(f"error_low_{tag}_pct = {error_pct(low, 0):.4f}")
            print(f"error_high_{tag}_pct = {error_pct(high, 1):.4f}")
            print(f"offset_{tag}_mv = {offset:.4f}")
    except (MeasurementError, SimulationError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
