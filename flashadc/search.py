import numpy as np

from flashadc.measure import LSB, _scalar, _vector

TRIM_BITS = 5
BISECTION_WIDTH = 0.02 * LSB  # V


def _decisions(decide, probes):
    """Ask the decision callable once for every comparator and check its answer."""
    answer = decide(list(probes))
    if answer is None:
        raise ValueError("decision callable returned nothing")
    try:
        answer = list(answer)
    except TypeError as error:
        raise ValueError(f"decision callable returned {type(answer).__name__}, not a list") from error
    if len(answer) != len(probes):
        raise ValueError(f"decision callable returned {len(answer)} values for {len(probes)} comparators")

    # Floats are refused on purpose: a level or a voltage returned in place of a decision must fail.
    decisions = []
    for index, value in enumerate(answer):
        if not isinstance(value, (bool, int, np.bool_, np.integer)) or int(value) not in (0, 1):
            raise ValueError(f"decision {index} is {value!r}, expected 0 or 1")
        decisions.append(int(value))
    return np.array(decisions, dtype=int)


# SAR TRIM
def sar_trim(decide, count, bits=TRIM_BITS):
    """Successive approximation of the trim codes of many comparators at once.

    decide(codes) returns 1 for a comparator that reads 1 at its reference level with that
    code applied. A higher code raises the threshold.
    """
    if decide is None or not callable(decide):
        raise ValueError("decide must be a callable")
    for name, value in (("count", count), ("bits", bits)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
            raise ValueError(f"{name} must be a whole number of at least 1, is {value!r}")

    codes = np.full(int(count), 1 << (bits - 1), dtype=int)
    for bit in range(bits - 1, -1, -1):
        trial = codes | (1 << bit)
        reads = _decisions(decide, trial.tolist())
        codes = np.where(reads == 1, trial, trial & ~(1 << bit))
    return codes.tolist()


# THRESHOLD BISECTION
def bisection_steps(low, high, width=BISECTION_WIDTH):
    """Number of halvings after which every bracket is narrower than width."""
    low = _vector("low", low)
    high = _vector("high", high)
    width = _scalar("width", width, positive=True)
    if low.size != high.size:
        raise ValueError(f"{low.size} low ends for {high.size} high ends")
    if np.any(high <= low):
        raise ValueError("every bracket needs high above low")

    widest = float(np.max(high - low))
    steps = 0
    while widest / 2**steps >= width:
        steps += 1
    return steps


def bisect_thresholds(decide, low, high, width=BISECTION_WIDTH):
    """Parallel bisection of many thresholds (V).

    decide(levels) returns 1 for a comparator whose input level is above its threshold.
    """
    if decide is None or not callable(decide):
        raise ValueError("decide must be a callable")
    steps = bisection_steps(low, high, width)
    low = _vector("low", low)
    high = _vector("high", high)

    # Bracket check, once
    below = _decisions(decide, low.tolist())
    above = _decisions(decide, high.tolist())
    outside = np.flatnonzero((below != 0) | (above != 1))
    if outside.size:
        raise ValueError(f"brackets {outside.tolist()} do not straddle their threshold")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        reads = _decisions(decide, middle.tolist())
        high = np.where(reads == 1, middle, high)
        low = np.where(reads == 1, low, middle)
    return 0.5 * (low + high)
