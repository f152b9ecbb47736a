# ---------------------------------------------------------------------------
# test_crossings.py    reading signoff sim's output at a crossing
# ---------------------------------------------------------------------------

from tabard import crossings


def run_of(text, bench="supply_ripple", corner="ss_hot"):
    run = crossings.Run(corner=corner, bench=bench)
    crossings.read_output(run, text)
    run.status = 0
    return run


def test_summary_cut_short_keeps_its_figures():
    run = run_of("supply_ripple ss_hot: ripple_r_cold=0.3, ripple_100k_vv=0.041 and 2 more\n"
                 "row ripple_100k, met on the schematic: 0.041 V/V (at most 0.05) at ss_hot\n")
    assert run.figures == [("ripple_r_cold", "0.3"), ("ripple_100k_vv", "0.041")]
    assert run.notes == ["2 more figures in the run's log"]
    assert run.result == "held"


def test_summary_with_a_stray_piece_is_a_note():
    run = run_of("supply_ripple ss_hot: ripple_r_cold=0.3, something odd\n")
    assert run.figures == []
    assert run.result == "no figure"


def test_missed_row_is_missed():
    run = run_of("startup ss_hot: wake_us=1.7\n"
                 "row wake_up, missed on the schematic: 1.7 us (at most 1.5) at ss_hot\n",
                 bench="startup")
    assert run.figures == [("wake_us", "1.7")]
    assert run.result == "missed"
