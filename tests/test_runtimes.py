import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from measure.runtimes import collect, table, tool_runs, wall_time
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "runtimes"
START = 1.7e9

# seconds from each command file to its log; git keeps no file times, so the test sets them
SECONDS = {
    "dsm/spec/trim/typical_sample_1/run.log": 100,
    "dsm/spec/trim/typical_sample_1/post.log": 2,
    "dsm/spec/trim/typical_sample_2/run.log": 110,
    "dsm/spec/trim/typical_sample_2/post.log": 3,
    "dsm/spec/trim/slow_sample_1/run.log": 95,
    "dsm/spec/startup/fast_temp_85_tramp_1e-06/run.log": 4,
    "dsm/faults/triode_gates_at_vdd/run.log": 300,
    "dsm/faults/triode_gates_at_vdd/patch.log": 1,
    "dsm/faults/triode_gates_at_vdd/run/spec/startup/slow_temp_-20_tramp_0.0001/run.log": 5,
}


@pytest.fixture
def finished(tmp_path):
    root = tmp_path / "signoff"
    shutil.copytree(CASE, root)
    for name, seconds in SECONDS.items():
        log = root / name
        os.utime(log.with_name(log.name + ".cmd"), (START, START))
        os.utime(log, (START + seconds, START + seconds))
    return root


def test_known_folder(finished):
    text, total = table(collect(finished))
    lines = text.split("\n")
    # trim: 102 and 113 s at typical (ngspice and post), 95 s at slow; the nested signoff's 300 s is left out
    assert "| trim | 3 | 102 to 113 s | 95 s |  | 5.2 min |" in lines
    assert "| startup | 1 |  |  | 4 s | 0.1 min |" in lines
    assert "| fault triode_gates_at_vdd: startup | 1 |  | 5 s |  | 0.1 min |" in lines
    assert total == pytest.approx(310 + 4 + 5 + 1)
    assert lines[-1] == "| All runs | 6 |  |  |  | 5.3 min (0.09 h) |"


def test_fault_rows_follow_the_benches(finished):
    names = [line.split("|")[1].strip() for line in table(collect(finished))[0].split("\n")[2:]]
    assert names == ["startup", "trim", "fault triode_gates_at_vdd", "fault triode_gates_at_vdd: startup", "All runs"]


def test_log_without_its_command_is_not_a_run(finished):
    (finished / "dsm/spec/trim/slow_sample_1/run.log.cmd").unlink()
    rows = collect(finished)
    assert rows[("dsm", "trim")].get("slow") is None


def test_unfinished_run_fails(finished):
    (finished / "dsm/spec/trim/slow_sample_1/run.log").unlink()
    with pytest.raises(MeasureError):
        collect(finished)


def test_log_older_than_its_command_fails(finished):
    log = finished / "dsm/spec/trim/slow_sample_1/run.log"
    os.utime(log, (START - 10, START - 10))
    with pytest.raises(MeasureError):
        collect(finished)


def test_folder_without_signoff_output_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError):
        collect(tmp_path / "empty")
    with pytest.raises(MeasureError):
        collect(tmp_path / "missing")


def test_command_line_limit(finished):
    def runtimes(*args):
        return subprocess.run([sys.executable, "-m", "measure.runtimes", str(finished), *args],
                              cwd=ROOT, capture_output=True, text=True)

    assert runtimes("--hours", "0.1").returncode == 0
    over = runtimes("--hours", "0.05")
    assert over.returncode != 0
    assert "over 0.05 h" in over.stderr


def test_wall_time_spans_the_runs(finished):
    # every command starts at START; the nested signoff's own log is left out, so the second
    # typical trim sample, 110 s, ends last
    assert wall_time(finished) == pytest.approx(110)
    later = finished / "dsm/spec/startup/fast_temp_85_tramp_1e-06/run.log"
    os.utime(later.with_name(later.name + ".cmd"), (START + 1000, START + 1000))
    os.utime(later, (START + 1004, START + 1004))
    assert wall_time(finished) == pytest.approx(1004)


def test_wall_time_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        wall_time(tmp_path)


def test_run_that_waited_for_a_core_starts_at_its_log(tmp_path):
    # signoff queued the command an hour before a core took it; the log was created when it began.
    # The file system must keep birth times (stat's %W), as this machine's does.
    folder = tmp_path / "signoff" / "modulator"
    (folder / ".signoff").mkdir(parents=True)
    run = folder / "drc"
    run.mkdir()
    command = run / "back.log.cmd"
    command.write_text("klayout -b -r deck.drc\n")
    now = time.time()
    os.utime(command, (now - 3600, now - 3600))
    log = run / "back.log"
    log.write_text("done\n")
    os.utime(log, (now + 100, now + 100))
    seconds = [s for _, s in tool_runs(folder)]
    assert seconds == [pytest.approx(100, abs=5)]
