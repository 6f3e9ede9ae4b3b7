import time

import pytest

from dilrelax.oscillator import in_parallel


def test_results_keep_the_order_of_the_calls():
    calls = [lambda delay=delay: (time.sleep(delay), delay)[1] for delay in (0.2, 0.0, 0.1)]
    assert in_parallel(*calls) == [0.2, 0.0, 0.1]


def test_an_error_is_raised_after_the_other_runs_end():
    finished = []

    def slow():
        time.sleep(0.2)
        finished.append("slow")
        return 1

    def broken():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError, match="ngspice failed"):
        in_parallel(slow, broken)
    assert finished == ["slow"]
