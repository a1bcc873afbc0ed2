import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump_junctions  # noqa: E402

SCHEMATIC = (ROOT / "spice/ess_pump.sp").read_text()


def flat_pump(nmos_fingers=64, pmos_fingers=64):
    lines = [".subckt ess_pump VIN PHI1 PHI2 OUT1 OUT2 OUT3 VOUT VSS"]
    for index in range(nmos_fingers):
        lines.append(f"X{index} xstage1_a xstage1_b VIN VIN sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35")
    for index in range(nmos_fingers, nmos_fingers + pmos_fingers):
        width = 6 if index < nmos_fingers + 48 else 1.5
        lines.append(f"X{index} xstage1_a xstage1_b OUT1 OUT1 sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35")
    lines.append(f"X{nmos_fingers + pmos_fingers} xstage1_a PHI1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30")
    lines.append(".ends ess_pump")
    return "\n".join(lines) + "\n"


def test_schematic_probes():
    probes = pump_junctions.pump_devices(SCHEMATIC)
    assert len(probes) == 16
    assert "@m.xdut.xpump.xstage1.xmna.msky130_fd_pr__nfet_01v8_lvt" in probes
    assert "@m.xdut.xpump.xstage4.xmpb.msky130_fd_pr__pfet_01v8_lvt" in probes


def test_extracted_probes_skip_capacitors():
    probes = pump_junctions.pump_devices(flat_pump())
    assert len(probes) == 128
    assert probes[0] == "@m.xdut.xpump.x0.msky130_fd_pr__nfet_01v8_lvt"
    assert probes[-1] == "@m.xdut.xpump.x127.msky130_fd_pr__pfet_01v8_lvt"


@pytest.mark.parametrize("nmos, pmos", [(63, 64), (64, 63), (64, 128)])
def test_missing_or_extra_finger_fails(nmos, pmos):
    with pytest.raises(pump_junctions.BenchError):
        pump_junctions.pump_devices(flat_pump(nmos, pmos))


def test_device_dropped_from_schematic_fails():
    garbled = SCHEMATIC.replace("XMPB B A OUT OUT", "* XMPB B A OUT OUT")
    with pytest.raises(pump_junctions.BenchError, match="PMOS widths"):
        pump_junctions.pump_devices(garbled)


def test_no_pump_fails():
    with pytest.raises(pump_junctions.BenchError, match="no subcircuit ess_pump"):
        pump_junctions.pump_devices(SCHEMATIC.replace("ess_pump VIN", "other VIN"))


def test_probe_deck_includes_the_other_blocks(tmp_path):
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.sp"), "SIGNOFF_NETLIST": str(tmp_path / "netlist.sp"),
                   "SIGNOFF_VDD": "0.6", "SIGNOFF_VHOLD": "1.95", "SIGNOFF_ILOAD": "1e-6"}
    deck = pump_junctions.probe_deck(["@m.xdut.xpump.x0.msky130_fd_pr__nfet_01v8_lvt"], environment)
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    for block in pump_junctions.OTHER_BLOCKS:
        assert str(ROOT / block) in includes
    assert "save @m.xdut.xpump.x0.msky130_fd_pr__nfet_01v8_lvt[ibd]" in deck
