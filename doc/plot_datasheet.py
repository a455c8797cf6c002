import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy as np

from pipvane import measure, post
from pipvane.measure import MeasureError
from pipvane.model import read_sweep

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100
FULL_SCALE = 0.6
DECAY_LIMIT = 3.0
THD_FREQUENCY = 1e3
THD_PERIODS = 64
THD_ORDERS = range(2, 8)
SPECTRUM_TOP = 10e3
NOISE_BAND = (100.0, 20e3)
CHOP_HZ = post.CHOP_HZ
# the wake run's enable rises at 15 ms, and ready some 130 us later
WAKE_VIEW = (14.9e-3, 15.5e-3)
WAKE_RISE = 15e-3


# reading

def checked(path):
    """The path of a file that exists and ends on a whole line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        if handle.tell() == 0:
            raise MeasureError(f"{path}: empty")
        handle.seek(-1, os.SEEK_END)
        # wrdata and savetxt end every row on a newline, so a file without one was cut mid-row
        if handle.read(1) != b"\n":
            raise MeasureError(f"{path}: the last row is cut short")
    return path


def guarded(reader, path, *args, **options):
    try:
        return reader(checked(path), *args, **options)
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")


def spans(path, axis, low, high, unit):
    """Refuse an axis that does not run from low to high."""
    if axis[0] > low + 1e-6 * abs(low) or axis[-1] < high - 1e-6 * abs(high):
        raise MeasureError(f"{path}: runs from {axis[0]:.6g} to {axis[-1]:.6g} {unit}, "
                           f"expected {low:.6g} to {high:.6g} {unit}")


def corner_file(run, bench, corner, name):
    return os.path.join(run, "spec", bench, corner, name)


def closed_loop(run, corner):
    path = corner_file(run, "ac", corner, "ac.txt")
    frequency, (outp, outn) = guarded(measure.read_complex, path, 2)
    table = guarded(measure.read_columns, path, 6)
    if not np.allclose(table[:, 3], frequency):
        raise MeasureError(f"{path}: v(outn) has its own frequency axis")
    spans(path, frequency, 0.01, 100e6, "Hz")
    gain = outp - outn
    if np.any(gain == 0):
        raise MeasureError(f"{path}: the gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    middle = np.interp(math.log(1e3), np.log(frequency), phase)
    phase -= 360.0 * round(middle / 360.0)
    return frequency, 20 * np.log10(np.abs(gain)), phase


def input_noise(run, corner):
    path = corner_file(run, "noise", corner, "gain.txt")
    frequency, (gain,) = guarded(measure.read_complex, path, 1)
    gain_1k = post.at_frequency(frequency, gain, 1e3)
    if gain_1k <= 0:
        raise MeasureError(f"{path}: no gain at 1 kHz")
    path = corner_file(run, "noise", corner, "onoise.txt")
    spectrum = guarded(measure.read_columns, path, 2)
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a density is not positive")
    spans(path, frequency, *NOISE_BAND, "Hz")
    return frequency, density / gain_1k


def printed_figure(path, name):
    """The one value that a post script printed as 'name = number' among its other lines."""
    with open(path) as handle:
        found = [line.split("=", 1)[1].strip() for line in handle if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines give {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number: {found[0][:40]}")


def noise_modes(run, corner="tt"):
    """The normal mode's input-referred density at tt from the wide sweep, referred by the 100 Hz
    gain as the 1 to 100 Hz figure is, and the chopped mode's estimated floor from the same run."""
    path = corner_file(run, "noise", corner, "gain_wide.txt")
    frequency, (gain,) = guarded(measure.read_complex, path, 1)
    gain_100 = post.at_frequency(frequency, gain, 100)
    path = corner_file(run, "noise", corner, "onoise_wide.txt")
    spectrum = guarded(measure.read_columns, path, 2)
    spans(path, spectrum[:, 0], 1, 1e6, "Hz")
    path = corner_file(run, "noise", corner, "post.log")
    floor = guarded(printed_figure, path, "chop_density_est_nv")
    if not floor > 0:
        raise MeasureError(f"{path}: the chopped floor is not positive")
    return spectrum[:, 0], spectrum[:, 1] / gain_100, floor * 1e-9


