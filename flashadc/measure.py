import math
from dataclasses import dataclass

import numpy as np

# CONSTANTS
LSB = 0.0375  # V
THRESHOLDS = (np.arange(1, 16) - 8) * LSB  # V_1..V_15, V
THRESHOLDS.flags.writeable = False
CODE_COUNT = 16
MAIN_PERIOD = 1.25e-9  # s, also the sub-clock half period
SAMPLE_RATE = 800e6  # samples/s
TRIM_STEP_LSB = 0.125
EDGES = ("rise", "fall")


# INPUT CHECKS
def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} cannot be read as an array: {error}") from error
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must hold numbers, not {array.dtype}")
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, has {array.size}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _codes(name, values, minimum=1):
    array = _vector(name, values, minimum)
    if np.any(array != np.round(array)) or np.any(array < 0) or np.any(array > CODE_COUNT - 1):
        raise ValueError(f"{name} must hold whole codes from 0 to {CODE_COUNT - 1}")
    return array.astype(int)


def _scalar(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} must be a number, not {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, is {value}")
    return value


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"arrays differ in length: {lengths}")


def _edges(values, length):
    if values is None:
        raise ValueError("edges are missing")
    try:
        edges = list(values)
    except TypeError as error:
        raise ValueError(f"edges cannot be read as a list: {error}") from error
    if len(edges) != length:
        raise ValueError(f"edges has {len(edges)} entries for {length} samples")
    for index, edge in enumerate(edges):
        if not isinstance(edge, str) or edge not in EDGES:
            raise ValueError(f"edge {index} is {edge!r}, expected 'rise' or 'fall'")
    return np.array(edges)


def ideal_code(voltage):
    """Ideal quantizer: the number of thresholds V_k below the input."""
    if voltage is None:
        raise ValueError("voltage is missing")
    try:
        values = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"voltage cannot be read as numbers: {error}") from error
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("voltage is empty or holds non-finite values")
    return np.searchsorted(THRESHOLDS, values, side="left")


# RAMP LINEARITY
@dataclass(frozen=True)
class Worst:
    value: float  # signed
    edge: str
    code: int


@dataclass(frozen=True)
class Linearity:
    transitions: dict  # edge -> T_1..T_15, V
    inl: dict  # edge -> INL_1..INL_15, LSB
    dnl: dict  # edge -> DNL_1..DNL_14, LSB
    inl_worst: Worst
    dnl_worst: Worst
    missing: tuple  # missing codes, either edge
    codes_seen: int

    @property
    def missing_codes(self):
        return len(self.missing)

    @property
    def inl_max_lsb(self):
        return abs(self.inl_worst.value)

    @property
    def dnl_max_lsb(self):
        return abs(self.dnl_worst.value)


def _edge_transitions(edge, voltage, codes):
    if voltage.size < 2:
        raise ValueError(f"{edge} edge has {voltage.size} samples, a ramp needs more")
    if np.any(np.diff(voltage) < 0):
        raise ValueError(f"{edge} edge: the ramp input is not monotonic rising")

    transitions = np.empty(THRESHOLDS.size)
    for k in range(1, THRESHOLDS.size + 1):
        low = np.flatnonzero(codes < k)
        if low.size == 0:
            raise ValueError(f"{edge} edge: transition {k} lies before the ramp start")
        last = low[-1]
        if last == codes.size - 1:
            raise ValueError(f"{edge} edge: transition {k} lies past the ramp end")
        transitions[k - 1] = 0.5 * (voltage[last] + voltage[last + 1])
    return transitions


def _worst(per_edge, first_code):
    worst = None
    for edge in EDGES:
        values = per_edge[edge]
        index = int(np.argmax(np.abs(values)))
        if worst is None or abs(values[index]) > abs(worst.value):
            worst = Worst(float(values[index]), edge, index + first_code)
    return worst


