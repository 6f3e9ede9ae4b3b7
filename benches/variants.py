import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from dilrelax.errors import MeasurementError
from benches.startup import SETTLED as SETTLED_CHANGE
from benches.startup import TOLERANCE
from dilrelax.oscillator import (ROOT, WINDOW_PERIODS, Conditions, SimulationError, corner_value, frequency,
                                 settled_run)
from dilrelax.waveform import crossings, read_table, settle_time

CORNER = os.environ.get("DILRELAX_CORNER", "tt")
JOBS = int(os.environ.get("DILRELAX_JOBS", "4"))
LATCH = ROOT / "build/netlist/latch.spice"

# settled runs: record length and window per range
SETTLED = {0: (16.2e-6, 6e-6), 1: (13.2e-6, 3e-6)}
STARTUP = {0: 32e-6, 1: 28e-6}


def scaled_resistor(text, name, factor):
    pattern = re.compile(rf"^(X{name} .* l=)([0-9.eE+-]+)(.*)$", re.M)
    match = pattern.search(text)
    if match is None:
        raise SimulationError(f"latch netlist has no resistor {name}")
    return pattern.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.4g}{m.group(3)}", text)


def latch_variant(changes):
    text = LATCH.read_text()
    for name, factor in changes:
        text = scaled_resistor(text, name, factor)
    return {"latch": text}


def settled_frequency(folder, overrides, range_high):
    length, window = SETTLED[range_high]
    conditions = Conditions(code=64, range_high=range_high)
    table, bench = settled_run(f"run_{range_high}", conditions, length, folder=folder, overrides=overrides)
    return frequency(table, length - window, length, bench.vdd_nominal / 2).frequency


def startup_settle(folder, extra, range_high):
    length = STARTUP[range_high]
    count = WINDOW_PERIODS[range_high]
    vdd = corner_value("vdd", 1.2)
    extra = [line.replace("{vdd}", f"{vdd:g}") for line in extra]
    conditions = Conditions(code=64, range_high=range_high, enable_at=10e-6, ramp=10e-6, extra=extra,
                            replace={"venable ": "venable enable vdd 0"})
    table, _ = settled_run(f"start_{range_high}", conditions, length, folder=folder)
    data = read_table(table, ["v(clk_out)"])
    rising, _ = crossings(data["time"], data["v(clk_out)"], vdd / 2)

    # the same settled-record rule as the startup bench, two closing windows of whole periods
    if rising.size < 2 * count + 1:
        raise MeasurementError(f"{rising.size} rising edges, the two closing windows need {2 * count + 1}")
    period = (rising[-1] - rising[-1 - count]) / count
    before = (rising[-1 - count] - rising[-1 - 2 * count]) / count
    if abs(before / period - 1.0) > SETTLED_CHANGE:
        raise MeasurementError(f"the last two windows differ by {100.0 * (before / period - 1.0):.3f} %")
    return settle_time(rising, period, TOLERANCE), 1.0 / period


def run(job):
    name, kind, argument, range_high = job
    folder = ROOT / "build/variants" / CORNER / f"{name}_{'high' if range_high else 'low'}"
    try:
        if kind == "settled":
            return job, f"f = {settled_frequency(folder, argument, range_high):.7g} Hz"
        settle, final = startup_settle(folder, argument, range_high)
        return job, f"settled within 1 % at {settle * 1e6:.2f} us, final {final:.7g} Hz"
    except (MeasurementError, SimulationError) as error:
        return job, f"failed: {error}"


def groups():
    return {
        "deadtime": [
            ("nominal", "settled", {}),
            ("dead_time_halved", "settled", latch_variant([("RDEAD", 0.5)])),
            ("dead_time_doubled", "settled", latch_variant([("RDEAD", 2.0)])),
        ],
        "reset-delay": [
            ("nominal", "settled", {}),
            ("reset_late", "settled", latch_variant([("RLATEA", 2.7), ("RLATEB", 2.7)])),
            ("reset_early", "settled", latch_variant([("RLATEA", 0.05), ("RLATEB", 0.05)])),
        ],
        "startup-extra": [
            ("en_tied", "startup", []),
            ("en_tied_vth_low", "startup", [".ic v(xdut.vth)=0"]),
            ("en_tied_vth_high", "startup", [".ic v(xdut.vth)={vdd}"]),
        ],
    }


def main():
    group = sys.argv[1] if len(sys.argv) > 1 else ""
    names = ("deadtime", "reset-delay", "startup-extra")
    if group not in names:
        print(f"usage: python3 -m benches.variants {'|'.join(names)}", file=sys.stderr)
        return 2
    jobs = [(name, kind, argument, range_high) for name, kind, argument in groups()[group] for range_high in (0, 1)]
    failed = 0
    with ThreadPoolExecutor(JOBS) as pool:
        for (name, _, _, range_high), result in pool.map(run, jobs):
            print(f"{CORNER} {name} {'high' if range_high else 'low'}: {result}")
            failed += result.startswith("failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
