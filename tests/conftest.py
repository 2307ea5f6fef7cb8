import klayout.db as db
import pytest

from moorlc.tech import DBU, sg13g2


@pytest.fixture(scope="session")
def tech():
    return sg13g2()


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def region(tech, cell, name, purpose="drawing"):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name, purpose))
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def labels(tech, cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(name, "text"))
    return [] if index is None else list(db.Texts(cell.shapes(index)).each())


def nets(tech, cell):
    """Devices and nets that KLayout finds in the drawn layers, with nets named by the metal labels.

    The extractor is returned too, since the circuit lives only as long as it does.
    """
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        index = layout.find_layer(*tech.layer(name))
        return l2n.make_layer(index if index is not None else layout.layer(), name)

    activ, poly, contact = make("Activ"), make("GatPoly"), make("Cont")
    metals = [make(name) for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    texts = {}
    for name in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*tech.layer(name, "text"))
        if index is not None:
            texts[name] = l2n.make_text_layer(index, name + "_text")
    diffusion = activ - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": diffusion, "G": activ & poly, "P": poly})
    for layer in (diffusion, poly, contact, *metals):
        l2n.connect(layer)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metals[0]), *zip(metals, metals[1:])):
        l2n.connect(lower, upper)
    for name, text in texts.items():
        l2n.connect(metals[("Metal1", "Metal2", "Metal3").index(name) * 2], text)
    l2n.extract_netlist()
    return l2n, l2n.netlist().top_circuit()


def terminals(device):
    return {terminal.name: device.net_for_terminal(terminal.id()).name for terminal in device.device_class().terminal_definitions()}


def placed_labels(tech, cell, metals=("Metal1", "Metal3")):
    """(text, metal) for every pin label on the given metals, each checked to sit on a shape of its metal."""
    found = [(text, metal) for metal in metals for text in labels(tech, cell, metal)]
    for text, metal in found:
        spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
        assert not region(tech, cell, metal).interacting(spot).is_empty(), f"{text.string} is not on {metal}"
    return found
