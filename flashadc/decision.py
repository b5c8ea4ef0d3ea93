"""Decision path of one slice at a corner: python3 -m flashadc.decision (make decision)."""
import argparse
import sys

import numpy as np

from flashadc import pelgrom, spice
from flashadc.array import OPTIONS, crossings, phase_clocks, spice_continued
from flashadc.candidates import CLOCK_DELAY, Bench
from flashadc.measure import LSB, THRESHOLDS
from flashadc.search import bisect_thresholds

SLICES = (1, 8, 15)
EDGES = ("rise", "fall")
CENTRE_CODE = 16
LARGEST_CODE = 31
TIE_OFFSETS = (0.3e-12, 1e-12, 3e-12, 10e-12, 30e-12)  # s, p request ahead of n
TIE_RACE = 2e-12  # s, the race the budget names
TIE_ARRIVAL = 0.35e-9  # s, after the source edge; the requests then arrive about 600 ps after it
RAMP = 0.3e-9  # s, the bench's x-like ramp into each buffer
ANCHOR = 1.0 * LSB  # level on the other side, one decision before the one read
BAND_BRACKET = 0.6 * LSB
BAND_WIDTH = 0.002 * LSB
OUTPUTS = ("out_p", "out_n", "req_p", "req_n", "win_p", "win_n")


