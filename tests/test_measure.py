import math
from pathlib import Path

import numpy as np
import pytest

from pipvane import measure
from pipvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def ramp(slope, rising=True):
    time = np.linspace(0, 10e-6, 2001)
    edge = np.clip((time - 2e-6) * slope, 0, 1.2)
    voltage = 0.3 + edge if rising else 1.5 - edge
    return time, voltage


def test_ramp_slope():
    time, voltage = ramp(0.8e6)
    assert measure.peak_slew(time, voltage, 1) == pytest.approx(0.8e6, rel=0.01)


def test_falling_ramp_slope():
    time, voltage = ramp(2.5e6, rising=False)
    assert measure.peak_slew(time, voltage, -1) == pytest.approx(2.5e6, rel=0.01)


def test_swapped_edge_fails():
    time, voltage = ramp(0.8e6, rising=False)
    with pytest.raises(MeasureError, match="swapped"):
        measure.peak_slew(time, voltage, 1)


def test_ringing_does_not_hide_direction():
    time, voltage = ramp(1e6)
    voltage = voltage + 0.05 * np.sin(2 * np.pi * 3e6 * time) * (time > 2e-6)
    assert measure.peak_slew(time, voltage, 1) > 1e6
    with pytest.raises(MeasureError):
        measure.peak_slew(time, voltage, -1)


def test_fast_recovery_does_not_pass_for_the_fall():
    # a fall at 1 V/us that undershoots by 0.1 V and recovers at 4 V/us
    time = np.linspace(0, 10e-6, 2001)
    voltage = np.interp(time, [0, 2e-6, 3.3e-6, 3.325e-6, 10e-6], [1.5, 1.5, 0.2, 0.3, 0.3])
    assert measure.peak_slew(time, voltage, -1) == pytest.approx(1e6, rel=1e-3)


def test_white_noise_density():
    frequency = np.geomspace(10, 100e3, 200)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * math.sqrt(20e3 - 100)
    assert measure.band_rms(frequency, density, 100, 20e3) == pytest.approx(expected, rel=0.005)


def test_flicker_noise_density():
    frequency = np.geomspace(10, 100e3, 200)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(200))
    assert measure.band_rms(frequency, density, 100, 20e3) == pytest.approx(expected, rel=0.005)


def test_noise_band_not_covered_fails():
    frequency = np.geomspace(200, 100e3, 50)
    with pytest.raises(MeasureError, match="cover"):
        measure.band_rms(frequency, np.ones_like(frequency), 100, 20e3)


def two_pole_loop(gain, pole1, pole2, frequency):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_known_phase_margin():
    frequency = np.geomspace(1, 1e9, 3000)
    loop = two_pole_loop(1000, 1e3, 1e6, frequency)
    unity = optimize_unity(1000, 1e3, 1e6)
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.3)
    assert expected == pytest.approx(51.8, abs=0.5)


def optimize_unity(gain, pole1, pole2):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if value > 1 else (low, middle)
    return low


def test_unstable_loop_gives_negative_margin():
    frequency = np.geomspace(1, 1e9, 3000)
    s = 1j * frequency
    loop = 1e4 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    assert measure.phase_margin(frequency, loop) < 0


def test_loop_without_crossing_fails():
    frequency = np.geomspace(1, 1e3, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(50, 10.0 + 0j))


def test_middlebrook_recovers_loop():
    frequency = np.geomspace(1, 1e8, 400)
    loop = two_pole_loop(500, 1e2, 2e6, frequency)
    ratio = 0.3 + 0.1j
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(measure.middlebrook(voltage, current), loop)


@pytest.mark.parametrize("kind, values, expected", [
    ("min", [0.61, 0.52], 0.52),
    ("min", [0.52, 0.61], 0.52),
    ("max", [12.0, 19.5], 19.5),
    ("max", [19.5, 12.0], 19.5),
])
def test_worst_in_either_order(kind, values, expected):
    assert measure.worst(values, kind) == expected


def test_worst_rejects_nan():
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "min")


def test_sine_fit_with_offset_and_decay():
    time = np.linspace(0, 2e-3, 4001)
    voltage = 0.6 * np.sin(2 * np.pi * 1e3 * time + 0.4) + 0.02 + 0.05 * np.exp(-time / 0.5e-3)
    amplitude, offset, decay, tau = measure.fit_sine(time, voltage, 1e3)
    assert amplitude == pytest.approx(0.6, rel=0.002)
    assert offset == pytest.approx(0.02, abs=2e-3)


def test_sine_fit_too_short_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="shorter"):
        measure.fit_sine(time, np.sin(2 * np.pi * 1e3 * time), 1e3)


def test_settling_time():
    time = np.linspace(0, 200e-6, 2001)
    voltage = 0.9 * (1 - np.exp(-time / 20e-6))
    expected = -20e-6 * math.log(0.05 / 0.9)
    assert measure.settling_time(time, voltage, 0.9, 0.05) == pytest.approx(expected, abs=0.2e-6)


def test_never_settling_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.settling_time(time, time * 0, 0.9, 0.05)


