from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dilrelax.errors import MeasurementError


@dataclass(frozen=True)
class PeriodStats:
    period: float
    duty: float
    periods: int
    spread: float

    @property
    def frequency(self):
        return 1.0 / self.period


def _column_key(name):
    return name.replace('"', "").lower()


def _find_column(path, header, name):
    if name in header:
        return header.index(name)
    matches = [index for index, entry in enumerate(header) if _column_key(entry) == _column_key(name)]
    if len(matches) == 1:
        return matches[0]
    raise MeasurementError(f"{path}: no vector {name} in header ({' '.join(header)})")


def read_table(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")

    # header
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    header = numbered[0][1]
    if header[0].lower() != "time":
        raise MeasurementError(f"{path}: first column is {header[0]}, not time (wr_vecnames and wr_singlescale must be set)")
    columns = {name: _find_column(path, header, name) for name in names}
    if len(numbered) == 1:
        raise MeasurementError(f"{path}: header only, no data rows")

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is not terminated, the file is truncated")

    # rows
    rows = []
    line_numbers = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: field is not a number") from None
        line_numbers.append(number)
    data = np.array(rows)

    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasurementError(f"{path}:{line_numbers[bad[0]]}: value is not finite")
    bad = np.flatnonzero(np.diff(data[:, 0]) <= 0.0)
    if bad.size:
        raise MeasurementError(f"{path}:{line_numbers[bad[0] + 1]}: time does not increase")

    table = {"time": data[:, 0]}
    for name, column in columns.items():
        table[name] = data[:, column]
    return table


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-d arrays of equal length")
    if time.size < 2:
        raise MeasurementError("record has fewer than 2 samples")
    return time, value


def _check_window(time, start, stop):
    if stop <= start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"record covers {time[0]:g} to {time[-1]:g} s, window is {start:g} to {stop:g} s"
        )


def _crossing_times(time, value, level, index):
    before = time[index]
    after = time[index + 1]
    return before + (level - value[index]) * (after - before) / (value[index + 1] - value[index])


def crossings(time, value, level):
    time, value = _arrays(time, value)
    above = value > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    return _crossing_times(time, value, level, rising), _crossing_times(time, value, level, falling)


def period_duty(time, value, level, start, stop):
    time, value = _arrays(time, value)
    _check_window(time, start, stop)
    rising, falling = crossings(time, value, level)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise MeasurementError(
            f"{max(rising.size - 1, 0)} whole periods between {start:g} and {stop:g} s, at least 2 are needed"
        )

    periods = np.diff(rising)

    # crossings alternate, so exactly one falling edge lies inside each period
    after = np.searchsorted(falling, rising[:-1], side="right")
    high = falling[after] - rising[:-1]

    return PeriodStats(
        period=float(np.mean(periods)),
        duty=float(np.mean(high / periods)),
        periods=int(periods.size),
        spread=float(np.max(periods) - np.min(periods)),
    )


def high_fraction(time, value, level, start, stop):
    time, value = _arrays(time, value)
    _check_window(time, start, stop)
    rising, falling = crossings(time, value, level)

    # edges inside the window, each setting the state that follows it
    edges = np.concatenate([rising, falling])
    states = np.concatenate([np.ones(rising.size, dtype=bool), np.zeros(falling.size, dtype=bool)])
    inside = (edges >= start) & (edges < stop)
    order = np.argsort(edges[inside])
    edges = edges[inside][order]
    states = states[inside][order]

    initial = np.interp(start, time, value) > level
    bounds = np.concatenate([[start], edges, [stop]])
    high = np.concatenate([[initial], states])
    return 100.0 * float(np.sum(np.diff(bounds)[high])) / (stop - start)


def settle_time(edge_times, final_period, tolerance, settled_periods=3):
    edges = np.asarray(edge_times, dtype=float)
    if final_period <= 0.0 or tolerance <= 0.0:
        raise MeasurementError(f"final period {final_period:g} s and tolerance {tolerance:g} must be positive")
    if edges.size < settled_periods + 2:
        raise MeasurementError(f"{edges.size} edges, at least {settled_periods + 2} are needed")

    periods = np.diff(edges)
    outside = np.flatnonzero(np.abs(periods - final_period) > tolerance * final_period)
    if outside.size == 0:
        return float(edges[0])

    last = outside[-1]
    if last >= periods.size - settled_periods:
        error = periods[last] / final_period - 1.0
        raise MeasurementError(
            f"not settled: period at {edges[last]:g} s is off by {100.0 * error:+.3g} %, "
            f"within the last {settled_periods} periods of the record"
        )
    return float(edges[last + 1])


