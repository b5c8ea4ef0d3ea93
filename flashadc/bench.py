"""Slice-array and whole-ADC runs behind the command benches."""
import numpy as np

from flashadc import controller, spice, taptable
from flashadc.array import (CLOCK_EDGE, CLOCK_RESISTANCE, COMMON_MODE, INPUT_RESISTANCE,  # other modules import these from bench
                            JITTER_RMS, OPTIONS, SAMPLE_LEAD, SLICES, STEP, array_body, clock_source, crossings,
                            saved_vectors, spice_continued, trim_nodes)
from flashadc.measure import LSB, THRESHOLDS
from flashadc.search import bisect_thresholds, sar_trim

PARALLEL_RUNS = 4


# FRESH ARRAY RUNS
def sub_clock_edges(setup, name):
    """Waveforms of an array run with the rising edges of its two probed leaves, the clk_r leaf's for the
    rising comparators and the clk_f leaf's for the falling ones; two of each at least."""
    time, waves = spice.read_table(setup.folder / f"{name}_decisions.txt", len(saved_vectors()))
    half = setup.corner.half
    rises = crossings(time, waves[:, 0], half, True)
    falls = crossings(time, waves[:, 1], half, True)
    if rises.size < 2 or falls.size < 2:
        raise spice.SimulationError(f"{name}: the sub-clock leaves made {rises.size} clk_r and {falls.size} clk_f "
                                    "rising edges")
    return time, waves, rises, falls


def decision_edges(setup, name):
    """The own edges whose decisions read_decisions takes: the last but one of each kind."""
    _, _, rises, falls = sub_clock_edges(setup, name)
    return rises[-2], falls[-2]


def read_decisions(setup, name):
    """Each comparator's decision, read just before its own next edge."""
    time, waves, rises, falls = sub_clock_edges(setup, name)
    half = setup.corner.half
    at_rise = rises[-1] - SAMPLE_LEAD
    at_fall = falls[-1] - SAMPLE_LEAD
    rise = [int(np.interp(at_rise, time, waves[:, 1 + k]) > half) for k in SLICES]
    fall = [int(np.interp(at_fall, time, waves[:, 16 + k]) > half) for k in SLICES]
    return rise, fall


def array_run(setup, name, levels, trims):
    body = array_body(setup.corner, levels, trims).replace("wrdata decisions.txt", f"wrdata {name}_decisions.txt")
    spice.run(setup, name, body)
    return read_decisions(setup, name)


def edge_levels(edges, levels):
    """PWL points that hold each edge's own level over that edge; edges are (time, level) pairs."""
    (first_edge, first_level), (second_edge, second_level) = sorted(zip(edges, levels))
    switch = 0.5 * (first_edge + second_edge) + 0.1e-9
    return [(0.0, first_level), (switch, first_level), (switch + 50e-12, second_level)]


class SplitArray:
    """Array runs that give the rising and falling comparators of a slice their own levels in one run.

    The divider starts the same way in every run of a deck, so the decision edges found in a reference
    run hold for the rest; each run checks that they did not move.
    """

    def __init__(self, setup, trims, prefix):
        self.setup, self.trims, self.prefix, self.step = setup, trims, prefix, 0
        array_run(setup, f"{prefix}_edges", list(THRESHOLDS), trims)
        self.edges = decision_edges(setup, f"{prefix}_edges")

    def run(self, rise_levels, fall_levels):
        return self.run_levels([edge_levels(self.edges, pair) for pair in zip(rise_levels, fall_levels)])

    def run_levels(self, levels):
        name = f"{self.prefix}_{self.step}"
        self.step += 1
        reads = array_run(self.setup, name, levels, self.trims)
        edges = decision_edges(self.setup, name)
        if max(abs(a - b) for a, b in zip(edges, self.edges)) > 5e-12:
            raise spice.SimulationError(f"{name}: decision edges moved from {self.edges} to {edges}")
        return reads


def sar_fresh(setup):
    """All 30 trim codes at once, one fresh array run a step."""
    state = {"step": 0}
    levels = sar_levels()

    def decide(codes):
        # codes holds the 15 rising trims then the 15 falling ones
        trims = list(zip(codes[:15], codes[15:]))
        rise, fall = array_run(setup, f"sar_{state['step']}", levels, trims)
        state["step"] += 1
        return rise + fall

    codes = sar_trim(decide, 30)
    return list(zip(codes[:15], codes[15:]))


