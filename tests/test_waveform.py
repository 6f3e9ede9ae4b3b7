import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilrelax import MeasurementError, crossings, high_fraction, period_duty, read_table, settle_time
from dilrelax.waveform import alternation, half_means, period_window, shortest_half

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.2
LEVEL = 0.6


def pulse_train(rising, falling, edge, stop, rng):
    corners = []
    levels = []
    for rise, fall in zip(rising, falling):
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, SUPPLY, SUPPLY, 0.0]
    corners = np.array(corners)

    # uneven steps plus every corner of the piecewise-linear wave
    steps = rng.uniform(0.3, 1.7, size=4000) * stop / 2000
    grid = np.cumsum(steps)
    time = np.unique(np.concatenate([[0.0], grid[grid < stop], corners[(corners > 0) & (corners < stop)], [stop]]))
    return time, np.interp(time, corners, levels)


def square(period, duty, phase, count, rng, edge_fraction=0.01):
    rising = phase + period * np.arange(-1, count + 1)
    falling = rising + duty * period
    return pulse_train(rising, falling, edge_fraction * period, count * period, rng)


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "dilrelax", *args], cwd=ROOT, capture_output=True, text=True, timeout=30
    )


def parse_figures(stdout):
    return {name: float(number) for name, number in (line.split(" = ") for line in stdout.splitlines())}


# crossings


def test_crossings_interpolate_between_samples():
    rising, falling = crossings([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 1.0, 0.0, 0.8], 0.5)
    np.testing.assert_allclose(rising, [0.5, 3.625])
    np.testing.assert_allclose(falling, [2.5])


# period and duty


@pytest.mark.parametrize("period, duty", [(1e-6, 0.3), (125e-9, 0.5), (1e-6, 0.7)])
def test_period_duty_of_square_wave(period, duty):
    time, value = square(period, duty, 0.17 * period, 14, np.random.default_rng(1))
    stats = period_duty(time, value, LEVEL, 3.3 * period, 11.7 * period)

    assert abs(stats.period / period - 1.0) < 1e-4
    assert abs(stats.frequency * period - 1.0) < 1e-4
    assert abs(stats.duty - duty) < 1e-4
    assert stats.periods == 7
    assert stats.spread < 1e-6 * period


