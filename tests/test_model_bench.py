import math

import pytest

from pipvane import model_bench
from pipvane.measure import MeasureError


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_model_bench_noise_figure_lines(capsys):
    model_bench.noise_figures(20e-6, 10e-6)
    lines = printed(capsys)
    assert lines["vn_uvrms"] == pytest.approx(20.0)
    assert lines["transistor_vn_uvrms"] == pytest.approx(10.0)
    assert lines["noise_err_db"] == pytest.approx(20 * math.log10(2), abs=1e-4)


def test_noise_error_is_the_same_either_way():
    assert model_bench.error_db(5e-6, 10e-6) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_model_bench_offset_figure_lines(capsys):
    model_bench.offset_figures(-0.588, -0.6)
    lines = printed(capsys)
    assert lines["offset_start_v"] == pytest.approx(-0.588)
    assert lines["transistor_offset_start_v"] == pytest.approx(-0.6)
    assert lines["offset_start_err_pct"] == pytest.approx(2.0, abs=1e-6)


def test_gain_error_of_a_known_gain():
    assert model_bench.gain_error_pct(3.98) == pytest.approx(0.5)


@pytest.mark.parametrize("model_value, transistor_value", [(1e-5, 0.0), (0.0, 1e-5), (float("nan"), 1e-5)])
def test_noise_error_refuses_a_missing_figure(model_value, transistor_value):
    with pytest.raises(MeasureError):
        model_bench.error_db(model_value, transistor_value)


@pytest.mark.parametrize("model_value, transistor_value", [(-0.6, 0.0), (float("nan"), -0.6)])
def test_percent_error_refuses_a_missing_figure(model_value, transistor_value):
    with pytest.raises(MeasureError):
        model_bench.error_pct(model_value, transistor_value)