def shortest_half(rising, falling, start, stop, final_period):
    """Shortest time between successive edges of either kind inside [start, stop], as a fraction of
    half the final period; a clock that overspeeds reads below 1."""
    if final_period <= 0.0:
        raise MeasurementError(f"final period {final_period:g} s must be positive")
    edges = np.sort(np.concatenate([np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges in {start:g} to {stop:g} s, at least 3 are needed")
    return 2.0 * float(np.min(np.diff(edges))) / final_period


def mean_over_periods(time, clock, value, level, start, stop):
    """Mean of value over the whole clock periods (rising edge to rising edge) inside [start, stop]."""
    time, clock = _arrays(time, clock)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasurementError(f"{value.size} values against {time.size} time points")
    _check_window(time, start, stop)
    rising, _ = crossings(time, clock, level)
    edges = rising[(rising >= start) & (rising <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising edges in {start:g} to {stop:g} s, at least 3 are needed")

    first, last = edges[0], edges[-1]
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    samples = np.concatenate(([np.interp(first, time, value)], value[inside], [np.interp(last, time, value)]))
    return float(np.trapezoid(samples, points) / (last - first))


def rising_window(time, clock, level, start, count):
    """The count + 1 rising edges that bound the first count whole periods beginning at or after start."""
    if count < 1:
        raise MeasurementError(f"a window needs at least one period, not {count}")
    rising, _ = crossings(time, clock, level)
    edges = rising[rising >= start]
    if edges.size < count + 1:
        raise MeasurementError(
            f"{max(edges.size - 1, 0)} whole periods after {start:g} s, the window needs {count}")
    return edges[: count + 1]


def period_window(time, clock, level, start, count):
    """Period and duty over exactly count whole periods, the first beginning at or after start."""
    time, clock = _arrays(time, clock)
    edges = rising_window(time, clock, level, start, count)
    _, falling = crossings(time, clock, level)
    periods = np.diff(edges)
    after = np.searchsorted(falling, edges[:-1], side="right")
    if after[-1] >= falling.size or falling[after[-1]] >= edges[-1]:
        raise MeasurementError(f"no falling edge inside the last period before {edges[-1]:g} s")
    high = falling[after] - edges[:-1]
    return PeriodStats(
        period=float(np.mean(periods)),
        duty=float(np.mean(high / periods)),
        periods=int(periods.size),
        spread=float(np.max(periods) - np.min(periods)),
    )


def alternation(periods):
    """Difference of the mean odd and even period over pairs of periods, as a fraction of the mean."""
    periods = np.asarray(periods, dtype=float)
    if periods.size < 2 or periods.size % 2:
        raise MeasurementError(f"alternation needs an even number of periods, got {periods.size}")
    return float(abs(np.mean(periods[0::2]) - np.mean(periods[1::2])) / np.mean(periods))


def pair_means(time, clock, value, level):
    """Value averaged over every two successive clock periods, centred on the middle edge.

    A chopped integrator makes successive periods alternate, and its output alternates with them,
    so only a mean over a pair of periods is free of it."""
    time, clock = _arrays(time, clock)
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasurementError(f"{value.size} values against {time.size} time points")
    rising, _ = crossings(time, clock, level)
    if rising.size < 3:
        raise MeasurementError(f"{rising.size} rising edges, a pair of periods needs 3")
    centres, means = [], []
    for first, middle, last in zip(rising[:-2], rising[1:-1], rising[2:]):
        inside = (time > first) & (time < last)
        points = np.concatenate(([first], time[inside], [last]))
        samples = np.concatenate(([np.interp(first, time, value)], value[inside], [np.interp(last, time, value)]))
        centres.append(middle)
        means.append(np.trapezoid(samples, points) / (last - first))
    return np.array(centres), np.array(means)


def half_means(time, select, value, reference, level):
    """Mean of value less reference over each interval where select is high, one per interval."""
    time, select = _arrays(time, select)
    value = np.asarray(value, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if value.shape != time.shape or reference.shape != time.shape:
        raise MeasurementError("every vector needs the same time points")
    rising, falling = crossings(time, select, level)
    means = []
    for start in rising:
        after = falling[falling > start]
        if after.size == 0:
            break
        stop = after[0]
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        difference = value - reference
        samples = np.concatenate(([np.interp(start, time, difference)], difference[inside],
                                  [np.interp(stop, time, difference)]))
        means.append(np.trapezoid(samples, points) / (stop - start))
    return np.array(means), rising[: len(means)]
