# ---------------------------------------------------------------------------
# test_stepcheck.py    step-cap comparison of whole-circuit runs
# ---------------------------------------------------------------------------

import pytest

from tabard import stepcheck
from tabard.stepcheck import Run


def results_for(corners, change=None):
    """Equal figures at both caps, with one run's figures changed."""
    results = {}
    for run in stepcheck.planned_runs(corners):
        figures = {"code": 392.0, "code_error_lsb": 0.25, "conv_time_us": 1.4379,
                   "cmp_decision_ns": 25.0}
        if change and run == change[0]:
            figures.update(change[1])
        results[run] = (figures, 60.0)
    return results


def test_equal_runs_hold():
    lines, failures = stepcheck.compare(results_for(("tt",)), ("tt",))
    assert failures == 0
    assert len(lines) == 2 + 4


@pytest.mark.parametrize("cap", [stepcheck.REFERENCE_CAP, stepcheck.ADOPTED_CAP])
def test_other_code_fails_either_way(cap):
    changed = (Run("conversion", "tt", 125, cap), {"code": 393.0})
    assert stepcheck.compare(results_for(("tt",), changed), ("tt",))[1] == 1


@pytest.mark.parametrize("error, failures", [(0.29, 0), (0.31, 1), (0.19, 1), (0.21, 0)])
def test_code_error_within_band(error, failures):
    changed = (Run("conversion12", "tt", None, stepcheck.ADOPTED_CAP), {"code_error_lsb": error})
    assert stepcheck.compare(results_for(("tt",), changed), ("tt",))[1] == failures


@pytest.mark.parametrize("decision, failures", [(25.4, 0), (25.6, 1), (24.4, 1), (24.6, 0)])
def test_decision_within_one_step(decision, failures):
    changed = (Run("conversion", "ff_hot", -40, stepcheck.REFERENCE_CAP),
               {"cmp_decision_ns": decision})
    assert stepcheck.compare(results_for(("ff_hot",), changed), ("ff_hot",))[1] == failures


def test_runs_cover_sweep_and_conversions():
    runs = stepcheck.planned_runs(stepcheck.CORNERS)
    assert len(runs) == 2 * 3 * 4
    assert Run("conversion", "ss_cold", -40, "0.1n") in runs
    assert Run("conversion12", "ff_hot", None, "0.5n") in runs


def test_command_names_temperature_and_cap():
    command = Run("conversion", "tt", -40, "0.1n").command()
    assert command[command.index("--corner") + 1] == "tt"
    assert "temp=-40" in command and "step_cap=0.1n" in command
    assert "temp=" not in " ".join(Run("conversion12", "tt", None, "0.5n").command())


def test_garbled_log_gives_no_figures():
    figures = stepcheck.parse_figures("code = 39x2\ncode_error_lsb = \nconv_time_us 1.4\n")
    assert not {"code", "code_error_lsb", "conv_time_us"} & set(figures)
    assert stepcheck.parse_figures("  code = 392\n")["code"] == 392.0
