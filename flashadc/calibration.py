"""Calibration logic testbenches in Icarus: python3 -m flashadc.calibration (under signoff, or with --run-dir)."""
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "calibration.sv"
MODEL = ROOT / "rtl" / "adc_model.sv"
PARAMETERS = ROOT / "rtl" / "params"
TESTBENCH = ROOT / "tb" / "calibration_tb.sv"
RESET_TESTBENCH = ROOT / "tb" / "calibration_reset_tb.sv"

COMPARATORS = [(edge, k) for edge in ("rise", "fall") for k in range(1, 16)]
UNKNOWN_DISTANCE = 32  # the testbench's distance for an unknown code or search
OUTPUT_BITS = 158  # ref_level, cal_rise, cal_fall, trim_rise, trim_fall, busy, done
RESET_CHECKS = [(stage, drive) for drive in "x01" for stage in ("asserted", "held", "released")]
COMPILE_TIMEOUT = 300  # s
RUN_TIMEOUT = 1200  # s, ten times a normal run, as the testbenches stop themselves by cycle count
PARALLEL_RUNS = 2


class ResultError(RuntimeError):
    pass


# RESULT PARSING
def figure(text, name):
    """The one integer printed as 'name = N'. A missing, repeated or garbled line raises."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise ResultError(f"no '{name} =' line")
    if len(lines) > 1:
        raise ResultError(f"{len(lines)} '{name} =' lines")
    match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$", lines[0])
    if not match:
        raise ResultError(f"garbled line '{lines[0].strip()}'")
    return int(match.group(1))


def code_value(token):
    return None if re.search(r"[xXzZ]", token) else int(token)


@dataclass
class CalibrationResult:
    errors: int
    worst_step_distance: int
    codes: dict  # (edge, k): (code, search, distance), an unknown code or search as None


def parse_calibration(text):
    """Figures of calibration_tb, checked against its per-comparator lines."""
    codes = {}
    pattern = re.compile(r"^(rise|fall)\s+(\d+): code (\d+|[xXzZ]), search (\d+|[xXzZ]), distance (\d+)\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            if re.match(r"^(rise|fall)\s+\d+:", line):
                raise ResultError(f"garbled line '{line.strip()}'")
            continue
        key = (match.group(1), int(match.group(2)))
        if key not in COMPARATORS or key in codes:
            raise ResultError(f"unexpected or repeated comparator line '{line.strip()}'")
        code, search = code_value(match.group(3)), code_value(match.group(4))
        distance = UNKNOWN_DISTANCE if code is None or search is None else abs(code - search)
        if int(match.group(5)) != distance:
            raise ResultError(f"distance on '{line.strip()}' should be {distance}")
        codes[key] = (code, search, distance)
    missing = [f"{edge} {k}" for edge, k in COMPARATORS if (edge, k) not in codes]
    if missing:
        raise ResultError(f"no result line for {', '.join(missing)}")

    errors = figure(text, "errors")
    worst = figure(text, "worst_step_distance")
    if worst != max(distance for _, _, distance in codes.values()):
        raise ResultError(f"worst_step_distance {worst} disagrees with the comparator lines")
    far = sum(distance > 1 for _, _, distance in codes.values())
    if errors < far:
        raise ResultError(f"errors {errors} is below the {far} codes more than one step off")
    return CalibrationResult(errors, worst, codes)


def parse_reset(text):
    """unknown_outputs of calibration_reset_tb, recounted from its checkpoint lines."""
    pattern = re.compile(rf"^(asserted|held|released), inputs ([01x]): unknown (\d+), outputs ([01xzXZ]{{{OUTPUT_BITS}}})\s*$")
    seen = []
    total = 0
    for line in text.splitlines():
        if not re.match(r"^(asserted|held|released),", line):
            continue
        match = pattern.match(line)
        if not match:
            raise ResultError(f"garbled line '{line.strip()}'")
        count = len(re.findall(r"[xzXZ]", match.group(4)))
        if count != int(match.group(3)):
            raise ResultError(f"'{match.group(1)}, inputs {match.group(2)}' shows {count} unknown bits, not {match.group(3)}")
        seen.append((match.group(1), match.group(2)))
        total += count
    if seen != RESET_CHECKS:
        raise ResultError(f"checkpoints {seen} differ from {RESET_CHECKS}")
    unknown = figure(text, "unknown_outputs")
    if unknown != total:
        raise ResultError(f"unknown_outputs {unknown} differs from the {total} unknown bits printed")
    return unknown


# RUNS
def simulate(folder, name, top, sources, defines=()):
    """Compile and run one testbench. A compile error, a crash or a time-out raises."""
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    try:
        compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ResultError(f"{name}: iverilog took over {COMPILE_TIMEOUT} s")
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise ResultError(f"{name}: iverilog exited {compiled.returncode}; see {log}")
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise ResultError(f"{name}: vvp ran over {RUN_TIMEOUT} s; see {log}")
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ResultError(f"{name}: vvp exited {ran.returncode}; see {log}")
    return ran.stdout


def calibration_run(folder, parameters):
    # The quotes make the macro a string literal, and the path is relative to ROOT, where vvp runs
    text = simulate(folder, f"calibration_{parameters.stem}", "calibration_tb", [TESTBENCH, LOGIC, MODEL],
                    [f'PARAMETERS_FILE="{parameters.relative_to(ROOT)}"'])
    try:
        return parse_calibration(text)
    except ResultError as error:
        raise ResultError(f"{parameters.name}: {error}")


def reset_run(folder):
    text = simulate(folder, "calibration_reset", "calibration_reset_tb", [RESET_TESTBENCH, LOGIC])
    try:
        return parse_reset(text)
    except ResultError as error:
        raise ResultError(f"reset test: {error}")


def timed(function, *arguments):
    begin = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - begin


def calibration(folder):
    missing = [str(path.relative_to(ROOT)) for path in (LOGIC, MODEL, TESTBENCH, RESET_TESTBENCH) if not path.is_file()]
    if missing:
        raise ResultError(f"missing {', '.join(missing)}")
    parameter_files = sorted(PARAMETERS.glob("*.txt"))
    if not parameter_files:
        raise ResultError(f"no parameter files in {PARAMETERS.relative_to(ROOT)}")

    # A failed run is reported and the others finish, then the bench fails
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        reset = pool.submit(timed, reset_run, folder)
        runs = [(path, pool.submit(timed, calibration_run, folder, path)) for path in parameter_files]
        failures = []
        results = []
        for path, run in runs:
            try:
                result, seconds = run.result()
            except ResultError as error:
                failures.append(str(error))
                print(f"{path.name}: failed, {error}", flush=True)
                continue
            results.append(result)
            far = [f"{edge} {k} (code {code}, search {search})"
                   for (edge, k), (code, search, distance) in result.codes.items() if distance > 1]
            print(f"{path.name}: errors {result.errors}, worst step distance {result.worst_step_distance}, "
                  f"{seconds:.0f} s" + (f", off by more than a step: {'; '.join(far)}" if far else ""), flush=True)
        try:
            unknown, seconds = reset.result()
            print(f"reset test: {unknown} unknown output bits, {seconds:.0f} s", flush=True)
        except ResultError as error:
            failures.append(str(error))
            print(f"reset test: failed, {error}", flush=True)
    if failures:
        raise ResultError(f"{len(failures)} of {len(runs) + 1} runs failed")

    print(f"errors = {max(result.errors for result in results)}")
    print(f"worst_step_distance = {max(result.worst_step_distance for result in results)}")
    print(f"unknown_outputs = {unknown}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", default=None)
    arguments = parser.parse_args()
    folder = Path(arguments.run_dir or os.environ.get("SIGNOFF_DIR") or "/tmp/flashadc_calibration")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        calibration(folder.resolve())
    except (ResultError, OSError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
