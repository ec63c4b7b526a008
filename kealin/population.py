import argparse
import math
import sys

import numpy as np

from .model import CODES, IQ_GOAL_MA, NOMINAL_LAW, START_CODE
from .trim import choose, part_law

# MISMATCH RUN
# trim bench at tt, 20 fixed-seed samples, sign-off run of commit 88b631c
RUN_SAMPLES = 20
RUN_UNTRIMMED_PCT = (-12.78, 8.33)  # Iq at code 8 against the target
RUN_STEP_LSB = (0.87, 1.17)  # smallest and largest DAC step over the samples

RANGE_SIGMAS = 3.735  # mean range of 20 normal samples, in standard deviations

# One DAC unit's relative spread. It is set so that batches of 20 parts span
# RUN_STEP_LSB on the median, which the tests check.
UNIT_SPREAD = 0.0203

# PRODUCTION
PARTS = 10000
SEED = 1
ONE_CODE = (START_CODE,)
TWO_CODES = (0, 15)

WEIGHTS = 2 ** np.arange(4)
BITS = (np.arange(len(CODES))[:, None] >> np.arange(4)) & 1  # code by bit, trim0 first


def gain_spread():
    """Relative spread of the whole law, from the run's untrimmed range less the DAC's share at code 8."""
    untrimmed = (RUN_UNTRIMMED_PCT[1] - RUN_UNTRIMMED_PCT[0]) / 100 / RANGE_SIGMAS
    dac = NOMINAL_LAW.lsb_ma * UNIT_SPREAD * math.sqrt(START_CODE) / IQ_GOAL_MA
    return math.sqrt(untrimmed ** 2 - dac ** 2) * IQ_GOAL_MA / NOMINAL_LAW.iq(START_CODE)


def draw(parts=PARTS, seed=SEED, gain_sigma=None, unit_sigma=UNIT_SPREAD):
    """Iq in mA of each part (rows) at each code (columns)."""
    if not (isinstance(parts, int) and parts > 0):
        raise ValueError(f"parts must be a positive integer, got {parts!r}")
    if gain_sigma is None:
        gain_sigma = gain_spread()
    rng = np.random.default_rng(seed)
    gain = 1 + gain_sigma * rng.standard_normal(parts)

    # a bit of weight w holds w units, so its relative error falls as 1 / sqrt(w)
    bit_error = unit_sigma / np.sqrt(WEIGHTS) * rng.standard_normal((parts, len(WEIGHTS)))
    dac = np.sum((WEIGHTS * (1 + bit_error))[:, None, :] * BITS, axis=2)
    return gain[:, None] * (NOMINAL_LAW.iq0_ma + NOMINAL_LAW.lsb_ma * dac)


# FIGURES

def untrimmed_pct(currents):
    return 100 * (currents[:, START_CODE] / IQ_GOAL_MA - 1)


def steps_lsb(currents):
    """Every code step of each part in its own LSB, the range over 15 steps."""
    lsb = (currents[:, -1] - currents[:, 0]) / (len(CODES) - 1)
    return np.diff(currents, axis=1) / lsb[:, None]


def batch_extremes(values, size=RUN_SAMPLES):
    """Median over batches of `size` parts of the batch's smallest and largest value."""
    count = len(values) // size
    if count < 1:
        raise ValueError(f"{len(values)} values make no batch of {size}")
    batches = np.asarray(values)[:count * size].reshape(count, size)
    return float(np.median(batches.min(axis=1))), float(np.median(batches.max(axis=1)))


def trimmed_pct(currents, codes):
    """Iq error after trim of each part, read at `codes` and trimmed as kealin.trim does."""
    errors = np.empty(len(currents))
    reached = np.empty(len(currents), dtype=bool)
    for index, part in enumerate(currents):
        trim = choose(part_law({code: float(part[code]) for code in codes}))
        errors[index] = 100 * (part[trim.code] / IQ_GOAL_MA - 1)
        reached[index] = trim.in_reach
    return errors, reached


def within(errors, pct):
    return float(np.mean(np.abs(errors) <= pct))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kealin.population",
        description="Iq after trim over a drawn population of parts, with the gain and DAC spread "
                    "of the trim bench's 20-sample mismatch run at tt.")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)
    if arguments.parts < RUN_SAMPLES:
        parser.error(f"--parts must be at least {RUN_SAMPLES}")

    currents = draw(arguments.parts, arguments.seed)
    untrimmed = untrimmed_pct(currents)
    steps = steps_lsb(currents)
    one_code, one_reached = trimmed_pct(currents, ONE_CODE)
    two_codes, two_reached = trimmed_pct(currents, TWO_CODES)

    print(f"# {arguments.parts} parts, seed {arguments.seed}, law {NOMINAL_LAW.iq0_ma:g} + "
          f"{NOMINAL_LAW.lsb_ma:g} * code mA, gain spread {100 * gain_spread():.2f} %, "
          f"DAC unit spread {100 * UNIT_SPREAD:.2f} %")
    low, high = batch_extremes(untrimmed)
    print(f"# untrimmed at code {START_CODE}, 20-part batches span {low:.2f} to {high:.2f} % "
          f"(run {RUN_UNTRIMMED_PCT[0]:.2f} to {RUN_UNTRIMMED_PCT[1]:.2f})")
    smallest, _ = batch_extremes(steps.min(axis=1))
    _, largest = batch_extremes(steps.max(axis=1))
    print(f"# DAC steps, 20-part batches span {smallest:.3f} to {largest:.3f} LSB "
          f"(run {RUN_STEP_LSB[0]:.2f} to {RUN_STEP_LSB[1]:.2f})")
    print(f"# trimmed from a reading at code {ONE_CODE[0]}, and from codes "
          f"{TWO_CODES[0]} and {TWO_CODES[1]} with a fitted line")

    print(f"parts = {arguments.parts}")
    print(f"seed = {arguments.seed}")
    print(f"untrimmed_within_10pct = {within(untrimmed, 10):.4f}")
    print(f"untrimmed_within_5pct = {within(untrimmed, 5):.4f}")
    print(f"trim_within_10pct = {within(one_code, 10):.4f}")
    print(f"trim_within_5pct = {within(one_code, 5):.4f}")
    print(f"trim_worst_pct = {np.max(np.abs(one_code)):.2f}")
    print(f"trim_out_of_reach = {int(np.sum(~one_reached))}")
    print(f"trim_two_codes_within_10pct = {within(two_codes, 10):.4f}")
    print(f"trim_two_codes_within_5pct = {within(two_codes, 5):.4f}")
    print(f"trim_two_codes_worst_pct = {np.max(np.abs(two_codes)):.2f}")
    print(f"trim_two_codes_out_of_reach = {int(np.sum(~two_reached))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
