"""Datasheet curves and budget terms from a signoff run folder: python3 -m flashadc.figures RUN_FOLDER."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from flashadc import measure
from flashadc.measure import LSB, THRESHOLDS

TONE = 390e6
AMPLITUDE_LSB = 7.55
JITTER_BENCH = 1e-12  # s rms, the clock source's
JITTER_TREE = 0.5e-12  # s rms, the tree's estimate in the SNDR budget
DOC = Path(__file__).resolve().parent.parent / "doc"


# READING
def numbers(log, label):
    """The numbers after 'label:' on the one line of the log that starts with it."""
    found = [line for line in Path(log).read_text().splitlines() if line.startswith(label + ":")]
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} lines start with {label!r}, expected one")
    text = found[0].split(":", 1)[1].split()
    try:
        return np.array([float(word) for word in text])
    except ValueError as error:
        raise ValueError(f"{log}: cannot read {label!r}: {error}") from error


def value(log, name):
    match = re.findall(rf"^{re.escape(name)} = (\S+)$", Path(log).read_text(), re.MULTILINE)
    if len(match) != 1:
        raise ValueError(f"{log}: {len(match)} values of {name}, expected one")
    return float(match[0])


def transitions(log):
    """Ramp transitions per edge (V) from a linearity log."""
    result = {edge: numbers(log, f"ramp transitions {edge} (mV)") * 1e-3 for edge in measure.EDGES}
    for edge, found in result.items():
        if found.size != THRESHOLDS.size:
            raise ValueError(f"{log}: {found.size} {edge} transitions, expected {THRESHOLDS.size}")
    return result


def instants(log):
    rise = numbers(log, "sampling instant rise, after its edge (ps)")
    fall = numbers(log, "sampling instant fall, after its edge (ps)")
    skew = numbers(log, "skew per slice (ps)")
    if not rise.size == fall.size == skew.size == THRESHOLDS.size:
        raise ValueError(f"{log}: expected {THRESHOLDS.size} instants and skews")
    return rise, fall, skew


def vtc_noise_volts(log):
    """The model bench's .noise estimate at one VTC gate, in V rms."""
    match = re.findall(r"^VTC noise (\S+) mV rms", Path(log).read_text(), re.MULTILINE)
    if len(match) != 1:
        raise ValueError(f"{log}: {len(match)} VTC noise lines, expected one")
    return float(match[0]) * 1e-3


def residuals(log):
    return np.concatenate([numbers(log, "residual rise (LSB)"), numbers(log, "residual fall (LSB)")])


# BUDGET TERMS
def jitter_rms_lsb():
    jitter = math.hypot(JITTER_BENCH, JITTER_TREE)
    return 2 * math.pi * TONE * AMPLITUDE_LSB * jitter / math.sqrt(2)


def budget(folder):
    """Rms terms in LSB at ss_cold from the trim and skew runs of the folder, one per mismatch sample."""
    spec = Path(folder)
    rows = []
    for sample in sorted(spec.glob("skew/ss_cold_sample_*")):
        number = sample.name.rsplit("_", 1)[1]
        trim = spec / "trim" / f"ss_cold_sample_{number}" / "command.log"
        rise, fall, skew = instants(sample / "command.log")
        skew_rms = float(np.sqrt(np.mean(skew**2))) * 1e-12
        spread = float(np.std(np.concatenate([rise, fall]))) * 1e-12
        residual = residuals(trim)
        noise = vtc_noise_volts(spec / "model" / f"ss_cold_sample_{number}" / "command.log")
        rows.append({
            "sample": int(number),
            "residual_rms_lsb": float(np.sqrt(np.mean(residual**2))),
            "skew_rms_ps": skew_rms * 1e12,
            "skew_error_rms_lsb": measure.skew_error_rms_lsb(skew_rms, TONE, AMPLITUDE_LSB),
            "instant_spread_rms_ps": spread * 1e12,
            "instant_error_rms_lsb": measure.instant_error_rms_lsb(spread, TONE, AMPLITUDE_LSB),
            # the two sides of a VTC pair are independent, so their noise adds in power
            "noise_rms_lsb": math.sqrt(2) * noise / LSB,
            "jitter_rms_lsb": jitter_rms_lsb(),
        })
        terms = [rows[-1][key] for key in ("residual_rms_lsb", "skew_error_rms_lsb", "instant_error_rms_lsb",
                                           "noise_rms_lsb", "jitter_rms_lsb")]
        rows[-1]["total_rms_lsb"] = math.sqrt(measure.quantization_rms_lsb(AMPLITUDE_LSB) ** 2 + sum(t * t for t in terms))
        rows[-1]["budget_sndr_db"] = measure.sndr_budget_db(AMPLITUDE_LSB, terms)
    if not rows:
        raise ValueError(f"{folder}: no skew runs at ss_cold")
    return rows


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_linearity(log, path):
    plt = pyplot()

    found = transitions(log)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for edge, marker in (("rise", "o"), ("fall", "s")):
        inl = (found[edge] - THRESHOLDS) / LSB
        dnl = np.diff(found[edge]) / LSB - 1.0
        top.plot(range(1, 16), inl, marker=marker, markersize=3, label=f"{edge} comparators")
        bottom.plot(range(1, 15), dnl, marker=marker, markersize=3, label=f"{edge} comparators")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("transition k")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.axhline(0, color="black", linewidth=0.5)
    top.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_instants(logs, path):
    plt = pyplot()

    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for index, log in enumerate(logs):
        rise, fall, _ = instants(log)
        label = index == 0
        axis.plot(range(1, 16), rise, "o-", color="tab:blue", markersize=3, alpha=0.7,
                  label="rising comparators" if label else None)
        axis.plot(range(1, 16), fall, "s-", color="tab:orange", markersize=3, alpha=0.7,
                  label="falling comparators" if label else None)
    axis.set_xlabel("slice k")
    axis.set_ylabel("sampling instant after edge (ps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path)
    plt.close(figure)


def plot_spectrum(record_path, path):
    plt = pyplot()
    from flashadc import model

    record = model.read_record(record_path)
    voltage = (record.codes - 7.5) * LSB
    voltage = voltage - voltage.mean()
    power = np.abs(np.fft.rfft(voltage)) ** 2
    power[1:] *= 2
    decibels = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * measure.SAMPLE_RATE / record.codes.size
    sndr = measure.sndr_db(record.codes, model.TONE_BINS / record.codes.size * measure.SAMPLE_RATE)

    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    axis.plot(frequency[1:] / 1e6, decibels[1:], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB, tone at 0)")
    axis.set_ylim(-90, 5)
    axis.set_title(f"{record.codes.size} words, SNDR {sndr:.2f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, path)
    plt.close(figure)
    return sndr


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="signoff's spec folder of a converter run (build/signoff/adc/spec)")
    parser.add_argument("--doc", default=str(DOC))
    arguments = parser.parse_args(argv)
    spec, doc = Path(arguments.spec), Path(arguments.doc)
    try:
        plot_linearity(spec / "linearity" / "tt" / "command.log", doc / "ramp_inl_dnl.png")
        plot_instants(sorted(spec.glob("skew/ss_cold_sample_*/command.log")), doc / "sampling_instants.png")
        records = sorted(spec.glob("model/ss_cold_sample_*/model_record.txt"))
        if not records:
            raise ValueError(f"{spec}: no model record at ss_cold")
        print(f"model spectrum from {records[0]}: sndr {plot_spectrum(records[0], doc / 'model_spectrum.png'):.2f} dB")
        for row in budget(spec):
            print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in row.items()))
    except (OSError, ValueError) as error:
        print(f"figures failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