def step(run, corner):
    path = corner_file(run, "slew", corner, "slew.txt")
    time, (outp, outn, _, _) = guarded(measure.read_wave, path, 4, end=60e-6)
    keep = time <= 60e-6 * (1 + 1e-9)
    return time[keep], outp[keep], outn[keep]


def ota_sweeps(run, corner):
    folder = os.path.join(run, "spec", "model", corner, "ota")
    path = os.path.join(folder, "ota_input_sweep.txt")
    vid, (mp, mn, sp, sn) = guarded(read_sweep, path, 4)
    spans(path, vid, -0.4, 0.4, "V")
    pins = (vid, -(mp + sp), -(mn + sn))
    path = os.path.join(folder, "ota_output_sweep.txt")
    vod, (mp, mn, sp, sn) = guarded(read_sweep, path, 4)
    spans(path, vod, -1.3, 1.3, "V")
    return pins, (vod, ((mp + sp) - (mn + sn)) / 2)


def thd_spectrum(run, corner):
    """Line spectrum of the model's THD record in dB below its 1 kHz fundamental."""
    path = os.path.join(run, "spec", "model", corner, "thd_record.txt")
    span = THD_PERIODS / THD_FREQUENCY
    time, (vod,) = guarded(measure.read_wave, path, 1, end=span)
    if abs(time[0]) > 1e-9 * span:
        raise MeasureError(f"{path}: starts at {time[0]:.4g} s, not at the window's start")
    points = int(np.count_nonzero(time < span * (1 - 1e-9)))
    if points < 8 * span * SPECTRUM_TOP:
        raise MeasureError(f"{path}: {points} points in {span * 1e3:g} ms, too few for a spectrum to "
                           f"{SPECTRUM_TOP / 1e3:g} kHz")

    # the record holds whole periods, so a periodic Hann window puts each tone on its own bin
    grid = np.arange(points) * span / points
    samples = np.interp(grid, time, vod)
    samples -= np.mean(samples)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    if int(np.argmax(power)) != THD_PERIODS:
        raise MeasureError(f"{path}: the largest line is not the {THD_FREQUENCY / 1e3:g} kHz fundamental")
    frequency = np.arange(len(power)) / span
    keep = frequency <= SPECTRUM_TOP * (1 + 1e-9)
    level = 10 * np.log10(np.maximum(power[keep], 1e-300) / power[THD_PERIODS])
    return frequency[keep], level


def offset_decay(run, corner):
    path = os.path.join(run, "spec", "model", corner, "offset_decay.txt")
    time, (offset,) = guarded(measure.read_wave, path, 1)
    if abs(time[0]) > 1e-12:
        raise MeasureError(f"{path}: starts at {time[0]:.4g} s, not at the release")
    return time, offset


def decays(run, corners):
    """Offset records of every corner, which must all end at the same time."""
    records = {corner: offset_decay(run, corner) for corner in corners}
    ends = {corner: time[-1] for corner, (time, _) in records.items()}
    if max(ends.values()) - min(ends.values()) > 1e-9 * max(ends.values()):
        raise MeasureError("the offset records end at different times: "
                           + ", ".join(f"{corner} {end:.6g} s" for corner, end in ends.items()))
    return records


def wake(run, corner="tt"):
    path = corner_file(run, "wake", corner, "wake.txt")
    time, (_, outp, outn, fast_settle, ready, enable, _, _) = guarded(measure.read_wave, path, 8, end=16.2e-3)
    keep = (time >= WAKE_VIEW[0]) & (time <= WAKE_VIEW[1])
    if not np.any(keep):
        raise MeasureError(f"{path}: nothing between {WAKE_VIEW[0]:.4g} and {WAKE_VIEW[1]:.4g} s")
    return time[keep], enable[keep], fast_settle[keep], ready[keep], outp[keep], outn[keep]


def model_corners(run):
    return [corner for corner in CORNERS if os.path.isdir(os.path.join(run, "spec", "model", corner))]


