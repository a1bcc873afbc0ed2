import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu_table  # noqa: E402


def run_folder(path, log, seconds):
    path.mkdir(parents=True)
    for name, at in (("run.sp", 1000.0), (log, 1000.0 + seconds)):
        (path / name).write_text("")
        os.utime(path / name, (at, at))


def test_benches_add_up_their_runs_and_faults_stand_apart(tmp_path, capsys):
    spec = tmp_path / "esscoldstart" / "spec"
    run_folder(spec / "clocks" / "tt_sample_1", "run.log", 30.0)
    run_folder(spec / "clocks" / "ss_sample_1", "run.log", 90.0)
    run_folder(spec / "model" / "tt", "command.log", 300.0)
    run_folder(tmp_path / "esscoldstart" / "faults" / "pump_branch_same_phase" / "spec" / "model" / "ss", "command.log",
               240.0)
    (spec / "clocks" / "notes").mkdir()
    assert cpu_table.main([str(tmp_path)]) == 0
    rows = [re.split(r"\s{2,}", line) for line in capsys.readouterr().out.splitlines() if "  " in line]
    assert ["esscoldstart", "clocks", "2", "2.0"] in rows
    assert ["esscoldstart", "model", "1", "5.0"] in rows
    assert ["esscoldstart", "model, fault pump_branch_same_phase", "1", "4.0"] in rows
    assert ["total", "4", "11.0"] in rows

def test_missing_or_empty_folder_is_an_error(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "none")]) == 1
    (tmp_path / "spec" / "clocks").mkdir(parents=True)
    assert cpu_table.main([str(tmp_path)]) == 1
    assert "nothing to count" in capsys.readouterr().err
