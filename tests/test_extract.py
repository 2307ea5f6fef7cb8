import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from moorlc import extract, field2d, netlist
from moorlc.extract import ExtractError
from moorlc.primitives import guard_ring
from moorlc.tech import kit_root

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
CASES = Path(__file__).parent / "cases"
AGREEMENT = 0.30  # KLayout-PEX against Magic on xcp_pair

# The deck's pin order, by the kit's symbol names. It sorts the ports by x, so LC comes between LA and LB.
DECK_PINS = {"inductor": ["LA", "LB"], "inductor3": ["LA", "LC", "LB"]}


def case(name):
    return (CASES / name).read_text()


def spiral_case():
    schematic = case("extract_schematic_spiral.spice")
    extracted = extract.read_kpex(case("extract_kpex_spiral.spice"), "spiral_case")
    return extracted, extract.schematic_ports(schematic, "spiral_case"), extract.spiral_count(schematic, "spiral_case")


def installed_venv():
    venv = extract.kpex_venv()
    try:
        extract.check_venv(venv)
    except ExtractError as error:
        pytest.fail(f"this check needs KLayout-PEX: {error}")
    return venv


def statements(text):
    return [words for _, words in netlist.statements(text, "netlist")]


# SPICE TEXT

@pytest.mark.parametrize("text, value", [
    ("2.81828f", 2.81828e-15), ("4.95882e-15", 4.95882e-15), ("1.5MEG", 1.5e6), ("3m", 3e-3), ("-2", -2.0), (".5p", 0.5e-12),
])
def test_spice_numbers(text, value):
    assert extract.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["2.8x", "", "f", "1e400", "4.9588#e-15", "1..2"])
def test_spice_numbers_that_fail(text):
    with pytest.raises(ExtractError):
        extract.spice_number(text)


