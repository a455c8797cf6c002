#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in ("settle_ctrl", "chop_div", "enable_seq", "pipvane_ctrl")]
BENCHES = ROOT / "benches" / "logic"

# bench, figure on its last line, simulation time-out in seconds
RUNS = [
    ("settle_ctrl_tb", "failures", 900),
    ("settle_ctrl_reset_tb", "unknown_outputs", 60),
    ("pipvane_ctrl_tb", "failures", 900),
    ("pipvane_ctrl_reset_tb", "unknown_outputs", 60),
]
FIGURES = ("failures", "unknown_outputs")

COMPILE_TIMEOUT = 120

# the rtl has no timescale of its own and takes the bench's, so that warning is dropped
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]


class BenchError(Exception):
    pass


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, timeout, cwd, what):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {timeout} s")
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}")


def version(path, work):
    result = run([path, "-V"], 30, work, f"{path} -V")
    found = re.search(r"version (\S+)", result.stdout + result.stderr)
    if found is None:
        raise BenchError(f"{path} -V gave no version")
    return found.group(1)


def show_warnings(text, source):
    for line in text.splitlines():
        if line.strip():
            print(f"{source}: {line}")


def compile_bench(iverilog, name, work):
    bench = BENCHES / f"{name}.sv"
    for source in (bench, *RTL):
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = work / f"{name}.vvp"
    if image.exists():
        image.unlink()
    # every bench takes all the rtl, and -s keeps the modules it does not use out of the run
    command = [iverilog, *IVERILOG_FLAGS, "-s", name, "-o", str(image), str(bench), *map(str, RTL)]
    result = run(command, COMPILE_TIMEOUT, work, f"iverilog on {name}")
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name} (exit {result.returncode}):\n"
                         f"{tail(result.stdout + result.stderr)}")
    show_warnings(result.stdout + result.stderr, f"iverilog {name}")
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image.name}")
    return image


def simulate(vvp, name, image, figure, timeout, work):
    started = time.monotonic()
    result = run([vvp, "-n", str(image)], timeout, work, f"vvp on {name}")
    seconds = time.monotonic() - started
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp crashed on {name} (exit {result.returncode}):\n"
                         f"{tail(result.stdout + result.stderr)}")
    show_warnings(result.stderr, f"vvp {name}")

    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{name} printed nothing")
    match = re.fullmatch(rf"{figure} = (\d+)", lines[-1])
    if match is None:
        raise BenchError(f"{name} did not end with '{figure} = N': {lines[-1]!r}")
    if sum(1 for line in lines if line.startswith(figure)) != 1:
        raise BenchError(f"{name} printed {figure} more than once")
    value = int(match.group(1))

    # the bench reports how much it compared, and a run that compared nothing proves nothing
    details = lines[:-1]
    counts = [re.fullmatch(r"comparisons = (\d+)", line) for line in details]
    counts = [int(found.group(1)) for found in counts if found]
    if figure == "failures":
        if len(counts) != 1 or counts[0] == 0:
            raise BenchError(f"{name} did not report a count of comparisons above zero")
        details = [line for line in details if not line.startswith("comparisons")]
        print(f"{name}: {counts[0]} comparisons in {seconds:.1f} s")
    else:
        print(f"{name}: ran in {seconds:.1f} s")
    for line in details:
        print(f"{name}: {line}")
    if value > 0 and not details:
        raise BenchError(f"{name} counted {value} but showed none of them")
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        work.mkdir(parents=True, exist_ok=True)

        # a vvp of another release refuses the image, so a mixed PATH is caught here
        compiler, runtime = version(iverilog, work), version(vvp, work)
        if compiler != runtime:
            raise BenchError(f"{iverilog} is version {compiler} but {vvp} is {runtime}")
        print(f"icarus {compiler}: {iverilog}, {vvp}")

        images = [compile_bench(iverilog, name, work) for name, _, _ in RUNS]
        figures = [(figure, simulate(vvp, name, image, figure, timeout, work))
                   for (name, figure, timeout), image in zip(RUNS, images)]
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)

    for figure in FIGURES:
        print(f"{figure} = {sum(value for key, value in figures if key == figure)}")


if __name__ == "__main__":
    main()
