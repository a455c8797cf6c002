import importlib.util
import math
import os

import numpy as np
import pytest

from pipvane.measure import MeasureError

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plot_datasheet.py")
spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

CORNERS = ("tt", "ss_cold", "ff_hot")


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def band_pass(frequency, gain, low, high):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def write_run(folder, thd_corners=("tt", "ff_hot")):
    for corner in CORNERS:
        frequency = np.geomspace(0.01, 1e8, 201)
        gain = band_pass(frequency, 4.0, 3.0, 3e5)
        write_table(folder / "spec/ac" / corner / "ac.txt",
                    [frequency, (gain / 2).real, (gain / 2).imag, frequency, (-gain / 2).real, (-gain / 2).imag])

        frequency = np.geomspace(100, 2e4, 47)
        write_table(folder / "spec/noise" / corner / "gain.txt", [frequency, np.full(47, 4.0), np.zeros(47)])
        frequency = np.geomspace(100, 25e3, 96)
        write_table(folder / "spec/noise" / corner / "onoise.txt", [frequency, 4 * 20e-9 * np.sqrt(1 + 1e3 / frequency)])
        frequency = np.geomspace(1, 3e6, 131)
        write_table(folder / "spec/noise" / corner / "gain_wide.txt", [frequency, np.full(131, 4.0), np.zeros(131)])
        write_table(folder / "spec/noise" / corner / "onoise_wide.txt", [frequency, 4 * 20e-9 * np.sqrt(1 + 1e3 / frequency)])
        (folder / "spec/noise" / corner / "post.log").write_text("vn_uvrms = 10.3\nchopped mode, estimate: floor 54.0 nV/rtHz\nchop_density_est_nv = 54.0\n")

        time = np.linspace(0, 60e-6, 6001)
        outp = 0.9 + 0.3 * ((time > 5e-6) & (time < 30e-6))
        write_table(folder / "spec/slew" / corner / "slew.txt",
                    [time, outp, time, 1.8 - outp, time, np.full(6001, 0.39), time, np.full(6001, 1.37)])

    for corner in ("tt", "ff_hot"):
        ota = folder / "spec/model" / corner / "ota"
        vid = np.linspace(-0.4, 0.4, 401)
        current = 50e-6 * np.tanh(vid / 0.05)
        zero = np.zeros_like(vid)
        write_table(ota / "ota_input_sweep.txt", [vid, -current, vid, current, vid, zero, vid, zero])
        vod = np.linspace(-1.3, 1.3, 261)
        write_table(ota / "ota_output_sweep.txt", [vod, 1e-7 * vod, vod, -1e-7 * vod, vod, 0 * vod, vod, 0 * vod])

        time = np.linspace(0, 0.524288, 401)
        write_table(folder / "spec/model" / corner / "offset_decay.txt", [time, 0.6 * np.exp(-time / 0.4)])

    time = np.linspace(0, 16.2e-3, 16201)
    enable = 1.8 * ((time < 5e-3) | (time > 15e-3))
    settle = 1.8 * ((time > 5e-3) & (time < 15.067e-3))
    ready = 1.8 * ((time > 4.17e-3) & (time < 5e-3) | (time > 15.13e-3))
    source = 0.15 * np.sin(2 * math.pi * 1e3 * time)
    outp = 0.9 + 2 * source
    columns = [source, outp, 1.8 - outp, settle, ready, enable, np.full_like(time, 0.3), np.full_like(time, 1.3)]
    write_table(folder / "spec/wake/tt/wake.txt", [value for column in columns for value in (time, column)])

    for corner in thd_corners:
        time = np.linspace(0, 64e-3, 64 * 256 + 1)
        vod = 0.6 * np.sin(2 * math.pi * 1e3 * time) + 0.6e-3 * np.sin(2 * math.pi * 3e3 * time)
        write_table(folder / "spec/model" / corner / "thd_record.txt", [time, vod])
    return folder


def test_a_complete_run_loads(tmp_path):
    data = plot.load(str(write_run(tmp_path)))
    assert set(data["closed_loop"]) == set(CORNERS)
    assert set(data["step"]) == {"tt", "ss_cold"}
    assert set(data["ota"]) == {"tt", "ff_hot"}
    frequency, gain_db, phase = data["closed_loop"]["tt"]
    assert np.interp(3.0, np.log10(frequency), gain_db) == pytest.approx(20 * math.log10(4), abs=0.01)
    assert np.interp(3.0, np.log10(frequency), phase) == pytest.approx(0, abs=1)
    frequency, density = data["noise"]["ff_hot"]
    assert density[0] == pytest.approx(20e-9 * math.sqrt(11), rel=1e-6)


