import math
import os

import numpy as np
import pytest

from pipvane import measure
from pipvane.measure import MeasureError
from pipvane.model import (Admittances, ChopTable, Curve, FrontEnd, chopped_gain, fit_noise, odd_harmonics,
                           read_chop_table, read_sweep, sense_scale)

CASES = os.path.join(os.path.dirname(__file__), "cases")

CIN = 10e-12
CF = 2.5e-12
CP = 1e-12
LOAD = 10e-12


def front_end(gm=1e-3, pole_hz=None, conductance=1e-8, output_curve=None, pseudo_r=None,
              ota_noise=(0.0, 0.0, 1.0)):
    """An ideal OTA in the Pipvane feedback network, optionally with a single-pole A(f)."""
    frequency = np.geomspace(0.1, 10e6, 801)
    s = 2j * math.pi * frequency
    transconductance = np.full(frequency.shape, gm, complex)
    if pole_hz is not None:
        transconductance = transconductance / (1 + 1j * frequency / pole_hz)
    admittances = Admittances(frequency=frequency, gm=transconductance,
                              output=conductance + 0 * s, ota_input=0 * s,
                              self_input=s * (CIN + CF + CP), cin=s * CIN, feedback=s * CF,
                              self_output=s * CF)
    swing = np.linspace(-1.5, 1.5, 301)
    if output_curve is None:
        output_curve = Curve(swing, conductance * swing, "output")
    if pseudo_r is None:
        pseudo_r = Curve(swing, 0 * swing, "pseudo-resistor")
    gm_curve = Curve(swing, gm * swing, "gm")
    return FrontEnd(admittances=admittances, load=LOAD, gm_curve=gm_curve,
                    pin_curves=(gm_curve, gm_curve), output_curve=output_curve,
                    pseudo_r=pseudo_r, ota_noise=ota_noise, temperature=27.0)


def test_single_pole_gain_error_matches_closed_form():
    gm, conductance = 1e-4, 3e-7
    model = front_end(gm=gm, conductance=conductance)
    total = CIN + CF + CP
    beta = CF / total
    s = 2j * math.pi * 1e3
    # A(f) of the loaded output: one pole at (g + s (cload + cf - cf beta)) ... taken exactly
    a = gm / (conductance + s * (LOAD + CF) - s * CF * beta)
    expected = (CIN / total) / beta / (1 + 1 / (beta * a))
    gain = model.gain(1e3)[0]
    assert abs(abs(gain) - abs(expected)) < 2e-4 * abs(expected)
    error = 1 - abs(gain) / (CIN / CF)
    assert 0.005 < error < 0.03


def test_single_pole_gain_follows_the_loop_gain():
    # a dominant pole at 100 Hz in the OTA, its output pole far above, A(1 kHz) near 100,
    # and the feedforward zero of cf
    gm, conductance = 1e-2, 1e-5
    model = front_end(gm=gm, pole_hz=100.0, conductance=conductance)
    total = CIN + CF + CP
    beta = CF / total
    for frequency in (1e3, 10e3):
        s = 2j * math.pi * frequency
        transconductance = gm / (1 + 1j * frequency / 100.0)
        a = transconductance / (conductance + s * (LOAD + CF) - s * CF * beta)
        expected = (CIN / CF) * (1 - s * CF / transconductance) / (1 + 1 / (beta * a))
        assert abs(model.gain(frequency)[0] - expected) < 1e-4 * abs(expected)


def test_white_density_through_noise_gain():
    white = (20e-9) ** 2
    model = front_end(ota_noise=(white, 0.0, 1.0))
    density = model.noise_density(np.array([1e3, 2e3]))
    expected = 20e-9 * (CIN + CF + CP) / CIN
    assert density == pytest.approx([expected, expected], rel=0.01)
    total = model.integrated_noise(100, 20e3)
    assert total == pytest.approx(expected * math.sqrt(19.9e3), rel=0.02)


