#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "logic" / "pipvane_ctrl_cosim.sp"
IMAGE = ROOT / "build" / "cosim" / "pipvane_ctrl_cosim.vvp"
SOURCES = [ROOT / "benches" / "pipvane_ctrl_cosim.sv",
           *(ROOT / "rtl" / f"{name}.sv" for name in ("settle_ctrl", "chop_div", "enable_seq", "pipvane_ctrl"))]
WAVES = "cosim.txt"
COMPLAINT = re.compile(r"error|warning|abort|unable|fail|cannot|can't", re.I)

SUPPLY = 1.8
STOP = 1.8e-3
TOLERANCE = 0.1e-6
NGSPICE_TIMEOUT = 600

# an output held between 10% and 90% of the supply for longer than this is unknown,
# because the bridges' own edges take 1 ns
UNKNOWN_SPAN = 5e-9

# the wrapper's clock rises at n + 0.5 us
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6

# timing in clock cycles
WINDOW = 64
WAIT = 4096
WAKE_WINDOW = 64
WAKE_WAIT = 64
HALF_PERIOD = {0: 16, 1: 32}
HOLD = 3
QUIET = 7

INPUTS = ("rst_n", "resettle", "settle_sel1", "settle_sel0", "chop_en", "chop_sel", "enable")
OUTPUTS = ("fast_settle", "ready", "chop", "hold", "acquire")
COLUMNS = ("time", *(f"v({name}_in)" for name in INPUTS), *(f"v({name})" for name in OUTPUTS))
IDLE = {"fast_settle": 1, "ready": 0, "chop": 0, "hold": 0, "acquire": 1}
POWER_DOWN = {"fast_settle": 1, "ready": 0, "chop": 0, "hold": 1, "acquire": 0}

# the deck's sources, as each input's level at time 0 and the times of its steps
STIMULUS = {
    "rst_n": (0, [10e-6]),
    "resettle": (0, [483.2e-6, 484e-6, 1320.2e-6, 1321e-6]),
    "settle_sel1": (0, [920.2e-6, 1010.2e-6]),
    "settle_sel0": (0, [450e-6, 845e-6]),
    "chop_en": (1, [850.2e-6, 1083.2e-6]),
    "chop_sel": (0, [316.2e-6, 1430.2e-6]),
    "enable": (1, [930.2e-6, 935.2e-6, 1080.2e-6, 1090.2e-6, 1200.7e-6, 1201.3e-6, 1300.2e-6, 1305.2e-6,
                   1350.2e-6, 1352.2e-6, 1540.2e-6, 1540.8e-6, 1650.2e-6, 1652.2e-6]),
}


class BenchError(Exception):
    pass


def us(time):
    return f"{time * 1e6:.3f}"


# expected edges
# the model counts in whole nanoseconds, so that an edge of one rule meets the same edge
# of another exactly
def nanoseconds(time):
    return round(time * 1e9)


def clock_edges(stop):
    first, period = nanoseconds(FIRST_EDGE), nanoseconds(PERIOD)
    return list(range(first, nanoseconds(stop) + 1, period))


def level(stimulus, name, time):
    initial, steps = stimulus[name]
    return initial ^ (sum(1 for step in steps if nanoseconds(step) <= time) % 2)


def check_stimulus(stimulus, stop):
    if set(stimulus) != set(INPUTS):
        raise BenchError(f"the stimulus must name exactly {', '.join(INPUTS)}")
    if level(stimulus, "rst_n", 0) != 0:
        raise BenchError("the stimulus must start in reset, because d_cosim starts every output unknown")
    for name, (_, steps) in stimulus.items():
        if steps != sorted(steps):
            raise BenchError(f"{name}'s steps are out of order")
        for step in steps:
            phase = (step - FIRST_EDGE) / PERIOD
            if abs(phase - round(phase)) * PERIOD < TOLERANCE:
                raise BenchError(f"{name} steps at {us(step)} us, within {us(TOLERANCE)} us of a clock edge")
            if not 0 < step < stop:
                raise BenchError(f"{name} steps at {us(step)} us, outside the run")


