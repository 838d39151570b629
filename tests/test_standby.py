import os
import subprocess
import sys

import pytest

from tb import spice
from tests.test_ratings import LISTING, VECTORS

SCRIPT = spice.ROOT / "tb" / "standby.py"


def raw(vectors):
    names = list(vectors)
    lines = ["Title: standby", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{vectors[names[0]]:.15e}")
    lines += [f"\t{vectors[name]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def write(folder, listing=LISTING, vectors=VECTORS, log="Total analysis time (seconds) = 2.5\n"):
    (folder / "standby_listing.txt").write_text(listing)
    (folder / "standby.raw").write_text(raw(vectors))
    (folder / "run.log").write_text(log)


def test_standby_prints_the_held_ratings_and_cpu(tmp_path):
    write(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()
               if " = " in line and not line.startswith("#")}
    assert figures["hbt_vce_max_v"] == pytest.approx(1.5)
    assert figures["lv_vds_max_v"] == pytest.approx(1.8)
    assert figures["hv_vgs_max_v"] == pytest.approx(1.1)
    assert figures["cpu_s"] == pytest.approx(2.5)


@pytest.mark.parametrize("missing", ["standby_listing.txt", "standby.raw", "run.log"])
def test_standby_fails_on_a_missing_file(tmp_path, missing):
    write(tmp_path)
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "_max_v" not in result.stdout


def test_standby_fails_when_no_hbt_conducts(tmp_path):
    vectors = dict(VECTORS)
    vectors["i(@q.xcnt.xgatq.qnpn13g2[ic])"] = 0.0
    write(tmp_path, vectors=vectors)
    assert run(tmp_path).returncode != 0
