"""CPU time of each bench from run folders."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import spicerun  # noqa: E402
from spicerun import cpu  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"


def run_folder(root, bench, run, logs):
    folder = root / "dincap" / "spec" / bench / run
    folder.mkdir(parents=True)
    for name, case in logs.items():
        shutil.copy(CASES / case, folder / name)
    return folder


def test_sums_each_bench_over_its_runs_and_logs(tmp_path):
    run_folder(tmp_path, "enable", "tt", {"run.log": "deck_run.log"})
    run_folder(tmp_path, "enable", "slow", {"run.log": "deck_run.log"})
    # a command bench with two ngspice decks in one run
    run_folder(tmp_path, "model", "tt", {"command.log": "clean.log", "blocks.log": "command_run.log",
                                         "model.log": "command_run.log"})
    rows = {row[0]: row[1:] for row in cpu.bench_table([tmp_path])}
    assert rows["dincap/spec/enable"] == (2, pytest.approx(1381.0), pytest.approx(690.5), "cpu")
    assert rows["dincap/spec/model"] == (1, pytest.approx(367.52), pytest.approx(367.52), "cpu")


def test_runner_line_is_read(tmp_path):
    text = f"x = 1\n{spicerun.CPU_LINE} = 12.5\n"
    assert cpu.TIMES.findall(text) == ["12.5"]


def test_run_without_timing_takes_the_life_of_its_log(tmp_path):
    folder = run_folder(tmp_path, "ac", "tt", {"run.log": "clean.log"})
    assert cpu.log_lifetime(folder / "run.log") is not None, "the file system keeps no creation times"
    os.utime(folder / "run.log", (os.stat(folder / "run.log").st_atime, os.stat(folder / "run.log").st_mtime + 42))
    seconds, source = cpu.run_seconds(folder)
    assert source == "wall" and seconds == pytest.approx(42, abs=1)
    assert cpu.bench_table([tmp_path])[0][-1] == "wall"


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no folder"):
        cpu.main([str(tmp_path / "none")])
    with pytest.raises(SystemExit, match="no run folders"):
        cpu.main([str(tmp_path)])
