import json
import math

import numpy as np
import pytest
from benches import model_check
from kealin import model
from kealin.model import CornerModel, ModelError, Polynomial


def db(value):
    return 20 * math.log10(abs(value))


def bessel_j(order, z):
    return sum((-1) ** m / (math.factorial(m) * math.factorial(m + order)) * (z / 2) ** (2 * m + order)
               for m in range(40))


# TWO-TONE IM3

def test_cubic_and_quintic_give_the_analytic_products():
    # tone: c1 A + 3 c3 A^3 + 10 c5 A^5, product: c3 A^3 + 5 c5 A^5
    c1, c3, c5 = 10.0, -3.0 + 0.8j, 2.5 - 1.0j
    stage = Polynomial((c1, c3, c5), 1.0)
    for amplitude in (0.05, 0.1, 0.2):
        tone = c1 * amplitude + 3 * c3 * amplitude ** 3 + 10 * c5 * amplitude ** 5
        product = c3 * amplitude ** 3 + 5 * c5 * amplitude ** 5
        for tones in (((-5e6, amplitude), (5e6, amplitude)), ((5e6, amplitude), (-5e6, amplitude))):
            result = model.two_tone(stage, tones)
            assert result.lower_dbc == pytest.approx(db(product / tone), abs=0.1)
            assert result.upper_dbc == pytest.approx(db(product / tone), abs=0.1)
            assert result.lower_tone_dbm == pytest.approx(model.dbm(tone), abs=0.01)


def test_unequal_tones_give_the_worse_side_in_both_orders():
    # With A1 > A2 the upper tone compresses more, so the upper side is worse.
    c1, c3 = 10.0, -20.0
    first, second = 0.12, 0.06
    lower_tone = first * (c1 + c3 * (first ** 2 + 2 * second ** 2))
    upper_tone = second * (c1 + c3 * (second ** 2 + 2 * first ** 2))
    lower_dbc = db(c3 * first ** 2 * second / lower_tone)
    upper_dbc = db(c3 * first * second ** 2 / upper_tone)
    assert upper_dbc > lower_dbc + 0.15
    stage = Polynomial((c1, c3), 1.0)
    for tones in (((-5e6, first), (5e6, second)), ((5e6, second), (-5e6, first))):
        result = model.two_tone(stage, tones)
        assert result.lower_dbc == pytest.approx(lower_dbc, abs=0.01)
        assert result.upper_dbc == pytest.approx(upper_dbc, abs=0.01)
        assert result.im3_dbc == pytest.approx(upper_dbc, abs=0.01)

    # the mirror image: the lower side is worse
    result = model.two_tone(stage, ((-5e6, second), (5e6, first)))
    assert result.im3_dbc == pytest.approx(result.lower_dbc)
    assert result.lower_dbc == pytest.approx(upper_dbc, abs=0.01)


def test_total_output_and_the_drive_search():
    stage = Polynomial((10.0, -3.0), 1.0)
    tone = model.tone_for_output(stage, 6.0)
    assert model.equal_tones(stage, tone).total_dbm == pytest.approx(6.0, abs=1e-6)
    # two equal tones: total is 3 dB above each
    result = model.equal_tones(stage, 0.01)
    assert result.total_dbm == pytest.approx(result.lower_tone_dbm + 10 * math.log10(2), abs=1e-9)
    with pytest.raises(ModelError, match="beyond the fit range"):
        model.tone_for_output(Polynomial((10.0,), 0.01), 20.0)


def test_drive_past_the_fit_range_fails():
    with pytest.raises(ModelError, match="above the fit range"):
        model.equal_tones(Polynomial((10.0,), 0.1), 0.06)


# AM-PM

def test_am_pm_of_a_known_polynomial():
    stage = Polynomial((2.0, 0.4j), 1.0)
    for level_dbm in (-10.0, 0.0, 5.0):
        amplitude = model.volts(level_dbm)
        assert stage.am_pm_deg(level_dbm) == pytest.approx(math.degrees(math.atan(0.2 * amplitude ** 2)), abs=1e-9)
    assert Polynomial((2.0, -0.4j), 1.0).am_pm_deg(0.0) < 0


def test_pure_am_pm_gives_the_bessel_products_and_no_asymmetry():
    # y = x exp(j b |x|^2) with two tones of amplitude A: the envelope phase
    # swings by z = 2 b A^2 about its mean, so IM3 against the tone is
    # sqrt(J1^2 + J2^2) / sqrt(J0^2 + J1^2) on both sides.
    b, amplitude = 2.0, 0.4
    terms = tuple((1j * b) ** k / math.factorial(k) for k in range(30))
    stage = Polynomial(terms, 1.0)
    z = 2 * b * amplitude ** 2
    expected = 10 * math.log10((bessel_j(1, z) ** 2 + bessel_j(2, z) ** 2) / (bessel_j(0, z) ** 2 + bessel_j(1, z) ** 2))
    result = model.equal_tones(stage, amplitude)
    assert result.lower_dbc == pytest.approx(expected, abs=0.01)
    assert result.upper_dbc == pytest.approx(result.lower_dbc, abs=1e-9)
    # no AM-AM: the tones keep their power
    assert result.lower_tone_dbm + 0 == pytest.approx(
        model.dbm(amplitude * math.hypot(bessel_j(0, z), bessel_j(1, z))), abs=0.01)


