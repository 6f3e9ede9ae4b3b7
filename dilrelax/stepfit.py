import math
from dataclasses import dataclass

import numpy as np

from dilrelax.errors import MeasurementError

FIT_POINTS = 1000
ZETA_RANGE = (0.02, 20.0)


@dataclass(frozen=True)
class StepFit:
    zeta: float
    wn: float
    y0: float
    y_final: float
    residual: float
    phase_margin_deg: float

    @property
    def step(self):
        return self.y_final - self.y0


def unit_step(t, zeta, wn):
    t = np.maximum(t, 0.0)
    if abs(zeta - 1.0) < 1e-6:
        return 1.0 - np.exp(-wn * t) * (1.0 + wn * t)
    if zeta < 1.0:
        root = math.sqrt(1.0 - zeta * zeta)
        damped = wn * root * t
        return 1.0 - np.exp(-zeta * wn * t) * (np.cos(damped) + zeta / root * np.sin(damped))
    root = math.sqrt(zeta * zeta - 1.0)
    slow = -wn * (zeta - root)
    fast = -wn * (zeta + root)
    return 1.0 + (fast * np.exp(slow * t) - slow * np.exp(fast * t)) / (slow - fast)


def phase_margin(zeta):
    # normalized crossover, written as a reciprocal to avoid cancellation at large zeta
    crossover = math.sqrt(1.0 / (math.sqrt(1.0 + 4.0 * zeta**4) + 2.0 * zeta**2))
    return math.degrees(math.atan2(2.0 * zeta, crossover))


def _decay_rate(zeta, wn):
    if zeta <= 1.0:
        return zeta * wn
    return wn * (zeta - math.sqrt(zeta * zeta - 1.0))


def _solve(t, y, zeta, wn):
    h = unit_step(t[None, :], zeta, np.asarray(wn)[:, None])
    u = 1.0 - h
    uu = np.sum(u * u, axis=1)
    uh = np.sum(u * h, axis=1)
    hh = np.sum(h * h, axis=1)
    uy = u @ y
    hy = h @ y
    determinant = uu * hh - uh * uh

    with np.errstate(divide="ignore", invalid="ignore"):
        y0 = (hh * uy - uh * hy) / determinant
        y_final = (uu * hy - uh * uy) / determinant
    squares = np.sum((y[None, :] - y0[:, None] * u - y_final[:, None] * h) ** 2, axis=1)

    # a response that is over within one sample, or has not begun, leaves y0 and y_final undetermined
    squares[~(determinant > 1e-9 * uu * hh)] = np.inf
    return y0, y_final, squares


def _search(t, y, duration):
    log_zeta = np.linspace(math.log(ZETA_RANGE[0]), math.log(ZETA_RANGE[1]), 48)
    log_wn = np.linspace(math.log(0.5 / duration), math.log(2000.0 / duration), 64)
    low = np.array([log_zeta[0], log_wn[0]])
    high = np.array([log_zeta[-1], log_wn[-1]])

    # coarse grid
    best = (np.inf, 0.0, 0.0)
    for zeta_log in log_zeta:
        _, _, squares = _solve(t, y, math.exp(zeta_log), np.exp(log_wn))
        index = int(np.argmin(squares))
        if squares[index] < best[0]:
            best = (squares[index], zeta_log, log_wn[index])

    # local refinement
    center = np.array(best[1:])
    width = np.array([log_zeta[1] - log_zeta[0], log_wn[1] - log_wn[0]])
    offsets = np.linspace(-1.0, 1.0, 5)
    for _ in range(24):
        wn_logs = np.clip(center[1] + offsets * width[1], low[1], high[1])
        for zeta_log in np.clip(center[0] + offsets * width[0], low[0], high[0]):
            _, _, squares = _solve(t, y, math.exp(zeta_log), np.exp(wn_logs))
            index = int(np.argmin(squares))
            if squares[index] < best[0]:
                best = (squares[index], zeta_log, wn_logs[index])
        center = np.array(best[1:])
        width *= 0.6

    zeta = math.exp(best[1])
    wn = math.exp(best[2])
    y0, y_final, squares = _solve(t, y, zeta, [wn])
    return zeta, wn, float(y0[0]), float(y_final[0]), float(squares[0])


def fit_second_order(
    time,
    y,
    t_step,
    noise_floor=1e-3,
    max_residual=0.1,
    min_time_constants=3.0,
    max_drift=0.02,
    rails=None,
    rail_margin=0.05,
):
    time = np.asarray(time, dtype=float)
    y = np.asarray(y, dtype=float)
    if time.shape != y.shape or time.ndim != 1:
        raise ValueError("time and y must be 1-d arrays of equal length")
    if time.size < 2 or time[0] > t_step or time[-1] <= t_step:
        raise MeasurementError(f"record does not span the step at {t_step:g} s")

    # uniform resampling weights the fit by time, not by the simulator's step density
    duration = time[-1] - t_step
    t = np.linspace(0.0, duration, FIT_POINTS)
    samples = np.interp(t + t_step, time, y)
    lowest = float(np.min(samples))
    highest = float(np.max(samples))
    if highest - lowest < noise_floor:
        raise MeasurementError(f"no step above the noise floor of {noise_floor:g} after {t_step:g} s")

    # tail drift
    tail = t >= 0.9 * duration
    slope = np.polyfit(t[tail], samples[tail], 1)[0]
    drift = abs(slope) * (duration - t[tail][0])
    if drift > max_drift * (highest - lowest):
        raise MeasurementError(
            f"response still moves by {drift:.3g} over the last 10 % of the record, it has not settled"
        )

    if rails is not None:
        low, high = rails
        if lowest < low + rail_margin or highest > high - rail_margin:
            raise MeasurementError(
                f"response reaches {lowest:.4g} to {highest:.4g}, within {rail_margin:g} of the rails {low:g} and {high:g}"
            )

    zeta, wn, y0, y_final, squares = _search(t, samples, duration)
    step = y_final - y0

    # meaningfulness checks
    if abs(step) < noise_floor:
        raise MeasurementError(f"fitted step of {step:.3g} is below the noise floor of {noise_floor:g}")
    margin = max_drift * abs(step)
    if not lowest - margin <= y_final <= highest + margin:
        raise MeasurementError(
            f"fitted final value {y_final:.4g} lies outside the record range {lowest:.4g} to {highest:.4g}"
        )
    residual = math.sqrt(squares / FIT_POINTS) / abs(step)
    if residual > max_residual:
        raise MeasurementError(
            f"rms residual is {100.0 * residual:.3g} % of the step, a second-order response does not fit"
        )
    time_constants = _decay_rate(zeta, wn) * duration
    if time_constants < min_time_constants:
        raise MeasurementError(
            f"record covers {time_constants:.3g} time constants after the step, at least {min_time_constants:g} are needed"
        )

    return StepFit(
        zeta=zeta,
        wn=wn,
        y0=y0,
        y_final=y_final,
        residual=residual,
        phase_margin_deg=phase_margin(zeta),
    )
