import math
import os
import re
import sys

import numpy as np
from scipy import optimize


class MeasureError(Exception):
    pass


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_columns(path, columns=None):
    """Read a whitespace table as written by ngspice's wrdata."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if not all(_NUMBER.match(field) for field in fields):
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if rows and len(fields) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(rows[0])}")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if columns is not None and table.shape[1] != columns:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def read_wave(path, signals, end=None, axis="time"):
    """The swept axis and one array a signal from a transient or dc wrdata file.

    wrdata writes an (axis, value) pair for each vector.  With end given,
    a run that stops short of it is refused as truncated.
    """
    table = read_columns(path, 2 * signals)
    sweep = table[:, 0]
    for index in range(1, signals):
        if not np.allclose(table[:, 2 * index], sweep):
            raise MeasureError(f"{path}: signal {index} has its own {axis} axis")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: {axis} does not increase")
    if end is not None and sweep[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{path}: truncated at {sweep[-1]:.4g} s, expected {end:.4g} s")
    return sweep, [table[:, 2 * index + 1] for index in range(signals)]


def read_complex(path, signals):
    """Frequency and one complex array a signal from an AC wrdata file."""
    table = read_columns(path, 3 * signals)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(signals)]


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Named values from lines 'name = number', as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = _FIGURE.match(line)
            if not match or not _NUMBER.match(match.group(2)):
                raise MeasureError(f"{path}:{number}: not a line 'name = number': {line.strip()[:60]}")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: values[name] for name in names}


def check_operating_point(out_cm, out_dm, in_cm, vocm=0.9, window=0.1):
    """Refuse an operating point that is not the amplifier's balanced one.

    A balanced input must give both outputs near vocm and the OTA inputs
    near the outputs; anything else is a latch or a false solution.
    """
    if abs(out_cm - vocm) > window:
        raise MeasureError(f"false operating point: output common mode {out_cm:.4g} V")
    if abs(out_dm) > window:
        raise MeasureError(f"false operating point: outputs {out_dm:.4g} V apart")
    if abs(in_cm - out_cm) > window:
        raise MeasureError(f"false operating point: inputs at {in_cm:.4g} V, outputs at {out_cm:.4g} V")


def worst(values, kind):
    """The worst of several figures: the lowest for kind 'min', the highest for 'max'."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    if kind == "min":
        return min(values)
    if kind == "max":
        return max(values)
    raise MeasureError(f"unknown kind {kind!r}")


