from pathlib import Path

import pytest

from moorlc import tech as techmod
from moorlc.tech import KitError, Tech

CASES = Path(__file__).parent / "cases"


def test_layers_agree_with_the_stream_map(tech):
    # The kit's stream map is a second source for the metal numbers.
    with open(techmod.kit_root() / "libs.tech/klayout/tech/sg13g2.map") as stream:
        mapped = {}
        for line in stream:
            words = line.split()
            if len(words) == 4 and words[1].startswith("NET"):
                mapped[words[0]] = (int(words[2]), int(words[3]))
    assert mapped["Metal1"] == tech.layer("Metal1") == (8, 0)
    assert mapped["TopMetal2"] == tech.layer("TopMetal2") == (134, 0)
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("Metal3", "text") == (30, 25)


def test_rules_by_deck_name(tech):
    assert tech.rule("Gat.c") == pytest.approx(0.18)
    assert tech.rule("M1.b") == pytest.approx(0.18)
    assert tech.rule("M2.b") == pytest.approx(0.21)
    assert tech.rule("V2.a") == pytest.approx(0.19)
    assert tech.rule("M3.c1") == pytest.approx(0.05)
    assert tech.grid == pytest.approx(0.005)
    with pytest.raises(KitError, match="no Gat.zz"):
        tech.rule("Gat.zz")
    with pytest.raises(KitError, match="no Metal9.drawing"):
        tech.layer("Metal9")


def test_grid(tech):
    assert tech.on_grid(0.13)
    assert not tech.on_grid(0.1325)


def test_unknown_kit():
    with pytest.raises(KitError, match="no kit 'nokit'"):
        Tech("nokit")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Tech()


def test_missing_layer_file(tmp_path):
    with pytest.raises(KitError, match="is missing"):
        Tech(layer_file=tmp_path / "none.lyp", rule_file=techmod.kit_root() / techmod.RULE_VALUES)


@pytest.mark.parametrize("case, message", [
    ("garbled.lyp", "not valid XML"),
    ("bad_source.lyp", "not LAYER/DATATYPE"),
    ("no_layers.lyp", "names no layers"),
])
def test_garbled_layer_file(case, message):
    with pytest.raises(KitError, match=message):
        Tech(layer_file=CASES / case, rule_file=techmod.kit_root() / techmod.RULE_VALUES)


@pytest.mark.parametrize("case, message", [
    ("garbled_rules.json", "can't be read"),
    ("no_grid_rules.json", "no manufacturing grid"),
])
def test_garbled_rule_file(case, message):
    with pytest.raises(KitError, match=message):
        Tech(layer_file=techmod.kit_root() / techmod.LAYER_PROPERTIES, rule_file=CASES / case)


def test_missing_rule_file(tmp_path):
    with pytest.raises(KitError, match="are missing"):
        Tech(layer_file=techmod.kit_root() / techmod.LAYER_PROPERTIES, rule_file=tmp_path / "none.json")
