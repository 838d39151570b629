import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import logic  # noqa: E402


def synthesise(sources, top):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    return subprocess.run(["yosys", "-p", logic.synth_script(sources, top)], capture_output=True, text=True,
                          timeout=300)


def test_logic_synthesises_without_latches():
    result = synthesise(logic.SOURCES, logic.TOP)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert "Latch inferred" not in result.stdout
    assert "=== gimbalclock_logic ===" in result.stdout


def test_a_latch_fails_the_check(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text("module latch (input logic g, input logic d, output logic q);\n"
                      "  always_latch if (g) q = d;\nendmodule\n")
    result = synthesise([source], "latch")
    assert result.returncode != 0