def test_output_currents_follow_the_ammeters(tmp_path):
    data = plot.load(str(write_run(tmp_path)))
    (vid, outp, outn), (vod, current) = data["ota"]["tt"]
    assert outp[-1] == pytest.approx(50e-6 * math.tanh(8), rel=1e-6)
    assert outn[-1] == pytest.approx(-outp[-1], rel=1e-6)
    assert current[-1] == pytest.approx(1.3e-7, rel=1e-6)


def test_spectrum_of_a_known_record(tmp_path):
    write_run(tmp_path)
    frequency, level = plot.thd_spectrum(str(tmp_path), "tt")
    assert frequency[-1] == pytest.approx(10e3)
    assert level[np.argmin(abs(frequency - 1e3))] == pytest.approx(0, abs=1e-9)
    assert level[np.argmin(abs(frequency - 3e3))] == pytest.approx(-60, abs=0.05)
    assert level[np.argmin(abs(frequency - 5e3))] < -150


def cut_last_row(path):
    text = path.read_text()
    path.write_text(text[:-8])


def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[3] = "ngspice: simulation interrupted\n"
    path.write_text("".join(lines))


def shorten(path, rows):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:rows]))


@pytest.mark.parametrize("name, spoil, message", [
    ("spec/ac/ss_cold/ac.txt", os.remove, "no such file"),
    ("spec/noise/tt/gain.txt", cut_last_row, "cut short"),
    ("spec/slew/ss_cold/slew.txt", garble, "not a row of numbers"),
    ("spec/slew/tt/slew.txt", lambda path: shorten(path, 5000), "truncated"),
    ("spec/ac/ff_hot/ac.txt", lambda path: shorten(path, 150), "expected 0.01 to 1e\\+08 Hz"),
    ("spec/ac/tt/ac.txt", lambda path: path.write_text("".join(path.read_text().splitlines(True)[40:])),
     "runs from 1 to 1e\\+08 Hz"),
    ("spec/noise/ff_hot/onoise.txt", lambda path: shorten(path, 80), "expected 100 to 20000 Hz"),
    ("spec/model/tt/ota/ota_output_sweep.txt", lambda path: shorten(path, 200), "expected -1.3 to 1.3 V"),
    ("spec/model/ff_hot/thd_record.txt", os.remove, "no such file"),
    ("spec/model/tt/thd_record.txt", lambda path: shorten(path, 9000), "truncated"),
    ("spec/model/ff_hot/offset_decay.txt", lambda path: shorten(path, 300), "different times"),
    ("spec/model/tt/offset_decay.txt", lambda path: path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\n"), "not a text file"),
    ("spec/wake/tt/wake.txt", lambda path: shorten(path, 15000), "truncated"),
])
def test_a_bad_input_is_refused_and_nothing_is_drawn(tmp_path, name, spoil, message):
    run = write_run(tmp_path / "run")
    out = tmp_path / "out"
    out.mkdir()
    spoil(run / name)
    with pytest.raises(MeasureError, match=message):
        plot.main(str(run), str(out))
    assert os.listdir(out) == []


def test_a_run_without_the_model_is_refused(tmp_path):
    run = write_run(tmp_path / "run")
    for corner in ("tt", "ff_hot"):
        os.rename(run / "spec/model" / corner, tmp_path / corner)
    with pytest.raises(MeasureError, match="no model run at tt"):
        plot.load(str(run))


def test_a_record_ruled_by_a_harmonic_is_refused(tmp_path):
    path = tmp_path / "spec/model/tt/thd_record.txt"
    time = np.linspace(0, 64e-3, 64 * 256 + 1)
    write_table(path, [time, 1e-3 * np.sin(2 * math.pi * 1e3 * time) + 0.1 * np.sin(2 * math.pi * 2e3 * time)])
    with pytest.raises(MeasureError, match="not the 1 kHz fundamental"):
        plot.thd_spectrum(str(tmp_path), "tt")
