# ---------------------------------------------------------------------------
# test_model.py    model fit and model runs on known networks
# ---------------------------------------------------------------------------

import numpy
import pytest

from tabard import codemap, model
from tabard.sweep import SweepError, agreement

# ---------------------------------------------------------------------------
# Known channel
# ---------------------------------------------------------------------------

KNOWN = {
    "R_HIGH_P27": 20.3e3, "TC1_HIGH_P": 0.36e-3, "TC2_HIGH_P": 0.9e-6,
    "R_GENERIC_P27": 19.6e3, "TC1_GENERIC_P": 0.89e-3, "TC2_GENERIC_P": 0.8e-6,
    "R_GENERIC_N27": 19.4e3, "TC1_GENERIC_N": 0.88e-3, "TC2_GENERIC_N": 0.85e-6,
    "R_HIGH_N27": 20.1e3, "TC1_HIGH_N": 0.35e-3, "TC2_HIGH_N": 0.95e-6,
    "R1_P27": 15.2e3, "R1_N27": 14.8e3, "R2_27": 241e3,
    "R_TAP_TOP27": 79.1e3, "R_TAP_BOTTOM27": 80.6e3, "R_TWIN27": 199.2e3,
    "TC1_GAIN": 0.49e-3, "TC2_GAIN": 1.2e-6,
}
VDD = 1.8
TOP = 0.999


def law(r27, tc1, tc2, temperature):
    dt = temperature - 27.0
    return r27 * (1 + tc1 * dt + tc2 * dt * dt)


def offset(temperature):
    return 0.2e-3 + 2e-6 * (temperature - 27.0)


def solve_front(temperature, probe):
    """Node voltages and probe currents of the front end, by nodal analysis."""
    k = KNOWN
    rhp = law(k["R_HIGH_P27"], k["TC1_HIGH_P"], k["TC2_HIGH_P"], temperature)
    rgp = law(k["R_GENERIC_P27"], k["TC1_GENERIC_P"], k["TC2_GENERIC_P"], temperature)
    rgn = law(k["R_GENERIC_N27"], k["TC1_GENERIC_N"], k["TC2_GENERIC_N"], temperature)
    rhn = law(k["R_HIGH_N27"], k["TC1_HIGH_N"], k["TC2_HIGH_N"], temperature)
    gain = {name: law(k[name], k["TC1_GAIN"], k["TC2_GAIN"], temperature)
            for name in ("R1_P27", "R1_N27", "R2_27", "R_TAP_TOP27", "R_TAP_BOTTOM27",
                         "R_TWIN27")}
    r1p, r1n, r2 = gain["R1_P27"], gain["R1_N27"], gain["R2_27"]
    rtt, rtb, rtw = gain["R_TAP_TOP27"], gain["R_TAP_BOTTOM27"], gain["R_TWIN27"]
    vtop = TOP * VDD

    # unknowns bp, bn, sum_p, sum_n, ain, mid
    a = numpy.zeros((6, 6))
    b = numpy.zeros(6)
    a[0] = [-1 / rhp - 1 / rgp - 1 / r1p, 0, 1 / r1p, 0, 0, 0]
    b[0] = -vtop / rhp - probe / r1p
    a[1] = [0, -1 / rgn - 1 / rhn - 1 / r1n, 0, 1 / r1n, 0, 0]
    b[1] = -vtop / rgn - probe / r1n
    a[2] = [1 / r1p, 0, -1 / r1p - 1 / rtw, 0, 0, 1 / rtw]
    b[2] = probe / r1p
    a[3] = [0, 1 / r1n, 0, -1 / r1n - 1 / r2, 1 / r2, 0]
    b[3] = probe / r1n
    a[4] = [0, 0, 1, -1, 0, 0]
    b[4] = offset(temperature)
    a[5] = [0, 0, 1 / rtw, 0, 0, -1 / rtt - 1 / rtb - 1 / rtw]
    b[5] = -vtop / rtt
    bp, bn, sum_p, sum_n, ain, mid = numpy.linalg.solve(a, b)
    return {
        "v(vdda)": VDD, "v(vss)": 0.0, "v(vtop)": vtop, "v(bp)": bp, "v(bn)": bn,
        "v(sum_p)": sum_p, "v(sum_n)": sum_n, "v(ain)": ain, "v(xgain.mid)": mid,
        "i(vprobe_top)": (vtop - mid) / rtt,
        "i(vprobe_p)": (bp - probe - sum_p) / r1p,
        "i(vprobe_n)": (bn - probe - sum_n) / r1n,
        "i(vprobe_fb)": (ain - sum_n) / r2,
    }


