import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilrelax import MeasurementError, fit_second_order, phase_margin, unit_step
from dilrelax.waveform import pair_means

ROOT = Path(__file__).resolve().parents[1]
STEP_TIME = 20e-6
WN = 2.0 * math.pi * 1e6


def reference_step(t, zeta, wn):
    t = np.maximum(t, 0.0)
    if zeta < 1.0:
        root = math.sqrt(1.0 - zeta * zeta)
        return 1.0 - np.exp(-zeta * wn * t) / root * np.sin(wn * root * t + math.acos(zeta))
    if zeta == 1.0:
        return 1.0 - (1.0 + wn * t) * np.exp(-wn * t)
    slow = wn * (zeta - math.sqrt(zeta * zeta - 1.0))
    fast = wn * (zeta + math.sqrt(zeta * zeta - 1.0))
    return 1.0 - (fast * np.exp(-slow * t) - slow * np.exp(-fast * t)) / (fast - slow)


def reference_phase_margin(zeta, wn=1.0):
    # bisect for |L(jw)| = 1 with L(s) = wn^2 / (s (s + 2 zeta wn))
    def gain(w):
        return abs(wn * wn / (1j * w * (1j * w + 2.0 * zeta * wn)))

    low, high = 1e-6 * wn, 1e6 * wn
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1.0 else (low, middle)
    loop = wn * wn / (1j * low * (1j * low + 2.0 * zeta * wn))
    return 180.0 + math.degrees(np.angle(loop))


def record(response, stop=32e-6, noise=0.0, seed=11):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(4e-9, 16e-9, size=int(2.2 * stop / 10e-9)))
    time = time[time < stop]
    return time, response(time - STEP_TIME) + rng.normal(0.0, noise, size=time.size)


# formulas


@pytest.mark.parametrize("zeta", [0.1, 0.3, 0.5, 0.9, 1.0, 2.0, 10.0])
def test_phase_margin_matches_crossover(zeta):
    assert phase_margin(zeta) == pytest.approx(reference_phase_margin(zeta), abs=1e-6)


def test_phase_margin_textbook_values():
    assert phase_margin(0.5) == pytest.approx(51.83, abs=0.01)
    assert phase_margin(1e-4) == pytest.approx(0.0, abs=0.02)
    assert phase_margin(100.0) == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("zeta", [0.3, 1.0, 2.0])
def test_unit_step_matches_reference(zeta):
    t = np.linspace(-1e-6, 5e-6, 601)
    np.testing.assert_allclose(unit_step(t, zeta, WN), reference_step(t, zeta, WN), atol=1e-12)


def test_unit_step_is_continuous_at_critical_damping():
    t = np.linspace(0.0, 5e-6, 501)
    critical = unit_step(t, 1.0, WN)
    for zeta in (1.0 - 1e-5, 1.0 + 1e-5):
        np.testing.assert_allclose(unit_step(t, zeta, WN), critical, atol=1e-4)


# fits of known responses


@pytest.mark.parametrize("zeta", [0.9, 0.3])
@pytest.mark.parametrize("start, final", [(0.55, 0.63), (0.63, 0.55)])
def test_fit_known_response(zeta, start, final):
    step = final - start
    time, y = record(lambda t: start + step * reference_step(t, zeta, WN), noise=0.004 * abs(step))
    fit = fit_second_order(time, y, STEP_TIME)

    assert fit.zeta == pytest.approx(zeta, rel=0.05)
    assert fit.wn == pytest.approx(WN, rel=0.05)
    assert abs(fit.phase_margin_deg - reference_phase_margin(zeta)) < 2.0
    assert fit.y0 == pytest.approx(start, abs=1e-3)
    assert fit.y_final == pytest.approx(final, abs=1e-3)
    assert fit.step == pytest.approx(step, rel=0.02)
    assert fit.residual < 0.01


def test_fit_overdamped_phase_margin():
    time, y = record(lambda t: 0.5 + 0.1 * reference_step(t, 2.0, WN), noise=4e-4)
    fit = fit_second_order(time, y, STEP_TIME)
    assert fit.zeta > 1.0
    assert abs(fit.phase_margin_deg - reference_phase_margin(2.0)) < 2.0


# fits that must not give a figure


def test_response_to_rail_raises():
    def latch(t):
        return np.clip(0.55 + 0.01 * np.expm1(np.maximum(t, 0.0) / 0.3e-6), 0.0, 1.2)

    time, y = record(latch, noise=2e-4)
    with pytest.raises(MeasurementError, match="rails"):
        fit_second_order(time, y, STEP_TIME, rails=(0.0, 1.2))


@pytest.mark.parametrize(
    "response",
    [
        lambda t: 0.55 + 0.01 * np.expm1(np.maximum(t, 0.0) / 3e-6),
        lambda t: 0.55 + 0.01 * np.exp(np.maximum(t, 0.0) / 3e-6) * np.sin(WN * np.maximum(t, 0.0)),
    ],
    ids=["exponential", "growing ringing"],
)
def test_runaway_raises(response):
    time, y = record(response, noise=2e-4)
    with pytest.raises(MeasurementError, match="not settled"):
        fit_second_order(time, y, STEP_TIME)


