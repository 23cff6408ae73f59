import numpy as np
import pytest

from lodq.lane import Lane, stream
from lodq.measure import prbs7
from lodq.spice import SpiceError


def test_choose_delay_lands_on_the_middle_of_a_bit():
    # 3.5 ps a code, strobe 30 ps early at code 0: the middle is 30/3.5 = 8.6 codes on
    offsets = {code: -30e-12 + 3.5e-12 * code for code in (0, 32, 64, 96, 127)}
    assert Lane.choose_delay(offsets) == 9


def test_choose_delay_wraps_by_a_unit_interval():
    # strobe 40 ps late at code 0: the next middle is a unit interval minus 40 ps further, at 85/2.5 = 34 codes
    offsets = {code: 40e-12 + 2.5e-12 * code for code in (0, 32, 64, 96, 127)}
    assert Lane.choose_delay(offsets) == 34


def test_choose_delay_needs_a_growing_delay():
    offsets = {0: 10e-12, 64: 5e-12, 127: 20e-12}
    with pytest.raises(SpiceError):
        Lane.choose_delay(offsets)
    with pytest.raises(SpiceError):
        Lane.choose_delay({0: -200e-12, 127: -190e-12})


def test_stream_repeats_prbs7_around_the_compared_bits():
    bits = stream()
    assert len(bits) % 8 == 0
    pattern = prbs7(127)
    start = np.flatnonzero([np.array_equal(bits[index:index + 127], pattern) for index in range(len(bits) - 126)])
    assert start.size == 1
    assert np.array_equal(bits[:start[0]], pattern[-start[0]:])