def awake(stimulus, time):
    return level(stimulus, "rst_n", time) and level(stimulus, "enable", time)


def starts(stimulus, stop):
    """Start edges of the settle sequence.

    Each comes with its settle_sel, its mode, the next fall of rst_n or enable, and whether
    it is a wake. rst_n low or enable low resets the sequence, and its release counts three
    edges to the start. The mode register follows rst_n alone, so it runs through enable low.
    """
    edges = clock_edges(stop)
    steps = sorted({nanoseconds(step) for name in ("rst_n", "enable") for step in stimulus[name][1]})
    releases = [step for step in steps if awake(stimulus, step)]
    mode_releases = [nanoseconds(step) for step in stimulus["rst_n"][1]
                     if level(stimulus, "rst_n", nanoseconds(step)) == 1]
    found = []
    for release in releases:
        end = min([step for step in steps if step > release and not awake(stimulus, step)],
                  default=nanoseconds(stop) + 1)
        released = [edge for edge in edges if release < edge < end]

        # a rise of enable with rst_n high makes the start a wake, a release of rst_n does not
        wake = level(stimulus, "rst_n", release - 1) == 1

        # {chop_en, chop_sel} taken at each edge since rst_n let the mode register go. an
        # edge sees the second flop's copy of the sample two edges back against the register's
        # copy of the one three back, either being the reset value for the first edges
        mode_release = max(step for step in mode_releases if step <= release)
        mode_edges = [edge for edge in edges if mode_release < edge < end]

        def taken(edge, back):
            index = mode_edges.index(edge) - back
            if index < 0:
                return (0, 0)
            sample = mode_edges[index]
            return (level(stimulus, "chop_en", sample), level(stimulus, "chop_sel", sample))

        # a wake is decided on its start edge alone, so a restart on that edge does not cut it
        for index, edge in enumerate(released[2:], 2):
            synchronised, mode = taken(edge, 2), taken(edge, 3)
            first = index == 2
            if first or synchronised != mode or level(stimulus, "resettle", edge):
                select = 2 * level(stimulus, "settle_sel1", edge) + level(stimulus, "settle_sel0", edge)
                found.append((edge, select, synchronised, end, first and wake))
    return found


def expected_edges(stimulus, stop):
    """Every output's edges as (time, new level), from the bridges' low start at time 0."""
    check_stimulus(stimulus, stop)
    period = nanoseconds(PERIOD)

    # output levels set at each time, where a later setting at the same time wins
    settings = {}

    def put(time, values):
        for name, value in values.items():
            settings[time, name] = value

    # enable low forces the power-down state at once over reset too, and its rise lets hold
    # and acquire back to the divider's idle levels
    put(0, IDLE if level(stimulus, "enable", 0) else POWER_DOWN)
    for step in sorted(nanoseconds(step) for name in ("rst_n", "enable") for step in stimulus[name][1]):
        if not level(stimulus, "enable", step):
            put(step, POWER_DOWN)
        elif not level(stimulus, "rst_n", step):
            put(step, IDLE)
        elif not level(stimulus, "enable", step - 1):
            put(step, {"hold": 0, "acquire": 1})

    sequence = starts(stimulus, stop)
    for index, (start, select, (chop_en, chop_sel), end, wake) in enumerate(sequence):
        if index + 1 < len(sequence):
            end = min(end, sequence[index + 1][0])
        window = WAKE_WINDOW if wake else WINDOW * 4 ** select
        wait = WAKE_WAIT if wake else WAIT
        put(start, IDLE)
        if start + window * period < end:
            put(start + window * period, {"fast_settle": 0})
        if start + (window + wait) * period < end:
            put(start + (window + wait) * period, {"ready": 1})
        if not chop_en:
            continue

        # chopping starts when fast_settle falls, and a restart on a toggle's edge wins
        half = HALF_PERIOD[chop_sel]
        toggle = 1
        while start + (window + half * toggle) * period < end:
            time = start + (window + half * toggle) * period
            put(time, {"chop": toggle % 2, "hold": 1, "acquire": 0})
            if time + HOLD * period < end:
                put(time + HOLD * period, {"hold": 0})
            if time + QUIET * period < end:
                put(time + QUIET * period, {"acquire": 1})
            toggle += 1

    levels = {name: 0 for name in OUTPUTS}
    edges = {name: [] for name in OUTPUTS}
    for time, name in sorted(settings):
        if settings[time, name] != levels[name] and time <= nanoseconds(stop):
            levels[name] = settings[time, name]
            edges[name].append((time * 1e-9, levels[name]))
    check_clock_stops(stimulus, edges)
    return edges


