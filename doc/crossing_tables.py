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


def main():
    if len(sys.argv) != 3:
        print("usage: crossing_tables.py CROSSINGS_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        sys.exit(2)
    folder, output = sys.argv[1:]
    try:
        texts = {name: table(folder, columns) for name, columns in TABLES.items()}
    except TableError as error:
        print(f"crossing_tables: {error}", file=sys.stderr)
        sys.exit(1)
    for name, text in texts.items():
        path = os.path.join(output, f"crossings_{name}.rst")
        with open(path, "w") as handle:
            handle.write(f".. written by doc/crossing_tables.py from make crossings\n\n{text}")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