def load(run):
    if not os.path.isdir(os.path.join(run, "spec")):
        raise MeasureError(f"{run}: no spec folder, so not a signoff run")
    present = model_corners(run)
    if "tt" not in present:
        raise MeasureError(f"{os.path.join(run, 'spec', 'model', 'tt')}: no model run at tt")
    return {
        "closed_loop": {corner: closed_loop(run, corner) for corner in CORNERS},
        "noise": {corner: input_noise(run, corner) for corner in CORNERS},
        "modes": noise_modes(run),
        "step": {corner: step(run, corner) for corner in ("tt", "ss_cold")},
        "ota": {corner: ota_sweeps(run, corner) for corner in present},
        "thd": {corner: thd_spectrum(run, corner) for corner in ("tt", "ff_hot")},
        "decay": decays(run, present),
        "wake": wake(run),
    }


# drawing

def figure(rows=1, columns=1, **options):
    # matplotlib is imported here, so the readers run and are tested without it
    import matplotlib
    from matplotlib.figure import Figure

    matplotlib.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    fig = Figure(figsize=SIZE)
    return fig, fig.subplots(rows, columns, **options)


def grid(axes):
    axes.grid(True, which="major", linewidth=0.4, color="0.8")
    axes.grid(True, which="minor", linewidth=0.3, color="0.92")


def draw_closed_loop(data):
    fig, (magnitude, phase) = figure(2, 1, sharex=True)
    for corner, (frequency, gain_db, phase_deg) in data.items():
        magnitude.semilogx(frequency, gain_db, color=COLOURS[corner], linewidth=1, label=corner)
        phase.semilogx(frequency, phase_deg, color=COLOURS[corner], linewidth=1)
    magnitude.set_ylabel("gain (dB)")
    magnitude.legend(loc="lower center")
    magnitude.set_title("Closed-loop differential gain, v(outp) - v(outn)")
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(range(-270, 136, 90))
    phase.set_xlabel("frequency (Hz)")
    grid(magnitude)
    grid(phase)
    return fig


