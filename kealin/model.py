import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# SETTINGS
ORDER = 9  # odd orders 1 to 9 of the complex gain polynomial
FIT_TOTAL_DBM = 9.0  # two-tone total output of each fit run, 12 dBm peak envelope
SWEEP_DBM = tuple(np.arange(0.0, 6.01, 0.5))  # IM3 sweep, total output
AGREEMENT_DBM = 6.0
CENTRE = 1950e6
SPACING = 10e6
OHMS = 50.0

IQ_GOAL_MA = 7.0
START_CODE = 8
CODES = range(16)

CHIP_RATE = 3.84e6
ROLL_OFF = 0.22
ACLR_OUTPUT_DBM = 6.0
ACLR_OFFSETS = (5e6, 10e6)
ACLR_CHIPS = 65536
ACLR_OVERSAMPLING = 16
ACLR_SEED = 1


class ModelError(ValueError):
    pass


def dbm(peak_volts):
    return 10 * np.log10(np.abs(peak_volts) ** 2 / (2 * OHMS) / 1e-3)


def volts(level_dbm):
    return np.sqrt(2 * OHMS * 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))


def _finite(values, what):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not numeric") from None
    if array.size == 0:
        raise ModelError(f"{what}: empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what}: non-finite value")
    return array


# CURRENT LAW

@dataclass(frozen=True)
class CurrentLaw:
    """Output-stage Iq against trim code, Iq = iq0 + code * lsb."""
    iq0_ma: float
    lsb_ma: float

    def __post_init__(self):
        for name in ("iq0_ma", "lsb_ma"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"current law: {name} must be a positive number, got {value!r}")

    def iq(self, code):
        return self.iq0_ma + valid_code(code) * self.lsb_ma

    @classmethod
    def fit(cls, codes, iq_ma):
        codes = np.array([valid_code(code) for code in codes], dtype=float)
        iq = _finite(iq_ma, "current law").real
        if codes.size != iq.size:
            raise ModelError(f"current law: {codes.size} codes and {iq.size} currents")
        if np.unique(codes).size < 2:
            raise ModelError("current law: need currents at two or more codes")
        if np.any(iq <= 0):
            raise ModelError("current law: currents must be positive")
        lsb, iq0 = np.polyfit(codes, iq, 1)
        return cls(float(iq0), float(lsb))


# Trim-condition law (27 C, 3.3 V) of the model bench at tt, 16-code scan
NOMINAL_LAW = CurrentLaw(iq0_ma=3.662, lsb_ma=0.3962)


def valid_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise ModelError(f"trim code must be an integer from 0 to 15, got {code!r}")
    return int(code)


def trim_search(iq_ma, goal_ma=IQ_GOAL_MA, start=START_CODE):
    """The walk of benches/trim.inc: from the start code toward the goal until
    Iq crosses it, then the nearer of the two codes around the crossing."""
    iq = [float(value) for value in _finite(iq_ma, "trim scan").real]
    if len(iq) != len(CODES):
        raise ModelError(f"trim scan: need Iq at all 16 codes, got {len(iq)}")
    code = valid_code(start)
    direction = 0
    previous = None
    for _ in CODES:
        now = iq[code]
        if direction == 0:
            direction = 1 if now < goal_ma else -1
        elif (direction == 1 and now >= goal_ma) or (direction == -1 and now < goal_ma):
            break
        previous = code
        if code + direction not in CODES:
            break
        code += direction
    if previous is not None and abs(iq[previous] - goal_ma) < abs(iq[code] - goal_ma):
        return previous
    return code


def neighbour_codes(code):
    """The trimmed code and its two neighbours, or the three nearest valid codes at the ends."""
    code = valid_code(code)
    low = min(max(code - 1, CODES[0]), CODES[-1] - 2)
    return (low, low + 1, low + 2)


# AM-AM AND AM-PM