def ramp_linearity(voltage, codes, edges):
    """Transitions, INL and DNL of a slow rising ramp, for each sampling edge."""
    voltage = _vector("voltage", voltage)
    codes = _codes("codes", codes)
    _same_length(voltage=voltage, codes=codes)
    edges = _edges(edges, voltage.size)

    transitions, inl, dnl = {}, {}, {}
    missing = set()
    for edge in EDGES:
        selected = edges == edge
        if not np.any(selected):
            raise ValueError(f"no samples on the {edge} edge")
        transitions[edge] = _edge_transitions(edge, voltage[selected], codes[selected])
        inl[edge] = (transitions[edge] - THRESHOLDS) / LSB
        widths = np.diff(transitions[edge]) / LSB
        dnl[edge] = widths - 1.0
        missing.update(int(k) + 1 for k in np.flatnonzero(widths <= 0))
        missing.update(set(range(CODE_COUNT)) - set(codes[selected].tolist()))

    return Linearity(
        transitions=transitions,
        inl=inl,
        dnl=dnl,
        inl_worst=_worst(inl, 1),
        dnl_worst=_worst(dnl, 1),
        missing=tuple(sorted(missing)),
        codes_seen=len(set(codes.tolist())),
    )


def transition_difference(first, second):
    """Largest |difference| of two sets of transitions (V), per edge, in LSB."""
    result = {}
    for name, sets in (("first", first), ("second", second)):
        if sets is None:
            raise ValueError(f"{name} transitions are missing")
        if not hasattr(sets, "keys") or set(sets.keys()) != set(EDGES):
            raise ValueError(f"{name} transitions must be given for exactly the edges {EDGES}")
    for edge in EDGES:
        one = _vector(f"first {edge} transitions", first[edge], THRESHOLDS.size)
        other = _vector(f"second {edge} transitions", second[edge], THRESHOLDS.size)
        if one.size != THRESHOLDS.size or other.size != THRESHOLDS.size:
            raise ValueError(f"{edge} edge needs exactly {THRESHOLDS.size} transitions")
        result[edge] = float(np.max(np.abs(one - other)) / LSB)
    return result


# WRONG CODES WITH A FITTED DELAY
@dataclass(frozen=True)
class Sine:
    amplitude: float  # V, differential
    frequency: float  # Hz
    phase: float = 0.0  # rad
    offset: float = 0.0  # V

    def __post_init__(self):
        _scalar("amplitude", self.amplitude, positive=True)
        _scalar("frequency", self.frequency, positive=True)
        _scalar("phase", self.phase)
        _scalar("offset", self.offset)

    @property
    def period(self):
        return 1.0 / self.frequency

    def __call__(self, time):
        return self.offset + self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(time) + self.phase)


@dataclass(frozen=True)
class ToneCheck:
    wrong_codes: int
    delay: float  # s
    wrong_samples: np.ndarray  # indices


def _evaluate(signal, time):
    values = np.asarray(signal(time), dtype=float)
    if values.shape != time.shape:
        raise ValueError(f"input callable returned shape {values.shape} for {time.shape} times")
    if not np.all(np.isfinite(values)):
        raise ValueError("input callable returned non-finite values")
    return values


def _tone_inputs(times, codes, signal):
    times = _vector("times", times, 2)
    codes = _codes("codes", codes, 2)
    _same_length(times=times, codes=codes)
    if signal is None or not callable(signal):
        raise ValueError("input must be a Sine or a callable of time")
    return times, codes


def count_wrong_codes(times, codes, signal, delay):
    """Samples more than one code from the ideal quantizer at a given delay."""
    times, codes = _tone_inputs(times, codes, signal)
    delay = _scalar("delay", delay)
    expected = ideal_code(_evaluate(signal, times - delay))
    wrong = np.flatnonzero(np.abs(codes - expected) > 1)
    return int(wrong.size), wrong


def fit_delay(times, codes, signal, period=None, grid=512, rounds=4):
    """Least-squares delay of the code record against the known input, in [-period/2, period/2)."""
    times, codes = _tone_inputs(times, codes, signal)
    if period is None:
        if not isinstance(signal, Sine):
            raise ValueError("period is required when the input is a callable")
        period = signal.period
    period = _scalar("period", period, positive=True)
    if isinstance(grid, bool) or not isinstance(grid, int) or grid < 8:
        raise ValueError("grid must be a whole number of at least 8 points")
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 0:
        raise ValueError("rounds must be a whole number")

    def cost(delay):
        predicted = np.clip(7.5 + _evaluate(signal, times - delay) / LSB, 0.0, CODE_COUNT - 1.0)
        return float(np.sum((codes - predicted) ** 2))

    # Coarse grid over one period, then local refinement
    step = period / grid
    candidates = -0.5 * period + step * np.arange(grid)
    best = candidates[int(np.argmin([cost(delay) for delay in candidates]))]
    for _ in range(rounds):
        candidates = best + np.linspace(-step, step, 41)
        best = candidates[int(np.argmin([cost(delay) for delay in candidates]))]
        step /= 20.0

    # A delay and the same delay plus a period fit equally well, so report the one nearest zero.
    return float((best + 0.5 * period) % period - 0.5 * period)


