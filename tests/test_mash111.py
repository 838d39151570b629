import re
import subprocess
import sys
from pathlib import Path

import pytest

from model import mash

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 1 << 18
CASE = re.compile(r"^case k=(\d+) cycles=(\d+) total=(\d+) histogram=([\d,]+)$")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    build = tmp_path_factory.mktemp("mash111")
    image = build / "tb_mash111.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl" / "mash111.sv"), str(ROOT / "tests" / "rtl" / "tb_mash111.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image), f"+cycles={CYCLES}"],
                         capture_output=True, text=True, timeout=600)
    if ran.returncode != 0 or "done" not in ran.stdout.split():
        pytest.fail(f"vvp failed:\n{ran.stdout}\n{ran.stderr}")

    found = {}
    for line in ran.stdout.splitlines():
        match = CASE.match(line.strip())
        if match:
            histogram = [int(count) for count in match.group(4).split(",")]
            found[int(match.group(1))] = (int(match.group(2)), int(match.group(3)), histogram)
    return found


@pytest.mark.parametrize("k", [11184811, 5592405, 16777215, 1])
def test_mean_follows_k(cases, k):
    cycles, total, histogram = cases[k]
    assert cycles == CYCLES
    expected = 4 + k / 2**24
    assert abs(total / cycles - expected) <= 1e-4 * expected
    # the first stage carries floor(n k / 2^24) and the shaped terms cancel to within 4
    assert abs(total - cycles * expected) <= 5


@pytest.mark.parametrize("k", [11184811, 5592405, 16777215, 1, 0])
def test_s_stays_in_range(cases, k):
    cycles, _, histogram = cases[k]
    assert sum(histogram) == cycles
    assert sum(histogram[1:9]) == cycles


def test_spread_off_uses_several_moduli(cases):
    _, _, histogram = cases[11184811]
    assert all(histogram[s] > 0 for s in range(1, 9))


def test_zero_k_holds_four(cases):
    cycles, total, histogram = cases[0]
    assert total == 4 * cycles
    assert histogram[4] == cycles


def reference_sequence(k_values, acc=(0, 0, 0), carries=(0, 0, 0), s=4):
    """S after each fdiv edge, from the MASH 1-1-1 equations."""
    return mash.swallow_sequence(k_values, acc, carries)


def test_reference_model_mean():
    sequence = reference_sequence([11184811] * 30000)
    assert abs(sum(sequence) / len(sequence) - (4 + 11184811 / 2**24)) < 1e-3


@pytest.mark.parametrize("drive", ["digital", "analog"])
def test_cosim_in_ngspice(tmp_path, drive):
    sys.path.insert(0, str(ROOT))
    from tb.cosim import analog_lines, build_vvp, digital_lines

    preset = (1234567, 7654321, 8000000)
    image = build_vvp(tmp_path / "mash.vvp", k_before=11184811, k_after=5592405,
                      acc_reset=preset, carry_reset=0b101, s_reset=6)
    period = 10e-9
    edges = 60
    step_edge = 30
    step_time = (step_edge + 0.2) * period
    if drive == "digital":
        clock = [
            "vclock clock_control 0 1",
            "aclock clock_control fdiv clock",
            f".model clock d_osc cntl_array=[0 1] freq_array=[0 {1 / period:g}] init_phase=180",
            "+ rise_delay=1e-12 fall_delay=1e-12",
        ]
        instance = digital_lines(image, step_time=step_time)
        listed = "fdiv s3 s2 s1 s0"
    else:
        clock = [f"vclock fdiv 0 pulse(0 1.2 {period - 25e-12:g} 50p 50p {period / 2 - 50e-12:g} "
                 f"{period:g})"]
        instance = analog_lines(image, step_time=step_time)
        instance += [f"c{bit} s{bit} 0 5f" for bit in range(4)]
        listed = "mash_fdiv mash_s3 mash_s2 mash_s1 mash_s0"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = ["mash111 in d_cosim", *clock, *instance, ".control",
            f"tran 1n {(edges + 0.5) * period:g}", f"eprint {listed} > events.txt", ".endc", ".end"]
    (tmp_path / "cosim.cir").write_text("\n".join(deck) + "\n")
    ran = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=tmp_path, capture_output=True,
                         text=True)
    events = tmp_path / "events.txt"
    if ran.returncode != 0 or not events.is_file():
        pytest.fail(f"ngspice failed:\n{ran.stdout}\n{ran.stderr}")

    timeline = []
    for line in events.read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[0][0].isdigit():
            states = [field[0] for field in fields[1:]]
            timeline.append((float(fields[0]), states))
    rising = [time for (time, states), (_, before) in zip(timeline[1:], timeline)
              if states[0] == "1" and before[0] != "1"]
    assert len(rising) == edges

    # s made by edge n is read just before edge n + 1
    sequence = []
    for edge in rising[1:]:
        states = [states for time, states in timeline if time < edge][-1][1:]
        assert all(state in "01" for state in states)
        sequence.append(int("".join(states), 2))
    k_values = [11184811] * step_edge + [5592405] * (edges - step_edge)
    assert sequence == reference_sequence(k_values, preset, (1, 0, 1), 6)[:edges - 1]
