"""Slice-array and whole-ADC runs behind the command benches."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flashadc import spice, taps
from flashadc.measure import LSB, THRESHOLDS

SLICES = range(1, 16)
BITS = range(5)
COMMON_MODE = 0.6  # V
INPUT_RESISTANCE = 25  # ohm, each side
CLOCK_RESISTANCE = 50  # ohm
CLOCK_EDGE = 30e-12  # s
JITTER_RMS = 1e-12  # s
# 20 ps and reltol 1e-3 keep a whole CI run near an hour on eight cores. The time-step comparison
# (doc/timestep.rst) puts this setting up to 0.11 LSB from a 1 ps reference at ss_cold, where
# 5 ps and 1e-4 stay within 0.02 LSB at about four times the run time.
STEP = "20p"
# Runs start from zero with uic: at ss_cold the operating point of the array had not converged
# after half an hour of gmin stepping, and the first decisions are never read anyway.
OPTIONS = ".options method=gear reltol=1e-3"
PARALLEL_RUNS = 4

# ARRAY RUN TIMING
ARRAY_STOP = 6.4e-9  # s, two sub-clock decisions of each edge after start-up
SAMPLE_LEAD = 30e-12  # s, before the next own edge


def trim_nodes(code, high="vdd"):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0..31")
    return [high if code >> bit & 1 else "0" for bit in BITS]


def clock_source(corner, stop, jitter_seed=None):
    """Bench clock behind 50 ohm, optionally with seeded Gaussian edge jitter (PWL)."""
    period = 1.0 / corner.fclk
    lines = [f"rclk clk_source clk {CLOCK_RESISTANCE}"]
    if jitter_seed is None:
        lines.insert(0, f"vclk clk_source 0 pulse(0 {{vdd}} {period / 4:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
                        f"{period / 2 - CLOCK_EDGE:.4e} {period:.4e})")
        return lines
    generator = np.random.default_rng(jitter_seed)
    edges = int(stop / (period / 2)) + 2
    points = ["0 0"]
    for index in range(edges):
        centre = period / 4 + index * period / 2 + generator.normal(0.0, JITTER_RMS)
        low, high = ("0", f"{corner.vdd}") if index % 2 == 0 else (f"{corner.vdd}", "0")
        points.append(f"{centre - CLOCK_EDGE / 2:.6e} {low}")
        points.append(f"{centre + CLOCK_EDGE / 2:.6e} {high}")
    lines.insert(0, spice_continued("vclk clk_source 0 pwl(", points, ")"))
    return lines


def spice_continued(head, words, tail, width=100):
    lines, current = [], head
    for word in words:
        if len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current + " " + tail)
    return "\n".join(lines)


# SLICE ARRAY
def input_sources(k, level):
    """A static differential level, or a list of (time, level) points for a PWL."""
    if isinstance(level, (int, float, np.floating)):
        return [f"vp{k} inp_source_{k} 0 {COMMON_MODE + level / 2:.6f}",
                f"vn{k} inn_source_{k} 0 {COMMON_MODE - level / 2:.6f}"]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [f"{time:.6e} {COMMON_MODE + sign * value / 2:.6f}" for time, value in level]
        lines.append(spice_continued(f"v{side}{k} in{side}_source_{k} 0 pwl(", points, ")"))
    return lines


def array_body(corner, levels, trims, stop=ARRAY_STOP, tap_table=None, control=None):
    """Fifteen slices with their taps, each with its own static input, on the divider and sub-clock tree."""
    tap_table = tap_table or taps.load()
    lines = ["vdd vdd 0 {vdd}"] + clock_source(corner, stop)
    lines += ["xdivider clk clk_main clk_sub vdd 0 clock_divider",
              spice_continued("xtree_sub clk_sub", [f"sub_{k}" for k in range(1, 17)], "vdd 0 clock_tree"),
              "cw_clk_main clk_main 0 10f", "cw_clk_sub clk_sub 0 10f", "cdummy_sub sub_16 0 40f"]
    for k in SLICES:
        rise_code, fall_code = trims[k - 1]
        level = levels[k - 1]
        rise_tap, fall_tap = tap_table[k]
        lines += input_sources(k, level)
        lines += [f"rp{k} inp_source_{k} inp_{k} {INPUT_RESISTANCE}",
                  f"rn{k} inn_source_{k} inn_{k} {INPUT_RESISTANCE}",
                  spice_continued(f"xs{k} inp_{k} inn_{k} sub_{k}",
                                  trim_nodes(rise_code) + trim_nodes(fall_code)
                                  + [f"trp_{k} trn_{k} tfp_{k} tfn_{k} q_rise_{k} q_fall_{k}"], "vdd 0 slice"),
                  f"xt{k} trp_{k} trn_{k} tfp_{k} tfn_{k} 0 threshold_caps rise={rise_tap:.2f} fall={fall_tap:.2f}",
                  f"cw_sub_{k} sub_{k} 0 8f"]
    saved = ["v(sub_1)"] + [f"v(q_rise_{k})" for k in SLICES] + [f"v(q_fall_{k})" for k in SLICES]
    control = control or [spice_continued("wrdata decisions.txt", saved, "")]
    lines += [OPTIONS, f".tran {STEP} {stop:.4e} uic", ".control", "run"] + control + [".endc"]
    return "\n".join(lines)


def crossings(time, wave, level, rising=True):
    above = wave >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sub_clock_edges(setup, name):
    """Waveforms of an array run with the rising and falling edges of its sub-clock leaf; two of each at least."""
    time, waves = spice.read_table(setup.folder / f"{name}_decisions.txt", 31)
    half = setup.corner.half
    rises = crossings(time, waves[:, 0], half, True)
    falls = crossings(time, waves[:, 0], half, False)
    if rises.size < 2 or falls.size < 2:
        raise spice.SimulationError(f"{name}: the sub-clock made {rises.size} rising and {falls.size} falling edges")
    return time, waves, rises, falls


def decision_edges(setup, name):
    """The sub-clock edges whose decisions read_decisions takes: the last but one of each kind."""
    _, _, rises, falls = sub_clock_edges(setup, name)
    return rises[-2], falls[-2]


def read_decisions(setup, name):
    """Each comparator's decision, read just before its own next edge."""
    time, waves, rises, falls = sub_clock_edges(setup, name)
    half = setup.corner.half
    at_rise = rises[-1] - SAMPLE_LEAD
    at_fall = falls[-1] - SAMPLE_LEAD
    rise = [int(np.interp(at_rise, time, waves[:, k]) > half) for k in SLICES]
    fall = [int(np.interp(at_fall, time, waves[:, 15 + k]) > half) for k in SLICES]
    return rise, fall