# FIGURES
def fit_tau(offsets, delays):
    """Regeneration time constant: minus the slope of delay against ln of the race (s)."""
    offsets, delays = np.asarray(offsets, dtype=float), np.asarray(delays, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or delays.shape != offsets.shape:
        raise ValueError("a near-tie fit needs three races or more, each with its delay")
    if np.any(offsets <= 0) or not np.all(np.isfinite(delays)):
        raise ValueError("a near-tie fit needs positive races and a delay for each")
    slope, _ = np.polyfit(np.log(offsets), delays, 1)
    if slope >= 0:
        raise ValueError("the delay does not grow as the race narrows")
    return float(-slope)


def delay_at(offsets, delays, race):
    """Delay at one race, interpolated in ln of the race."""
    offsets, delays = np.asarray(offsets, dtype=float), np.asarray(delays, dtype=float)
    order = np.argsort(offsets)
    if not offsets[order][0] <= race <= offsets[order][-1]:
        raise ValueError(f"race {race:.2e} s lies outside the swept races")
    return float(np.interp(np.log(race), np.log(offsets[order]), delays[order]))


def stale_band(after_low, after_high):
    """Inputs about a threshold where the latch keeps the previous decision (V).

    after_low is the threshold read after a decision of 0, after_high after a decision of 1.
    """
    for value in (after_low, after_high):
        if not np.isfinite(value):
            raise ValueError(f"threshold {value!r} is not a number")
    return max(0.0, float(after_low - after_high))


def first_after(time, wave, level, start, stop):
    found = crossings(time, wave, level, rising=True)
    found = found[(found > start) & (found < stop)]
    return float(found[0]) if found.size else float("nan")


# SLICE RUNS
def copies():
    return [(k, edge) for k in SLICES for edge in EDGES]


def arrivals(setup, code):
    """Times after each comparator's own leaf edge at V_k, trims at code (s), per copy."""
    cases = copies()
    bench = Bench(setup, None, cases, codes=[code] * len(cases))
    flat = spice.slice_is_flat(bench.netlist)
    saved = []
    for index, (_, edge) in enumerate(cases):
        comparator = f"xcomp_{edge}"
        saved += [f"v({bench.leaf(index, edge)})"]
        saved += [f"v({spice.inner_node(f'xs{index}', (f'{edge}_{side}',), flat)})" for side in ("p", "n")]
        saved += [f"v({spice.inner_node(f'xs{index}', (comparator, f'{net}_{side}'), flat)})"
                  for net in ("req", "win") for side in ("p", "n")]
    name = f"arrivals_{code}"
    bench.run([THRESHOLDS[k - 1] for k, _ in cases], [spice_continued(f"wrdata {name}.txt", saved, "")], name)
    width = 1 + len(OUTPUTS)
    time, waves = spice.read_table(setup.folder / f"{name}.txt", width * len(cases))
    half = setup.corner.half
    found = []
    for index, (_, edge) in enumerate(cases):
        columns = waves[:, width * index:width * (index + 1)]
        edges = bench.own_edges(time, columns[:, 0], edge, name, index)
        times = {output: first_after(time, columns[:, 1 + number], half, edges[0], edges[1]) - edges[0]
                 for number, output in enumerate(OUTPUTS)}
        found.append(times)
    return found


def anchored(level, anchor, switch):
    """The anchor level over the first own decision, then the level read."""
    return [(0.0, anchor), (switch, anchor), (switch + 50e-12, level)]


def stale_thresholds(setup):
    """Each comparator's threshold read after a 0 and after a 1, trims at the centre code (V)."""
    cases = copies()
    bench = Bench(setup, None, cases + cases)
    bench.decisions([THRESHOLDS[k - 1] for k, _ in cases + cases], "band_edges")
    # the anchor holds over the own edge before the deciding one, and the level changes after that
    # decision's latch has shut
    switches = [edge - 0.25 * bench.period for edge in bench.edges]
    nominal = np.array([THRESHOLDS[k - 1] for k, _ in cases + cases])
    anchors = np.concatenate([nominal[:len(cases)] - ANCHOR, nominal[len(cases):] + ANCHOR])
    state = {"step": 0}

    def decide(levels):
        state["step"] += 1
        return bench.decisions([anchored(level, anchor, switch)
                                for level, anchor, switch in zip(levels, anchors, switches)],
                               f"band_{state['step']}")

    found = bisect_thresholds(decide, nominal - BAND_BRACKET, nominal + BAND_BRACKET, BAND_WIDTH)
    return found[:len(cases)], found[len(cases):]


# COMPARATOR ALONE
def buffer_sizes(netlist_text):
    """The VTC output buffer's device lines, so the bench drives the comparator as the VTC does."""
    cells = pelgrom.read_cells(netlist_text, "cell netlist")
    if "vtc" not in cells:
        raise ValueError("no subcircuit vtc in the cell netlist")
    lines = {}
    for line in cells["vtc"].lines:
        instance = pelgrom.Instance.read(line) if line.startswith("x") else None
        if instance and instance.nodes[0] == "out_rise" and instance.nodes[1] == "x_r":
            lines[instance.model] = " ".join(pelgrom.tokens(line)[len(instance.nodes) + 2:])
    if set(lines) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise ValueError("the vtc has no inverter from x_r to out_rise")
    return lines


def tie_body(setup, netlist_text):
    period = 2.0 / setup.corner.fclk
    edge = CLOCK_DELAY + period  # second rising edge of the source
    sizes = buffer_sizes(netlist_text)
    lines = ["vdd vdd 0 {vdd}"] + phase_clocks(setup.corner, "t", CLOCK_DELAY)
    saved = ["v(clk_r_t)"]
    for index, offset in enumerate(TIE_OFFSETS + tuple(-value for value in TIE_OFFSETS)):
        for side, shift in (("p", -offset / 2), ("n", offset / 2)):
            start = edge + TIE_ARRIVAL + shift
            lines += [f"vx{side}{index} x{side}{index} 0 pwl(0 {{vdd}} {start - RAMP / 2:.6e} {{vdd}} "
                      f"{start + RAMP / 2:.6e} 0 {edge + period / 2:.6e} 0 {edge + period / 2 + RAMP:.6e} {{vdd}})",
                      f"xbn{side}{index} o{side}{index} x{side}{index} 0 0 sg13_lv_nmos {sizes['sg13_lv_nmos']}",
                      f"xbp{side}{index} o{side}{index} x{side}{index} vdd vdd sg13_lv_pmos {sizes['sg13_lv_pmos']}"]
        lines += [f"xc{index} op{index} on{index} clk_r_t 0 0 0 0 vdd tp{index} tn{index} q{index} vdd 0 "
                  "time_comparator",
                  f"xt{index} tp{index} tn{index} unused_p{index} unused_n{index} 0 threshold_caps rise=0 fall=0"]
        saved += [f"v(xc{index}.req_p)", f"v(xc{index}.req_n)", f"v(xc{index}.win_p)", f"v(xc{index}.win_n)"]
    stop = CLOCK_DELAY + 2 * period
    lines += [OPTIONS, f".tran 5p {stop:.4e} uic", ".control", "run",
              spice_continued("wrdata tie.txt", saved, ""), ".endc"]
    return "\n".join(lines), edge


def near_tie(setup):
    """Delay from the later request to the winner's filter output for each race (s), p ahead then n ahead."""
    text = setup.netlist.read_text()
    if ".subckt time_comparator" not in text.lower():
        raise ValueError("the cell netlist has no time_comparator schematic for the near-tie run")
    body, edge = tie_body(setup, text)
    spice.run(setup, "tie", body)
    races = TIE_OFFSETS + tuple(-value for value in TIE_OFFSETS)
    time, waves = spice.read_table(setup.folder / "tie.txt", 1 + 4 * len(races))
    half = setup.corner.half
    period = 2.0 / setup.corner.fclk
    delays = []
    for index, race in enumerate(races):
        columns = waves[:, 1 + 4 * index:5 + 4 * index]
        # the bench's ramps return at the half period, and withdrawing requests would hand the grant to the loser
        times = [first_after(time, columns[:, number], half, edge, edge + period / 2 + 0.1e-9) for number in range(4)]
        request, winner = max(times[0], times[1]), times[2] if race > 0 else times[3]
        loser = times[3] if race > 0 else times[2]
        if not np.isfinite(request) or not np.isfinite(winner) or np.isfinite(loser):
            raise spice.SimulationError(f"tie run: the race of {race * 1e12:+.1f} ps was not granted to the earlier "
                                        "request before the requests withdrew")
        delays.append(winner - request)
    count = len(TIE_OFFSETS)
    return np.array(delays[:count]), np.array(delays[count:])


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run-dir", default=None)
    arguments = parser.parse_args(argv)
    try:
        setup = spice.setup("ss_cold", arguments.run_dir, arguments.corner)
        ahead_p, ahead_n = near_tie(setup)
        centre = arrivals(setup, CENTRE_CODE)
        largest = arrivals(setup, LARGEST_CODE)
        after_low, after_high = stale_thresholds(setup)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"decision path failed: {error}", file=sys.stderr)
        return 1

    for label, delays in (("p ahead", ahead_p), ("n ahead", ahead_n)):
        print(f"near tie, {label}: " + ", ".join(f"{race * 1e12:g} ps -> {delay * 1e12:.0f} ps"
                                                 for race, delay in zip(TIE_OFFSETS, delays)))
    tau = max(fit_tau(TIE_OFFSETS, ahead_p), fit_tau(TIE_OFFSETS, ahead_n))
    grant = max(delay_at(TIE_OFFSETS, ahead_p, TIE_RACE), delay_at(TIE_OFFSETS, ahead_n, TIE_RACE))
    print(f"tau_ps = {tau * 1e12:.1f}")
    print(f"grant_after_2ps_race_ps = {grant * 1e12:.1f}")
    print("slice edge  out_p  out_n  req_p(16) req_n(16) req_p(31) req_n(31) win(31)  band_lsb")
    bands = []
    for index, (k, edge) in enumerate(copies()):
        mid, top = centre[index], largest[index]
        band = stale_band(after_low[index], after_high[index]) / LSB
        bands.append(band)
        win = np.nanmin([top["win_p"], top["win_n"]])
        print(f"{k:5d} {edge:4s} " + " ".join(f"{value * 1e12:7.0f}" for value in
                                               (mid["out_p"], mid["out_n"], mid["req_p"], mid["req_n"],
                                                top["req_p"], top["req_n"], win)) + f"  {band:8.4f}")
    latest = max(max(entry["req_p"], entry["req_n"]) for entry in largest)
    print(f"latest_request_ps = {latest * 1e12:.0f}")
    print(f"stale_band_max_lsb = {max(bands):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
