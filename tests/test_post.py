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


def write_response(folder, name, outp, outn):
    frequency = np.array([900.0, 1000.0, 1100.0])
    rows = [f"{f:.6e} {outp.real:.9e} {outp.imag:.9e} {f:.6e} {outn.real:.9e} {outn.imag:.9e}" for f in frequency]
    (folder / name).write_text("\n".join(rows) + "\n")


def test_rejection_from_known_responses(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "op.txt").write_text("out_cm = 0.905\nout_dm = 1e-6\nin_cm = 0.904\n")
    write_response(tmp_path, "rejection_dm.txt", 2.0 + 0j, -2.0 + 0j)
    write_response(tmp_path, "rejection_cm.txt", 1.0002e-3 + 0j, 1.0e-3 + 0j)
    write_response(tmp_path, "rejection_supply.txt", 0.0 + 4e-5j, 0.0 + 0j)
    post.rejection()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cmrr_db"]) == pytest.approx(20 * math.log10(4.0 / 2e-7), abs=0.01)
    assert float(printed["psrr_db"]) == pytest.approx(20 * math.log10(4.0 / 4e-5), abs=0.01)


def test_rejection_refuses_a_latched_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "op.txt").write_text("out_cm = 1.811\nout_dm = 0.0\nin_cm = 1.81\n")
    with pytest.raises(MeasureError, match="false operating point"):
        post.rejection()
