import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from loop_break import break_gate  # noqa: E402

CELL = """* two cells
.subckt other A B
XMI1 A B B B sg13_lv_nmos w=1u l=1u
.ends
.subckt amp VDD VSS IN
+ OUT
XMI1 load IN tail VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XMI2 OUT IN tail VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends
"""


def test_moves_only_the_named_gate():
    probe = break_gate(CELL, "amp", "XMI1", "SENSE")
    lines = probe.splitlines()
    assert lines[0] == ".subckt amp_probe VDD VSS IN"
    assert lines[1] == "+ OUT SENSE"
    assert "XMI1 load SENSE tail VSS sg13_lv_nmos w=4u l=1u ng=2 m=1" in lines
    assert "XMI2 OUT IN tail VSS sg13_lv_nmos w=4u l=1u ng=2 m=1" in lines
    assert "other" not in probe


@pytest.mark.parametrize("cell, device", [("amp", "XMI3"), ("missing", "XMI1")])
def test_a_device_or_cell_not_found_fails(cell, device):
    with pytest.raises(ValueError):
        break_gate(CELL, cell, device, "SENSE")


def test_a_device_named_twice_fails():
    with pytest.raises(ValueError):
        break_gate(CELL.replace("XMI2", "XMI1"), "amp", "XMI1", "SENSE")


def test_command_fails_on_a_garbled_netlist(tmp_path):
    source = tmp_path / "amp.spice"
    source.write_text(".subckt amp VDD VSS IN OUT\nXMI1 load\n.ends\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/loop_break.py"), str(source),
                             str(tmp_path / "probe.spice"), "amp", "XMI1", "SENSE"], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "probe.spice").exists()
