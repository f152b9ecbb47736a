# ---------------------------------------------------------------------------
# test_codemap.py    code map, correction, slope
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from tabard import codemap

CASES = Path(__file__).parent / "cases"


def inverse(code_map, temperature):
    """Code of a map at a temperature, on the rising branch."""
    a0, a1, a2 = code_map.a0 - temperature, code_map.a1, code_map.a2
    return (-a1 + math.sqrt(a1 * a1 - 4 * a2 * a0)) / (2 * a2)


def shifted_case():
    case = json.loads((CASES / "shifted_curved_transfer.json").read_text())
    code27, a1, a2 = case["code27_typical"], case["a1"], case["a2"]
    a0 = 27.0 - a1 * code27 - a2 * code27 * code27
    return codemap.CodeMap(a0, a1, a2, code27), case


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def test_fit_recovers_a_known_quadratic():
    truth = codemap.CodeMap(-100.0, 0.3, 7e-5, 0.0)
    temperatures = [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 50.0, 80.0, 125.0]
    points = [(t, inverse(truth, t)) for t in temperatures]
    fitted = codemap.fit(points)
    assert fitted.a0 == pytest.approx(-100.0, abs=1e-6)
    assert fitted.a1 == pytest.approx(0.3, rel=1e-6)
    assert fitted.a2 == pytest.approx(7e-5, rel=1e-5)
    assert fitted.code27 == pytest.approx(inverse(truth, 27.0))


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(codemap.MapError):
        codemap.fit([(27.0, 390.0), (125.0, 668.0)])
    with pytest.raises(codemap.MapError):
        codemap.fit([(-40.0, 178.0), (27.0, float("nan")), (125.0, 668.0)])
    with pytest.raises(codemap.MapError):
        codemap.fit([(-40.0, 178.0), (30.0, 400.0), (125.0, 668.0)])


def test_save_and_load_round_trip(tmp_path):
    code_map = codemap.CodeMap(-110.0, 0.31, 6.5e-5, 391.0)
    path = tmp_path / "map.json"
    codemap.save(code_map, [(27.0, 391.0)], path, generator="test", run="test")
    assert codemap.load(path) == code_map


