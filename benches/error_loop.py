import sys

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import Bench, Conditions, SimulationError
from dilrelax.stepfit import fit_second_order
from dilrelax.waveform import crossings, read_table

RUNS = {"low": (0, 25e-6, 20e-6, 2e-9), "high": (1, 20e-6, 15e-6, 0.5e-9)}


def period_means(time, clock, value, level):
    """VTH averaged over each clock period, which removes the integrator's ripple."""
    rising, _ = crossings(time, clock, level)
    if rising.size < 10:
        raise MeasurementError(f"{rising.size} clock edges, the oscillator is not running")
    centres, means = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = (time >= first) & (time <= last)
        means.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        centres.append(0.5 * (first + last))
    return np.array(centres), np.array(means)


def step_response(bench, name, range_high, step_at, record, step):
    session = bench.session(f"loop_{name}", Conditions(code=64, range_high=range_high), ["v(clk_out)", "v(xdut.vth)"])
    try:
        session.run_until(step_at, step)
        session.set_source("vtrim0", 0.0, bench.vdd_nominal)
        table = session.run_until(step_at + record, step)
    finally:
        session.close()
    data = read_table(table, ["v(clk_out)", "v(xdut.vth)"])
    level = bench.vdd_nominal / 2
    centres, means = period_means(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level)
    keep = centres > step_at - 5e-6
    return fit_second_order(centres[keep], means[keep], step_at, rails=(0.0, bench.vdd_nominal))


def main():
    bench = Bench()
    margins = []
    try:
        for name, (range_high, step_at, record, step) in RUNS.items():
            fit = step_response(bench, name, range_high, step_at, record, step)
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
    sys.exit(main())
