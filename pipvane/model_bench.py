import math
import os
import re
import subprocess

import numpy as np

from pipvane import measure, post
from pipvane.measure import MeasureError, figure
from pipvane.model import Admittances, Curve, FrontEnd, fit_noise, read_chop_table, read_sweep, sense_scale

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "circuits", "pipvane_afe.spice")
RTL = os.path.join(ROOT, "rtl", "settle_ctrl.sv")
CLOCK_HZ = 1e6
FULL_SCALE = 0.6            # differential output at a full-scale input peak, V
INPUT_PEAK = 0.15           # full-scale differential input peak, V
RELEASE = 250e-6            # the release bench opens the gates at the sine's peak
RESIDUE = 0.02 * FULL_SCALE # the release bench's limit on the offset that a release at zero leaves, V
DECAY_SPAN = 5.0            # span of the full-scale decay record, s
CHOP_INPUT = 0.025          # chopped full scale, differential input, V
CHOP_WINDOW = (0.85, 0.95)  # the OTA inputs' balance that chop_cm allows, V
DRIFT_RELEASE = 20e-6       # the drift bench opens the gates here
DRIFT_FIT = 0.5e-3          # and fits the drift from here, past the first periods, whose slope still moves
DRIFT_END = 2.0e-3
RUN_SECONDS = 600


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def top_subcircuit():
    """pipvane_afe without its includes, because the cells come from the run's netlist."""
    with open(TOP) as handle:
        lines = [line for line in handle if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt pipvane_afe") for line in lines):
        raise MeasureError(f"{TOP}: no pipvane_afe subcircuit")
    return "".join(lines)


def simulate(deck, folder, cells, levels=None):
    """Run one deck of benches/ in a folder of its own, with the run's cells in place of its includes."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(cells)
    if levels is not None:
        with open(os.path.join(folder, "levels.spice"), "w") as handle:
            handle.write("".join(f".param {name}={value:.6g}\n" for name, value in levels.items()))
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        text = handle.read()
    text = re.sub(r"(?im)^\.include\s+\S*circuits/pipvane_afe\.spice\s*$", ".include cells.spice", text)
    run = os.path.join(folder, "run.sp")
    with open(run, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, "run.log")
    try:
        with open(log, "w") as handle:
            process = subprocess.run(["ngspice", "-b", run], cwd=folder, stdout=handle,
                                     stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {RUN_SECONDS} s")
    with open(log) as handle:
        errors = [line.strip() for line in handle
                  if re.match(r"^\s*(error|fatal)", line, re.I) or "aborted" in line.lower()
                  or "timestep too small" in line.lower()]
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {process.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({detail}); see {log}")
    return folder


# transistor references

def transistor_release(folder):
    op = post.operating_point(folder=folder)
    time, (source, outp, outn) = measure.read_wave(os.path.join(folder, "release.txt"), 3, end=2.25e-3)
    post.transient_start(outp, outn, op)
    return measure.offset_at(time, outp - outn, 1e3, RELEASE + 50e-6, time[-1], RELEASE)


def transistor_chop_drift(folder, out_cm):
    """Slope (V/s) and mean level (V) of the OTA inputs' common mode under the chopped drive.

    The common mode is averaged over each whole chopper period, from one rise of the phase to
    the next, so that what is left of the edges' charge does not enter the fit.
    """
    time, (vinp, vinn, phase) = measure.read_wave(os.path.join(folder, "chop_drift.txt"), 3, end=DRIFT_END)
    common = (vinp + vinn) / 2
    settled = common[time <= DRIFT_RELEASE]
    if len(settled) == 0 or abs(settled[-1] - out_cm) > 5e-3:
        raise MeasureError(f"the OTA inputs are not at the output common mode of {out_cm:.4g} V when the gates open")
    if np.ptp(phase) < 1.5:
        raise MeasureError("the chopper phase does not swing between -1 and +1")

    rises = np.array([time[index] for index in np.nonzero((phase[:-1] <= 0) & (phase[1:] > 0))[0]])
    rises = rises[rises >= DRIFT_FIT]
    if len(rises) < 9:
        raise MeasureError(f"{max(len(rises) - 1, 0)} whole chopper periods after {DRIFT_FIT:.3g} s, fewer than 8")
    centres, means = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        keep = (time >= start) & (time <= stop)
        centres.append((start + stop) / 2)
        means.append(np.trapezoid(common[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    slope, _ = np.polyfit(np.array(centres) - centres[0], means, 1)
    return float(slope), float(np.mean(means))


# figures against the transistors

def gain_error_pct(gain_1k, ideal=4.0):
    return (ideal - gain_1k) / ideal * 100


def error_db(model_value, transistor_value):
    if not (model_value > 0 and transistor_value > 0):
        raise MeasureError(f"cannot compare {model_value:.4g} with {transistor_value:.4g} in dB")
    return abs(20 * math.log10(model_value / transistor_value))


def error_pct(model_value, transistor_value):
    if not (math.isfinite(model_value) and math.isfinite(transistor_value)) or transistor_value == 0:
        raise MeasureError(f"cannot compare {model_value:.4g} with {transistor_value:.4g} in percent")
    return abs(model_value / transistor_value - 1) * 100


def noise_figures(model_noise, transistor_noise):
    figure("vn_uvrms", model_noise * 1e6)
    figure("transistor_vn_uvrms", transistor_noise * 1e6)
    figure("noise_err_db", error_db(model_noise, transistor_noise))


def offset_figures(start_model, start_transistor):
    figure("offset_start_v", start_model)
    figure("transistor_offset_start_v", start_transistor)
    figure("offset_start_err_pct", error_pct(start_model, start_transistor))


def drift_figures(drift_model, drift_transistor):
    figure("offset_drift_v_per_s", drift_model)
    figure("transistor_offset_drift_v_per_s", drift_transistor)
    figure("drift_err_pct", error_pct(drift_model, drift_transistor))


def chop_drift_figures(drift_model, drift_transistor):
    figure("chop_drift_model_v_per_s", drift_model)
    figure("chop_drift_transistor_v_per_s", drift_transistor)
    figure("chop_drift_err_pct", error_pct(drift_model, drift_transistor))


# the fit

def admittances(ota, feedback, scale):
    """Half-circuit admittances, with the sense taps' conductance at the body's real value."""
    frequency, (mp, mn, sp, sn, mi) = measure.read_complex(os.path.join(ota, "ota_ac_input.txt"), 5)
    check, (op_, on_, sop, son) = measure.read_complex(os.path.join(ota, "ota_ac_output.txt"), 4)
    rows = [check]
    self_f, (self_input,) = measure.read_complex(os.path.join(feedback, "feedback_ac_self.txt"), 1)
    input_f, (cin,) = measure.read_complex(os.path.join(feedback, "feedback_ac_input.txt"), 1)
    output_f, (transfer, out_self) = measure.read_complex(os.path.join(feedback, "feedback_ac_output.txt"), 2)
    rows += [self_f, input_f, output_f]
    if any(len(row) != len(frequency) or not np.allclose(row, frequency) for row in rows):
        raise MeasureError("the model's ac runs were swept differently")

    # the ammeters' currents flow from the bench into the pins; vid = 1 puts x = 1/2 on the
    # half circuit and vod = 1 puts vo = 1/2
    gm = -(mp + sp) + (mn + sn)
    taps = sop - son
    taps = taps.real / scale + 1j * taps.imag
    output = (op_ - on_) + taps
    return Admittances(frequency=frequency, gm=gm, output=output, ota_input=2 * mi,
                       self_input=-self_input, cin=cin, feedback=transfer, self_output=-out_self)


def curves(ota, feedback, scale):
    """The OTA's current against x and against vo, and the element's against its voltage.

    The sense taps' current is divided by the body's temperature factor, which ngspice drops.
    """
    sweep, (mp, mn, sp, sn) = read_sweep(os.path.join(ota, "ota_input_sweep.txt"), 4)
    gm_curve = Curve(sweep / 2, (-(mp + sp) + (mn + sn)) / 2, "ota input sweep")
    pins = (Curve(sweep / 2, -(mp + sp), "outp against x"), Curve(sweep / 2, -(mn + sn), "outn against x"))
    sweep, (mp, mn, sp, sn) = read_sweep(os.path.join(ota, "ota_output_sweep.txt"), 4)
    out = ((mp + sp / scale) - (mn + sn / scale)) / 2
    output_curve = Curve(sweep / 2, out, "ota output sweep")
    _, (across, current) = read_sweep(os.path.join(feedback, "pseudo_r_sweep.txt"), 2)
    pseudo_r = Curve(across, current, "pseudo-resistor sweep")
    return gm_curve, pins, output_curve, pseudo_r


def output_load(folder):
    """Capacitance (F) that each OTA output drives through the output chopper at 10 kHz: the
    hold capacitors, the switches and the 10 pF load. The switches' kohm in series with the
    load puts a zero above 10 MHz, which the model leaves out."""
    frequency, (current,) = measure.read_complex(os.path.join(folder, "output_ac.txt"), 1)
    if not frequency[0] <= 10e3 <= frequency[-1]:
        raise MeasureError("the output chopper's ac run does not reach 10 kHz")
    susceptance = np.interp(math.log(10e3), np.log(frequency), np.abs(current.imag))
    load = susceptance / (2 * math.pi * 10e3)
    if not 5e-12 < load < 50e-12:
        raise MeasureError(f"the output chopper's load of {load * 1e12:.3g} pF is not a 10 pF load")
    return float(load)


def wait_cycles():
    """W of the RTL, read from its parameter."""
    if not os.path.isfile(RTL):
        raise MeasureError(f"{RTL}: no such file")
    with open(RTL) as handle:
        match = re.search(r"parameter\s+int\s+unsigned\s+WAIT_CYCLES\s*=\s*1\s*<<\s*(\d+)", handle.read())
    if not match:
        raise MeasureError(f"{RTL}: no WAIT_CYCLES = 1 << N parameter")
    return 1 << int(match.group(1))


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    cells = f".include {header}\n.include {netlist}\n" + top_subcircuit()

    # transistors: the noise bench, which also gives the closed loop's common modes
    noise_folder = simulate("noise.sp", os.path.join(folder, "noise"), cells)
    op = post.operating_point(folder=noise_folder)
    noise_total, _, _ = post.input_noise(noise_folder)
    levels = {"in_cm": op["in_cm"], "out_cm": op["out_cm"]}
    print(f"closed-loop operating point: inputs {op['in_cm']:.4f} V, outputs {op['out_cm']:.4f} V")

    # blocks
    ota = simulate("model/ota.sp", os.path.join(folder, "ota"), cells, levels)
    feedback = simulate("model/feedback.sp", os.path.join(folder, "feedback"), cells, levels)
    scale = sense_scale(temperature)
    print(f"sense resistor body at {temperature:g} C: {scale:.4f} of its simulated value")
    grid = admittances(ota, feedback, scale)
    gm_curve, pins, output_curve, pseudo_r = curves(ota, feedback, scale)
    # the chopped bench appends a line for each run, so an old table must not survive
    stale = os.path.join(folder, "chop_element", "chop_element.txt")
    if os.path.exists(stale):
        os.remove(stale)
    element = simulate("model/chop_element.sp", os.path.join(folder, "chop_element"), cells, levels)
    table = read_chop_table(os.path.join(element, "chop_element.txt"))
    noise_frequency_ota, ota_density = measure.read_columns(os.path.join(ota, "ota_noise.txt"), 2).T
    white, flicker, exponent = fit_noise(noise_frequency_ota, ota_density)
    print(f"ota noise fit: white {math.sqrt(white) * 1e9:.2f} nV/rtHz, "
          f"flicker corner {(flicker / white) ** (1 / exponent):.0f} Hz, exponent {exponent:.3f}")

    load = output_load(simulate("model/output.sp", os.path.join(folder, "output"), cells, levels))
    print(f"each ota output drives {load * 1e12:.3f} pF through the output chopper")
    model = FrontEnd(admittances=grid, load=load, gm_curve=gm_curve, pin_curves=pins, output_curve=output_curve,
                     pseudo_r=pseudo_r, ota_noise=(white, flicker, exponent), temperature=temperature,
                     chop_table=table)
    print(f"cin {model.cin * 1e12:.3f} pF, cf {model.cf * 1e12:.3f} pF, input total {model.c_input * 1e12:.3f} pF, "
          f"output {model.c_output * 1e12:.3f} pF, beta {model.beta():.4f}, "
          f"A(1 kHz) {abs(model.open_loop(1e3)[0]):.0f}, pseudo-resistor {1 / pseudo_r.slope(0.0) / 1e9:.2f} Gohm")

    # small signal
    gain_1k = abs(model.gain(1e3)[0])
    f_low, f_high = model.corners()
    figure("gain_1k", gain_1k)
    figure("gain_error_pct", gain_error_pct(gain_1k))
    figure("f_low_hz", f_low)
    figure("f_high_hz", f_high)
    figure("sr_v_per_us", model.slew() / 1e6)

    # noise against the transistors
    noise_figures(model.integrated_noise(), noise_total)

    # the long record
    peak, levels_db, thd = model.thd(record=os.path.join(folder, "thd_record.txt"))
    print("model harmonics, dB below the fundamental: "
          + ", ".join(f"h{order} {level:.1f}" for order, level in levels_db.items()))
    figure("thd_out_vpp", 2 * peak)
    figure("thd_db", thd)

    # a full-scale offset sampled at a 1 kHz peak, as an overload with no resettle leaves it:
    # the start and drift against the transistors, and its decay to 2% of full scale
    release = simulate("model/release.sp", os.path.join(folder, "release"), cells)
    start_transistor, drift_transistor = transistor_release(release)
    start_model, drift_model = model.release_offset(INPUT_PEAK, release=RELEASE)
    offset_figures(start_model, start_transistor)
    drift_figures(drift_model, drift_transistor)
    decay = model.offset_decay(abs(start_model), FULL_SCALE, DECAY_SPAN)
    times = np.linspace(0, DECAY_SPAN, 401)
    np.savetxt(os.path.join(folder, "offset_decay.txt"), np.column_stack([times, decay.sol(times)[0]]), fmt="%.8e")
    figure("decay_full_scale_s", model.offset_time(abs(start_model), FULL_SCALE, 0.02 * FULL_SCALE))

    # release at zero: the largest residue that the release bench admits, left when ready rises
    wait = wait_cycles() / CLOCK_HZ
    residue = model.offset_decay(RESIDUE, FULL_SCALE, wait)
    figure("wait_s", wait)
    figure("offset_ready_pct", abs(float(residue.y[0][-1])) / FULL_SCALE * 100)

    # chopped mode: the inputs' balance under the chopped drive, from the closed loop's
    # common mode, and the gain and noise from the linear model
    output_cm = op["out_cm"]
    figure("chop_cm_v", model.chop_balance(CHOP_INPUT, start=op["in_cm"]))
    figure("chop_full_scale_mv", model.chop_full_scale(start=op["in_cm"], window=CHOP_WINDOW) * 1e3)
    figure("chop_gain", model.chop_gain())
    chop_noise, density, folding = model.chop_noise()
    print(f"chopped noise estimate: {density * 1e9:.1f} nV/rtHz from 1 to 100 Hz, "
          f"with the hold's folding of {folding:.3f} in power")
    figure("chop_noise_est_uvrms", chop_noise * 1e6)
    figure("noise_1_100_uvrms", model.integrated_noise(1.0, 100.0) * 1e6)

    # the drift's start against the feedback network alone, driven as the OTA would hold it.
    # the model divides the averaged current by the network's own capacitance on the OTA
    # input from its ac run, because the bench has no OTA
    drift_levels = dict(levels, input_dm=CHOP_INPUT)
    drift_folder = simulate("model/chop_drift.sp", os.path.join(folder, "chop_drift"), cells, drift_levels)
    drift_transistor, level = transistor_chop_drift(drift_folder, output_cm)
    capacitance = model.admittances.capacitance("self_input")
    current = float(model.chop_current(level, CHOP_INPUT))
    print(f"chopped drift at {level:.4f} V: averaged element current {current * 1e12:.3f} pA "
          f"on {capacitance * 1e12:.3f} pF")
    chop_drift_figures(current / capacitance, drift_transistor)


if __name__ == "__main__":
    measure.run(main)
