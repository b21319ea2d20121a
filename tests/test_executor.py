import json
import os
import tomllib

import pytest

from allpin import executor, extraction, size, trim
from measure import ROOT

UNTRIMMED = ROOT / "build" / "sizing" / "untrimmed.json"
RS = ROOT / "build" / "pad_diodes" / "rs.json"
FIRST_RUNS = 3


def doubled(value):
    return 2 * value


def refused(value):
    if value == 2:
        raise ValueError("run 2 failed")
    return value


def first_trim_runs(out):
    """The trim study's first runs, as allpin trim lists them."""
    data = size.read_input(ROOT / "design" / "negative_sensor" / "sizing.toml")
    untrimmed = json.loads(UNTRIMMED.read_text())
    limits = tomllib.loads((ROOT / "signoff" / "negative_sensor.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    netlist = trim.untrimmed_netlist(untrimmed["device"], data["estimate"]["wiring_c_ff"], extraction.read_rs(RS))
    jobs = trim.run_list(corners, data["trim"], data["supply"]["vddio_v"], netlist, out,
                         os.environ.get("PDK_ROOT", "/opt/pdk"))
    # one sweep corner and two Monte Carlo runs
    return [jobs[0]] + [job for job in jobs if job[0].startswith("mc")][:FIRST_RUNS - 1]


# LOCAL POOL
def test_results_keep_the_order_of_the_jobs():
    for jobs in ([5, 1, 3], [3, 1, 5]):
        finished = []
        assert executor.Local(2).run(doubled, jobs, lambda index, result: finished.append(index)) == \
            [2 * job for job in jobs]
        assert sorted(finished) == [0, 1, 2]


def test_a_failed_run_fails_the_list():
    with pytest.raises(ValueError, match="run 2 failed"):
        executor.Local(2).run(refused, [1, 2, 3])


def test_arguments_choose_the_executor():
    class Arguments:
        jobs, scheduler = 3, None

    chosen = executor.from_arguments(Arguments)
    assert isinstance(chosen, executor.Local) and chosen.workers == 3


def test_unreachable_scheduler_fails():
    with pytest.raises(executor.ExecutorError, match="cannot reach"):
        executor.Dask("tcp://127.0.0.1:1", timeout="2s")


# DASK AGAINST THE LOCAL POOL
def test_dask_cluster_gives_the_process_pools_figures(tmp_path):
    from dask import distributed

    local = executor.Local(2).run(trim.simulate, first_trim_runs(tmp_path / "local"))
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster, \
            distributed.Client(cluster) as client:
        remote = executor.Dask(client).run(trim.simulate, first_trim_runs(tmp_path / "dask"))
    assert [run for run, _ in local] == ["tt", "mc00", "mc01"]
    assert remote == local