@dataclass(frozen=True)
class Polynomial:
    """Complex gain of a memoryless stage, y = sum(c[k] |x|^(2k) x), x and y
    in peak volts on 50 ohm (x the available input wave)."""
    coefficients: tuple
    top_input_v: float  # largest input envelope of the fit

    def __post_init__(self):
        values = _finite(self.coefficients, "polynomial")
        if values.ndim != 1:
            raise ModelError("polynomial: coefficients must be a flat list")
        if not (math.isfinite(self.top_input_v) and self.top_input_v > 0):
            raise ModelError(f"polynomial: fit range must be positive, got {self.top_input_v!r}")
        object.__setattr__(self, "coefficients", tuple(complex(value) for value in values))

    @property
    def order(self):
        return 2 * len(self.coefficients) - 1

    def gain(self, amplitude):
        squared = np.abs(np.asarray(amplitude, dtype=float)) ** 2
        return sum(coefficient * squared ** k for k, coefficient in enumerate(self.coefficients))

    def __call__(self, envelope):
        envelope = np.asarray(envelope, dtype=complex)
        return self.gain(np.abs(envelope)) * envelope

    def am_am_dbm(self, input_dbm):
        return dbm(np.abs(self.gain(volts(input_dbm))) * volts(input_dbm))

    def am_pm_deg(self, input_dbm):
        """Phase against the small-signal phase."""
        return np.degrees(np.angle(self.gain(volts(input_dbm)) / self.coefficients[0]))

    @classmethod
    def fit(cls, envelope_in, envelope_out, order=ORDER):
        x = _finite(envelope_in, "fit input")
        y = _finite(envelope_out, "fit output")
        if x.shape != y.shape or x.ndim != 1:
            raise ModelError(f"fit: input has shape {x.shape}, output {y.shape}")
        if not (isinstance(order, int) and order >= 1 and order % 2 == 1):
            raise ModelError(f"fit: order must be odd and positive, got {order!r}")
        terms = (order + 1) // 2
        if x.size < 4 * terms:
            raise ModelError(f"fit: {x.size} samples for {terms} coefficients")
        top = float(np.max(np.abs(x)))
        if not top > 0:
            raise ModelError("fit: the input envelope is zero")

        # Each term is scaled to the fit range, so the normal matrix stays well conditioned.
        scaled = np.abs(x) / top
        basis = np.stack([scaled ** (2 * k) * x for k in range(terms)], axis=1)
        solution, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
        if rank < terms:
            raise ModelError(f"fit: rank {rank} for {terms} coefficients, the envelope does not span the range")
        coefficients = solution / top ** (2 * np.arange(terms))
        return cls(tuple(coefficients), top)

    def residual_db(self, envelope_in, envelope_out):
        """Error power of the fit against the output power."""
        x = _finite(envelope_in, "residual input")
        y = _finite(envelope_out, "residual output")
        return float(10 * np.log10(np.sum(np.abs(y - self(x)) ** 2) / np.sum(np.abs(y) ** 2)))


# TWO TONES

@dataclass(frozen=True)
class TwoTone:
    lower_tone_dbm: float
    upper_tone_dbm: float
    lower_dbc: float  # 2 * lower - upper, against the lower tone
    upper_dbc: float  # 2 * upper - lower, against the upper tone

    @property
    def total_dbm(self):
        return float(10 * np.log10(10 ** (self.lower_tone_dbm / 10) + 10 ** (self.upper_tone_dbm / 10)))

    @property
    def im3_dbc(self):
        return max(self.lower_dbc, self.upper_dbc)


def two_tone(stage, tones, samples=256):
    """Tones as (frequency offset from the centre, input peak volts) pairs, in either order."""
    if len(tones) != 2:
        raise ModelError(f"two tones needed, got {len(tones)}")
    (first, first_v), (second, second_v) = sorted((float(offset), float(level)) for offset, level in tones)
    if not (first < second and first_v > 0 and second_v > 0):
        raise ModelError(f"tones must differ in frequency and have positive levels, got {tones}")
    if max(first_v, second_v) * 2 > stage.top_input_v * 1.0001:
        raise ModelError(f"peak envelope {20 * np.log10(2 * max(first_v, second_v) / stage.top_input_v):.2f} dB "
                         f"above the fit range")

    # A memoryless stage sees only the order of the tones, so one period of
    # the beat holds them on bins -1 and +1 about their mean.
    phase = 2 * np.pi * np.arange(samples) / samples
    envelope = first_v * np.exp(-1j * phase) + second_v * np.exp(1j * phase)
    spectrum = np.fft.fft(stage(envelope)) / samples
    lower, upper, lower_product, upper_product = (np.abs(spectrum[index]) for index in (-1, 1, -3, 3))
    return TwoTone(float(dbm(lower)), float(dbm(upper)),
                   float(20 * np.log10(lower_product / lower)), float(20 * np.log10(upper_product / upper)))


