import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tb import crossings, spice

LIMITS = spice.ROOT / "signoff" / "gimbalclock.limits.toml"


def header_lines(name):
    return crossings.header_text(name, crossings.CROSSINGS[name]).splitlines()


def test_cold_slow_header():
    lines = header_lines("cold_slow")
    assert lines[0] == "* cold_slow"
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert lines[-3:] == [".temp -40", ".param vdd=2.375", ".param vdd_logic=1.14"]


def test_passives_against_transistors():
    fast_devices = [line.split()[-1] for line in header_lines("slow_passives") if line.startswith(".lib")]
    slow_devices = [line.split()[-1] for line in header_lines("fast_passives") if line.startswith(".lib")]
    assert fast_devices == ["mos_ff", "mos_ff", "res_wcs", "cap_wcs", "hbt_bcs", "dio_ff"]
    assert slow_devices == ["mos_ss", "mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ss"]
    assert ".temp 27" in header_lines("slow_passives")


def test_header_libraries_exist():
    for line in header_lines("hot_fast"):
        if line.startswith((".lib", ".include")):
            path = Path(line.split()[1])
            assert path.is_file(), path


def test_no_crossing_is_a_signoff_corner():
    keys = ("process", "res", "cap", "hbt", "vdd", "temp")
    corners = []
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        values = {key: corner.get(key, "typ") for key in keys}
        values["vdd_logic"] = corner["params"]["vdd_logic"]
        corners.append(values)
    for name, crossing in crossings.CROSSINGS.items():
        assert {key: crossing[key] for key in (*keys, "vdd_logic")} not in corners, name
        assert crossing["corner"] in {corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def test_bad_crossings_fail():
    crossing = dict(crossings.CROSSINGS["cold_slow"])
    del crossing["temp"]
    with pytest.raises(crossings.CrossingError, match="temp"):
        crossings.header_text("broken", crossing)
    with pytest.raises(crossings.CrossingError, match="res"):
        crossings.header_text("broken", crossings.CROSSINGS["cold_slow"] | {"res": "worst"})
    with pytest.raises(crossings.CrossingError, match="process"):
        crossings.header_text("broken", crossings.CROSSINGS["cold_slow"] | {"process": "sf"})


def test_environment_feeds_the_benches(monkeypatch, tmp_path):
    values = crossings.environment(crossings.CROSSINGS["hot_fast"], tmp_path)
    assert values["SIGNOFF_HEADER"] == str(tmp_path / "header.spice")
    assert values["SIGNOFF_NETLIST"] == str(tmp_path / "cells.spice")
    assert values["SIGNOFF_TEMP"] == "125"
    assert values["SIGNOFF_CORNER"] == "fast"
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert spice.supplies() == (2.375, 1.14)


def test_rows_of_each_bench():
    benches, cells, rows = crossings.load_config()
    assert set(crossings.limits(rows, "div")) == {"div_count", "retime_margin"}
    assert set(crossings.limits(rows, "pump")) == {"ref_spur"}
    assert set(crossings.limits(rows, "bias_startup")) == {"bias_startup", "bias_hbt_vce"}
    covered = {cell for name in crossings.BENCHES for cell in benches[name]["cell"]}
    assert covered == set(cells)


def test_netlist_holds_the_cells():
    benches, cells, _ = crossings.load_config()
    text = crossings.netlist_text(benches["bias_startup"], cells)
    assert ".subckt bias " in text and ".subckt window_comp " in text
    with pytest.raises(crossings.CrossingError, match="nocell"):
        crossings.netlist_text({"name": "probe", "cell": ["bias", "nocell"]}, cells)


OUTPUT = """band = 10  (lock band of the corner, ring runs)
# band 3 at 1.2 V
ref_spur_dbc = -69.512  (pump, filter, pfd and bias as transistors, schematic)
startup_ns = 3.9670000000e+01
cpu_s = 23.4
"""

ROWS = {"ref_spur": {"figure": "ref_spur_dbc", "min": None, "max": -35.0, "unit": "dBc"},
        "bias_startup": {"figure": "startup_ns", "min": None, "max": 50.0, "unit": "ns"}}


def test_figures_of_known_output():
    values = crossings.figures(OUTPUT)
    assert values == {"band": 10.0, "ref_spur_dbc": -69.512, "startup_ns": 39.67, "cpu_s": 23.4}
    judged, cpu = crossings.collect(ROWS, OUTPUT)
    assert cpu == 23.4
    assert [(row["row"], row["value"], row["met"]) for row in judged] == [
        ("ref_spur", -69.512, True), ("bias_startup", 39.67, True)]


def test_miss_is_recorded_not_raised():
    rows = {"low": {"figure": "x", "min": 25.0, "max": None, "unit": "ps"},
            "high": {"figure": "y", "min": None, "max": 0.0, "unit": ""},
            "band": {"figure": "z", "min": 0.8, "max": 1.25, "unit": ""}}
    for x, y, z, expected in ((24.9, 0.0, 0.8, [False, True, True]), (25.0, 1.0, 1.26, [True, False, False]),
                              (60.0, -1.0, 0.79, [True, True, False])):
        judged = crossings.judge({"x": x, "y": y, "z": z, "cpu_s": 1.0}, rows)
        assert [row["met"] for row in judged] == expected


def test_garbled_output_fails():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.collect(ROWS, OUTPUT.replace("-69.512", "-69.5.12"))
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.collect(ROWS, OUTPUT.replace("3.9670000000e+01", "nan"))
    with pytest.raises(crossings.CrossingError, match="twice"):
        crossings.collect(ROWS, OUTPUT + "startup_ns = 41.2\n")
    with pytest.raises(crossings.CrossingError, match="error"):
        crossings.collect(ROWS, "error: band 0 runs at 9.1 GHz\n" + OUTPUT)


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="startup_ns"):
        crossings.collect(ROWS, OUTPUT.replace("startup_ns", "start_ns"))
    with pytest.raises(crossings.CrossingError, match="cpu_s"):
        crossings.collect(ROWS, OUTPUT.replace("cpu_s = 23.4\n", ""))
    with pytest.raises(crossings.CrossingError):
        crossings.collect(ROWS, "")
    with pytest.raises(crossings.CrossingError, match="no row"):
        crossings.collect({}, OUTPUT)


