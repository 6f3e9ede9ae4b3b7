import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/rulecheck.py"
sys.path.insert(0, str(ROOT / "scripts"))
import rulecheck  # noqa: E402

METAL2 = rulecheck.METALS["Metal2"]
METAL3 = rulecheck.METALS["Metal3"]
TOPMETAL2 = rulecheck.METALS["TopMetal2"]
GATPOLY = (5, 0)

# contacted substrate tie at the origin with a tied N+ area beside it
TIE = [(rulecheck.ACTIV, (0, 0, 2, 2)), (rulecheck.PSD, (-0.5, -0.5, 2.5, 2.5)),
       (rulecheck.CONT, (0.92, 0.92, 1.08, 1.08)), (rulecheck.METAL1, (0.5, 0.5, 1.5, 1.5))]
BASE = TIE + [(rulecheck.ACTIV, (7, 0, 9, 2))]


def draw(folder, shapes, name="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def counts(output):
    return {line.split(":")[0]: int(line.split()[1]) for line in output.splitlines()}


def pair(layer, width, space, run, y=100):
    return [(layer, (0, y, width, y + run)), (layer, (width + space, y, 2 * width + space, y + run))]


CASES = {
    "nplus_at_15um": (TIE + [(rulecheck.ACTIV, (17, 0, 18, 1))], "LU.b", 0),
    "nplus_at_25um": (TIE + [(rulecheck.ACTIV, (27, 0, 28, 1))], "LU.b", 1),
    "nplus_at_21um_diagonal": (TIE + [(rulecheck.ACTIV, (17, 17, 18, 18))], "LU.b", 1),
    "nplus_strip_reaching_past_20um": (TIE + [(rulecheck.ACTIV, (17, 0, 30, 1))], "LU.b", 1),
    "nplus_in_nwell_at_25um": (TIE + [(rulecheck.ACTIV, (27, 0, 28, 1)), (rulecheck.NWELL, (26, -1, 29, 2))],
                               "LU.b", 0),
    "tap_without_contact": ([shape for shape in TIE if shape[0] != rulecheck.CONT]
                            + [(rulecheck.ACTIV, (5, 0, 6, 1))], "LU.b", 1),
    "metal1_at_0.20um": (BASE + pair(rulecheck.METAL1, 1, 0.20, 2), "M1.e", 1),
    "metal1_at_0.25um": (BASE + pair(rulecheck.METAL1, 1, 0.25, 2), "M1.e", 0),
    "metal3_at_0.23um": (BASE + pair(METAL3, 1, 0.23, 2), "M3.e", 1),
    "metal3_at_0.25um": (BASE + pair(METAL3, 1, 0.25, 2), "M3.e", 0),
    "metal2_neighbour_at_0.5um": (BASE + [(METAL2, (0, 100, 12, 112)), (METAL2, (12.5, 100, 12.8, 112))],
                                  "M2.f", 1),
    "metal2_neighbour_at_0.7um": (BASE + [(METAL2, (0, 100, 12, 112)), (METAL2, (12.7, 100, 13, 112))],
                                  "M2.f", 0),
    "topmetal2_at_4um": (BASE + pair(TOPMETAL2, 6, 4, 60), "TM2.bR", 1),
    "topmetal2_at_6um": (BASE + pair(TOPMETAL2, 6, 6, 60), "TM2.bR", 0),
}


@pytest.mark.parametrize("case", CASES)
def test_rule(tmp_path, case):
    shapes, rule, expected = CASES[case]
    result = run(draw(tmp_path, shapes), "core")
    found = counts(result.stdout)
    assert found[rule] == expected, result.stdout
    assert sum(found.values()) == expected, result.stdout
    assert result.returncode == (1 if expected else 0), result.stdout + result.stderr


def test_violation_is_placed(tmp_path):
    result = run(draw(tmp_path, CASES["nplus_at_25um"][0]))
    assert "LU.b: 1 violation" in result.stdout
    assert "at (27.500, 0.500)" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "core")
    assert result.returncode != 0
    assert "no file" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run(draw(tmp_path, BASE), "other")
    assert result.returncode != 0
    assert "no cell other" in result.stderr


def test_gds_without_the_layers_fails(tmp_path):
    result = run(draw(tmp_path, [(GATPOLY, (0, 0, 1, 1))]), "core")
    assert result.returncode != 0
    assert "LU.b: cannot check" in result.stdout
    assert "wide-metal spacing: cannot check" in result.stdout


def test_metal_without_activ_fails(tmp_path):
    result = run(draw(tmp_path, pair(rulecheck.METAL1, 1, 0.25, 2)), "core")
    assert result.returncode != 0
    assert "LU.b: cannot check" in result.stdout