def test_pseudo_resistor_noise_in_band():
    # 4kT/R into each input node, referred by Cin: sqrt(2 * 4kT G) / (w Cin) differential
    conductance = 1 / 20e9
    swing = np.linspace(-1.5, 1.5, 301)
    model = front_end(pseudo_r=Curve(swing, conductance * swing, "linear element"))
    density = model.noise_density(np.array([1e3]))[0]
    current = math.sqrt(2 * 4 * 1.380649e-23 * 300.15 * conductance)
    assert density == pytest.approx(current / (2 * math.pi * 1e3 * CIN), rel=0.02)


def test_polynomial_output_curve_third_harmonic():
    gm, g1, g3 = 1e-3, 1e-7, 2e-6
    swing = np.linspace(-1.5, 1.5, 601)
    curve = Curve(swing, g1 * swing + g3 * swing ** 3, "cubic output")
    model = front_end(gm=gm, conductance=g1, output_curve=curve)
    _, levels, _ = model.thd(output_vpp=1.2, periods=8)
    # x must carry g3 vo^3 / gm, whose third harmonic reaches vo through ct / cf
    half_amplitude = 0.3
    expected = (CIN + CF + CP) / CF * g3 * half_amplitude ** 2 / (4 * gm)
    assert levels[3] == pytest.approx(20 * math.log10(expected), abs=0.5)
    assert levels[2] < levels[3] - 40


def test_linear_element_decays_with_rc():
    resistance = 20e9
    swing = np.linspace(-1.5, 1.5, 301)
    model = front_end(pseudo_r=Curve(swing, swing / resistance, "linear element"))
    wait = 0.1
    result = model.offset_decay(0.6, 0.6, wait)
    assert result.y[0][-1] == pytest.approx(0.6 * math.exp(-wait / (resistance * CF)), rel=1e-3)
    assert model.offset_time(0.6, 0.6, 0.012) == pytest.approx(resistance * CF * math.log(50), rel=1e-3)


def test_saturated_element_decays_slower_with_signal():
    swing = np.linspace(-1.5, 1.5, 601)
    element = Curve(swing, 3e-12 * np.tanh(swing / 0.05), "saturating element")
    model = front_end(pseudo_r=element)
    quiet = model.offset_time(0.6, 0.0, 0.012)
    busy = model.offset_time(0.6, 0.6, 0.012)
    assert busy > 2 * quiet


def test_release_offset_is_the_sampled_peak_times_gain():
    model = front_end(gm=1e-3, conductance=1e-9)
    offset, drift = model.release_offset(0.15)
    assert offset == pytest.approx(-0.15 * CIN / CF, rel=0.01)
    assert abs(drift) < 1e-3


def test_release_drift_through_a_linear_element():
    resistance = 100e9
    swing = np.linspace(-1.5, 1.5, 301)
    model = front_end(gm=1e-3, conductance=1e-9, pseudo_r=Curve(swing, swing / resistance, "linear element"))
    offset, drift = model.release_offset(0.15)
    assert drift == pytest.approx(-offset / (resistance * CF), rel=0.01)


@pytest.mark.parametrize("temperature, expected", [
    (-40.0, 1 + 1.47e-3 * 65 + 2.7e-6 * 65 ** 2),
    (27.0, 1 - 1.47e-3 * 2 + 2.7e-6 * 2 ** 2),
    (85.0, 1 - 1.47e-3 * 60 + 2.7e-6 * 60 ** 2),
])
def test_sense_scale_from_the_kit_body(temperature, expected):
    assert sense_scale(temperature) == pytest.approx(expected, rel=1e-12)
    assert sense_scale(25.0) == 1.0


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.geomspace(100, 25e3, 96)
    white, flicker, exponent = 25e-9 ** 2, 1e-12, 0.9
    density = np.sqrt(white + flicker / frequency ** exponent)
    fitted = fit_noise(frequency, density)
    assert fitted[0] == pytest.approx(white, rel=0.01)
    assert fitted[1] == pytest.approx(flicker, rel=0.02)
    assert fitted[2] == pytest.approx(exponent, abs=0.01)


def test_noise_fit_refuses_a_spectrum_it_cannot_follow():
    frequency = np.geomspace(100, 25e3, 96)
    density = 1e-8 * (1 + 0.9 * np.sin(np.log(frequency) * 3))
    with pytest.raises(MeasureError):
        fit_noise(frequency, density)


