import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pipvane import post
from pipvane.measure import MeasureError

CASES = Path(__file__).parent / "cases"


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


def test_tail_settling_of_a_known_decay():
    time = np.linspace(0, 60e-6, 60001)
    step = np.where(time >= 5e-6, 0.04 * np.exp(-(time - 5e-6) / 0.5e-6), 0.0)
    voltage = 0.39 - step
    expected = 0.5e-6 * math.log(0.04 / 2e-3)
    assert post.tail_settling(time, voltage, 5e-6, 30e-6) == pytest.approx(expected, abs=2e-8)


def write_loop(folder, prefix, frequency, loop_p, loop_n, sign, ratio=1e-9):
    # ratio is Zs/Zl at the injection point, the driving side's impedance over the OTA input's;
    # a small ratio is a voltage-driven point, where the current injection nearly all goes one way
    voltage_ratio = [t * (1 + ratio) + ratio for t in (loop_p, loop_n)]
    current_ratio = [t * (1 + 1 / ratio) + 1 / ratio for t in (loop_p, loop_n)]
    forward = [1 / (1 + t) for t in voltage_ratio]
    back = [f - 1 for f in forward]
    current = [t / (1 + t) for t in current_ratio]
    drive = [1, sign]
    columns = [forward[0] * drive[0], forward[1] * drive[1], back[0] * drive[0], back[1] * drive[1]]
    rows = []
    for k, f in enumerate(frequency):
        rows.append(" ".join(f"{f:.9e} {c[k].real:.12e} {c[k].imag:.12e}" for c in columns))
    (folder / f"{prefix}_v.txt").write_text("\n".join(rows) + "\n")
    currents = [current[0] * drive[0], current[1] * drive[1]]
    rows = [" ".join(f"{f:.9e} {c[k].real:.12e} {c[k].imag:.12e}" for c in currents) for k, f in enumerate(frequency)]
    (folder / f"{prefix}_i.txt").write_text("\n".join(rows) + "\n")


def two_pole_unity(gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_differential_loop_from_both_halves(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.geomspace(10, 1e9, 600)
    s = 1j * frequency
    loop_gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))
    write_loop(tmp_path, "loop", frequency, loop_gain, loop_gain, -1)
    post.loop("loop", "pm_deg", -1)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(51.8, abs=0.5)


def test_halves_read_with_the_wrong_sign_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.geomspace(10, 1e9, 600)
    s = 1j * frequency
    loop_gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))
    write_loop(tmp_path, "loop", frequency, loop_gain, loop_gain, -1)
    with pytest.raises(MeasureError, match="wrong sign"):
        post.loop("loop", "pm_deg", 1)


def test_loop_with_a_finite_injection_ratio(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.geomspace(10, 1e9, 600)
    s = 1j * frequency
    loop_gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))
    write_loop(tmp_path, "loop", frequency, loop_gain, loop_gain, -1, ratio=0.5)
    post.loop("loop", "pm_deg", -1)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    unity = two_pole_unity(1000, 1e3, 1e6)
    margin = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(printed["fu_hz"]) == pytest.approx(unity, rel=0.01)


def write_func(folder, release):
    time = np.linspace(0, 2.1e-3, 8401)
    sine = np.sin(2 * np.pi * 1e3 * time)
    fast_settle = np.where(time < release, 1.8, 0.0)
    input_cm = 0.92 - 0.02 * time / 2.1e-3
    columns = [0.9 + 0.3 * sine, 0.9 - 0.3 * sine, input_cm, input_cm, fast_settle]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "func.txt").write_text("\n".join(rows) + "\n")
    columns = [0.15 * sine, 0.9 + 0.3 * sine, 0.9 - 0.3 * sine]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "func_sine.txt").write_text("\n".join(rows) + "\n")


