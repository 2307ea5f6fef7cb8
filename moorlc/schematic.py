"""Writes the primitive cells' xschem schematics: kit symbols joined by net labels.

Run as `python -m moorlc.schematic [CELL ...]` to rewrite xschem/CELL.sch.
"""

import argparse
import sys
from pathlib import Path

from moorlc.cells import CP_SIZES, SIZES, VCO_SIZES
from moorlc.primitives import spiral, varactor_array

# Pin offsets of the kit's sg13g2_pr symbols, from their .sym files
PINS = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sg13_lv_rf_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
}
PARAMETERS = {
    "sg13_lv_nmos": ["l", "w", "ng", "m"],
    "sg13_lv_pmos": ["l", "w", "ng", "m"],
    "sg13_lv_rf_nmos": ["l", "w", "ng", "m", "rfmode"],
    "cap_cmim": ["w", "l", "m"],
    "rppd": ["w", "l", "b", "m", "body"],
}
# The kit's RF symbol writes the same model with rfmode=1, its non-quasi-static form with gate and bulk networks
MODELS = {"sg13_lv_rf_nmos": "sg13_lv_nmos"}
SPACING = 160


def mos(name, model, drain, gate, source, body, w, l, ng):
    values = {"w": w, "l": l, "ng": ng, "m": 1}
    if model in MODELS:
        values["rfmode"] = 1
    return (name, model, {"D": drain, "G": gate, "S": source, "B": body}, values)


def rppd(name, plus, minus, width, length):
    return (name, "rppd", {"P": plus, "M": minus}, {"w": width, "l": length, "b": 0, "m": 1, "body": "VSS"})


def attribute(key, value):
    """One instance attribute. Lengths are in um; a net (rppd's body) is written as it is."""
    if isinstance(value, str):
        return f"{key}={value}"
    return f"{key}={value:g}{'u' if key in ('w', 'l') else ''}"


