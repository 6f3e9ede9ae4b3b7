import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build/netlist"
CELLS = ["bias", "iref", "rtrim", "capbank", "integ", "comp", "latch"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def transistors(text):
    """Instance names and models of the kit transistors a cell places itself."""
    return re.findall(r"^(X\S+) .* (sg13_lv_[np]mos) ", text, re.M | re.I)


@pytest.mark.parametrize("cell", CELLS)
def test_every_transistor_has_junction_areas(cell, tmp_path):
    netlist = NETLISTS / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} is missing: run make netlists first"
    text = re.sub(r"\n\+", " ", netlist.read_text())
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.M | re.I).group(1).split()
    devices = transistors(text)
    assert devices, f"{cell} places no transistor of its own"

    # the kit's subcircuit computes the areas while the instance is set up, before any analysis
    show = [f"show n.xcell.{name.lower()}.n{model.lower()} : as ad" for name, model in devices]
    deck = [f"junction areas of {cell}", f".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
            ".lib cornerCAP.lib cap_typ",
            f".include {netlist}", f"xcell {' '.join(f'n{index}' for index in range(len(ports)))} {cell}",
            ".control", "setcirc", *show, "quit 0", ".endc", ".end"]
    (tmp_path / "areas.sp").write_text("\n".join(deck) + "\n")
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text().replace("$PDK_ROOT/$PDK", str(KIT))
    (tmp_path / ".spiceinit").write_text(init)
    result = subprocess.run(["ngspice", "-b", "areas.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    areas = [float(value) for value in re.findall(r"^\s+a[sd]\s+(\S+)", result.stdout, re.M)]
    assert len(areas) == 2 * len(devices), f"read {len(areas)} areas for {len(devices)} transistors"
    assert min(areas) > 0.0, f"{cell} has a transistor with a zero junction area"
