"""CPU table of a sign-off run"""

import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("cputable", Path(__file__).resolve().parent.parent / "doc" / "cputable.py")
cputable = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cputable)


def bench_run(root, bench, point, text, started, ended):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd here && python3 bench.py\n")
    (folder / "command.log").write_text(text)
    os.utime(folder / "command.log.cmd", (started, started))
    os.utime(folder / "command.log", (ended, ended))
    return folder


def test_run_reads_last_cpu_and_wall(tmp_path):
    folder = bench_run(tmp_path, "offset", "tt", "progress\ncpu_s = 12.5\nmore\ncpu_s = 40.0\n", 1000, 1300)
    run = cputable.read_run(folder)
    assert (run.bench, run.point, run.cpu_s, run.wall_s) == ("offset", "tt", 40.0, 300.0)


@pytest.mark.parametrize("order", [(100, 700), (700, 100)])
def test_bench_rows_add_cpu_and_keep_longest_wall(tmp_path, order):
    first, second = order
    bench_run(tmp_path, "lane", "tt", "cpu_s = 500\n", 0, first)
    bench_run(tmp_path, "lane", "ss_0c", "cpu_s = 300\n", 0, second)
    bench_run(tmp_path, "zq", "tt", "cpu_s = 20\n", 0, 50)
    rows = cputable.by_bench(cputable.runs(tmp_path / "spec"))
    assert rows == [("lane", 2, 800.0, 700.0, 0), ("zq", 1, 20.0, 50.0, 0)]


def test_table_sums_the_whole_run():
    text = cputable.rst([("stage_timing", 7, 3000.0, 600.0, 0)], (4, 600.0, 400.0, 0))
    assert "``stage_timing``" in text and "     - 60" in text
    assert "3600 (60 CPU-minutes)" in text


def test_run_without_cpu_is_counted_as_stopped(tmp_path):
    bench_run(tmp_path, "lane", "tt", "cpu_s = 900\n", 0, 500)
    bench_run(tmp_path, "lane", "tt_chanmm_6", "lane failed: no channel\n", 0, 2)
    rows = cputable.by_bench(cputable.runs(tmp_path / "spec"))
    assert rows == [("lane", 2, 900.0, 500.0, 1)]
    assert "2 (1 stopped with no cpu_s)" in cputable.rst(rows)


def test_garbled_cpu_fails(tmp_path):
    folder = bench_run(tmp_path, "lane", "tt", "cpu_s = 1.2.3\n", 0, 10)
    with pytest.raises(cputable.TableError, match="not a number"):
        cputable.read_run(folder)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(cputable.TableError, match="no bench run"):
        cputable.runs(tmp_path / "spec")
    assert cputable.main([str(tmp_path)]) == 1
