import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_low", "ss_cold_lowpass", "ff_hot_highpass"]

# the tables of doc/crossings.rst, each a list of (bench, figure, heading, format)
TABLES = {
    "gain": [
        ("ac", "gain_1k", "gain 1 kHz (V/V)", "{:.4f}"),
        ("ac", "f_low_hz", "f_low (Hz)", "{:.2f}"),
        ("ac", "f_high_hz", "f_high (kHz)", "kilo"),
        ("noise", "vn_uvrms", "noise (uVrms)", "{:.2f}"),
        ("noise", "noise_1_100_uvrms", "noise 1-100 Hz (uVrms)", "{:.2f}"),
        ("thd", "thd_db", "THD (dB)", "{:.1f}"),
        ("swing", "gain_200", "gain 200 Hz, 1.2 Vpp (V/V)", "{:.4f}"),
    ],
    "operating": [
        ("ac", "out_cm_v", "output cm (V)", "{:.4f}"),
        ("ac", "vin_cm_v", "OTA input cm (V)", "{:.4f}"),
        ("func", "gain", "function gain (V/V)", "{:.4f}"),
        ("func", "t_settle_us", "startup (us)", "{:.1f}"),
        ("func", "vin_cm_release_v", "input cm at release (V)", "{:.4f}"),
        ("release", "offset_mv", "release offset (mV)", "{:.3f}"),
    ],
    "stability": [
        ("loop_dm", "pm_deg", "pm_dm (deg)", "{:.1f}"),
        ("loop_dm", "pm_settle_deg", "pm_settle (deg)", "{:.1f}"),
        ("loop_dm", "pm_hold_deg", "pm_hold (deg)", "{:.1f}"),
        ("loop_cm", "pm_deg", "pm_cm (deg)", "{:.1f}"),
        ("loop_cm", "pm_hold_deg", "pm_cm_hold (deg)", "{:.1f}"),
        ("slew", "sr_v_per_us", "slew (V/us)", "{:.3f}"),
        ("slew", "tail_settle_us", "tail settling (us)", "{:.2f}"),
    ],
    "blocks": [
        ("pseudo_r", "r_pr_gohm", "R_pr (Gohm)", "{:.1f}"),
        ("pseudo_r", "i_plus_pa", "element at +0.3 V (pA)", "{:.2f}"),
        ("pseudo_r", "i_minus_pa", "element at -0.3 V (pA)", "{:.2f}"),
        ("gate", "r_gate_kohm", "R_TG (kohm)", "{:.0f}"),
        ("bias", "unit_n_ua", "vbn unit (uA)", "{:.3f}"),
        ("bias", "unit_p_ua", "vbp unit (uA)", "{:.3f}"),
    ],
    "rails": [
        ("rail_high", "rail_cm_v", "output cm after the rail (V)", "{:.4f}"),
        ("resettle", "resettle_vin_cm_v", "input cm at release (V)", "{:.4f}"),
        ("resettle", "resettle_cm_v", "output cm after resettle (V)", "{:.4f}"),
        ("resettle", "resettle_offset_mv", "offset after resettle (mV)", "{:.3f}"),
    ],
    "model": [
        ("model", "thd_db", "model THD (dB)", "{:.1f}"),
        ("thd", "thd_db", "transistor THD (dB)", "{:.1f}"),
        ("model", "noise_err_db", "noise error (dB)", "{:.2f}"),
        ("model", "offset_start_err_pct", "offset error (%)", "{:.2f}"),
        ("model", "drift_err_pct", "drift error (%)", "{:.1f}"),
        ("model", "decay_full_scale_s", "decay (s)", "{:.2f}"),
        ("model", "offset_ready_pct", "residue at ready (%)", "{:.2f}"),
    ],
    "chopped": [
        ("chop_gain", "gain", "chop_gain (V/V)", "{:.4f}"),
        ("chop_sine", "gain_100", "chop_gain_100 (V/V)", "{:.4f}"),
        ("chop_offset", "offset_uv", "offset (uV)", "{:.2f}"),
        ("chop_offset", "ripple_mv", "ripple (mVpp)", "{:.3f}"),
        ("chop_gain", "rin_mohm", "input impedance (Mohm)", "{:.2f}"),
        ("noise", "chop_noise_est_uvrms", "noise 1-100 Hz, estimate (uVrms)", "{:.3f}"),
        ("model", "chop_cm_v", "model equilibrium cm (V)", "{:.4f}"),
    ],
    "power_down": [
        ("iq_off", "idd_off_na", "iq_off (nA)", "{:.3g}"),
        ("iq_off", "inp_na", "into inp (nA)", "{:.2g}"),
        ("iq_off", "ibias_na", "into ibias (nA)", "{:.2g}"),
        ("wake", "wake_us", "wake (us)", "{:.1f}"),
        ("wake", "wake_gain", "wake_gain (V/V)", "{:.4f}"),
        ("wake", "wake_cm_mv", "wake_cm (mV)", "{:.3f}"),
        ("wake", "vgp_wake_v", "vgp at the rise (V)", "{:.3f}"),
        ("wake", "vgn_wake_v", "vgn at the rise (V)", "{:.3f}"),
        ("bias_ready", "gate_mv", "bias_ready (mV)", "{:.1e}"),
    ],
}


class TableError(Exception):
    pass


