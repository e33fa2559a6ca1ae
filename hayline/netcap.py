"""netcap.py           each net's wiring capacitance in an extracted netlist

    python3 -m hayline.netcap build/extracted/decoder.spice [NET ...]

Sums every capacitor that touches a net, to ground and to its neighbours, inside the one
subcircuit of Magic's extraction. Prints one line a net, in fF.
"""

import pathlib
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    """A SPICE number with an optional scale letter, in farads."""
    word = text.lower()
    if word and word[-1] in SCALE:
        return float(word[:-1]) * SCALE[word[-1]]
    return float(word)


def net_caps(text):
    """Net -> total wiring capacitance in fF, from the capacitor lines of one subcircuit."""
    caps, inside, ended = {}, False, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            if inside or ended:
                raise ValueError(f"netcap: line {number}: a second subcircuit")
            inside = True
            continue
        if low.startswith(".ends"):
            ended, inside = True, False
            continue
        if not inside or not line or line[0] not in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"netcap: line {number}: capacitor with too few fields: {raw!r}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise ValueError(f"netcap: line {number}: capacitor value unreadable: {raw!r}") from None
        for net in {fields[1], fields[2]}:
            caps[net] = caps.get(net, 0.0) + farads * 1e15
    if not ended:
        raise ValueError("netcap: no complete subcircuit in the netlist")
    if not caps:
        raise ValueError("netcap: the subcircuit holds no capacitor")
    return caps


def main(argv):
    if not argv:
        sys.exit("usage: python3 -m hayline.netcap EXTRACTED.spice [NET ...]")
    caps = net_caps(pathlib.Path(argv[0]).read_text())
    nets = argv[1:] or sorted(caps, key=caps.get, reverse=True)
    missing = [net for net in nets if net not in caps]
    if missing:
        sys.exit(f"netcap: no capacitance on {', '.join(missing)}")
    for net in nets:
        print(f"{net} = {caps[net]:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