def peak_slew(time, voltage, direction, start=None, stop=None):
    """Largest dV/dt in the step's direction (+1 rising, -1 falling), in V/s.

    The window must hold the whole step: the waveform has to move by a
    net amount in the stated direction, or the edge is taken as swapped.
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    if len(time) != len(voltage) or len(time) < 3:
        raise MeasureError("waveform too short")
    if start is not None or stop is not None:
        low = time[0] if start is None else start
        high = time[-1] if stop is None else stop
        if low < time[0] or high > time[-1]:
            raise MeasureError(f"window {low:.4g} to {high:.4g} s lies outside the waveform")
        keep = (time >= low) & (time <= high)
        time, voltage = time[keep], voltage[keep]
        if len(time) < 3:
            raise MeasureError("window holds fewer than three points")
    swing = voltage[-1] - voltage[0]
    span = np.ptp(voltage)
    if span <= 0 or direction * swing < 0.5 * span:
        raise MeasureError("the step does not move in the stated direction (swapped edge)")
    slope = np.diff(voltage) / np.diff(time)
    return float(np.max(direction * slope))


def band_rms(frequency, density, low, high):
    """RMS of a density (unit/sqrt(Hz)) integrated from low to high, log-interpolated."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("spectrum too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("density negative or not finite")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def chopped_density(frequency, density, chop_hz, harmonics=63):
    """Baseband density that a chopper pair leaves from a density read at its odd harmonics.

    Each odd harmonic n of the square wave folds its band to baseband with the weight
    8/(pi^2 n^2), and the weights of all n add up to one.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if len(frequency) != len(density) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("spectrum too short or not increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("density negative or not finite")
    orders = np.arange(1, harmonics + 1, 2)
    points = orders * chop_hz
    if points[0] < frequency[0] or points[-1] > frequency[-1]:
        raise MeasureError(f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not reach "
                           f"harmonic {harmonics} of {chop_hz:.4g} Hz")
    power = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    weights = 8 / (math.pi ** 2 * orders ** 2)
    return float(math.sqrt(np.sum(weights * power)))


def hold_folding(hold, half_period, bandwidth):
    """Power factor by which a track-and-hold of the output raises its baseband noise.

    The pins hold for `hold` seconds of each half period, sampling the output's noise out to
    its noise bandwidth, which folds into the band as 1 + 2 hold^2 bandwidth / half_period.
    """
    if not 0 < hold < half_period or bandwidth <= 0:
        raise MeasureError(f"a hold of {hold:.3g} s in {half_period:.3g} s at {bandwidth:.3g} Hz is not a hold")
    return 1 + 2 * hold ** 2 * bandwidth / half_period


def phase_margin(frequency, loop):
    """Phase margin in degrees of a negative-feedback loop gain T(f).

    T is the return ratio: the loop is stable with margin when T at its
    first unity crossing has a phase above -180 degrees.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    magnitude = np.abs(loop)
    if len(frequency) < 3 or len(loop) != len(frequency):
        raise MeasureError("loop gain too short")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(f"loop gain has a phase of {math.degrees(phase[0]):.0f} degrees at the lowest frequency, "
                           "so it is not the return ratio of a negative-feedback loop")
    fraction = (0 - math.log(magnitude[index - 1])) / (math.log(magnitude[index]) - math.log(magnitude[index - 1]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(math.degrees(crossing) + 180.0)


def unity_frequency(frequency, loop):
    magnitude = np.abs(np.asarray(loop, complex))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        raise MeasureError("no unity crossing")
    index = below[0]
    logf = np.log(frequency[index - 1:index + 1])
    logm = np.log(magnitude[index - 1:index + 1])
    return float(math.exp(logf[0] + (0 - logm[0]) * (logf[1] - logf[0]) / (logm[1] - logm[0])))


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    tv = np.asarray(voltage_ratio, complex)
    ti = np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def fit_sine(time, voltage, frequency, periods=2):
    """Amplitude of a sine with offset and exponential decay over the last periods.

    Returns (amplitude, offset, decay amplitude, time constant).
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    span = periods / frequency
    if len(time) < 8 or time[-1] - time[0] < span * (1 - 1e-6):
        raise MeasureError(f"waveform of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    keep = time >= time[-1] - span
    t = time[keep] - time[keep][0]
    v = voltage[keep]
    if len(t) < 16 * periods:
        raise MeasureError("too few points in the fit window")
    omega = 2 * math.pi * frequency

    def model(parameters):
        a, b, offset, decay, rate = parameters
        return a * np.sin(omega * t) + b * np.cos(omega * t) + offset + decay * np.exp(-rate * t)

    basis = np.column_stack([np.sin(omega * t), np.cos(omega * t), np.ones_like(t), t])
    linear, *_ = np.linalg.lstsq(basis, v, rcond=None)
    start = [linear[0], linear[1], linear[2], 0.0, 1.0 / span]
    result = optimize.least_squares(lambda p: model(p) - v, start,
                                    bounds=([-np.inf, -np.inf, -np.inf, -np.inf, 0.0],
                                            [np.inf, np.inf, np.inf, np.inf, 100.0 / span]))
    a, b, offset, decay, rate = result.x
    residual = np.sqrt(np.mean((model(result.x) - v) ** 2))
    amplitude = math.hypot(a, b)
    if amplitude <= 0 or residual > 0.2 * amplitude:
        raise MeasureError(f"sine fit failed: residual {residual:.3g} against amplitude {amplitude:.3g}")
    return amplitude, offset, decay, (1.0 / rate if rate > 0 else math.inf)


def offset_at(time, voltage, frequency, start, stop, at):
    """Offset (V) and drift (V/s) of a sine riding on a slow drift, fitted from start to stop and taken at `at`."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if len(time) != len(voltage):
        raise MeasureError("time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("a value of the waveform is not finite")
    if stop - start < 1 / frequency * (1 - 1e-6):
        raise MeasureError("the fit window is shorter than one period")
    if len(time) < 16 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 32:
        raise MeasureError("too few points in the fit window")
    t = time[keep]
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * t), np.cos(omega * t), np.ones_like(t), t - at])
    linear, *_ = np.linalg.lstsq(basis, voltage[keep], rcond=None)
    residual = np.sqrt(np.mean((basis @ linear - voltage[keep]) ** 2))
    amplitude = math.hypot(linear[0], linear[1])
    if residual > 0.2 * max(amplitude, abs(linear[2])):
        raise MeasureError(f"offset fit failed: residual {residual:.3g} V")
    return float(linear[2]), float(linear[3])


