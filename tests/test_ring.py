import functools
import json
import re
import subprocess

import klayout.db as db
import pytest

from conftest import checkout_environment
from test_params import snapshot
from test_views import order_faults, subckt_ports
import pherail
from pherail import cli
from pherail.cell import ParamError
from pherail.checks import ring as ring_check
from pherail.kit import KIT_FOLDER, KitError, load_table
from pherail.views.symbol import symbol_pins

SUFFIXES = (".gds", ".spice", ".pins.json", ".sym")
KITS = ("sky130", "sg13g2")
TIES = ("ptap", "ntap")
NMOS = {"sky130": "nfet_01v8", "sg13g2": "sg13_lv_nmos"}
PMOS = {"sky130": "pfet_01v8", "sg13g2": "sg13_lv_pmos"}
GDS_HEADER = b"\x00\x06\x00\x02\x02\x58"


# RINGED CELLS
# Each is built once, because a ring copies its ringed cell and leaves it unchanged.

@functools.cache
def inner(kit, kind):
    if kind == "pair":
        return pherail.pair(kit, NMOS[kit], 4, 0.5, style="centroid", dummies=2, name="ea_pair")
    if kind == "hv_pair":
        return pherail.pair(kit, "sg13_hv_nmos", 4, 0.5, name="hv_pair")
    if kind == "mirror":
        return pherail.mirror(kit, PMOS[kit], "1:8", 1)
    if kind == "ladder" and kit == "sky130":
        return pherail.ladder(kit, "res_xhigh_po_1p41", 8, 20)
    if kind == "ladder":
        return pherail.ladder(kit, "rhigh", 8, 10, w=0.5)
    if kind == "mim":
        return pherail.mim(kit, 5, 5)
    if kind == "ring":
        return pherail.ring(kit, inner(kit, "pair"), "ntap")
    raise AssertionError(kind)


@functools.cache
def ringed(kit, kind, tie):
    return pherail.ring(kit, inner(kit, kind), tie)


def written(folder, cell):
    cell.write(folder)
    return folder / f"{cell.name}.gds"


def run(argv, capfd):
    code = cli.main(argv)
    out, err = capfd.readouterr()
    return code, out, err


def ring_argv(kit, around, tie, out=None, **options):
    argv = ["prim", "ring", "--kit", kit, "--around", str(around), f"--tie={tie}"]
    for key, value in options.items():
        argv += [f"--{key}", value]
    return argv + (["--out", str(out)] if out else [])