def test_load_fails_on_missing_or_garbled_map(tmp_path):
    with pytest.raises(codemap.MapError):
        codemap.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"a0": 1.0, "a1": "x"')
    with pytest.raises(codemap.MapError):
        codemap.load(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text('{"a0": 1.0, "a1": 0.3, "a2": 7e-5}')
    with pytest.raises(codemap.MapError):
        codemap.load(partial)


# ---------------------------------------------------------------------------
# One-point correction
# ---------------------------------------------------------------------------

def test_typical_codes_read_their_own_temperatures():
    code_map, case = shifted_case()
    codes = {t: inverse(code_map, t) for t in case["temperatures"]}
    corrected, raw = codemap.temperature_errors(code_map, codes)
    assert codemap.worst(corrected) == pytest.approx(0.0, abs=1e-9)
    assert codemap.worst(raw) == pytest.approx(0.0, abs=1e-9)


def test_shifted_curved_corner_is_corrected_in_code():
    code_map, case = shifted_case()
    shift = case["shift"]
    typical = {t: inverse(code_map, t) for t in case["temperatures"]}
    corner = {t: code + shift for t, code in typical.items()}

    corrected, raw = codemap.temperature_errors(code_map, corner)
    assert codemap.worst(corrected) == pytest.approx(0.0, abs=1e-9)

    # raw error is the map read at the shifted code
    for t, code in typical.items():
        expected = code_map.a1 * shift + code_map.a2 * (2 * code * shift + shift * shift)
        assert raw[t] == pytest.approx(expected, rel=1e-9)

    # The same correction made in temperature reads the map's slope at another
    # code: off by 2 a2 s (c - c27), 5.8 C at 125 C for this case.
    hot = max(typical)
    in_temperature = (code_map.temperature(corner[hot])
                      - (code_map.temperature(corner[27.0]) - 27.0) - hot)
    expected_wrong = 2 * code_map.a2 * shift * (typical[hot] - typical[27.0])
    assert in_temperature == pytest.approx(expected_wrong, rel=1e-9)
    assert expected_wrong > 3.0
    assert abs(corrected[hot] - in_temperature) == pytest.approx(expected_wrong, rel=1e-9)


def test_correction_sign_follows_the_corner():
    code_map, _ = shifted_case()
    # a corner that reads high at 27 C reads lower after correction
    assert code_map.corrected(500.0, 400.0) < code_map.corrected(500.0, 380.0)
    assert code_map.corrected(500.0, 390.0) == pytest.approx(code_map.temperature(500.0))


def test_errors_need_a_room_temperature_code():
    code_map, _ = shifted_case()
    with pytest.raises(codemap.MapError):
        codemap.temperature_errors(code_map, {-40.0: 178.0, 30.0: 400.0, 125.0: 668.0})
    with pytest.raises(codemap.MapError):
        codemap.temperature_errors(code_map, {-40.0: 178.0, 27.0: None, 125.0: 668.0})


# ---------------------------------------------------------------------------
# Worst and least slope
# ---------------------------------------------------------------------------

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert codemap.worst({"cold": 0.5, "hot": -1.2}) == pytest.approx(1.2)
    assert codemap.worst({"cold": -1.2, "hot": 0.5}) == pytest.approx(1.2)
    assert codemap.worst({"cold": 0.7, "hot": 0.3}) == pytest.approx(0.7)
    assert codemap.worst({"cold": 0.3, "hot": 0.7}) == pytest.approx(0.7)


def test_least_slope_in_either_order():
    hot_flat = {-40.0: 178.0, 27.0: 390.0, 125.0: 668.0}
    assert codemap.least_slope(hot_flat) == pytest.approx(278.0 / 98.0)
    assert codemap.least_slope(dict(reversed(list(hot_flat.items())))) == pytest.approx(278.0 / 98.0)
    cold_flat = {-40.0: 290.0, 27.0: 390.0, 125.0: 668.0}
    assert codemap.least_slope(cold_flat) == pytest.approx(100.0 / 67.0)


def test_falling_codes_give_a_negative_slope():
    assert codemap.least_slope({-40.0: 668.0, 27.0: 390.0, 125.0: 178.0}) < 0


def test_least_slope_needs_three_temperatures():
    with pytest.raises(codemap.MapError):
        codemap.least_slope({27.0: 390.0, 125.0: 668.0})
    with pytest.raises(codemap.MapError):
        codemap.least_slope("178 390 668")


# ---------------------------------------------------------------------------
# Least end slope
# ---------------------------------------------------------------------------

def quadratic(b0, b1, b2, temperatures=(-40.0, 27.0, 125.0)):
    return {t: b0 + b1 * t + b2 * t * t for t in temperatures}


def test_end_slope_takes_the_flatter_end_in_either_order():
    # code = 300 + 3 T - 0.004 T^2: 3.32 LSB/C at -40 C, 2.0 at 125 C
    hot_flat = quadratic(300.0, 3.0, -0.004)
    assert codemap.least_end_slope(hot_flat) == pytest.approx(2.0, rel=1e-12)
    assert codemap.least_end_slope(dict(reversed(list(hot_flat.items())))) == pytest.approx(2.0, rel=1e-12)

    # code = 300 + 3 T + 0.004 T^2: 2.68 LSB/C at -40 C, 4.0 at 125 C
    cold_flat = quadratic(300.0, 3.0, 0.004)
    assert codemap.least_end_slope(cold_flat) == pytest.approx(2.68, rel=1e-12)
    assert codemap.least_end_slope(dict(reversed(list(cold_flat.items())))) == pytest.approx(2.68, rel=1e-12)


def test_end_slope_is_below_the_chord_of_a_bending_curve():
    # the chord from 27 to 125 C reads 2.392 LSB/C where the end reads 2.0
    hot_flat = quadratic(300.0, 3.0, -0.004)
    assert codemap.least_slope(hot_flat) == pytest.approx(2.392, rel=1e-12)
    assert codemap.least_end_slope(hot_flat) < codemap.least_slope(hot_flat) - 0.3


def test_end_slope_of_a_line_is_its_slope():
    assert codemap.least_end_slope(quadratic(180.0, 2.8, 0.0)) == pytest.approx(2.8, rel=1e-12)


def test_end_slope_at_other_temperatures():
    # 27 C is not needed; the ends are -10 and 90 C: 3.08 and 2.28 LSB/C
    codes = quadratic(300.0, 3.0, -0.004, temperatures=(90.0, -10.0, 40.0))
    assert codemap.least_end_slope(codes) == pytest.approx(2.28, rel=1e-12)


def test_falling_codes_give_a_negative_end_slope():
    codes = quadratic(300.0, -3.0, 0.004)
    assert codemap.least_end_slope(codes) == pytest.approx(-3.32, rel=1e-12)


def test_end_slope_needs_three_numeric_codes():
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope({27.0: 390.0, 125.0: 668.0})
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope({-40.0: 178.0, 27.0: 390.0, 80.0: 520.0, 125.0: 668.0})
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope({-40.0: 178.0, 27.0: "x", 125.0: 668.0})
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope({-40.0: 178.0, 27.0: float("nan"), 125.0: 668.0})
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope({-40.0: 178.0, 27.0: 390.0, "27": 668.0})
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope("178 390 668")
    with pytest.raises(codemap.MapError):
        codemap.least_end_slope(None)