def check_clock_stops(stimulus, edges):
    """The wrapper stops its clock while ready is high with chop_en low, and these rules
    assume a clock that never stops, so chop_sel must not move then."""
    for step in stimulus["chop_sel"][1]:
        time = nanoseconds(step)
        ready = 0
        for moment, value in edges["ready"]:
            if nanoseconds(moment) <= time:
                ready = value
        if ready and not level(stimulus, "chop_en", time):
            raise BenchError(f"chop_sel steps at {us(step)} us, when the wrapper's clock may be stopped")


# waveforms
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_waves(path, stop):
    """Columns by name from a wrdata file with one time column and a header."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so ngspice wrote no waveforms")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path.name} is empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise BenchError(f"{path.name} has columns {' '.join(header)[:200]}, expected {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS) or not all(NUMBER.match(field) for field in fields):
            raise BenchError(f"{path.name}:{number}: not a row of {len(COLUMNS)} numbers: {line.strip()[:80]}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path.name}:{number}: a value is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise BenchError(f"{path.name}:{number}: time does not increase")
        if any(not -0.1 * SUPPLY <= value <= 1.1 * SUPPLY for value in row[1:]):
            raise BenchError(f"{path.name}:{number}: a level lies outside 0 to {SUPPLY} V")
        rows.append(row)

    if len(rows) < 2:
        raise BenchError(f"{path.name} holds fewer than two rows")
    if rows[-1][0] < stop * (1 - 1e-6):
        raise BenchError(f"{path.name} is truncated at {us(rows[-1][0])} us, expected {us(stop)} us")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def find_edges(time, voltage, name, unknown=True):
    """Crossings of half the supply as (time, new level).

    With unknown set, a level held between 10% and 90% of the supply for longer
    than a bridge's edge is refused.
    """
    low, high, threshold = 0.1 * SUPPLY, 0.9 * SUPPLY, 0.5 * SUPPLY
    between = None
    for moment, value in zip(time, voltage):
        if not low < value < high:
            between = None
            continue
        between = moment if between is None else between
        if unknown and moment - between > UNKNOWN_SPAN:
            raise BenchError(f"{name} sits at {value:.3g} V from {us(between)} us to {us(moment)} us, "
                             f"an unknown level")

    edges = []
    state = voltage[0] >= threshold
    for index in range(1, len(time)):
        now = voltage[index] >= threshold
        if now != state:
            before, after = voltage[index - 1], voltage[index]
            fraction = (threshold - before) / (after - before)
            edges.append((time[index - 1] + fraction * (time[index] - time[index - 1]), int(now)))
            state = now
    return edges


def check_inputs(waves, stimulus):
    """The deck's sources must step where the expected edges assume they do."""
    for name in INPUTS:
        seen = find_edges(waves["time"], waves[f"v({name}_in)"], name, unknown=False)
        initial, steps = stimulus[name]
        if (waves[f"v({name}_in)"][0] >= 0.5 * SUPPLY) != bool(initial):
            raise BenchError(f"the deck starts {name} at {1 - initial}, the expected edges at {initial}")
        if len(seen) != len(steps) or any(abs(moment - step) > TOLERANCE
                                          for (moment, _), step in zip(seen, steps)):
            found = ", ".join(us(moment) for moment, _ in seen) or "none"
            wanted = ", ".join(us(step) for step in steps) or "none"
            raise BenchError(f"the deck steps {name} at {found} us, the expected edges assume {wanted} us")