def wrong_codes(times, codes, signal, period=None):
    """Fit one delay to the record, then count samples more than one code from the ideal quantizer."""
    delay = fit_delay(times, codes, signal, period)
    count, wrong = count_wrong_codes(times, codes, signal, delay)
    return ToneCheck(wrong_codes=count, delay=delay, wrong_samples=wrong)


# SNDR
def sndr_db(codes, frequency, sample_rate=SAMPLE_RATE):
    """SNDR of a coherent code record; every bin but DC and the tone counts as noise."""
    codes = _codes("codes", codes, 16)
    frequency = _scalar("frequency", frequency, positive=True)
    sample_rate = _scalar("sample_rate", sample_rate, positive=True)

    count = codes.size
    cycles = frequency * count / sample_rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise ValueError(f"record is not coherent: {cycles:.6f} tone cycles in {count} samples")
    tone_bin = whole % count
    if tone_bin > count // 2:
        tone_bin = count - tone_bin
    if tone_bin == 0 or 2 * tone_bin == count:
        raise ValueError(f"tone folds onto bin {tone_bin}, at DC or Nyquist")

    voltage = (codes - 7.5) * LSB
    voltage -= voltage.mean()
    power = np.abs(np.fft.rfft(voltage)) ** 2
    weights = np.full(power.size, 2.0)
    weights[0] = 0.0
    if count % 2 == 0:
        weights[-1] = 1.0
    power *= weights

    found = int(np.argmax(power))
    if found != tone_bin:
        raise ValueError(f"largest bin is {found}, but the tone should be in bin {tone_bin}")
    signal = power[tone_bin]
    noise = power.sum() - signal
    if noise <= 0:
        raise ValueError("record holds no error power, SNDR is undefined")
    return float(10 * np.log10(signal / noise))


# SKEW
@dataclass(frozen=True)
class Skew:
    skews: np.ndarray  # s, slice 1 first
    worst: float  # s, signed
    worst_slice: int  # numbered from 1


def sampling_skew(rise_times, fall_times, half_period=MAIN_PERIOD):
    """Rise-to-fall skew per slice from the flip times under a ramp through each comparator's own threshold."""
    rise = _vector("rise_times", rise_times)
    fall = _vector("fall_times", fall_times)
    _same_length(rise_times=rise, fall_times=fall)
    half_period = _scalar("half_period", half_period, positive=True)

    skews = fall - rise - half_period
    index = int(np.argmax(np.abs(skews)))
    return Skew(skews=skews, worst=float(skews[index]), worst_slice=index + 1)


def offset_time_error(offset_lsb, slope):
    """Shift of a flip time caused by a threshold offset under a ramp of the given slope (V/s)."""
    offset_lsb = _scalar("offset_lsb", offset_lsb)
    slope = _scalar("slope", slope)
    if slope == 0:
        raise ValueError("slope must not be zero")
    return offset_lsb * LSB / slope


# START-UP
@dataclass(frozen=True)
class Startup:
    cycles: int | None  # None when the record cannot give a figure
    simulated_cycles: int  # whole main-clock cycles after the 98 % point
    settle_time: float  # s, supply first at 98 % of its final value


