import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import power_split  # noqa: E402
import stress  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "power_split.py"
NS = 1e-9
UA = 1e-6

# GAP CASE
# PHI1 rises 100 to 110 ns and falls 500 to 510 ns, PHI2 rises 600 to 610 ns and falls 900 to 910 ns,
# on a 0.6 V VDRV. Samples sit on the corners only, so every mid-swing crossing lies between two.
# VDRV carries 21 uA on PHI1's plateau, 11 uA on PHI2's and 1 uA elsewhere, linear across each edge.
GAP = [  # ns, PHI1, PHI2, uA
    (0, 0.0, 0.0, 1.0), (100, 0.0, 0.0, 1.0), (110, 0.6, 0.0, 21.0), (500, 0.6, 0.0, 21.0),
    (510, 0.0, 0.0, 1.0), (600, 0.0, 0.0, 1.0), (610, 0.0, 0.6, 11.0), (900, 0.0, 0.6, 11.0),
    (910, 0.0, 0.0, 1.0),
]

# OVERLAP CASE
# On a 1 V VDRV, PHI2 crosses 0.5 V upward at 493 ns and PHI1 downward at 500 ns, so both are high
# for 7 ns; PHI2 falls through 0.5 V at 995 ns and PHI1 rises through it at 1005 ns, 10 ns both low.
OVERLAP = [
    (0, 0.0, 0.0, 10.0), (10, 1.0, 0.0, 10.0), (488, 1.0, 0.0, 10.0), (495, 1.0, 0.7, 10.0),
    (498, 0.7, 1.0, 10.0), (505, 0.0, 1.0, 10.0), (990, 0.0, 1.0, 10.0),
]


def waves(period, periods=4, supply=0.6, swap=False):
    rows = []
    for index in range(periods):
        for time, first, second, current in period:
            if swap:
                first, second = second, first
            rows.append((1000 * index + time, first, second, current))
    rows.append((1000 * periods, 0.0, 0.0, rows[0][3]))
    time, first, second, current = (np.array(column, dtype=float) for column in zip(*rows))
    return {"time": time * NS, "phi1": first, "phi2": second, "vsw": np.full(len(time), supply),
            "i(vdrv)": current * UA}


# as the deck prints it
WINDOW = "t_begin = 1.050000000000e-07\nt_end = 3.105000000000e-06\nperiods = 3.000000000000e+00"


