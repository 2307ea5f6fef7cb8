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

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from moorlc.cells import SIZES  # noqa: E402
from moorlc.multiplier import FingerError, finger_count  # noqa: E402
from moorlc.netlist import NetlistError, read_instances, read_subcircuits, read_text  # noqa: E402
from moorlc.wiring import node  # noqa: E402

PORTS = {"VDD": "vdd", "VSS": "0", "VTUNE": "vtune", "IBIAS": "ibias", "OUTP": "outp", "OUTN": "outn"}
SCHEMATIC_GM = "@n.xpair.xm1.nsg13_lv_nmos[gm]"
MOS = "sg13_lv_nmos"
SIDE_FINGERS = SIZES["xcp_pair"]["fingers"]


def pair_gm(lines, instance=""):
    """The gm expression of the pair's side whose gate is on TN, from the inlined lines, with its devices under
    the instance's name where the bench keeps the vco as one instance."""
    prefix = f"{instance}." if instance else ""
    try:
        found = read_instances("\n".join(lines), "vco")
    except NetlistError as error:
        raise SystemExit(f"inline_vco: {error}") from None
    pairs = [" ".join(item.words) for item in found if item.name.lower() == "xpair"]
    fingers, count = [], 0
    for item in found:
        if item.model != MOS or len(item.nets) != 4:
            continue
        drain, gate, source = (node(net) for net in item.nets[:3])
        if gate == "tn" and {drain, source} == {"tp", "cs"}:
            fingers.append(item.name.lower())
            try:
                count += finger_count(item.words, item.name)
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
    try:
        cell = read_subcircuits(netlist, "netlist").get("vco")
    except NetlistError as error:
        raise SystemExit(f"inline_vco: {error}") from None
    if cell is None:
        raise SystemExit("inline_vco: no .subckt vco in the netlist")
    if cell.header[2:] != list(PORTS):
        raise SystemExit(f"inline_vco: the vco's ports are {' '.join(cell.header[2:])}, not {' '.join(PORTS)}")
    lines = []
    for line in netlist.splitlines()[cell.first:cell.last - 1]:
        words = line.split()
        if words and not line.startswith("*"):
            lines.append(" ".join(PORTS.get(word, word) if index else word for index, word in enumerate(words)))
    return lines


def kept_instance(text):
    """The name of the template's one instance of the vco, or '' where it has none."""
    names = [line.split()[0] for line in text.splitlines()
             if line.split()[:1] and line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "vco"]
    if len(names) > 1:
        raise SystemExit(f"inline_vco: {len(names)} instances of the vco, where one was expected")
    return names[0].lower() if names else ""


def main(template, netlist, output):
    text = Path(template).read_text()
    try:
        inlined = body(read_text(netlist))
    except NetlistError as error:
        raise SystemExit(f"inline_vco: {error}") from None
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
