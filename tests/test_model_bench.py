import numpy as np
import pytest

import loop as bench
from ngspice import BenchError


def test_lock_time_known_answer():
    assert bench.read_lock_time("# searching\nlock_us = 8.040\n") == pytest.approx(8.04)


@pytest.mark.parametrize("text", ["", "lock_us = \n", "lock_us = nan\n", "lock_us = -1\n",
                                  "lock_us = 8.0\nlock_us = 9.0\n", "lock_us = 8,0\n"])
def test_garbled_lock_time_fails(text):
    with pytest.raises(BenchError):
        bench.read_lock_time(text)


def test_step_settled():
    step = 100e-12
    errors = step * np.exp(-np.arange(400) / 30.0)
    assert bench.step_settled(errors, step, 400)
    assert not bench.step_settled(errors[:399], step, 400)
    ringing = errors + 10e-12 * np.cos(np.arange(400) * 0.5)
    assert not bench.step_settled(ringing, step, 400)
