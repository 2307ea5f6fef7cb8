"""SG13G2 layers and design rules, read from the kit under $PDK_ROOT."""

import functools
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

DBU = 0.001  # um per database unit

# Rules that the deck does not check and so does not list, from the SG13G2 Layout Rules
DOCUMENT_RULES = {
    "Mn.c1": 0.05,  # Section 5.17, Metal(n) endcap enclosure of Via(n-1)
}

# The deck names Metal2 to Metal5 and Via2 to Via4 rules after Mn and Vn.
_SHARED_RULES = re.compile(r"^(M[2-5]|V[2-4])\.")


class KitError(RuntimeError):
    """The kit or one of its files can't be used."""


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit can't be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit!r} under PDK_ROOT ({root})")
    return path


def read_layers(path):
    """{'Activ.drawing': (1, 0), ...} from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the kit's layer file {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"the kit's layer file {path} is not valid XML: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name is None or source is None:
            continue
        found = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not found:
            raise KitError(f"the kit's layer file {path} gives {name!r} the source {source!r}, not LAYER/DATATYPE")
        layers[name.strip()] = (int(found[1]), int(found[2]))
    if not layers:
        raise KitError(f"the kit's layer file {path} names no layers")
    return layers


def read_rules(path):
    """{'Gat.c': 0.18, ...} from the rule values that the kit's KLayout deck reads."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the kit's rule values {path} are missing")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"the kit's rule values {path} can't be read: {error}") from None
    return {key.replace("_", ".", 1): value for key, value in values.items()}


class Tech:
    """The layers and rules of one kit, in um."""

    def __init__(self, kit=KIT, layer_file=None, rule_file=None):
        self.kit = kit
        root = kit_root(kit) if layer_file is None or rule_file is None else None
        self.layers = read_layers(layer_file or root / LAYER_PROPERTIES)
        self.rules = DOCUMENT_RULES | read_rules(rule_file or root / RULE_VALUES)
        self.grid = self.rules.get("grid")
        if not isinstance(self.grid, (int, float)) or self.grid <= 0:
            raise KitError("the kit's rule values give no manufacturing grid")

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of a layer and purpose, such as ('Metal1', 'text')."""
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"the kit's layer file has no {key}")
        return self.layers[key]

    def rule(self, name):
        """A rule value by its name in the kit's deck (Gat.c, M1.b, M2.b, V1.c1)."""
        key = _SHARED_RULES.sub(lambda found: found[1][0] + "n.", name)
        if key not in self.rules:
            raise KitError(f"the kit's rule values have no {name}")
        return self.rules[key]

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6

    def nm(self, value):
        """um to database units, for a value already on the grid."""
        return round(value / DBU)


@functools.cache
def sg13g2():
    return Tech()
