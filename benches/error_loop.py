import sys

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Bench, Conditions, SimulationError, run
from dilrelax.stepfit import fit_second_order
from dilrelax.waveform import crossings, read_table

# range, time of the TRIM step, record after it
RUNS = {"low": (0, 12e-6, 12e-6), "high": (1, 12e-6, 10e-6)}
STEP = 10e-9

# one code moves VTH by about 2 mV
NOISE_FLOOR = 0.3e-3

# VTH this close to the clamp or to VDD means the loop has run away
RAIL_MARGIN = 0.2
CLAMP = 0.1


class LoopRanAway(Exception):
    pass


def period_means(time, clock, value, level):
    """VTH averaged over each clock period, which removes the integrator's ripple."""
    rising, _ = crossings(time, clock, level)
    centres, means = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 2:
            continue
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        centres.append(0.5 * (first + last))
    return np.array(centres), np.array(means)


def check_running(time, clock, vth, level, vdd, until):
    """Tells a loop that has run to a rail, or stopped the clock, from one that is still working."""
    late = time >= until - 5e-6
    rising, _ = crossings(time[late], clock[late], level)
    mean = float(np.mean(vth[late]))
    if mean < CLAMP + RAIL_MARGIN or mean > vdd - RAIL_MARGIN or rising.size < 3:
        raise LoopRanAway(f"VTH sits at {mean:.3f} V with {rising.size} clock edges in the 5 us before {until * 1e6:.1f} us")


def step_response(bench, name, range_high, step_at, record):
    saves = ["v(clk_out)", "v(xdut.vth)"]
    session = bench.session(f"loop_{name}", Conditions(code=64, range_high=range_high), saves)
    try:
        table = session.run_until(step_at, STEP)
        data = read_table(table, saves)
        level = bench.vdd_nominal / 2
        check_running(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level, bench.vdd_nominal, step_at)

        # code 64 to 65
        session.set_source("vtrim0", 0.0, bench.vdd_nominal)
        table = session.run_until(step_at + record, STEP)
    finally:
        session.close()
    data = read_table(table, saves)
    check_running(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level, bench.vdd_nominal, step_at + record)
    centres, means = period_means(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level)
    keep = centres > step_at - 5e-6
    return fit_second_order(centres[keep], means[keep], step_at, noise_floor=NOISE_FLOOR,
                            rails=(0.0, bench.vdd_nominal))


def main():
    margins = []
    try:
        for name, (range_high, step_at, record) in RUNS.items():
            try:
                fit = step_response(Bench(), name, range_high, step_at, record)
            except LoopRanAway as error:
                # a loop that runs to a rail has no phase margin left
                print(f"error_loop: {name} range: {error}", file=sys.stderr)
                print(f"phase_margin_{name}_deg = 0")
                margins.append(0.0)
                # the worst of both ranges is already 0, so the other range is not run
                break
            print(f"phase_margin_{name}_deg = {fit.phase_margin_deg:.2f}")
            print(f"zeta_{name} = {fit.zeta:.4f}")
            print(f"vth_step_{name}_mv = {1e3 * (fit.y_final - fit.y0):.3f}")
            margins.append(fit.phase_margin_deg)
    except (MeasurementError, SimulationError) as error:
        print(f"error_loop: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
