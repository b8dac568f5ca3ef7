# ------------------------------------------------------------------
# test_trim_search.py  Known answers for the trim code search
# ------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim_search  # noqa: E402


TARGET = trim_search.TARGET_PS


def test_nearest_code_on_a_falling_step():
    code, tried = trim_search.bisect(lambda c: TARGET + 4.9 - 0.4 * c)
    assert code == 12
    assert len(tried) <= 6


def test_nearest_code_when_the_crossing_is_nearer_the_higher_code():
    code, _ = trim_search.bisect(lambda c: TARGET + 5.3 - 0.4 * c)
    assert code == 13


def test_a_factor_of_two_in_the_step_moves_the_code():
    code, _ = trim_search.bisect(lambda c: 2 * (TARGET + 4.9 - 0.4 * c))
    assert code == 15


def test_ends_of_the_range():
    assert trim_search.bisect(lambda c: TARGET + 10.0 - 0.1 * c)[0] == 15
    assert trim_search.bisect(lambda c: TARGET - 1.0 - 0.1 * c)[0] == 0


def test_step_is_read_from_the_log():
    assert trim_search.step_of("x\ntrial_step_ps = 20.25\n") == pytest.approx(20.25)


def test_missing_or_garbled_step_fails():
    with pytest.raises(trim_search.SearchError):
        trim_search.step_of("no figure here\n")
    with pytest.raises(trim_search.SearchError):
        trim_search.step_of("trial_step_ps = nan?\n")


def test_held_code_is_read_and_a_missing_one_fails(tmp_path):
    path = tmp_path / "params.inc"
    path.write_text(".param trim_code   = 9\n")
    assert trim_search.held_code(str(path)) == 9
    path.write_text(".param trim_bit0 = 1\n")
    with pytest.raises(trim_search.SearchError):
        trim_search.held_code(str(path))