def text(title, devices, ports):
    """The schematic as text. devices: (name, model, {pin: net}, {parameter: value}); ports in subcircuit order."""
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 0 -200 0 0 0.4 0.4 {{}}",
             "T {Written by moorlc/schematic.py} 0 -160 0 0 0.3 0.3 {}"]
    label = 0
    for index, (name, model, nets, values) in enumerate(devices):
        x = index * SPACING
        attributes = "\n".join(attribute(key, values[key]) for key in PARAMETERS[model])
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} 0 0 0 {{name={name}\n{attributes}\nmodel={MODELS.get(model, model)}\nspiceprefix=X\n}}")
        for pin, net in nets.items():
            dx, dy = PINS[model][pin]
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -200 {-100 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def mirror(kind, finger_width, fingers, ratio, length, dummies):
    """Reference, output and the dummies (two rows, one group at each row end)."""
    model, rail = ("sg13_lv_nmos", "VSS") if kind == "n" else ("sg13_lv_pmos", "VDD")
    devices = [mos("M1", model, "IN", "IN", rail, rail, fingers * finger_width, length, fingers),
               mos("M2", model, "OUT", "IN", rail, rail, ratio * fingers * finger_width, length, ratio * fingers)]
    for index in range(4 * dummies):
        devices.append(mos(f"MD{index + 1}", model, rail, rail, rail, rail, finger_width, length, 1))
    return devices


def pair(finger_width, fingers, length, dummies):
    """Devices A and B cross-coupled in the RF form, and the dummies at the row ends on VSS."""
    width = fingers * finger_width
    devices = [mos("M1", "sg13_lv_rf_nmos", "DA", "DB", "CS", "VSS", width, length, fingers),
               mos("M2", "sg13_lv_rf_nmos", "DB", "DA", "CS", "VSS", width, length, fingers)]
    for index in range(4 * dummies):
        devices.append(mos(f"MD{index + 1}", "sg13_lv_nmos", "VSS", "VSS", "VSS", "VSS", finger_width, length, 1))
    return devices


def varactor(finger_width, fingers, rows, length, dummies, gates=("VP", "VN")):
    """One device for each half, gates on the tank side, and the dummies on VTUNE."""
    # One instance a finger, as the layout is extracted: the kit's model gives a device of many fingers
    # a smaller fixed capacitance than the same fingers apart
    devices = []
    for side, gate in zip("PN", gates):
        for index in range(rows * fingers):
            devices.append(mos(f"MV{side}{index + 1}", "sg13_lv_rf_nmos", "VTUNE", gate, "VTUNE", "VSS", finger_width, length, 1))
    for index in range(4 * rows * dummies):
        devices.append(mos(f"MD{index + 1}", "sg13_lv_nmos", "VTUNE", "VTUNE", "VTUNE", "VSS", finger_width, length, 1))
    return devices


def coupled(finger_width, fingers, rows, length, dummies, coupling):
    """The varactor with each half's gates on their own node: cap_cmim from the tank port, rppd from VB."""
    sizes = varactor_array.coupling_sizes(coupling)
    devices = varactor(finger_width, fingers, rows, length, dummies, gates=("GP", "GN"))
    for side in ("P", "N"):
        devices.append((f"C{side}", "cap_cmim", {"c0": f"G{side}", "c1": f"V{side}"},
                        {"w": sizes["capacitor_width"], "l": sizes["capacitor_length"], "m": 1}))
        devices.append(rppd(f"R{side}", "VB", f"G{side}", sizes["resistor_width"], sizes["resistor_length"]))
    return devices


def inductor(title, sizes, ports):
    """One kit inductor with the w, s, d and nr_r that the kit's LVS deck reports, its substrate pin on VSS."""
    found = spiral.device(**sizes)
    model = found["model"]
    # Pin offsets of the kit's inductor.sym and inductor3.sym
    pins = {"inductor": {"LA": (0, -30), "LB": (0, 30), "VSS": (30, 30)},
            "inductor3": {"LA": (0, -30), "LC": (-40, 0), "LB": (0, 30), "VSS": (30, 30)}}[model]
    attributes = f"name=L1\nw={found['w']:g}u\ns={found['s']:g}u\nd={found['d']:g}u\nnr_r={found['nr_r']}\nm=1\n" \
                 f"device={model}\nspiceprefix=X\n"
    lines = [f"C {{sg13g2_pr/{model}.sym}} 0 0 0 0 {{{attributes}}}"]
    for index, (net, (dx, dy)) in enumerate(pins.items()):
        lines.append(f"C {{lab_pin.sym}} {dx} {dy} 0 0 {{name=l{index + 1} sig_type=std_logic lab={net}}}")
    return text(title, [], ports) + "\n".join(lines) + "\n"


def symbol(ports):
    """An xschem symbol for one of our cells: a box with its ports down the left side, in subcircuit order."""
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 0 -10 120 -10 {{}}", f"L 4 0 {height - 10} 120 {height - 10} {{}}",
             f"L 4 120 -10 120 {height - 10} {{}}", f"L 4 0 -10 0 {height - 10} {{}}",
             "T {@symname} 60 -30 0 0 0.3 0.3 {hcenter=true}", "T {@name} 60 " + str(height - 5) + " 0 0 0.3 0.3 {hcenter=true}"]
    for index, port in enumerate(ports):
        y = 20 * index + 10
        lines.append(f"B 5 -2.5 {y - 2.5} 2.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} 5 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def block(title, instances, devices, ports):
    """A schematic of our cells' symbols and kit devices. instances: (name, cell, {port: net})."""
    lines = [text(title, devices, ports).rstrip("\n")]
    label = 1000
    for index, (name, cell, nets) in enumerate(instances):
        x, y = index * 200, 400
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for row, port in enumerate(CELL_PORTS[cell]):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x} {y + 20 * row + 10} 0 0 {{name=l{label} sig_type=std_logic lab={nets[port]}}}")
    return "\n".join(lines) + "\n"


