import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

# the bench is a script under benches/, not a module of the package
_spec = importlib.util.spec_from_file_location("cosim", ROOT / "benches" / "cosim.py")
cosim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cosim)

QUIET_INPUTS = {**{name: (0, []) for name in cosim.INPUTS}, "enable": (1, [])}


def stimulus(**changes):
    return {**QUIET_INPUTS, "rst_n": (0, [10e-6]), **changes}


def times(edges):
    return [(round(time * 1e6, 3), value) for time, value in edges]


def ramp_level(edges, initial, time, ramp=1e-9):
    value = initial
    for edge, level in edges:
        if time >= edge + ramp / 2:
            value = level
        elif time > edge - ramp / 2:
            return cosim.SUPPLY * (value + (level - value) * (time - edge + ramp / 2) / ramp)
    return cosim.SUPPLY * value


def delayed(edges, delay=10e-9):
    """Edges as d_cosim's delay leaves them, so that none lies at time 0."""
    return {name: [(time + delay, value) for time, value in signal] for name, signal in edges.items()}


def write_waves(path, inputs, outputs, stop):
    """A wrdata file with 1 ns edges on a 0.5 us grid, as the deck writes it."""
    input_edges = {}
    for name, (initial, steps) in inputs.items():
        input_edges[name] = [(step, (initial + index + 1) % 2) for index, step in enumerate(steps)]
    moments = {index * 0.5e-6 for index in range(int(stop / 0.5e-6) + 1)}
    for edges in (*input_edges.values(), *outputs.values()):
        for time, _ in edges:
            moments.update({time - 0.5e-9, time, time + 0.5e-9})
    rows = [" ".join(cosim.COLUMNS)]
    for moment in sorted({round(moment, 12) for moment in moments if 0 <= moment <= stop}):
        values = [ramp_level(input_edges[name], inputs[name][0], moment) for name in cosim.INPUTS]
        values += [ramp_level(outputs[name], 0, moment) for name in cosim.OUTPUTS]
        rows.append(" ".join(f"{value:.9e}" for value in (moment, *values)))
    path.write_text("\n".join(rows) + "\n")


def measured_edges(path, stop):
    waves = cosim.read_waves(path, stop)
    return {name: cosim.find_edges(waves["time"], waves[f"v({name})"], name) for name in cosim.OUTPUTS}


# expected edges
def test_chopping_from_reset():
    edges = cosim.expected_edges(stimulus(chop_en=(1, [])), 140e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (76.5, 0)]
    assert times(edges["chop"]) == [(92.5, 1), (108.5, 0), (124.5, 1)]
    assert times(edges["hold"]) == [(92.5, 1), (95.5, 0), (108.5, 1), (111.5, 0), (124.5, 1), (127.5, 0)]
    assert times(edges["acquire"]) == [(0.0, 1), (92.5, 0), (99.5, 1), (108.5, 0), (115.5, 1), (124.5, 0),
                                       (131.5, 1)]
    assert edges["ready"] == []


def test_chop_sel_change_restarts_on_the_third_edge_and_cuts_the_hold():
    edges = cosim.expected_edges(stimulus(chop_en=(1, []), chop_sel=(0, [124.2e-6])), 240e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (76.5, 0), (126.5, 1), (190.5, 0)]
    assert times(edges["chop"]) == [(92.5, 1), (108.5, 0), (124.5, 1), (126.5, 0), (222.5, 1)]
    assert times(edges["hold"])[-4:] == [(124.5, 1), (126.5, 0), (222.5, 1), (225.5, 0)]


def test_resettle_takes_settle_sel_and_chop_en_low_stops_the_divider():
    inputs = stimulus(resettle=(0, [100.2e-6, 101e-6]), settle_sel0=(0, [90e-6]))
    edges = cosim.expected_edges(inputs, 700e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (76.5, 0), (100.5, 1), (356.5, 0)]
    assert edges["chop"] == edges["hold"] == []
    assert times(edges["acquire"]) == [(0.0, 1)]


def test_enable_low_forces_the_power_down_state_and_its_rise_gives_a_wake():
    # settle_sel 2 from 90.2 us, which the wake ignores
    inputs = stimulus(chop_en=(1, []), settle_sel1=(0, [90.2e-6]), enable=(1, [100.2e-6, 105.2e-6]))
    edges = cosim.expected_edges(inputs, 240e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (76.5, 0), (100.2, 1), (171.5, 0)]
    assert times(edges["ready"]) == [(235.5, 1)]
    assert times(edges["chop"]) == [(92.5, 1), (100.2, 0), (187.5, 1), (203.5, 0), (219.5, 1), (235.5, 0)]
    assert times(edges["hold"])[:6] == [(92.5, 1), (95.5, 0), (100.2, 1), (105.2, 0), (187.5, 1), (190.5, 0)]
    assert times(edges["acquire"])[:6] == [(0.0, 1), (92.5, 0), (99.5, 1), (100.2, 0), (105.2, 1), (187.5, 0)]


def test_resettle_in_a_wake_runs_the_full_sequence():
    inputs = stimulus(settle_sel0=(1, []), enable=(1, [30.2e-6, 32.2e-6]), resettle=(0, [50.2e-6, 51e-6]))
    edges = cosim.expected_edges(inputs, 400e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (306.5, 0)]
    assert times(edges["hold"]) == [(30.2, 1), (32.2, 0)]
    assert edges["ready"] == []