def equal_tones(stage, tone_v):
    return two_tone(stage, ((-SPACING / 2, tone_v), (SPACING / 2, tone_v)))


def tone_for_output(stage, total_dbm):
    """Input level of each of two equal tones for a total output, by bisection."""
    low, high = stage.top_input_v * 1e-4, stage.top_input_v / 2
    if equal_tones(stage, high).total_dbm < total_dbm:
        raise ModelError(f"{total_dbm:g} dBm total output lies beyond the fit range")
    if equal_tones(stage, low).total_dbm > total_dbm:
        raise ModelError(f"{total_dbm:g} dBm total output lies below the search range")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if equal_tones(stage, middle).total_dbm < total_dbm:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def im3_at(stage, total_dbm):
    return equal_tones(stage, tone_for_output(stage, total_dbm)).im3_dbc


def im3_sweep(stage, levels=SWEEP_DBM):
    return [(float(level), im3_at(stage, level)) for level in levels]


# ENVELOPES FROM TRANSISTOR RECORDS

def _record(time, values):
    time = _finite(time, "record time").real
    values = _finite(values, "record values").real
    if time.ndim != 1 or time.shape != values.shape or time.size < 16:
        raise ModelError(f"record: time has shape {time.shape}, values {values.shape}")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise ModelError("record: time step is not uniform")
    return time, values, step


def band(time, values, centre=CENTRE, spacing=SPACING, width=40):
    """Spectrum of a coherent record about the centre, on bins of half the tone
    spacing from -width to +width, as peak phasors referred to time zero."""
    time, values, step = _record(time, values)
    length = time.size * step
    bins = length * spacing / 2
    if abs(bins - round(bins)) > 1e-6 * bins or round(bins) < 1:
        raise ModelError(f"record of {length * 1e9:.3f} ns is not a whole number of beat periods")
    resolution = 1 / length
    centre_bin = centre / resolution
    if abs(centre_bin - round(centre_bin)) > 1e-6 * centre_bin:
        raise ModelError(f"record of {length * 1e9:.3f} ns is not coherent with {centre / 1e6:g} MHz")
    spectrum = 2 * np.fft.fft(values) / time.size
    offsets = np.arange(-width, width + 1) * round(bins)
    indices = round(centre_bin) + offsets
    if indices[0] < 1 or indices[-1] >= time.size // 2:
        raise ModelError("record: band runs past 0 Hz or Nyquist")
    frequencies = centre + offsets * resolution
    return offsets * resolution, spectrum[indices] * np.exp(-2j * np.pi * frequencies * time[0])


def envelope(offsets, phasors, samples, period, delay=0.0):
    """Complex envelope about the centre over one beat period, delayed by delay."""
    time = np.arange(samples) * period / samples
    shifted = phasors * np.exp(-2j * np.pi * offsets * delay)
    return time, np.exp(2j * np.pi * np.outer(time, offsets)) @ shifted


@dataclass(frozen=True)
class Extraction:
    stage: Polynomial
    residual_db: float
    delay_s: float
    halves_gain_db: float  # largest difference between the fits of the two record halves
    halves_phase_deg: float


HALVES_GAIN_DB = 0.05
HALVES_PHASE_DEG = 0.5