def test_third_order_am_pm_with_unequal_tones_gives_the_expected_asymmetry():
    # y = c1 x + j b |x|^2 x: the products are j b A1^2 A2 and j b A1 A2^2,
    # so the lower product stands 20 log(A1 / A2) above the upper one.
    c1, b = 10.0, 8.0
    first, second = 0.1, 0.05
    stage = Polynomial((c1, 1j * b), 1.0)
    for tones in (((-5e6, first), (5e6, second)), ((5e6, second), (-5e6, first))):
        result = model.two_tone(stage, tones)
        lower_product = result.lower_tone_dbm + result.lower_dbc
        upper_product = result.upper_tone_dbm + result.upper_dbc
        assert lower_product - upper_product == pytest.approx(db(first / second), abs=0.01)
        assert lower_product == pytest.approx(model.dbm(b * first ** 2 * second), abs=0.01)


# ACLR

def test_linear_model_aclr_is_limited_only_by_the_filter_and_record():
    result = model.aclr(Polynomial((10.0,), 1.0))
    assert result.output_dbm == pytest.approx(6.0, abs=1e-6)
    assert result.aclr5_dbc < -150
    assert result.aclr10_dbc < -150


def test_aclr_rises_6_db_when_the_cubic_doubles():
    small = model.aclr(Polynomial((10.0, -2.0), 1.0), output_dbm=10.0)
    double = model.aclr(Polynomial((10.0, -4.0), 1.0), output_dbm=10.0)
    assert -80 < small.aclr5_dbc < -30
    assert double.aclr5_dbc - small.aclr5_dbc == pytest.approx(6.02, abs=0.3)


def test_aclr_holds_to_0p2_db_when_the_seed_changes():
    stage = Polynomial((10.0, -2.0 + 0.5j, 1.0), 1.0)
    results = [model.aclr(stage, output_dbm=8.0, seed=seed) for seed in (1, 2, 3)]
    for name in ("aclr5_dbc", "aclr10_dbc"):
        values = [getattr(result, name) for result in results]
        assert max(values) - min(values) < 0.2


def test_aclr_past_the_fit_range_fails():
    with pytest.raises(ModelError, match="beyond the fit range"):
        model.aclr(Polynomial((10.0,), 0.01))


# FIT

def synthetic_record(stage, emf, delay=0.0, drift=0.0, phase=0.7):
    time = 100e-9 + np.arange(20000) * 10e-12
    offset = 2 * np.pi * 5e6
    centre = 2 * np.pi * model.CENTRE
    source = emf * (np.sin((centre - offset) * time) + np.sin((centre + offset) * time))

    def input_envelope(at):
        return -0.5j * emf * (np.exp(-1j * offset * at) + np.exp(1j * offset * at))

    gain = 1 + drift * (time - time[0]) / (time[-1] - time[0])
    output = np.real(gain * np.exp(1j * phase) * stage(input_envelope(time - delay)) * np.exp(1j * centre * time))
    return time, source, output


def test_fit_recovers_a_known_stage_and_its_delay():
    stage = Polynomial((9.0 + 2.0j, -4.0 + 1.0j, 3.0 - 2.0j), 1.0)
    time, source, output = synthetic_record(stage, 0.1, delay=0.45e-9, phase=0.0)
    extraction = model.extract(time, source, output, order=5)
    assert extraction.delay_s == pytest.approx(0.45e-9, abs=1e-13)
    assert np.allclose(extraction.stage.coefficients, stage.coefficients, rtol=1e-5, atol=1e-5)
    assert extraction.residual_db < -100
    assert extraction.halves_gain_db < 1e-6
    assert extraction.stage.top_input_v == pytest.approx(0.1, rel=1e-4)


def test_fit_of_a_drifting_record_shows_in_its_halves():
    stage = Polynomial((10.0, -3.0), 1.0)
    time, source, output = synthetic_record(stage, 0.1, drift=0.02)
    extraction = model.extract(time, source, output, order=3)
    assert extraction.halves_gain_db > model.HALVES_GAIN_DB


@pytest.mark.parametrize("envelope_in, envelope_out, match", [
    ([1.0, 2.0, float("nan")] * 10, [1.0, 2.0, 3.0] * 10, "non-finite"),
    ([1.0, 2.0] * 10, [1.0, 2.0] * 9, "shape"),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], "samples"),
    ([0.0] * 40, [0.0] * 40, "zero"),
    (["one"] * 40, [1.0] * 40, "not numeric"),
    ([], [], "empty"),
])
def test_bad_fit_data_fails(envelope_in, envelope_out, match):
    with pytest.raises(ModelError, match=match):
        Polynomial.fit(envelope_in, envelope_out, 5)


