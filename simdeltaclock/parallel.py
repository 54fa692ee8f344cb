"""Parallel runs"""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from concurrent.futures.process import BrokenProcessPool

# Import the numerical modules once in the fork server. A worker forked from it starts in milliseconds, where a
# fresh interpreter takes seconds to load numpy and scipy.
PRELOAD = ["simdeltaclock.loop.behave", "simdeltaclock.loop.ota", "simdeltaclock.bench.fft", "simdeltaclock.sizing.ota"]


def cores():
    """Cores that this process may run on, at most os.cpu_count()."""
    return max(1, min(os.cpu_count() or 1, len(os.sched_getaffinity(0))))


def collected(pool, calls):
    """Every call's result in the order of the calls.

    The error of the earliest failing call is raised once the calls already running have ended, and the calls not
    started yet are dropped.
    """
    futures = [pool.submit(call) for call in calls]
    try:
        return [future.result() for future in futures]
    finally:
        for future in futures:
            future.cancel()


def threads(calls):
    """Results of calls that take no arguments, one thread per core, in the order of the calls.

    Meant for ngspice runs, each of which runs on one thread in its own folder.
    """
    calls = list(calls)
    if len(calls) < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(min(cores(), len(calls))) as pool:
        return collected(pool, calls)


def processes(calls):
    """Results of picklable calls that take no arguments, one process per core, in the order of the calls.

    Meant for numpy runs of the behavioural loop, for example functools.partial(behave.tone, ...).
    """
    calls = list(calls)
    if len(calls) < 2:
        return [call() for call in calls]

    # Fork the workers from a server that holds no threads, because a pool of ngspice runs may be alive here.
    context = multiprocessing.get_context("forkserver")
    context.set_forkserver_preload(PRELOAD)
    earlier = {child.pid for child in multiprocessing.active_children()}
    with ProcessPoolExecutor(min(cores(), len(calls)), mp_context=context) as pool:
        try:
            return collected(pool, calls)
        except BrokenProcessPool:
            # Kill the pool's own workers before the shutdown joins them. Python 3.11 can leave a worker running
            # after it marks the pool broken, and its shutdown then waits for that worker forever.
            for child in multiprocessing.active_children():
                if child.pid not in earlier:
                    child.kill()
            raise
