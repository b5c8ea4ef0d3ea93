"""Command benches: python3 -m flashadc.run BENCH (under signoff, or at CORNER=name for make targets)."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flashadc import bench, measure, model, spice
from flashadc.measure import LSB
from flashadc.search import bisect_thresholds

TONES = (  # name, frequency, differential peak amplitude, samples, segments
    ("tone", 390e6, 7.55 * LSB, 64, 2),  # -0.5 dBFS
    ("fullscale", 210e6, 8.0 * LSB, 32, 1),  # same-edge samples 189 degrees apart, so stale or swapped words show
)
LEAD_PERIODS = 4  # main periods before the first word counted
RAMP_SEGMENTS = 4
FAST_RAMP_SEGMENTS = 2  # the coarser ramp is short, so fewer segments spend less on their leads and tails
RAMP_STEP = 0.125 * LSB  # per sub-clock period
FAST_RAMP_STEP = 0.5 * LSB  # away from the nominal clock, where only missing codes are judged: a coarser ramp can only miss a code, never invent one
RAMP_START = -8 * LSB
RAMP_STOP = 8 * LSB


def seed():
    value = os.environ.get("SIGNOFF_SEED") or "1"
    return int(value)


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def show_trims(trims):
    print("trim codes (rise, fall): " + " ".join(f"{k}:{r},{f}" for k, (r, f) in enumerate(trims, 1)), flush=True)


# SEGMENTED WHOLE-ADC RUNS
def segment_runs(setup, trims, jobs):
    """jobs: (name, source lines, stop, lead, jitter seed); returns (samples, codes, edges) per job."""
    def one(job):
        name, sources, stop, lead, jitter = job
        spice.run(setup, name, bench.adc_body(setup, trims, sources, stop, jitter, name))
        return bench.read_words(setup, name, lead)

    with ThreadPoolExecutor(min(len(jobs), bench.PARALLEL_RUNS)) as pool:
        return list(pool.map(one, jobs))


def tone(setup):
    trims = bench.sar(setup)
    show_trims(trims)
    period = 1.0 / setup.corner.fclk
    lead = LEAD_PERIODS * period
    jobs = []
    for index, (name, frequency, amplitude, count, segments) in enumerate(TONES):
        per_segment = count // segments
        stop = lead + (per_segment + 3) * period
        for segment in range(segments):
            start = segment * per_segment * period - lead
            jobs.append((f"{name}_{segment}", bench.sine_sources(amplitude, frequency, start), stop, lead,
                         seed() * 1000 + index * 10 + segment))
    results = iter(segment_runs(setup, trims, jobs))

    total = 0
    for name, frequency, amplitude, count, segments in TONES:
        per_segment = count // segments
        times, codes = [], []
        for segment in range(segments):
            samples, words, _ = next(results)
            if samples.size < per_segment:
                raise spice.SimulationError(f"{name} segment {segment} gave {samples.size} words")
            start = segment * per_segment * period - lead
            times.append(samples[:per_segment] + start)
            codes.append(words[:per_segment])
        times, codes = np.concatenate(times), np.concatenate(codes)
        check = measure.wrong_codes(times, codes, measure.Sine(amplitude, frequency))
        print(f"{name}: codes " + " ".join(str(code) for code in codes), flush=True)
        show(f"wrong_codes_{name}", check.wrong_codes)
        show(f"fitted_delay_{name}_ps", check.delay * 1e12)
        total += check.wrong_codes
        if name == "tone":
            show("fitted_delay_ps", check.delay * 1e12)
    show("wrong_codes", total)


def ramp_sources(start_time, stop, slope):
    """Differential ramp as it stands start_time seconds into the record, held at the ends."""
    first = RAMP_START + slope * start_time
    last = RAMP_START + slope * (start_time + stop)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"vs{side} vin{side}_source 0 pwl(0 {bench.COMMON_MODE + sign * first / 2:.6f} "
                     f"{stop:.6e} {bench.COMMON_MODE + sign * last / 2:.6f})")
    return lines


def linearity(setup):
    # Only missing codes are judged away from the nominal clock, so that run takes a coarser ramp and
    # neither the array thresholds nor the model.
    nominal = setup.corner.fclk == spice.NOMINAL_FCLK
    step = RAMP_STEP if nominal else FAST_RAMP_STEP
    segments = RAMP_SEGMENTS if nominal else FAST_RAMP_SEGMENTS
    with ThreadPoolExecutor(1) as pool:
        blocks = pool.submit(model.parameters_for, setup) if nominal else None
        trims = bench.sar(setup)
        show_trims(trims)

        period = 1.0 / setup.corner.fclk
        sub_period = 2 * period
        slope = step / sub_period
        span = (RAMP_STOP - RAMP_START) / slope
        length = span / segments
        lead = 3 * sub_period
        stop = lead + length + 3 * sub_period
        jobs = []
        for segment in range(segments):
            start = segment * length - lead
            jobs.append((f"ramp_{segment}", ramp_sources(start, stop, slope), stop, lead, None))

        # array thresholds at the same trims, beside the ramp
        with ThreadPoolExecutor(2) as runs:
            ramp = runs.submit(segment_runs, setup, [tuple(pair) for pair in trims], jobs)
            array = runs.submit(bench.bisect, setup, trims) if nominal else None
            results = ramp.result()
            if array:
                rise, fall = array.result()
                print("array thresholds rise (mV): " + " ".join(f"{value * 1e3:.2f}" for value in rise))
                print("array thresholds fall (mV): " + " ".join(f"{value * 1e3:.2f}" for value in fall))
        parameters = blocks.result() if blocks else None

    voltages, codes, edges = [], [], []
    for segment, (samples, words, kinds) in enumerate(results):
        record = samples + segment * length - lead
        keep = (record >= segment * length) & (record < (segment + 1) * length)
        voltages.append(RAMP_START + slope * record[keep])
        codes.append(words[keep])
        edges += [kind for kind, kept in zip(kinds, keep) if kept]
    voltages, codes = np.concatenate(voltages), np.concatenate(codes)
    order = np.argsort(voltages, kind="stable")
    voltages, codes = voltages[order], codes[order]
    edges = [edges[index] for index in order]

    result = measure.ramp_linearity(voltages, codes, edges)
    for edge in measure.EDGES:
        print(f"ramp transitions {edge} (mV): " + " ".join(f"{value * 1e3:.2f}" for value in result.transitions[edge]))
    show("codes_seen", result.codes_seen)
    show("missing_codes", result.missing_codes)
    show("dnl_max_lsb", result.dnl_max_lsb)
    show("inl_max_lsb", result.inl_max_lsb)
    print(f"ramp bracket: each transition lies within +-{step / 2 / LSB:.4f} LSB of the transistors' own, "
          f"because the ramp moves {step / LSB:.3f} LSB between samples of one edge", flush=True)
    if not nominal:
        print(f"at {setup.corner.fclk / 1e6:.0f} MHz only missing codes are judged; array thresholds and model not run")
        return
    distance = measure.transition_difference(result.transitions, {"rise": rise, "fall": fall})
    show("ramp_array_distance_lsb", max(distance.values()))

    # model at the same codes, from block runs made beside the SAR
    predicted, agreement = model.inl_error(parameters, trims, result.transitions)
    for edge in measure.EDGES:
        print(f"model thresholds {edge} (mV): " + " ".join(f"{value * 1e3:.2f}" for value in predicted[edge]))
    show("model_inl_error_lsb", max(agreement.values()))


def trim(setup):
    # Pre-trim thresholds with every code at the design centre, the SAR, then the residual thresholds,
    # all in one controlled run. Errors reach 3 LSB at ff_hot with mismatch, so the pre-trim bracket is 4 LSB.
    (rise, fall), trims, (rise_residual, fall_residual) = bench.trim_searches(setup)
    errors = np.concatenate([rise - measure.THRESHOLDS, fall - measure.THRESHOLDS]) / LSB
    print("pretrim error rise (LSB): " + " ".join(f"{value:+.3f}" for value in errors[:15]))
    print("pretrim error fall (LSB): " + " ".join(f"{value:+.3f}" for value in errors[15:]))
    show("pretrim_sigma_lsb", float(np.std(errors)))
    show("pretrim_worst_lsb", float(np.max(np.abs(errors))))

    show_trims(trims)
    codes = np.array(trims).T.ravel()
    show("codes_at_rail", int(np.sum((codes == 0) | (codes == 31))))
    residual = np.concatenate([rise_residual - measure.THRESHOLDS, fall_residual - measure.THRESHOLDS]) / LSB
    print("residual rise (LSB): " + " ".join(f"{value:+.3f}" for value in residual[:15]))
    print("residual fall (LSB): " + " ".join(f"{value:+.3f}" for value in residual[15:]))
    show("residual_max_lsb", float(np.max(np.abs(residual))))


SKEW_SLOPE = 2 * np.pi * 390e6 * 7.55 * LSB  # V/s, the tone's peak slope
SKEW_SPAN = 1.0 * LSB  # ramp half-height about the threshold
SKEW_WINDOW = (-150e-12, 350e-12)  # s, sampling instant search about each edge
SKEW_WIDTH = 1e-12  # s


def skew_ramp(threshold, offset):
    """Input points, in time after the comparator's own edge, of a ramp with the tone's slope that
    crosses the threshold `offset` after the edge."""
    ramp = SKEW_SPAN / SKEW_SLOPE
    return ((offset - ramp, threshold - SKEW_SPAN), (offset + ramp, threshold + SKEW_SPAN))


def skew(setup):
    levels = bench.sar_levels()

    # SAR, thresholds at its codes, then each comparator's sampling instant, in one controlled run
    def program(lane):
        codes = bench.lane_sar(lane, levels)
        thresholds = bench.lane_bisect(lane, codes, prefix="skew")

        def decide(offsets):
            # 1 when the crossing came after the sampling instant
            probe = [(skew_ramp(threshold, offset), code) for threshold, offset, code in zip(thresholds, offsets, codes)]
            return [1 - value for value in lane.decide(probe)]

        low = np.full(len(codes), SKEW_WINDOW[0])
        high = np.full(len(codes), SKEW_WINDOW[1])
        return codes, bisect_thresholds(decide, low, high, SKEW_WIDTH)

    outcome = bench.controlled(setup, "skew", program)
    (rise_codes, rise_offsets), (fall_codes, fall_offsets) = outcome.rise, outcome.fall
    show_trims(list(zip(rise_codes, fall_codes)))

    # Instants against the clk_r leaf edge and the clk_f leaf edge that follows it
    schedule = outcome.schedule
    period = 1.0 / setup.corner.fclk
    rise_edge = schedule.rise
    fall_edge = schedule.fall + schedule.period * np.ceil((schedule.rise - schedule.fall) / schedule.period)
    rise_instants = rise_edge + rise_offsets
    fall_instants = fall_edge + fall_offsets - (round((fall_edge - rise_edge) / period) - 1) * period
    print("sampling instant rise, after its edge (ps): " + " ".join(f"{value * 1e12:.1f}" for value in rise_offsets))
    print("sampling instant fall, after its edge (ps): " + " ".join(f"{value * 1e12:.1f}" for value in fall_offsets))
    result = measure.sampling_skew(rise_instants, fall_instants, period)
    print("skew per slice (ps): " + " ".join(f"{value * 1e12:.1f}" for value in result.skews))
    show("skew_max_ps", abs(result.worst) * 1e12)
    show("skew_worst_slice", result.worst_slice)


BENCHES = {"tone": tone, "linearity": linearity, "trim": trim, "skew": skew}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--run-dir", default=None)
    arguments = parser.parse_args()
    setup = spice.setup("tt", arguments.run_dir)
    try:
        BENCHES[arguments.bench](setup)
    except (spice.SimulationError, ValueError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