def test_record_that_is_not_one_beat_fails():
    stage = Polynomial((10.0,), 1.0)
    time, source, output = synthetic_record(stage, 0.1)
    with pytest.raises(ModelError, match="beat"):
        model.extract(time[:15000], source[:15000], output[:15000])
    with pytest.raises(ModelError, match="uniform"):
        model.extract(np.r_[time[:10], time[11:]], np.r_[source[:10], source[11:]], np.r_[output[:10], output[11:]])


# CODES

NOMINAL_SCAN = [3.662 + 0.3962 * code for code in range(16)]


def test_code_choice_at_the_ends_of_the_range():
    assert model.neighbour_codes(0) == (0, 1, 2)
    assert model.neighbour_codes(1) == (0, 1, 2)
    assert model.neighbour_codes(8) == (7, 8, 9)
    assert model.neighbour_codes(14) == (13, 14, 15)
    assert model.neighbour_codes(15) == (13, 14, 15)
    for code in (-1, 16, 1.5, True, "8"):
        with pytest.raises(ModelError):
            model.neighbour_codes(code)


def test_trim_search_walks_to_the_nearer_code():
    assert model.trim_search(NOMINAL_SCAN) == 8  # 6.832 mA is nearer 7.0 than 7.228 mA
    high = [value * 1.2 for value in NOMINAL_SCAN]
    assert model.trim_search(high) == 5  # 7.030 mA
    assert model.trim_search([value + 10 for value in NOMINAL_SCAN]) == 0
    assert model.trim_search([value - 3 for value in NOMINAL_SCAN]) == 15
    with pytest.raises(ModelError, match="16 codes"):
        model.trim_search(NOMINAL_SCAN[:15])


def corner_model(code, scale=1.0):
    stages = {fitted: Polynomial((10.0 + fitted, -3.0 - 0.1 * fitted), 0.5) for fitted in model.neighbour_codes(code)}
    scan = [value * scale for value in NOMINAL_SCAN]
    return CornerModel("tt", code, stages, tuple(scan), tuple(scan), -152.0)


@pytest.mark.parametrize("code", [0, 15])
def test_models_at_the_end_codes_take_the_three_nearest(code):
    built = corner_model(code)
    assert sorted(built.stages) == list(model.neighbour_codes(code))
    assert built.stage is built.stages[code]
    # the polynomial at the Iq of a fitted code is that code's own
    at_code = built.at_iq(built.iq_corner_ma[code])
    assert np.allclose(at_code.coefficients, built.stages[code].coefficients)
    with pytest.raises(ModelError, match="need"):
        CornerModel("tt", code, {code: built.stage}, built.iq_corner_ma, built.iq_trim_ma, -152.0)


def test_interpolation_between_codes_is_quadratic_in_iq():
    built = corner_model(8)
    iq = (built.iq_corner_ma[8] + built.iq_corner_ma[9]) / 2
    # coefficients linear in code, and code linear in Iq, so the midpoint is exact
    assert built.at_iq(iq).coefficients[0] == pytest.approx(18.5)
    spread = built.im3_spread([-2.0, 0.0, 2.0])
    assert spread[0] != pytest.approx(spread[2])


def test_model_round_trips_through_json(tmp_path):
    built = corner_model(8)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(built.to_json()))
    loaded = model.load(path)
    assert loaded == built


@pytest.mark.parametrize("edit, match", [
    (lambda data: data.pop("stages"), "stages"),
    (lambda data: data["stages"]["8"]["real"].__setitem__(0, float("nan")), "non-finite"),
    (lambda data: data["stages"]["8"]["real"].__setitem__(0, "ten"), "model data"),
    (lambda data: data["stages"]["8"]["imag"].pop(), "model data"),
    (lambda data: data["iq_corner_ma"].pop(), "16 positive"),
    (lambda data: data.__setitem__("trim_code", 16), "0 to 15"),
])
def test_garbled_model_data_fails(tmp_path, edit, match):
    data = corner_model(8).to_json()
    edit(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=match):
        model.load(path)


def test_missing_or_unreadable_model_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model.load(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text("{ not json")
    with pytest.raises(ModelError, match="not JSON"):
        model.load(tmp_path / "broken.json")


# OWN CHECK OF THE PLANTED FAULT

def checked(tmp_path, corner, cubic):
    built = corner_model(8)
    stages = {code: Polynomial((10.0, cubic), 0.5) for code in built.stages}
    data = CornerModel(corner, 8, stages, built.iq_corner_ma, built.iq_trim_ma, -152.0).to_json()
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    return model_check.main(path)


def test_model_check_holds_im3_at_6_dbm(tmp_path):
    # y = 10 x - c |x|^2 x: IM3 against the tone is c A^2 / (10 - 3 c A^2),
    # and 6 dBm total output puts A near 45 mV, so c = 30 gives about -44 dBc
    # and c = 150 about -27 dBc
    assert checked(tmp_path, "tt", -30.0) == 0
    assert checked(tmp_path, "tt", -150.0) == 1
    with pytest.raises(ModelError, match="made at tt"):
        checked(tmp_path, "ss_hot", -30.0)
    with pytest.raises(ModelError, match="no such file"):
        model_check.main(tmp_path / "absent.json")
