import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from flashadc import spice
from flashadc.taptable import TABLE

PARALLEL_RUNS = 2
STARTUP_CYCLES_MAX = 4  # the start-up row's limit, counted the same way by the divider bench
PHASE_INTERVAL_MAX_PS = 3.0  # clk_r leaf rise to clk_f leaf rise, less one main period
PHASE_OVERLAP_MAX_PS = 3.0  # both phases above the switch threshold


# CORNERS
@dataclass(frozen=True)
class Crossing(spice.Corner):
    res: str | None = None  # None takes the cap corner, as the locked corners do


CROSSINGS = (
    Crossing("ss_cold_high", "ss", 1.26, -40, cap="wcs", res="wcs"),
    Crossing("ff_hot_low", "ff", 1.14, 85, cap="bcs", res="bcs"),
    Crossing("tt_low", "tt", 1.14, 27, cap="typ", res="typ"),
    Crossing("tt_high", "tt", 1.26, 27, cap="typ", res="typ"),
    Crossing("ss_cold_mim_bcs", "ss", 1.14, -40, cap="bcs", res="bcs"),
    Crossing("ff_hot_mim_wcs", "ff", 1.26, 85, cap="wcs", res="wcs"),
)


def corners(names=None):
    known = {corner.name: corner for corner in (*CROSSINGS, *spice.CORNERS.values())}
    if names is None:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}; known: {', '.join(known)}")
    return [known[name] for name in names]


def header(corner):
    text = spice.own_header(corner)
    res = getattr(corner, "res", None) or corner.cap
    old, new = f"cornerRES.lib res_{corner.cap}\n", f"cornerRES.lib res_{res}\n"
    if old not in text:
        raise ValueError(f"no resistor corner line in the header of {corner.name}")
    return text.replace(old, new)


# DECKS
def committed(path):
    """Deck builder for a committed block testbench: its corner section is replaced in the copy.

    The section starts at the comment line CORNER and ends at the first blank line. Its own
    .param line names the supply parameter of that deck, which is set to the corner's vdd.
    """
    path = spice.ROOT / path

    def build(corner):
        text = path.read_text()
        match = re.search(r"(?m)^\* CORNER\n((?:.+\n)+?)\n", text)
        if not match:
            raise ValueError(f"{path} has no corner section")
        section = match.group(1).splitlines()
        supplies = [re.match(r"\.param\s+(\w+)\s*=", line) for line in section]
        supplies = [found.group(1) for found in supplies if found]
        if len(supplies) != 1 or not any(line.startswith(".temp") for line in section) \
                or not any("cornerMOSlv.lib" in line for line in section):
            raise ValueError(f"{path}: the corner section must hold the MOS models, .temp and one supply .param")
        rest = text[:match.start()] + text[match.end():]
        if re.search(rf"(?im)^\s*(\.lib\b|\.temp\b|\.param\s+{supplies[0]}\s*=)", rest):
            raise ValueError(f"{path} sets models, temperature or {supplies[0]} outside its corner section")

        lines = ["* CORNER", header(corner).rstrip("\n")]
        if supplies[0].lower() != "vdd":
            lines.append(f".param {supplies[0]}={corner.vdd}")
        text = text[:match.start()] + "\n".join(lines) + "\n\n" + text[match.end():]
        # The copy runs in the run folder, so the deck's own relative includes are made whole.
        return re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda found: f"{found.group(1)}{spice.ROOT / found.group(2)}",
                      text)

    return build


def printed_names(deck):
    return [name.lower() for name in re.findall(r'(?im)^\s*echo\s+"(\w+)\s*=', deck)]


