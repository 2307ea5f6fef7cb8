import klayout.db as db
import pytest

from conftest import new_layout
from moorlc.blocks import vco
from moorlc.cells import SIZES, VCO_SIZES


@pytest.fixture(scope="module")
def built():
    layout = new_layout()
    return vco.generate(layout, "vco", SIZES, VCO_SIZES)


def net_region(sketch, layer, net):
    found = db.Region()
    for shape in sketch.shapes:
        if shape.layer == (layer, "drawing") and shape.net == net:
            found += shape.region
    return found.merged()


def labelled(sketch, text):
    """Labels named text that sit on a shape of their metal."""
    found = []
    for label in sketch.labels:
        if label.text != text or label.layer[0] == "IND":
            continue
        spot = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
        if not sketch.merged(label.layer[0]).interacting(spot).is_empty():
            found.append(label)
    return found


@pytest.mark.parametrize("port", vco.PORTS)
def test_port_labelled_on_metal_at_the_block_edge(built, port):
    edge = built.sketch.bbox()
    reach = round(vco.PORT * 1000)
    near = [label for label in labelled(built.sketch, port)
            if min(label.x - edge.left, edge.right - label.x, label.y - edge.bottom, edge.top - label.y) <= reach]
    assert near, f"{port} has no label on metal within {vco.PORT} um of the block edge"


@pytest.mark.parametrize("net", vco.PROBES)
def test_probed_net_labelled_in_the_top_cell(built, net):
    assert labelled(built.sketch, net)


@pytest.mark.parametrize("layer", ["Metal4", "Metal5", "TopMetal1", "TopMetal2"])
def test_tank_sides_mirror_each_other(built, layer):
    plus = net_region(built.sketch, layer, "TP")
    minus = net_region(built.sketch, layer, "TN")
    assert not plus.is_empty()
    assert (plus.transformed(db.Trans(db.Trans.M90)) ^ minus).is_empty()


def test_pair_and_varactors_sit_on_the_axis(built):
    for name in ("xcp_pair", "varactor_coupled", "spiral_tank", "spiral_tail"):
        box = built.parts[name]
        assert box.left == -box.right, name
