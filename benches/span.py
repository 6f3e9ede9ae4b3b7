import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import (SETTLE, STEP, TAU, TARGET_HZ, WINDOW_PERIODS, Bench, Conditions, SimulationError,
                                 in_parallel, progress, run)
from dilrelax.waveform import period_window, read_table

RANGES = {"high": 1, "low": 0}
# the frequency at codes 0 and 127, about 1.43 and 0.77 of the code-64 one
SPAN = {0: 1.43, 127: 0.77}


def measure(name, range_high):
    """Codes 0 and 127 in one transient, each settled before its window."""
    bench = Bench()
    level = bench.vdd_nominal / 2
    count = WINDOW_PERIODS[range_high]
    session = bench.session(f"span_{name}", Conditions(code=0, range_high=range_high), ["v(clk_out)"])
    found = {}
    try:
        start = SETTLE[range_high]
        for code in (0, 127):
            if code:
                session.set_code(0, code, bench.vdd_nominal)
                start = session.time + 5 * TAU[range_high]
            progress(f"span: {name} range, code {code}, settling to {start * 1e6:.2f} us")
            session.run_until(start, STEP)
            table = session.run_periods(start, count, level, 1.05 / (SPAN[code] * TARGET_HZ[range_high]))
            data = read_table(table, ["v(clk_out)"])
            found[code] = period_window(data["time"], data["v(clk_out)"], level, start, count).frequency
    finally:
        session.close()
    return found


def main():
    covers = []
    try:
        # both ranges through in_parallel, side by side while cores are idle
        results = in_parallel(*(partial(measure, name, range_high) for name, range_high in RANGES.items()))
        for (name, range_high), found in zip(RANGES.items(), results):
            target = TARGET_HZ[range_high]
            fastest, slowest = found[0], found[127]
            print(f"f_{name}_code0_hz = {fastest:.6g}")
            print(f"f_{name}_code127_hz = {slowest:.6g}")
            # distance of the target inside the span, negative when it lies outside
            cover = 100.0 * min(fastest / target - 1.0, 1.0 - slowest / target)
            print(f"cover_{name}_pct = {cover:.3f}")
            covers.append(cover)
    except (MeasurementError, SimulationError) as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    print(f"cover_pct = {min(covers):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
