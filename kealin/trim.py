import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .model import CODES, IQ_GOAL_MA, NOMINAL_LAW, CurrentLaw, ModelError, valid_code

CODE_COLUMN = "code"
CURRENT_COLUMN = "vdd_out_ma"

DESCRIPTION = f"""\
Chooses the trim code to burn from the output-stage quiescent current Iq,
read at vdd_out at 27 C and 3.3 V at one or more codes.

Readings come from a file, from --measure, or from both together, and each
code may be read once only. The file starts with a header line naming its
columns, and its fields are split by commas, by whitespace or by both. The
columns {CODE_COLUMN} (an integer from 0 to 15) and {CURRENT_COLUMN} (mA) are read.
Any other column, such as vdd_ma, is never used, because vdd feeds the
pre-amplifier and the bias cell and not the output stage. Blank lines and
lines starting with # are skipped.

    code,vdd_out_ma,vdd_ma
    8,6.912,22.9

With one reading, the part's law is the nominal law,
Iq = {NOMINAL_LAW.iq0_ma:g} + {NOMINAL_LAW.lsb_ma:g} * code mA, scaled by the part's own gain. With two
or more, a straight line is fitted to them. The code whose predicted Iq lies
nearest {IQ_GOAL_MA:.1f} mA is printed in decimal and as its bits trim3 to trim0, with
the expected Iq and its error against {IQ_GOAL_MA:.1f} mA. When {IQ_GOAL_MA:.1f} mA lies outside
the part's range from code 0 to code 15, the nearer end is printed with
in_reach = no and a line that says so.

The exit status is 0 for a code, in reach or not, 1 for a bad reading or file
and 2 for bad usage.
"""


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    code: int
    iq_ma: float  # predicted at the code
    law: CurrentLaw
    in_reach: bool

    @property
    def bits(self):
        return format(self.code, "04b")

    @property
    def error_pct(self):
        return 100 * (self.iq_ma / IQ_GOAL_MA - 1)


# READINGS

def parse_code(text, where):
    if not re.fullmatch(r"[+-]?\d+", text.strip()):
        raise TrimError(f"{where}: code {text!r} is not an integer")
    code = int(text)
    if code not in CODES:
        raise TrimError(f"{where}: code {code} lies outside 0 to 15")
    return code


def parse_current(text, where):
    try:
        current = float(text)
    except ValueError:
        raise TrimError(f"{where}: current {text!r} is not a number") from None
    if not math.isfinite(current):
        raise TrimError(f"{where}: current {text!r} is not finite")
    if current <= 0:
        raise TrimError(f"{where}: current {text!r} mA is not positive")
    return current


def read_file(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None

    readings = []
    header = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.replace(",", " ").split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path} line {number}"

        if header is None:
            header = fields
            repeated = sorted({name for name in header if header.count(name) > 1})
            if repeated:
                raise TrimError(f"{where}: column {repeated[0]} is named twice")
            missing = [name for name in (CODE_COLUMN, CURRENT_COLUMN) if name not in header]
            if missing:
                raise TrimError(f"{where}: no column {' or '.join(missing)} in the header {' '.join(header)}")
            continue

        if len(fields) != len(header):
            raise TrimError(f"{where}: {len(fields)} fields under {len(header)} columns")
        code = parse_code(fields[header.index(CODE_COLUMN)], where)
        current = parse_current(fields[header.index(CURRENT_COLUMN)], where)
        readings.append((code, current, where))

    if header is None:
        raise TrimError(f"{path}: empty, no header and no readings")
    if not readings:
        raise TrimError(f"{path}: a header and no readings")
    return readings


def parse_measure(text):
    where = f"--measure {text}"
    code, equals, current = text.partition("=")
    if not equals:
        raise TrimError(f"{where}: expected CODE=MA, for example 8=6.9")
    return parse_code(code, where), parse_current(current, where), where


def gather(readings):
    """Readings as (code, mA, where) into a dictionary of mA by code."""
    currents = {}
    places = {}
    for code, current, where in readings:
        if code in currents:
            raise TrimError(f"{where}: code {code} is read again, first at {places[code]}")
        currents[code] = current
        places[code] = where
    if not currents:
        raise TrimError("no readings, give a file or --measure CODE=MA")
    return currents


# CODE CHOICE

def part_law(currents):
    """The part's current law from its Iq in mA by code."""
    if not currents:
        raise TrimError("no readings")
    for code, current in currents.items():
        try:
            valid_code(code)
        except ModelError as error:
            raise TrimError(str(error)) from None
        if not (math.isfinite(current) and current > 0):
            raise TrimError(f"current {current!r} mA at code {code} is not a positive number")

    if len(currents) == 1:
        (code, current), = currents.items()
        gain = current / NOMINAL_LAW.iq(code)
        return CurrentLaw(NOMINAL_LAW.iq0_ma * gain, NOMINAL_LAW.lsb_ma * gain)

    codes = sorted(currents)
    try:
        return CurrentLaw.fit(codes, [currents[code] for code in codes])
    except ModelError as error:
        readings = ", ".join(f"{currents[code]:g} mA at {code}" for code in codes)
        raise TrimError(f"no straight line through {readings} fits the DAC ({error})") from None


def choose(law):
    predicted = {code: law.iq(code) for code in CODES}
    code = min(CODES, key=lambda code: abs(predicted[code] - IQ_GOAL_MA))
    in_reach = predicted[CODES[0]] <= IQ_GOAL_MA <= predicted[CODES[-1]]
    return Trim(code, predicted[code], law, in_reach)


# COMMAND

def report(trim, currents):
    law = trim.law
    if len(currents) == 1:
        (code, _), = currents.items()
        print(f"# one reading at code {code}, the nominal law scaled by {law.lsb_ma / NOMINAL_LAW.lsb_ma:.4f}")
    else:
        print(f"# {len(currents)} readings at codes {', '.join(str(code) for code in sorted(currents))}, "
              f"fitted line")
    print(f"# part law Iq = {law.iq0_ma:.4f} + {law.lsb_ma:.4f} * code mA")

    print(f"trim_code = {trim.code}")
    print(f"trim3_to_trim0 = {trim.bits}")
    print(f"iq_expected_ma = {trim.iq_ma:.4f}")
    print(f"iq_error_pct = {trim.error_pct:.2f}")
    print(f"in_reach = {'yes' if trim.in_reach else 'no'}")

    if not trim.in_reach:
        low, high = law.iq(CODES[0]), law.iq(CODES[-1])
        side = "above" if IQ_GOAL_MA > high else "below"
        print(f"OUT OF REACH: the target of {IQ_GOAL_MA:.1f} mA lies {side} this part's range of "
              f"{low:.3f} to {high:.3f} mA. Code {trim.code} is the nearest end and leaves Iq "
              f"{abs(trim.error_pct):.2f} % {'low' if trim.error_pct < 0 else 'high'}.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kealin.trim", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", nargs="?", help=f"readings with columns {CODE_COLUMN} and {CURRENT_COLUMN}")
    parser.add_argument("--measure", action="append", default=[], metavar="CODE=MA",
                        help="one reading, Iq in mA at vdd_out at a code, can be repeated")
    arguments = parser.parse_args(argv)

    try:
        readings = read_file(arguments.file) if arguments.file is not None else []
        readings += [parse_measure(text) for text in arguments.measure]
        currents = gather(readings)
        trim = choose(part_law(currents))
    except TrimError as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    report(trim, currents)
    return 0


if __name__ == "__main__":
    sys.exit(main())