def settling_time(time, voltage, target, tolerance):
    """First time after which the waveform stays within tolerance of target."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    outside = np.nonzero(np.abs(voltage - target) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform ends outside the band")
    if last + 1 >= len(time) - 2:
        raise MeasureError("the waveform enters the band only at its last points")
    return float(time[last + 1])


def falling_edges(time, voltage, level):
    """Times at which the waveform falls through level, interpolated between samples."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    above = voltage > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    return [float(time[i] + (voltage[i] - level) * (time[i + 1] - time[i]) / (voltage[i] - voltage[i + 1]))
            for i in falls]


def window_ends(time, acquire, start, stop=None):
    """Ends of the acquisition windows (falls of acquire) between start and stop."""
    time = np.asarray(time, float)
    acquire = np.asarray(acquire, float)
    level = 0.5 * (np.max(acquire) + np.min(acquire))
    if np.max(acquire) - np.min(acquire) < 0.5:
        raise MeasureError("acquire never toggles, so the chopper did not run")
    stop = time[-1] if stop is None else stop
    return [edge for edge in falling_edges(time, acquire, level) if start <= edge <= stop]


def sample_before(time, voltage, instants, lead=20e-9):
    """The waveform `lead` seconds before each instant, as a SAR that stops acquiring there reads it."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float) - lead
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, np.asarray(voltage, float))


def span_mean(time, voltage, start, stop):
    """Mean of a waveform from start to stop, by the trapezoid rule on its own points."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, voltage)], voltage[inside], [np.interp(stop, time, voltage)]])
    return float(np.trapezoid(v, t) / (stop - start))


def harmonics(time, voltage, frequency, start, periods=4, orders=range(2, 8)):
    """Fundamental amplitude and the level of each harmonic in dB below it.

    The window holds exactly `periods` periods from `start`, is resampled
    evenly and taken through a periodic Hann window, so the fundamental
    falls on bin `periods` and each harmonic on a multiple of it.
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    span = periods / frequency
    if len(time) != len(voltage) or len(time) < 16:
        raise MeasureError("waveform too short")
    if start < time[0] or start + span > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {start + span:.4g} s lies outside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= start + span))
    points = 64 * periods * (max(orders) + 1)
    if inside < 8 * periods * (max(orders) + 1):
        raise MeasureError(f"{inside} points in the window, too few for harmonic {max(orders)}")
    grid = start + np.arange(points) * span / points
    samples = np.interp(grid, time, voltage)
    samples = samples - np.mean(samples)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(samples * window)) ** 2

    def tone(order):
        centre = order * periods
        return float(np.sum(power[centre - 1:centre + 2]))

    fundamental = tone(1)
    if fundamental <= 0 or fundamental < 0.5 * float(np.sum(power)):
        raise MeasureError("the fundamental does not dominate the window")
    amplitude = 4 * math.sqrt(fundamental / 1.5) / points
    levels = {order: 10 * math.log10(max(tone(order), 1e-300) / fundamental) for order in orders}
    return amplitude, levels


def thd_db(levels):
    """Total harmonic distortion in dB from harmonic levels in dB."""
    if not levels:
        raise MeasureError("no harmonics")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))


def figure(name, value, unit_scale=1.0):
    """Print a figure as the benches do: 'name = number'."""
    value = float(value) * unit_scale
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script's main, turning a measurement error into a clear failure."""
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        print(f"measure error: {error}")
        sys.exit(1)
