import math

import numpy as np
import pytest

from pipvane import post
from pipvane.measure import MeasureError


def band_pass(frequency, gain, low, high):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def test_corners_of_a_known_band_pass():
    frequency = np.geomspace(0.01, 1e8, 1201)
    f_low, f_high = post.closed_loop(frequency, band_pass(frequency, 4.0, 3.0, 3e5))
    assert f_low == pytest.approx(3.0, rel=0.01)
    assert f_high == pytest.approx(3e5, rel=0.01)


def test_gain_at_one_kilohertz():
    frequency = np.geomspace(0.01, 1e8, 1201)
    gain = band_pass(frequency, 4.0, 3.0, 3e5)
    expected = abs(band_pass(np.array([1e3]), 4.0, 3.0, 3e5))[0]
    assert post.at_frequency(frequency, gain, 1e3) == pytest.approx(expected, rel=1e-3)


def test_sweep_that_misses_the_low_corner_fails():
    frequency = np.geomspace(100, 1e8, 601)
    with pytest.raises(MeasureError, match="3 dB"):
        post.closed_loop(frequency, band_pass(frequency, 4.0, 3.0, 3e5))


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        post.run_file("ac.txt")