def test_kpex_netlist_is_read_whole():
    extracted, _, _ = spiral_case()
    assert extracted.ports == ["VSS", "LB", "LA"]
    assert extracted.version == "0.6.12"
    assert [device.model for device in extracted.devices] == ["inductor3", "sg13_lv_nmos"]
    assert extracted.devices[1].parameters[-1] == ("pd", "2e-06")
    assert sum(value for kind, *_, value in extracted.elements if kind == "C") == pytest.approx(2.26e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("change, message", [
    (("Cext_4 $7 VSS 1.5f", "L1 $7 VSS 1n"), "can't read"),
    (("Cext_4 $7 VSS 1.5f", "Cext_4 $7 VSS"), "can't read"),
    (("Cext_4 $7 VSS 1.5f", "Cext_4 $7 VSS 1.5q"), "not a SPICE number"),
    (("nr_r=2", "nr_r"), "not a parameter"),
    ((".ENDS spiral_case", ""), "no .ends"),
    ((".ENDS spiral_case", ".ENDS spiral_case\nCext_9 LA VSS 1f"), "outside the subcircuit"),
    ((".SUBCKT spiral_case", ".SUBCKT other"), "not spiral_case"),
    (("X$1 LA", ".SUBCKT again\nX$1 LA"), "second .subckt"),
])
def test_garbled_kpex_netlists_fail(change, message):
    text = case("extract_kpex_spiral.spice").replace(*change)
    with pytest.raises(ExtractError, match=message):
        extract.read_kpex(text, "spiral_case")


def test_continuation_with_nothing_before_fails():
    with pytest.raises(ExtractError, match="continuation"):
        extract.read_kpex("+ w=1\n.subckt a\n.ends\n", "a")


def test_spirals_are_counted_through_subcircuits():
    text = "\n".join([
        ".subckt top A B VSS", "x1 A B VSS half", "x2 A B VSS half", "XL3 A B VSS inductor w=1 s=1 d=1 nr_r=1", ".ends",
        ".subckt half A B VSS", "XL1 A n B VSS inductor3 w=1 s=1 d=1 nr_r=2", "XM1 n VSS VSS VSS sg13_lv_nmos w=1u l=1u", ".ends",
    ])
    assert extract.spiral_count(text, "top") == 3
    assert extract.schematic_ports(text, "half") == ["A", "B", "VSS"]
    with pytest.raises(ExtractError, match="no .subckt"):
        extract.spiral_count(text, "absent")


# NETLIST

def test_netlist_takes_schematic_ports_and_spiral_network():
    written = extract.assemble("spiral_case", *spiral_case())
    lines = statements(written)
    assert written.startswith("* spiral_case, extracted by KLayout-PEX 0.6.12")
    assert lines[0] == [".subckt", "spiral_case", "LA", "LB", "VSS"]
    assert lines[1][:6] == ["X1", "LA", "n_7", "LB", "VSS", "inductor3"]
    assert lines[2][:5] == ["X2", "n_7", "VSS", "VSS", "VSS"]
    assert lines[-1] == [".ends", "spiral_case"]

    # Each terminal gets its oxide C to its own node, which reaches VSS through R and C
    network = [words for words in lines[7:-1]]
    nodes = {node for words in network for node in words[1:3]}
    assert {"X1_sub_a", "X1_sub_b"} <= nodes
    assert ["LA", "X1_sub_a"] in [words[1:3] for words in network if words[0].startswith("C")]
    assert ["X1_sub_b", "VSS"] in [words[1:3] for words in network if words[0].startswith("R")]
    names = [words[0] for words in lines[1:-1]]
    assert len(names) == len(set(names))


def finger(nets, *parameters, model="sg13_lv_nmos"):
    return extract.Device(nets, model, [tuple(word.split("=", 1)) for word in ("w=2e-06", "l=1.3e-07", *parameters)])


def test_parallel_fingers_are_written_as_one_device():
    tank = ["VTUNE", "G", "VTUNE", "VSS"]
    devices = [("X1", finger(tank, "rfmode=1"), tank),
               ("X2", finger(["VTUNE", "H", "VTUNE", "VSS"], "rfmode=1"), ["VTUNE", "H", "VTUNE", "VSS"]),
               ("X3", finger(tank, "rfmode=1"), tank),
               ("X4", finger(tank, "as=6.8e-13", "rfmode=1"), tank),
               ("X5", finger(tank, "rfmode=1", "m=3"), tank),
               ("X6", finger(["A", "B", "VSS"], "m=1", model="rppd"), ["A", "B", "VSS"]),
               ("X7", finger(["A", "B", "VSS"], "m=1", model="rppd"), ["A", "B", "VSS"])]
    merged = extract.merge_parallel(devices)
    written = {name: dict(device.parameters) for name, device, _ in merged}
    # X3 and X5 join X1 (1 + 1 + 3 fingers); X2 is on another gate, X4 has other diffusion, resistors stay apart
    assert [name for name, _, _ in merged] == ["X1", "X2", "X4", "X6", "X7"]
    assert written["X1"]["m"] == "5" and "m" not in written["X2"] and "m" not in written["X4"]
    assert written["X6"]["m"] == "1"


def test_a_finger_with_garbled_m_fails():
    tank = ["VTUNE", "G", "VTUNE", "VSS"]
    with pytest.raises(ExtractError, match="X1: m=half"):
        extract.merge_parallel([("X1", finger(tank, "m=half"), tank)])


def test_merged_fingers_simulate_as_the_fingers(tmp_path):
    """38 varactor fingers in the RF form against the one device of m=38 that merge_parallel writes: the drain
    current of a biased finger group, and the tank-side admittance at 20 GHz."""
    def group(prefix, count, nets):
        return [(f"{prefix}{index}", finger(nets, "as=3.8e-13", "ad=3.8e-13", "pre_layout=0", "rfmode=1"), nets)
                for index in range(count)]

    def lines(devices):
        return [" ".join([name, *nets, device.model, *(f"{key}={value}" for key, value in device.parameters)])
                for name, device, nets in devices]

    single = group("xs", 38, ["da", "g", "0", "0"]) + group("xa", 38, ["t", "a", "t", "0"])
    merged = extract.merge_parallel(group("xm", 38, ["db", "g", "0", "0"]) + group("xb", 38, ["t", "b", "t", "0"]))
    assert len(merged) == 2
    models = kit_root() / "libs.tech/ngspice/models"
    deck = ["* fingers against their merged device", f".lib {models}/cornerMOSlv.lib mos_tt",
            "vg g 0 0.7", "vda da 0 0.6", "vdb db 0 0.6", "vt t 0 0.3", "va a 0 0.6 ac 1", "vb b 0 0.6 ac 1",
            *lines(single), *lines(merged),
            ".control", "op", "print i(vda) i(vdb)", "ac lin 1 20e9 20e9", "print real(i(va)) imag(i(va)) real(i(vb)) imag(i(vb))",
            ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text((kit_root() / "libs.tech/ngspice/.spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    printed = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.MULTILINE))
    values = {name: float(printed[name]) for name in
              ("i(vda)", "i(vdb)", "real(i(va))", "imag(i(va))", "real(i(vb))", "imag(i(vb))")}
    assert abs(values["i(vda)"]) > 1e-3, "38 biased fingers draw milliamperes"
    assert values["i(vdb)"] == pytest.approx(values["i(vda)"], rel=1e-6)
    # At 20 GHz the group is a lossy capacitance: both parts of its admittance agree
    assert abs(values["imag(i(va))"]) > 10 * abs(values["real(i(va))"]) > 0
    assert values["real(i(vb))"] == pytest.approx(values["real(i(va))"], rel=1e-6)
    assert values["imag(i(vb))"] == pytest.approx(values["imag(i(va))"], rel=1e-6)


def test_unnamed_nets_get_plain_names_that_clash_with_nothing():
    names = extract.NetNames(["VSS", "n_7"], ["$7", "sub!", "0", "vss", "a.b"])
    assert [names(net) for net in ("VSS", "$7", "sub!", "0", "vss", "a.b")] == ["VSS", "n_7_2", "sub_", "n0", "vss_2", "a_b"]


def test_every_schematic_port_must_be_labelled():
    extracted, _, count = spiral_case()
    with pytest.raises(ExtractError, match="no port LC"):
        extract.assemble("spiral_case", extracted, ["LA", "LB", "LC", "VSS"], count)


def test_a_port_that_carries_wiring_alone_is_kept():
    """The kit deck makes no port of a net without a device, and KLayout-PEX still writes its wiring."""
    extracted, _, count = spiral_case()
    extracted.elements.append(("C", "CTRL", "VSS", 1e-15))
    lines = statements(extract.assemble("spiral_case", extracted, ["LA", "LB", "CTRL", "VSS"], count))
    assert lines[0] == [".subckt", "spiral_case", "LA", "LB", "CTRL", "VSS"]
    assert ["CTRL", "VSS", "1e-15"] in [words[1:] for words in lines if words[0].startswith("C")]
    with pytest.raises(ExtractError, match="no port LC"):
        extract.assemble("spiral_case", extracted, ["LA", "LB", "LC", "VSS"], count)


def test_labelled_nets_beyond_the_ports_stay_inside():
    """The VCO labels the nets that its bench reads (R12), and they must not become ports."""
    extracted, _, count = spiral_case()
    lines = statements(extract.assemble("spiral_case", extracted, ["LA", "VSS"], count))
    assert lines[0] == [".subckt", "spiral_case", "LA", "VSS"]
    assert "LB" in lines[1]


@pytest.mark.parametrize("name, plain", [("LA|TP", "TP"), ("CS|LB", "CS"), ("LA", "LA"), ("TP", "TP")])
def test_inductor_pin_text_leaves_the_net_name(name, plain):
    assert extract.plain_net(name) == plain


def test_two_own_names_on_one_net_fail():
    with pytest.raises(ExtractError, match="two names"):
        extract.plain_net("TP|TN")


def test_lost_spiral_fails():
    extracted, ports, _ = spiral_case()
    with pytest.raises(ExtractError, match="holds 2 spiral"):
        extract.assemble("spiral_case", extracted, ports, 2)


@pytest.mark.parametrize("element, message", [
    (("L", "LA", "VSS", 1e-9), "only C and R"),
    (("C", "LA", "VSS", -1e-15), "gives a C"),
    (("R", "LA", "VSS", float("nan")), "gives a R"),
    (("C", "LA", "elsewhere", 1e-15), "neither its net"),
    (("C", "LA", 1e-15), "not \\(kind"),
])
def test_bad_network_elements_fail(element, message):
    with pytest.raises(ExtractError, match=message):
        extract.check_network([element], ["LA", "LB", "VSS"], "X1")


def test_spiral_without_turns_fails():
    extracted, ports, count = spiral_case()
    extracted.devices[0].parameters = [item for item in extracted.devices[0].parameters if item[0] != "nr_r"]
    with pytest.raises(ExtractError, match="has no nr_r"):
        extract.assemble("spiral_case", extracted, ports, count)


# CAPACITANCE

def test_wiring_capacitance_sums_every_c():
    assert extract.wiring_capacitance(case("extract_magic_pair.spice")) == pytest.approx(10e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("change", [
    None,
    ("Cw3 DA VSS 0.5f", "Cw3 DA VSS"),
    ("Cw3 DA VSS 0.5f", "Q3 DA VSS CS npn13G2"),
    (".ends pair", ""),
    (".subckt pair DA DB CS VSS", ""),
])
def test_garbled_netlists_fail(change):
    text = case("extract_garbled.spice") if change is None else case("extract_magic_pair.spice").replace(*change)
    with pytest.raises(ExtractError):
        extract.wiring_capacitance(text)


@pytest.mark.parametrize("ours, within", [(7.0, True), (6.99, False), (13.0, True), (13.01, False)])
def test_agreement_ends_at_thirty_percent(ours, within):
    assert (extract.deviation(ours, 10.0) <= AGREEMENT) is within


@pytest.mark.parametrize("ours, reference", [(1.0, 0.0), (-1.0, 1.0), (float("inf"), 1.0)])
def test_capacitances_that_cannot_be_compared(ours, reference):
    with pytest.raises(ExtractError):
        extract.deviation(ours, reference)


# COMMAND LINE AND KLAYOUT-PEX

def inputs(folder, cell="cell"):
    (folder / "gds").mkdir(parents=True)
    (folder / "netlist").mkdir()
    (folder / "gds" / f"{cell}.gds").write_bytes(b"")
    (folder / "netlist" / f"{cell}.spice").write_text(f".subckt {cell} A B\n.ends\n")


@pytest.mark.parametrize("missing", ["gds/cell.gds", "netlist/cell.spice"])
def test_missing_input_ends_with_message(tmp_path, capsys, missing):
    inputs(tmp_path)
    (tmp_path / missing).unlink()
    assert extract.main(["cell", "--build", str(tmp_path)]) == 1
    assert missing in capsys.readouterr().err


def test_missing_venv_ends_with_message(tmp_path, monkeypatch):
    inputs(tmp_path)
    monkeypatch.setenv("KPEX_VENV", str(tmp_path / "none"))
    with pytest.raises(ExtractError, match="make kpex"):
        extract.extract("cell", tmp_path)


def test_kpex_failure_ends_with_message(tmp_path, monkeypatch):
    inputs(tmp_path)
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "bin" / "python").write_text("#!/bin/sh\necho broken >&2\nexit 3\n")
    (venv / "bin" / "python").chmod(0o755)
    (venv / "installed").write_text(extract.REQUIREMENTS.read_text())
    with pytest.raises(ExtractError, match="exit code 3(.|\n)*broken"):
        extract.extract("cell", tmp_path, venv)


def test_stale_venv_fails(tmp_path):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "python").write_text("")
    (tmp_path / "installed").write_text("klayout-pex==0.0.1\n")
    with pytest.raises(ExtractError, match="another requirements"):
        extract.check_venv(tmp_path)


def test_lvs_errors_other_than_mismatch_fail(tmp_path):
    log = tmp_path / "lvs.log"
    log.write_text("x : ERROR : Netlists don't match\n")
    extract.check_lvs_log(log)
    log.write_text("x : ERROR : inductor2 marker found but no device recognised\n")
    with pytest.raises(ExtractError, match="marker found"):
        extract.check_lvs_log(log)


# Drawn by the kit's own PCell in KLayout, which alone runs the kit's PCell code
KIT_SPIRAL = """
import sys, pya
sys.path[:0] = [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(CELL)
spiral = layout.create_cell(DEVICE, "SG13_dev", {"w": "5u", "s": "2.1u", "d": "40u", "nr_r": TURNS})
top.insert(pya.CellInstArray(spiral.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write(TARGET)
"""

# Port labels over the kit PCell's feeds, in nm: inductor2 feeds on TopMetal2, inductor3's outer feeds on TopMetal1
KIT_PORTS = {
    "inductor2": [("LA", "TopMetal2", -3550), ("LB", "TopMetal2", 3550)],
    "inductor3": [("LA", "TopMetal1", -7100), ("LC", "TopMetal2", 0), ("LB", "TopMetal1", 7100)],
}


@pytest.mark.parametrize("device, turns, line", [
    ("inductor2", 1, "XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=40e-6 nr_r=1 m=1"),
    ("inductor3", 2, "XL1 LA LC LB VSS inductor3 w=5e-6 s=2.1e-6 d=40e-6 nr_r=2 m=1"),
])
def test_kit_spiral_stays_a_model_instance_with_its_network(tech, tmp_path, device, turns, line):
    venv = installed_venv()
    cell = f"kit_{device}"
    (tmp_path / "gds").mkdir()
    (tmp_path / "netlist").mkdir()
    gds = tmp_path / "gds" / f"{cell}.gds"
    script = tmp_path / "spiral.py"
    script.write_text(f"KIT = {str(kit_root())!r}\nCELL = {cell!r}\nDEVICE = {device!r}\nTURNS = {turns}\nTARGET = {str(gds)!r}\n" + KIT_SPIRAL)
    environment = os.environ | {"KLAYOUT_PATH": str(kit_root() / "libs.tech/klayout")}
    drawn = subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, capture_output=True, text=True, timeout=120)
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout[-2000:] + drawn.stderr[-2000:]

    # A substrate ring labelled VSS, so that the spiral's substrate terminal reaches a port
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    ring = guard_ring.cell(layout, "ring", (-80, -5, 80, 145), tech=tech)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    for name, metal, x in KIT_PORTS[device]:
        top.shapes(layout.layer(*tech.layer(metal, "text"))).insert(db.Text(name, x, 500))
    layout.flatten(top.cell_index(), -1, True)
    layout.write(str(gds))
    ports = [name for name, _, _ in KIT_PORTS[device]] + ["VSS"]
    (tmp_path / "netlist" / f"{cell}.spice").write_text(f".subckt {cell} {' '.join(ports)}\n{line}\n.ends\n")

    written = extract.extract(cell, tmp_path, venv).read_text()
    lines = statements(written)
    assert lines[0] == [".subckt", cell, *ports]
    spirals = [words for words in lines if words[0].startswith("X")]
    model = "inductor" if device == "inductor2" else "inductor3"
    head = ["X1", *line.split()[1:len(ports) + 1], model]
    assert len(spirals) == 1 and spirals[0][:len(head)] == head
    assert {"w=5e-06", f"nr_r={turns}"} <= set(spirals[0][len(head):])
    assert [word.split("=")[0] for word in spirals[0][-2:]] == ["lfa", "lfb"]
    # The spiral's own metal lies inside IND, which the deck takes out of the wiring, so
    # nearly all of the capacitance comes from the model's network.
    network = [words for words in lines if "X1_sub_a" in words[1:3]]
    assert len(network) == 3
    assert extract.wiring_capacitance(written) > 10e-15


# AGAINST MAGIC AND THE MODEL FILE

# With the kit's sidewall coefficient put back (SIDEWALL_FACTOR), our extraction of the pair lands within 30 % of
# Magic's; KLayout-PEX as installed gave 11.17 fF against Magic's 15.97 fF, 30.1 % apart.
def test_xcp_pair_wiring_capacitance_agrees_with_magic():
    venv = installed_venv()
    for path in (BUILD / "gds/xcp_pair.gds", BUILD / "netlist/xcp_pair.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make")
    ours = extract.wiring_capacitance(extract.extract("xcp_pair", BUILD, venv).read_text())

    done = subprocess.run(["signoff", "extract", "signoff/vco.toml", "xcp_pair"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    magic = extract.wiring_capacitance((BUILD / "extracted/xcp_pair.spice").read_text())

    off = extract.deviation(ours, magic)
    assert off <= AGREEMENT, (f"KLayout-PEX finds {ours * 1e15:.2f} fF of wiring capacitance in xcp_pair, Magic "
                              f"{magic * 1e15:.2f} fF: {100 * off:.1f} % apart, over {100 * AGREEMENT:.0f} %")


def defined_models(text):
    return {name.lower() for name in re.findall(r"^\s*\.(?:subckt|model)\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def test_every_extracted_model_is_defined():
    """R4: every subcircuit called by our own extractions is defined by the model file or the kit."""
    netlists = sorted((BUILD / "pex").glob("*.spice"))
    if not netlists:
        pytest.fail("build/pex holds no extracted netlist: run make pex")
    library = BUILD / "models/spiral.lib"
    if not library.is_file():
        pytest.fail(f"{library} is missing, so the spiral models can't be checked: make writes it")
    ours = defined_models(library.read_text())
    kit = set()
    for path in (kit_root() / "libs.tech/ngspice/models").glob("*.lib"):
        kit |= defined_models(path.read_text(errors="replace"))

    undefined = []
    for path in netlists:
        for words in statements(path.read_text()):
            if words[0].lower().startswith("x"):
                _, model, _ = netlist.split_call(words[1:], path.name)
                if model.lower() not in ours | kit:
                    undefined.append(f"{path.name}: {words[0]} calls {model}")
                elif model in extract.SPIRALS and model.lower() not in ours:
                    undefined.append(f"{path.name}: {words[0]} calls {model}, which spiral.lib lacks")
    assert not undefined, "\n".join(undefined)


def test_spiral_models_take_the_deck_pin_order():
    """R4: the centre tap of an extracted inductor3 is its second pin, so the model's must be too."""
    library = BUILD / "models/spiral.lib"
    if not library.is_file():
        pytest.fail(f"{library} is missing, so the spiral models can't be checked: make writes it")
    found = {words[1]: [word for word in words[2:] if "=" not in word]
             for words in statements(library.read_text()) if words[0].lower() == ".subckt"}
    wrong = [f"{model}: pins {' '.join(found.get(model, ['(none)']))}, where the deck writes {' '.join(pins)} and the substrate"
             for model, pins in DECK_PINS.items()
             if model not in found or found[model][:len(pins)] != pins or len(found[model]) != len(extract.SPIRALS[model])]
    assert not wrong, "\n".join(wrong)


# AGAINST A HAND FIGURE

def two_lines(tech, tmp_path, width, spacing, venv):
    """Our extraction's coupling in F between two Metal1 lines 20 um long, width and spacing in um."""
    nm = tech.nm
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")
    metal, text = layout.layer(*tech.layer("Metal1")), layout.layer(*tech.layer("Metal1", "text"))
    for name, bottom in (("A", 0), ("B", nm(width + spacing))):
        cell.shapes(metal).insert(db.Box(0, bottom, nm(20), bottom + nm(width)))
        cell.shapes(text).insert(db.Text(name, nm(10), bottom + nm(width) // 2))
    (tmp_path / "gds").mkdir()
    (tmp_path / "netlist").mkdir()
    layout.write(str(tmp_path / "gds/lines.gds"))
    (tmp_path / "netlist/lines.spice").write_text(".subckt lines A B\n.ends\n")

    # The lines carry no device, so KLayout-PEX makes no ports of them; its netlist is read as it is
    netlist = extract.run_kpex("lines", tmp_path / "gds/lines.gds", tmp_path / "netlist/lines.spice", tmp_path / "pex", venv)
    elements = extract.read_kpex(netlist.read_text(), "lines").elements
    return sum(value for kind, first, second, value in elements if kind == "C" and {first, second} == {"A", "B"})


@pytest.mark.parametrize("spacing", [0.5, 1.0])
def test_coupling_of_two_metal1_lines_against_a_field_solution(tech, tmp_path, spacing):
    """Lines 0.16 um wide and 0.42 um thick, 1.0 um over the substrate in oxide of er 4.1 (SG13G2 Process
    Specification, Section 2.16), against moorlc/field2d.py. KLayout-PEX as installed gives 0.65 and 0.30 fF,
    41 and 47 % under the field solution."""
    ours = two_lines(tech, tmp_path, 0.16, spacing, installed_venv())
    solved = field2d.coupling_fF(0.16, 0.42, spacing, 1.0, er=4.1, step=0.02, length=20.0) * 1e-15
    assert extract.deviation(ours, solved) <= 0.20, f"ours {ours * 1e15:.3f} fF against {solved * 1e15:.3f} fF solved"


# A listed miss: near minimum spacing the kit's coefficient, which our extraction puts back, is about 1.8 times the
# field solution (4.67 against 2.55 fF for 0.16 um lines 0.18 um apart), as Magic's is. The tank's own nets are
# wide top metals far apart, so this overcounts mostly inside the pair and the varactor rows.
@pytest.mark.xfail(strict=True, reason="our extraction 4.67 fF against 2.21 fF by hand for Metal1 lines 0.18 um apart")
def test_coupling_of_two_metal1_lines_against_hand(tech, tmp_path):
    """KLayout-PEX on two Metal1 lines, 20 um long, 0.5 um wide and 0.18 um apart, over the substrate.

    By hand, from the SG13G2 Process Specification, Section 2.16: Metal1 is t = 0.42 um thick and lies about
    h = 1.0 um over the substrate in the field (TILD0 0.64 um over the 0.4 um of STI), in oxide of er 4.1.
    The plate term alone is er e0 t / s L = 4.1 x 8.854e-12 x 0.42 / 0.18 x 20e-6 = 1.694 fF. With the fringe,
    Sakurai and Tamaru's fit gives C / (e L) = (0.03 w/h + 0.83 t/h - 0.07 (t/h)^0.222) (s/h)^-1.34
    = (0.015 + 0.3486 - 0.0577) x 9.953 = 3.045, or 2.21 fF; s/h is under the fit's range, so it is an estimate.
    """
    coupling = two_lines(tech, tmp_path, 0.5, 0.18, installed_venv())
    hand = 3.045 * 4.1 * 8.854e-12 * 20e-6
    assert extract.deviation(coupling, hand) <= 0.25, f"KLayout-PEX {coupling * 1e15:.2f} fF against {hand * 1e15:.2f} fF by hand"


# DEVICE CONVENTIONS

def conventions_case():
    devices = extract.schematic_devices(case("extract_conventions_schematic.spice"), "top")
    return extract.rf_signatures(devices)


def test_schematic_is_flattened_with_instance_paths():
    devices = extract.schematic_devices(case("extract_conventions_schematic.spice"), "top")
    assert ("sg13_lv_nmos", ["TUNE", "xvar_G", "TUNE", "VSS"]) in [(model, nets) for model, nets, _ in devices]
    assert ("cap_cmim", ["xvar_G", "A"]) in [(model, nets) for model, nets, _ in devices]


def test_rf_form_goes_to_the_schematics_rf_sizes_only():
    rf = conventions_case()
    assert rf == {("sg13_lv_nmos", 3.5, 0.13), ("sg13_lv_nmos", 2.0, 0.13)}
    finger = extract.Device(["A", "B", "CS", "VSS"], "sg13_lv_nmos", [("w", "3.5e-06"), ("l", "1.3e-07")])
    dummy = extract.Device(["VSS"] * 4, "sg13_lv_nmos", [("w", "3.5e-06"), ("l", "1.3e-07")])
    tail = extract.Device(["CS", "B", "VSS", "VSS"], "sg13_lv_nmos", [("w", "8e-06"), ("l", "1e-06")])
    varactor = extract.Device(["TUNE", "n_5", "TUNE", "VSS"], "sg13_lv_nmos", [("w", "2e-06"), ("l", "1.3e-07")])
    resistor = extract.Device(["A", "B", "VSS"], "rppd", [("w", "5e-07"), ("l", "2e-05")])
    spiral = extract.Device(["TP", "VDD", "TN", "VSS"], "inductor3", [("w", "8e-06"), ("s", "2e-06"), ("d", "7.4e-05"), ("nr_r", "2")])
    written = {name: dict(extract.conventions(device, device.nets, rf))
               for name, device in (("finger", finger), ("dummy", dummy), ("tail", tail), ("varactor", varactor),
                                    ("resistor", resistor), ("spiral", spiral))}
    assert written["finger"]["rfmode"] == "1" and written["varactor"]["rfmode"] == "1"
    assert "rfmode" not in written["dummy"] and "rfmode" not in written["tail"]
    assert all(written[name]["pre_layout"] == "0" for name in ("finger", "dummy", "tail", "varactor"))
    assert written["resistor"] == {"w": "5e-07", "l": "2e-05"}
    assert written["spiral"]["pre_layout"] == "0" and "rfmode" not in written["spiral"]


def test_a_size_in_both_forms_fails():
    devices = extract.schematic_devices(case("extract_conventions_schematic.spice"), "top")
    devices.append(("sg13_lv_nmos", ["A", "B", "VSS", "VSS"], {"w": "3.5u", "l": "0.13u"}))
    with pytest.raises(ExtractError, match="both the RF and the quasi-static form"):
        extract.rf_signatures(devices)


def test_mim_capacitors_come_from_the_deck_netlist():
    mims = extract.read_mims(case("extract_conventions_deck.cir"))
    assert [(mim.nets, mim.model, mim.parameters) for mim in mims] == [(["n_5", "A"], "cap_cmim", [("w", "28u"), ("l", "28u")])]
    with pytest.raises(ExtractError, match="has no w"):
        extract.read_mims("C$1 a b cap_cmim l=2u\n")


# RUN TO RUN

def mim(nets, width, length):
    return extract.Device(nets, "cap_cmim", [("w", width), ("l", length)])


DECK_MIMS = [mim(["LA|TP", "VSS"], "18.2u", "18.2u"), mim(["LB", "LA"], "8u", "8u"), mim(["LA", "LB"], "28u", "28u"),
             mim(["LA", "LB"], "8u", "8u"), mim(["LA|TP", "VSS"], "18.2u", "18.2u"), mim(["VSS", "LB"], "28u", "28u")]


def test_mims_are_written_in_one_order_whatever_the_deck_order():
    extracted, ports, count = spiral_case()
    written = extract.assemble("spiral_case", extracted, ports, count, mims=DECK_MIMS)
    for seed in range(6):
        shuffled = list(DECK_MIMS)
        random.Random(seed).shuffle(shuffled)
        assert extract.assemble("spiral_case", extracted, ports, count, mims=shuffled) == written

    lines = statements(written)
    mims = [words for words in lines if "cap_cmim" in words]
    assert [" ".join(words) for words in mims] == [
        "X3 LA LB cap_cmim w=8u l=8u", "X4 LA LB cap_cmim w=28u l=28u", "X5 LB LA cap_cmim w=8u l=8u",
        "X6 TP VSS cap_cmim w=18.2u l=18.2u", "X7 TP VSS cap_cmim w=18.2u l=18.2u", "X8 VSS LB cap_cmim w=28u l=28u"]
    # The deck's own devices keep their names
    alone = statements(extract.assemble("spiral_case", extracted, ports, count))
    assert lines[1:3] == alone[1:3]


@pytest.mark.parametrize("parameters, message", [
    ([("w", "8x"), ("l", "8u")], "not a SPICE number"),
    ([("w", "8u")], "cap_cmim has no l"),
])
def test_a_garbled_mim_fails(parameters, message):
    extracted, ports, count = spiral_case()
    garbled = extract.Device(["LA", "LB"], "cap_cmim", parameters)
    with pytest.raises(ExtractError, match=message):
        extract.assemble("spiral_case", extracted, ports, count, mims=[DECK_MIMS[0], garbled])


def test_extraction_writes_the_same_netlist_twice(tmp_path):
    """varactor_coupled is the smallest cell with cap_cmim devices on different nets, and it has merged MOS fingers
    and unnamed nets too. Each run is a process of its own with its own hash seed, as make runs it."""
    venv = installed_venv()
    cell = "varactor_coupled"
    for path in (f"gds/{cell}.gds", f"netlist/{cell}.spice"):
        if not (BUILD / path).is_file():
            pytest.fail(f"{BUILD / path} is missing: run make")
        (tmp_path / path).parent.mkdir(exist_ok=True)
        shutil.copy(BUILD / path, tmp_path / path)

    written = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-m", "moorlc.extract", cell, "--build", str(tmp_path)], cwd=ROOT,
                              capture_output=True, text=True, timeout=extract.TIMEOUT,
                              env=os.environ | {"PYTHONHASHSEED": seed, "KPEX_VENV": str(venv)})
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        written.append((tmp_path / "pex" / f"{cell}.spice").read_bytes())
    assert written[0] == written[1]

    mims = [words for words in statements(written[0].decode()) if "cap_cmim" in words]
    assert len(mims) == 2 and mims[0][1:3] != mims[1][1:3]
