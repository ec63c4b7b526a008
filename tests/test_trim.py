import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kealin import population
from kealin.model import NOMINAL_LAW, CurrentLaw
from kealin.trim import TrimError, choose, part_law

ROOT = Path(__file__).resolve().parents[1]
IQ0_MA = 3.662
LSB_MA = 0.3962
PRE_AMPLIFIER_MA = 22.9  # vdd at tt, pre-amplifier and bias cell


def run(*arguments, module="kealin.trim"):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line and line[0] != "#"]
    return {name: value for name, value in lines}


def write_readings(path, rows, header="code vdd_out_ma vdd_ma"):
    path.write_text(header + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


def nominal(code, gain=1.0):
    return gain * (IQ0_MA + LSB_MA * code)


# KNOWN ANSWERS

def test_nominal_law_is_the_one_worked_here():
    assert NOMINAL_LAW == CurrentLaw(IQ0_MA, LSB_MA)


# (7.0 - 3.662) / 0.3962 = 8.43, so 8 (6.8316 mA, 0.168 low) beats 9 (7.2278 mA, 0.228 high)
# 10% high: 4.0282 + 0.43582 code, 6.82, so 7 (7.0789) beats 6 (6.6431)
# 10% low: 3.2958 + 0.35658 code, 10.39, so 10 (6.8616) beats 11 (7.2182)
# 20% high: 4.3944 + 0.47544 code, 5.48, so 5 (6.7716, 0.228 low) beats 6 (7.2470, 0.247 high)
# 20% low: 2.9296 + 0.31696 code, 12.84, so 13 (7.0501) beats 12 (6.7331)
@pytest.mark.parametrize("gain, code, iq_ma", [
    (1.0, 8, 6.8316),
    (1.1, 7, 7.07894),
    (0.9, 10, 6.86160),
    (1.2, 5, 6.77160),
    (0.8, 13, 7.05008),
])
def test_one_reading_at_code_8(gain, code, iq_ma):
    result = figures(run("--measure", f"8={nominal(8, gain)!r}"))
    assert int(result["trim_code"]) == code
    assert float(result["iq_expected_ma"]) == pytest.approx(iq_ma, abs=1e-4)
    assert float(result["iq_error_pct"]) == pytest.approx(100 * (iq_ma / 7.0 - 1), abs=0.006)
    assert result["in_reach"] == "yes"


@pytest.mark.parametrize("reading_code", [0, 4, 12, 15])
def test_one_reading_at_another_code_scales_the_same_law(reading_code):
    trim = choose(part_law({reading_code: nominal(reading_code, 1.1)}))
    assert trim.code == 7
    assert trim.iq_ma == pytest.approx(7.07894, abs=1e-5)


@pytest.mark.parametrize("code, bits", [(7, "0111"), (10, "1010"), (13, "1101"), (0, "0000"), (15, "1111")])
def test_bits_run_from_trim3_to_trim0(code, bits):
    # a line of 0.4 mA a code through 7.0 mA at the code
    other = 15 if code == 0 else 0
    result = figures(run("--measure", f"{code}=7.0", "--measure", f"{other}={7.0 + 0.4 * (other - code):.4f}"))
    assert int(result["trim_code"]) == code
    assert result["trim3_to_trim0"] == bits


def test_two_readings_fit_the_part_line(tmp_path):
    # 3.0 + 0.5 code puts 7.0 mA on code 8. The same reading at code 4 alone
    # scales the nominal law by 5.0 / 5.2468, 3.4898 + 0.37756 code, which
    # gives 9.30 and code 9 (6.8879 mA).
    both = figures(run(write_readings(tmp_path / "both.txt", [(4, 5.0, PRE_AMPLIFIER_MA), (12, 9.0, PRE_AMPLIFIER_MA)])))
    assert int(both["trim_code"]) == 8
    assert float(both["iq_expected_ma"]) == pytest.approx(7.0, abs=1e-4)

    alone = figures(run("--measure", "4=5.0"))
    assert int(alone["trim_code"]) == 9
    assert float(alone["iq_expected_ma"]) == pytest.approx(6.8879, abs=1e-4)


def test_three_readings_are_fitted_by_least_squares():
    # slope (9.0 - 5.0) / 8 = 0.5, mean 7.0333 at code 8, so 3.0333 + 0.5 code and code 8
    trim = choose(part_law({4: 5.0, 8: 7.1, 12: 9.0}))
    assert trim.code == 8
    assert trim.iq_ma == pytest.approx(7.0333, abs=1e-4)
    assert trim.law.lsb_ma == pytest.approx(0.5)


def test_reading_order_and_source_do_not_matter(tmp_path):
    rows = [(4, 5.0, PRE_AMPLIFIER_MA), (12, 9.0, PRE_AMPLIFIER_MA), (8, 7.1, PRE_AMPLIFIER_MA)]
    forward = run(write_readings(tmp_path / "forward.txt", rows))
    backward = run(write_readings(tmp_path / "backward.txt", rows[::-1]))
    split = run(write_readings(tmp_path / "split.txt", rows[:1]), "--measure", "12=9.0", "--measure", "8=7.1")
    commas = tmp_path / "commas.csv"
    commas.write_text("code,vdd_out_ma,vdd_ma\n" + "".join(f"{code},{current},{vdd}\n" for code, current, vdd in rows))
    commas = run(commas)
    assert figures(forward)["trim_code"] == "8"
    assert forward.stdout == backward.stdout == split.stdout == commas.stdout


def test_columns_are_found_by_name(tmp_path):
    path = tmp_path / "columns.txt"
    path.write_text("# readings at 27 C and 3.3 V\n\nvdd_ma, vdd_out_ma, code\n22.9, 7.0789, 7\n")
    result = figures(run(path))
    assert result["trim_code"] == "7"


# RANGE ENDS

@pytest.mark.parametrize("gain, code, iq_ma, side", [
    (2.2, 0, 8.05640, "below"),  # 2.2 * 3.662 at code 0, above 7.0 mA
    (0.6, 15, 5.76300, "above"),  # 0.6 * 9.605 at code 15
])
def test_out_of_reach_picks_the_end(gain, code, iq_ma, side):
    result = run("--measure", f"8={nominal(8, gain)!r}")
    values = figures(result)
    assert int(values["trim_code"]) == code
    assert values["in_reach"] == "no"
    assert float(values["iq_expected_ma"]) == pytest.approx(iq_ma, abs=1e-4)
    assert float(values["iq_error_pct"]) == pytest.approx(100 * (iq_ma / 7.0 - 1), abs=0.006)
    assert "OUT OF REACH" in result.stdout
    assert f"lies {side} this part's range" in result.stdout


@pytest.mark.parametrize("end, edge_ma, code, in_reach", [
    (15, 6.99, 15, False),
    (15, 7.01, 15, True),
    (0, 7.01, 0, False),
    (0, 6.99, 0, True),
])
def test_reach_ends_at_the_end_codes(end, edge_ma, code, in_reach):
    gain = edge_ma / nominal(end)
    trim = choose(part_law({8: nominal(8, gain)}))
    assert trim.code == code
    assert trim.in_reach is in_reach
    assert trim.iq_ma == pytest.approx(edge_ma)


def test_out_of_reach_from_two_readings():
    result = run("--measure", "0=2.0", "--measure", "15=5.0")
    assert figures(result)["trim_code"] == "15"
    assert "OUT OF REACH" in result.stdout and "leaves Iq 28.57 % low" in result.stdout


def test_in_reach_says_nothing_of_reach():
    assert "OUT OF REACH" not in run("--measure", "8=6.8316").stdout


# PRE-AMPLIFIER CURRENT

# Design review, S2. With one supply pin, production would see only the
# total, and a pre-amplifier 3 mA high would be trimmed into the output
# stage. vdd_out feeds the output stage alone, so the vdd column must not
# move the code. One reading 3 mA high at code 8 scales the law by
# 9.8316 / 6.8316 = 1.4391 and gives (7.0 / 1.4391 - 3.662) / 0.3962 = 3.03,
# code 3, where the part draws 4.8506 mA, 30.7% low. Three readings 3 mA high
# fit 6.662 + 0.3962 code and give 0.85, code 1, 4.0582 mA, 42.0% low.
@pytest.mark.parametrize("codes, moved_code", [((8,), 3), ((4, 8, 12), 1)])
def test_pre_amplifier_current_leaves_the_code(tmp_path, codes, moved_code):
    rows = [(code, round(nominal(code), 6), PRE_AMPLIFIER_MA) for code in codes]
    base = run(write_readings(tmp_path / "nominal.txt", rows))
    high = run(write_readings(tmp_path / "vdd_high.txt", [(code, iq, vdd + 3.0) for code, iq, vdd in rows]))
    assert figures(base)["trim_code"] == "8"
    assert high.stdout == base.stdout

    one_pin = figures(run(write_readings(tmp_path / "one_pin.txt", [(code, iq + 3.0, vdd) for code, iq, vdd in rows])))
    assert int(one_pin["trim_code"]) == moved_code
    low_pct = 100 * (1 - nominal(moved_code) / 7.0)
    assert low_pct == pytest.approx({3: 30.7, 1: 42.0}[moved_code], abs=0.05)


# BAD INPUT

GOOD_ROW = "8 6.8316 22.9\n"


@pytest.mark.parametrize("text, message", [
    ("code vdd_out_ma vdd_ma\n8 -6.8 22.9\n", "is not positive"),
    ("code vdd_out_ma vdd_ma\n8 0 22.9\n", "is not positive"),
    ("code vdd_out_ma vdd_ma\n8 0.0 22.9\n", "is not positive"),
    ("code vdd_out_ma vdd_ma\n8 nan 22.9\n", "is not finite"),
    ("code vdd_out_ma vdd_ma\n8 inf 22.9\n", "is not finite"),
    ("code vdd_out_ma vdd_ma\n8 -inf 22.9\n", "is not finite"),
    ("code vdd_out_ma vdd_ma\n8 6.8mA 22.9\n", "is not a number"),
    ("code vdd_out_ma vdd_ma\n16 6.8 22.9\n", "code 16 lies outside 0 to 15"),
    ("code vdd_out_ma vdd_ma\n-1 6.8 22.9\n", "code -1 lies outside 0 to 15"),
    ("code vdd_out_ma vdd_ma\n8.5 6.8 22.9\n", "is not an integer"),
    ("code vdd_out_ma vdd_ma\n8.0 6.8 22.9\n", "is not an integer"),
    ("code vdd_out_ma vdd_ma\neight 6.8 22.9\n", "is not an integer"),
    ("code vdd_out_ma vdd_ma\n" + GOOD_ROW + "8 6.9 22.9\n", "code 8 is read again"),
    ("code vdd_ma\n8 22.9\n", "no column vdd_out_ma"),
    ("vdd_out_ma vdd_ma\n6.8 22.9\n", "no column code"),
    ("vdd_out_ma,vdd_ma\n6.8,22.9\n", "no column code"),
    ("code vdd_out_ma code\n8 6.8 9\n", "column code is named twice"),
    ("code vdd_out_ma vdd_ma\n8 6.8\n", "2 fields under 3 columns"),
    ("", "empty"),
    ("\n# no readings yet\n", "empty"),
    ("code vdd_out_ma vdd_ma\n", "a header and no readings"),
    ("code vdd_out_ma vdd_ma\n4 6.8 22.9\n8 5.2 22.9\n", "no straight line"),
])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "readings.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 1
    assert message in result.stderr
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("measure, message", [
    ("8=-6.8", "is not positive"),
    ("8=0", "is not positive"),
    ("8=nan", "is not finite"),
    ("8=inf", "is not finite"),
    ("8=six", "is not a number"),
    ("8=", "is not a number"),
    ("16=6.8", "code 16 lies outside 0 to 15"),
    ("-1=6.8", "code -1 lies outside 0 to 15"),
    ("7.5=6.8", "is not an integer"),
    ("=6.8", "is not an integer"),
    ("8:6.8", "expected CODE=MA"),
])
def test_bad_measure_fails(measure, message):
    result = run(f"--measure={measure}")
    assert result.returncode == 1
    assert message in result.stderr
    assert "trim_code" not in result.stdout


def test_repeated_code_across_file_and_measure_fails(tmp_path):
    result = run(write_readings(tmp_path / "readings.txt", [(8, 6.8316, 22.9)]), "--measure", "8=6.8316")
    assert result.returncode == 1
    assert "code 8 is read again" in result.stderr


def test_repeated_measure_fails():
    result = run("--measure", "8=6.8", "--measure", "08=6.9")
    assert result.returncode == 1
    assert "code 8 is read again" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode == 1
    assert "none.txt: cannot read" in result.stderr


def test_binary_file_fails(tmp_path):
    path = tmp_path / "readings.bin"
    path.write_bytes(b"\xff\xfe\x00code")
    result = run(path)
    assert result.returncode == 1
    assert "not a text file" in result.stderr


def test_no_readings_fail():
    result = run()
    assert result.returncode == 1
    assert "no readings" in result.stderr


def test_bad_values_fail_in_the_law_as_well():
    for currents in ({}, {8: math.nan}, {8: -1.0}, {16: 7.0}, {8.0: 7.0}, {True: 7.0}):
        with pytest.raises(TrimError):
            part_law(currents)


# POPULATION

@pytest.fixture(scope="module")
def parts():
    currents = population.draw()
    one_code, _ = population.trimmed_pct(currents, population.ONE_CODE)
    two_codes, _ = population.trimmed_pct(currents, population.TWO_CODES)
    return currents, population.untrimmed_pct(currents), one_code, two_codes


def test_run_figures():
    assert population.RUN_UNTRIMMED_PCT == (-12.78, 8.33)
    assert population.RUN_STEP_LSB == (0.87, 1.17)
    assert population.ONE_CODE == (8,)


def test_gain_spread_from_the_run_range():
    # 21.11 / 3.735 = 5.652% of 7.0 mA, less the MSB's share at code 8,
    # 0.3962 * 0.0203 * sqrt(8) / 7.0 = 0.325%, then over 6.8316 / 7.0
    assert population.gain_spread() == pytest.approx(math.sqrt(5.652 ** 2 - 0.325 ** 2) / 100 * 7.0 / 6.8316, rel=1e-3)


@pytest.mark.parametrize("code, bits", [(1, [1, 0, 0, 0]), (8, [0, 0, 0, 1]), (6, [0, 1, 1, 0]), (13, [1, 0, 1, 1])])
def test_bit_table_starts_at_trim0(code, bits):
    assert population.BITS[code].tolist() == bits


def test_steps_in_own_lsb():
    # MSB 1% heavy: range 15.08 LSB, so the 7 to 8 step is 1.08 * 15 / 15.08 and the rest 15 / 15.08
    codes = np.arange(16)
    currents = (IQ0_MA + LSB_MA * (codes + 0.08 * (codes >= 8)))[None, :]
    steps = population.steps_lsb(currents)[0]
    assert steps[7] == pytest.approx(1.08 * 15 / 15.08)
    assert np.delete(steps, 7) == pytest.approx(np.full(14, 15 / 15.08))


def test_population_without_spread_is_the_nominal_part():
    currents = population.draw(40, gain_sigma=0.0, unit_sigma=0.0)
    assert currents == pytest.approx(np.tile(nominal(np.arange(16)), (40, 1)))
    errors, reached = population.trimmed_pct(currents, population.ONE_CODE)
    assert errors == pytest.approx(np.full(40, 100 * (6.8316 / 7.0 - 1)))
    assert reached.all()


def test_seed_fixes_the_population():
    assert np.array_equal(population.draw(50, seed=3), population.draw(50, seed=3))
    assert not np.allclose(population.draw(50, seed=3), population.draw(50, seed=4))


def test_batch_extremes_known_answer():
    values = np.concatenate([np.arange(20.0), np.arange(20.0) + 10, np.arange(20.0) - 10])
    assert population.batch_extremes(values) == (0.0, 19.0)
    with pytest.raises(ValueError):
        population.batch_extremes(np.arange(19.0))


def test_population_reproduces_the_run_spread(parts):
    currents, untrimmed, _, _ = parts
    low, high = population.batch_extremes(untrimmed)
    assert low == pytest.approx(-12.78, abs=1.0)
    assert high == pytest.approx(8.33, abs=1.0)
    assert high - low == pytest.approx(8.33 + 12.78, rel=0.08)
    assert np.mean(untrimmed) == pytest.approx(100 * (6.8316 / 7.0 - 1), abs=0.3)

    steps = population.steps_lsb(currents)
    smallest, _ = population.batch_extremes(steps.min(axis=1))
    _, largest = population.batch_extremes(steps.max(axis=1))
    assert smallest == pytest.approx(0.87, abs=0.04)
    assert largest == pytest.approx(1.17, abs=0.04)
    assert largest - smallest == pytest.approx(1.17 - 0.87, rel=0.08)
    assert np.all(steps > 0)


def test_trim_improves_the_population(parts):
    _, untrimmed, one_code, two_codes = parts
    print(f"untrimmed within 10% {population.within(untrimmed, 10):.4f}, 5% {population.within(untrimmed, 5):.4f}")
    for name, trimmed in (("code 8", one_code), ("codes 0 and 15", two_codes)):
        print(f"trimmed from {name} within 10% {population.within(trimmed, 10):.4f}, "
              f"5% {population.within(trimmed, 5):.4f}, worst {np.max(np.abs(trimmed)):.2f}%")
        assert population.within(trimmed, 5) > population.within(untrimmed, 5)
        assert population.within(trimmed, 10) >= population.within(untrimmed, 10)
        assert population.within(trimmed, 10) >= population.within(trimmed, 5)
        # half an LSB is 2.83% of the target
        assert np.median(np.abs(trimmed)) < 2.83 < np.median(np.abs(untrimmed))

    # the run's own spread leaves a fair share of parts beyond 5% untrimmed
    assert 0.2 < 1 - population.within(untrimmed, 5) < 0.7


def test_population_trim_is_the_command(parts):
    currents, untrimmed, one_code, _ = parts
    for index in (int(np.argmin(untrimmed)), int(np.argmax(untrimmed)), int(np.argsort(untrimmed)[len(untrimmed) // 2])):
        result = figures(run("--measure", f"8={float(currents[index, 8])!r}"))
        code = int(result["trim_code"])
        assert 100 * (currents[index, code] / 7.0 - 1) == pytest.approx(one_code[index])


def test_population_command_prints_the_figures():
    values = figures(run("--parts", 200, "--seed", 5, module="kealin.population"))
    assert values["parts"] == "200" and values["seed"] == "5"
    for name in ("untrimmed_within_10pct", "untrimmed_within_5pct", "trim_within_10pct", "trim_within_5pct",
                 "trim_two_codes_within_10pct", "trim_two_codes_within_5pct"):
        assert 0 <= float(values[name]) <= 1


@pytest.mark.parametrize("arguments", [("--parts", 0), ("--parts", 19), ("--parts", "many"), ("--seed", "x")])
def test_population_command_fails_on_bad_arguments(arguments):
    result = run(*arguments, module="kealin.population")
    assert result.returncode != 0
    assert "error" in result.stderr
