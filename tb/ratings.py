import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import spice  # noqa: E402

RING_DECK = Path(__file__).resolve().with_name("ratings_ring.sp")
PRESCALER_DECK = Path(__file__).resolve().with_name("ratings_prescaler.sp")


# an hbt counts as conducting above this collector current, which a fixed vbe would miss at 125 C
CONDUCTING_A = 1e-6

# the prescaler's settling run must end with vbn this still, where a few mV move a vce by as much
SETTLED_MV = 5.0

# the saturated cmos2cml tail stops some settling runs on a time step too small, at a point that
# moves with the step, so such a run is repeated at a shorter step
MAX_STEPS_NS = (0.2, 0.1, 0.05)

DEVICE = re.compile(r"^\s*\d+\s*:\s*([qn])\.(\S+)\s+(.*)$")
MOS_MODEL = re.compile(r"sg13g2_(lv|hv)_(nmos|pmos)_psp")
HBT_MODEL = re.compile(r"npn13g2")


def devices(listing):
    """HBTs and MOS devices of an expanded ngspice listing: a list of (kind, name, terminals, device),
    where kind is hbt, lv or hv, name the instance path of the kit cell, terminals its c, b, e or d, g, s
    nodes and device the simulator's own instance."""
    found = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        letter, path, rest = match.groups()
        tokens = rest.split()
        if letter == "q":
            if len(tokens) < 6 or not HBT_MODEL.search(tokens[5]):
                raise ValueError(f"unexpected hbt line: {line.strip()[:120]}")
            found.append(("hbt", path.rsplit(".", 1)[0], dict(zip("cbe", tokens[:3])), f"q.{path}"))
        else:
            model = next((token for token in tokens[:6] if ":" in token), "")
            flavour = MOS_MODEL.search(model)
            if flavour:
                found.append((flavour.group(1), path.rsplit(".", 1)[0], dict(zip("dgs", tokens[:3])), f"n.{path}"))
    if not any(item[0] == "hbt" for item in found):
        raise ValueError("the listing holds no npn13G2")
    return found


def read_raw_points(text):
    """Vectors at every point of an ASCII raw file, by their names (v(...) and i(...) as written)."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError("not an ASCII raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if points < 1 or len(numbers) != points * (count + 1):
        raise ValueError(f"the raw file holds {len(numbers)} numbers for {points} points of {count} vectors")
    rows = []
    for point in range(points):
        first = point * (count + 1) + 1
        rows.append(dict(zip(names, (float(number) for number in numbers[first:first + count]))))
    return rows


def read_raw(text):
    """Vectors at the last point of an ASCII raw file."""
    return read_raw_points(text)[-1]


def voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise ValueError(f"no voltage for node {node}") from None


def collector_current(vectors, device):
    try:
        return vectors[f"i(@{device}[ic])"]
    except KeyError:
        raise ValueError(f"no collector current for {device}") from None


def stresses(found, vectors):
    """Per device figure lists: (vce of each conducting hbt) and |vgs|, |vgd|, |vds| of each MOS
    flavour, each a list of (volts, device name)."""
    figures = {"hbt_vce": []}
    for flavour in ("lv", "hv"):
        for quantity in ("vgs", "vgd", "vds"):
            figures[f"{flavour}_{quantity}"] = []
    for kind, name, nodes, device in found:
        level = {terminal: voltage(vectors, node) for terminal, node in nodes.items()}
        if kind == "hbt":
            if collector_current(vectors, device) > CONDUCTING_A:
                figures["hbt_vce"].append((level["c"] - level["e"], name))
        else:
            figures[f"{kind}_vgs"].append((abs(level["g"] - level["s"]), name))
            figures[f"{kind}_vgd"].append((abs(level["g"] - level["d"]), name))
            figures[f"{kind}_vds"].append((abs(level["d"] - level["s"]), name))
    return figures


def worst(items):
    """The largest (volts, name) of a list; an empty list or a value that is not finite raises."""
    if not items:
        raise ValueError("no device to judge")
    for value, name in items:
        if not isinstance(value, float) or value != value or abs(value) == float("inf"):
            raise ValueError(f"{name} has no finite value")
    return max(items, key=lambda item: item[0])


def settle(header, netlist, folder):
    """The prescaler's settling run, repeated at a shorter step when it stalls."""
    for attempt, step in enumerate(MAX_STEPS_NS, start=1):
        try:
            text, _ = spice.run_deck(PRESCALER_DECK, header, netlist, folder, "ratings", {"max_step_ns": step})
            break
        except spice.SimulationError:
            log = Path(folder) / "ratings.log"
            stalled = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stalled or attempt == len(MAX_STEPS_NS):
                raise
            print(f"note: the settling run stopped on a time step too small at {step:g} ns, repeated")
    drift = spice.measured(text, "vbn_drift_mv")
    if abs(drift) > SETTLED_MV:
        raise ValueError(f"vbn still moved {drift:.2f} mV over the last part of the settling run")


def block(name):
    return name.split(".", 1)[0]


def main():
    header, netlist, folder = spice.bench_environment()
    spice.write_spiceinit(folder)

    merged = {}
    for name in ("ring", "prescaler"):
        run_folder = folder / name
        if name == "ring":
            spice.run_deck(RING_DECK, header, netlist, run_folder, "ratings")
        else:
            settle(header, netlist, run_folder)
        found = devices((run_folder / "ratings_listing.txt").read_text(errors="replace"))
        points = read_raw_points((run_folder / "ratings.raw").read_text(errors="replace"))
        if name == "ring":
            if any("v(v-sweep)" not in vectors for vectors in points):
                raise ValueError("the ring's sweep holds no vctrl")
            labelled = [(vectors, f"ring at vctrl {vectors['v(v-sweep)']:.2f} V") for vectors in points]
        else:
            labelled = [(points[-1], "prescaler settled")]
        for vectors, where in labelled:
            for key, items in stresses(found, vectors).items():
                merged.setdefault(key, []).extend((value, f"{device}, {where}") for value, device in items)

    for key in ["hbt_vce"] + [f"{f}_{q}" for f in ("lv", "hv") for q in ("vgs", "vgd", "vds")]:
        value, name = worst(merged[key])
        print(f"# {key}: {name}")
        print(f"{key}_max_v = {value:.4f}")

    # the worst conducting hbt of each block, for the design record
    blocks = {}
    for value, name in merged["hbt_vce"]:
        blocks.setdefault(block(name), []).append((value, name))
    for name in sorted(blocks):
        value, device = worst(blocks[name])
        print(f"# {name}: {device}")
        print(f"hbt_vce_{name}_v = {value:.4f}")

    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"ratings bench failed: {failure}")
        sys.exit(1)
