import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import labels, region

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
HEADING = "## Use as a library"


def example(readme):
    """The one python block in the README's section on library use."""
    section = re.search(rf"^{HEADING}\n(.*?)(?=^## |\Z)", readme, re.M | re.S)
    if section is None:
        raise ValueError(f"the README has no section '{HEADING}'")
    blocks = re.findall(r"^```python\n(.*?)^```$", section.group(1), re.M | re.S)
    if len(blocks) != 1:
        raise ValueError(f"the section '{HEADING}' holds {len(blocks)} python blocks, not one")
    return blocks[0]


def test_example_draws_the_cell_it_describes(tech, tmp_path):
    code = example((ROOT / "README.md").read_text())
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=environment, check=True, timeout=120)

    gds = list(tmp_path.glob("build/gds/*.gds"))
    schematics = list(tmp_path.glob("xschem/*.sch"))
    assert len(gds) == 1 and len(schematics) == 1
    assert gds[0].stem == schematics[0].stem

    layout = db.Layout()
    layout.read(str(gds[0]))
    cell = layout.cell(gds[0].stem)
    assert cell is not None
    gates = (region(tech, cell, "Activ") & region(tech, cell, "GatPoly")).merged().count()
    fingers = sum(int(count) for count in re.findall(r"^ng=(\d+)$", schematics[0].read_text(), re.M))
    assert gates == fingers > 0
    assert {"IN", "OUT"} <= {text.string for text in labels(tech, cell, "Metal3")}


@pytest.mark.parametrize("case", ["readme_no_section.md", "readme_no_code.md"])
def test_readme_without_the_block_is_refused(case):
    with pytest.raises(ValueError):
        example((CASES / case).read_text())
