from dataclasses import dataclass

from dilrelax.errors import MeasurementError

CODES = 128


@dataclass(frozen=True)
class TrimLaw:
    """R_T against code, built bit by bit: R_T(code) = R_T(0) + sum of the set bits' increments."""

    base: float
    increments: tuple

    @classmethod
    def from_bits(cls, base, increments):
        increments = tuple(float(step) for step in increments)
        if len(increments) != 7:
            raise MeasurementError(f"trim law needs 7 bit increments, got {len(increments)}")
        if base <= 0 or any(step <= 0 for step in increments):
            raise MeasurementError(f"trim law is not monotonic: base {base}, increments {increments}")
        return cls(float(base), increments)

    def resistance(self, code):
        if not 0 <= code < CODES:
            raise MeasurementError(f"code {code} is outside 0 to {CODES - 1}")
        return self.base + sum(step for bit, step in enumerate(self.increments) if (code >> bit) & 1)

    def predict(self, code, measured_hz, target_hz):
        """The code whose R_T brings measured_hz to target_hz, since f follows 1/R_T."""
        if measured_hz <= 0 or target_hz <= 0:
            raise MeasurementError("frequencies must be positive")
        wanted = self.resistance(code) * measured_hz / target_hz
        return min(range(CODES), key=lambda candidate: abs(self.resistance(candidate) - wanted))