# Ports of the cells that the blocks place, in subcircuit order, as signoff/vco.toml lists them
CELL_PORTS = {
    "xcp_pair": ["DA", "DB", "CS", "VSS"],
    "mirror_n": ["IN", "OUT", "VSS"],
    "cmim_array": ["TOP", "BOTTOM"],
    "varactor_array": ["VP", "VN", "VTUNE", "VSS"],
    "varactor_coupled": ["VP", "VN", "VTUNE", "VB", "VSS"],
    "spiral_tank": ["LA", "LB", "LC", "VSS"],
    "spiral_tail": ["LA", "LB", "VSS"],
    "cp": ["VDD", "VSS", "IREF", "UP", "DN", "OUT"],
}


def vco():
    """The VCO: pair, tank spiral with its centre tap on VDD, varactors, tail mirror and shunt, source spiral,
    and the two open-drain buffers with gates coupled through cap_cmim and biased through rppd."""
    buffer = VCO_SIZES["buffer"]
    bias = VCO_SIZES["bias"]
    instances = [
        ("xpair", "xcp_pair", {"DA": "TP", "DB": "TN", "CS": "CS", "VSS": "VSS"}),
        ("xtank", "spiral_tank", {"LA": "TP", "LB": "TN", "LC": "VDD", "VSS": "VSS"}),
        ("xvar", "varactor_coupled", {"VP": "TP", "VN": "TN", "VTUNE": "VTUNE", "VB": "VVAR", "VSS": "VSS"}),
        ("xmirror", "mirror_n", {"IN": "IBIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("xshunt", "cmim_array", {"TOP": "TAIL", "BOTTOM": "VSS"}),
        ("xsource", "spiral_tail", {"LA": "TAIL", "LB": "CS", "VSS": "VSS"}),
    ]
    devices = []
    for side, tank, out in (("P", "TP", "OUTP"), ("N", "TN", "OUTN")):
        devices.append(mos(f"MB{side}", "sg13_lv_rf_nmos", out, f"GB{side}", "VSS", "VSS",
                           buffer["fingers"] * buffer["finger_width"], buffer["length"], buffer["fingers"]))
        devices.append((f"CB{side}", "cap_cmim", {"c0": f"GB{side}", "c1": tank},
                        {"w": buffer["capacitor"], "l": buffer["capacitor"], "m": 1}))
        devices.append(rppd(f"RB{side}", "VBUF", f"GB{side}", bias["width"], bias["length"]))
    # Buffer gate bias, then the varactor gate bias, each from a divider across the supply
    varactor_bias = VCO_SIZES["varactor_bias"]
    devices += [rppd("RBH", "VDD", "VBUF", bias["width"], bias["upper"]),
                rppd("RBL", "VBUF", "VSS", bias["width"], bias["lower"]),
                rppd("RVH", "VDD", "VVAR", varactor_bias["width"], varactor_bias["upper"]),
                rppd("RVL", "VVAR", "VSS", varactor_bias["width"], varactor_bias["lower"])]
    return block("VCO: cross-coupled pair, centre-tapped tank, MOS varactors, filtered tail, open-drain buffers",
                 instances, devices, ["VDD", "VSS", "VTUNE", "IBIAS", "OUTP", "OUTN"])


def cp_devices(sizes):
    """The charge pump's devices: sink and feed mirrors sharing IREF, the source mirror fed from PB, the two
    switches and UP's inverter."""
    devices = []
    for role, nets in (("sink", {"IN": "IREF", "OUT": "NS"}), ("feed", {"IN": "IREF", "OUT": "PB"}),
                       ("source", {"IN": "PB", "OUT": "PS"})):
        for name, model, pins, values in mirror(**sizes[role]):
            pins = {pin: nets.get(net, net) for pin, net in pins.items()}
            devices.append((f"M{role.upper()}{name[1:]}", model, pins, values))

    def device(name, model, drain, gate, source, body, role):
        found = sizes[role]
        return mos(name, model, drain, gate, source, body, found["fingers"] * found["finger_width"],
                   found["length"], found["fingers"])

    return devices + [device("MSN", "sg13_lv_nmos", "OUT", "DN", "NS", "VSS", "switch_n"),
                      device("MSP", "sg13_lv_pmos", "OUT", "UPB", "PS", "VDD", "switch_p"),
                      device("MIN", "sg13_lv_nmos", "UPB", "UP", "VSS", "VSS", "inverter_n"),
                      device("MIP", "sg13_lv_pmos", "UPB", "UP", "VDD", "VDD", "inverter_p")]


def cp():
    sink, source = CP_SIZES["sink"], CP_SIZES["source"]
    title = (f"Charge pump: sink and feed mirrors 1:{sink['ratio']} from IREF, source mirror 1:{source['ratio']} "
             f"from PB, switches MSN and MSP, UP inverted by MIN and MIP")
    return text(title, cp_devices(CP_SIZES), CELL_PORTS["cp"])


SYMBOLS = {name: (lambda ports=ports: symbol(ports)) for name, ports in CELL_PORTS.items()}


def _mirror_title(name, role):
    sizes = SIZES[name]
    return f"{role}, 1:{sizes['ratio']}, with {sizes['dummies']} dummy at each row end"


def _varactor_title(name):
    sizes = SIZES[name]
    title = (f"Varactor array, {sizes['rows'] * sizes['fingers'] * sizes['finger_width']:g} um on each tank side, "
             f"l {sizes['length']:g} um, with {sizes['dummies']} dummy at each row end")
    if "coupling" in sizes:
        coupling = varactor_array.coupling_sizes(sizes["coupling"])
        title += (f", gates coupled through {coupling['capacitor_width']:g} x {coupling['capacitor_length']:g} um cap_cmim "
                  f"and biased from VB through {coupling['resistor_width']:g} x {coupling['resistor_length']:g} um rppd")
    return title


def _spiral_title(name, role):
    sizes = SIZES[name]
    turns = "1 turn" if sizes["turns"] == 1 else f"{sizes['turns']} turns, centre-tapped"
    return f"{role}, {turns}, w {sizes['width']:g} um, s {sizes['space']:g} um, {sizes['outer_diameter']:g} um across"


SCHEMATICS = {
    "xcp_pair": lambda: text(f"Cross-coupled pair: devices A (M1) and B (M2) with {SIZES['xcp_pair']['dummies']} dummy at each row end",
                             pair(**SIZES["xcp_pair"]), ["DA", "DB", "CS", "VSS"]),
    "mirror_n": lambda: text(_mirror_title("mirror_n", "Tail mirror"), mirror(**SIZES["mirror_n"]), ["IN", "OUT", "VSS"]),
    "mirror_p": lambda: text(_mirror_title("mirror_p", "Charge pump source mirror"), mirror(**SIZES["mirror_p"]),
                             ["IN", "OUT", "VDD"]),
    "varactor_array": lambda: text(_varactor_title("varactor_array"), varactor(**SIZES["varactor_array"]),
                                   ["VP", "VN", "VTUNE", "VSS"]),
    "varactor_coupled": lambda: text(_varactor_title("varactor_coupled"), coupled(**SIZES["varactor_coupled"]),
                                     ["VP", "VN", "VTUNE", "VB", "VSS"]),
    "spiral_tank": lambda: inductor(_spiral_title("spiral_tank", "Tank spiral"), SIZES["spiral_tank"], ["LA", "LB", "LC", "VSS"]),
    "spiral_tail": lambda: inductor(_spiral_title("spiral_tail", "Tail spiral"), SIZES["spiral_tail"], ["LA", "LB", "VSS"]),
    "vco": vco,
    "cp": cp,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m moorlc.schematic", description="Rewrite xschem/CELL.sch.")
    parser.add_argument("cells", nargs="*", help=f"default: all of {', '.join(SCHEMATICS)}")
    parser.add_argument("--to", type=Path, default=Path("xschem"))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in SCHEMATICS]
    if unknown:
        parser.error(f"no schematic {', '.join(unknown)}")
    for name in args.cells or SCHEMATICS:
        (args.to / f"{name}.sch").write_text(SCHEMATICS[name]())
    for name in SYMBOLS:
        (args.to / f"{name}.sym").write_text(SYMBOLS[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
