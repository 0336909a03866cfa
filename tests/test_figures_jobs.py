"""Tests of model/figures.py's sharing of the seeds among processes (seed_map, fig_jobs): the rows
come back in the seeds' order and equal those of one process; MODEL_FIG_JOBS that is not a whole
number from 1 to 8 fails."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import figures  # noqa: E402


def _square_slow_first(x):
    # the first items take longest, so that a pool would finish them last
    import time
    time.sleep(0.05 * (5 - x) if x < 5 else 0)
    return (x, x * x)


def test_order_kept_and_equal_to_one_process():
    items = [4, 0, 3, 1, 2, 7]
    one = figures.seed_map(_square_slow_first, items, jobs=1)
    four = figures.seed_map(_square_slow_first, items, jobs=4)
    assert one == four == [(4, 16), (0, 0), (3, 9), (1, 1), (2, 4), (7, 49)]


def test_jobs_default_and_set(monkeypatch):
    monkeypatch.delenv("MODEL_FIG_JOBS", raising=False)
    assert figures.fig_jobs() == 4
    monkeypatch.setenv("MODEL_FIG_JOBS", "2")
    assert figures.fig_jobs() == 2


@pytest.mark.parametrize("bad", ["0", "9", "two", "-1", "1.5"])
def test_jobs_garbled_fails(monkeypatch, bad):
    monkeypatch.setenv("MODEL_FIG_JOBS", bad)
    with pytest.raises(ValueError):
        figures.fig_jobs()


def test_a_failing_seed_fails_the_map():
    with pytest.raises(ZeroDivisionError):
        figures.seed_map(lambda x: 1 / x, [1, 0, 2], jobs=1)
    with pytest.raises(ZeroDivisionError):
        figures.seed_map(_inverse, [1, 0, 2], jobs=2)


def _inverse(x):
    return 1 / x