def test_release_with_enable_low_makes_its_rise_a_wake():
    inputs = stimulus(settle_sel1=(1, []), settle_sel0=(1, []), enable=(0, [40.2e-6]))
    edges = cosim.expected_edges(inputs, 200e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (106.5, 0)]
    assert times(edges["ready"]) == [(170.5, 1)]
    assert times(edges["hold"]) == [(0.0, 1), (40.2, 0)]
    assert times(edges["acquire"]) == [(40.2, 1)]


def test_enable_rising_in_reset_gives_a_power_on():
    inputs = stimulus(settle_sel0=(1, []), enable=(0, [5.2e-6]))
    edges = cosim.expected_edges(inputs, 300e-6)
    assert times(edges["fast_settle"]) == [(0.0, 1), (268.5, 0)]
    assert times(edges["hold"]) == [(0.0, 1), (5.2, 0)]


def test_chop_sel_step_while_the_clock_may_be_stopped_is_refused():
    inputs = stimulus(enable=(1, [20.2e-6, 22.2e-6]), chop_sel=(0, [160.2e-6]))
    with pytest.raises(cosim.BenchError, match="clock may be stopped"):
        cosim.expected_edges(inputs, 200e-6)


def test_step_near_a_clock_edge_is_refused():
    with pytest.raises(cosim.BenchError, match="clock edge"):
        cosim.expected_edges(stimulus(chop_sel=(0, [300.45e-6])), 400e-6)


# comparison on synthetic waveforms
def test_matching_waveforms_give_no_failures(tmp_path, capsys):
    inputs = stimulus(chop_en=(1, []))
    expected = cosim.expected_edges(inputs, 150e-6)
    write_waves(tmp_path / "cosim.txt", inputs, delayed(expected), 150e-6)
    assert cosim.report(expected, measured_edges(tmp_path / "cosim.txt", 150e-6)) == 0
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()}
    assert rows["hold"] == ["8", "8", "8", "0", "0", "10.0", "ns"]


def test_late_and_missing_edges_are_counted(tmp_path):
    inputs = stimulus(chop_en=(1, []))
    expected = cosim.expected_edges(inputs, 150e-6)
    wrong = dict(expected)
    wrong["hold"] = [(time + (0.5e-6 if time > 135e-6 else 0.0), value) for time, value in expected["hold"]]
    wrong["chop"] = expected["chop"][:-1]
    write_waves(tmp_path / "cosim.txt", inputs, delayed(wrong), 150e-6)
    measured = measured_edges(tmp_path / "cosim.txt", 150e-6)
    matched, missing, extra = cosim.compare(expected["hold"], measured["hold"])
    assert (len(matched), len(missing), len(extra)) == (6, 2, 2)
    assert cosim.report(expected, measured) == 5


def test_unknown_output_level_is_refused(tmp_path):
    inputs = stimulus(chop_en=(1, []))
    expected = cosim.expected_edges(inputs, 150e-6)
    write_waves(tmp_path / "cosim.txt", inputs, delayed(expected), 150e-6)
    lines = (tmp_path / "cosim.txt").read_text().splitlines()
    for number, line in enumerate(lines[1:], 1):
        fields = line.split()
        if 40e-6 <= float(fields[0]) <= 41e-6:
            fields[-2] = "9.0e-01"
            lines[number] = " ".join(fields)
    (tmp_path / "cosim.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(cosim.BenchError, match="hold sits at 0.9 V .* unknown level"):
        measured_edges(tmp_path / "cosim.txt", 150e-6)


def test_deck_that_steps_elsewhere_is_refused(tmp_path):
    inputs = stimulus(chop_en=(1, []), chop_sel=(0, [120.2e-6]))
    write_waves(tmp_path / "cosim.txt", inputs, delayed(cosim.expected_edges(inputs, 150e-6)), 150e-6)
    waves = cosim.read_waves(tmp_path / "cosim.txt", 150e-6)
    cosim.check_inputs(waves, inputs)
    with pytest.raises(cosim.BenchError, match="steps chop_sel at 120.200 us"):
        cosim.check_inputs(waves, stimulus(chop_en=(1, []), chop_sel=(0, [130.2e-6])))


def test_truncated_waveforms_are_refused():
    with pytest.raises(cosim.BenchError, match="truncated at 300.000 us"):
        cosim.read_waves(CASES / "cosim_truncated.txt", cosim.STOP)


def test_garbled_waveforms_are_refused():
    with pytest.raises(cosim.BenchError, match=r"cosim_garbled.txt:5: not a row"):
        cosim.read_waves(CASES / "cosim_garbled.txt", cosim.STOP)


def test_missing_waveforms_are_refused(tmp_path):
    with pytest.raises(cosim.BenchError, match="missing"):
        cosim.read_waves(tmp_path / "cosim.txt", cosim.STOP)


def test_missing_image_names_make_cosim(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cosim, "IMAGE", tmp_path / "pipvane_ctrl_cosim.vvp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        cosim.main()
    assert exit_info.value.code != 0
    assert "make cosim" in capsys.readouterr().err