def test_offset_at_recovers_offset_and_drift():
    time = np.linspace(0, 2e-3, 4001)
    voltage = 0.3 * np.sin(2 * math.pi * 1e3 * time + 0.4) - 0.6 + 2.0 * time
    offset, drift = measure.offset_at(time, voltage, 1e3, 0.5e-3, 2e-3, 0.0)
    assert offset == pytest.approx(-0.6, abs=1e-9)
    assert drift == pytest.approx(2.0, rel=1e-6)
    offset, drift = measure.offset_at(time, voltage, 1e3, 0.5e-3, 2e-3, 1e-3)
    assert offset == pytest.approx(-0.598, abs=1e-9)
    assert drift == pytest.approx(2.0, rel=1e-6)


def test_offset_at_recovers_a_falling_drift():
    time = np.linspace(0, 2.25e-3, 9001)
    voltage = 0.6 * np.cos(2 * math.pi * 1e3 * time) + 0.59 - 35.0 * (time - 250e-6)
    offset, drift = measure.offset_at(time, voltage, 1e3, 300e-6, 2.25e-3, 250e-6)
    assert offset == pytest.approx(0.59, abs=1e-9)
    assert drift == pytest.approx(-35.0, rel=1e-6)


def test_offset_at_refuses_a_value_that_is_not_finite():
    time = np.linspace(0, 2e-3, 4001)
    voltage = 0.3 * np.sin(2 * math.pi * 1e3 * time) - 0.6
    voltage[2500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.offset_at(time, voltage, 1e3, 0.5e-3, 2e-3, 0.0)


def test_offset_at_refuses_a_short_window():
    time = np.linspace(0, 2e-3, 4001)
    with pytest.raises(MeasureError):
        measure.offset_at(time, np.sin(time), 1e3, 0.5e-3, 1.2e-3, 0.0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_sweep(str(tmp_path / "absent.txt"), 1)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        read_sweep(os.path.join(CASES, "garbled_line.txt"), 1)


def test_truncated_sweep_fails():
    with pytest.raises(MeasureError):
        read_sweep(os.path.join(CASES, "short_row.txt"), 2)


def test_sweep_that_turns_back_fails():
    with pytest.raises(MeasureError):
        Curve([0, 1, 2, 1.5, 3, 4, 5, 6], np.arange(8.0), "turned sweep")


def test_curve_refuses_a_value_outside_its_sweep():
    curve = Curve(np.linspace(-1, 1, 21), np.linspace(-1, 1, 21), "short sweep")
    with pytest.raises(MeasureError):
        curve(1.2)


# chopped mode

LEVEL_SCALE = 0.02


def element(level, drive, shift=1.0):
    """A synthetic chopped element: it pushes current in below its balance and draws it out above.

    The balance lies at 0.9 - shift * drive, and the current grows e-fold every 20 mV from it.
    """
    balance = 0.9 - shift * drive
    return 1e-12 * np.sinh(-(level - balance) / LEVEL_SCALE)


def synthetic_table(**shape):
    level = np.linspace(0.8, 0.95, 16)
    drive = np.linspace(0.01, 0.08, 8)
    return ChopTable(level, drive, element(level[:, None], drive[None, :], **shape), "synthetic table")


def write_table(path, level, drive, current, runs=None):
    """The table as the chopped bench's echo lines leave it, optionally cut after `runs` lines."""
    rows = [f"element {value:g} {where:g} {current[index, column]:.6E}"
            for column, value in enumerate(drive) for index, where in enumerate(level)]
    path.write_text("\n".join(rows[:runs]) + "\n")


def test_table_reads_back_what_the_bench_wrote(tmp_path):
    level = np.array([0.81, 0.84, 0.87, 0.90, 0.93])
    drive = np.array([0.0125, 0.025, 0.0375, 0.05])
    current = element(level[:, None], drive[None, :])
    write_table(tmp_path / "table.txt", level, drive, current)
    table = read_chop_table(str(tmp_path / "table.txt"))
    assert table.level == pytest.approx(level)
    assert table.drive == pytest.approx(drive)
    assert table(0.87, 0.025) == pytest.approx(element(0.87, 0.025), rel=1e-6)


def test_table_refuses_a_truncated_run(tmp_path):
    level = np.array([0.81, 0.84, 0.87, 0.90, 0.93])
    drive = np.array([0.0125, 0.025, 0.0375, 0.05])
    write_table(tmp_path / "table.txt", level, drive, element(level[:, None], drive[None, :]), runs=17)
    with pytest.raises(MeasureError, match="truncated"):
        read_chop_table(str(tmp_path / "table.txt"))


def test_table_refuses_a_garbled_file():
    with pytest.raises(MeasureError, match=":3:"):
        read_chop_table(os.path.join(CASES, "garbled_chop_table.txt"))


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_chop_table(str(tmp_path / "none.txt"))


def test_table_refuses_a_level_outside_its_grid():
    table = synthetic_table()
    with pytest.raises(MeasureError, match="level"):
        table(1.0, 0.03)


def test_chop_balance_finds_the_known_root():
    model = front_end()
    model.chop_table = synthetic_table()
    level = model.chop_balance(0.03, start=0.905)
    assert level == pytest.approx(0.87, abs=2e-4)
    assert float(model.chop_current(level, 0.03)) == pytest.approx(0.0, abs=1e-15)


def test_chop_balance_without_a_root_fails():
    model = front_end()
    model.chop_table = synthetic_table(shift=3.0)
    with pytest.raises(MeasureError, match="no balance"):
        model.chop_balance(0.08, start=0.905)


def test_chop_balance_needs_its_table():
    with pytest.raises(MeasureError, match="no chopped element table"):
        front_end().chop_balance(0.03, start=0.9)


def test_chop_full_scale_where_the_balance_leaves_the_window():
    # the balance reaches 0.85 V at 0.05 V of input
    model = front_end()
    model.chop_table = synthetic_table()
    assert model.chop_full_scale(start=0.905) == pytest.approx(0.05, abs=5e-4)


def test_chop_full_scale_stops_at_the_table():
    model = front_end()
    model.chop_table = synthetic_table(shift=0.5)
    assert model.chop_full_scale(start=0.905) == pytest.approx(0.08)


@pytest.mark.parametrize("through", [0.0, -0.15])
def test_chopped_gain_of_a_single_pole(through):
    gain, pole = 4.0, 50e3
    chop = 31.25e3
    half = 0.5 / chop
    tau = 1 / (2 * math.pi * pole)
    lead = 0.5e-6
    value = chopped_gain(lambda f: gain / (1 + 1j * f / pole) + through, chop, 10e6, lead=lead)
    # the periodic steady state of a first-order lag, lead before the edge
    time = half - lead
    expected = gain * (1 - 2 * math.exp(-time / tau) / (1 + math.exp(-half / tau))) + through
    assert value == pytest.approx(expected, rel=5e-4)


def test_chopped_gain_of_the_front_end_is_its_settled_gain():
    model = front_end(gm=1e-3, conductance=1e-9)
    assert model.chop_gain() == pytest.approx(abs(model.gain(1e3)[0]), rel=2e-3)


def test_chopper_weights_sum_to_one():
    _, weights = odd_harmonics(1.0, 2e6)
    assert np.sum(weights) == pytest.approx(1.0, abs=1e-6)


def test_chop_noise_of_a_white_density_is_white_times_folding():
    # a 20 Gohm element across each cf gives the response its high-pass corner
    model = front_end(gm=1e-4, conductance=1e-9)
    for name in ("self_input", "feedback", "self_output"):
        setattr(model.admittances, name, getattr(model.admittances, name) + 1 / 20e9)
    white = 40e-9
    model.noise_density = lambda frequency: np.full(np.shape(frequency), white)
    total, density, folding = model.chop_noise()
    _, f_high = model.corners()
    assert folding == pytest.approx(1 + 2 * 3e-6 ** 2 * math.pi / 2 * f_high / 16e-6)
    # harmonics above the admittances' 10 MHz carry 0.13% of the weight
    assert density == pytest.approx(white * math.sqrt(folding), rel=1e-3)
    assert total == pytest.approx(density * math.sqrt(99.0))
