import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
FAILURE_SIGNS = ["simulation interrupted", "timestep too small", "fatal", "aborted", "unknown subckt",
                 "could not find", "cannot open"]


class SimulationError(RuntimeError):
    pass


def bench_environment():
    """Header, netlist and run folder that the sign-off tool gives a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def supplies():
    return float(os.environ.get("SIGNOFF_VDD", "2.5")), float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2"))


def corner_temperature(header):
    """Temperature (C) of the run: the bench's own setting, else the corner header's .temp line."""
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"{header} sets no temperature")
    return float(match.group(1))


def write_spiceinit(folder):
    osdi = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, timeout_s=3600):
    """Runs one deck in batch mode in folder; returns (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    before = children_cpu()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from None
    cpu = children_cpu() - before
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    failure = first_failure(text)
    if failure:
        raise SimulationError(f"{name}: {failure} (see {log})")
    return text, cpu


def first_failure(text):
    """The first log line that shows a failed run, or None."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(sign in lowered for sign in FAILURE_SIGNS):
            return line.strip()
    return None


def deck_text(template, header, netlist, params=None):
    """A plain deck of tb/ with the corner's header and netlist included under its title and the
    values of its own .param lines set; every name in params must stand in such a line."""
    lines = Path(template).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise SimulationError(f"{template} has no title line")
    missing = dict(params or {})
    for index, line in enumerate(lines):
        match = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if match and match.group(1) in missing:
            value = missing.pop(match.group(1))
            lines[index] = f".param {match.group(1)} = {value:.12g}" if isinstance(value, float) \
                else f".param {match.group(1)} = {value}"
    if missing:
        raise SimulationError(f"{template} has no .param line for {', '.join(sorted(missing))}")
    lines[1:1] = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(lines) + "\n"


def run_deck(template, header, netlist, folder, name=None, params=None, timeout_s=3600):
    """Runs a plain deck of tb/ at the corner; returns (log text, CPU seconds)."""
    name = name or Path(template).stem
    return run(deck_text(template, header, netlist, params), folder, name, timeout_s)


def measured(text, name):
    """Value of a .meas or print line 'name = value' from a log; a failed measure raises."""
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0].lower() == name.lower() and parts[1] == "=":
            try:
                return float(parts[2])
            except ValueError:
                break
    raise SimulationError(f"measure {name} did not give a value")


def deck_parameters(template):
    """Numeric values of the .param lines of a plain deck; expressions are left out."""
    values = {}
    for line in Path(template).read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def netlist_lines(text):
    """Lines of a netlist in lower case, continuation lines joined, comment lines and ; comments dropped."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name: (ports, element lines)} of the .subckt blocks among netlist_lines."""
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("."):
            found[current][1].append(line)
    return found


def flat_elements(cells, lines, prefix="", nets=None, depth=0):
    """(instance, model, nodes) of every element under lines, flattened through cells, with nodes
    named from nets or under prefix. model is the subcircuit name of an X line that is not in cells
    (a kit device) and None for any other element, whose first two nodes are given."""
    if depth > 20:
        raise SimulationError(f"{prefix} nests too deep")
    nets = nets or {}
    elements = []
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        instance = fields[0]
        if instance.startswith("x"):
            model, nodes = fields[-1], fields[1:-1]
        else:
            model, nodes = None, fields[1:3]
        names = [nets.get(node, prefix + node) for node in nodes]
        if model in cells:
            ports, inner = cells[model]
            if len(ports) != len(names):
                raise SimulationError(f"{prefix}{instance} has {len(names)} nodes for {model}'s {len(ports)} ports")
            elements += flat_elements(cells, inner, f"{prefix}{instance}.", dict(zip(ports, names)), depth + 1)
        else:
            elements.append((prefix + instance, model, names))
    return elements