def test_falling_edge_between_samples():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    voltage = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.falling_edges(time, voltage, 0.9) == [pytest.approx(2.5e-6)]
    assert measure.falling_edges(time, voltage, 2.0) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wave(str(tmp_path / "absent.txt"), 1)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match=":3:"):
        measure.read_wave(str(CASES / "garbled_line.txt"), 1)


def test_truncated_waveform_fails():
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_wave(str(CASES / "truncated_wave.txt"), 1, end=10e-6)


def test_short_row_fails():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wave(str(CASES / "short_row.txt"), 2)


def distorted_sine(levels_db, phase=0.3):
    time = np.sort(np.concatenate([np.linspace(0, 5.1e-3, 10201),
                                   np.random.default_rng(7).uniform(0, 5.1e-3, 2000)]))
    omega = 2 * np.pi * 1e3
    voltage = 0.6 * np.sin(omega * time) + 0.01
    for order, level in levels_db.items():
        voltage = voltage + 0.6 * 10 ** (level / 20) * np.sin(order * omega * time + phase)
    return time, voltage


def test_known_harmonics():
    time, voltage = distorted_sine({2: -70.0, 3: -60.0})
    amplitude, levels = measure.harmonics(time, voltage, 1e3, 1.074e-3)
    assert amplitude == pytest.approx(0.6, rel=1e-3)
    assert levels[2] == pytest.approx(-70.0, abs=0.1)
    assert levels[3] == pytest.approx(-60.0, abs=0.1)
    assert levels[5] < -120
    assert measure.thd_db(levels) == pytest.approx(10 * math.log10(1e-6 + 1e-7), abs=0.05)


def test_doubled_harmonic_reads_six_db_higher():
    time, voltage = distorted_sine({3: -60.0 + 20 * math.log10(2)})
    _, levels = measure.harmonics(time, voltage, 1e3, 1.074e-3)
    assert levels[3] == pytest.approx(-53.98, abs=0.1)


def test_harmonic_window_past_the_end_fails():
    time, voltage = distorted_sine({3: -60.0})
    with pytest.raises(MeasureError, match="outside"):
        measure.harmonics(time, voltage, 1e3, 2e-3)


def test_sparse_waveform_fails():
    time = np.linspace(0, 5.1e-3, 200)
    with pytest.raises(MeasureError, match="too few"):
        measure.harmonics(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 1.074e-3)


def test_operating_point_figures():
    values = measure.read_figures(str(CASES / "balanced_op.txt"), ["out_cm", "out_dm", "in_cm"])
    assert values["out_cm"] == pytest.approx(0.907462, rel=1e-6)
    measure.check_operating_point(values["out_cm"], values["out_dm"], values["in_cm"])


def test_garbled_operating_point_fails():
    with pytest.raises(MeasureError, match=":2:"):
        measure.read_figures(str(CASES / "garbled_op.txt"), ["out_cm", "out_dm", "in_cm"])


def test_missing_operating_point_value_fails():
    with pytest.raises(MeasureError, match="in_cm"):
        measure.read_figures(str(CASES / "short_op.txt"), ["out_cm", "out_dm", "in_cm"])


@pytest.mark.parametrize("out_cm, out_dm, in_cm, words", [
    (1.70, 0.0, 1.70, "common mode"),
    (0.90, 3.56, 0.90, "apart"),
    (0.90, 0.0, 0.62, "inputs"),
])
def test_false_operating_point_refused(out_cm, out_dm, in_cm, words):
    with pytest.raises(MeasureError, match=words):
        measure.check_operating_point(out_cm, out_dm, in_cm)


def test_positive_feedback_at_low_frequency_fails():
    frequency = np.geomspace(1, 1e9, 3000)
    loop = -two_pole_loop(1000, 1e3, 1e6, frequency)
    with pytest.raises(MeasureError, match="not the return ratio"):
        measure.phase_margin(frequency, loop)


def test_chopped_white_density_keeps_its_floor():
    frequency = np.geomspace(1, 3e6, 200)
    density = np.full_like(frequency, 40e-9)
    orders = np.arange(1, 64, 2)
    kept = np.sum(8 / (math.pi ** 2 * orders ** 2))
    assert measure.chopped_density(frequency, density, 31.25e3) == pytest.approx(40e-9 * math.sqrt(kept), rel=1e-6)


def test_chopped_flicker_moves_to_the_chopper():
    frequency = np.geomspace(1, 3e6, 400)
    white = 40e-9 ** 2
    density = np.sqrt(white * (1 + 10e3 / frequency))
    expected = math.sqrt(sum(8 / (math.pi ** 2 * n ** 2) * white * (1 + 10e3 / (n * 31.25e3))
                             for n in range(1, 64, 2)))
    assert measure.chopped_density(frequency, density, 31.25e3) == pytest.approx(expected, rel=1e-3)


def test_chopped_density_needs_its_harmonics():
    frequency = np.geomspace(1, 1e6, 100)
    with pytest.raises(MeasureError, match="harmonic"):
        measure.chopped_density(frequency, np.ones_like(frequency), 31.25e3)


def test_hold_folding():
    assert measure.hold_folding(3e-6, 16e-6, math.pi / 2 * 357e3) == pytest.approx(1.63, abs=0.005)
    with pytest.raises(MeasureError):
        measure.hold_folding(20e-6, 16e-6, 1e5)
