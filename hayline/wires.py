"""wires.py            the schematic with its estimated wire loads, for the lane's benches

    python3 -m hayline.wires analog/decoder.spice analog/decoder.wires build/netlist/decoder.spice

Writes the schematic with the loads of the wires file placed just before the top subcircuit's
.ends line, so the benches simulate the schematic as the first cut estimated it while LVS reads
the schematic alone.
"""

import pathlib
import sys


def insert(schematic, wires, subckt):
    """Return schematic with the wires' element lines before '.ends SUBCKT'."""
    end = f".ends {subckt}"
    lines = schematic.splitlines()
    at = [i for i, line in enumerate(lines) if line.strip().lower() == end.lower()]
    if len(at) != 1:
        raise ValueError(f"wires: '{end}' found {len(at)} times in the schematic, expected once")
    loads = [line for line in wires.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not loads:
        raise ValueError("wires: the wires file holds no element line")
    for line in loads:
        if not line.lstrip()[0].upper() == "C" or len(line.split()) < 4:
            raise ValueError(f"wires: not a capacitor line: {line!r}")
    return "\n".join(lines[:at[0]] + ["* ---- estimated wire loads (analog/decoder.wires) ----"]
                     + loads + lines[at[0]:]) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m hayline.wires SCHEMATIC WIRES OUT")
    src, wires, out = (pathlib.Path(a) for a in argv)
    text = insert(src.read_text(), wires.read_text(), src.stem)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wires: {out} (generated from {src} and {wires})")


if __name__ == "__main__":
    main(sys.argv[1:])
