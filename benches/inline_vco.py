"""Write a bench deck with the vco's netlist inlined at the top level, so that the bench reaches its inner nets.

    python3 benches/inline_vco.py TEMPLATE VCO_NETLIST OUTPUT

The template's line '* VCO' is replaced by the body of .subckt vco, its ports renamed to the bench's nodes.
"""

import re
import sys
from pathlib import Path

PORTS = {"VDD": "vdd", "VSS": "0", "VTUNE": "vtune", "IBIAS": "ibias", "OUTP": "outp", "OUTN": "outn"}


def body(netlist):
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco"]:
            if words[2:] != list(PORTS):
                raise SystemExit(f"inline_vco: the vco's ports are {' '.join(words[2:])}, not {' '.join(PORTS)}")
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words and not line.startswith("*"):
            lines.append(" ".join(PORTS.get(word, word) if index else word for index, word in enumerate(words)))
    raise SystemExit("inline_vco: no .subckt vco in the netlist")


def main(template, netlist, output):
    text = Path(template).read_text()
    if text.count("\n* VCO\n") != 1:
        raise SystemExit(f"inline_vco: {template} needs one line '* VCO'")
    inlined = body(Path(netlist).read_text())
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text.replace("\n* VCO\n", "\n* VCO, inlined from " + Path(netlist).name + "\n" + "\n".join(inlined) + "\n"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