def test_first_edge_rising_or_falling():
    period = 1e-6
    time, value = square(period, 0.3, 0.17 * period, 14, np.random.default_rng(2))
    rising, falling = crossings(time, value, LEVEL)

    starts = {"rising": rising[3] - 0.05 * period, "falling": falling[3] - 0.05 * period}
    results = {}
    for first, start in starts.items():
        rising_first = rising[rising >= start][0] < falling[falling >= start][0]
        assert rising_first == (first == "rising")
        results[first] = period_duty(time, value, LEVEL, start, start + 6.9 * period)

    assert results["rising"].periods == results["falling"].periods == 6
    assert results["rising"].period == pytest.approx(results["falling"].period, rel=1e-9)
    assert results["rising"].duty == pytest.approx(results["falling"].duty, abs=1e-9)
    assert results["rising"].duty == pytest.approx(0.3, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_of_unequal_periods(order):
    periods = np.array([1.00, 1.03, 0.96, 1.01, 0.99])[::order] * 1e-6
    rising = 0.2e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    falling = rising + 0.5e-6
    time, value = pulse_train(rising, falling, 10e-9, rising[-1] + 0.7e-6, np.random.default_rng(3))
    stats = period_duty(time, value, LEVEL, 0.1e-6, rising[-1] + 0.1e-6)

    assert stats.periods == 5
    assert stats.spread == pytest.approx(0.07e-6, rel=1e-6)
    assert stats.period == pytest.approx(np.mean(periods), rel=1e-6)


def test_period_window_beyond_record_raises():
    time, value = square(1e-6, 0.5, 0.1e-6, 10, np.random.default_rng(4))
    with pytest.raises(MeasurementError, match="record covers"):
        period_duty(time, value, LEVEL, 5e-6, 12e-6)


def test_period_needs_two_whole_periods():
    time, value = square(1e-6, 0.5, 0.1e-6, 10, np.random.default_rng(5))
    with pytest.raises(MeasurementError, match="whole periods"):
        period_duty(time, value, LEVEL, 2.0e-6, 3.9e-6)
    with pytest.raises(MeasurementError, match="whole periods"):
        period_duty(time, np.full_like(time, SUPPLY), LEVEL, 2.0e-6, 8e-6)


# high fraction


def test_high_fraction_of_whole_periods():
    period = 1e-6
    time, value = square(period, 0.3, 0.17 * period, 14, np.random.default_rng(6))
    start = 2.61 * period
    assert high_fraction(time, value, LEVEL, start, start + 9 * period) == pytest.approx(30.0, abs=1e-6)


def test_high_fraction_of_part_period():
    period = 1e-6
    time, value = square(period, 0.3, 0.17 * period, 14, np.random.default_rng(7))
    rise = 4.17 * period
    assert high_fraction(time, value, LEVEL, rise + 0.05 * period, rise + 0.45 * period) == pytest.approx(62.5, abs=1e-6)
    assert high_fraction(time, value, LEVEL, rise - 0.35 * period, rise + 0.05 * period) == pytest.approx(12.5, abs=1e-6)


def test_stopped_clock_reads_exactly_0_or_100():
    time = np.linspace(0.0, 10e-6, 101)
    assert high_fraction(time, np.full_like(time, SUPPLY), LEVEL, 2e-6, 8e-6) == 100.0
    assert high_fraction(time, np.zeros_like(time), LEVEL, 2e-6, 8e-6) == 0.0


def test_high_fraction_window_beyond_record_raises():
    time = np.linspace(1e-6, 10e-6, 101)
    with pytest.raises(MeasurementError):
        high_fraction(time, np.zeros_like(time), LEVEL, 0.5e-6, 8e-6)
    with pytest.raises(MeasurementError):
        high_fraction(time, np.zeros_like(time), LEVEL, 2e-6, 11e-6)


# settle time


def ramp_edges(final, excess, time_constant, stop):
    edges = [0.3e-6]
    while edges[-1] < stop:
        edges.append(edges[-1] + final * (1.0 + excess * math.exp(-edges[-1] / time_constant)))
    return np.array(edges)


@pytest.mark.parametrize("excess", [0.1, -0.1])
def test_settle_time_of_frequency_ramp(excess):
    final = 1e-6
    time_constant = 5e-6
    edges = ramp_edges(final, excess, time_constant, 60e-6)

    # the period that begins at t is off by 0.1 exp(-t / tau), which reaches 1 % at tau ln 10
    crossing = time_constant * math.log(10.0)
    expected = edges[edges >= crossing][0]

    assert settle_time(edges, final, 0.01) == expected
    assert crossing <= settle_time(edges, final, 0.01) < crossing + 1.2 * final


def test_settle_time_after_late_glitch():
    edges = 1e-6 * np.arange(40, dtype=float)
    edges[25:] += 0.05e-6
    assert settle_time(edges, 1e-6, 0.01) == edges[25]


def test_unsettled_record_raises():
    edges = ramp_edges(1e-6, 0.1, 5e-6, 9e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        settle_time(edges, 1e-6, 0.01)


def test_settle_time_needs_edges():
    with pytest.raises(MeasurementError, match="edges"):
        settle_time([1e-6, 2e-6, 3e-6], 1e-6, 0.01)


# wrdata files


def test_read_good_file():
    table = read_table(CASES / "good.txt", ["v(clk_out)", 'v("trim[6]")'])
    assert sorted(table) == sorted(["time", "v(clk_out)", 'v("trim[6]")'])
    assert table["time"].size == table["v(clk_out)"].size == 55
    assert table["time"][0] == 0.0 and table["time"][-1] == pytest.approx(6e-6)
    assert np.all(table['v("trim[6]")'] == SUPPLY)

    stats = period_duty(table["time"], table["v(clk_out)"], LEVEL, 1.1e-6, 5.9e-6)
    assert stats.period == pytest.approx(1e-6, rel=1e-6)
    assert stats.duty == pytest.approx(0.4, abs=1e-6)


def test_name_without_quotes_finds_quoted_header():
    table = read_table(CASES / "good.txt", ["v(trim[6])"])
    assert np.all(table["v(trim[6])"] == SUPPLY)


@pytest.mark.parametrize(
    "name, message",
    [("truncated.txt", "truncated"), ("garbled.txt", "not a number"), ("header_only.txt", "header only")],
)
def test_bad_case_files_raise(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(CASES / name, ["v(clk_out)"])


def test_missing_file_and_name_raise(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["v(clk_out)"])
    with pytest.raises(MeasurementError, match="no vector"):
        read_table(CASES / "good.txt", ["v(clk_in)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("  \n\n", "empty"),
        (" 0.0 1.0\n 1.0 2.0\n", "not time"),
        (" time v(a)\n 0.0 1.0\n 1.0\n 2.0 1.0\n", "fields"),
        (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "not finite"),
        (" time v(a)\n 0.0 1.0\n 1.0 1.0\n 1.0 1.0\n", "does not increase"),
        (" time v(a)\n 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n", "does not increase"),
    ],
)
def test_malformed_tables_raise(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_table(path, ["v(a)"])


def same_record(text, reference):
    lines = text.split("\n")
    expected = reference.split("\n")
    if len(lines) != len(expected):
        return False
    for line, other in zip(lines, expected):
        fields = line.split()
        if len(fields) != len(other.split()):
            return False
        for field, want in zip(fields, other.split()):
            if field != want and not math.isclose(float(field), float(want), rel_tol=1e-7):
                return False
    return True


def test_case_files_match_their_script(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)

    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["garbled.txt", "good.txt", "header_only.txt", "step.txt", "truncated.txt"]
    for name in written:
        assert same_record((tmp_path / name).read_text(), (CASES / name).read_text()), name


# command line


def test_cli_period_on_good_file():
    result = run_cli(
        "period", str(CASES / "good.txt"), "--node", "v(clk_out)", "--level", "0.6",
        "--start", "1.1e-6", "--stop", "5.9e-6", "--prefix", "f_low",
    )
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["f_low_hz"] == pytest.approx(1e6, rel=1e-5)
    assert figures["f_low_duty_pct"] == pytest.approx(40.0, abs=1e-3)
    assert figures["f_low_periods"] == 4


def test_cli_fraction_of_stopped_node():
    result = run_cli(
        "fraction", str(CASES / "good.txt"), "--node", 'v("trim[6]")', "--level", "0.6",
        "--start", "1e-6", "--stop", "5e-6", "--prefix", "trim",
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout == "trim_high_pct = 100\n"


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "header_only.txt"])
def test_cli_on_bad_file_exits_1_without_figures(name):
    result = run_cli(
        "period", str(CASES / name), "--node", "v(clk_out)", "--level", "0.6",
        "--start", "1.1e-6", "--stop", "5.9e-6", "--prefix", "f_low",
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert name in result.stderr


def test_cli_window_beyond_record_exits_1():
    result = run_cli(
        "fraction", str(CASES / "good.txt"), "--node", "v(clk_out)", "--level", "0.6",
        "--start", "1e-6", "--stop", "8e-6", "--prefix", "duty",
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "record covers" in result.stderr


def test_cli_settle_on_steady_clock():
    result = run_cli(
        "settle", str(CASES / "good.txt"), "--node", "v(clk_out)", "--level", "0.6",
        "--final-period", "1e-6", "--prefix", "startup",
    )
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["startup_settle_s"] == pytest.approx(0.25e-6, rel=1e-6)


def test_cli_settle_against_wrong_period_exits_1():
    result = run_cli(
        "settle", str(CASES / "good.txt"), "--node", "v(clk_out)", "--level", "0.6",
        "--final-period", "0.9e-6", "--prefix", "startup",
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not settled" in result.stderr


def test_mean_over_periods_takes_whole_periods_only():
    from dilrelax.waveform import mean_over_periods

    period = 1e-6
    time = np.linspace(0.0, 10.3e-6, 20601)
    clock = np.where((time % period) < 0.3 * period, 1.2, 0.0)
    # a current that is 10 uA while the clock is high and 2 uA while it is low
    current = np.where(clock > 0.6, 10e-6, 2e-6)
    mean = mean_over_periods(time, clock, current, 0.6, 2e-6, 10.3e-6)
    assert mean == pytest.approx(0.3 * 10e-6 + 0.7 * 2e-6, rel=2e-3)


def test_mean_over_periods_needs_edges():
    from dilrelax.waveform import mean_over_periods

    time = np.linspace(0.0, 5e-6, 1001)
    with pytest.raises(MeasurementError):
        mean_over_periods(time, np.zeros_like(time), np.ones_like(time), 0.6, 1e-6, 5e-6)


# windows of whole periods


def alternating_clock(short, long, count, rng):
    periods = np.array([short if index % 2 else long for index in range(count)])
    rising = np.concatenate([[0.3e-6], 0.3e-6 + np.cumsum(periods)])
    falling = rising[:-1] + 0.5 * periods
    return rising, periods, pulse_train(rising[:-1], falling, 1e-9, rising[-1] + 0.2e-6, rng)


def test_period_window_takes_exactly_the_periods_asked():
    rising, periods, (time, value) = alternating_clock(0.99e-6, 1.01e-6, 14, np.random.default_rng(3))
    stats = period_window(time, value, LEVEL, rising[2] - 0.1e-6, 6)
    assert stats.periods == 6
    assert stats.period == pytest.approx(np.mean(periods[2:8]), rel=1e-6)
    assert stats.duty == pytest.approx(0.5, abs=1e-3)


def test_period_window_without_enough_periods_raises():
    rising, _, (time, value) = alternating_clock(0.99e-6, 1.01e-6, 8, np.random.default_rng(3))
    with pytest.raises(MeasurementError, match="window needs 6"):
        period_window(time, value, LEVEL, rising[4] - 0.1e-6, 6)


@pytest.mark.parametrize("short, long", [(0.997e-6, 1.003e-6), (1.003e-6, 0.997e-6)])
def test_alternation_of_long_and_short_periods(short, long):
    _, periods, _ = alternating_clock(short, long, 6, np.random.default_rng(4))
    assert alternation(periods) == pytest.approx(0.006, rel=1e-6)


def test_alternation_needs_pairs():
    with pytest.raises(MeasurementError, match="even number"):
        alternation([1e-6, 1e-6, 1e-6])


def test_half_means_of_known_ramp():
    # a sawtooth from 0 to 0.4 V in each high half of select, against a 0.2 V reference, has mean zero
    time = np.linspace(0.0, 4e-6, 40001)
    phase = (time / 1e-6) % 1.0
    select = np.where(phase < 0.5, 1.2, 0.0)
    ramp = np.where(phase < 0.5, 0.8 * phase, 0.0) + 0.003
    means, starts = half_means(time, select, ramp, np.full(time.size, 0.2), LEVEL)
    assert means.size == 3
    np.testing.assert_allclose(means, 0.003, atol=1e-4)
    np.testing.assert_allclose(starts, [1e-6, 2e-6, 3e-6], atol=1e-9)


def test_shortest_half_finds_a_short_half_in_either_edge_order():
    period = 1e-6
    rising = np.array([0.0, 1.0, 2.0, 3.0]) * period
    falling = rising + 0.5 * period
    falling[1] = rising[1] + 0.2 * period
    assert math.isclose(shortest_half(rising, falling, 0.0, 4e-6, period), 0.4, rel_tol=1e-9)
    assert math.isclose(shortest_half(falling, rising, 0.0, 4e-6, period), 0.4, rel_tol=1e-9)

    # a short low half reads the same as a short high half
    falling = rising + 0.5 * period
    rising[2] = falling[1] + 0.3 * period
    assert math.isclose(shortest_half(rising, falling, 0.0, 4e-6, period), 0.6, rel_tol=1e-9)


def test_shortest_half_counts_only_its_window_and_final_period():
    period = 1e-6
    rising = np.array([0.0, 0.1, 1.0, 2.0, 3.0]) * period
    falling = np.array([0.05, 0.5, 1.5, 2.5, 3.5]) * period
    assert math.isclose(shortest_half(rising, falling, 0.4e-6, 4e-6, period), 1.0, rel_tol=1e-9)
    assert math.isclose(shortest_half(rising, falling, 0.4e-6, 4e-6, 2 * period), 0.5, rel_tol=1e-9)


def test_shortest_half_fails_without_edges_or_period():
    with pytest.raises(MeasurementError):
        shortest_half(np.array([1e-6]), np.array([1.5e-6]), 0.0, 4e-6, 1e-6)
    with pytest.raises(MeasurementError):
        shortest_half(np.array([0.0, 1e-6]), np.array([0.5e-6, 1.5e-6]), 0.0, 4e-6, 0.0)
