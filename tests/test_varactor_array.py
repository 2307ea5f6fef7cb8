import klayout.db as db
import pytest

from conftest import labels, nets, new_layout, placed_labels, region, terminals
from moorlc.primitives import varactor_array

DRAWN = ["Activ", "GatPoly", "pSD", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
SMALL = {"finger_width": 1.0, "fingers": 6, "rows": 2}


def build(**sizes):
    layout = new_layout()
    array = varactor_array.generate(layout, "varactor_array", **{**SMALL, **sizes})
    return layout, array


def fingers(tech, cell):
    """{'VP': [(x, y, w)], 'VN': [...], 'dummy': [...]} in nm, from the devices that KLayout finds."""
    found = {"VP": [], "VN": [], "dummy": []}
    extractor, circuit = nets(tech, cell)
    for device in circuit.each_device():
        ends = terminals(device)
        place = device.trans.disp
        point = (round(place.x * 1000), round(place.y * 1000), device.parameter("W"))
        assert ends["S"] == ends["D"] == "VTUNE", f"a finger is wired to {ends}"
        found["dummy" if ends["G"] == "VTUNE" else ends["G"]].append(point)
    return found


@pytest.mark.parametrize("count, rows", [(1, 1), (6, 2), (10, 3)])
def test_halves_are_equal_and_mirrored(tech, count, rows):
    layout, array = build(fingers=count, rows=rows)
    found = fingers(tech, array.cell)
    assert sum(w for _, _, w in found["VP"]) == pytest.approx(count * rows * SMALL["finger_width"])
    assert sum(w for _, _, w in found["VN"]) == pytest.approx(count * rows * SMALL["finger_width"])
    everything = found["VP"] + found["VN"] + found["dummy"]
    twice_x = min(x for x, _, _ in everything) + max(x for x, _, _ in everything)
    assert {(twice_x - x, y) for x, y, _ in found["VP"]} == {(x, y) for x, y, _ in found["VN"]}
    assert max(x for x, _, _ in found["VP"]) < min(x for x, _, _ in found["VN"])


def test_layout_mirrors_onto_itself(tech):
    layout, array = build()
    cell = array.cell
    box = cell.bbox()
    flip = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    for name in DRAWN:
        drawn = region(tech, cell, name)
        assert (drawn.transformed(flip) ^ drawn).is_empty(), name
    at = {text.string: text.position() for text in labels(tech, cell, "Metal3")}
    assert flip * at["VP"] == at["VN"]
    assert flip * at["VTUNE"] == at["VTUNE"]


@pytest.mark.parametrize("count", [0, 1, 2])
def test_dummies_are_present_and_tied(tech, count):
    layout, array = build(dummies=count)
    found = fingers(tech, array.cell)
    assert len(found["dummy"]) == 2 * 2 * SMALL["rows"] * count
    for half in ("VP", "VN"):
        xs = [x for x, _, _ in found[half]]
        ys = {y for _, y, _ in found[half]}
        beside = [x for x, y, _ in found["dummy"] if y in ys and min(xs) - 2000 < x < max(xs) + 2000]
        assert all(x < min(xs) or x > max(xs) for x in beside)


def test_gates_are_contacted_at_both_ends(tech):
    layout, array = build(rows=1, fingers=2, dummies=0)
    cell = array.cell
    gates = region(tech, cell, "GatPoly")
    contacts = region(tech, cell, "Cont") & gates
    activ = region(tech, cell, "Activ")
    for finger in gates.each():
        box = finger.bbox()
        found = contacts & db.Region(box)
        assert found.count() == 2
        assert found.bbox().top > (activ & db.Region(box)).bbox().top
        assert min(contact.bbox().bottom for contact in found.each()) < (activ & db.Region(box)).bbox().bottom


def test_pin_labels_sit_on_their_own_nets(tech):
    layout, array = build()
    cell = array.cell
    extractor, circuit = nets(tech, cell)
    assert sorted(net.name for net in circuit.each_net()) == ["VN", "VP", "VSS", "VTUNE"]
    assert sorted(text.string for text, _ in placed_labels(tech, cell)) == ["VN", "VP", "VSS", "VTUNE"]


def test_substrate_ring_is_closed(tech):
    layout, array = build()
    for name in ("Activ", "pSD"):
        rings = region(tech, array.cell, name).with_holes(1, None)
        assert rings.count() == 1, name
    inside = db.Region(region(tech, array.cell, "Activ").with_holes(1, None).each().__next__().bbox())
    assert (region(tech, array.cell, "GatPoly") - inside).is_empty()


@pytest.mark.parametrize("sizes, message", [
    ({"finger_width": 0.295}, "Cnt.c"),
    ({"length": 0.125}, "Gat.a1"),
    ({"finger_width": 1.002}, "grid"),
    ({"length": 0.1325}, "grid"),
    ({"fingers": 0}, "at least 1"),
    ({"rows": 0}, "at least 1"),
    ({"rows": 1.0}, "whole number"),
    ({"dummies": -1}, "dummies"),
    ({"ring_width": 0.295}, "Cnt.c"),
])
def test_bad_sizes_write_nothing(sizes, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        varactor_array.generate(layout, "varactor_array", **{**SMALL, **sizes})
    assert layout.cells() == 0


# COUPLED ARRAY

COUPLED_DRAWN = DRAWN + ["PolyRes", "SalBlock", "EXTBlock", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim"]
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
LABELLED = ["Metal1", "Metal3", "Metal5"]
PORTS = ["VB", "VN", "VP", "VSS", "VTUNE"]


def build_coupled(**coupling):
    layout = new_layout()
    array = varactor_array.generate(layout, "varactor_coupled", **SMALL, coupling=coupling)
    return layout, array


def coupled_nets(tech, cell):
    """MOS fingers, MIM capacitors and rppd resistors that KLayout finds, on nets named by the metal labels.

    A capacitor's terminal A is its TopMetal1 plate and B its Metal5 plate.
    """
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        index = layout.find_layer(*tech.layer(name))
        return l2n.make_layer(index if index is not None else layout.layer(), name)

    activ, poly, resistive, contact, mim = (make(name) for name in ("Activ", "GatPoly", "PolyRes", "Cont", "MIM"))
    metals = {name: make(name) for name in STACK}
    wire = poly - resistive
    diffusion = activ - poly
    top_plate, bottom_plate = metals["TopMetal1"] & mim, metals["Metal5"] & mim
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": diffusion, "G": activ & poly, "P": wire})
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 260.0), {"R": poly & resistive, "C": wire})
    l2n.extract_devices(db.DeviceExtractorCapacitor("CAP", 1.5e-15), {"P1": top_plate, "P2": bottom_plate})

    layers = [diffusion, wire, contact, *metals.values()]
    for layer in layers + [top_plate, bottom_plate]:
        l2n.connect(layer)
    for lower, upper in ((diffusion, contact), (wire, contact), (contact, metals["Metal1"]),
                         (top_plate, metals["TopMetal1"]), (bottom_plate, metals["Metal5"])):
        l2n.connect(lower, upper)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(metals[lower], metals[upper])
    for name in LABELLED:
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is not None:
            l2n.connect(metals[name], l2n.make_text_layer(index, name + "_text"))
    l2n.extract_netlist()
    return l2n, l2n.netlist().top_circuit()


def devices(circuit, kind):
    return [device for device in circuit.each_device() if device.device_class().name == kind]


def test_coupled_layout_mirrors_onto_itself(tech):
    layout, array = build_coupled()
    cell = array.cell
    box = cell.bbox()
    flip = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    for name in COUPLED_DRAWN:
        drawn = region(tech, cell, name)
        assert not drawn.is_empty(), name
        assert (drawn.transformed(flip) ^ drawn).is_empty(), name
    at = {text.string: text.position() for name in LABELLED for text in labels(tech, cell, name)}
    assert flip * at["VP"] == at["VN"]
    assert flip * at["VTUNE"] == at["VTUNE"]
    assert flip * at["VB"] == at["VB"]


def test_coupled_labels_sit_on_their_own_nets(tech):
    layout, array = build_coupled()
    cell = array.cell
    extractor, circuit = coupled_nets(tech, cell)
    assert sorted(net.name for net in circuit.each_net() if net.name) == PORTS
    found = placed_labels(tech, cell, LABELLED)
    assert sorted(text.string for text, _ in found) == PORTS
    assert {text.string: name for text, name in found}["VP"] == "Metal5"


def test_tank_ports_reach_only_the_bottom_plates(tech):
    layout, array = build_coupled()
    extractor, circuit = coupled_nets(tech, array.cell)
    for port in ("VP", "VN"):
        net = circuit.net_by_name(port)
        reached = [(terminal.device().device_class().name, terminal.terminal_def().name) for terminal in net.each_terminal()]
        assert reached == [("CAP", "B")], f"{port} reaches {reached}"


def test_each_gate_node_has_one_capacitor_and_one_resistor(tech):
    layout, array = build_coupled()
    extractor, circuit = coupled_nets(tech, array.cell)
    axis = array.cell.bbox().center().x * 0.001
    gates = {}
    for device in devices(circuit, "NMOS"):
        ends = terminals(device)
        if ends["G"] != "VTUNE":
            side = "VP" if device.trans.disp.x < axis else "VN"
            net = device.net_for_terminal(device.device_class().terminal_id("G"))
            gates.setdefault(side, {})[net.cluster_id] = net
    assert sorted(gates) == ["VN", "VP"]
    for side, nets_found in gates.items():
        assert len(nets_found) == 1, f"the {side} half's gates are on {len(nets_found)} nets"
        net, = nets_found.values()
        assert not net.name
        reached = sorted((terminal.device().device_class().name, terminal.terminal_def().name) for terminal in net.each_terminal()
                         if terminal.device().device_class().name != "NMOS")
        assert reached[0] == ("CAP", "A") and len(reached) == 2 and reached[1][0] == "RES", f"the {side} gates reach {reached}"
        capacitor = next(terminal.device() for terminal in net.each_terminal() if terminal.device().device_class().name == "CAP")
        assert terminals(capacitor)["B"] == side


def test_bias_resistors_share_vb(tech):
    layout, array = build_coupled()
    extractor, circuit = coupled_nets(tech, array.cell)
    resistors = devices(circuit, "RES")
    assert len(resistors) == 2
    for resistor in resistors:
        ends = sorted(terminals(resistor).values(), key=lambda name: name != "VB")
        assert ends[0] == "VB" and not ends[1], ends
        assert resistor.parameter("W") == pytest.approx(varactor_array.COUPLING["resistor_width"])
        assert resistor.parameter("L") == pytest.approx(varactor_array.COUPLING["resistor_length"])
    reached = [terminal.device().device_class().name for terminal in circuit.net_by_name("VB").each_terminal()]
    assert reached == ["RES", "RES"]
    for capacitor in devices(circuit, "CAP"):
        assert capacitor.parameter("A") == pytest.approx(varactor_array.COUPLING["capacitor_width"] * varactor_array.COUPLING["capacitor_length"])


def test_coupling_parts_sit_outside_the_ring(tech):
    layout, array = build_coupled()
    cell = array.cell
    ring = region(tech, cell, "Activ").with_holes(1, None)
    assert ring.count() == 1
    outside = db.Region(ring.bbox())
    for name in ("MIM", "Metal5", "TopMetal1", "PolyRes", "EXTBlock"):
        assert (region(tech, cell, name) & outside).is_empty(), name


def test_no_coupling_is_the_tied_layout(tech):
    first, tied = build()
    second, default = build(coupling=None)
    for name in DRAWN:
        assert (region(tech, tied.cell, name) ^ region(tech, default.cell, name)).is_empty(), name


@pytest.mark.parametrize("coupling, message", [
    ({"capacitor_width": 1.0}, "coupling capacitor: .*Mim.a"),
    ({"capacitor_length": 1.5}, "coupling capacitor: .*TM1.a"),
    ({"capacitor_width": 25.803}, "coupling capacitor: .*grid"),
    ({"capacitor_width": 80.0, "capacitor_length": 80.0}, "coupling capacitor: .*Mim.g"),
    ({"resistor_width": 0.45}, "bias resistor: .*Rppd.a"),
    ({"resistor_length": 0.4}, "bias resistor: .*Rppd.e"),
    ({"resistor_length": 40.002}, "bias resistor: .*grid"),
    ({"resistor_width": "0.5"}, "bias resistor: .*number"),
    ({"resistance": 20e3}, "no size resistance"),
])
def test_bad_coupling_sizes_write_nothing(coupling, message):
    layout = new_layout()
    with pytest.raises(ValueError, match=message):
        varactor_array.generate(layout, "varactor_coupled", **SMALL, coupling=coupling)
    assert layout.cells() == 0


def test_coupling_must_be_sizes():
    layout = new_layout()
    with pytest.raises(ValueError, match="dict of sizes"):
        varactor_array.generate(layout, "varactor_coupled", **SMALL, coupling=True)
    assert layout.cells() == 0