def test_input_common_mode_read_at_the_release(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_func(tmp_path, 76.6e-6)
    post.func()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gain"]) == pytest.approx(4.0, rel=1e-3)
    assert float(printed["t_release_us"]) == pytest.approx(76.6, abs=0.25)
    assert float(printed["vin_cm_release_v"]) == pytest.approx(0.92 - 0.02 * 76.6e-6 / 2.1e-3, abs=1e-4)


def test_gates_that_never_open_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_func(tmp_path, 1.0)
    with pytest.raises(MeasureError, match="falls 0 times"):
        post.func()


def write_slew(folder, rates, taus):
    # rates (V/s) in the order outp rise, outn fall, outp fall, outn rise; tail time constants
    # in the order tail_n and tail_p at the first edge, then at the second
    time = np.linspace(0, 60e-6, 6001)

    def ramp(start, rate):
        return np.clip((time - start) * rate, 0, 0.6)

    def kick(start, tau):
        return np.where(time > start + 1e-9, 0.04 * np.exp(-(time - start) / tau), 0.0)

    outp = 0.9 + ramp(5e-6, rates[0]) - ramp(30e-6, rates[2])
    outn = 0.9 - ramp(5e-6, rates[1]) + ramp(30e-6, rates[3])
    tail_n = 0.4 + kick(5e-6, taus[0]) + kick(30e-6, taus[2])
    tail_p = 1.3 - kick(5e-6, taus[1]) - kick(30e-6, taus[3])
    columns = [outp, outn, tail_n, tail_p]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "slew.txt").write_text("\n".join(rows) + "\n")
    (folder / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.0\nin_cm = 0.9\n")


@pytest.mark.parametrize("rates", [[0.5e6, 0.9e6, 1.3e6, 1.1e6], [1.3e6, 0.9e6, 1.1e6, 0.5e6]])
def test_slew_takes_the_slowest_edge(tmp_path, monkeypatch, capsys, rates):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_slew(tmp_path, rates, [0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6])
    post.slew()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["sr_v_per_us"]) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("taus", [[1.2e-6, 0.4e-6, 0.7e-6, 0.5e-6], [0.5e-6, 0.7e-6, 0.4e-6, 1.2e-6]])
def test_tail_settle_takes_the_slowest_tail(tmp_path, monkeypatch, capsys, taus):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_slew(tmp_path, [1e6, 1e6, 1e6, 1e6], taus)
    post.slew()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["tail_settle_us"]) == pytest.approx(1.2 * math.log(0.04 / 2e-3), abs=0.015)


def write_spectrum(folder, density, gain):
    frequency = np.geomspace(10, 100e3, 200)
    rows = [f"{f:.9e} {density:.9e}" for f in frequency]
    (folder / "onoise.txt").write_text("\n".join(rows) + "\n")
    frequency = np.geomspace(10, 100e3, 81)
    rows = [f"{f:.9e} {gain.real:.9e} {gain.imag:.9e}" for f in frequency]
    (folder / "gain.txt").write_text("\n".join(rows) + "\n")


def test_input_noise_of_a_white_spectrum(tmp_path):
    shutil.copy(CASES / "balanced_op.txt", tmp_path / "op.txt")
    write_spectrum(tmp_path, 80e-9, 3.2 + 2.4j)
    total, density, gain_1k = post.input_noise(str(tmp_path))
    assert total == pytest.approx(80e-9 * math.sqrt(20e3 - 100) / 4.0, rel=1e-3)
    assert density == pytest.approx(20e-9, rel=1e-6)
    assert gain_1k == pytest.approx(4.0, rel=1e-6)