def subcircuits(text):
    """Ports and X lines of each subcircuit in a SPICE text, by name."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "x": []}
        elif words and words[0].lower().startswith(".ends"):
            current = None
        elif words and words[0][0].upper() == "X" and current is not None:
            current["x"].append(words)
    return found


def check_views(cell, inner_cell):
    """SPICE, symbol and pins of a ring cell, against the cell it rings."""
    found = subcircuits(cell.spice)
    assert found[cell.name]["ports"] == cell.ports
    assert found[inner_cell.name]["ports"] == inner_cell.ports
    assert found[cell.name]["x"] == [["X1", *inner_cell.ports, inner_cell.name]]
    assert symbol_pins(cell.symbol) == cell.ports
    assert order_faults(cell.symbol, cell.ports) == []
    numbers = re.findall(r"pinnumber=(\d+)", cell.symbol)
    assert numbers == [str(index + 1) for index in range(len(cell.ports))]


# NAMES

def test_client_ring_default_name(tmp_path):
    build = tmp_path / "build" / "sg13g2"
    command = ["pherail", "prim", "pair", "--kit", "sg13g2", "--dev", "sg13_lv_nmos", "--w", "4", "--l", "0.5",
               "--style", "centroid", "--dummies", "2", "--name", "ea_pair"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, env=checkout_environment())
    assert result.returncode == 0, result.stderr

    result = subprocess.run(["pherail", "prim", "ring", "--kit", "sg13g2", "--around", "build/sg13g2/ea_pair.gds",
                             "--tie", "ptap"], capture_output=True, text=True, cwd=tmp_path,
                            env=checkout_environment())

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in build.iterdir()) == sorted(
        stem + suffix for stem in ("ea_pair", "ring_ea_pair_ptap") for suffix in SUFFIXES)
    assert ".subckt ring_ea_pair_ptap D1 D2 G1 G2 S B\n" in (build / "ring_ea_pair_ptap.spice").read_text()


@pytest.mark.parametrize("kit", KITS)
def test_name_option_overrides_default(tmp_path, capfd, kit):
    around = written(tmp_path / "inner", inner(kit, "pair"))
    out = tmp_path / "out"

    code, stdout, err = run(ring_argv(kit, around, "ntap", out, name="ea_guard"), capfd)

    assert code == 0, err
    assert sorted(path.name for path in out.iterdir()) == sorted("ea_guard" + suffix for suffix in SUFFIXES)
    assert ".subckt ea_guard D1 D2 G1 G2 S B R\n" in (out / "ea_guard.spice").read_text()
    assert pherail.ring(kit, around, "ntap", name="ea_guard").name == "ea_guard"


def test_library_default_name():
    assert ringed("sky130", "mirror", "ntap").name == "ring_mirror_pfet_01v8_r1to8_w2_l1_ntap"
    assert ringed("sg13g2", "pair", "ptap").name == "ring_ea_pair_ptap"


# PORTS
# Kind of ringed cell, tie, and the port the ring adds (None where it joins the ringed cell's B).

PORTS = {
    "pair_ptap": ("pair", "ptap", None),
    "pair_ntap": ("pair", "ntap", "R"),
    "ladder_ptap": ("ladder", "ptap", None),
    "ladder_ntap": ("ladder", "ntap", "R"),
    "mirror_ntap": ("mirror", "ntap", "R"),
    "mirror_ptap": ("mirror", "ptap", "R"),
    "mim_ptap": ("mim", "ptap", "R"),
    "ring_ntap": ("ring", "ntap", "R2"),
}


@pytest.mark.parametrize("case", PORTS.values(), ids=PORTS.keys())
@pytest.mark.parametrize("kit", KITS)
def test_ring_ports(kit, case):
    kind, tie, added = case
    ringed_cell = inner(kit, kind)

    cell = ringed(kit, kind, tie)

    assert cell.ports == ringed_cell.ports + ([added] if added else [])
    assert cell.params["port"] == (added or "B")
    assert cell.params["joined"] is (added is None)
    check_views(cell, ringed_cell)


# Here the ring reads the ringed cell from its GDS file and the SPICE beside it, and finds the pins by their labels.
@pytest.mark.parametrize("case", PORTS.values(), ids=PORTS.keys())
@pytest.mark.parametrize("kit", KITS)
def test_ring_ports_from_file(tmp_path, kit, case):
    kind, tie, added = case
    ringed_cell = inner(kit, kind)
    around = written(tmp_path, ringed_cell)

    cell = pherail.ring(kit, around, tie)

    assert cell.ports == ringed(kit, kind, tie).ports
    check_views(cell, ringed_cell)


def test_spice_continuation_lines(tmp_path):
    around = written(tmp_path, inner("sky130", "pair"))
    around.with_suffix(".spice").write_text(".subckt ea_pair D1 D2 G1\n+ G2 S B\n.ends\n")

    assert pherail.ring("sky130", around, "ntap").ports == ["D1", "D2", "G1", "G2", "S", "B", "R"]


def test_third_ring_gets_r3():
    cell = pherail.ring("sg13g2", ringed("sg13g2", "ring", "ntap"), "ntap")
    assert cell.ports[-3:] == ["R", "R2", "R3"]
    assert set(subcircuits(cell.spice)) == {"ea_pair", "ring_ea_pair_ntap", "ring_ring_ea_pair_ntap_ntap",
                                            cell.name}


@pytest.mark.parametrize("kit", KITS)
def test_written_views_keep_port_order(tmp_path, kit):
    cell = ringed(kit, "mirror", "ptap")

    cell.write(tmp_path)

    assert subckt_ports((tmp_path / f"{cell.name}.spice").read_text().split(f"* {cell.name}:")[1]) == cell.ports
    assert symbol_pins((tmp_path / f"{cell.name}.sym").read_text()) == cell.ports
    pins = json.loads((tmp_path / f"{cell.name}.pins.json").read_text())["pins"]
    assert list(dict.fromkeys(pin["name"] for pin in pins)) == cell.ports


# The decap's S carries its sources and drains. Had its pin moved onto the ring, they would reach the port only
# through the substrate, which signoff's lvs refuses, and the ring would be tied to nothing by metal.
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("kind", ["pair", "ladder", "decap"])
def test_joined_port_keeps_its_pin_and_gets_one_on_the_ring(tmp_path, kit, kind):
    if kind == "decap":
        ringed_cell = pherail.decap(kit, NMOS[kit], 8, 5, 5)
        cell = pherail.ring(kit, ringed_cell, "ptap")
        port = "S"
    else:
        ringed_cell, cell, port = inner(kit, kind), ringed(kit, kind, "ptap"), "B"
    own = next(pin for pin in ringed_cell.pins if pin.name == port)

    cell.write(tmp_path)

    assert cell.ports == ringed_cell.ports
    pins = json.loads((tmp_path / f"{cell.name}.pins.json").read_text())["pins"]
    boxes = [tuple(pin["box"]) for pin in pins if pin["name"] == port]
    assert len(boxes) == 2
    assert boxes[0] == tuple(own.box)
    inside = ringed_cell.top.dbbox()
    ring_box = boxes[1]
    assert ring_box[2] <= inside.left or ring_box[0] >= inside.right or ring_box[3] <= inside.bottom \
        or ring_box[1] >= inside.top
    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell.name}.gds"))
    labels = [shape.text_string for shape in layout.top_cell().each_shape(
        layout.find_layer(*pherail.load_kit(kit).layer(pherail.load_kit(kit).role("metal1_label"))))
        if shape.is_text()]
    assert labels.count(port) == 2


# GEOMETRY
# Every ring is measured against each space of its kit's table that holds for its tie, from the ring's own shapes on
# the layer the entry names to the ringed cell's shapes on the entry's layers.

KINDS = {"sky130": ("pair", "mirror", "ladder", "ring"), "sg13g2": ("pair", "hv_pair", "mirror", "ladder", "ring")}
GEOMETRY = [(kit, kind, tie) for kit in KITS for kind in KINDS[kit] for tie in TIES]


def part_layer(kit, part, tie):
    table = kit.ring()
    ties = dict(table.ties)
    return {"tap": table.tap, "implant": ties[tie].implant, "well": ties[tie].well, "contact": kit.role("contact"),
            "interconnect": kit.role("interconnect"), "metal1": kit.role("metal1")}[part]


def own_shapes(cell, layer):
    """The ring cell's own shapes on a layer, less its copies of the ringed cell's pins."""
    layout, top = cell.layout, cell.top
    index = layout.find_layer(*pherail.load_kit(cell.params["kit"]).layer(layer))
    if index is None:
        return db.Region()
    region = db.Region(top.shapes(index))
    inside = db.Region(next(top.each_inst()).bbox())
    return region.not_inside(inside)


def ringed_shapes(cell, kit, layers):
    instance = next(cell.top.each_inst())
    region = db.Region()
    for layer in layers:
        index = cell.layout.find_layer(*kit.layer(layer))
        if index is not None:
            region += db.Region(instance.cell.begin_shapes_rec(index))
    return region


def spaces(kit_name, kind, tie):
    """(entry, least space in nm or None where they overlap) for each entry that meets shapes of the ringed cell."""
    kit = pherail.load_kit(kit_name)
    cell = ringed(kit_name, kind, tie)
    found = []
    for space in kit.ring().spaces:
        layer = part_layer(kit, space.part, tie)
        if space.tie and space.tie != tie or not layer:
            continue
        ring = own_shapes(cell, layer)
        other = ringed_shapes(cell, kit, space.layers)
        if other.is_empty():
            continue
        assert not ring.is_empty(), f"{cell.name} has no {layer}"
        pairs = ring.separation_check(other, round(space.value / kit.dbu) + 1000)
        least = min((pair.distance() for pair in pairs.each()), default=10 ** 9)
        found.append((space, None if not (ring & other).is_empty() else least))
    return found


@pytest.mark.parametrize("kit, kind, tie", GEOMETRY)
def test_ring_keeps_table_spaces(kit, kind, tie):
    faults = [f"{space.rule}: {space.part} to {'/'.join(space.layers)} is {least} nm, not {space.value} um"
              for space, least in spaces(kit, kind, tie) if least is None or least < round(space.value * 1000)]
    assert faults == []


@pytest.mark.parametrize("kit", KITS)
def test_every_table_space_measured(kit):
    measured = {space for kind in KINDS[kit] for tie in TIES for space, _ in spaces(kit, kind, tie)}
    assert [space.rule for space in pherail.load_kit(kit).ring().spaces if space not in measured] == []


@pytest.mark.parametrize("kit, kind, tie", GEOMETRY)
def test_ring_loops_close(tmp_path, kit, kind, tie):
    cell = ringed(kit, kind, tie)

    ok, lines = ring_check.judge(written(tmp_path, cell), cell.name, kit)

    assert ok, lines
    loops = [line for line in lines if line.endswith("one closed loop around the ringed cell")]
    assert len(loops) == (3 if kit == "sky130" else 2)


@pytest.mark.parametrize("kit, kind, tie", GEOMETRY)
def test_ring_on_grid(kit, kind, tie):
    cell = ringed(kit, kind, tie)
    grid = round(pherail.load_kit(kit).grid / cell.layout.dbu)
    off = []
    for index in cell.layout.layer_indexes():
        for shape in cell.top.shapes(index).each():
            if shape.is_text():
                points = [shape.text_pos]
            else:
                points = list(shape.polygon.each_point_hull())
            off += [(point.x, point.y) for point in points if point.x % grid or point.y % grid]
    for instance in cell.top.each_inst():
        displacement = instance.trans.disp
        if displacement.x % grid or displacement.y % grid:
            off.append((displacement.x, displacement.y))
    assert off == []


def odd_cell(folder, body, pin):
    """A sky130 cell with one port A: a diff box `body` and a met1 pin box `pin`, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("odd_cell")
    top.shapes(layout.layer(65, 20)).insert(db.Box(*body))
    top.shapes(layout.layer(68, 20)).insert(db.Box(*pin))
    top.shapes(layout.layer(68, 5)).insert(db.Text("A", db.Trans(db.Point(pin[0] + 100, pin[1] + 100))))
    layout.write(str(folder / "odd_cell.gds"))
    (folder / "odd_cell.spice").write_text(".subckt odd_cell A\n.ends\n")
    return folder / "odd_cell.gds"


