import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# a two-pole loop of controlled sources, broken between a 10 kOhm return side and a forward
# input of 100 kOhm and 1 pF, with the supply and trim sources that the control section alters
GM1, R1, C1 = 1e-3, 100e3, 159e-12
GM2, R2, C2 = 1e-4, 100e3, 0.05e-12
RIN, CIN, ROUT = 100e3, 1e-12, 10e3


def loop(sign):
    return f"""known two-pole loop
Vsupply vdd 0 1.2
{chr(10).join(f"Vtrim{bit} trim{bit} 0 0" for bit in range(7))}
{chr(10).join(f"Rtrim{bit} trim{bit} 0 1meg" for bit in range(7))}
Vinject vrsense vr dc 0 ac 0
Iinject 0 vr dc 0 ac 0
G1 0 first vrsense 0 {GM1}
R1 first 0 {R1}
C1 first 0 {C1}
E1 buffered 0 first 0 1
G2 {"second 0" if sign > 0 else "0 second"} buffered 0 {GM2}
R2 second 0 {R2}
C2 second 0 {C2}
E2 out 0 second 0 1
Rout out vr {ROUT}
Rin vrsense 0 {RIN}
Cin vrsense 0 {CIN}
"""


def expected_margin():
    frequency = np.logspace(2, 9, 200001)
    s = 2j * np.pi * frequency
    forward = 1 / (1 / RIN + s * CIN)
    gain = GM1 * R1 / (1 + s * R1 * C1) * GM2 * R2 / (1 + s * R2 * C2) * forward / (forward + ROUT)
    unity = np.argmax(np.abs(gain) < 1)
    return 180 + np.degrees(np.unwrap(np.angle(gain)))[unity]


def run(tmp_path, sign):
    body = (ROOT / "benches/iref_loop.spice").read_text()
    control = re.search(r"^\.control$.*^\.endc$", body, re.M | re.S)
    assert control, "benches/iref_loop.spice has no control section"
    (tmp_path / "loop.sp").write_text(loop(sign) + control.group(0) + "\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)


def test_margin_of_a_known_loop(tmp_path):
    result = run(tmp_path, +1)
    assert result.returncode == 0, result.stdout[-2000:]
    found = re.findall(r"^phase_margin_deg = (\S+)", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:]
    margin = expected_margin()
    assert 30 < margin < 70
    assert float(found[0]) == pytest.approx(margin, abs=0.2)


def test_positive_feedback_fails(tmp_path):
    result = run(tmp_path, -1)
    assert result.returncode != 0
    assert "positive feedback at DC" in result.stdout
    assert "phase_margin_deg" not in result.stdout
