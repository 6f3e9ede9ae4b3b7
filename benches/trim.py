import os
import subprocess
import sys

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import (SETTLE, STEP, TAU, TARGET_HZ, WINDOW_PERIODS, Bench, Conditions, SimulationError,
                                 error_pct, in_parallel, progress, run, windowed_run)
from dilrelax.trimlaw import TrimLaw
from dilrelax.waveform import half_means, period_window, read_table, rising_window

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
TAP_VOLTS = 0.2
# every window after a code change starts 5 tau later
CODE_SETTLE = 5 * TAU[0]
SAVES = ["v(clk_out)", "v(xdut.sna)", "v(xdut.snb)", "v(xdut.tap)", "v(xdut.sensea)", "v(xdut.senseb)"]

# one code is about 0.47 % near code 64
HALF_CODE = 0.0024


def resistor_table(bench):
    """R_T at code 0 and each bit alone at 27 C, from a DC run of rtrim."""
    codes = [0] + [1 << bit for bit in range(7)]
    lines = ["rtrim bit table"] + bench.includes()
    lines += [f".temp {TRIM_TEMP}", f"vdd vdd 0 {TRIM_VDD}", f"vtap tap 0 {TAP_VOLTS}"]
    for bit in range(7):
        lines.append(f"vtrim{bit} trim{bit} 0 0")
    lines.append("xrtrim vdd 0 vr tap preset " + " ".join(f"trim{bit}" for bit in range(6, -1, -1)) + " rtrim")
    lines += [".control", "set num_threads=1"]
    for code in codes:
        for bit in range(7):
            lines.append(f"alter vtrim{bit} dc = {TRIM_VDD if (code >> bit) & 1 else 0}")
        lines += ["op", f"print {TAP_VOLTS}/(-i(vtap)) > code{code}.txt"]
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


def offset_mv(data, start, stop, level):
    """Mean of each sense node less TAP over its own half, over the halves inside one window."""
    halves = []
    for bank in "ab":
        means, starts = half_means(data["time"], data[f"v(xdut.sense{bank})"], data[f"v(xdut.sn{bank})"],
                                   data["v(xdut.tap)"], level)
        halves.append(means[(starts >= start) & (starts < stop)])
    if halves[0].size != halves[1].size or halves[0].size == 0:
        raise MeasurementError(f"{halves[0].size} A halves and {halves[1].size} B halves in the window")
    return 1e3 * float(np.mean(np.concatenate(halves)))


def window(data, start, level):
    stats = period_window(data["time"], data["v(clk_out)"], level, start, WINDOW_PERIODS[0])
    return stats, offset_mv(data, start, start + stats.periods * stats.period, level)


def low_range_trim(bench, law, level):
    """Code 64, then the predicted code and its neighbour towards the target, in one transient."""
    conditions = Conditions(code=64, range_high=0, temp=TRIM_TEMP, vdd=TRIM_VDD)
    session = bench.session("trim_low", conditions, SAVES)
    count = WINDOW_PERIODS[0]
    measured, offsets = {}, {}
    try:
        progress(f"trim: code 64, settling to {SETTLE[0] * 1e6:.1f} us")
        session.run_until(SETTLE[0], STEP)
        table = session.run_periods(SETTLE[0], 2 * count, level, 1.05 / TARGET_HZ[0])
        data = read_table(table, SAVES)
        edges = rising_window(data["time"], data["v(clk_out)"], level, SETTLE[0], 2 * count)
        before, _ = window(data, edges[0], level)
        after, offsets[64] = window(data, edges[count], level)
        measured[64] = after.frequency
        change = 100.0 * (before.period / after.period - 1.0)

        code = 64

        def measure(new):
            nonlocal code
            progress(f"trim: code {new}")
            session.set_code(code, new, TRIM_VDD)
            start = session.time + CODE_SETTLE
            session.run_until(start, STEP)
            table = session.run_periods(start, count, level, 1.05 / TARGET_HZ[0])
            stats, offsets[new] = window(read_table(table, SAVES), start, level)
            measured[new] = stats.frequency
            code = new

        # the prediction, corrected once from its own run when it lands more than half a code away
        predicted = law.predict(64, measured[64], TARGET_HZ[0])
        for _ in range(2):
            if predicted in measured or not 0 <= predicted <= 127:
                break
            measure(predicted)
            if abs(measured[predicted] / TARGET_HZ[0] - 1.0) < HALF_CODE:
                break
            predicted = law.predict(predicted, measured[predicted], TARGET_HZ[0])

        # the nearer neighbour; a higher code lowers the frequency
        best = min(measured, key=lambda c: abs(measured[c] - TARGET_HZ[0]))
        neighbour = best + 1 if measured[best] > TARGET_HZ[0] else best - 1
        if neighbour not in measured and 0 <= neighbour <= 127:
            measure(neighbour)
    finally:
        session.close()

    best = min(measured, key=lambda c: abs(measured[c] - TARGET_HZ[0]))
    return best, measured, offsets[best], change


def settled(code, range_high, temp, vdd):
    """Both windows of a settled run at one condition: frequency, window change and, low range, offset."""
    name = f"settled_{'high' if range_high else 'low'}"
    saves = SAVES if range_high == 0 else ["v(clk_out)"]
    data, (before, after), starts, _ = windowed_run(
        name, Conditions(code=code, range_high=range_high, temp=temp, vdd=vdd), SETTLE[range_high], 2, saves)
    offset = offset_mv(data, starts[1], starts[1] + after.periods * after.period, vdd / 2) if range_high == 0 else None
    return after.frequency, 100.0 * (before.period / after.period - 1.0), offset


def main():
    temp = float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))
    bench = Bench()
    vdd = float(os.environ.get("SIGNOFF_VDD", bench.vdd_nominal))
    try:
        law = resistor_table(bench)
        code, measured, offset, change = low_range_trim(bench, law, TRIM_VDD / 2)
        print(f"code = {code}")
        print(f"trim_window_change_pct = {change:.4f}")

        if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
            low = measured[code]
            high, change, _ = settled(code, 1, temp, vdd)
        else:
            # both ranges at the drift condition through in_parallel, side by side while cores are idle
            (high, change, _), (low, low_change, offset) = in_parallel(
                lambda: settled(code, 1, temp, vdd), lambda: settled(code, 0, temp, vdd))
            print(f"low_window_change_pct = {low_change:.4f}")
        print(f"high_window_change_pct = {change:.4f}")
    except (MeasurementError, SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset:.4f}")
    print(f"error_low_pct = {error_pct(low, 0):.4f}")
    print(f"error_high_pct = {error_pct(high, 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
