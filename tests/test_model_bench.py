import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pipvane import model_bench
from pipvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"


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


def test_model_bench_drift_figure_lines(capsys):
    model_bench.drift_figures(-13.2, -12.0)
    lines = printed(capsys)
    assert lines["offset_drift_v_per_s"] == pytest.approx(-13.2)
    assert lines["transistor_offset_drift_v_per_s"] == pytest.approx(-12.0)
    assert lines["drift_err_pct"] == pytest.approx(10.0, abs=1e-6)


def write_release(folder, stop=2.25e-3, start_dm=0.0):
    # balanced while the gates are closed, then the sine on an offset and a drift
    time = np.linspace(0, stop, int(round(stop / 0.25e-6)) + 1)
    source = 0.075 * np.cos(2 * math.pi * 1e3 * time)
    vod = np.where(time < model_bench.RELEASE, start_dm, 4 * source - 0.6 + 20.0 * (time - model_bench.RELEASE))
    columns = [source, 0.9 + vod / 2, 0.9 - vod / 2]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "release.txt").write_text("\n".join(rows) + "\n")
    (folder / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.0\nin_cm = 0.9\n")


def test_transistor_release_offset_and_drift(tmp_path):
    write_release(tmp_path)
    offset, drift = model_bench.transistor_release(str(tmp_path))
    assert offset == pytest.approx(-0.6, abs=1e-6)
    assert drift == pytest.approx(20.0, rel=1e-4)


def test_missing_release_run_fails(tmp_path):
    (tmp_path / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.0\nin_cm = 0.9\n")
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.transistor_release(str(tmp_path))


def test_release_run_without_its_operating_point_fails(tmp_path):
    write_release(tmp_path)
    (tmp_path / "op.txt").unlink()
    with pytest.raises(MeasureError, match="op.txt: no such file"):
        model_bench.transistor_release(str(tmp_path))


def test_release_run_from_another_operating_point_fails(tmp_path):
    write_release(tmp_path, start_dm=0.05)
    with pytest.raises(MeasureError, match="not at the operating point"):
        model_bench.transistor_release(str(tmp_path))


def test_truncated_release_run_fails(tmp_path):
    write_release(tmp_path, stop=1.5e-3)
    with pytest.raises(MeasureError, match="truncated"):
        model_bench.transistor_release(str(tmp_path))


def test_garbled_release_run_fails(tmp_path):
    shutil.copy(CASES / "garbled_release.txt", tmp_path / "release.txt")
    (tmp_path / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.0\nin_cm = 0.9\n")
    with pytest.raises(MeasureError, match=":3:"):
        model_bench.transistor_release(str(tmp_path))


def test_drift_against_a_missing_transistor_drift_fails():
    with pytest.raises(MeasureError):
        model_bench.drift_figures(-13.2, 0.0)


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


def chopper_phase(time):
    """The drift bench's phase: zero until 25 us, then +1 and -1 for 16 us each."""
    after = time - 25e-6
    phase = np.where(np.floor(after / 16e-6) % 2 == 0, 1.0, -1.0)
    return np.where(time < 25e-6, 0.0, phase)


def write_chop_drift(folder, slope=-0.28, stop=2.0e-3, start_cm=0.9076, ripple=2e-4, phase_swing=True):
    time = np.linspace(0, stop, int(round(stop / 0.1e-6)) + 1)
    phase = chopper_phase(time) if phase_swing else np.zeros_like(time)
    common = start_cm + slope * np.clip(time - model_bench.DRIFT_RELEASE, 0, None)
    columns = [common + ripple * phase, common - ripple * phase + 1e-4 * phase, phase]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "chop_drift.txt").write_text("\n".join(rows) + "\n")


def test_chop_drift_slope_and_level(tmp_path):
    write_chop_drift(tmp_path)
    slope, level = model_bench.transistor_chop_drift(str(tmp_path), 0.9076)
    assert slope == pytest.approx(-0.28, rel=1e-3)
    middle = (model_bench.DRIFT_FIT + model_bench.DRIFT_END) / 2 - model_bench.DRIFT_RELEASE
    assert level == pytest.approx(0.9076 - 0.28 * middle, abs=2e-5)


def test_truncated_chop_drift_run_fails(tmp_path):
    write_chop_drift(tmp_path, stop=1.5e-3)
    with pytest.raises(MeasureError, match="truncated"):
        model_bench.transistor_chop_drift(str(tmp_path), 0.9076)


def test_chop_drift_from_another_level_fails(tmp_path):
    write_chop_drift(tmp_path, start_cm=0.93)
    with pytest.raises(MeasureError, match="output common mode"):
        model_bench.transistor_chop_drift(str(tmp_path), 0.9076)


def test_chop_drift_without_the_chopper_fails(tmp_path):
    write_chop_drift(tmp_path, phase_swing=False)
    with pytest.raises(MeasureError, match="phase"):
        model_bench.transistor_chop_drift(str(tmp_path), 0.9076)


def test_missing_chop_drift_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.transistor_chop_drift(str(tmp_path), 0.9076)


def test_model_bench_chop_drift_figure_lines(capsys):
    model_bench.chop_drift_figures(-0.015, -0.3)
    lines = printed(capsys)
    assert lines["chop_drift_model_v_per_s"] == pytest.approx(-0.015)
    assert lines["chop_drift_transistor_v_per_s"] == pytest.approx(-0.3)
    assert lines["chop_drift_err_pct"] == pytest.approx(95.0)
    with pytest.raises(MeasureError):
        model_bench.chop_drift_figures(-0.015, 0.0)


def write_output_ac(folder, capacitance):
    frequency = np.geomspace(1e3, 1e5, 21)
    current = -2j * np.pi * frequency * capacitance
    rows = [f"{f:.6e} {c.real:.6e} {c.imag:.6e}" for f, c in zip(frequency, current)]
    (folder / "output_ac.txt").write_text("\n".join(rows) + "\n")


def test_output_load_reads_the_capacitance(tmp_path):
    write_output_ac(tmp_path, 13.9e-12)
    assert model_bench.output_load(str(tmp_path)) == pytest.approx(13.9e-12, rel=1e-3)


def test_output_load_refuses_a_load_far_from_10_pf(tmp_path):
    write_output_ac(tmp_path, 1e-9)
    with pytest.raises(MeasureError, match="not a 10 pF load"):
        model_bench.output_load(str(tmp_path))
