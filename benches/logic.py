# ============================================================================
# logic.py   Test logic testbenches under Icarus Verilog
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = ROOT / "benches/logic"
MODEL = ROOT / "model/akavco_model.sv"
RTL = ROOT / "rtl/akavco_test.sv"
DEFAULT_PARAMS = ROOT / "model/params/typical.txt"

# top module, its summary figure, sources besides the testbench
RUNS = [
    ("akavco_test_tb",       "failures",       [MODEL, RTL]),
    ("akavco_test_reset_tb", "reset_unknowns", [RTL]),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^case \S+: (PASS|FAIL)")


class BenchError(RuntimeError):
    pass


def params_file(argv):
    if len(argv) > 1:
        raise BenchError("usage: python3 -m benches.logic [MODEL_PARAMS]")
    given = argv[0] if argv else os.environ.get("MODEL_PARAMS")
    path = Path(given).resolve() if given else DEFAULT_PARAMS
    if not path.is_file():
        raise BenchError(f"model parameter file {path} is missing")
    return path


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def execute(command, folder):
    try:
        return subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None


# ----------------------------------------------------------------------------
# One testbench: compile, run, read its summary line
# ----------------------------------------------------------------------------

def simulate(top, figure, sources, params, folder):
    image = folder / f"{top}.vvp"
    testbench = TESTBENCHES / f"{top}.sv"
    built = execute(["iverilog", "-g2012", "-s", top, "-o", str(image),
                     str(testbench), *map(str, sources)], folder)
    sys.stdout.write(built.stdout)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench.name} (exit {built.returncode})")

    run = execute(["vvp", "-n", str(image), f"+model_params={params}"], folder)
    values, failed_cases = [], 0
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) != figure:
                raise BenchError(f"{top} printed an unexpected figure {match.group(1)}")
            values.append(match.group(2))
            continue
        case = CASE.match(line)
        if case and case.group(1) == "FAIL":
            failed_cases += 1
        print(line, flush=True)

    if run.returncode != 0 or "FATAL" in run.stdout:
        raise BenchError(f"vvp stopped on {top} (exit {run.returncode})")
    if len(values) != 1:
        raise BenchError(f"{top} printed {len(values)} '{figure}' lines, not one")
    try:
        value = int(values[0])
    except ValueError:
        raise BenchError(f"{top} printed {values[0]!r} for {figure}, not a whole number") from None

    # A failed case holds at least one failed check.
    if figure == "failures" and (failed_cases > value or (value > 0) != (failed_cases > 0)):
        raise BenchError(f"{top} printed {failed_cases} failed cases and {value} failed checks")
    return value


def main(argv):
    params = params_file(argv)
    folder = work_folder()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    results = [(figure, simulate(top, figure, sources, params, folder))
               for top, figure, sources in RUNS]

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # signoff puts the bench's name in front of each figure
    for figure, value in results:
        print(f"{figure} = {value}")
    print(f"cpu_s = {cpu:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        sys.exit(f"logic: {error}")
