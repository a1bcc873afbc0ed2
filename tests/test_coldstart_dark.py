import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_dark_cell_prints_no_handoff(tmp_path):
    copy = tmp_path / "project"
    for folder in ("spice", "benches", "signoff", "tools", "build/gds"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/cases/coldstart_dark.patch")],
                   cwd=copy, check=True)
    # the function point alone: VIN 0.6 V at 27 C
    result = subprocess.run(["signoff", "sim", "signoff/esscoldstart.toml", "coldstart", "--corner", "tt",
                             "--at", "vdd=0.6", "--at", "temp=27"],
                            cwd=copy, capture_output=True, text=True, timeout=1800)
    line = next(l for l in result.stdout.splitlines() if re.match(r"coldstart tt( temp=27\S* vdd=0\.6)?:", l))
    assert re.search(r"\bhandoff=0\b", line), line
    assert "iin_off_na" not in line
