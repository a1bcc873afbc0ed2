import csv
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import stress  # noqa: E402

CASES = Path(__file__).parent / "cases" / "stress"
TOOL = Path(__file__).resolve().parents[1] / "tools" / "stress.py"


def write_raw(path, names, rows, binary=True):
    lines = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    header = "\n".join(lines) + "\n"
    if binary:
        path.write_bytes(header.encode() + b"Binary:\n"
                         + np.asarray(rows, dtype="<f8").tobytes())
    else:
        body = "".join(f" {i}\t" + "\n\t".join(repr(v) for v in row) + "\n"
                       for i, row in enumerate(rows))
        path.write_text(header + "Values:\n" + body)


def case_folder(tmp_path, binary=True):
    for name in ("cells.spice", "run.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    with open(CASES / "waves.csv") as handle:
        table = list(csv.reader(handle))
    write_raw(tmp_path / "case.raw", table[0], [[float(v) for v in row] for row in table[1:]],
              binary)
    return tmp_path


@pytest.mark.parametrize("binary", [True, False])
def test_known_worst_pair(tmp_path, binary):
    share, path, label, volts, rating = stress.judge(case_folder(tmp_path, binary), ["case.raw"])["case"]
    assert path == "xdut.xpair.xmn" and label == "ds"
    assert volts == pytest.approx(1.0)
    assert share == pytest.approx(100 / 1.95, rel=1e-6)


def test_command_prints_figure(tmp_path):
    folder = case_folder(tmp_path)
    result = subprocess.run([sys.executable, str(TOOL), "--dir", str(folder), "case.raw"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "rating_pct = 51.28" in result.stdout


def test_hierarchy_names(tmp_path):
    subcircuits, top = stress.parse((CASES / "cells.spice").read_text() + (CASES / "run.sp").read_text())
    devices = {path: nodes for path, _, nodes in stress.flatten(subcircuits, top)}
    assert devices["xdut.xpair.xmp"] == ["out", "in", "xdut.xpair.nw", "xdut.xpair.nw"]
    assert devices["xdut.xd1"] == ["0", "hv"]


@pytest.mark.parametrize("model,drain,body,counted", [
    ("sky130_fd_pr__nfet_01v8_lvt", 1.5, 0.0, 1.5),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.0, 1.5, 0.0),
    ("sky130_fd_pr__pfet_01v8_lvt", 0.0, 1.5, 1.5),
    ("sky130_fd_pr__pfet_01v8_lvt", 1.5, 0.0, 0.0),
])
def test_junctions_reverse_only(model, drain, body, counted):
    vectors = {"d": np.array([drain]), "b": np.array([body]), "g": np.array([body]),
               "s": np.array([body])}
    device = [("xm", model, ["d", "g", "s", "b"])]
    labels = {label: (plus, minus, both) for label, plus, minus, _, both in stress.pairs(model, ["d", "g", "s", "b"])}
    plus, minus, both = labels["db"]
    assert not both
    assert float(np.max(vectors[plus] - vectors[minus])) == pytest.approx(counted if counted else -1.5)
    share = stress.worst(device, vectors)[0]
    assert share == pytest.approx(100 * 1.5 / 1.95)  # the drain to source pair sees 1.5 V either way


def test_thick_oxide_ratings():
    device = [("xm", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "b"])]
    vectors = {"d": np.array([4.4]), "g": np.array([0.0]), "s": np.array([0.0]), "b": np.array([0.0])}
    share, _, label, _, rating = stress.worst(device, vectors)
    assert label == "gd" and rating == 5.5 and share == pytest.approx(80.0)


def test_thick_oxide_drain_rating():
    device = [("xm", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "b"])]
    vectors = {"d": np.array([9.45]), "g": np.array([4.725]), "s": np.array([0.0]),
               "b": np.array([0.0])}
    share, _, label, _, rating = stress.worst(device, vectors)
    assert label == "ds" and rating == 10.5 and share == pytest.approx(90.0)


@pytest.mark.parametrize("first,second", [(1.0, 1.8), (1.8, 1.0)])
def test_worst_in_both_orders(first, second):
    devices = [("xa", "sky130_fd_pr__cap_mim_m3_1", ["a", "0"]),
               ("xb", "sky130_fd_pr__cap_mim_m3_1", ["b", "0"])]
    vectors = {"a": np.array([0.0, first]), "b": np.array([0.0, second])}
    share, path, *_ = stress.worst(devices, vectors)
    assert path == ("xb" if second > first else "xa")
    assert share == pytest.approx(100 * max(first, second) / 5.0)


def test_missing_raw_fails(tmp_path):
    folder = case_folder(tmp_path)
    with pytest.raises(stress.StressError):
        stress.judge(folder, ["absent.raw"])
    result = subprocess.run([sys.executable, str(TOOL), "--dir", str(folder), "absent.raw"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "rating_pct" not in result.stdout


def test_truncated_raw_fails(tmp_path):
    folder = case_folder(tmp_path)
    data = (folder / "case.raw").read_bytes()
    (folder / "case.raw").write_bytes(data[:-20])
    with pytest.raises(stress.StressError):
        stress.judge(folder, ["case.raw"])


def test_garbled_header_fails(tmp_path):
    folder = case_folder(tmp_path)
    data = (folder / "case.raw").read_bytes().replace(b"No. Points: 3", b"No. Points: x")
    (folder / "case.raw").write_bytes(data)
    with pytest.raises((stress.StressError, ValueError)):
        stress.judge(folder, ["case.raw"])


def test_missing_node_fails(tmp_path):
    folder = case_folder(tmp_path, binary=True)
    write_raw(folder / "case.raw", ["time", "in", "out"], [[0, 0, 0], [1e-6, 0.5, 1.0]])
    with pytest.raises(stress.StressError, match="no waveform"):
        stress.judge(folder, ["case.raw"])


def test_unknown_kit_device_fails():
    with pytest.raises(stress.StressError):
        stress.pairs("sky130_fd_pr__nokit_device", ["a", "b"])


def test_time_window_and_labels(tmp_path):
    folder = case_folder(tmp_path, binary=True)
    whole = stress.judge(folder, ["case.raw"])["case"]
    vectors = stress.read_raw(folder / "case.raw")
    times = vectors["time"]
    results = stress.judge(folder, ["last=case.raw@1.5e-6:3e-6", "all=case.raw"])
    assert results["all"] == whole
    last = stress.worst(stress.flatten(*stress.parse((CASES / "cells.spice").read_text()
                                                     + (CASES / "run.sp").read_text())),
                        {key: values[times >= 1.5e-6] for key, values in vectors.items()})
    assert results["last"] == last
    assert results["last"][0] < whole[0]


@pytest.mark.parametrize("argument", ["a=case.raw@2:1", "a=case.raw@x:1", "a b=case.raw", "=@1:2"])
def test_garbled_window_fails(tmp_path, argument):
    with pytest.raises(stress.StressError):
        stress.judge(case_folder(tmp_path), [argument])


def test_window_with_no_point_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no point"):
        stress.judge(case_folder(tmp_path), ["late=case.raw@1:2"])
