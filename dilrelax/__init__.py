from dilrelax.errors import MeasurementError
from dilrelax.stepfit import StepFit, fit_second_order, phase_margin, unit_step
from dilrelax.waveform import (
    PeriodStats,
    crossings,
    high_fraction,
    period_duty,
    read_table,
    settle_time,
)

__all__ = [
    "MeasurementError",
    "PeriodStats",
    "StepFit",
    "crossings",
    "fit_second_order",
    "high_fraction",
    "period_duty",
    "phase_margin",
    "read_table",
    "settle_time",
    "unit_step",
]