def test_serial_pool_runs_one_at_a_time(tmp_path):
    script = tmp_path / "pool.py"
    script.write_text(
        "import threading, time\n"
        "from concurrent.futures import ThreadPoolExecutor\n"
        "lock, active, most = threading.Lock(), [0], [0]\n"
        "def work(k):\n"
        "    with lock:\n"
        "        active[0] += 1\n"
        "        most[0] = max(most[0], active[0])\n"
        "    time.sleep(0.05)\n"
        "    with lock:\n"
        "        active[0] -= 1\n"
        "    return k\n"
        "with ThreadPoolExecutor(max_workers=2) as pool:\n"
        "    print('order =', sum(pool.map(work, range(4))))\n"
        "print('most =', most[0])\n")
    plain = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60)
    assert crossings.figures(plain.stdout) == {"order": 6.0, "most": 2.0}
    done = subprocess.run([sys.executable, str(spice.ROOT / "tb" / "crossings.py"), "serial", str(script)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert crossings.figures(done.stdout) == {"order": 6.0, "most": 1.0}


def test_bench_command_sees_the_crossing(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text(
        "import os, sys\n"
        "from pathlib import Path\n"
        "header = Path(os.environ['SIGNOFF_HEADER']).read_text()\n"
        "cells = Path(os.environ['SIGNOFF_NETLIST']).read_text()\n"
        "temp = [line.split()[1] for line in header.splitlines() if line.startswith('.temp')][0]\n"
        "print('temp_c =', temp)\n"
        "print('cells =', cells.count('.subckt bias '))\n"
        "print('cpu_s = 0.1')\n"
        "if os.environ['SIGNOFF_VDD'] != '2.375':\n"
        "    print('probe failed: supply', os.environ['SIGNOFF_VDD'])\n"
        "    sys.exit(1)\n")
    bench = {"name": "probe", "cell": ["bias"], "command": f"{sys.executable} {script}"}
    _, cells, _ = crossings.load_config()
    printed = crossings.run_bench("cold_slow", crossings.CROSSINGS["cold_slow"], bench, cells, tmp_path / "run")
    assert crossings.figures(printed) == {"temp_c": -40.0, "cells": 1.0, "cpu_s": 0.1}
    assert (tmp_path / "run" / "command.log").read_text() == printed
    with pytest.raises(crossings.CrossingError, match="probe failed: supply 2.5"):
        crossings.run_bench("slow_passives", crossings.CROSSINGS["slow_passives"], bench, cells, tmp_path / "other")