def bisect_fresh(setup, trims, half_range=0.6 * LSB, width=0.02 * LSB, prefix="bisect"):
    """Every comparator's threshold (V) at the given trims, one fresh array run a step."""
    array = SplitArray(setup, trims, prefix)

    def decide(levels):
        reads_rise, reads_fall = array.run(levels[:15], levels[15:])
        return reads_rise + reads_fall

    centre = np.concatenate([THRESHOLDS, THRESHOLDS])
    try:
        found = bisect_thresholds(decide, centre - half_range, centre + half_range, width)
    except ValueError as error:
        print(f"{prefix}: {error}; searching again over +-{WIDE_RANGE / LSB:.0f} LSB", flush=True)
        found = bisect_thresholds(decide, centre - WIDE_RANGE, centre + WIDE_RANGE, width)
    return found[:15], found[15:]


# CONTROLLED ARRAY RUNS
WIDE_RANGE = 8 * LSB
PRETRIM_RANGE = 4.0 * LSB  # errors reach 3 LSB at ff_hot with mismatch
PRETRIM_WIDTH = 0.05 * LSB
CENTRE_CODE = 16


def sar_levels(tap_table=None):
    """Reference of each slice during the SAR: V_k plus half a trim step.

    The SAR ends on the highest code whose threshold lies below its level, so at V_k it would
    truncate, leaving up to a whole step below. Half a step higher it rounds to the nearest code.
    """
    return list(THRESHOLDS + taptable.trim_half_steps(tap_table))


def lane_sar(lane, levels):
    return sar_trim(lambda codes: lane.decide(zip(levels, codes)), len(SLICES))


def lane_bisect(lane, codes, half_range=0.6 * LSB, width=0.02 * LSB, prefix="bisect"):
    """One edge kind's thresholds (V) at the given codes."""
    def decide(levels):
        return lane.decide(zip(levels, codes))

    try:
        return bisect_thresholds(decide, THRESHOLDS - half_range, THRESHOLDS + half_range, width)
    except ValueError as error:
        # a threshold outside the bracket still gets its figure, from a bracket as wide as the input range
        print(f"{prefix} {lane.kind}: {error}; searching again over +-{WIDE_RANGE / LSB:.0f} LSB", flush=True)
        return bisect_thresholds(decide, THRESHOLDS - WIDE_RANGE, THRESHOLDS + WIDE_RANGE, width)


def controlled(setup, name, program, periods=controller.PERIODS):
    """One controlled run with the same program on both edge kinds; returns the outcome."""
    outcome = controller.run(setup, name, {edge: program for edge in ("rise", "fall")}, periods)
    counts = outcome.comparison(setup)
    steps = {edge: sum(entry.kind == edge for entry in outcome.steps) for edge in ("rise", "fall")}
    print(f"{name}: one controlled run, {steps['rise']} rising and {steps['fall']} falling steps over "
          f"{max(entry.index for entry in outcome.steps) + 1} sub-clock periods; {counts['late']} of "
          f"{counts['decisions']} decisions changed by the next own edge", flush=True)
    return outcome


def sar(setup, periods=controller.PERIODS):
    """All 30 trim codes, as (rise, fall) pairs, from one controlled run."""
    levels = sar_levels()
    outcome = controlled(setup, "sar", lambda lane: lane_sar(lane, levels), periods)
    return list(zip(outcome.rise, outcome.fall))


def bisect(setup, trims, half_range=0.6 * LSB, width=0.02 * LSB, prefix="bisect", periods=controller.PERIODS):
    """Every comparator's threshold (V) at the given trims, from one controlled run."""
    codes = {"rise": [pair[0] for pair in trims], "fall": [pair[1] for pair in trims]}
    outcome = controlled(setup, prefix,
                         lambda lane: lane_bisect(lane, codes[lane.kind], half_range, width, prefix), periods)
    return np.asarray(outcome.rise), np.asarray(outcome.fall)


