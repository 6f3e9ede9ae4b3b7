import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from dilrelax.errors import MeasurementError
from benches.startup import SETTLED as SETTLED_CHANGE
from benches.startup import TOLERANCE
from dilrelax.oscillator import (ROOT, SETTLE, WINDOW_PERIODS, Conditions, SimulationError,
                                 corner_value, settled_run, windowed_run)
from dilrelax.waveform import crossings, read_table, settle_time, shortest_half

CORNER = os.environ.get("DILRELAX_CORNER", "tt")
JOBS = int(os.environ.get("DILRELAX_JOBS", "4"))
LATCH = ROOT / "build/netlist/latch.spice"
COMP = ROOT / "build/netlist/comp.spice"

# EN-tied records run past the 50 us limit, as the startup bench's do
STARTUP = {0: 52e-6, 1: 52e-6}
RAMP = 10e-6
# heated-block runs start from 27 C at every corner, hot corners included: the blocks named are raised to
# HOT through each device's trise while the rest stay at BASE
BASE = 27.0
HOT = 125.0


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


def comparator_offset(volts):
    """Both comparators with an input offset: the VTH-side input device sees VTH plus volts, so the
    comparator trips when its bank is that much above VTH. Only this run's copy of the netlist has it."""
    text = COMP.read_text()
    pattern = re.compile(r"^(XMIM \S+) INM (.*)$", re.M)
    if len(pattern.findall(text)) != 1:
        raise SimulationError("comparator netlist has no single XMIM device on INM")
    text = pattern.sub(rf"\1 inmShifted \2\nvoffset inmShifted INM {volts:g}", text)
    return {"comp": text}


def heated(cells):
    """Netlist copies in which every transistor and resistor of the cells runs at HOT."""
    rise = HOT - BASE
    pattern = re.compile(r"^(X.*\b(?:sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|rhigh)\b.*)$", re.M)
    overrides = {}
    for cell in cells:
        text, count = pattern.subn(rf"\1 trise={rise:g}", (ROOT / f"build/netlist/{cell}.spice").read_text())
        if count == 0:
            raise SimulationError(f"{cell} has no device to heat")
        overrides[cell] = text
    return overrides


def settled_frequency(folder, argument, range_high):
    overrides, temp = argument
    conditions = Conditions(code=64, range_high=range_high, temp=temp)
    _, stats, _, _ = windowed_run(f"run_{range_high}", conditions, SETTLE[range_high], folder=folder,
                                  overrides=overrides)
    return stats[0].frequency


def startup_settle(folder, argument, range_high):
    extra, overrides = argument
    length = STARTUP[range_high]
    count = WINDOW_PERIODS[range_high]
    vdd = corner_value("vdd", 1.2)
    extra = [line.replace("{vdd}", f"{vdd:g}") for line in extra]
    conditions = Conditions(code=64, range_high=range_high, enable_at=RAMP, ramp=RAMP, extra=extra,
                            replace={"venable ": "venable enable vdd 0"})
    table, _ = settled_run(f"start_{range_high}", conditions, length, folder=folder, overrides=overrides)
    data = read_table(table, ["v(clk_out)"])
    rising, falling = crossings(data["time"], data["v(clk_out)"], vdd / 2)

    # the same settled-record rule as the startup bench, two closing windows of whole periods
    if rising.size < 2 * count + 1:
        raise MeasurementError(f"{rising.size} rising edges, the two closing windows need {2 * count + 1}")
    period = (rising[-1] - rising[-1 - count]) / count
    before = (rising[-1 - count] - rising[-1 - 2 * count]) / count
    if abs(before / period - 1.0) > SETTLED_CHANGE:
        raise MeasurementError(f"the last two windows differ by {100.0 * (before / period - 1.0):.3f} %")
    # with EN tied the clock may run while VDD still ramps, so the shortest half is given during the
    # ramp, where there may be too few edges for one, and after it
    edges = np.concatenate([rising, falling])
    during = (shortest_half(rising, falling, 0.0, RAMP, period)
              if np.count_nonzero(edges <= RAMP) >= 3 else None)
    return settle_time(rising, period, TOLERANCE), 1.0 / period, (during, shortest_half(rising, falling, RAMP, length, period))


def run(job):
    name, kind, argument, range_high = job
    folder = ROOT / "build/variants" / CORNER / f"{name}_{'high' if range_high else 'low'}"
    try:
        if kind == "settled":
            return job, f"f = {settled_frequency(folder, argument, range_high):.7g} Hz"
        settle, final, shortest = startup_settle(folder, argument, range_high)
        during = "no clock" if shortest[0] is None else f"{shortest[0]:.3f} of final"
        return job, (f"settled within 1 % at {settle * 1e6:.2f} us, final {final:.7g} Hz, shortest half "
                     f"{during} during the supply ramp and {shortest[1]:.3f} after it")
    except (MeasurementError, SimulationError) as error:
        return job, f"failed: {error}"


def groups(group):
    """The runs of one group, each a name, a kind and its argument; only that group's netlist copies are made."""
    builders = {
        "deadtime": lambda: [
            ("nominal", "settled", ({}, None)),
            ("dead_time_halved", "settled", (latch_variant([("RDEAD", 0.5)]), None)),
            ("dead_time_doubled", "settled", (latch_variant([("RDEAD", 2.0)]), None)),
        ],
        "reset-delay": lambda: [
            ("nominal", "settled", ({}, None)),
            ("reset_late", "settled", (latch_variant([("RLATEA", 2.7), ("RLATEB", 2.7)]), None)),
            ("reset_early", "settled", (latch_variant([("RLATEA", 0.05), ("RLATEB", 0.05)]), None)),
        ],
        "heat": lambda: [
            ("nominal", "settled", ({}, BASE)),
            ("all_hot", "settled", ({}, HOT)),
            # the integrator's tails and second stage take their currents from iref and bias, so the
            # three are heated together
            ("integ_iref_bias_hot", "settled", (heated(["integ", "iref", "bias"]), BASE)),
            ("rtrim_hot", "settled", (heated(["rtrim"]), BASE)),
            ("capbank_hot", "settled", (heated(["capbank"]), BASE)),
            ("comp_hot", "settled", (heated(["comp"]), BASE)),
            ("latch_hot", "settled", (heated(["latch"]), BASE)),
        ],
        "startup-extra": lambda: [
            ("en_tied_vth_low", "startup", ([".ic v(xdut.vth)=0"], {})),
            ("en_tied_vth_high", "startup", ([".ic v(xdut.vth)={vdd}"], {})),
            ("en_tied_vth_low_offset_plus", "startup", ([".ic v(xdut.vth)=0"], comparator_offset(0.01))),
            ("en_tied_vth_low_offset_minus", "startup", ([".ic v(xdut.vth)=0"], comparator_offset(-0.01))),
        ],
    }
    return builders[group]()


def main():
    group = sys.argv[1] if len(sys.argv) > 1 else ""
    names = ("deadtime", "reset-delay", "heat", "startup-extra")
    if group not in names:
        print(f"usage: python3 -m benches.variants {'|'.join(names)}", file=sys.stderr)
        return 2
    jobs = [(name, kind, argument, range_high) for name, kind, argument in groups(group) for range_high in (0, 1)]
    failed = 0
    with ThreadPoolExecutor(JOBS) as pool:
        for future in as_completed([pool.submit(run, job) for job in jobs]):
            (name, _, _, range_high), result = future.result()
            print(f"{CORNER} {name} {'high' if range_high else 'low'}: {result}", flush=True)
            failed += result.startswith("failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
