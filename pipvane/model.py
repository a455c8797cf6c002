import math
import os
from dataclasses import dataclass

import numpy as np
from scipy import integrate, interpolate, optimize

from pipvane import measure
from pipvane.measure import MeasureError
from pipvane.post import CHOP_HZ, HOLD_S, closed_loop

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BODY_TC1 = -1.47e-3
BODY_TC2 = 2.7e-6
VOCM = 0.9


# curves from dc sweeps

class Curve:
    """A static transfer curve y(x) from a dc sweep, smooth enough to differentiate."""

    def __init__(self, x, y, name):
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 8:
            raise MeasureError(f"{name}: a sweep needs at least 8 matching points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise MeasureError(f"{name}: a value is not finite")
        if np.any(np.diff(x) <= 0):
            raise MeasureError(f"{name}: the swept value does not increase")
        self.name = name
        self.x = x
        self.y = y
        self.spline = interpolate.CubicSpline(x, y)

    def __call__(self, value):
        value = np.asarray(value, float)
        if np.any(value < self.x[0]) or np.any(value > self.x[-1]):
            raise MeasureError(f"{self.name}: {float(np.max(np.abs(value))):.4g} lies outside the sweep")
        return self.spline(value)

    def slope(self, value):
        return float(self.spline(value, 1))


def read_sweep(path, signals):
    """Swept value and one array a signal from a dc wrdata file."""
    return measure.read_wave(path, signals, axis="sweep")


class ChopTable:
    """Element current into an OTA input (A), averaged over whole chopper periods, against the
    input's level and the dc differential input that the chopper squares.

    The stacks' inner nodes cannot follow 31.25 kHz, so the current comes from transient runs
    of the feedback network under the chopped drive, not from its dc curve.
    """

    def __init__(self, level, drive, current, name):
        level = np.asarray(level, float)
        drive = np.asarray(drive, float)
        current = np.asarray(current, float)
        if level.ndim != 1 or drive.ndim != 1 or current.shape != (len(level), len(drive)):
            raise MeasureError(f"{name}: the currents do not fill the grid of levels and inputs")
        if len(level) < 4 or len(drive) < 2:
            raise MeasureError(f"{name}: a table needs at least 4 levels and 2 inputs")
        if not all(np.all(np.isfinite(values)) for values in (level, drive, current)):
            raise MeasureError(f"{name}: a value is not finite")
        if np.any(np.diff(level) <= 0) or np.any(np.diff(drive) <= 0):
            raise MeasureError(f"{name}: the levels or the inputs do not increase")
        self.name = name
        self.level = level
        self.drive = drive
        self.current = current
        self.spline = interpolate.RectBivariateSpline(level, drive, current, kx=3, ky=1)

    def __call__(self, level, drive):
        level, drive = np.broadcast_arrays(np.asarray(level, float), np.asarray(drive, float))
        for values, grid, what in ((level, self.level, "level"), (drive, self.drive, "input")):
            if np.any(values < grid[0] - 1e-12) or np.any(values > grid[-1] + 1e-12):
                raise MeasureError(f"{self.name}: an {what} lies outside {grid[0]:.4g} to {grid[-1]:.4g} V")
        return self.spline(level, drive, grid=False)


def read_chop_table(path, name="chopped element table"):
    """The bench's lines 'element DRIVE LEVEL CURRENT', one for each run, on a full grid."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] != "element" or len(fields) != 4:
                    raise ValueError
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not an element line: {line.strip()[:60]}")
    if not rows:
        raise MeasureError(f"{path}: no element lines")
    table = np.array(rows)
    drive = np.unique(table[:, 0])
    level = np.unique(table[:, 1])
    if len(table) != len(drive) * len(level):
        raise MeasureError(f"{path}: {len(table)} runs for {len(level)} levels and {len(drive)} inputs, so the run is truncated")
    current = np.full((len(level), len(drive)), np.nan)
    for value, where, amount in table:
        current[np.searchsorted(level, where), np.searchsorted(drive, value)] = amount
    if np.any(np.isnan(current)):
        raise MeasureError(f"{path}: a level and input pair is missing")
    return ChopTable(level, drive, current, name)


# res_xhigh_po body

def sense_scale(temperature):
    """R(T)/R(25 C) of the res_xhigh_po body, which ngspice simulates without it.

    tc1 and tc2 are those of the kit's rbody instance, with tnom 25 C. The kit's resbody model
    has a tc1 that moves with the sheet resistance, but rbody does not use that model.
    """
    delta = temperature - 25.0
    return 1 + BODY_TC1 * delta + BODY_TC2 * delta ** 2


# chopped mode, by linear superposition over the odd harmonics of the chopper

def odd_harmonics(chop_hz, highest):
    """Odd harmonic orders of chop_hz up to highest, with the weight 8/(pi n)^2 of each in a square wave's power."""
    orders = np.arange(1, int(highest / chop_hz) + 1, 2)
    if len(orders) < 8:
        raise MeasureError(f"fewer than 8 odd harmonics of {chop_hz:.4g} Hz lie below {highest:.4g} Hz")
    return orders, 8 / (math.pi * orders) ** 2


def chopped_gain(transfer, chop_hz, highest, lead=None):
    """Response of a linear transfer to a square wave of unit amplitude, read just before each edge.

    Each phase is read and referred by its own sign, and the two are averaged. The last
    harmonic's real part is taken out as a step of its own, because the direct feedthrough
    makes a jump at each edge that the sum cannot resolve. The sum is read `lead` before the
    edge (five periods of its last harmonic unless given) for the same reason.
    """
    orders, _ = odd_harmonics(chop_hz, highest)
    response = np.asarray(transfer(orders * chop_hz), complex)
    through = float(response[-1].real)
    if lead is None:
        lead = 5 / (orders[-1] * chop_hz)
    half = 0.5 / chop_hz
    omega = 2 * math.pi * chop_hz
    readings = []
    for end, sign in ((half, 1.0), (2 * half, -1.0)):
        time = end - lead
        rest = np.sum(4 / (math.pi * orders) * ((response - through) * np.exp(1j * orders * omega * time)).imag)
        readings.append(sign * (sign * through + rest))
    return float(np.mean(readings))


class NoBalance(MeasureError):
    pass


# the front end
# the half circuit carries x on vinp (vinn = -x), vo on outp (outn = -vo) and vi/2 on inp

@dataclass
class Admittances:
    """Small-signal admittances (siemens) on one frequency grid.

    gm: OTA output current into outp per x; output: OTA and sense taps' current out of
    outp per vo; ota_input: OTA input per x; self_input, cin, feedback, self_output: the
    feedback network at vinp and outn with its other ports held.
    """
    frequency: np.ndarray
    gm: np.ndarray
    output: np.ndarray
    ota_input: np.ndarray
    self_input: np.ndarray
    cin: np.ndarray
    feedback: np.ndarray
    self_output: np.ndarray

    def at(self, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, float))
        if np.any(frequency < self.frequency[0]) or np.any(frequency > self.frequency[-1]):
            raise MeasureError("a frequency lies outside the admittances' sweep")
        logf = np.log(self.frequency)

        def pick(values):
            return (np.interp(np.log(frequency), logf, values.real)
                    + 1j * np.interp(np.log(frequency), logf, values.imag))

        return {name: pick(getattr(self, name)) for name in
                ("gm", "output", "ota_input", "self_input", "cin", "feedback", "self_output")}

    def capacitance(self, name, frequency=10e3):
        value = self.at(frequency)[name][0]
        return float(value.imag / (2 * math.pi * frequency))