def trim_searches(setup, periods=controller.PERIODS):
    """Pre-trim thresholds at the centre code, the SAR and the residual thresholds at the codes found,
    in sequence in one controlled run. Returns the pre-trim thresholds, the trims and the residual
    thresholds, each as (rise, fall)."""
    levels = sar_levels()

    def program(lane):
        pretrim = lane_bisect(lane, [CENTRE_CODE] * len(SLICES), PRETRIM_RANGE, PRETRIM_WIDTH, "pretrim")
        codes = lane_sar(lane, levels)
        residual = lane_bisect(lane, codes, prefix="residual")
        return pretrim, codes, residual

    outcome = controlled(setup, "trim", program, periods)
    (rise_pretrim, rise_codes, rise_residual), (fall_pretrim, fall_codes, fall_residual) = outcome.rise, outcome.fall
    return ((np.asarray(rise_pretrim), np.asarray(fall_pretrim)), list(zip(rise_codes, fall_codes)),
            (np.asarray(rise_residual), np.asarray(fall_residual)))


# WHOLE ADC
def adc_body(setup, trims, source_lines, stop, jitter_seed=None, name="adc", saved=None, step=STEP, options=OPTIONS):
    corner = setup.corner
    kit_cells = spice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    # The trims sit past the top level's hundredth port, where ngspice would read a node named vdd
    # as the parameter vdd, so set bits go to their own bench source.
    trim_words = []
    for edge in (0, 1):
        for k in SLICES:
            trim_words += trim_nodes(trims[k - 1][edge], "trim_high")
    lines = [f".include {kit_cells}", f".include {spice.TOP}", "vdd vdd 0 {vdd}", "vload vdd_load 0 {vdd}",
             "vtrim trim_high 0 {vdd}"] + clock_source(corner, stop, jitter_seed) + source_lines
    lines += [f"rp vinp_source vinp {INPUT_RESISTANCE}", f"rn vinn_source vinn {INPUT_RESISTANCE}",
              spice_continued("xadc vinp vinn clk vdd 0", trim_words + ["0 0"] + [f"d_{k}" for k in SLICES], "adc")]
    lines += [f"xload_{k} load_{k} d_{k} vdd_load 0 sg13g2_buf_1" for k in SLICES]
    saved = saved or ["v(xadc.main_1)", "v(xadc.sub_1)", "v(xadc.sub_f_1)"] + [f"v(d_{k})" for k in SLICES]
    lines += [options, f".tran {step} {stop:.4e} uic", ".control", "run",
              spice_continued(f"wrdata {name}_words.txt", saved, ""), ".endc"]
    return "\n".join(lines)


def read_words(setup, name, settle):
    """Words read just before each rising edge of the main-clock leaf, with the sampling edge behind each.

    The word at a main rising edge holds what the retiming latch took at the main falling edge
    before it. The mux then passed q_rise while the clk_r leaf was low and q_fall while it was high,
    and that comparator decided on the last rising edge of its own leaf (clk_r or clk_f) before that.
    """
    time, waves = spice.read_table(setup.folder / f"{name}_words.txt", 18)
    half = setup.corner.half
    main, sub, sub_f = waves[:, 0], waves[:, 1], waves[:, 2]
    main_rises = crossings(time, main, half, True)
    main_falls = crossings(time, main, half, False)
    rise_edges = crossings(time, sub, half, True)
    fall_edges = crossings(time, sub_f, half, True)
    samples, codes, edges = [], [], []
    for edge in main_rises[main_rises > settle]:
        captures = main_falls[main_falls < edge]
        if captures.size == 0:
            continue
        capture = captures[-1]
        falling = np.interp(capture, time, sub) > half
        earlier = fall_edges if falling else rise_edges
        earlier = earlier[earlier < capture]
        if earlier.size == 0:
            continue
        bits = [np.interp(edge - 10e-12, time, waves[:, 2 + k]) > half for k in SLICES]
        samples.append(earlier[-1])
        codes.append(int(sum(bits)))
        edges.append("fall" if falling else "rise")
    if len(codes) < 2:
        raise spice.SimulationError(f"{name}: no words after {settle:.3e} s")
    return np.array(samples), np.array(codes), edges


def sine_sources(amplitude, frequency, start):
    """Differential sine about the common mode, as it stands start seconds into the record."""
    phase = (360.0 * frequency * start) % 360.0
    return [f"vsp vinp_source 0 sin({COMMON_MODE} {amplitude / 2:.6f} {frequency:.6e} 0 0 {phase:.6f})",
            f"vsn vinn_source 0 sin({COMMON_MODE} {-amplitude / 2:.6f} {frequency:.6e} 0 0 {phase:.6f})"]
