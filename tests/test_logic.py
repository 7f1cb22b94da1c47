# ---------------------------------------------------------------------------
# test_logic.py : directed Icarus checks of trim_search
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_trim_search_directed(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    image = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "rtl/trim_search.sv"), str(ROOT / "tb/trim_search_tb.sv")],
        check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         timeout=300, check=True)

    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, f"no summary line in the bench output:\n{run.stdout}"
    passed, failed = map(int, summary.groups())
    assert failed == 0, run.stdout
    assert passed > 400
