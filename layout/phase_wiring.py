import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text):
    """A SPICE capacitance in farads: a plain number or one with a scale letter (10f, 1.5p)."""
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def wiring(path, nets):
    """Capacitance in fF that the capacitors of an extracted netlist put on each of nets, coupling included."""
    total = {net: 0.0 for net in nets}
    seen = {net: False for net in nets}
    count = 0
    for line in open(path):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: capacitor without value: {line.strip()}")
        farads = value(words[3])
        count += 1
        for net in set(words[1:3]) & set(nets):
            total[net] += farads * 1e15
            seen[net] = True
    if not count:
        raise ValueError(f"{path}: no capacitors")
    missing = [net for net in nets if not seen[net]]
    if missing:
        raise ValueError(f"{path}: no capacitance on {', '.join(missing)}")
    return total


def spread(total):
    """(max - min) / mean in percent."""
    values = list(total.values())
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def main(path):
    nets = [f"ph{phase}" for phase in range(8)]
    total = wiring(path, nets)
    for net in nets:
        print(f"{net}_fF = {total[net]:.2f}")
    print(f"min_fF = {min(total.values()):.2f}")
    print(f"max_fF = {max(total.values()):.2f}")
    print(f"spread_pct = {spread(total):.2f}")


if __name__ == "__main__":
    main(sys.argv[1])
