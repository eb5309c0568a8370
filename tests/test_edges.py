import numpy as np
import pytest

from measure import edges


def test_rising_and_falling_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.4, 1.4, 1.4, 0.2])
    assert edges.rising(time, value, 0.9) == pytest.approx([1.5])
    assert edges.falling(time, value, 0.9) == pytest.approx([3.0 + 0.5 / 1.2])


def test_no_crossing_gives_empty():
    time = np.linspace(0, 1, 11)
    assert len(edges.rising(time, np.zeros(11), 0.9)) == 0
    assert len(edges.falling(time, np.zeros(11), 0.9)) == 0


def test_sample_on_threshold_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.9, 1.8, 0.0])
    assert edges.rising(time, value, 0.9) == pytest.approx([1.0])