@dataclass
class FrontEnd:
    admittances: Admittances
    load: float                 # external load on each output, F
    gm_curve: Curve             # OTA output current into outp against x, outputs held
    pin_curves: tuple           # each output's own current against x, outputs held
    output_curve: Curve         # current out of outp against vo, x = 0, sense tc applied
    pseudo_r: Curve             # element current into the OTA input against the voltage across it
    ota_noise: tuple            # white density (V^2/Hz), flicker coefficient, flicker exponent
    temperature: float          # C
    chop_table: ChopTable = None # element current under the chopped drive against level and input

    # capacitances of the large-signal equations
    @property
    def cin(self):
        return self.admittances.capacitance("cin")

    @property
    def cf(self):
        return self.admittances.capacitance("feedback")

    @property
    def c_input(self):
        """Everything on the OTA input: cin, cf, the network's parasitics and the OTA's own."""
        return self.admittances.capacitance("self_input") + self.admittances.capacitance("ota_input")

    @property
    def c_output(self):
        """Everything on an output but cf."""
        return (self.load + self.admittances.capacitance("output")
                + self.admittances.capacitance("self_output") - self.cf)

    def solve(self, frequency, drive_input=0.0, drive_gm=0.0, inject=0.0):
        """Half-circuit response: x and vo for a half input, an OTA input source and a current.

        Node x:  cin vi/2 - feedback vo - (self_input + ota_input) x + inject = 0
        Node vo: gm (x + vn) - feedback x - (output + load + self_output) vo + inject = 0
        """
        y = self.admittances.at(frequency)
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, float))
        a11 = -(y["self_input"] + y["ota_input"])
        a12 = -y["feedback"]
        a21 = y["gm"] - y["feedback"]
        a22 = -(y["output"] + s * self.load + y["self_output"])
        b1 = -y["cin"] * drive_input - inject
        b2 = -y["gm"] * drive_gm - inject
        determinant = a11 * a22 - a12 * a21
        x = (b1 * a22 - a12 * b2) / determinant
        vo = (a11 * b2 - a21 * b1) / determinant
        return x, vo

    def gain(self, frequency):
        """Closed-loop differential gain vod/vid."""
        _, vo = self.solve(frequency, drive_input=1.0)
        return vo

    def open_loop(self, frequency):
        """A(f): the OTA's transconductance over its loaded output admittance."""
        y = self.admittances.at(frequency)
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, float))
        return y["gm"] / (y["output"] + s * self.load + y["self_output"])

    def beta(self):
        return self.cf / self.c_input

    def noise_density(self, frequency):
        """Input-referred density (V/sqrt(Hz)), referred by the 1 kHz gain.

        The OTA's differential input noise goes through the noise gain, and each
        pseudo-resistor's 4kT G current goes in at its input node.
        """
        frequency = np.atleast_1d(np.asarray(frequency, float))
        white, flicker, exponent = self.ota_noise
        ota = white + flicker / frequency ** exponent
        _, vo_ota = self.solve(frequency, drive_gm=1.0)
        conductance = self.pseudo_r.slope(0.0)
        current = 4 * BOLTZMANN * (self.temperature + KELVIN) * conductance
        _, vo_pr = self.solve(frequency, inject=1.0)
        # a pair of independent elements: the differential half gets half their power, and vod = 2 vo
        output = np.abs(vo_ota) ** 2 * ota + 2 * np.abs(vo_pr) ** 2 * current
        gain_1k = abs(self.gain(1e3)[0])
        return np.sqrt(output) / gain_1k

    def integrated_noise(self, low=100.0, high=20e3, points=400):
        frequency = np.geomspace(low, high, points)
        return measure.band_rms(frequency, self.noise_density(frequency), low, high)

    def corners(self):
        """Both -3 dB corners of the closed-loop gain."""
        frequency = np.geomspace(self.admittances.frequency[0], self.admittances.frequency[-1], 2000)
        return closed_loop(frequency, self.gain(frequency))

    def slew(self, step=0.3):
        """Peak slew of the worst output and edge: its current at the input kick into the effective load.

        A differential input step (V) kicks x by cin/ct of its half; the effective load is
        the output's capacitance with cf in series with the rest of the input's.
        """
        kick = self.cin / self.c_input * step / 2
        current = min(abs(float(curve(sign * kick))) for curve in self.pin_curves for sign in (1, -1))
        effective = self.c_output + self.cf * (self.c_input - self.cf) / self.c_input
        return current / effective

    # chopped mode
    # the choppers reverse the network's input and output together, so each element sees its
    # output's square wave of +-amplitude about output_cm while its OTA input holds a level

    def chop_gain(self, chop_hz=CHOP_HZ):
        """Gain of the chopped mode for a dc input, the pins read at the end of each phase.

        The hold's charge sharing and the pins' droop are left out: the output chopper keeps
        the pins off the OTA until its nodes have settled, and the pins are read at its end.
        """
        return chopped_gain(self.gain, chop_hz, self.admittances.frequency[-1])

    def chop_noise(self, chop_hz=CHOP_HZ, hold=HOLD_S, low=1.0, high=100.0):
        """Estimate of the chopped mode's input-referred noise (Vrms) from low to high, with its density and the hold's folding.

        The normal mode's density at the chopper's odd harmonics comes down flat, and the hold
        adds the samples of the whole output noise out to pi/2 f_high. Harmonics above the
        admittances' sweep are left out, which drops about 0.1% of the weight at 31.25 kHz.
        """
        orders, _ = odd_harmonics(chop_hz, self.admittances.frequency[-1])
        points = orders * chop_hz
        floor = measure.chopped_density(points, self.noise_density(points), chop_hz, orders[-1])
        _, f_high = self.corners()
        folding = measure.hold_folding(hold, 0.5 / chop_hz, math.pi / 2 * f_high)
        density = floor * math.sqrt(folding)
        return density * math.sqrt(high - low), density, folding

    def table(self):
        if self.chop_table is None:
            raise MeasureError("the model has no chopped element table")
        return self.chop_table

    def chop_current(self, level, input_dm):
        """Element current into the OTA input (A) under a chopped dc input, at that input's level."""
        return self.table()(level, input_dm)

    def chop_balance(self, input_dm, start, step=1e-3):
        """OTA input level (V) at which the chopped element current is zero, for a dc differential input (V).

        The inputs drift from start with the current's sign, so the balance is the first zero met that way.
        """
        table = self.table()
        low, high = float(table.level[0]), float(table.level[-1])
        if not low <= start <= high:
            raise MeasureError(f"the start level {start:.4g} V lies outside the table's {low:.3f} to {high:.3f} V")
        current = float(self.chop_current(start, input_dm))
        if current == 0:
            return start
        grid = np.linspace(low, high, int(round((high - low) / step)) + 1)
        ahead = grid[grid > start] if current > 0 else grid[grid < start][::-1]
        points = np.concatenate([[start], ahead])
        values = self.chop_current(points, input_dm)
        changes = np.nonzero(np.sign(values[1:]) != np.sign(current))[0]
        if len(changes) == 0:
            edge = high if current > 0 else low
            raise NoBalance(f"no balance of the elements from {start:.4g} V to {edge:.3f} V "
                            f"at {input_dm * 1e3:.1f} mV of chopped input")
        index = changes[0] + 1
        return optimize.brentq(lambda level: float(self.chop_current(level, input_dm)),
                               min(points[index - 1], points[index]), max(points[index - 1], points[index]),
                               xtol=1e-7)

    def chop_full_scale(self, start, window=(0.85, 0.95), step=0.5e-3):
        """Largest dc differential input (V) within the table for which every smaller one balances within window."""
        table = self.table()

        def inside(input_dm):
            try:
                level = self.chop_balance(input_dm, start)
            except NoBalance:
                return False
            return window[0] <= level <= window[1]

        passed = float(table.drive[0])
        if not inside(passed):
            raise MeasureError(f"the elements do not balance within {window[0]:.3g} to {window[1]:.3g} V "
                               f"even at {passed * 1e3:.1f} mV of chopped input")
        for value in np.arange(passed + step, table.drive[-1] + 1e-12, step):
            if not inside(value):
                failed = value
                while failed - passed > 1e-6:
                    middle = (passed + failed) / 2
                    if inside(middle):
                        passed = middle
                    else:
                        failed = middle
                return passed
            passed = float(value)
        return passed

    # large signal

    def derivatives(self, drive_slope):
        """The half circuit's equations in time, for a half input whose slope is drive_slope(t).

        ct dx/dt + cf dvo/dt = cin dvi/dt + Ipr(-vo - x)
        cf dx/dt + (cf + cout) dvo/dt = Igm(x) - Iout(vo) - Ipr(vo + x)

        with Ipr the odd part of the element's curve.
        """
        cin, cf, ct, cout = self.cin, self.cf, self.c_input, self.c_output
        inverse = np.linalg.inv(np.array([[ct, cf], [cf, cf + cout]]))
        offset = float(self.gm_curve(0.0)) - float(self.output_curve(0.0))

        # the two elements see opposite voltages, so the even part of their current is common
        # mode, which the half circuit must not carry
        def element(voltage):
            return float(self.pseudo_r(voltage) - self.pseudo_r(-voltage)) / 2

        def equations(time, state):
            x, vo = state
            node_x = cin * drive_slope(time) + element(-vo - x)
            node_out = (self.gm_curve(x) - self.output_curve(vo) - offset) - element(vo + x)
            return inverse @ np.array([float(node_x), float(node_out)])

        return equations

    def sine_record(self, amplitude, frequency=1e3, periods=64, settle=4, points=256):
        """vod over a record of a differential input sine, from its linear steady state."""
        phasor_x, phasor_vo = self.solve(frequency, drive_input=1.0)
        half = amplitude / 2
        omega = 2 * math.pi * frequency
        # sin(wt) starts the state at the imaginary part of each phasor
        start = [half * float(phasor_x[0].imag), half * float(phasor_vo[0].imag)]
        equations = self.derivatives(lambda time: half * omega * math.cos(omega * time))
        span = (settle + periods) / frequency
        grid = np.linspace(0, span, (settle + periods) * points + 1)
        result = integrate.solve_ivp(equations, (0, span), start, method="Radau", t_eval=grid,
                                     rtol=1e-9, atol=1e-12, max_step=0.5 / (frequency * points) * 8)
        if not result.success:
            raise MeasureError(f"the sine record did not solve: {result.message}")
        return result.t, 2 * result.y[1], settle / frequency

    def thd(self, output_vpp=1.2, frequency=1e3, periods=64, record=None):
        """THD (dB) of a long record at a differential output of output_vpp.

        With record given, the analysed periods are written there as time and vod.
        """
        amplitude = output_vpp / 2 / abs(self.gain(frequency)[0])
        time, vod, start = self.sine_record(amplitude, frequency, periods)
        peak, levels = measure.harmonics(time, vod, frequency, start, periods=periods)
        if record is not None:
            keep = time >= start - 1e-12
            np.savetxt(record, np.column_stack([time[keep] - start, vod[keep]]), fmt="%.10e")
        return peak, levels, measure.thd_db(levels)

    def release_offset(self, input_peak, frequency=1e3, release=250e-6, span=2e-3, points=256):
        """Differential offset (V) and drift (V/s) when the gates open at a sine's peak, fitted as the release bench is.

        With the gates closed the loop is at unity, so x and vo start at zero at release.
        """
        omega = 2 * math.pi * frequency
        half = input_peak / 2
        equations = self.derivatives(lambda time: half * omega * math.cos(omega * time))
        grid = np.linspace(release, release + span, int(round(span * frequency * points)) + 1)
        result = integrate.solve_ivp(equations, (release, grid[-1]), [0.0, 0.0], method="Radau",
                                     t_eval=grid, rtol=1e-8, atol=1e-11)
        if not result.success:
            raise MeasureError(f"the release did not solve: {result.message}")
        return measure.offset_at(result.t, 2 * result.y[1], frequency, release + 50e-6, grid[-1], release)

    def offset_decay(self, offset, amplitude, wait, target=None):
        """Differential offset against time after release, over `wait` seconds.

        The OTA holds x near zero, so each output's offset leaves its cf only through its
        element, averaged over the signal's period (a is each output's amplitude):
        cf d(od)/dt = -(<Ipr(od/2 + a sin)> - <Ipr(-od/2 - a sin)>).
        With target given, the run also marks where |od| first falls to it.
        """
        phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
        signal = amplitude / 2 * np.sin(phase)
        cf = self.cf

        def equations(time, state):
            half = state[0] / 2
            current = np.mean(self.pseudo_r(half + signal)) - np.mean(self.pseudo_r(-half - signal))
            return [-current / cf]

        events = None
        if target is not None:
            def reached(time, state):
                return abs(state[0]) - target
            reached.terminal = False
            events = [reached]
        result = integrate.solve_ivp(equations, (0, wait), [offset], method="LSODA", events=events,
                                     dense_output=True, rtol=1e-7, atol=1e-9)
        if not result.success:
            raise MeasureError(f"the offset decay did not solve: {result.message}")
        return result

    def offset_time(self, offset, amplitude, target, limit=10.0):
        """Time for the offset to fall to target, within `limit` seconds."""
        result = self.offset_decay(offset, amplitude, limit, target)
        if len(result.t_events[0]) == 0:
            raise MeasureError(f"the offset stays above {target:.3g} V for {limit:g} s")
        return float(result.t_events[0][0])


