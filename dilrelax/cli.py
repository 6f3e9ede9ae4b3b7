import argparse
import sys

from dilrelax.errors import MeasurementError
from dilrelax.stepfit import fit_second_order
from dilrelax.waveform import crossings, high_fraction, period_duty, read_table, settle_time


def _load(args):
    table = read_table(args.file, [args.node])
    return table["time"], table[args.node]


def _period(args):
    time, value = _load(args)
    stats = period_duty(time, value, args.level, args.start, args.stop)
    return [
        ("hz", stats.frequency),
        ("period_s", stats.period),
        ("duty_pct", 100.0 * stats.duty),
        ("periods", stats.periods),
        ("spread_s", stats.spread),
    ]


def _fraction(args):
    time, value = _load(args)
    return [("high_pct", high_fraction(time, value, args.level, args.start, args.stop))]


def _settle(args):
    time, value = _load(args)
    rising, _ = crossings(time, value, args.level)
    return [("settle_s", settle_time(rising, args.final_period, args.tolerance))]


def _stepfit(args):
    time, value = _load(args)
    fit = fit_second_order(
        time,
        value,
        args.step,
        noise_floor=args.noise_floor,
        max_residual=args.max_residual,
        rails=args.rails,
    )
    return [
        ("phase_margin_deg", fit.phase_margin_deg),
        ("zeta", fit.zeta),
        ("wn_rad_s", fit.wn),
        ("initial", fit.y0),
        ("final", fit.y_final),
        ("residual_pct", 100.0 * fit.residual),
    ]


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m dilrelax", description="Measure an ngspice wrdata record.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, handler, summary):
        sub = commands.add_parser(name, help=summary)
        sub.add_argument("file", help="wrdata file written with wr_singlescale and wr_vecnames")
        sub.add_argument("--node", required=True, help="vector name as written in the header, e.g. v(clk_out)")
        sub.add_argument("--prefix", required=True, help="prefix of the printed result names")
        sub.set_defaults(handler=handler)
        return sub

    for name, handler, summary in [
        ("period", _period, "mean period, frequency and duty over whole periods"),
        ("fraction", _fraction, "percentage of the window during which the node is high"),
    ]:
        sub = command(name, handler, summary)
        sub.add_argument("--level", type=float, required=True, help="threshold in the node's unit")
        sub.add_argument("--start", type=float, required=True, help="window start in s")
        sub.add_argument("--stop", type=float, required=True, help="window stop in s")

    sub = command("settle", _settle, "time after which every period is within tolerance of the final period")
    sub.add_argument("--level", type=float, required=True, help="threshold in the node's unit")
    sub.add_argument("--final-period", type=float, required=True, help="period of the settled run in s")
    sub.add_argument("--tolerance", type=float, default=0.01, help="relative tolerance (default 0.01)")

    sub = command("stepfit", _stepfit, "second-order fit of a step response and its phase margin")
    sub.add_argument("--step", type=float, required=True, help="time of the step in s")
    sub.add_argument("--noise-floor", type=float, default=1e-3, help="smallest meaningful step (default 1e-3)")
    sub.add_argument("--max-residual", type=float, default=0.1, help="largest rms residual as a fraction of the step (default 0.1)")
    sub.add_argument("--rails", type=float, nargs=2, metavar=("LOW", "HIGH"), help="supply rails the response must stay clear of")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)

    # all figures are computed before printing to avoid a partial list when a later check fails
    try:
        results = args.handler(args)
    except MeasurementError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1

    for name, number in results:
        text = str(number) if isinstance(number, int) else f"{number:.6g}"
        print(f"{args.prefix}_{name} = {text}")
    return 0
