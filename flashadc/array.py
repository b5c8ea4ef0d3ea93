import numpy as np

from flashadc import taptable, toplevel

SLICES = range(1, 16)
BITS = range(5)
EDGES = ("rise", "fall")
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

# ARRAY RUN TIMING
ARRAY_STOP = 6.4e-9  # s, two sub-clock decisions of each edge after start-up
SAMPLE_LEAD = 30e-12  # s, before the next own edge


def trim_nodes(code, high="vdd"):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0..31")
    return [high if code >> bit & 1 else "0" for bit in BITS]


def bit_node(edge, k, bit):
    return f"trim_{edge}_{k}_{bit}"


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


# SINGLE-SLICE CLOCKS
# the two last tree levels, so that a single slice sees the leaf edge of the array
LEAF = ["xa_n_{name} clk_mid_{name} clk_in_{name} 0 0 sg13_lv_nmos w=3.6u l=0.35u ng=2",
        "xa_p_{name} clk_mid_{name} clk_in_{name} vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2",
        "xb_n_{name} clk_{name} clk_mid_{name} 0 0 sg13_lv_nmos w=3.0u l=0.13u ng=2",
        "xb_p_{name} clk_{name} clk_mid_{name} vdd vdd sg13_lv_pmos w=8.0u l=0.18u ng=2"]
LEAF_WIRE = 8e-15  # F, as on every leaf of the array
PHASES = {"rise": "r", "fall": "f"}


def phase_clocks(corner, tag, delay):
    """Leaves clk_r_TAG and clk_f_TAG of two complementary bench pulses, each behind 50 ohm and the last
    two tree levels. The clk_r source starts its first rising edge at delay, the clk_f source half a
    sub-clock period later; each source node is clk_source_r_TAG or clk_source_f_TAG."""
    period = 2.0 / corner.fclk
    lines = []
    for phase, start in (("r", delay), ("f", delay + period / 2)):
        name = f"{phase}_{tag}"
        lines += [f"vclk_{name} clk_source_{name} 0 pulse(0 {{vdd}} {start:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
                  f"{period / 2 - CLOCK_EDGE:.4e} {period:.4e})",
                  f"rclk_{name} clk_source_{name} clk_in_{name} {CLOCK_RESISTANCE}"]
        lines += [line.format(name=name) for line in LEAF]
        lines += [f"cw_clk_{name} clk_{name} 0 {LEAF_WIRE:.3e}"]
    return lines


# SLICE ARRAY
# the leaf probed for each comparator kind; each comparator decides on its leaf's rising edge
LEAVES = {"rise": "sub_1", "fall": "sub_f_1"}


def array_circuit(corner, levels, trims, stop=ARRAY_STOP, tap_table=None, bit_nodes=False):
    """Fifteen slices with their taps, each with its own input, on the divider and the two sub-clock trees.

    With bit_nodes every trim pin has its own node (bit_node) for a bench source, and trims is not read.
    """
    tap_table = tap_table or taptable.load()
    lines = ["vdd vdd 0 {vdd}"] + clock_source(corner, stop)
    lines += ["xdivider clk clk_main clk_r clk_f vdd 0 clock_divider",
              spice_continued("xtree_rise clk_r", [f"sub_{k}" for k in range(1, 17)], "vdd 0 clock_tree"),
              spice_continued("xtree_fall clk_f", [f"sub_f_{k}" for k in range(1, 17)], "vdd 0 clock_tree"),
              "cw_clk_main clk_main 0 10f", "cw_clk_r clk_r 0 10f", "cw_clk_f clk_f 0 10f",
              *toplevel.unused_leaf("sub_16", "sub_f_16", "0", vss="0")]
    for k in SLICES:
        if bit_nodes:
            trim_words = [bit_node(edge, k, bit) for edge in EDGES for bit in BITS]
        else:
            rise_code, fall_code = trims[k - 1]
            trim_words = trim_nodes(rise_code) + trim_nodes(fall_code)
        rise_tap, fall_tap = tap_table[k]
        lines += input_sources(k, levels[k - 1])
        lines += [f"rp{k} inp_source_{k} inp_{k} {INPUT_RESISTANCE}",
                  f"rn{k} inn_source_{k} inn_{k} {INPUT_RESISTANCE}",
                  spice_continued(f"xs{k} inp_{k} inn_{k} sub_{k} sub_f_{k}",
                                  trim_words + [f"trp_{k} trn_{k} tfp_{k} tfn_{k} q_rise_{k} q_fall_{k}"], "vdd 0 slice"),
                  f"xt{k} trp_{k} trn_{k} tfp_{k} tfn_{k} 0 threshold_caps rise={rise_tap:.2f} fall={fall_tap:.2f}",
                  f"cw_sub_{k} sub_{k} 0 8f", f"cw_sub_f_{k} sub_f_{k} 0 8f"]
    return lines


def saved_vectors():
    """Both probed leaves, then the rising and the falling decisions."""
    return [f"v({LEAVES[edge]})" for edge in EDGES] + [f"v(q_{edge}_{k})" for edge in EDGES for k in SLICES]


def array_body(corner, levels, trims, stop=ARRAY_STOP, tap_table=None, control=None):
    lines = array_circuit(corner, levels, trims, stop, tap_table)
    control = control or [spice_continued("wrdata decisions.txt", saved_vectors(), "")]
    lines += [OPTIONS, f".tran {STEP} {stop:.4e} uic", ".control", "run"] + control + [".endc"]
    return "\n".join(lines)


def crossings(time, wave, level, rising=True):
    above = wave >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])
