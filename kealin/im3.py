import math
from dataclasses import dataclass

from .waveform import MeasurementError, dbm, phasor


@dataclass(frozen=True)
class TwoTone:
    lower_tone_dbm: float
    upper_tone_dbm: float
    lower_product_dbm: float  # at 2 * lower - upper
    upper_product_dbm: float  # at 2 * upper - lower
    total_dbm: float
    lower_dbc: float
    upper_dbc: float
    im3_dbc: float  # worse of the two sides


def power_sum(*levels_dbm):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbm))


def two_tone(time, vout, f1, f2, ohms=50):
    if not (math.isfinite(f1) and math.isfinite(f2)):
        raise MeasurementError(f"tone frequencies must be finite, got {f1} and {f2}")
    if f1 == f2:
        raise MeasurementError(f"tones are equal at {f1 / 1e6:g} MHz")
    lower, upper = sorted((f1, f2))
    if not 2 * lower - upper > 0:
        raise MeasurementError(f"lower product 2 * {lower / 1e6:g} - "
                               f"{upper / 1e6:g} MHz is at or below 0 Hz")

    def level(frequency):
        return dbm(phasor(time, vout, frequency), ohms)

    lower_tone = level(lower)
    upper_tone = level(upper)
    lower_product = level(2 * lower - upper)
    upper_product = level(2 * upper - lower)

    lower_dbc = lower_product - lower_tone
    upper_dbc = upper_product - upper_tone
    return TwoTone(
        lower_tone_dbm=lower_tone,
        upper_tone_dbm=upper_tone,
        lower_product_dbm=lower_product,
        upper_product_dbm=upper_product,
        total_dbm=power_sum(lower_tone, upper_tone),
        lower_dbc=lower_dbc,
        upper_dbc=upper_dbc,
        im3_dbc=max(lower_dbc, upper_dbc),
    )