def known_runs():
    temperatures = numpy.array(model.FRONT_TEMPERATURES)
    front = []
    for probe in (0.0, model.PROBE_STEP):
        rows = [solve_front(t, probe) for t in temperatures]
        columns = {name: numpy.array([row[name] for row in rows]) for name in rows[0]}
        columns["temp-sweep"] = temperatures
        front.append(columns)
    runs = model.BlockRuns(temperatures=temperatures, front=front)
    for t in model.LADDER_TEMPERATURES:
        for code in model.LADDER_CODES:
            runs.ladder[(t, code)] = code / 1024 * (1 + 1e-5 * (t - 27)) + 2e-6
    for t, vos in zip(model.BLOCK_TEMPERATURES, (-1.0e-3, -0.8e-3, -1.2e-3)):
        runs.comparator[t] = (400, vos - 50e-6, vos + 50e-6)
        runs.brackets[t] = (-8e-3, 8e-3)
    return runs


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def test_fit_recovers_the_network():
    parameters = model.fit_parameters(known_runs())
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6), name
    assert parameters["TOP_RATIO"] == pytest.approx(TOP, rel=1e-9)
    assert parameters["OPAMP_VOS0"] == pytest.approx(0.2e-3, rel=1e-6)
    assert parameters["OPAMP_VOS1"] == pytest.approx(2e-6, rel=1e-6)


def test_fit_keeps_the_halves_apart():
    parameters = model.fit_parameters(known_runs())
    assert parameters["R_HIGH_P27"] != pytest.approx(parameters["R_HIGH_N27"], rel=1e-4)
    assert parameters["R_GENERIC_P27"] != pytest.approx(parameters["R_GENERIC_N27"], rel=1e-4)
    assert parameters["R1_P27"] > parameters["R1_N27"]


def test_fit_of_ladder_and_comparator():
    parameters = model.fit_parameters(known_runs())
    assert parameters["WEIGHT_9"] == pytest.approx(0.5, rel=1e-9)
    assert parameters["WEIGHT_0"] == pytest.approx(1 / 1024, rel=1e-9)
    assert parameters["LADDER_ZERO"] == pytest.approx(2e-6, rel=1e-6)
    assert parameters["WEIGHT_8"] == pytest.approx(0.25, rel=1e-9)
    assert parameters["CMP_VOS0"] == pytest.approx(-1.0e-3, rel=1e-9)
    dt = numpy.array([-67.0, 98.0])
    found = parameters["CMP_VOS0"] + parameters["CMP_VOS1"] * dt + parameters["CMP_VOS2"] * dt ** 2
    assert found == pytest.approx([-0.8e-3, -1.2e-3], rel=1e-9)


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_garbled_front_file_fails(tmp_path):
    path = tmp_path / "front_0"
    path.write_text("temp-sweep v(vdda)\n-40 1.8\n-25 one\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path)


def test_missing_front_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "front_0")


def write_front(folder, runs):
    for step, columns in enumerate(runs.front):
        names = ["temp-sweep", *model.FRONT_COLUMNS]
        rows = numpy.column_stack([numpy.broadcast_to(columns[name], runs.temperatures.shape)
                                   for name in names])
        text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows)
        (folder / f"front_{step}").write_text(text + "\n")