# A ringed cell whose edges are off the grid still gets a ring on it.
def test_ring_around_off_grid_cell(tmp_path):
    around = odd_cell(tmp_path, (1, 3, 1002, 2007), (200, 200, 600, 600))

    cell = pherail.ring("sky130", around, "ntap")

    assert cell.ports == ["A", "R"]
    hull = [point for shape in own_shapes(cell, "tap").each() for point in shape.each_point_hull()]
    assert hull and all(point.x % 5 == 0 and point.y % 5 == 0 for point in hull)


# The ring copies each pin of the ringed cell, and a pin off the grid is the ringed cell's fault, not the kit's.
def test_off_grid_pin_refused_as_parameter(tmp_path):
    around = odd_cell(tmp_path, (0, 0, 1000, 2000), (201, 200, 600, 600))

    with pytest.raises(ParamError):
        pherail.ring("sky130", around, "ntap")


# BAD INPUT
# Each case makes its files in the folder given and returns kit, around, tie and options; the library and the CLI
# must refuse it with one line, and the CLI must write nothing.

def pair_file(folder, kit="sg13g2"):
    return written(folder / "inner", inner(kit, "pair"))


def other_spice(folder):
    around = pair_file(folder)
    around.with_suffix(".spice").write_text(".subckt other_pair D1 D2 G1 G2 S B\n.ends\n")
    return "sg13g2", around, "ptap", {}


