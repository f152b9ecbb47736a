# ---------------------------------------------------------------------------
# test_ripple.py    whole conversions with supply ripple
# ---------------------------------------------------------------------------

import pytest

from tabard import ripple

# ---------------------------------------------------------------------------
# Phase and decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("freq, phase", [(0.3e6, 0.0), (1e6, 90.0), (2e6, 270.0), (1e6, 180.0)])
def test_phase_lands_on_the_start_edge(freq, phase):
    at_start = ripple.source_phase(freq, phase) + 360.0 * freq * ripple.start_time()
    assert (at_start - phase + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=1e-6)


def test_start_edge_of_the_bench():
    # t_en 100 ns, wake 2 us, then two and a half periods of 8 MHz
    assert ripple.start_time(8e6) == pytest.approx(2.4125e-6)
    assert ripple.start_time(12e6) == pytest.approx(2.3083333e-6)


def test_rippled_circuit_puts_the_sine_on_both_supplies():
    text = ripple.rippled_circuit(1e6, 90.0)
    assert text.count("SIN({vdd} 0.02 1e+06 0 0 ") == 2
    assert "Vdda_src vdda_src 0     {vdd}\n" not in text
    assert ripple.rippled_circuit(0.0, 0.0) == (ripple.ROOT / "bench" / "whole_circuit.spice").read_text()


def test_rippled_circuit_fails_without_the_supply_line(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "whole_circuit.spice").write_text("Vdda_src vdda_src 0 {vdd}\n")
    monkeypatch.setattr(ripple, "ROOT", tmp_path)
    with pytest.raises(ripple.RippleError, match="no longer holds"):
        ripple.rippled_circuit(1e6, 0.0)


# ---------------------------------------------------------------------------
# Prediction and report
# ---------------------------------------------------------------------------

def test_interpolation_is_linear_in_log_frequency():
    points = [(1e5, 0.1), (1e6, 0.2), (1e7, 0.6)]
    assert ripple.interpolate(points, 1e5) == pytest.approx(0.1)
    assert ripple.interpolate(points, 10 ** 5.5) == pytest.approx(0.15)
    assert ripple.interpolate(points, 10 ** 6.5) == pytest.approx(0.4)
    with pytest.raises(ripple.RippleError, match="outside"):
        ripple.interpolate(points, 2e7)


def codes(still, shifts):
    figures = {"code_still": still}
    for f in ripple.FREQUENCIES:
        for p, shift in zip(ripple.PHASES, shifts):
            figures[f"code_{f / 1e3:g}k_{p:g}"] = still + shift
    return figures


@pytest.mark.parametrize("shifts, worst", [((1, -3, 2, 0), 3), ((-1, 3, -2, 0), 3), ((0, 0, 0, 4), 4)])
def test_worst_shift_is_the_largest_magnitude(shifts, worst):
    points = [(1e5, 0.05), (1e7, 0.05)]
    lines = ripple.corner_lines("tt", "room", codes(381, shifts), points, 1.8)
    worst_lines = [line for line in lines if "| worst |" in line]
    assert len(worst_lines) == len(ripple.FREQUENCIES)
    for line in worst_lines:
        cells = [cell.strip() for cell in line.split("|")]
        assert float(cells[5]) == worst
        # 0.05 V/V of 20 mV is 1 mV, 0.569 LSB at 1.8 V
        assert float(cells[6]) == pytest.approx(0.57, abs=0.005)
