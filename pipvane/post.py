import math
import os
import re
import sys

import numpy as np

from pipvane import measure
from pipvane.measure import MeasureError, figure


# the logic's chopper at 1 MHz: 1 MHz/32, with a hold of 3 cycles after each edge
CHOP_HZ = 1e6 / 32
HOLD_S = 3e-6


def run_file(name, folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return os.path.join(folder, name)


def operating_point(name="op.txt", folder=None):
    """Check the operating point that a small-signal deck printed, and return it."""
    values = measure.read_figures(run_file(name, folder), ["out_cm", "out_dm", "in_cm"])
    measure.check_operating_point(values["out_cm"], values["out_dm"], values["in_cm"])
    return values


def transient_start(outp, outn, op, tolerance=0.01):
    """Refuse a transient whose first point is not the operating point that was checked."""
    if abs((outp[0] + outn[0]) / 2 - op["out_cm"]) > tolerance or abs(outp[0] - outn[0] - op["out_dm"]) > tolerance:
        raise MeasureError(f"the transient starts with outputs at {outp[0]:.4g} and {outn[0]:.4g} V, "
                           "not at the operating point that was checked")


def closed_loop(frequency, gain):
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    middle = magnitude[peak] / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < middle)[0]
    above = np.nonzero(magnitude[peak:] < middle)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the response does not fall 3 dB on both sides of its peak")

    def crossing(index_low, index_high):
        logf = np.log(frequency[[index_low, index_high]])
        logm = np.log(magnitude[[index_low, index_high]])
        return math.exp(logf[0] + (math.log(middle) - logm[0]) * (logf[1] - logf[0]) / (logm[1] - logm[0]))

    low = below[-1]
    high = peak + above[0]
    return crossing(low, low + 1), crossing(high - 1, high)


def at_frequency(frequency, gain, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target} Hz lies outside the sweep")
    return float(np.interp(math.log(target), np.log(frequency), np.abs(gain)))


def ac():
    operating_point()
    frequency, (outp, outn) = measure.read_complex(run_file("ac.txt"), 2)
    gain = outp - outn
    f_low, f_high = closed_loop(frequency, gain)
    figure("gain_1k", at_frequency(frequency, gain, 1e3))
    figure("f_low_hz", f_low)
    figure("f_high_hz", f_high)


def loop(prefix, name, sign):
    """Loop gain from both halves' injections: sign -1 reads the differential loop, +1 the common-mode one.

    Reading both halves keeps the two loops apart when mismatch makes the halves differ.
    """
    frequency, (forward_p, forward_n, back_p, back_n) = measure.read_complex(run_file(prefix + "_v.txt"), 4)
    check, (current_p, current_n) = measure.read_complex(run_file(prefix + "_i.txt"), 2)
    if len(check) != len(frequency) or not np.allclose(check, frequency):
        raise MeasureError(f"{prefix}: the two injections were swept differently")
    forward = (forward_p + sign * forward_n) / 2
    if np.any(np.abs(forward) < 1e-6 * np.abs(forward_p)):
        raise MeasureError(f"{prefix}: the two halves' injections cancel, so they were read with the wrong sign")
    back = (back_p + sign * back_n) / 2
    current = (current_p + sign * current_n) / 2
    voltage_ratio = -back / forward
    current_ratio = current / (1 - current)
    gain = measure.middlebrook(voltage_ratio, current_ratio)
    figure(name, measure.phase_margin(frequency, gain))
    figure(name.replace("pm_", "fu_").replace("_deg", "_hz"), measure.unity_frequency(frequency, gain))


def loop_dm():
    operating_point()
    operating_point("op_settle.txt")
    operating_point("op_hold.txt")
    loop("loop", "pm_deg", -1)
    loop("loop_settle", "pm_settle_deg", -1)
    loop("loop_hold", "pm_hold_deg", -1)


def loop_cm():
    operating_point()
    operating_point("op_hold.txt")
    loop("loop", "pm_deg", 1)
    loop("loop_hold", "pm_hold_deg", 1)


