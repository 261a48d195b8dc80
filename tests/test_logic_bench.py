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


def record(cases, failures=(), checks=1, unknowns=0, errored=0):
    return {"failures": list(failures), "cases": {name: {} for name in cases},
            "reset_checks": checks, "reset_unknowns": unknowns, "errored_cases": errored}


def test_merge_adds_counts_and_joins_failures_in_order():
    merged = logic.merge([record(["a"], ["a: x"], 2, 1, 0), record(["b", "c"], ["b: y"], 3, 0, 2)])
    assert merged["failures"] == ["a: x", "b: y"]
    assert set(merged["cases"]) == {"a", "b", "c"}
    assert (merged["reset_checks"], merged["reset_unknowns"], merged["errored_cases"]) == (5, 1, 2)
    swapped = logic.merge([record(["b", "c"], ["b: y"], 3, 0, 2), record(["a"], ["a: x"], 2, 1, 0)])
    assert swapped["failures"] == ["b: y", "a: x"]
    assert (swapped["reset_checks"], swapped["reset_unknowns"], swapped["errored_cases"]) == (5, 1, 2)


def test_merge_refuses_a_case_run_twice_or_a_short_record():
    with pytest.raises(logic.BenchError):
        logic.merge([record(["a"]), record(["a"])])
    short = record(["b"])
    del short["reset_unknowns"]
    with pytest.raises(logic.BenchError):
        logic.merge([record(["a"]), short])


def test_groups_hold_every_case_once():
    cases = sum(logic.GROUPS, [])
    assert sorted(cases) == sorted(logic.CASES)
    assert len(cases) == len(set(cases))
