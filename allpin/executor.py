import os
from concurrent.futures import ProcessPoolExecutor, as_completed

# A user's scheduler, where --scheduler is not given
SCHEDULER_VARIABLE = "ALLPIN_SCHEDULER"


class ExecutorError(Exception):
    pass


class Local:
    """The machine's own cores, one process a run."""

    def __init__(self, workers=None):
        self.workers = max(1, workers or len(os.sched_getaffinity(0)))

    def __str__(self):
        return f"local process pool of {self.workers}"

    def run(self, function, jobs, done=None):
        """function(job) for every job, results in the order of the jobs; done(index, result) as each ends."""
        jobs = list(jobs)
        if not jobs:
            return []
        with ProcessPoolExecutor(max_workers=min(self.workers, len(jobs))) as pool:
            futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
            return collect(((futures[future], future) for future in as_completed(futures)), len(jobs), done)


class Dask:
    """A dask.distributed cluster. Its workers must see the run folders and the PDK at the same
    paths as this machine, and have allpin installed."""

    def __init__(self, scheduler, timeout="30s"):
        try:
            from dask.distributed import Client
        except ImportError:
            raise ExecutorError("dask.distributed is not installed (pip install distributed)") from None
        self.scheduler = scheduler
        try:
            self.client = scheduler if isinstance(scheduler, Client) else Client(scheduler, timeout=timeout)
        except (OSError, TimeoutError) as error:
            raise ExecutorError(f"cannot reach the Dask scheduler at {scheduler} ({error})") from None

    def __str__(self):
        return f"Dask cluster at {self.client.scheduler.address}"

    def run(self, function, jobs, done=None):
        from dask.distributed import as_completed as dask_completed

        jobs = list(jobs)
        if not jobs:
            return []
        # Every run is its own task, since a run writes files that a cached result would not.
        futures = self.client.map(function, jobs, pure=False)
        where = {future.key: index for index, future in enumerate(futures)}
        return collect(((where[future.key], future) for future in dask_completed(futures)), len(jobs), done)


def collect(finished, count, done):
    """Results in the order of the jobs from (index, future) pairs in the order that they end."""
    results = [None] * count
    for index, future in finished:
        results[index] = future.result()
        if done:
            done(index, results[index])
    return results


def add_arguments(parser):
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="worker processes of the local pool")
    parser.add_argument("--scheduler", default=os.environ.get(SCHEDULER_VARIABLE),
                        help=f"address of a Dask scheduler (tcp://HOST:8786) in place of the local pool, "
                             f"${SCHEDULER_VARIABLE} when not given")


def from_arguments(arguments):
    if getattr(arguments, "scheduler", None):
        return Dask(arguments.scheduler)
    return Local(arguments.jobs)