def fit_noise(frequency, density):
    """White density, flicker coefficient and exponent of S(f) = white + flicker / f^exponent."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if len(frequency) < 8 or np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise MeasureError("the OTA noise spectrum is too short or not positive")

    # fitted in logarithms, with the exponent first guessed from the low decade's slope
    def residual(parameters):
        white, flicker, exponent = math.exp(parameters[0]), math.exp(parameters[1]), parameters[2]
        return np.log(white + flicker / frequency ** exponent) - np.log(power)

    low = frequency <= frequency[0] * 10
    slope = -np.polyfit(np.log(frequency[low]), np.log(power[low]), 1)[0]
    exponent = float(np.clip(slope, 0.3, 2.0))
    guess = [math.log(0.5 * power.min()), math.log(power[0] * frequency[0] ** exponent), exponent]
    result = optimize.least_squares(residual, guess, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 2.0]))
    if not result.success:
        raise MeasureError(f"the OTA noise fit failed: {result.message}")
    worst = float(np.max(np.abs(result.fun)))
    if worst > 0.1:
        raise MeasureError(f"the OTA noise fit misses the spectrum by {worst * 4.34:.2f} dB")
    result.x = np.array([math.exp(result.x[0]), math.exp(result.x[1]), result.x[2]])
    return tuple(float(value) for value in result.x)
