import sys

import numpy as np

from dilrelax.errors import MeasurementError
from dilrelax.oscillator import SETTLE, STEP, TAU, Bench, Conditions, SimulationError, progress, run
from dilrelax.stepfit import fit_second_order
from dilrelax.waveform import crossings, pair_means, read_table

# range, time of the TRIM step, record after it (six and twelve loop time constants)
RUNS = {"low": (0, SETTLE[0], 6 * TAU[0]), "high": (1, SETTLE[1], 12 * TAU[1])}

# code 64 to 72, one bit: eight codes move VTH by about 10 mV, well above the pair means' noise
STEP_BIT = 3
NOISE_FLOOR = 1e-3

# VTH this close to the clamp or to VDD means the loop has run away
RAIL_MARGIN = 0.2
CLAMP = 0.1


class LoopRanAway(Exception):
    pass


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
        progress(f"error_loop: {name} range, settling to {step_at * 1e6:.2f} us")
        table = session.run_until(step_at, STEP)
        data = read_table(table, saves)
        level = bench.vdd_nominal / 2
        check_running(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level, bench.vdd_nominal, step_at)

        progress(f"error_loop: {name} range, code 64 to {64 + (1 << STEP_BIT)}, {record * 1e6:.2f} us")
        session.set_source(f"vtrim{STEP_BIT}", 0.0, bench.vdd_nominal)
        table = session.run_until(step_at + record, STEP)
    finally:
        session.close()
    data = read_table(table, saves)
    check_running(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level, bench.vdd_nominal, step_at + record)
    # VTH over pairs of periods, so that the chopper's alternation cancels
    centres, means = pair_means(data["time"], data["v(clk_out)"], data["v(xdut.vth)"], level)
    keep = centres > step_at - 2.5 * TAU[range_high]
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