def input_noise(folder=None):
    """Input-referred noise of the noise bench (V), 100 Hz to 20 kHz, its density at 1 kHz and the 1 kHz gain."""
    operating_point(folder=folder)
    frequency, (gain,) = measure.read_complex(run_file("gain.txt", folder), 1)
    gain_1k = at_frequency(frequency, gain, 1e3)
    spectrum = measure.read_columns(run_file("onoise.txt", folder), 2)
    total = measure.band_rms(spectrum[:, 0], spectrum[:, 1], 100, 20e3)
    density = float(np.interp(math.log(1e3), np.log(spectrum[:, 0]), spectrum[:, 1]))
    return total / gain_1k, density / gain_1k, gain_1k


def noise():
    total, density, gain_1k = input_noise()
    figure("vn_uvrms", total * 1e6)
    figure("vn_1k_nv", density * 1e9)
    contributors(gain_1k)
    chopped_noise()


def chopped_noise():
    """The normal mode's noise from 1 to 100 Hz and the chopped mode's estimate over the same band.

    ngspice's .noise knows no clocked circuit, so the chopped figure is an estimate: the output
    density at the chopper's odd harmonics, raised by the hold's folding of the whole output noise
    out to pi/2 f_high, referred by the gain at f_ch.
    """
    frequency, (gain,) = measure.read_complex(run_file("gain_wide.txt"), 1)
    spectrum = measure.read_columns(run_file("onoise_wide.txt"), 2)
    spot, density = spectrum[:, 0], spectrum[:, 1]
    gain_100 = at_frequency(frequency, gain, 100)
    figure("noise_1_100_uvrms", measure.band_rms(spot, density, 1, 100) / gain_100 * 1e6)

    _, f_high = closed_loop(frequency, gain)
    gain_chop = at_frequency(frequency, gain, CHOP_HZ)
    folding = measure.hold_folding(HOLD_S, 0.5 / CHOP_HZ, math.pi / 2 * f_high)
    floor = measure.chopped_density(spot, density, CHOP_HZ) * math.sqrt(folding) / gain_chop
    print(f"chopped mode, estimate: hold folding {folding:.3f} in power, floor {floor * 1e9:.1f} nV/rtHz")
    figure("chop_density_est_nv", floor * 1e9)
    figure("chop_noise_est_uvrms", floor * math.sqrt(100 - 1) * 1e6)