def block_log(runs, skip=None):
    lines = []
    for (t, code), level in runs.ladder.items():
        lines.append(f"ladder {t:g} {code} {level:.9e}")
    for t, (code, low, high) in runs.comparator.items():
        if t == skip:
            continue
        lines.append(f"search {t:g} {runs.brackets[t][0]:g} {runs.brackets[t][1]:g}")
        lines.append(f"comparator {t:g} {code} {low:.9e} {high:.9e}")
    return "\n".join(lines)


def test_parse_reads_back_the_block_runs(tmp_path):
    runs = known_runs()
    write_front(tmp_path, runs)
    parsed = model.parse_blocks(tmp_path, block_log(runs))
    for t, (code, low, high) in runs.comparator.items():
        assert parsed.comparator[t][0] == code
        assert parsed.comparator[t][1:] == pytest.approx((low, high), rel=1e-9)
    assert parsed.front[0]["v(ain)"] == pytest.approx(runs.front[0]["v(ain)"], rel=1e-9)


def test_missing_comparator_line_fails(tmp_path):
    runs = known_runs()
    write_front(tmp_path, runs)
    with pytest.raises(model.ModelError):
        model.parse_blocks(tmp_path, block_log(runs, skip=125.0))


def test_offset_at_the_bracket_edge_fails(tmp_path):
    runs = known_runs()
    runs.comparator[-40.0] = (180, -8e-3, -7.875e-3)
    write_front(tmp_path, runs)
    with pytest.raises(model.ModelError):
        model.parse_blocks(tmp_path, block_log(runs))


# ---------------------------------------------------------------------------
# Model runs and figures
# ---------------------------------------------------------------------------

def test_model_codes_follow_the_equations(tmp_path):
    runs = known_runs()
    parameters = model.fit_parameters(runs)
    temperatures = sorted(set(model.STEP_TEMPERATURES) | {27.0})
    results = model.run_model(parameters, tmp_path, temperatures, VDD, run="a known network")

    # ideal SAR of ain - comparator offset against the ladder
    for t in (-40.0, 27.0, 125.0):
        ain = solve_front(t, 0.0)["v(ain)"]
        assert results[t][1] == pytest.approx(ain / VDD, abs=1e-7)
    codes = [results[t][0] for t in model.STEP_TEMPERATURES]
    assert codes == sorted(codes)
    figures = model.model_figures(runs, results, codemap.load())
    assert figures["model_fit_error_lsb"] < 1e-3
    assert figures["model_code_min"] == results[-40.0][0]
    assert figures["model_code_max"] == results[125.0][0]


def test_least_slope_picks_the_smallest_step():
    runs = known_runs()
    results = {t: (int(3 * t) + 500, 0.5) for t in model.STEP_TEMPERATURES}
    results[27.0] = (581, 0.5)
    results[60.0] = (results[55.0][0] + 5, 0.5)
    figures = model.model_figures(runs, results, codemap.load())
    assert figures["model_slope_lsb_per_c"] == pytest.approx(1.0)
    results[60.0] = (results[65.0][0] - 5, 0.5)
    figures = model.model_figures(runs, results, codemap.load())
    assert figures["model_slope_lsb_per_c"] == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Agreement in the sweep
# ---------------------------------------------------------------------------

def test_agreement_is_the_largest_difference_either_way():
    transistor = {-40.0: {"code": 180}, 27.0: {"code": 392}, 125.0: {"code": 669}}
    assert agreement(transistor, {-40.0: (183, 0), 27.0: (392, 0), 125.0: (668, 0)}) == 3
    assert agreement(transistor, {-40.0: (180, 0), 27.0: (390, 0), 125.0: (673, 0)}) == 4


def test_agreement_without_a_model_code_fails():
    transistor = {-40.0: {"code": 180}, 27.0: {"code": 392}}
    with pytest.raises(SweepError):
        agreement(transistor, {-40.0: (180, 0)})