def write_case(folder, vectors, window=WINDOW):
    names = list(vectors)
    labels = {"time": ("time", "time"), "i(vdrv)": ("i(vdrv)", "current")}
    lines = ["Title: power split case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    for index, name in enumerate(names):
        label, kind = labels.get(name, (f"v({name})", "voltage"))
        lines.append(f"\t{index}\t{label}\t{kind}")
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    (folder / "power.raw").write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    (folder / "window.txt").write_text(window + "\n")
    return folder


def run_tool(folder):
    return subprocess.run([sys.executable, str(TOOL), "--dir", str(folder), "power.raw", "window.txt"],
                          capture_output=True, text=True)


def test_gap_case_known_split():
    parts = power_split.split(waves(GAP), 105 * NS, 3105 * NS, 3)
    # per period in fC: PHI1 397.5 x 21 + 2.5 x 1, PHI2 297.5 x 11 + 2.5 x 1, both low the 375 left of 12000
    assert parts["phi1"][0] == pytest.approx(8.35 * UA, rel=1e-9)
    assert parts["phi2"][0] == pytest.approx(3.275 * UA, rel=1e-9)
    assert parts["both_low"][0] == pytest.approx(0.375 * UA, rel=1e-9)
    assert parts["both_high"] == (0.0, 0.0)
    assert parts["both_low"][1] == pytest.approx(300 * NS, rel=1e-9)
    assert parts["phi1"][1] == pytest.approx(400 * NS, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_lines_keep_their_own_charge_in_both_orders(swap):
    parts = power_split.split(waves(GAP, swap=swap), 105 * NS, 3105 * NS, 3)
    larger, smaller = ("phi2", "phi1") if swap else ("phi1", "phi2")
    assert parts[larger][0] == pytest.approx(8.35 * UA, rel=1e-9)
    assert parts[smaller][0] == pytest.approx(3.275 * UA, rel=1e-9)


def test_overlap_case_known_split():
    parts = power_split.split(waves(OVERLAP, supply=1.0), 5 * NS, 3005 * NS, 3)
    assert parts["both_high"][1] == pytest.approx(7 * NS, rel=1e-9)
    assert parts["both_low"][1] == pytest.approx(10 * NS, rel=1e-9)
    assert parts["phi1"][0] == pytest.approx(4.88 * UA, rel=1e-9)
    assert parts["phi2"][0] == pytest.approx(4.95 * UA, rel=1e-9)
    assert parts["both_high"][0] == pytest.approx(0.07 * UA, rel=1e-9)
    assert parts["both_low"][0] == pytest.approx(0.10 * UA, rel=1e-9)


def test_mid_swing_is_half_of_vdrv():
    # A 1.2 V VDRV puts mid swing at the lines' 0.6 V plateau, so neither line is ever above it.
    with pytest.raises(power_split.SplitError, match="never rises"):
        power_split.split(waves(GAP, supply=1.2), 105 * NS, 3105 * NS, 3)


def test_command_prints_figures(tmp_path):
    result = run_tool(write_case(tmp_path, waves(GAP)))
    assert result.returncode == 0, result.stderr
    assert "idrv_phi1_ua = 8.3500" in result.stdout
    assert "idrv_both_low_ua = 0.3750" in result.stdout
    assert "t_both_low_ns = 300.000" in result.stdout


def test_missing_raw_fails(tmp_path):
    folder = write_case(tmp_path, waves(GAP))
    (folder / "power.raw").unlink()
    result = run_tool(folder)
    assert result.returncode != 0 and "idrv_" not in result.stdout


def test_missing_line_fails(tmp_path):
    vectors = waves(GAP)
    del vectors["phi2"]
    result = run_tool(write_case(tmp_path, vectors))
    assert result.returncode != 0 and "phi2" in result.stderr and "idrv_" not in result.stdout


def test_truncated_raw_fails(tmp_path):
    folder = write_case(tmp_path, waves(GAP))
    data = (folder / "power.raw").read_bytes()
    (folder / "power.raw").write_bytes(data[:-16])
    with pytest.raises(stress.StressError):
        stress.read_raw(folder / "power.raw")
    assert run_tool(folder).returncode != 0


@pytest.mark.parametrize("window", [
    "",
    "t_begin = 1.05e-07\nt_end = 3.105e-06",
    "t_begin = 1.05e-07\nt_end = x\nperiods = 3",
    "t_begin = 3.105e-06\nt_end = 1.05e-07\nperiods = 3",
    "t_begin = 1.05e-07\nt_end = 3.105e-06\nperiods = 0",
    "t_begin = 1.05e-07\nt_end = 3.105e-06\nperiods = 2.5",
    "t_begin = 1.05e-07\nt_end = 3.105e-06\nperiods = 3\nt_stop = 4e-06",
    "t_begin = 1.05e-07\nt_end = 3.105e-06\nperiods 3",
    "1.05e-07 3.105e-06 3",
])
def test_garbled_window_fails(tmp_path, window):
    result = run_tool(write_case(tmp_path, waves(GAP), window))
    assert result.returncode != 0 and "idrv_" not in result.stdout


def test_window_outside_the_run_fails():
    with pytest.raises(power_split.SplitError, match="outside the run"):
        power_split.split(waves(GAP), 105 * NS, 5105 * NS, 5)


# DECK WINDOW
# The power testbench's window and line sections, run by ngspice on waveforms loaded from a raw file
DECK = (Path(__file__).resolve().parents[1] / "benches" / "power.sp").read_text()
PERIOD_NS = 700.0
# one PHI1 rise: fast to 0.5 V, then slow to the rail, as a loaded line rises
RISE = [(-5.0, 0.0), (-2.07, 0.01), (2.93, 0.189), (7.87, 0.52), (11.03, 0.552), (100.0, 0.6), (340.0, 0.6),
        (350.0, 0.0)]


def line_waves(first_ns, periods):
    time, level = [0.0], [0.0]
    for index in range(periods):
        for offset, value in RISE:
            time.append(first_ns + index * PERIOD_NS + offset)
            level.append(value)
    time.append(time[-1] + 100.0)
    level.append(0.0)
    count = len(time)
    return {"time": np.array(time) * NS, "phi1": np.array(level), "phi2": np.zeros(count),
            "vsw": np.full(count, 0.6), "i(vdrv)": np.full(count, UA)}


def run_window(folder, vectors):
    write_case(folder, vectors)
    (folder / "power.raw").rename(folder / "case.raw")
    start, end = DECK.index("* WINDOW"), DECK.index("* CURRENTS")
    # batch mode wants an analysis, so a resistor's operating point runs before the load
    (folder / "case.sp").write_text("window case\nRdummy dummy 0 1\n.control\nset num_threads=1\nop\n"
                                    "load case.raw\n" + DECK[start:end] + ".endc\n.end\n")
    return subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)


def test_deck_window_starts_at_the_first_rise(tmp_path):
    # The first rise after 100 us crosses 0.3 V between the first and second time points after 100 us,
    # where ngspice 45's meas when extrapolates from the next step and reads 99.98595 us.
    first = 100000.0 - 2.93 + 100.0 / 1e6
    result = run_window(tmp_path, line_waves(first - 10 * PERIOD_NS, 75))
    assert result.returncode == 0, result.stdout + result.stderr
    begin, end, periods = power_split.read_window(tmp_path / "power_window.txt")
    crossing = first + 2.93 + (0.3 - 0.189) / (0.52 - 0.189) * (7.87 - 2.93)
    assert begin == pytest.approx(crossing * NS, abs=1e-15)
    assert end == pytest.approx((crossing + 60 * PERIOD_NS) * NS, abs=1e-15)
    assert periods == 60
    assert (tmp_path / "power.raw").is_file()


def test_deck_window_needs_60_periods(tmp_path):
    result = run_window(tmp_path, line_waves(99000.0, 60))
    assert "no 60 clock periods after 100 us" in result.stdout
    assert result.returncode != 0
    assert not (tmp_path / "power_window.txt").exists()