def no_spice(folder):
    around = pair_file(folder)
    around.with_suffix(".spice").unlink()
    return "sg13g2", around, "ptap", {}


def text_file(folder):
    around = folder / "ea_pair.gds"
    around.write_text("ea_pair D1 D2 G1 G2 S B\n")
    return "sg13g2", around, "ptap", {}


def garbled(tail):
    def make(folder):
        around = pair_file(folder)
        data = around.read_bytes()
        around.write_bytes(tail(data))
        return "sg13g2", around, "ptap", {}
    return make


def two_tops(folder):
    around = pair_file(folder)
    layout = db.Layout()
    layout.read(str(around))
    layout.create_cell("spare").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 200, 200))
    layout.write(str(around))
    return "sg13g2", around, "ptap", {}


def fine_dbu(folder):
    around = pair_file(folder)
    layout = db.Layout()
    layout.read(str(around))
    layout.dbu = 0.0005
    layout.write(str(around))
    return "sg13g2", around, "ptap", {}


BAD_INPUT = {
    "missing_around": lambda folder: ("sg13g2", folder / "ea_pair.gds", "ptap", {}),
    "text_file": text_file,
    "truncated_gds": garbled(lambda data: data[: len(data) // 2]),
    "header_then_text": garbled(lambda data: GDS_HEADER + b"ea_pair, not a stream"),
    "name_then_bytes": garbled(lambda data: data[: data.index(b"ea_pair") + 4] + b"\xff" * 50),
    "two_tops_no_cell": two_tops,
    "missing_cell": lambda folder: ("sg13g2", pair_file(folder), "ptap", {"cell": "nocell"}),
    "no_spice": no_spice,
    "spice_without_subckt": other_spice,
    "sg13g2_cell_sky130_kit": lambda folder: ("sky130", pair_file(folder, "sg13g2"), "ptap", {}),
    "sky130_cell_sg13g2_kit": lambda folder: ("sg13g2", pair_file(folder, "sky130"), "ptap", {}),
    "other_dbu": fine_dbu,
    "tie_ptab": lambda folder: ("sg13g2", pair_file(folder), "ptab", {}),
    "tie_empty": lambda folder: ("sg13g2", pair_file(folder), "", {}),
    "name_of_ringed_cell": lambda folder: ("sg13g2", pair_file(folder), "ptap", {"name": "ea_pair"}),
    "unknown_kit": lambda folder: ("nokit", pair_file(folder), "ptap", {}),
}


@pytest.mark.parametrize("make", BAD_INPUT.values(), ids=BAD_INPUT.keys())
def test_cli_refuses(tmp_path, capfd, make):
    kit, around, tie, options = make(tmp_path)
    out = tmp_path / "out"
    out.mkdir()

    code, stdout, err = run(ring_argv(kit, around, tie, out, **options), capfd)

    assert code == 2
    assert stdout == ""
    assert len(err.splitlines()) == 1 and err.startswith("pherail: "), err
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("make", BAD_INPUT.values(), ids=BAD_INPUT.keys())
def test_library_refuses(tmp_path, make):
    kit, around, tie, options = make(tmp_path)

    with pytest.raises(KitError if kit == "nokit" else ParamError) as caught:
        pherail.ring(kit, around, tie, **options)

    message = str(caught.value)
    assert message.strip() and "\n" not in message, repr(message)


@pytest.mark.parametrize("key, word", [("missing_around", "ea_pair.gds"), ("text_file", "not a GDS"),
                                       ("two_tops_no_cell", "spare"), ("missing_cell", "nocell"),
                                       ("no_spice", "ea_pair.spice"), ("spice_without_subckt", "ea_pair"),
                                       ("sg13g2_cell_sky130_kit", "1/0"), ("sky130_cell_sg13g2_kit", "65/20"),
                                       ("tie_ptab", "ptab"), ("unknown_kit", "nokit")])
def test_refusal_names_the_fault(tmp_path, key, word):
    kit, around, tie, options = BAD_INPUT[key](tmp_path)
    with pytest.raises((ParamError, KitError)) as caught:
        pherail.ring(kit, around, tie, **options)
    assert word in str(caught.value)


def test_two_tops_with_cell_rings(tmp_path, capfd):
    kit, around, tie, _ = two_tops(tmp_path)
    out = tmp_path / "out"

    code, stdout, err = run(ring_argv(kit, around, tie, out, cell="ea_pair"), capfd)

    assert code == 0, err
    assert sorted(path.name for path in out.iterdir()) == sorted("ring_ea_pair_ptap" + suffix for suffix in SUFFIXES)


def test_refusal_keeps_earlier_views(tmp_path, capfd):
    around = pair_file(tmp_path)
    out = tmp_path / "out"
    ringed("sg13g2", "pair", "ptap").write(out)
    before = snapshot(out)

    code, stdout, err = run(ring_argv("sg13g2", around, "ptab", out, name="ring_ea_pair_ptap"), capfd)

    assert code == 2
    assert snapshot(out) == before


# KIT TABLE
# Variants of the real sky130 table, each with one bad [ring] entry.

RING_TEXT = (KIT_FOLDER / "sky130.toml").read_text()


def variant(folder, old, new):
    assert RING_TEXT.count(old) >= 1, old
    path = folder / "sky130.toml"
    path.write_text(RING_TEXT.replace(old, new, 1))
    return path


SPACE = 'ring = "tap"\ncell = ["diff", "tap"]\nvalue = 0.27\nrule = "difftap.3"\n'
BAD_TABLES = {
    "unknown_part": (SPACE, SPACE.replace('ring = "tap"', 'ring = "gate"')),
    "layer_not_in_layers": (SPACE, SPACE.replace('"diff", "tap"', '"diff", "nokit_layer"')),
    "empty_layer_list": (SPACE, SPACE.replace('["diff", "tap"]', "[]")),
    "negative_value": (SPACE, SPACE.replace("0.27", "-0.005")),
    "value_as_text": (SPACE, SPACE.replace("0.27", '"0.27"')),
    "value_as_bool": (SPACE, SPACE.replace("0.27", "true")),
    "missing_rule": (SPACE, SPACE.replace('rule = "difftap.3"\n', "")),
    "blank_rule": (SPACE, SPACE.replace('"difftap.3"', '" "')),
    "bad_tie": (SPACE, SPACE + 'tie = "ptab"\n'),
    "unknown_space_key": (SPACE, SPACE + 'side = "inner"\n'),
    "ptap_with_well": ('[ring.ptap]\nimplant = "psdm"\nwell = ""\n', '[ring.ptap]\nimplant = "psdm"\nwell = "nwell"\n'),
    "ntap_without_well": ('[ring.ntap]\nimplant = "nsdm"\nwell = "nwell"\n', '[ring.ntap]\nimplant = "nsdm"\nwell = ""\n'),
    "implant_not_a_layer": ('[ring.ptap]\nimplant = "psdm"\n', '[ring.ptap]\nimplant = "nokit_implant"\n'),
    "tap_not_a_layer": ('[ring]\ntap = "tap"\n', '[ring]\ntap = "nokit_tap"\n'),
    "unknown_ring_key": ('[ring]\ntap = "tap"\n', '[ring]\ntap = "tap"\nwidth = 0.5\n'),
}


@pytest.mark.parametrize("old, new", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_bad_ring_table_refused(tmp_path, old, new):
    path = variant(tmp_path, old, new)

    with pytest.raises(KitError) as caught:
        load_table(path)

    message = str(caught.value)
    assert "[ring]" in message and str(path) in message and "\n" not in message


@pytest.mark.parametrize("old, new", [(SPACE, SPACE), (SPACE, SPACE.replace("0.27", "0")),
                                      (SPACE, SPACE + 'tie = "ntap"\n')], ids=["unchanged", "zero_value", "tie"])
def test_good_ring_table_loads(tmp_path, old, new):
    kit = load_table(variant(tmp_path, old, new))
    assert kit.ring().tap == "tap"
    assert len(kit.ring().spaces) == RING_TEXT.count("[[ring.space]]")
