import sys
from functools import partial

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import (STEP, WINDOW_PERIODS, Bench, Conditions, SimulationError, in_parallel, progress,
                                 run)
from dilrelax.waveform import crossings, read_table, settle_time, shortest_half

# 10 us supply ramp, EN raised at its end; each power-up record runs past the 50 us limit and ends
# with two windows of whole periods that must agree within 0.1 %
RECORD = 52e-6
CLOSING = {0: WINDOW_PERIODS[0], 1: 2 * WINDOW_PERIODS[1]}
TOLERANCE = 0.01
SETTLED = 0.001
ENABLE_AT = 10e-6

# restarts after the record: EN low, RANGE moved while EN is low, EN high again
DISABLED = 1e-6
RESTART = {0: 12e-6, 1: 5e-6}
RECORDS = {
    "high": (1, [("restart_low", 0)]),
    "low": (0, [("restart_high", 1), ("toggle_high", 1)]),
}


def record(name, range_high, restarts):
    """Power-up, then each restart in turn; returns the table, the bench and each restart's span."""
    bench = Bench()
    vdd = bench.vdd_nominal
    conditions = Conditions(code=64, range_high=range_high, enable_at=ENABLE_AT, ramp=10e-6)
    session = bench.session(f"startup_{name}", conditions, ["v(clk_out)"])
    spans = []
    try:
        progress(f"startup_{name}: power-up record to {RECORD * 1e6:.0f} us")
        session.run_until(RECORD, STEP)
        level = range_high
        for restart, next_range in restarts:
            progress(f"startup_{name}: {restart}, EN low for {DISABLED * 1e6:.0f} us")
            session.set_source("venable", vdd, 0.0)
            session.run_until(session.time + DISABLED / 2, STEP)
            if next_range != level:
                session.set_source("vrange", level * vdd, next_range * vdd)
                level = next_range
            session.run_until(session.time + DISABLED / 2, STEP)
            session.set_source("venable", 0.0, vdd)
            start = session.time + 2e-9
            table = session.run_until(session.time + RESTART[next_range], STEP)
            spans.append((restart, next_range, start, session.time))
        table = session.table
    finally:
        session.close()
    return table, bench, spans


def main():
    try:
        runs = in_parallel(*(partial(record, name, range_high, restarts)
                             for name, (range_high, restarts) in RECORDS.items()))
        final = {}
        edges = {}
        for (name, (range_high, _)), (table, bench, _) in zip(RECORDS.items(), runs):
            data = read_table(table, ["v(clk_out)"])
            rising, falling = crossings(data["time"], data["v(clk_out)"], bench.vdd_nominal / 2)
            edges[name] = (rising, falling)
            count = CLOSING[range_high]
            power_up = rising[rising <= RECORD]
            if power_up.size < 2 * count + 1:
                raise MeasurementError(
                    f"{name}: {power_up.size} rising edges, the two closing windows need {2 * count + 1}")

            # the final frequency counts only if the last two windows of whole periods agree
            period = (power_up[-1] - power_up[-1 - count]) / count
            before = (power_up[-1 - count] - power_up[-1 - 2 * count]) / count
            change = before / period - 1.0
            final[range_high] = period
            print(f"final_{name}_hz = {1.0 / period:.6g}")
            print(f"final_change_{name}_pct = {100.0 * change:.4f}")
            if abs(change) > SETTLED:
                raise MeasurementError(
                    f"{name}: the last two windows differ by {100.0 * change:.3f} %, the record ends unsettled")

            # time counts from the start of the supply ramp
            print(f"shortest_half_{name}_fraction = "
                  f"{shortest_half(rising, falling, ENABLE_AT, RECORD, period):.4f}")
            print(f"settle_{name}_us = {settle_time(power_up, period, TOLERANCE) * 1e6:.3f}")

        # each restart against the final period of its own range
        for (name, _), (_, _, spans) in zip(RECORDS.items(), runs):
            rising, falling = edges[name]
            for restart, range_high, start, stop in spans:
                fraction = shortest_half(rising, falling, start, stop, final[range_high])
                print(f"shortest_half_{restart}_fraction = {fraction:.4f}")
    except (MeasurementError, SimulationError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