def extract(time, source, output, order=ORDER, spacing=SPACING):
    """AM-AM and AM-PM of a settled two-tone record that holds one beat period.
    The source is the open-circuit voltage behind 50 ohm, so the available
    wave is half of it. The input envelope is delayed by the group delay seen
    between the two tones, because the stage is fitted as memoryless."""
    offsets, source_phasors = band(time, source, spacing=spacing)
    _, output_phasors = band(time, output, spacing=spacing)
    middle = len(offsets) // 2
    lower, upper = middle - 1, middle + 1
    response = output_phasors / np.where(np.abs(source_phasors) > 0, source_phasors, np.nan)
    turn = np.angle(response[upper] / response[lower])
    delay = float(-turn / (2 * np.pi * (offsets[upper] - offsets[lower])))

    period = 2 / spacing
    samples = 4 * len(offsets)
    _, x = envelope(offsets, source_phasors / 2, samples, period, delay)
    _, y = envelope(offsets, output_phasors, samples, period)
    stage = Polynomial.fit(x, y, order)

    # The two halves of the beat each sweep the envelope up and down once, so
    # a fit of each agrees with the other only if the record had settled.
    half = samples // 2
    first = Polynomial.fit(x[:half], y[:half], order)
    second = Polynomial.fit(x[half:], y[half:], order)
    probe = np.array([0.25, 0.5, 0.75, 0.95]) * stage.top_input_v
    ratio = first.gain(probe) / second.gain(probe)
    return Extraction(stage, stage.residual_db(x, y), delay, float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
                      float(np.max(np.abs(np.degrees(np.angle(ratio))))))


# WCDMA UPLINK AND ACLR

def rrc(frequency, chip_rate=CHIP_RATE, roll_off=ROLL_OFF):
    """Root-raised-cosine amplitude response, 1 in the flat part of the band."""
    offset = np.abs(np.asarray(frequency, dtype=float)) / chip_rate
    edge = (1 - roll_off) / 2
    slope = np.cos(np.pi / (2 * roll_off) * (offset - edge))
    return np.where(offset <= edge, 1.0, np.where(offset <= (1 + roll_off) / 2, slope, 0.0))


def uplink(chips=ACLR_CHIPS, seed=ACLR_SEED, oversampling=ACLR_OVERSAMPLING):
    """Random QPSK chips through the root-raised-cosine filter, as one period
    of a periodic record of unit mean power, so its spectrum has no edge of
    its own."""
    if not (isinstance(chips, int) and chips >= 64 and isinstance(oversampling, int) and oversampling >= 4):
        raise ModelError(f"uplink: need 64 chips or more and 4 samples a chip or more, got {chips} and {oversampling}")
    generator = np.random.default_rng(seed)
    symbols = (generator.choice((-1.0, 1.0), chips) + 1j * generator.choice((-1.0, 1.0), chips)) / np.sqrt(2)
    impulses = np.zeros(chips * oversampling, dtype=complex)
    impulses[::oversampling] = symbols
    rate = CHIP_RATE * oversampling
    frequency = np.fft.fftfreq(impulses.size, 1 / rate)
    signal = np.fft.ifft(np.fft.fft(impulses) * rrc(frequency))
    return signal / np.sqrt(np.mean(np.abs(signal) ** 2)), rate


def channel_powers(signal, rate, offsets):
    """Power in a root-raised-cosine channel at each offset, the main channel first."""
    spectrum = np.abs(np.fft.fft(signal)) ** 2
    frequency = np.fft.fftfreq(signal.size, 1 / rate)
    if max(np.abs(offsets)) + CHIP_RATE * (1 + ROLL_OFF) / 2 > rate / 2:
        raise ModelError(f"sample rate {rate / 1e6:g} MHz too low for the channel at {max(np.abs(offsets)) / 1e6:g} MHz")
    return [float(np.sum(spectrum * rrc(frequency - offset) ** 2)) for offset in (0.0, *offsets)]


@dataclass(frozen=True)
class Aclr:
    output_dbm: float
    aclr5_dbc: float  # worse side
    aclr10_dbc: float
    peak_input_fraction: float  # largest input envelope against the fit range


