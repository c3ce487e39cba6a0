import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, checkout_environment
import pherail
from pherail import cli
from pherail.checks import ring as ring_check

# DRAWN RING
# Every test ring has the same frame in nm. A 2 um square cell is placed at the origin, and a band 400 nm wide runs
# around the hole below. The band's centre line runs from (-1200, -1200) to (3200, 3200) and is 17600 nm long.
HOLE = (-1000, -1000, 3000, 3000)
WIDTH = 400
LOOP = 17600
SIDE = 4400
PITCH = 400     # cut spacing of a clean ring, 44 cuts from the lower left corner

LAYERS = {
    "sky130": {"child": (65, 20), "loops": {"tap": (65, 44), "li": (67, 20), "met1": (68, 20)},
               "cuts": {"licon": ((66, 44), 170), "mcon": ((67, 44), 170)}},
    "sg13g2": {"child": (5, 0), "loops": {"Activ": (1, 0), "Metal1": (8, 0)}, "cuts": {"Cont": ((6, 0), 160)}},
}
LINES = {"tap": "tap tap 65/44", "li": "local interconnect li 67/20", "met1": "metal 1 met1 68/20",
         "licon": "contacts licon 66/44", "mcon": "vias mcon 67/44",
         "Activ": "tap Activ 1/0", "Metal1": "metal 1 Metal1 8/0", "Cont": "contacts Cont 6/0"}
CUT_KIT = {"licon": "sky130", "mcon": "sky130", "Cont": "sg13g2"}
LIMIT = {"licon": 680, "mcon": 720, "Cont": 680}     # twice size + space, in nm
LOOP_LAYERS = [(kit, layer) for kit in LAYERS for layer in LAYERS[kit]["loops"]]

GAP = re.compile(r"a gap of ([\d.]+) x ([\d.]+) um at \((-?[\d.]+), (-?[\d.]+)\) um")
STRETCH = re.compile(r"longest bare stretch ([\d.]+) um of at most ([\d.]+) um")
BEGINS = re.compile(r"begins at \((-?[\d.]+), (-?[\d.]+)\) um")


def loop_point(place):
    """Point `place` nm along the centre line, anticlockwise from its lower left corner."""
    place %= LOOP
    side, along = divmod(place, SIDE)
    return [(-1200 + along, -1200), (3200, -1200 + along), (3200 - along, 3200), (-1200, 3200 - along)][side]


class Drawing:
    def __init__(self, kit, child=True, name="ring_cell"):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        if child:
            inner = self.layout.create_cell("inner")
            inner.shapes(self.layout.layer(*LAYERS[kit]["child"])).insert(db.Box(0, 0, 2000, 2000))
            self.top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))

    def box(self, pair, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*pair)).insert(db.Box(left, bottom, right, top))

    def band(self, pair, hole=HOLE, width=WIDTH, gap=None):
        """Four sides, bottom and top running over the corners; `gap` is (side, at), a 5 nm gap from `at` up."""
        left, bottom, right, top = hole
        sides = {"bottom": (left - width, bottom - width, right + width, bottom),
                 "top": (left - width, top, right + width, top + width),
                 "left": (left - width, bottom, left, top), "right": (right, bottom, right + width, top)}
        for side, (x0, y0, x1, y1) in sides.items():
            if gap and gap[0] == side and side in ("bottom", "top"):
                self.box(pair, x0, y0, gap[1], y1)
                self.box(pair, gap[1] + 5, y0, x1, y1)
            elif gap and gap[0] == side:
                self.box(pair, x0, y0, x1, gap[1])
                self.box(pair, x0, gap[1] + 5, x1, y1)
            else:
                self.box(pair, x0, y0, x1, y1)

    def cuts(self, pair, size, places, shift=(0, 0)):
        half = size // 2
        for place in places:
            x, y = loop_point(place)
            x, y = x + shift[0], y + shift[1]
            self.box(pair, x - half, y - half, x + half, y + half)

    def ring(self, skip=(), places=None, shift=(0, 0)):
        """A clean ring on every layer of the kit but those in `skip`; `places` gives a cut layer its own cuts."""
        places = places or {}
        left, bottom, right, top = HOLE
        hole = (left + shift[0], bottom + shift[1], right + shift[0], top + shift[1])
        for layer, pair in LAYERS[self.kit]["loops"].items():
            if layer not in skip:
                self.band(pair, hole)
        for layer, (pair, size) in LAYERS[self.kit]["cuts"].items():
            self.cuts(pair, size, places.get(layer, range(0, LOOP, PITCH)), shift)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path


