import pytest

import logic


def passes(*runs):
    codes = [0] * 32
    for start, stop in runs:
        for code in range(start, stop + 1):
            codes[code] = 1
    return codes


def test_centre_of_a_single_interior_run():
    assert logic.centre_of(passes((10, 20))) == 15
    assert logic.centre_of(passes((10, 19))) == 14
    assert logic.centre_of(passes((1, 1))) == 1


def test_longest_interior_run_wins_in_either_order():
    assert logic.centre_of(passes((3, 6), (12, 22))) == 17
    assert logic.centre_of(passes((3, 13), (20, 23))) == 8


def test_runs_at_either_end_are_never_chosen():
    # a cut run as long as the interior one, and a longer one, at each end
    assert logic.centre_of(passes((5, 11), (25, 31))) == 8
    assert logic.centre_of(passes((0, 12), (20, 24))) == 22
    assert logic.centre_of(passes((0, 4), (22, 31))) is None
    assert logic.centre_of([1] * 32) is None
    assert logic.centre_of([0] * 32) is None


def test_sweep_of_the_wrong_length_raises():
    with pytest.raises(ValueError):
        logic.centre_of([1] * 31)


def results(failures=(), errored=0, unknowns=0, open_held=1, short_held=1):
    return {
        "failures": list(failures),
        "errored_cases": errored,
        "reset_unknowns": unknowns,
        "cases": {"zq_open": {"flagged_and_held": open_held}, "zq_short": {"flagged_and_held": short_held}},
    }


def test_figures_count_failed_checks_and_stopped_cases():
    assert logic.figures(results()) == {"failures": 0, "cal_fault_flagged": 1, "reset_unknowns": 0}
    assert logic.figures(results(failures=["a", "b"], errored=3))["failures"] == 5
    assert logic.figures(results(unknowns=4))["reset_unknowns"] == 4


def test_calibration_fault_needs_both_zq_cases():
    assert logic.figures(results(open_held=0))["cal_fault_flagged"] == 0
    assert logic.figures(results(short_held=0))["cal_fault_flagged"] == 0
    missing = results()
    del missing["cases"]["zq_short"]
    assert logic.figures(missing)["cal_fault_flagged"] == 0


def test_garbled_results_raise():
    broken = results()
    del broken["reset_unknowns"]
    with pytest.raises(KeyError):
        logic.figures(broken)