def startup_cycles(time, supply, rise_phase, fall_phase, period=MAIN_PERIOD, clock_start=None, run=8, margin=16):
    """Main-clock cycles from supply settling to the first run of cycles in which each sub-clock phase toggles once."""
    time = _vector("time", time, 2)
    supply = _vector("supply", supply, 2)
    rise_phase = _vector("rise_phase", rise_phase, 2)
    fall_phase = _vector("fall_phase", fall_phase, 2)
    _same_length(time=time, supply=supply, rise_phase=rise_phase, fall_phase=fall_phase)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    period = _scalar("period", period, positive=True)
    origin = time[0] if clock_start is None else _scalar("clock_start", clock_start)
    for name, value in (("run", run), ("margin", margin)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a whole number of cycles, is {value!r}")

    # Supply settling
    final = supply[-1]
    if final <= 0:
        raise ValueError(f"final supply is {final} V")
    level = 0.98 * final
    first = int(np.flatnonzero(supply >= level)[0])
    if first == 0:
        settle = float(time[0])
    else:
        fraction = (level - supply[first - 1]) / (supply[first] - supply[first - 1])
        settle = float(time[first - 1] + fraction * (time[first] - time[first - 1]))
    tolerance = 1e-9
    simulated = int(math.floor((time[-1] - settle) / period + tolerance))

    # Toggles per main-clock cycle, from the cycle that holds the settling point
    first_cycle = int(math.floor((settle - origin) / period + tolerance))
    last_cycle = int(math.floor((time[-1] - origin) / period + tolerance)) - 1
    if last_cycle < first_cycle:
        return Startup(None, simulated, settle)
    good = np.ones(last_cycle - first_cycle + 1, dtype=bool)
    for phase in (rise_phase, fall_phase):
        crossings = _half_supply_crossings(time, supply, phase)
        cycle_of = np.floor((crossings - origin) / period + tolerance).astype(int)
        cycle_of = cycle_of[(cycle_of >= first_cycle) & (cycle_of <= last_cycle)] - first_cycle
        good &= np.bincount(cycle_of, minlength=good.size) == 1

    start = None
    for index in range(good.size - run + 1):
        if np.all(good[index:index + run]):
            start = index + first_cycle
            break
    if start is None:
        return Startup(None, simulated, settle)

    after = (time[-1] - (origin + (start + run) * period)) / period
    if after + tolerance < margin:
        return Startup(None, simulated, settle)
    cycles = int(math.ceil((origin + start * period - settle) / period - tolerance))
    return Startup(max(cycles, 0), simulated, settle)


def _half_supply_crossings(time, supply, wave):
    difference = wave - 0.5 * supply
    high = difference >= 0
    change = np.flatnonzero(high[1:] != high[:-1])
    fraction = difference[change] / (difference[change] - difference[change + 1])
    return time[change] + fraction * (time[change + 1] - time[change])


# BUDGET
def skew_error_rms_lsb(skew, frequency, amplitude_lsb):
    """Rms error of two channels sampling dt apart, each dt/2 from the mean instant."""
    skew = _scalar("skew", skew)
    frequency = _scalar("frequency", frequency, positive=True)
    amplitude_lsb = _scalar("amplitude_lsb", amplitude_lsb, positive=True)
    return 2 * math.pi * frequency * amplitude_lsb * (abs(skew) / 2) / math.sqrt(2)


def instant_error_rms_lsb(spread, frequency, amplitude_lsb):
    """Rms error of comparators whose sampling instants scatter with the given rms about their mean."""
    spread = _scalar("spread", spread)
    frequency = _scalar("frequency", frequency, positive=True)
    amplitude_lsb = _scalar("amplitude_lsb", amplitude_lsb, positive=True)
    return 2 * math.pi * frequency * amplitude_lsb * abs(spread) / math.sqrt(2)


def trim_residual_max_lsb(step_lsb=TRIM_STEP_LSB):
    return _scalar("step_lsb", step_lsb, positive=True) / 2


def _quantized_sine(amplitude_lsb, points):
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    codes = ideal_code(amplitude_lsb * LSB * np.sin(phase)) - 7.5
    fundamental = 2 * np.mean(codes * np.sin(phase))
    residual = codes - codes.mean() - fundamental * np.sin(phase)
    return fundamental, float(np.sqrt(np.mean(residual**2)))


def quantization_rms_lsb(amplitude_lsb, points=65536):
    """Rms quantization error of a sine through the ideal quantizer, fundamental removed."""
    amplitude_lsb = _scalar("amplitude_lsb", amplitude_lsb, positive=True)
    return _quantized_sine(amplitude_lsb, points)[1]


def sndr_budget_db(amplitude_lsb, errors_rms_lsb=(), points=65536):
    """SNDR of a sine of the given amplitude from its quantization and a list of rms errors."""
    amplitude_lsb = _scalar("amplitude_lsb", amplitude_lsb, positive=True)
    if errors_rms_lsb is None:
        raise ValueError("errors_rms_lsb is missing")
    try:
        errors = np.asarray(list(errors_rms_lsb))
    except (TypeError, ValueError) as error:
        raise ValueError(f"errors_rms_lsb must be a list of numbers: {error}") from error
    if errors.size:
        errors = _vector("errors_rms_lsb", errors)
        if np.any(errors < 0):
            raise ValueError("rms errors must not be negative")
    fundamental, quantization = _quantized_sine(amplitude_lsb, points)
    noise = quantization**2 + float(np.sum(errors**2))
    return float(10 * np.log10(fundamental**2 / 2 / noise))
