"""Tests of model/figures.py's sharing of the seeds among processes (seed_map, block_map, fig_jobs):
the rows come back in the seeds' order and equal those of one process, the blocks cut evenly;
MODEL_FIG_JOBS that is not a whole number from 1 to 8 fails; the pools' processor time counted."""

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


def _block_of(block):
    # a block's rows, each with the block's own length, so that the cut is seen
    return [(x, len(block)) for x in block]


def test_blocks_keep_the_order_and_cut_evenly():
    items = [5, 3, 8, 1, 9, 2, 7]
    assert figures.block_map(_block_of, items, jobs=1) == [(x, 7) for x in items]
    # seven items in three blocks of 2, 3 and 2, in three processes, joined in the items' order
    assert figures.block_map(_block_of, items, jobs=3) == [(5, 2), (3, 2), (8, 3), (1, 3), (9, 3), (2, 2), (7, 2)]
    # no more blocks than items: eight jobs over two items, a block each
    assert figures.block_map(_block_of, [4, 6], jobs=8) == [(4, 1), (6, 1)]


def test_jobs_default_and_set(monkeypatch):
    # one process unless set: the seeds' lockstep costs least processor time in one block
    monkeypatch.delenv("MODEL_FIG_JOBS", raising=False)
    assert figures.fig_jobs() == 1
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


def _burn(n):
    # processor time in the worker: n rounds of arithmetic; returns the worker's own processor
    # time for them, so that the count is checked against the work's own measure and not against
    # a speed that a loaded machine does not keep from one run to the next
    import time
    t = time.process_time()
    x = 0
    for i in range(n):
        x += i * i % 7
    return time.process_time() - t


def _burn_seconds(n):
    return _burn(n)


def test_cpu_counts_the_pools_processes():
    # the work done in two pool processes is counted (the parent's own time stays small): the
    # count's rise equals the sum of the workers' own times for their work, not a factor of 2
    # off (counted twice) and not the parent's alone (children not counted); four and eight items
    n = 3_000_000
    assert _burn_seconds(n) > 0.05
    import time
    for k in (4, 8):
        own0, t0 = time.process_time(), figures.cpu_seconds()
        worked = sum(figures.seed_map(_burn, [n] * k, jobs=2))
        counted = figures.cpu_seconds() - t0
        own = time.process_time() - own0
        assert own < 0.5 * worked
        # the pool's start and shut-down cost a little more than the work itself
        assert 0.95 * worked < counted < 1.3 * worked + 0.5


def test_cpu_counts_one_process_too():
    t0 = figures.cpu_seconds()
    per = _burn_seconds(3_000_000)
    assert figures.cpu_seconds() - t0 >= 0.9 * per