def check(argv, capfd):
    code = cli.main(["check", "ring", *map(str, argv)])
    out, err = capfd.readouterr()
    return code, out.splitlines(), err


def line_of(lines, layer):
    found = [line for line in lines if line.startswith(LINES[layer] + ":")]
    assert len(found) == 1, lines
    return found[0]


def gap_of(line):
    match = GAP.search(line)
    assert match, line
    return tuple(float(value) for value in match.groups())


def stretch_of(line):
    match = STRETCH.search(line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


# CLEAN RING

@pytest.mark.parametrize("kit", LAYERS)
def test_clean_ring_closes(tmp_path, capfd, kit):
    path = Drawing(kit).ring().write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    assert code == 0 and err == ""
    layers = [*LAYERS[kit]["loops"], *LAYERS[kit]["cuts"]]
    assert len(lines) == len(layers) + 1
    for layer, line in zip(layers, lines):
        assert line.startswith(LINES[layer] + ":"), line
    for layer in LAYERS[kit]["loops"]:
        assert line_of(lines, layer).endswith("one closed loop around the ringed cell")
    for layer in LAYERS[kit]["cuts"]:
        assert f"{LOOP // PITCH} on the ring" in line_of(lines, layer)
    assert lines[-1] == f"ring ring_cell ({kit}): CLOSED"
    assert ring_check.OPEN not in "\n".join(lines)


def test_module_entry_point(tmp_path):
    path = Drawing("sg13g2").ring().write(tmp_path / "ring.gds")

    result = subprocess.run(["python3", "-m", "pherail.checks.ring", str(path), "--kit", "sg13g2"], cwd=ROOT,
                            capture_output=True, text=True, env=checkout_environment())

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "ring ring_cell (sg13g2): CLOSED"


# OPEN LOOPS
# A gap of one grid step is cut in one layer. The reported gap is 5 nm along the loop and spans the band, so its centre
# is halfway along the gap and halfway across the band's 400 nm.

@pytest.mark.parametrize("side, at, centre", [("bottom", 995, (0.9975, -1.2)), ("right", 1495, (3.2, 1.4975))],
                         ids=["bottom", "right"])
@pytest.mark.parametrize("kit, layer", LOOP_LAYERS, ids=[layer for _, layer in LOOP_LAYERS])
def test_one_step_gap_opens_its_layer(tmp_path, capfd, kit, layer, side, at, centre):
    drawing = Drawing(kit).ring(skip=[layer])
    drawing.band(LAYERS[kit]["loops"][layer], gap=(side, at))
    path = drawing.write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    assert code == 1 and err == ""
    assert [line for line in lines if ring_check.OPEN in line] == [line_of(lines, layer)]
    for other in LAYERS[kit]["loops"]:
        if other != layer:
            assert line_of(lines, other).endswith("one closed loop around the ringed cell")
    width, height, x, y = gap_of(line_of(lines, layer))
    assert (width if side == "bottom" else height) == pytest.approx(0.005, abs=1e-9)
    assert x == pytest.approx(centre[0], abs=0.005)
    assert y == pytest.approx(centre[1], abs=0.005)
    assert lines[-1] == f"ring ring_cell ({kit}): FAILED"


# Bottom and right sides meet only at the point (3000, -1000), with the bottom right corner square left out.
@pytest.mark.parametrize("kit, layer", LOOP_LAYERS, ids=[layer for _, layer in LOOP_LAYERS])
def test_corners_touching_at_a_point_are_open(tmp_path, capfd, kit, layer):
    drawing = Drawing(kit).ring(skip=[layer])
    pair = LAYERS[kit]["loops"][layer]
    drawing.box(pair, -1400, -1400, 3000, -1000)
    drawing.box(pair, 3000, -1000, 3400, 3400)
    drawing.box(pair, -1400, 3000, 3400, 3400)
    drawing.box(pair, -1400, -1400, -1000, 3400)
    path = drawing.write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    assert code == 1
    assert ring_check.OPEN in line_of(lines, layer)
    width, height, x, y = gap_of(line_of(lines, layer))
    assert (x, y) == pytest.approx((3.2, -1.2), abs=0.005)
    assert lines[-1].endswith("FAILED")


# TWO LOOPS AND MISPLACED LOOPS

@pytest.mark.parametrize("second", [(-2400, -2400, 4400, 4400), (5000, 0, 6000, 1000)], ids=["concentric", "apart"])
@pytest.mark.parametrize("kit", LAYERS)
def test_two_loops_fail(tmp_path, capfd, kit, second):
    drawing = Drawing(kit).ring()
    tap = next(iter(LAYERS[kit]["loops"]))
    drawing.band(LAYERS[kit]["loops"][tap], hole=second)
    path = drawing.write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    assert code == 1
    assert "2 separate pieces, not one loop" in line_of(lines, tap)
    assert lines[-1].endswith("FAILED")


@pytest.mark.parametrize("kit", LAYERS)
def test_loop_beside_the_cell_fails(tmp_path, capfd, kit):
    path = Drawing(kit).ring(shift=(6000, 0)).write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    assert code == 1
    for layer in LAYERS[kit]["loops"]:
        assert "does not hold the ringed cell" in line_of(lines, layer)
    assert lines[-1].endswith("FAILED")


# BARE STRETCHES
# Cuts sit every 400 nm along the centre line. A stretch is opened after the cut at 800 nm by replacing the cuts at
# 1200 and 1600 nm with one placed so that the stretch is `bare` long. A second stretch opens the same way after the
# cut at 9600 nm, on the top side.

def places_with(stretches, size):
    places = set(range(0, LOOP, PITCH))
    for start, bare in stretches:
        places -= {start + PITCH, start + 2 * PITCH}
        places.add(start + size + bare)
    return sorted(places)


@pytest.mark.parametrize("offset, ok", [(-5, True), (0, True), (5, False)], ids=["inside", "at_limit", "past"])
@pytest.mark.parametrize("layer", LIMIT)
def test_bare_stretch_limit(tmp_path, capfd, layer, offset, ok):
    kit = CUT_KIT[layer]
    pair, size = LAYERS[kit]["cuts"][layer]
    bare = LIMIT[layer] + offset
    path = Drawing(kit).ring(places={layer: places_with([(800, bare)], size)}).write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    assert code == (0 if ok else 1), lines
    line = line_of(lines, layer)
    longest, limit = stretch_of(line)
    assert longest == pytest.approx(bare / 1000, abs=0.005)
    assert limit == pytest.approx(LIMIT[layer] / 1000, abs=1e-9)
    assert ("TOO LONG" in line) is not ok
    if not ok:
        x, y = loop_point(800 + size // 2)
        begins = tuple(float(value) for value in BEGINS.search(line).groups())
        assert begins == pytest.approx((x / 1000, y / 1000), abs=0.005)


@pytest.mark.parametrize("first, second", [(690, 720), (720, 690), (600, 650), (650, 600)])
@pytest.mark.parametrize("layer", LIMIT)
def test_longer_of_two_stretches_reported(tmp_path, capfd, layer, first, second):
    kit = CUT_KIT[layer]
    pair, size = LAYERS[kit]["cuts"][layer]
    places = places_with([(800, first), (9600, second)], size)
    path = Drawing(kit).ring(places={layer: places}).write(tmp_path / "ring.gds")

    code, lines, err = check([path], capfd)

    line = line_of(lines, layer)
    longer = max(first, second)
    assert stretch_of(line)[0] == pytest.approx(longer / 1000, abs=0.005)
    assert (code == 0) is (longer <= LIMIT[layer])
    if "TOO LONG" in line:
        start = 800 if first > second else 9600
        x, y = loop_point(start + size // 2)
        begins = tuple(float(value) for value in BEGINS.search(line).groups())
        assert begins == pytest.approx((x / 1000, y / 1000), abs=0.005)


# BARE STRETCH BY HAND
# The band is that of the drawn rings. Each cut below is 160 nm square unless said otherwise, so it covers 80 nm
# either side of where its centre falls on the loop.

BAND = (db.Box(-1400, -1400, 3400, 3400), db.Box(*HOLE))


def cut(x, y, width=160, height=160):
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def test_no_cuts_leaves_the_whole_loop_bare():
    assert ring_check.bare_stretch(BAND, []) == (LOOP, 0)


# The lower left corner cut covers -80 to 80, across the start of the loop.
def test_one_corner_cut():
    assert ring_check.bare_stretch(BAND, [cut(-1200, -1200)]) == (pytest.approx(17440), pytest.approx(80))


# The upper right corner is as near the right side as the top; either way it lies 8800 nm along.
def test_far_corner_cut():
    assert ring_check.bare_stretch(BAND, [cut(3200, 3200)]) == (pytest.approx(17440), pytest.approx(8880))


def test_cut_off_the_centre_line():
    assert ring_check.bare_stretch(BAND, [cut(1000, -1300)]) == (pytest.approx(17440), pytest.approx(2280))


def test_wide_cut_covers_its_width():
    longest, start = ring_check.bare_stretch(BAND, [cut(1000, -1200, width=1000)])
    assert (longest, start) == (pytest.approx(16600), pytest.approx(2700))


# Cuts at 0, 17200 and a third one; the stretch through the loop's start is 240 nm. The third cut at 6000 nm
# (right side) leaves 5840 then 11040, at 11200 nm (top side) 11040 then 5840.
@pytest.mark.parametrize("third, start", [(cut(3200, 400), 6080), (cut(800, 3200), 80)], ids=["longer_last",
                                                                                            "longer_first"])
def test_longer_stretch_in_both_orders(third, start):
    cuts = [cut(-1200, -1200), cut(-1200, -800), third]
    assert ring_check.bare_stretch(BAND, cuts) == (pytest.approx(11040), pytest.approx(start))
    assert ring_check.bare_stretch(BAND, cuts[::-1]) == (pytest.approx(11040), pytest.approx(start))


# With cuts at 6000 and 7000 nm only, the stretch through the loop's start, 16440 nm, is the longest.
def test_stretch_across_the_start_is_longest():
    cuts = [cut(3200, 400), cut(3200, 1400)]
    assert ring_check.bare_stretch(BAND, cuts) == (pytest.approx(16440), pytest.approx(7080))


@pytest.mark.parametrize("place, point", [(0, (-1200, -1200)), (4400, (3200, -1200)), (5000, (3200, -600)),
                                          (9000, (3000, 3200)), (17000, (-1200, -600))])
def test_point_on_loop(place, point):
    assert ring_check.point_on_loop(BAND, place) == pytest.approx(point)


# BAD FILES
# Each must be refused with one line on stderr and nothing on stdout. Note that klayout's reader warnings go to stdout.

GDS_HEADER = b"\x00\x06\x00\x02\x02\x58"


def garbled(tail):
    def make(folder):
        path = folder / "ring.gds"
        path.write_bytes(tail(Drawing("sky130").ring().write(folder / "whole.gds").read_bytes()))
        return [path]
    return make


def first_name(data):
    """Where the first cell name of a stream begins."""
    return min(data.index(name) for name in (b"inner", b"ring_cell"))


def two_tops(folder):
    drawing = Drawing("sky130").ring()
    drawing.layout.create_cell("spare").shapes(drawing.layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
    return [drawing.write(folder / "ring.gds")]


def text_file(folder):
    path = folder / "ring.gds"
    path.write_text("tap 65/44 loop\n")
    return [path]


BAD_FILES = {
    "missing": lambda folder: [folder / "ring.gds"],
    "text": text_file,
    "truncated": garbled(lambda data: data[: len(data) // 2]),
    "header_then_text": garbled(lambda data: GDS_HEADER + b"tap ring, not a stream"),
    "name_then_bytes": garbled(lambda data: data[: first_name(data) + 4] + b"\xff" * 50),
    "missing_cell": lambda folder: [Drawing("sky130").ring().write(folder / "ring.gds"), "--cell", "nocell"],
    "two_tops": two_tops,
    "no_instance": lambda folder: [Drawing("sky130", child=False).ring().write(folder / "ring.gds")],
    "no_ring_shapes": lambda folder: [Drawing("sky130").write(folder / "ring.gds")],
    "other_kit": lambda folder: [Drawing("sg13g2").ring().write(folder / "ring.gds"), "--kit", "sky130"],
    "unknown_kit": lambda folder: [Drawing("sky130").ring().write(folder / "ring.gds"), "--kit", "nokit"],
}


@pytest.mark.parametrize("make", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_bad_file_refused(tmp_path, capfd, make):
    argv = make(tmp_path)

    code, lines, err = check(argv, capfd)

    assert code == 2
    assert lines == []
    assert len(err.splitlines()) == 1 and err.startswith("pherail check ring: "), err


def test_bad_file_refused_by_module(tmp_path):
    result = subprocess.run(["python3", "-m", "pherail.checks.ring", str(tmp_path / "ring.gds")], cwd=ROOT,
                            capture_output=True, text=True, env=checkout_environment())

    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "ring.gds is missing" in result.stderr


def test_two_tops_with_cell_judged(tmp_path, capfd):
    code, lines, err = check([*two_tops(tmp_path), "--cell", "ring_cell"], capfd)

    assert code == 0, lines
    assert lines[-1] == "ring ring_cell (sky130): CLOSED"


# RINGS DRAWN BY PHERAIL.RING
# Each layer's band is four sides and four corner squares, so without its lower left square the bottom and left
# sides meet at a point only.

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    paths = {}
    for kit in LAYERS:
        nmos = {"sky130": "nfet_01v8", "sg13g2": "sg13_lv_nmos"}[kit]
        inner = pherail.pair(kit, nmos, 4, 0.5, style="centroid", dummies=2, name="ea_pair")
        for tie in ("ptap", "ntap"):
            cell = pherail.ring(kit, inner, tie)
            cell.write(folder / kit)
            paths[kit, tie] = folder / kit / f"{cell.name}.gds"
    return paths


@pytest.mark.parametrize("tie", ["ptap", "ntap"])
@pytest.mark.parametrize("kit", LAYERS)
def test_drawn_ring_closes(capfd, drawn, kit, tie):
    code, lines, err = check([drawn[kit, tie]], capfd)

    assert code == 0, lines
    assert lines[-1] == f"ring ring_ea_pair_{tie} ({kit}): CLOSED"


@pytest.mark.parametrize("kit, layer", LOOP_LAYERS, ids=[layer for _, layer in LOOP_LAYERS])
def test_drawn_ring_without_corner_fails(tmp_path, capfd, drawn, kit, layer):
    layout = db.Layout()
    layout.read(str(drawn[kit, "ptap"]))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.find_layer(*LAYERS[kit]["loops"][layer]))
    ringed = top.bbox_per_layer(layout.find_layer(*LAYERS[kit]["loops"][layer]))
    corner = [shape for shape in shapes.each() if shape.bbox().left == ringed.left
              and shape.bbox().bottom == ringed.bottom]
    assert len(corner) == 1
    centre = corner[0].bbox().center()
    shapes.erase(corner[0])
    path = tmp_path / "open.gds"
    layout.write(str(path))

    code, lines, err = check([path], capfd)

    assert code == 1
    assert [line for line in lines if ring_check.OPEN in line] == [line_of(lines, layer)]
    x, y = gap_of(line_of(lines, layer))[2:]
    assert (x, y) == pytest.approx((centre.x / 1000, centre.y / 1000), abs=0.005)
    assert lines[-1] == f"ring ring_ea_pair_ptap ({kit}): FAILED"