def test_node_stuck_at_rail_raises():
    time, y = record(lambda t: np.full_like(t, 1.2), noise=1e-4)
    with pytest.raises(MeasurementError, match="noise floor"):
        fit_second_order(time, y, STEP_TIME)


def test_step_below_noise_floor_raises():
    time, y = record(lambda t: 0.6 + 5e-4 * reference_step(t, 0.7, WN))
    with pytest.raises(MeasurementError, match="noise floor"):
        fit_second_order(time, y, STEP_TIME)
    assert fit_second_order(time, y, STEP_TIME, noise_floor=1e-4).zeta == pytest.approx(0.7, rel=0.01)


def test_ripple_that_is_not_second_order_raises():
    def rippled(t):
        ripple = 0.02 * np.sign(np.sin(2.0 * math.pi * 20e6 * t)) * (t > 0)
        return 0.55 + 0.08 * reference_step(t, 0.7, WN) + ripple

    time, y = record(rippled)
    with pytest.raises(MeasurementError, match="residual"):
        fit_second_order(time, y, STEP_TIME)


def test_short_record_raises():
    time, y = record(lambda t: 0.55 + 0.08 * reference_step(t, 0.3, WN), stop=STEP_TIME + 0.6e-6)
    with pytest.raises(MeasurementError):
        fit_second_order(time, y, STEP_TIME)


def test_slow_response_needs_time_constants():
    time, y = record(lambda t: 0.55 + 0.08 * reference_step(t, 0.9, WN / 8.0), noise=2e-4)
    with pytest.raises(MeasurementError, match="time constants"):
        fit_second_order(time, y, STEP_TIME, min_time_constants=12.0)
    fit_second_order(time, y, STEP_TIME)


def test_record_must_span_the_step():
    time, y = record(lambda t: 0.55 + 0.08 * reference_step(t, 0.7, WN))
    with pytest.raises(MeasurementError, match="span"):
        fit_second_order(time[time > 21e-6], y[time > 21e-6], STEP_TIME)
    with pytest.raises(MeasurementError, match="span"):
        fit_second_order(time, y, 40e-6)


# command line


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "dilrelax", *args], cwd=ROOT, capture_output=True, text=True, timeout=30
    )


def test_cli_stepfit_on_case_file():
    result = run_cli("stepfit", "tests/cases/step.txt", "--node", "v(x.vth)", "--step", "20e-6", "--prefix", "loop")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["loop_zeta"]) == pytest.approx(0.5, rel=0.01)
    assert float(figures["loop_phase_margin_deg"]) == pytest.approx(reference_phase_margin(0.5), abs=0.5)
    assert float(figures["loop_final"]) == pytest.approx(0.62, abs=1e-3)


def test_cli_stepfit_on_clock_exits_1():
    result = run_cli(
        "stepfit", "tests/cases/good.txt", "--node", "v(clk_out)", "--step", "1e-6", "--prefix", "loop"
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("stepfit: ")


# chopped loop: VTH alternates from one clock period to the next


def chopped_record(zeta, alternation, period=125e-9, step_at=2.5e-6, stop=5.5e-6, seed=5):
    rng = np.random.default_rng(seed)
    wn = 2.0 * math.pi * 0.6e6
    time = np.cumsum(rng.uniform(0.5e-9, 2.5e-9, size=int(stop / 1e-9)))
    time = time[time < stop]
    phase = (time / period) % 1.0
    index = np.floor(time / period)
    clock = np.where(phase < 0.5, 1.2, 0.0)
    # a triangle of zero mean inside each period, and a square at half the clock rate
    ripple = 2e-3 * (np.abs(2.0 * phase - 1.0) - 0.5)
    square = alternation * np.where(index % 2 == 0, 1.0, -1.0)
    vth = 0.38 + 0.010 * reference_step(time - step_at, zeta, wn) + ripple + square
    return time, clock, vth, wn


@pytest.mark.parametrize("zeta", [0.4, 0.8])
@pytest.mark.parametrize("alternation", [1e-3, -1e-3])
def test_fit_through_pair_means_ignores_alternation(zeta, alternation):
    time, clock, vth, wn = chopped_record(zeta, alternation)
    centres, means = pair_means(time, clock, vth, 0.6)
    keep = centres > 2.5e-6 - 0.6e-6
    fit = fit_second_order(centres[keep], means[keep], 2.5e-6, noise_floor=1e-3)

    assert abs(fit.phase_margin_deg - reference_phase_margin(zeta)) < 3.0
    assert fit.step == pytest.approx(0.010, rel=0.05)


def test_pair_means_cancel_alternation_and_ripple():
    time, clock, vth, _ = chopped_record(0.8, 1e-3, step_at=10e-6)
    centres, means = pair_means(time, clock, vth, 0.6)
    before = centres < 9e-6
    assert np.max(np.abs(means[before] - 0.38)) < 2e-5