def write_release_run(folder, offset, start_dm=0.0):
    time = np.linspace(0, 2.35e-3, 9401)
    source = 0.15 * np.sin(2 * math.pi * 1e3 * time)
    vod = np.where(time < 250e-6, start_dm, 4 * (source - 0.15) + offset)
    columns = [source, 0.9 + vod / 2, 0.9 - vod / 2]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "release.txt").write_text("\n".join(rows) + "\n")
    (folder / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.0\nin_cm = 0.9\n")


def test_release_offset_of_a_known_residue(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_release_run(tmp_path, 0.6 + 3e-3)
    post.release()
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    printed = dict(line.split(" = ") for line in lines)
    assert float(printed["offset_mv"]) == pytest.approx(3.0, abs=1e-3)


def test_release_from_an_unchecked_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_release_run(tmp_path, 0.6, start_dm=0.03)
    with pytest.raises(MeasureError, match="not at the operating point"):
        post.release()


def test_truncated_release_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_release_run(tmp_path, 0.6)
    lines = (tmp_path / "release.txt").read_text().splitlines()
    (tmp_path / "release.txt").write_text("\n".join(lines[:6000]) + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        post.release()


def test_slew_from_an_unchecked_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_slew(tmp_path, [1e6, 1e6, 1e6, 1e6], [0.5e-6] * 4)
    (tmp_path / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.05\nin_cm = 0.9\n")
    with pytest.raises(MeasureError, match="not at the operating point"):
        post.slew()


def write_iq_run(folder, outp_start):
    time = np.linspace(0, 200e-6, 201)
    outp = np.full_like(time, 0.9)
    outp[0] = outp_start
    rows = [f"{t:.9e} {p:.9e} {t:.9e} 0.9" for t, p in zip(time, outp)]
    (folder / "iq.txt").write_text("\n".join(rows) + "\n")
    (folder / "op.txt").write_text("out_cm = 0.9\nout_dm = 0.0\nin_cm = 0.9\n")


def test_iq_from_the_checked_start_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_iq_run(tmp_path, 0.9)
    post.iq()


def test_iq_from_an_unchecked_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_iq_run(tmp_path, 1.7)
    with pytest.raises(MeasureError, match="not at the operating point"):
        post.iq()


def write_wake(folder, gain=4.0, step_mv=0.0, asleep=(5e-3, 15e-3), ready_at=15.13e-3):
    time = np.linspace(0, 16.2e-3, 32401)
    enable = np.where((time > asleep[0]) & (time < asleep[1]), 0.0, 1.8)
    ready = np.where(((time > 4.17e-3) & (time < asleep[0])) | (time > ready_at), 1.8, 0.0)
    settle = np.where((time > asleep[0]) & (time < ready_at - 64e-6), 1.8, 0.0)
    source = 0.15 * np.sin(2 * np.pi * 1e3 * time)
    # the common mode steps down by step_mv 20 us after the rise of ready
    cm = 0.9 + np.where(time > ready_at + 20e-6, -step_mv * 1e-3, 0.0)
    columns = [source, cm + gain * source / 2, cm - gain * source / 2, settle, ready, enable,
               np.full_like(time, 0.31), np.full_like(time, 1.27)]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "wake.txt").write_text("\n".join(rows) + "\n")


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_wake_of_a_known_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, gain=3.96)
    post.wake()
    printed = printed_figures(capsys)
    assert printed["wake_us"] == pytest.approx(130, abs=1)
    assert printed["wake_gain"] == pytest.approx(3.96, rel=1e-3)
    assert printed["wake_cm_mv"] == pytest.approx(0, abs=0.01)
    assert printed["vgp_wake_v"] == pytest.approx(0.31)


def test_wake_common_mode_against_the_settled_level(tmp_path, monkeypatch, capsys):
    # a level held from before ready reads above the period's mean by the step, less the
    # 20 us of the period that still has the old level
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, step_mv=12.0)
    post.wake()
    assert printed_figures(capsys)["wake_cm_mv"] == pytest.approx(12.0 * 0.98, abs=0.05)


def test_wake_without_a_running_state_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, asleep=(3e-3, 13e-3), ready_at=13.13e-3)
    with pytest.raises(MeasureError, match="running state"):
        post.wake()


def test_wake_without_ready_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wake(tmp_path, ready_at=17e-3)
    with pytest.raises(MeasureError, match="rises 0 times"):
        post.wake()


def write_iq_off(folder, chop_max=0.0, enable_max=0.0):
    (folder / "iq_off.txt").write_text(
        f"idd_off_na = 1.2\ninp_na = 3e-05\ninn_na = 3e-05\nibias_na = 0.0001\n"
        f"chop_max = {chop_max}\nsettle_min = 1.8\nhold_min = 1.8\nenable_max = {enable_max}\n")


def test_iq_off_prints_its_currents(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_iq_off(tmp_path)
    post.iq_off()
    assert printed_figures(capsys) == {"idd_off_na": 1.2, "inp_na": 3e-05, "inn_na": 3e-05, "ibias_na": 0.0001}


@pytest.mark.parametrize("levels, message", [
    ({"chop_max": 1.8}, "chop reaches"),
    ({"enable_max": 1.8}, "not powered down"),
])
def test_iq_off_with_the_logic_awake_fails(tmp_path, monkeypatch, levels, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_iq_off(tmp_path, **levels)
    with pytest.raises(MeasureError, match=message):
        post.iq_off()


def test_iq_off_without_its_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="no such file"):
        post.iq_off()


def write_bias_ready(folder, tau, ready_at=4.1725e-3):
    time = np.linspace(0, 6.5e-3, 6501)
    ready = np.where(time > ready_at, 1.8, 0.0)
    vgp = 0.31 + 0.5 * np.exp(-time / tau)
    vgn = 1.27 - 0.5 * np.exp(-time / tau)
    columns = [ready, np.zeros_like(time), vgp, vgn]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    (folder / "bias_ready.txt").write_text("\n".join(rows) + "\n")


def test_bias_ready_of_a_known_approach(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bias_ready(tmp_path, tau=0.5e-3)
    post.bias_ready()
    last = np.linspace(5.5e-3, 6.5e-3, 1001)
    expected = 0.5 * (math.exp(-4.1725e-3 / 0.5e-3) - np.mean(np.exp(-last / 0.5e-3))) * 1e3
    assert printed_figures(capsys)["gate_mv"] == pytest.approx(expected, rel=0.02)


def test_bias_ready_still_moving_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_bias_ready(tmp_path, tau=3e-3)
    with pytest.raises(MeasureError, match="still moves"):
        post.bias_ready()