# RUNS
def run_block(name, build, corner, folder):
    """Run one block deck at one corner in folder and return every figure that it prints.

    Raises SimulationError when ngspice fails or when a figure that the deck echoes is missing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    text = build(corner)
    if not text.rstrip().lower().endswith(".end"):
        raise ValueError(f"the {name} deck at {corner.name} does not end with .end")
    stem = f"{name}_{corner.name}"
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    log = folder / f"{stem}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise spice.SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    return figures(output, printed_names(text), log)


def figures(output, expect, where="output"):
    for line in output.splitlines():
        if spice.FAILURES.search(line.strip()):
            raise spice.SimulationError(f"{where}: {line.strip()}")
    if not expect:
        raise spice.SimulationError(f"{where}: the deck prints no figures")
    found = spice.values(output, expect, where)
    return {key: found[key] for key in expect}


# BLOCKS
@dataclass(frozen=True)
class Block:
    name: str
    build: Callable
    shown: tuple = ()  # figures in the summary, in this order; empty shows every one
    criterion: str = "every figure printed"
    passes: Callable = lambda values: True
    measure: Callable | None = None  # (corner, folder) -> figures, for a bench that is not one deck


def complete(values, stop_ns):
    return values["sim_end_ns"] >= stop_ns * 0.999


BLOCKS = (
    Block("clock_divider", committed("benches/blocks/clock_divider.sp"),
          ("startup_cycles", "phase_interval_worst_ps", "phase_overlap_worst_ps", "phase_duty_cycle_pct",
           "phase_minus_main_delay_ps", "clock_total_power_mw"),
          f"startup_cycles <= {STARTUP_CYCLES_MAX}, |phase_interval_worst_ps| <= {PHASE_INTERVAL_MAX_PS}, "
          f"phase_overlap_worst_ps < {PHASE_OVERLAP_MAX_PS}, run to 30.1 ns",
          lambda values: complete(values, 30.1) and values["startup_cycles"] <= STARTUP_CYCLES_MAX
          and abs(values["phase_interval_worst_ps"]) <= PHASE_INTERVAL_MAX_PS
          and values["phase_overlap_worst_ps"] < PHASE_OVERLAP_MAX_PS),
    Block("clock_tree", committed("benches/blocks/clock_tree.sp"),
          ("sub_delay_rise_ps", "sub_rise_fall_diff_ps", "sub_leaf_rise_10_90_ps", "sub_duty_cycle_pct",
           "main_duty_cycle_pct", "sub_tree_power_mw", "main_tree_power_mw"),
          "every edge measured, run to 7.7 ns",
          lambda values: complete(values, 7.7)),
    Block("output_mux", committed("benches/blocks/output_mux.sp"),
          ("function_errors", "function_checks", "clk_to_d_rise_ps", "clk_to_d_fall_ps", "fifteen_mux_power_mw"),
          "function_errors = 0, run to 40.2 ns",
          lambda values: complete(values, 40.2) and values["function_errors"] == 0),
)


def slice_trim_range(corner, folder):
    from flashadc import slicebench
    folder.mkdir(parents=True, exist_ok=True)
    # the slice schematic with its own taps: the drawn slice predates the two clock phases
    setup = spice.Setup(corner, header(corner), spice.own_netlist(folder), folder, False)
    return {"wrong_decisions": float(len(slicebench.trim_range(setup, TABLE)))}


BLOCKS += (
    Block("slice", None, ("wrong_decisions",),
          "wrong_decisions = 0: every comparator reads 1 at trim code 0 and 0 at code 31, slices 1, 8, 15",
          lambda values: values["wrong_decisions"] == 0, slice_trim_range),
)


@dataclass
class Outcome:
    block: Block
    corner: spice.Corner
    values: dict | None = None
    error: str = ""
    seconds: float = 0.0

    @property
    def passed(self):
        return self.values is not None and self.block.passes(self.values)


def sweep(blocks, chosen, folder, parallel=PARALLEL_RUNS):
    def one(job):
        block, corner = job
        start = time.monotonic()
        outcome = Outcome(block, corner)
        try:
            if block.measure:
                outcome.values = block.measure(corner, Path(folder) / f"{block.name}_{corner.name}")
            else:
                outcome.values = run_block(block.name, block.build, corner, folder)
        except (spice.SimulationError, ValueError, OSError) as error:
            outcome.error = str(error)
        outcome.seconds = time.monotonic() - start
        report(outcome)
        return outcome

    jobs = [(block, corner) for block in blocks for corner in chosen]
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(one, jobs))


def report(outcome):
    label = f"{outcome.block.name} {outcome.corner.name}"
    if outcome.error:
        print(f"{label}: ERROR {outcome.error}", flush=True)
        return
    names = outcome.block.shown or outcome.values
    shown = ", ".join(f"{name} = {outcome.values[name] + 0.0:.4g}" for name in names)
    verdict = "pass" if outcome.passed else "FAIL"
    print(f"{label}: {shown}; {verdict} ({outcome.seconds:.0f} s)", flush=True)


def describe(corner):
    res = getattr(corner, "res", None) or corner.cap
    passives = corner.cap if res == corner.cap else f"cap {corner.cap}, res {res}"
    return f"{corner.process} {corner.vdd:g} V {corner.temp:g} C {passives}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block testbenches at crossed corners")
    parser.add_argument("--run-dir", default="/tmp/run_crossed")
    parser.add_argument("--block", nargs="+", choices=[block.name for block in BLOCKS])
    parser.add_argument("--corner", nargs="+", help="crossings and locked corners (default: all)")
    arguments = parser.parse_args(argv)
    try:
        chosen = corners(arguments.corner)
        spice.kit_root()
    except (ValueError, RuntimeError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1
    blocks = [block for block in BLOCKS if not arguments.block or block.name in arguments.block]

    for corner in chosen:
        print(f"corner {corner.name}: {describe(corner)}", flush=True)
    outcomes = sweep(blocks, chosen, Path(arguments.run_dir))

    # SUMMARY
    print()
    for block in blocks:
        print(f"{block.name}: pass when {block.criterion}")
        for outcome in (item for item in outcomes if item.block is block):
            report(outcome)
    errors = [outcome for outcome in outcomes if outcome.error]
    missed = [outcome for outcome in outcomes if not outcome.error and not outcome.passed]
    print(f"{len(outcomes)} runs: {len(outcomes) - len(errors) - len(missed)} pass, "
          f"{len(missed)} miss their criterion, {len(errors)} failed to run")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
