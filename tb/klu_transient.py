import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tb import spice  # noqa: E402

RESISTORS = ("rppd", "rhigh", "rsil")


def operating_point_deck(text, raw_name):
    """The deck with its analysis replaced by an operating point that writes every node to raw_name."""
    lines = text.splitlines()
    lowered = [line.strip().lower() for line in lines]
    if ".control" not in lowered or ".endc" not in lowered:
        raise spice.SimulationError("the deck has no control section")
    begin, end = lowered.index(".control"), lowered.index(".endc")
    if "run" not in lowered[begin:end]:
        raise spice.SimulationError("the deck's control section does not run it")
    body = [".save all" if line.startswith(".save") else original
            for line, original in zip(lowered[:begin], lines[:begin])]
    control = [".control", "op", "set filetype=ascii", f"write {raw_name} all", ".endc"]
    return "\n".join(body + control + lines[end + 1:]) + "\n"


def node_voltages(path):
    """Node voltages {node: V} of an ascii raw file of one operating point, device-internal nodes left out."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at, values_at = lines.index("Variables:"), lines.index("Values:")
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"{path} is not an ascii raw file") from None
    variables = [lines[names_at + 1 + k].split() for k in range(count)]
    values = [line.split()[-1] for line in lines[values_at + 1:values_at + 1 + count]]
    if len(values) != count or any(len(fields) != 3 for fields in variables):
        raise spice.SimulationError(f"{path} holds {len(values)} values for {count} variables")
    voltages = {}
    for (_, name, kind), value in zip(variables, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match and "#" not in name:
            voltages[match.group(1)] = float(value)
    if not voltages:
        raise spice.SimulationError(f"{path} holds no node voltage")
    return voltages


def resistor_nodes(deck, netlist):
    """Flattened nodes that reach only the kit's resistors. Under klu they have no diagonal element,
    so an .ic cannot hold them."""
    cells = spice.subcircuits(spice.netlist_lines(netlist))
    top = []
    inside = False
    for line in spice.netlist_lines(deck)[1:]:
        word = line.split()[0]
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif word == ".control":
            break
        elif not inside and not word.startswith("."):
            top.append(line)
    touches = {}
    for _, model, nodes in spice.flat_elements(cells, top):
        for node in nodes:
            touches[node] = touches.get(node, False) or model not in RESISTORS
    return {node for node, other in touches.items() if not other and node != "0"}


def klu_deck(text, voltages, skipped):
    """The deck on klu with its nodes held at the given voltages through the transient's operating
    point, so that only the devices' internal nodes are solved again."""
    held = [f"+ v({node})={value:.15g}" for node, value in sorted(voltages.items()) if node not in skipped]
    lines = text.splitlines()
    lowered = [line.strip().lower() for line in lines]
    if ".control" not in lowered:
        raise spice.SimulationError("the deck has no control section")
    begin = lowered.index(".control")
    return "\n".join(lines[:begin] + [".options klu", ".ic"] + held + lines[begin:]) + "\n"


def run_deck(template, header, netlist, folder, name=None, params=None):
    """A plain deck of tb/ at the corner, its operating point on the sparse solver and its transient
    on klu from there; a klu run that fails is repeated whole on the sparse solver. Returns the log
    of the transient and the CPU of every run."""
    name = name or Path(template).stem
    folder = Path(folder)
    text = spice.deck_text(template, header, netlist, params)
    raw = f"{name}_op.raw"
    _, cpu = spice.run(operating_point_deck(text, raw), folder, f"{name}_op")
    voltages = node_voltages(folder / raw)
    skipped = resistor_nodes(text, Path(netlist).read_text())
    try:
        log, used = spice.run(klu_deck(text, voltages, skipped), folder, name)
        return log, cpu + used
    except spice.SimulationError as failure:
        print(f"# {name}: klu failed ({failure}), so the run was repeated on the sparse solver")
    log, used = spice.run(text, folder, name)
    return log, cpu + used