# comparison
def compare(expected, measured, tolerance=TOLERANCE):
    """Pair the edges of one output in time order.

    Returns (matched, missing, extra): matched holds (expected time, measured time)
    pairs, missing the expected edges with no measured edge of the same direction
    within the tolerance, extra the measured edges that no expected edge explains.
    """
    matched, missing, extra = [], [], []
    index, other = 0, 0
    while index < len(expected) and other < len(measured):
        (wanted, direction), (seen, seen_direction) = expected[index], measured[other]
        if abs(seen - wanted) <= tolerance and direction == seen_direction:
            matched.append((wanted, seen))
            index += 1
            other += 1
        elif abs(seen - wanted) <= tolerance:
            missing.append(expected[index])
            extra.append(measured[other])
            index += 1
            other += 1
        elif wanted < seen:
            missing.append(expected[index])
            index += 1
        else:
            extra.append(measured[other])
            other += 1
    missing += expected[index:]
    extra += measured[other:]
    return matched, missing, extra


def report(expected, measured, shown=12):
    """Print the table and the first mismatches, and return the count of mismatches."""
    print(f"{'output':<12}{'expected':>9}{'measured':>9}{'matched':>8}{'missing':>8}{'extra':>6}"
          f"{'worst offset':>14}")
    failures = []
    for name in OUTPUTS:
        matched, missing, extra = compare(expected[name], measured[name])
        worst = max((abs(seen - wanted) for wanted, seen in matched), default=0.0)
        print(f"{name:<12}{len(expected[name]):>9}{len(measured[name]):>9}{len(matched):>8}"
              f"{len(missing):>8}{len(extra):>6}{worst * 1e9:>11.1f} ns")
        failures += [(time, f"{name} {'rise' if value else 'fall'} expected at {us(time)} us, "
                            f"none within {us(TOLERANCE)} us") for time, value in missing]
        failures += [(time, f"{name} {'rise' if value else 'fall'} at {us(time)} us, not expected")
                     for time, value in extra]
    for _, text in sorted(failures)[:shown]:
        print(f"mismatch: {text}")
    if len(failures) > shown:
        print(f"mismatch: {len(failures) - shown} more")
    return len(failures)


# run
def simulate(work):
    if not IMAGE.is_file():
        raise BenchError(f"{IMAGE} is missing: run make cosim first")
    stale = [source.name for source in SOURCES if source.stat().st_mtime > IMAGE.stat().st_mtime]
    if stale:
        raise BenchError(f"{IMAGE.name} is older than {', '.join(stale)}: run make cosim again")
    if not DECK.is_file():
        raise BenchError(f"{DECK} is missing")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")

    # ngbehavior applies while the deck is read, so it cannot go in the control block
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = work / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    waves = work / WAVES
    if waves.exists():
        waves.unlink()

    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=work, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out after {NGSPICE_TIMEOUT} s")
    output = result.stdout + result.stderr
    (work / "ngspice.log").write_text(output)

    # a clean run prints no warning, and d_cosim and vvp report a missing or refused image
    # only as warnings, so every one of them voids the run
    complaints = [line.strip() for line in output.splitlines() if COMPLAINT.search(line)]
    if result.returncode != 0 or complaints:
        what = f"ngspice failed with exit {result.returncode}" if result.returncode else "ngspice complained"
        shown = "\n".join(complaints[:10] or output.strip().splitlines()[-10:])
        raise BenchError(f"{what}, see {work / 'ngspice.log'}:\n{shown}")
    return waves


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "cosim_check").resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        expected = expected_edges(STIMULUS, STOP)
        waves = read_waves(simulate(work), STOP)
        check_inputs(waves, STIMULUS)
        measured = {name: find_edges(waves["time"], waves[f"v({name})"], name) for name in OUTPUTS}
    except (BenchError, OSError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        sys.exit(1)

    failures = report(expected, measured)
    print(f"cosim_failures = {failures}")


if __name__ == "__main__":
    main()