def draw_noise(data):
    fig, axes = figure()
    axes.axvspan(*NOISE_BAND, color="0.9", label="100 Hz to 20 kHz")
    for corner, (frequency, density) in data.items():
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
    axes.set_xlim(70, 35e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Input-referred noise density, output noise over the 1 kHz gain")
    axes.yaxis.set_major_formatter("{x:g}")
    axes.yaxis.set_minor_formatter(lambda value, _: f"{value:g}" if f"{value:g}"[0] in "25" else "")
    grid(axes)
    axes.legend()
    return fig


def draw_modes(data):
    frequency, density, floor = data
    fig, axes = figure()
    axes.axvspan(1, 100, color="0.9", label="1 to 100 Hz")
    axes.loglog(frequency, density * 1e9, color="black", linewidth=1, label="normal mode")
    axes.loglog([1, CHOP_HZ / 2], [floor * 1e9] * 2, color="tab:blue", linewidth=1, linestyle="--",
                label="chopped mode, estimate")
    axes.set_xlim(1, 100e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Noise density at tt in both modes, output noise over the 100 Hz gain")
    axes.yaxis.set_major_formatter("{x:g}")
    grid(axes)
    axes.legend()
    return fig


def draw_step(data):
    fig, axes = figure()
    for corner, (time, outp, outn) in data.items():
        axes.plot(time * 1e6, outp, color=COLOURS[corner], linewidth=1, label=f"{corner} outp")
        axes.plot(time * 1e6, outn, color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} outn")
    axes.set_xlim(0, 60)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output (V)")
    axes.set_title("Step response of outp and outn")
    grid(axes)
    axes.legend(ncol=2)
    return fig


def draw_output_stage(data):
    fig, (pins, output) = figure(1, 2)
    for corner, ((vid, outp, outn), (vod, current)) in data.items():
        pins.plot(vid * 1e3, outp * 1e6, color=COLOURS[corner], linewidth=1, label=f"{corner} outp")
        pins.plot(vid * 1e3, outn * 1e6, color=COLOURS[corner], linewidth=1, linestyle="--", label=f"{corner} outn")
        output.plot(vod, current * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
    pins.set_xlabel("differential input vid (mV)")
    pins.set_ylabel("current out of the output (uA)")
    output.set_xlabel("differential output vod (V)")
    output.set_ylabel("differential output current (nA)")
    pins.legend(loc="center left")
    output.legend(loc="upper left")
    grid(pins)
    grid(output)
    fig.suptitle("OTA output stage, static transfer from the model's dc sweeps", fontsize=9)
    return fig


def draw_thd(data):
    fig, axes = figure()
    for corner, (frequency, level) in data.items():
        axes.plot(frequency / 1e3, level, color=COLOURS[corner], linewidth=0.8, label=corner)
        bins = [int(np.argmin(np.abs(frequency - order * THD_FREQUENCY))) for order in THD_ORDERS]
        axes.plot(frequency[bins] / 1e3, level[bins], "o", color=COLOURS[corner], markersize=3.5, fillstyle="none")
    for order in THD_ORDERS:
        axes.annotate(f"h{order}", (order * THD_FREQUENCY / 1e3, 1), xycoords=("data", "axes fraction"),
                      xytext=(0, 2), textcoords="offset points", ha="center", va="bottom", fontsize=7)
    axes.set_ylim(top=10)
    axes.set_xlim(0, SPECTRUM_TOP / 1e3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Model output spectrum, 1 kHz, 64 periods, Hann window", pad=12)
    grid(axes)
    axes.legend(loc="upper right")
    return fig


def draw_decay(data):
    fig, axes = figure()
    limit = 0.02 * FULL_SCALE
    for corner, (time, offset) in data.items():
        axes.semilogy(time, np.abs(offset) * 1e3, color=COLOURS[corner], linewidth=1, label=corner)
    axes.axhline(limit * 1e3, color="0.4", linewidth=0.8, linestyle="--",
                 label=f"{limit * 1e3:g} mV, 2 % of the {FULL_SCALE:g} V full scale")
    axes.axvline(DECAY_LIMIT, color="0.4", linewidth=0.8, linestyle=":", label=f"{DECAY_LIMIT:g} s, decay_full_scale")
    axes.set_xlabel("time after release (s)")
    axes.set_ylabel("|differential offset| (mV)")
    axes.set_title("Model decay of a full-scale sampled offset")
    grid(axes)
    axes.legend()
    return fig


def draw_wake(data):
    time, enable, fast_settle, ready, outp, outn = data
    fig, (logic, outputs) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    shown = (time - WAKE_RISE) * 1e6
    supply = float(np.max(enable))
    for offset, (level, colour) in enumerate(((ready, "tab:red"), (fast_settle, "tab:blue"), (enable, "black"))):
        logic.plot(shown, offset + 0.7 * level / supply, color=colour, linewidth=1)
    logic.set_yticks([0.35, 1.35, 2.35], ["ready", "fast_settle", "enable"])
    logic.set_title("Wake at tt, settle_sel = 3, after 10 ms of power-down")
    outputs.plot(shown, outp, color="black", linewidth=1, label="outp")
    outputs.plot(shown, outn, color="black", linewidth=1, linestyle="--", label="outn")
    outputs.set_xlabel("time from the rise of enable (us)")
    outputs.set_ylabel("output (V)")
    outputs.legend(loc="lower right")
    grid(logic)
    grid(outputs)
    return fig


def main(run, out):
    if not os.path.isdir(out):
        raise MeasureError(f"{out}: no such folder")
    # every input is read before the first plot is drawn, so a bad run leaves no plots behind
    data = load(run)
    drawings = {
        "closed_loop.png": draw_closed_loop(data["closed_loop"]),
        "noise_density.png": draw_noise(data["noise"]),
        "noise_modes.png": draw_modes(data["modes"]),
        "slew_step.png": draw_step(data["step"]),
        "output_stage.png": draw_output_stage(data["ota"]),
        "thd_spectrum.png": draw_thd(data["thd"]),
        "offset_decay.png": draw_decay(data["decay"]),
        "wake.png": draw_wake(data["wake"]),
    }
    for name, fig in drawings.items():
        fig.tight_layout()
        fig.savefig(os.path.join(out, name), dpi=DPI)
        print(os.path.join(out, name))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUN OUT")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"plot_datasheet: {error}")
