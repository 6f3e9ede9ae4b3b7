import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import count  # noqa: E402


@pytest.fixture(scope="module")
def cells():
    return count.load()


def test_no_standard_cell_in_the_analog_netlist(cells):
    standard = count.subcircuits(count.STDCELLS.read_text())
    used = {model for body in cells.values() for _, model in body if model in standard}
    assert not used, f"standard cells in the analog netlist: {sorted(used)}"


def test_whole_circuit_within_its_budget(cells):
    assert count.count(cells, count.TOP, {}) <= count.TOTAL_BUDGET


@pytest.mark.parametrize("cell", sorted(count.BUDGET))
def test_block_within_its_budget(cells, cell, request):
    if cell in count.LISTED_OVER:
        request.applymarker(pytest.mark.xfail(reason=f"listed miss: {count.LISTED_OVER[cell]}", strict=True))
    assert count.count(cells, cell, {}) <= count.BUDGET[cell]


def test_counts_a_known_hierarchy():
    text = """.subckt leaf a b
xm1 a b b b sg13_lv_nmos w=1u l=1u
xm2 a b b b sg13_lv_pmos w=1u l=1u
.ends
.subckt top a b
x1 a b leaf
x2 a b leaf
xr1 a b b rppd w=1u l=1u
.ends
"""
    assert count.count(count.subcircuits(text), "top", {}) == 4


def test_make_count_prints_every_block():
    result = subprocess.run([sys.executable, str(ROOT / "scripts/count.py")], capture_output=True, text=True)
    for cell in count.BUDGET:
        assert f"| {cell} |" in result.stdout
    assert f"| {count.TOP} |" in result.stdout
