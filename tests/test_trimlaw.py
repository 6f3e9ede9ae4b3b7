import pytest

from dilrelax.errors import MeasurementError
from dilrelax.trimlaw import TrimLaw

NOMINAL = 31250.0
STEP = 0.6 * NOMINAL / 127


def binary_law(scale=1.0):
    return TrimLaw.from_bits(0.7 * NOMINAL * scale, [STEP * scale * (1 << bit) for bit in range(7)])


def test_resistance_is_binary():
    law = binary_law()
    assert law.resistance(0) == pytest.approx(0.7 * NOMINAL)
    assert law.resistance(127) == pytest.approx(1.3 * NOMINAL)
    assert law.resistance(64) - law.resistance(63) == pytest.approx(STEP)


def test_predict_moves_the_right_way():
    law = binary_law()
    # measured 3 % fast: a higher R_T, so a higher code, is needed
    fast = law.predict(64, 1.03e6, 1.0e6)
    slow = law.predict(64, 0.97e6, 1.0e6)
    assert fast > 64 > slow
    assert law.resistance(fast) == pytest.approx(law.resistance(64) * 1.03, rel=0.003)
    assert law.resistance(slow) == pytest.approx(law.resistance(64) * 0.97, rel=0.003)


def test_predict_on_target_keeps_the_code():
    law = binary_law()
    assert law.predict(40, 1.0e6, 1.0e6) == 40


def test_predict_uses_each_bit():
    # a law whose bit 0 is large must not be read as binary
    increments = [STEP * (1 << bit) for bit in range(7)]
    increments[0], increments[6] = increments[6], increments[0]
    law = TrimLaw.from_bits(0.7 * NOMINAL, increments)
    assert law.resistance(1) == pytest.approx(0.7 * NOMINAL + 64 * STEP)
    assert law.predict(0, law.resistance(1) / law.resistance(0) * 1.0e6, 1.0e6) == 1


def test_predict_clamps_at_the_span():
    law = binary_law()
    assert law.predict(64, 2.0e6, 1.0e6) == 127
    assert law.predict(64, 0.5e6, 1.0e6) == 0


@pytest.mark.parametrize("base,increments", [
    (21875.0, [STEP] * 6),
    (21875.0, [STEP, -STEP, STEP, STEP, STEP, STEP, STEP]),
    (0.0, [STEP] * 7),
])
def test_bad_laws_fail(base, increments):
    with pytest.raises(MeasurementError):
        TrimLaw.from_bits(base, increments)


def test_code_outside_the_span_fails():
    with pytest.raises(MeasurementError):
        binary_law().resistance(128)
