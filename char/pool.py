import os
from concurrent.futures import ThreadPoolExecutor


def workers():
    """The cores this process may run on, as nproc counts them under taskset."""
    return len(os.sched_getaffinity(0)) or 1


def run_all(jobs, count=None):
    """Each job is a callable with no arguments; results in the order given. Every job runs its ngspice
    processes in sequence, so at most count (nproc by default) run at once."""
    count = min(count or workers(), max(len(jobs), 1))
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
