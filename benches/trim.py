import os
import subprocess
import sys

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Bench, Conditions, SimulationError, error_pct, frequency, in_parallel, run, settled_run
from dilrelax.trimlaw import TrimLaw

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
SETTLE = 10e-6
LOW_WINDOW = 4e-6
HIGH_WINDOW = 1.2e-6
LOW_SETTLED = SETTLE + 2 * LOW_WINDOW
HIGH_SETTLED = SETTLE + 2 * HIGH_WINDOW
STEP = 10e-9

# one code is about 0.47 % near code 64
HALF_CODE = 0.0024


def resistor_table(bench):
    """R_T at code 0 and each bit alone at 27 C, from a DC run of rtrim."""
    codes = [0] + [1 << bit for bit in range(7)]
    lines = ["rtrim bit table"] + bench.includes()
    lines += [f".temp {TRIM_TEMP}", f"vdd vdd 0 {TRIM_VDD}", "vtap tap 0 0.1"]
    for bit in range(7):
        lines.append(f"vtrim{bit} trim{bit} 0 0")
    lines.append("xrtrim vdd 0 vr tap preset " + " ".join(f"trim{bit}" for bit in range(6, -1, -1)) + " rtrim")
    lines += [".control", "set num_threads=1"]
    for code in codes:
        for bit in range(7):
            lines.append(f"alter vtrim{bit} dc = {TRIM_VDD if (code >> bit) & 1 else 0}")
        lines += ["op", f"print 0.1/(-i(vtap)) > code{code}.txt"]
    lines += [".endc", ".end"]
    deck = bench.folder / "rtrim_table.sp"
    deck.write_text("\n".join(lines) + "\n")
    status = subprocess.run(["ngspice", "-b", str(deck)], cwd=bench.folder, capture_output=True, text=True)
    if status.returncode != 0:
        raise SimulationError(f"rtrim table: ngspice failed\n{status.stdout[-2000:]}")

    values = {}
    for code in codes:
        text = (bench.folder / f"code{code}.txt").read_text().split("=")
        if len(text) != 2:
            raise MeasurementError(f"rtrim table: no resistance for code {code}")
        values[code] = float(text[1])
    return TrimLaw.from_bits(values[0], [values[1 << bit] - values[0] for bit in range(7)])


def low_range_trim(bench, law, level):
    """Code 64, then the predicted code and its neighbour towards the target, in one transient."""
    conditions = Conditions(code=64, range_high=0, temp=TRIM_TEMP, vdd=TRIM_VDD)
    session = bench.session("trim_low", conditions, ["v(clk_out)"])
    try:
        table = session.run_until(LOW_SETTLED, STEP)
        before = frequency(table, LOW_SETTLED - 2 * LOW_WINDOW, LOW_SETTLED - LOW_WINDOW, level).frequency
        measured = {64: frequency(table, LOW_SETTLED - LOW_WINDOW, LOW_SETTLED, level).frequency}
        change = 100.0 * (measured[64] / before - 1.0)

        code = 64

        def measure(new):
            nonlocal code, table
            for bit in range(7):
                old_level = TRIM_VDD if (code >> bit) & 1 else 0.0
                new_level = TRIM_VDD if (new >> bit) & 1 else 0.0
                if old_level != new_level:
                    session.set_source(f"vtrim{bit}", old_level, new_level)
            start = session.time + SETTLE
            table = session.run_until(start + LOW_WINDOW, STEP)
            measured[new] = frequency(table, start, start + LOW_WINDOW, level).frequency
            code = new

        # the prediction, corrected once from its own run when it lands more than half a code away
        predicted = law.predict(64, measured[64], 1.0e6)
        for _ in range(2):
            if predicted in measured or not 0 <= predicted <= 127:
                break
            measure(predicted)
            if abs(measured[predicted] / 1.0e6 - 1.0) < HALF_CODE:
                break
            predicted = law.predict(predicted, measured[predicted], 1.0e6)

        # the nearer neighbour; a higher code lowers the frequency
        best = min(measured, key=lambda c: abs(measured[c] - 1.0e6))
        neighbour = best + 1 if measured[best] > 1.0e6 else best - 1
        if neighbour not in measured and 0 <= neighbour <= 127:
            measure(neighbour)
    finally:
        session.close()

    best = min(measured, key=lambda c: abs(measured[c] - 1.0e6))
    return best, measured, change


def settled(code, range_high, temp, vdd, level):
    conditions = Conditions(code=code, range_high=range_high, temp=temp, vdd=vdd)
    stop, window = (HIGH_SETTLED, HIGH_WINDOW) if range_high else (LOW_SETTLED, LOW_WINDOW)
    table, _ = settled_run(f"settled_{'high' if range_high else 'low'}", conditions, stop)
    before = frequency(table, stop - 2 * window, stop - window, level).frequency
    after = frequency(table, stop - window, stop, level).frequency
    return after, 100.0 * (after / before - 1.0)


def main():
    temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
    bench = Bench()
    vdd = float(os.environ.get("SIGNOFF_VDD", bench.vdd_nominal))
    try:
        law = resistor_table(bench)
        code, measured, change = low_range_trim(bench, law, TRIM_VDD / 2)
        print(f"code = {code}")
        print(f"trim_window_change_pct = {change:.4f}")

        if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
            low = measured[code]
            high, change = settled(code, 1, temp, vdd, vdd / 2)
        else:
            # both ranges at the drift condition through in_parallel, side by side while cores are idle
            (high, change), (low, low_change) = in_parallel(
                lambda: settled(code, 1, temp, vdd, vdd / 2), lambda: settled(code, 0, temp, vdd, vdd / 2))
            print(f"low_window_change_pct = {low_change:.4f}")
        print(f"high_window_change_pct = {change:.4f}")
    except (MeasurementError, SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"error_low_pct = {error_pct(low, 0):.4f}")
    print(f"error_high_pct = {error_pct(high, 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