def array_run(setup, name, levels, trims):
    body = array_body(setup.corner, levels, trims).replace("wrdata decisions.txt", f"wrdata {name}_decisions.txt")
    spice.run(setup, name, body)
    return read_decisions(setup, name)


def sar_levels(tap_table=None):
    """Reference of each slice during the SAR: V_k plus half a trim step.

    The SAR ends on the highest code whose threshold lies below its level, so at V_k it would
    truncate, leaving up to a whole step below. Half a step higher it rounds to the nearest code.
    """
    return list(THRESHOLDS + taps.trim_half_steps(tap_table))


def sar(setup):
    """All 30 trim codes at once, two sub-clock periods a step."""
    from flashadc.search import sar_trim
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


WIDE_RANGE = 8 * LSB


def bisect(setup, trims, half_range=0.6 * LSB, width=0.02 * LSB, prefix="bisect"):
    """Every comparator's threshold (V) at the given trims; rising and falling levels share each run."""
    from flashadc.search import bisect_thresholds
    array = SplitArray(setup, trims, prefix)

    def decide(levels):
        reads_rise, reads_fall = array.run(levels[:15], levels[15:])
        return reads_rise + reads_fall

    centre = np.concatenate([THRESHOLDS, THRESHOLDS])
    try:
        found = bisect_thresholds(decide, centre - half_range, centre + half_range, width)
    except ValueError as error:
        # a threshold outside the bracket still gets its figure, from a bracket as wide as the input range
        print(f"{prefix}: {error}; searching again over +-{WIDE_RANGE / LSB:.0f} LSB", flush=True)
        found = bisect_thresholds(decide, centre - WIDE_RANGE, centre + WIDE_RANGE, width)
    return found[:15], found[15:]


# WHOLE ADC
def adc_body(setup, trims, source_lines, stop, jitter_seed=None, name="adc"):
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
    saved = ["v(xadc.main_1)", "v(xadc.sub_1)"] + [f"v(d_{k})" for k in SLICES]
    lines += [OPTIONS, f".tran {STEP} {stop:.4e} uic", ".control", "run",
              spice_continued(f"wrdata {name}_words.txt", saved, ""), ".endc"]
    return "\n".join(lines)


def read_words(setup, name, settle):
    """Words read just before each rising edge of the main-clock leaf, with the sampling edge behind each.

    The word at a main rising edge holds what the retiming latch took at the main falling edge
    before it; the mux then passed q_rise while the sub-clock leaf was low and q_fall while it
    was high, and that comparator decided on the sub-clock edge of its own kind before that.
    """
    time, waves = spice.read_table(setup.folder / f"{name}_words.txt", 17)
    half = setup.corner.half
    main, sub = waves[:, 0], waves[:, 1]
    main_rises = crossings(time, main, half, True)
    main_falls = crossings(time, main, half, False)
    sub_rises = crossings(time, sub, half, True)
    sub_falls = crossings(time, sub, half, False)
    samples, codes, edges = [], [], []
    for edge in main_rises[main_rises > settle]:
        captures = main_falls[main_falls < edge]
        if captures.size == 0:
            continue
        capture = captures[-1]
        falling = np.interp(capture, time, sub) > half
        earlier = (sub_falls if falling else sub_rises)
        earlier = earlier[earlier < capture]
        if earlier.size == 0:
            continue
        bits = [np.interp(edge - 10e-12, time, waves[:, 1 + k]) > half for k in SLICES]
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