def aclr(stage, output_dbm=ACLR_OUTPUT_DBM, chips=ACLR_CHIPS, seed=ACLR_SEED):
    signal, rate = uplink(chips, seed)
    peak = float(np.max(np.abs(signal)))

    def mean_output_dbm(scale):
        return float(10 * np.log10(np.mean(np.abs(stage(scale * signal)) ** 2) / (2 * OHMS) / 1e-3))

    # largest scale inside the fit range, then bisection on the mean output
    high = stage.top_input_v / peak
    if mean_output_dbm(high) < output_dbm:
        raise ModelError(f"{output_dbm:g} dBm mean output needs peaks beyond the fit range "
                         f"({mean_output_dbm(high):.2f} dBm at its edge)")
    low = high * 1e-3
    for _ in range(60):
        middle = math.sqrt(low * high)
        if mean_output_dbm(middle) < output_dbm:
            low = middle
        else:
            high = middle
    scale = math.sqrt(low * high)

    offsets = [sign * offset for offset in ACLR_OFFSETS for sign in (-1, 1)]
    main, *adjacent = channel_powers(stage(scale * signal), rate, offsets)
    ratios = [10 * np.log10(power / main) for power in adjacent]
    return Aclr(mean_output_dbm(scale), float(max(ratios[0:2])), float(max(ratios[2:4])), scale * peak / stage.top_input_v)


# ONE CORNER

@dataclass(frozen=True)
class CornerModel:
    corner: str
    trim_code: int
    stages: dict  # code -> Polynomial, the trimmed code and its two neighbours
    iq_corner_ma: tuple  # Iq at every code at the corner, code held
    iq_trim_ma: tuple  # Iq at every code at 27 C and 3.3 V
    noise_dbm_hz: float  # output noise density at 2140 MHz

    def __post_init__(self):
        code = valid_code(self.trim_code)
        if tuple(sorted(self.stages)) != neighbour_codes(code):
            raise ModelError(f"{self.corner}: stages at codes {sorted(self.stages)}, "
                             f"need {list(neighbour_codes(code))}")
        for name in ("iq_corner_ma", "iq_trim_ma"):
            values = _finite(getattr(self, name), name).real
            if values.size != len(CODES) or np.any(values <= 0):
                raise ModelError(f"{self.corner}: {name} needs 16 positive currents")
        if not math.isfinite(self.noise_dbm_hz):
            raise ModelError(f"{self.corner}: noise density is not finite")

    @property
    def stage(self):
        return self.stages[self.trim_code]

    def at_iq(self, iq_ma):
        """Polynomial at any Iq between the codes, each coefficient quadratic in Iq."""
        codes = sorted(self.stages)
        currents = np.array([self.iq_corner_ma[code] for code in codes])
        weights = [np.prod([(iq_ma - currents[other]) / (currents[index] - currents[other])
                            for other in range(3) if other != index]) for index in range(3)]
        coefficients = sum(weight * np.array(self.stages[code].coefficients) for weight, code in zip(weights, codes))
        top = min(self.stages[code].top_input_v for code in codes)
        return Polynomial(tuple(coefficients), top)

    def im3_spread(self, errors_pct, level_dbm=AGREEMENT_DBM):
        """IM3 at the level for each Iq error after trim, against the target."""
        errors = _finite(errors_pct, "trim errors").real
        return [im3_at(self.at_iq(IQ_GOAL_MA * (1 + error / 100)), level_dbm) for error in errors]

    def to_json(self):
        return {
            "corner": self.corner,
            "trim_code": self.trim_code,
            "order": self.stage.order,
            "stages": {str(code): {"real": [value.real for value in stage.coefficients],
                                   "imag": [value.imag for value in stage.coefficients],
                                   "top_input_v": stage.top_input_v}
                       for code, stage in sorted(self.stages.items())},
            "iq_corner_ma": list(self.iq_corner_ma),
            "iq_trim_ma": list(self.iq_trim_ma),
            "noise_dbm_hz": self.noise_dbm_hz,
        }

    @classmethod
    def from_json(cls, data):
        try:
            stages = {int(code): Polynomial(tuple(complex(real, imag) for real, imag in
                                                  zip(stage["real"], stage["imag"], strict=True)),
                                            float(stage["top_input_v"]))
                      for code, stage in data["stages"].items()}
            return cls(str(data["corner"]), int(data["trim_code"]), stages,
                       tuple(float(value) for value in data["iq_corner_ma"]),
                       tuple(float(value) for value in data["iq_trim_ma"]),
                       float(data["noise_dbm_hz"]))
        except KeyError as error:
            raise ModelError(f"model data: no {error.args[0]!r}") from None
        except (TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"model data: {error}") from None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a model")
    return CornerModel.from_json(data)