def figures(folder, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner, from its log."""
    path = os.path.join(folder, f"{bench}.{corner}.log")
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    prefix = f"{bench} {corner}: "
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.startswith(prefix)]
    if len(lines) != 1:
        raise TableError(f"{path}: {len(lines)} lines start with '{prefix}', expected one")
    values = {}
    for field in lines[0][len(prefix):].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", field)
        if match is None:
            raise TableError(f"{path}: cannot read '{field}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: '{field}' is not a number")
    return values


def cell(value, form):
    if form == "kilo":
        return f"{value / 1e3:.0f}"
    return form.format(value)


def table(folder, columns):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {heading}" for _, _, heading, _ in columns]
    for corner in CORNERS:
        lines.append(f"   * - {corner}")
        for bench, name, _, form in columns:
            values = figures(folder, bench, corner)
            if name not in values:
                raise TableError(f"{bench} at {corner} printed no {name}")
            lines.append(f"     - {cell(values[name], form)}")
    return "\n".join(lines) + "\n"


# the mismatch run's figures: (bench, figure, heading, scale, format), each over 16 samples a corner
MISMATCH_CORNERS = ["tt", "ss_cold", "ff_hot"]
SAMPLES = 16
REJECTION = [("rejection", "cmrr_db", "CMRR"), ("rejection", "psrr_db", "PSRR")]
SPREAD = [
    ("ac", "gain_1k", "gain at 1 kHz (V/V)", 1, "{:.4f}"),
    ("ac", "f_low_hz", "lower corner (Hz)", 1, "{:.2f}"),
    ("ac", "f_high_hz", "upper corner (kHz)", 1e-3, "{:.0f}"),
    ("ac", "out_cm_v", "output common mode at the operating point (V)", 1, "{:.3f}"),
    ("loop_dm", "pm_deg", "pm_dm (deg)", 1, "{:.1f}"),
    ("loop_dm", "pm_settle_deg", "pm_settle (deg)", 1, "{:.1f}"),
    ("loop_dm", "pm_hold_deg", "pm_hold (deg)", 1, "{:.1f}"),
    ("loop_cm", "pm_deg", "pm_cm (deg)", 1, "{:.1f}"),
    ("loop_cm", "pm_hold_deg", "pm_cm_hold (deg)", 1, "{:.1f}"),
    ("noise", "vn_uvrms", "noise (uVrms)", 1, "{:.2f}"),
]


def sample_figures(folder, bench, corner, sample):
    """The 'name = number' lines of one mismatch sample's deck and post logs."""
    run = os.path.join(folder, bench, "spec", bench, f"{corner}_sample_{sample}")
    values = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(run, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    if not values:
        raise TableError(f"{run}: no figures")
    return values


def samples(folder, bench, name, corner):
    found = []
    for sample in range(1, SAMPLES + 1):
        values = sample_figures(folder, bench, corner, sample)
        if name not in values:
            raise TableError(f"{bench} at {corner}, sample {sample}, printed no {name}")
        found.append(values[name])
    return found


def statistics(values):
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return mean, sigma


def mismatch_tables(folder):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    for _, _, label in REJECTION:
        lines += [f"     - {label} mean (dB)", f"     - {label} sigma (dB)", f"     - {label} worst (dB)"]
    for corner in MISMATCH_CORNERS:
        lines.append(f"   * - {corner}")
        for bench, name, _ in REJECTION:
            values = samples(folder, bench, name, corner)
            mean, sigma = statistics(values)
            lines += [f"     - {mean:.1f}", f"     - {sigma:.1f}", f"     - {min(values):.1f}"]
    rejection = "\n".join(lines) + "\n"

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Corner", "     - Mean",
             "     - Sigma", "     - Least", "     - Greatest"]
    ranges = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Least", "     - Greatest"]
    for bench, name, heading, scale, form in SPREAD + [("rejection", "cmrr_db", "CMRR at 1 kHz (dB)", 1, "{:.1f}"),
                                                        ("rejection", "psrr_db", "PSRR at 1 kHz (dB)", 1, "{:.1f}")]:
        every = []
        for corner in MISMATCH_CORNERS:
            values = [value * scale for value in samples(folder, bench, name, corner)]
            every += values
            if bench == "rejection":
                continue
            mean, sigma = statistics(values)
            lines += [f"   * - {heading}", f"     - {corner}"] + [f"     - {form.format(value)}" for value in
                                                              (mean, sigma, min(values), max(values))]
        ranges += [f"   * - {heading}", f"     - {form.format(min(every))}", f"     - {form.format(max(every))}"]
    return {"mismatch_rejection": rejection, "mismatch_figures": "\n".join(lines) + "\n",
            "mismatch_ranges": "\n".join(ranges) + "\n"}


def write(output, texts, source):
    for name, text in texts.items():
        path = os.path.join(output, f"{name}.rst")
        with open(path, "w") as handle:
            handle.write(f".. written by doc/crossing_tables.py from {source}\n\n{text}")
        print(f"wrote {path}")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("crossings", "mismatch"):
        print("usage: crossing_tables.py crossings|mismatch RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    kind, folder, output = sys.argv[1:]
    try:
        if kind == "crossings":
            texts = {f"crossings_{name}": table(folder, columns) for name, columns in TABLES.items()}
        else:
            texts = mismatch_tables(folder)
    except TableError as error:
        print(f"crossing_tables: {error}", file=sys.stderr)
        sys.exit(1)
    write(output, texts, f"make {kind}")


if __name__ == "__main__":
    main()
