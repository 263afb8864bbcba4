# ==============================================================================
#  pending_cases.py  cases that test: rows name, copied as test_listed.py
# ==============================================================================

import pytest
from pytest import mark


@pytest.mark.xfail(strict=True, reason="the miss that the row lists")
def test_listed_miss():
    assert 1 + 1 == 3


@mark.xfail(strict=True, reason="the miss that the row lists")
def test_listed_by_mark():
    assert 1 + 1 == 3


def test_plain():
    assert 1 + 1 == 2


@pytest.mark.xfail(reason="a pass would go unseen")
def test_loose_miss():
    assert 1 + 1 == 3


@pytest.mark.xfail(strict=False, reason="a pass would go unseen")
def test_strict_false():
    assert 1 + 1 == 3


@pytest.mark.xfail
def test_bare_mark():
    assert 1 + 1 == 3


def helper_listed_miss():
    return 3