def contributors(gain_1k):
    """Log the five largest noise generators from ngspice's integrated totals."""
    path = run_file("contributors.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    pattern = re.compile(r"^\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$")
    totals = {}
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                totals[match.group(1)] = float(match.group(2))
    names = sorted(totals)
    devices = {name: totals[name] for index, name in enumerate(names)
               if index + 1 < len(names) and names[index + 1].startswith((name + ".", name + "_"))}
    if not devices:
        raise MeasureError(f"{path}: no per-device noise totals")
    print("largest contributors, input-referred uVrms, 100 Hz to 25 kHz:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:5]:
        print(f"  {name}: {value / gain_1k * 1e6:.3f}")
    heads = [name for name in devices if name.endswith(("rend1", "rend2"))]
    bodies = [name for name in devices if name.endswith("rbody")]
    print(f"poly resistors: {len(heads)} head and {len(bodies)} body generators make noise")


def slew():
    op = operating_point()
    time, (outp, outn, tail_n, tail_p) = measure.read_wave(run_file("slew.txt"), 4, end=60e-6)
    transient_start(outp, outn, op)
    rates = [
        measure.peak_slew(time, outp, 1, 4e-6, 30e-6),
        measure.peak_slew(time, outn, -1, 4e-6, 30e-6),
        measure.peak_slew(time, outp, -1, 30e-6, 60e-6),
        measure.peak_slew(time, outn, 1, 30e-6, 60e-6),
    ]
    for label, rate in zip(["outp_rise", "outn_fall", "outp_fall", "outn_rise"], rates):
        print(f"{label}: {rate / 1e6:.4g} V/us")
    figure("sr_v_per_us", measure.worst(rates, "min") / 1e6)
    settling = [tail_settling(time, node, edge, stop) for edge, stop in ((5e-6, 30e-6), (30e-6, 60e-6))
                for node in (tail_n, tail_p)]
    figure("tail_settle_us", measure.worst(settling, "max") * 1e6)


def tail_settling(time, voltage, edge, stop, tolerance=2e-3):
    """Time from an input edge until a tail node stays within 2 mV of its final level."""
    keep = (time >= edge) & (time <= stop)
    final = float(np.mean(voltage[keep & (time >= stop - 0.2 * (stop - edge))]))
    return measure.settling_time(time[keep], voltage[keep], final, tolerance) - edge


def sine_gain(time, source, outp, outn, frequency):
    output, offset, decay, tau = measure.fit_sine(time, outp - outn, frequency)
    drive, *_ = measure.fit_sine(time, source, frequency)
    print(f"fit: output {output:.4g} V peak, offset {offset * 1e3:.3g} mV, decay {decay * 1e3:.3g} mV, tau {tau * 1e6:.4g} us")
    return output / drive


def func():
    time, (outp, outn, vinp, vinn, fast_settle) = measure.read_wave(run_file("func.txt"), 5, end=2.1e-3)
    sine_time, (source, sine_outp, sine_outn) = measure.read_wave(run_file("func_sine.txt"), 3, end=2.1e-3)
    figure("gain", sine_gain(sine_time, source, sine_outp, sine_outn, 1e3))
    output_cm = (outp + outn) / 2
    figure("t_settle_us", measure.settling_time(time, output_cm, 0.9, 0.05) * 1e6)

    # settle_ctrl opens the gates once, at the end of its window
    releases = measure.falling_edges(time, fast_settle, 0.5 * float(np.max(fast_settle)))
    if len(releases) != 1:
        raise MeasureError(f"fast_settle falls {len(releases)} times, expected once")
    figure("t_release_us", releases[0] * 1e6)
    input_cm = (vinp + vinn) / 2
    figure("vin_cm_release_v", float(np.interp(releases[0], time, input_cm)))


def rejection():
    operating_point()
    responses = {}
    for drive in ("dm", "cm", "supply"):
        frequency, (outp, outn) = measure.read_complex(run_file(f"rejection_{drive}.txt"), 2)
        responses[drive] = at_frequency(frequency, outp - outn, 1e3)
    for drive in ("cm", "supply"):
        if responses[drive] <= 0:
            raise MeasureError(f"no differential output from the {drive} drive")
    figure("adm", responses["dm"])
    figure("cmrr_db", 20 * math.log10(responses["dm"] / responses["cm"]))
    figure("psrr_db", 20 * math.log10(responses["dm"] / responses["supply"]))


def thd():
    time, (outp, outn) = measure.read_wave(run_file("thd.txt"), 2, end=5.1e-3)
    amplitude, levels = measure.harmonics(time, outp - outn, 1e3, 1.074e-3)
    print("harmonics, dB below the fundamental: "
          + ", ".join(f"h{order} {level:.1f}" for order, level in levels.items()))
    figure("out_vpp", 2 * amplitude)
    figure("thd_db", measure.thd_db(levels))


def swing():
    op = operating_point()
    time, (source, outp, outn) = measure.read_wave(run_file("swing.txt"), 3, end=15e-3)
    transient_start(outp, outn, op)
    figure("gain_200", sine_gain(time, source, outp, outn, 200))


def iq():
    op = operating_point()
    time, (outp, outn) = measure.read_wave(run_file("iq.txt"), 2, end=200e-6)
    transient_start(outp, outn, op)


def release():
    op = operating_point()
    time, (source, outp, outn) = measure.read_wave(run_file("release.txt"), 3, end=2.35e-3)
    transient_start(outp, outn, op)
    offset, drift = measure.offset_at(time, outp - outn, 1e3, 300e-6, 2.3e-3, 250e-6)
    figure("offset_mv", offset * 1e3)
    print(f"drift just after release: {drift * 1e3:.4g} mV/s")


# the chopped mode: the pins are read where a SAR would, at the end of each acquisition window
CHOP_SETTLE = 2 / CHOP_HZ     # after release, before the first window read
SOURCE_OHM = 1e3              # each pin is driven through 1 kohm
CHOP_COLUMNS = 11             # source, outp, outn, acquire, fast_settle, vinp, vinn, sp, inp, sn, inn


def chopped_record(end):
    """The chopped run's waveforms, checked to start at its operating point, and the release instant."""
    op = operating_point()
    time, columns = measure.read_wave(run_file("chop.txt"), CHOP_COLUMNS, end=end)
    source, outp, outn, acquire, fast_settle, vinp, vinn, *pins = columns
    transient_start(outp, outn, op)
    falls = measure.falling_edges(time, fast_settle, 0.5 * np.max(fast_settle))
    if not falls:
        raise MeasureError("fast_settle never fell, so the chopper did not start")
    release = falls[0]
    print(f"release at {release * 1e6:.2f} us; ota inputs' common mode {np.mean((vinp + vinn)[-50:]) / 2:.4f} V at the end")
    return time, source, outp - outn, acquire, release, pins


def both_phases(ends):
    """An even number of window ends, so that both chopper phases weigh alike."""
    if len(ends) < 4:
        raise MeasureError(f"only {len(ends)} acquisition windows after settling")
    return ends[len(ends) % 2:]


def chop_gain():
    time, source, vod, acquire, release, (sp, inp, sn, inn) = chopped_record(350e-6)
    ends = both_phases(measure.window_ends(time, acquire, release + CHOP_SETTLE))
    samples = measure.sample_before(time, vod, ends)
    inputs = measure.sample_before(time, source, ends)
    print(f"{len(ends)} windows; the two phases read {np.mean(samples[0::2]):.6f} and {np.mean(samples[1::2]):.6f} V")
    figure("gain", float(np.mean(samples) / np.mean(inputs)))

    # the input chopper charges each cin array to the input's reverse at every edge, so the
    # pins draw a current set by f_ch and cin, averaged over whole periods through the 1 kohm sources
    current = ((sp - inp) - (sn - inn)) / 2 / SOURCE_OHM
    mean_current = measure.span_mean(time, current, ends[0], ends[-1])
    mean_voltage = measure.span_mean(time, inp - inn, ends[0], ends[-1])
    figure("rin_mohm", mean_voltage / mean_current / 1e6)


def chop_sine():
    time, source, vod, acquire, release, _ = chopped_record(10.3e-3)
    start = release + 0.25e-3
    ends = both_phases(measure.window_ends(time, acquire, start, start + 10e-3 + 0.5 / CHOP_HZ))
    samples = measure.sample_before(time, vod, ends)
    inputs = measure.sample_before(time, source, ends)
    output, *_ = measure.fit_sine(ends, samples, 100, periods=1)
    drive, *_ = measure.fit_sine(ends, inputs, 100, periods=1)
    print(f"{len(ends)} windows; output {output:.5f} V and source {drive:.5f} V peak")
    figure("gain_100", output / drive)


def chop_offset():
    time, source, vod, acquire, release, _ = chopped_record(620e-6)
    ends = measure.window_ends(time, acquire, release + CHOP_SETTLE)
    if len(ends) < 33:
        raise MeasureError(f"only {len(ends)} chopper edges after settling, 33 are needed for 16 periods")
    start, stop = ends[0], ends[32]
    offset = measure.span_mean(time, vod, start, stop)
    inside = (time >= start) & (time <= stop)
    # referred by the nominal gain, which the chopped gain rows hold within 2%
    figure("offset_uv", offset / 4 * 1e6)
    figure("ripple_mv", float(np.ptp(vod[inside])) * 1e3)



def rising_edges(time, voltage, level):
    return measure.falling_edges(time, -np.asarray(voltage, float), -level)


# the logic's levels that power-down must hold, as fractions of the supply
LOGIC_LOW = 0.1
LOGIC_HIGH = 0.9


def iq_off():
    names = ["idd_off_na", "inp_na", "inn_na", "ibias_na", "chop_max", "settle_min", "hold_min", "enable_max"]
    values = measure.read_figures(run_file("iq_off.txt"), names)
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set, so the logic levels cannot be judged")
    supply = float(os.environ["SIGNOFF_VDD"])
    if values["enable_max"] > LOGIC_LOW * supply:
        raise MeasureError(f"enable reaches {values['enable_max']:.3g} V in the window, so the macro is not powered down")
    if values["chop_max"] > LOGIC_LOW * supply:
        raise MeasureError(f"chop reaches {values['chop_max']:.3g} V in power-down, so the logic did not hold it low")
    if min(values["settle_min"], values["hold_min"]) < LOGIC_HIGH * supply:
        raise MeasureError("fast_settle or hold leaves the high level in power-down")
    for name in ("idd_off_na", "inp_na", "inn_na", "ibias_na"):
        figure(name, values[name])


WAKE_HZ = 1e3


def wake():
    time, (source, outp, outn, fast_settle, ready, enable, vgp, vgn) = \
        measure.read_wave(run_file("wake.txt"), 8, end=16.2e-3)
    supply = float(np.max(enable))
    falls = measure.falling_edges(time, enable, 0.5 * supply)
    rises = [edge for edge in rising_edges(time, enable, 0.5 * supply) if edge > time[0] + 20e-6]
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise MeasureError(f"enable falls {len(falls)} and rises {len(rises)} times after power-up, expected once each")
    readies = rising_edges(time, ready, 0.5 * supply)
    before = [edge for edge in readies if edge < falls[0]]
    after = [edge for edge in readies if edge > rises[0]]
    if not before:
        raise MeasureError("ready never rose before enable fell, so the sleep did not start from the running state")
    if len(after) != 1:
        raise MeasureError(f"ready rises {len(after)} times after the wake, expected once")
    ready_at = after[0]
    print(f"replica gates at the rise of enable: vgp {np.interp(rises[0], time, vgp):.4f} V, "
          f"vgn {np.interp(rises[0], time, vgn):.4f} V")
    figure("vgp_wake_v", np.interp(rises[0], time, vgp))
    figure("vgn_wake_v", np.interp(rises[0], time, vgn))
    figure("wake_us", (ready_at - rises[0]) * 1e6)

    # the first whole period after ready
    stop = ready_at + 1 / WAKE_HZ
    if stop > time[-1]:
        raise MeasureError("the record ends before a whole period after ready")
    grid = np.linspace(ready_at, stop, 2001)
    output, *_ = measure.fit_sine(grid, np.interp(grid, time, outp - outn), WAKE_HZ, periods=1)
    drive, *_ = measure.fit_sine(grid, np.interp(grid, time, source), WAKE_HZ, periods=1)
    figure("wake_gain", output / drive)
    output_cm = (outp + outn) / 2
    settled = measure.span_mean(time, output_cm, ready_at, stop)
    figure("wake_cm_mv", (np.interp(ready_at, time, output_cm) - settled) * 1e3)


# the replica gates count as final when they move less than this over the record's last millisecond
FINAL_SPAN = 1e-3
FINAL_DRIFT = 0.2e-3


def bias_ready():
    time, (ready, fast_settle, vgp, vgn) = measure.read_wave(run_file("bias_ready.txt"), 4, end=6.5e-3)
    level = 0.5 * float(np.max(ready))
    readies = rising_edges(time, ready, level)
    if len(readies) != 1:
        raise MeasureError(f"ready rises {len(readies)} times after the power-up, expected once")
    last = time >= time[-1] - FINAL_SPAN
    distance = 0.0
    for name, gate in (("vgp", vgp), ("vgn", vgn)):
        if np.ptp(gate[last]) > FINAL_DRIFT:
            raise MeasureError(f"{name} still moves {np.ptp(gate[last]) * 1e3:.3g} mV over the last millisecond")
        final = float(np.mean(gate[last]))
        gap = float(np.interp(readies[0], time, gate)) - final
        print(f"{name}: {final:.4f} V final, {gap * 1e3:.3g} mV from it at ready")
        distance = max(distance, abs(gap))
    figure("t_ready_ms", readies[0] * 1e3)
    figure("gate_mv", distance * 1e3)

BENCHES = {"ac": ac, "loop_dm": loop_dm, "loop_cm": loop_cm, "noise": noise,
           "slew": slew, "func": func, "swing": swing, "thd": thd, "rejection": rejection,
           "release": release, "iq": iq, "chop_gain": chop_gain, "chop_sine": chop_sine,
           "chop_offset": chop_offset, "iq_off": iq_off, "wake": wake,
           "bias_ready": bias_ready}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 -m pipvane.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        sys.exit(2)
    measure.run(BENCHES[sys.argv[1]])
