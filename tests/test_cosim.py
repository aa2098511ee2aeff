import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_case(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = (ROOT / "tests/cases/ctrl_cosim.sp").read_text().replace("/opt/pdk/", pdk.rstrip("/") + "/")
    copy = tmp_path / "ctrl_cosim.sp"
    copy.write_text(deck)
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True)
    run = subprocess.run(["ngspice", "-b", str(copy)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    return dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))


# CONTROLLER IN D_COSIM
# The stand-in latch falls at the third sampled edge after the step, so the frame must read count 3, pass 1.
def test_controller_frame_in_cosim(tmp_path):
    result = run_case(tmp_path)
    assert float(result["reset_mismatches"]) == 0
    assert float(result["preset_clocks"]) == 10
    assert float(result["frame_clocks"]) == pytest.approx(9, abs=0.05)
    assert int(float(result["frame_count"])) == 3
    assert int(float(result["frame_pass"])) == 1

