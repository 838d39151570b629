import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import pump_code  # noqa: E402

SOURCES = [ROOT / "rtl" / name for name in (
    "sync2.sv", "reset_sync.sv", "fdiv_count.sv", "lockdet.sv", "drift.sv", "seq.sv", "standby.sv",
    "triangle.sv", "spread_sync.sv", "regs.sv", "mash111.sv", "gimbalclock_logic.sv")]
TOP = "gimbalclock_logic"
BENCH_DIR = ROOT / "tests" / "logic"
BENCH_MODULE = BENCH_DIR / "logic_bench.py"
RESET_BENCH = BENCH_DIR / "tb_logic_reset.sv"
TOOLS = Path("/usr/local/bin")
CASE = re.compile(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class LogicBenchError(RuntimeError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def thresholds():
    """The sequencer's gain thresholds as whole counts: a count below ceil(t) is below t."""
    values = [-(-value // 1) for value in pump_code.count_thresholds()]
    if len(values) != 3 or values != sorted(values) or values[0] <= 0:
        raise LogicBenchError(f"pump code thresholds {values} are not three rising counts")
    return dict(zip(("GAIN_THRESHOLD_LOW", "GAIN_THRESHOLD_MID", "GAIN_THRESHOLD_HIGH"), map(int, values)))


def expected_cases(text):
    names = CASE.findall(text)
    if not names:
        raise LogicBenchError("the bench module declares no case")
    return names


def case_outcomes(results_xml, names):
    """Pass or fail of every case from cocotb's results file; a case missing from it failed."""
    path = Path(results_xml)
    if not path.is_file():
        raise LogicBenchError(f"{path} is missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicBenchError(f"{path}: {error}") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcomes[case.get("name")] = not failed
    return {name: outcomes.get(name, False) for name in names}


def read_checks(path):
    checks = []
    if not Path(path).is_file():
        return checks
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            checks.append((entry["case"], entry["check"], bool(entry["ok"]), entry.get("detail", "")))
        except (ValueError, KeyError, TypeError):
            raise LogicBenchError(f"{path}:{number}: unreadable check line") from None
    return checks


def failures(outcomes, checks):
    """Failed checks, plus one for every case that failed without a failed check of its own."""
    failed = [(case, check, detail) for case, check, ok, detail in checks if not ok]
    cases_with_misses = {case for case, _, _ in failed}
    for case, passed in outcomes.items():
        if not passed and case not in cases_with_misses:
            failed.append((case, "case did not complete", ""))
    return failed


def unknown_outputs(text):
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no unknown_outputs line")
    return int(found[0])


def tool_path():
    for tool in ("iverilog", "vvp"):
        if not (TOOLS / tool).is_file():
            raise LogicBenchError(f"{TOOLS / tool} is missing")
    return f"{TOOLS}:{os.environ.get('PATH', '')}"


def synth_script(sources, top=TOP):
    """Yosys script that synthesises the logic and fails on any latch."""
    files = " ".join(str(source) for source in sources)
    return (f"read_slang {files} --top {top}; synth -top {top}; "
            f"select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_* t:$sr; stat")


def reset_test(folder, path):
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_logic_reset",
                               *map(str, SOURCES), str(RESET_BENCH)],
                              capture_output=True, text=True, env={**os.environ, "PATH": path})
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PATH": path})
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicBenchError(f"the reset test stopped with exit {ran.returncode}")
    return unknown_outputs(ran.stdout)


def cocotb_bench(folder, path):
    from cocotb_tools.runner import get_runner

    os.environ["PATH"] = path
    if str(BENCH_DIR) not in sys.path:
        sys.path.insert(0, str(BENCH_DIR))
    checks_file = folder / "checks.jsonl"
    checks_file.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=[*SOURCES, BENCH_DIR / "tb_logic.sv"], hdl_toplevel="tb_logic", build_dir=build,
                 parameters=thresholds(), timescale=("1ps", "1fs"), always=True,
                 log_file=folder / "build.log")
    results = runner.test(test_module="logic_bench", hdl_toplevel="tb_logic", build_dir=build,
                          test_dir=folder, results_xml="results.xml", seed=1,
                          extra_env={"LOGIC_CHECKS": str(checks_file)},
                          log_file=folder / "bench.log")
    names = expected_cases(BENCH_MODULE.read_text())
    return case_outcomes(results, names), read_checks(checks_file)


def main():
    # one thread for the plant's matrix work, which otherwise spreads over every core
    for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = tool_path()
    before = children_cpu()

    unknown = reset_test(folder, path)
    outcomes, checks = cocotb_bench(folder, path)
    failed = failures(outcomes, checks)

    for case, passed in outcomes.items():
        print(f"case {case}: {'pass' if passed else 'MISS'}")
    for case, check, detail in failed:
        print(f"miss {case}: {check} {detail}".rstrip())
    print(f"failures = {len(failed)}")
    print(f"cases = {len(outcomes)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {children_cpu() - before:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicBenchError, subprocess.SubprocessError, OSError, SystemExit) as failure:
        if isinstance(failure, SystemExit) and failure.code in (0, None):
            raise
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
