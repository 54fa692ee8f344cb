"""Parallel runs"""

import math
import multiprocessing
import os
import time
from concurrent.futures.process import BrokenProcessPool
from functools import partial

import pytest

from simdeltaclock import parallel


def late_failure():
    time.sleep(0.3)
    raise ValueError("the first call")


def early_failure():
    raise KeyError("the second call")


def test_results_come_in_the_order_of_the_calls():
    print(f"{parallel.cores()} cores, twelve threads and twelve processes", flush=True)
    assert parallel.threads(partial(pow, value, 2) for value in range(12)) == [value**2 for value in range(12)]
    assert parallel.processes(partial(math.factorial, value) for value in range(12)) == [math.factorial(value) for value in range(12)]


def test_no_calls_give_no_results():
    print("empty lists of calls", flush=True)
    assert parallel.threads([]) == [] and parallel.processes([]) == []


def test_earliest_call_in_order_raises_its_error():
    # the second call fails first in time, and the first call's error is still the one raised
    print("a thread that fails late ahead of one that fails at once", flush=True)
    with pytest.raises(ValueError, match="the first call"):
        parallel.threads([late_failure, early_failure])


def test_failing_process_raises_its_error():
    print("int('x') in the second of three processes", flush=True)
    with pytest.raises(ValueError, match="invalid literal"):
        parallel.processes([partial(int, "1"), partial(int, "x"), partial(int, "3")])


def test_crashed_process_fails():
    print("a worker that exits without a result", flush=True)
    with pytest.raises(BrokenProcessPool):
        parallel.processes([partial(os._exit, 3), partial(int, "2")])
    assert multiprocessing.active_children() == []
