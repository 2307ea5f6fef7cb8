"""Write a bench deck with the vco's netlist inlined at the top level, so that the bench reaches its inner nets.

    python3 benches/inline_vco.py TEMPLATE VCO_NETLIST OUTPUT

The template's line '* VCO' is replaced by the body of .subckt vco, its ports renamed to the bench's nodes, and
its word PAIR_GM by the ngspice expression of the gm of the pair's device whose gate is on TN: device XM1 of the
schematic's xpair, or the sum over the extracted devices whose gate is on TN and whose drain and source are TP
and CS, or the nets that the extraction wires to those (moorlc.wiring). Those must hold the pair's fingers of one
side, counted by their m, since the kit's model gives the gm of all m fingers of a device.

A template that instantiates the vco (the noise bench) keeps that instance, so that sign-off supplies the cell,
and only PAIR_GM is written, with the devices' names under the instance's.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moorlc.cells import SIZES  # noqa: E402
from moorlc.fingers import FingerError, finger_count  # noqa: E402
from moorlc.wiring import node  # noqa: E402

PORTS = {"VDD": "vdd", "VSS": "0", "VTUNE": "vtune", "IBIAS": "ibias", "OUTP": "outp", "OUTN": "outn"}
SCHEMATIC_GM = "@n.xpair.xm1.nsg13_lv_nmos[gm]"
MOS = "sg13_lv_nmos"
SIDE_FINGERS = SIZES["xcp_pair"]["fingers"]


def pair_gm(lines, instance=""):
    """The gm expression of the pair's side whose gate is on TN, from the inlined lines, with its devices under
    the instance's name where the bench keeps the vco as one instance."""
    prefix = f"{instance}." if instance else ""
    pairs = [line for line in lines if line.split()[0].lower() == "xpair"]
    fingers, count = [], 0
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower().startswith("x") and words[-1] == MOS and len(words) == 6:
            drain, gate, source = (node(word) for word in words[1:4])
            if gate == "tn" and {drain, source} == {"tp", "cs"}:
                fingers.append(words[0].lower())
                try:
                    count += finger_count(line.split(), words[0])
                except FingerError as error:
                    raise SystemExit(f"inline_vco: {error}") from None
    if pairs and fingers or not (pairs or fingers):
        raise SystemExit(f"inline_vco: {len(pairs)} xpair instances and {len(fingers)} extracted pair fingers, "
                         "where one of the two was expected")
    if pairs:
        if len(pairs) != 1 or pairs[0].split()[1:5] != ["TP", "TN", "CS", "0"]:
            raise SystemExit(f"inline_vco: the pair is {' / '.join(pairs)}, where one xpair on TP TN CS VSS was expected")
        return SCHEMATIC_GM.replace("@n.", f"@n.{prefix}")
    if count != SIDE_FINGERS:
        raise SystemExit(f"inline_vco: {count} extracted fingers with their gate on TN between TP and CS, "
                         f"where the pair has {SIDE_FINGERS} a side")
    return " + ".join(f"@n.{prefix}{name}.nsg13_lv_nmos[gm]" for name in fingers)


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


def kept_instance(text):
    """The name of the template's one instance of the vco, or '' where it has none."""
    names = [line.split()[0] for line in text.splitlines()
             if line.split()[:1] and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "vco"]
    if len(names) > 1:
        raise SystemExit(f"inline_vco: {len(names)} instances of the vco, where one was expected")
    return names[0].lower() if names else ""


def main(template, netlist, output):
    text = Path(template).read_text()
    inlined = body(Path(netlist).read_text())
    instance = kept_instance(text)
    if instance:
        if "\n* VCO\n" in text:
            raise SystemExit(f"inline_vco: {template} both instantiates the vco and asks for it inlined")
        if "PAIR_GM" not in text:
            raise SystemExit(f"inline_vco: {template} keeps the vco as {instance} and has no PAIR_GM to write")
        text = text.replace("PAIR_GM", pair_gm(inlined, instance))
    else:
        if text.count("\n* VCO\n") != 1:
            raise SystemExit(f"inline_vco: {template} needs one line '* VCO' or one instance of the vco")
        if "PAIR_GM" in text:
            text = text.replace("PAIR_GM", pair_gm(inlined))
        text = text.replace("\n* VCO\n", "\n* VCO, inlined from " + str(netlist) + "\n" + "\n".join(inlined) + "\n")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
