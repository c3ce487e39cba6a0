import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DATA_FOLDER = Path(__file__).parent / "data"
ROOT = Path(__file__).resolve().parents[2]

Weak = namedtuple("Weak", "vgs gm_over_id gds_over_id cgg_per_um2")
Resistor = namedtuple("Resistor", "r_sq r_end")
Mim = namedtuple("Mim", "c_area c_perimeter")
Standby = namedtuple("Standby", "current_per_um gm_over_id gmbs_over_id gds_over_id")


class Pass(namedtuple("Pass", "vgs gm_over_id")):
    # Stays a pair so that `vgs, gm_over_id = pass_device(...)` still unpacks. The two later
    # fields are attributes, and they take no part in comparison or unpacking.

    def __new__(cls, vgs, gm_over_id, gds_over_id, cgg_per_um):
        point = super().__new__(cls, vgs, gm_over_id)
        point.gds_over_id = gds_over_id
        point.cgg_per_um = cgg_per_um
        return point

    def __getnewargs__(self):
        return (*self, self.gds_over_id, self.cgg_per_um)

    def __repr__(self):
        return (f"Pass(vgs={self.vgs!r}, gm_over_id={self.gm_over_id!r}, "
                f"gds_over_id={self.gds_over_id!r}, cgg_per_um={self.cgg_per_um!r})")


class KitDataError(Exception):
    """A device table that is missing, garbled or does not cover a request."""


# READER

def load(kit="sky130", path=None):
    path = Path(path) if path is not None else DATA_FOLDER / f"{kit}.toml"
    if not path.is_file():
        raise KitDataError(f"no device table for kit {kit} at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitDataError(f"device table {path} is garbled: {error}") from None
    return KitData(kit, path, table)


class KitData:
    sections = ("ron_w", "pass", "weak", "off", "mismatch", "resistor", "mim")

    def __init__(self, kit, path, table):
        self.kit = kit
        self.path = Path(path)
        self.table = table
        if table.get("kit") != kit:
            raise KitDataError(f"device table {path} is for kit {table.get('kit')!r}, not {kit}")
        for section in self.sections:
            if not isinstance(table.get(section), dict):
                raise KitDataError(f"device table {path}: no [{section}] section")
        corners, temps = table.get("corners"), table.get("temps")
        if not (isinstance(corners, list) and corners and all(isinstance(c, str) for c in corners)):
            raise KitDataError(f"device table {path}: 'corners' must be a list of names")
        if not (isinstance(temps, list) and temps and all(isinstance(t, int) for t in temps)):
            raise KitDataError(f"device table {path}: 'temps' must be a list of whole degrees")
        self.corners = tuple(corners)
        self.temps = tuple(temps)

    def __repr__(self):
        return f"KitData({self.kit!r})"

    def ron_w(self, device, corner, temp, w, vds=0.05):
        section = self.table["ron_w"]
        curve = self._curve("ron_w", [device], corner, temp)
        index = self._pick(section.get("vds"), vds, "ron_w vds")
        values = self._column(curve, "ohm_um", "ron_w", index)
        return _interpolate(section.get("w"), values, w, f"ron_w {device} width")

    def pass_device(self, device, corner, temp, current_per_um, w=None):
        section = self.table["pass"]
        widths = self._get(section, device, "pass").get("w")
        if not isinstance(widths, list) or not widths:
            raise KitDataError(f"device table {self.path}: pass {device} has no widths")
        w = widths[0] if w is None else w
        if w not in widths:
            raise KitDataError(f"pass {device} was measured at W {widths} um, not {w}")
        curve = self._curve("pass", [device, _tag("w", w)], corner, temp)
        currents = curve.get("current_per_um")
        where = f"pass {device} W {w} {corner} {temp} C"
        columns = [curve.get(key) for key in ("vgs", "gm_over_id", "gds_over_id", "cgg_per_um")]
        return Pass(*_interpolate_columns(currents, columns, current_per_um, where, log=True))

    def weak(self, device, l, corner, temp, current_per_square, vsb=0.0):
        if vsb == 0:
            return self._weak_curve(device, l, corner, temp, current_per_square, 0)
        where = f"weak {device} L {l}"
        points = self._get(self._get(self.table["weak"], device, "weak"), _tag("l", l), where).get("vsb")
        if points is None:
            raise KitDataError(f"{where} was measured at vsb 0 only, not {vsb:g} V")
        if not (isinstance(points, list) and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in points)
                and len(points) >= 2 and 0 in points and len(set(points)) == len(points)):
            raise KitDataError(f"device table {self.path.name}: {where} vsb must list distinct numbers from 0")
        if not min(points) <= vsb <= max(points):
            raise KitDataError(f"{where}: vsb {vsb:g} is outside the measured range {min(points):g} to {max(points):g}")

        below = max(point for point in points if point <= vsb)
        above = min(point for point in points if point >= vsb)
        low = self._weak_curve(device, l, corner, temp, current_per_square, below)
        if above == below:
            return low
        high = self._weak_curve(device, l, corner, temp, current_per_square, above)
        return Weak(*_interpolate_columns([below, above], [[a, b] for a, b in zip(low, high)], vsb, f"{where} vsb"))

    def _weak_curve(self, device, l, corner, temp, current_per_square, vsb):
        keys = [device, _tag("l", l)] + ([_tag("vsb", vsb)] if vsb else [])
        curve = self._curve("weak", keys, corner, temp)
        currents = curve.get("current_per_square")
        where = f"weak {device} L {l} vsb {vsb:g} {corner} {temp} C"
        columns = [curve.get(key) for key in Weak._fields]
        return Weak(*_interpolate_columns(currents, columns, current_per_square, where, log=True))

    def off_per_um(self, device, l, corner, temp, vds=1.8, w=4):
        section = self.table["off"]
        curve = self._curve("off", [device, _tag("l", l)], corner, temp)
        index = self._pick(section.get("vds"), vds, "off vds")
        return self._column(curve, _tag("w", w), f"off {device} L {l}", index)

    def standby(self, device, l, corner, temp, drop):
        if not isinstance(self.table.get("standby"), dict):
            raise KitDataError(f"device table {self.path}: no [standby] section")
        curve = self._curve("standby", [device, _tag("l", l)], corner, temp)
        where = f"standby {device} L {l:g} {corner} {temp} C drop"
        drops = self.table["standby"].get("drop")
        if not (isinstance(drops, list) and len(drops) >= 2 and _numbers(drops) and len(set(drops)) == len(drops)):
            raise KitDataError(f"device table {self.path.name}: {where} list must hold distinct numbers")
        point = Standby(*_interpolate_columns(drops, [curve.get(key) for key in Standby._fields], drop, where))

        # The channel current falls exponentially with the drop, so between two positive points its log
        # is interpolated. Where the source junction leaks more the current is negative and kept linear.
        below = max((value, index) for index, value in enumerate(drops) if value <= drop)[1]
        above = min((value, index) for index, value in enumerate(drops) if value >= drop)[1]
        currents = curve["current_per_um"]
        if below != above and currents[below] > 0 and currents[above] > 0:
            logs = [math.log(currents[below]), math.log(currents[above])]
            current = math.exp(_interpolate([drops[below], drops[above]], logs, drop, where))
            point = point._replace(current_per_um=current)
        return point

    def avt(self, device):
        entry = self._get(self.table["mismatch"], device, "mismatch")
        value = entry.get("avt")
        if not isinstance(value, (int, float)):
            raise KitDataError(f"device table {self.path}: mismatch {device} has no avt")
        return float(value)

    def sigma_vgs(self, device, w, l, current, corner="tt", temp=27):
        section = self.table["mismatch"]
        curve = self._curve("mismatch", [device], corner, temp)
        sizes = [tuple(size) for size in section.get("sizes", [])]
        if (w, l) not in sizes:
            raise KitDataError(f"mismatch was measured at W x L {sizes} um, not {w} x {l}")
        index = self._pick(section.get("current"), current, "mismatch current")
        row = self._column(curve, "sigma_mv", f"mismatch {device}", sizes.index((w, l)))
        if not (isinstance(row, list) and index < len(row)):
            raise KitDataError(f"device table {self.path.name}: mismatch {device} {w}x{l} is short")
        return row[index]

    def resistor(self, corner, temp):
        entry = self._curve("resistor", [], corner, temp)
        return Resistor(*(self._number(entry, key, "resistor") for key in Resistor._fields))

    def ladder_resistor(self, corner, temp):
        if not isinstance(self.table.get("ladder_resistor"), dict):
            raise KitDataError(f"device table {self.path}: no [ladder_resistor] section")
        entry = self._curve("ladder_resistor", [], corner, temp)
        return Resistor(*(self._number(entry, key, "ladder_resistor") for key in Resistor._fields))

    def mim(self, corner):
        entry = self._curve("mim", [], corner)
        return Mim(*(self._number(entry, key, "mim") for key in Mim._fields))

    # LOOKUP HELPERS

    def _get(self, node, key, where):
        if not isinstance(node, dict) or key not in node or not isinstance(node[key], dict):
            known = ", ".join(k for k, v in node.items() if isinstance(v, dict)) if isinstance(node, dict) else ""
            raise KitDataError(f"device table {self.path.name}: {where} has no {key!r} (known: {known})")
        return node[key]

    def _curve(self, section, keys, corner, temp=None):
        path = [*keys, self._corner(corner)] + ([] if temp is None else [self._temp(temp)])
        node, where = self.table[section], section
        for key in path:
            node = self._get(node, key, where)
            where = f"{where} {key}"
        return node

    def _corner(self, corner):
        if corner not in self.corners:
            raise KitDataError(f"corner {corner!r} is not in the device table (measured: {', '.join(self.corners)})")
        return corner

    def _temp(self, temp):
        if not isinstance(temp, (int, float)) or temp not in self.temps:
            raise KitDataError(f"temperature {temp!r} C is not in the device table (measured: {self.temps})")
        return str(int(temp))

    def _pick(self, points, value, where):
        if not isinstance(points, list):
            raise KitDataError(f"device table {self.path.name}: {where} has no list of points")
        for index, point in enumerate(points):
            if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
                return index
        raise KitDataError(f"{where} {value} was not measured (measured: {points})")

    def _column(self, node, key, where, index):
        values = node.get(key)
        if not isinstance(values, list):
            raise KitDataError(f"device table {self.path.name}: {where} has no {key!r}")
        if not 0 <= index < len(values):
            raise KitDataError(f"device table {self.path.name}: {where} {key} is short")
        return values[index]

    def _number(self, node, key, where):
        value = node.get(key)
        if not isinstance(value, (int, float)):
            raise KitDataError(f"device table {self.path.name}: {where} has no number {key!r}")
        return float(value)


def _interpolate(xs, ys, x, where, log=False):
    if not (isinstance(xs, list) and isinstance(ys, list) and len(xs) == len(ys) and len(xs) >= 2
            and _numbers(xs) and _numbers(ys)):
        raise KitDataError(f"{where}: table points and values do not pair up as numbers")
    if log and (x <= 0 or min(xs) <= 0):
        raise KitDataError(f"{where}: log interpolation needs positive values")
    low, high = min(xs), max(xs)
    if not low <= x <= high:
        raise KitDataError(f"{where}: {x:g} is outside the measured range {low:g} to {high:g}")

    scale = math.log if log else float
    pairs = sorted(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 == x1:
            raise KitDataError(f"{where}: point {x0:g} is listed twice")
        if x0 <= x <= x1:
            fraction = (scale(x) - scale(x0)) / (scale(x1) - scale(x0))
            return y0 + fraction * (y1 - y0)
    raise KitDataError(f"{where}: {x:g} could not be placed in the table")


def _interpolate_columns(xs, columns, x, where, log=False):
    """_interpolate of several value lists over the same points, which are checked, sorted and searched once."""
    # Points that repeat would sort differently once paired with each column's values, and a bad
    # table must fail exactly as _interpolate fails it, so both go the slow way, a column at a time.
    if (isinstance(xs, list) and len(xs) >= 2 and _numbers(xs) and len(set(xs)) == len(xs)
            and all(isinstance(ys, list) and len(ys) == len(xs) and _numbers(ys) for ys in columns)
            and not (log and (x <= 0 or min(xs) <= 0)) and min(xs) <= x <= max(xs)):
        scale = math.log if log else float
        order = sorted(range(len(xs)), key=xs.__getitem__)
        for below, above in zip(order, order[1:]):
            x0, x1 = xs[below], xs[above]
            if x0 <= x <= x1:
                fraction = (scale(x) - scale(x0)) / (scale(x1) - scale(x0))
                return [ys[below] + fraction * (ys[above] - ys[below]) for ys in columns]
    return [_interpolate(xs, ys, x, where, log) for ys in columns]


def _numbers(values):
    # The hand model interpolates hundreds of thousands of times, so a list of plain ints and floats
    # is passed on its types alone. Anything else, subclasses included, gets the full check.
    if set(map(type, values)) <= {int, float}:
        return True
    return all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values)


def _tag(prefix, value):
    return prefix + f"{float(value):g}".replace(".", "p")


# GENERATOR

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
BENCHES = ROOT / "benches" / "sky130"
BUILD = ROOT / "build" / "kitdata"
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)
RC_SWAP = {"ss": "high", "ff": "low"}
MAX_JOBS = 4
RUN_TIMEOUT = 900  # seconds
DIFFUSION = 0.29  # um of source or drain beyond the gate, for junction area and perimeter


def _grid(start, count):
    return [float(f"{start * 10 ** (k / 5):.3g}") for k in range(count)]


RON_DEVICES = ("pfet_01v8_hvt", "nfet_01v8")
RON_L = 0.15
RON_WIDTHS = (1, 2, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7, 7.5, 8, 10)
RON_EDGE = 4.999  # W 5 um sits on a model bin edge, and ngspice picks the upper bin there

PASS_DEVICES = {"pfet_01v8_hvt": (7.5, 3), "nfet_01v8": (2,)}
PASS_L = 0.15
PASS_CURRENTS = _grid(1e-11, 43) + [3e-3]  # A/um, low enough for a header many times wider at the bleeder alone

WEAK_DEVICES = {"nfet_01v8": (1, 2, 4, 8), "pfet_01v8": (1, 2, 4, 8), "pfet_01v8_hvt": (1, 4)}
WEAK_W = 4
WEAK_WIDTH_CHECK = {"l": 4, "w": (1, 16), "devices": ("nfet_01v8", "pfet_01v8")}
WEAK_CURRENTS = _grid(1e-11, 31)  # A per square
WEAK_BODY = {"devices": ("nfet_01v8", "pfet_01v8"), "l": (1, 4, 8), "bias": ("mid", "high")}  # vsb_* in the deck

OFF_LENGTHS = (0.15, 0.5, 1, 2, 4, 8)
OFF_DEVICES = {"nfet_01v8": OFF_LENGTHS, "pfet_01v8": OFF_LENGTHS, "pfet_01v8_hvt": OFF_LENGTHS,
               "nfet_01v8_lvt": (0.35,), "pfet_01v8_lvt": (0.35,)}
OFF_WIDTHS = (1, 4)
OFF_VDS = (0.15, 1.65, 1.8)

STANDBY_DEVICES = {"pfet_01v8_lvt": (2, (0.35,)), "nfet_01v8_lvt": (1, (0.35,))}  # W, lengths of the domain load

MISMATCH_DEVICES = ("nfet_01v8", "pfet_01v8")
MISMATCH_SIZES = ((4, 4), (8, 4), (4, 8), (8, 8), (2, 8), (16, 4))
MISMATCH_CURRENTS = (3e-9, 30e-9)
MISMATCH_PAIRS = 40
MISMATCH_SEED = 1

RES_DEVICE = "res_xhigh_po_0p35"
RES_W = 0.35
RES_SQUARES = (10, 100, 1000)
LADDER_DEVICE = "res_xhigh_po_1p41"   # the rail pair's ladder, whose heads differ from the narrow device's
LADDER_W = 1.41
RES_PAIR_SQUARES = (100, 1000)
MIM_SIZES = ((10, 10), (30, 30))


def _short(device):
    return device.replace("_01v8", "")


def _polarity(device):
    return "p" if device.startswith("p") else "n"


def _sweep_tag(kind, device, w, l, bias=None):
    tag = f"{kind}_{_short(device)}_{_tag('w', w)}_{_tag('l', l)}"
    return f"{tag}_{bias}" if bias else tag


# DECK PIECES

def _mos(tag, device, w, l, drain, gate, source, body, params=(), meter="drain"):
    area, perimeter = w * DIFFUSION, 2 * (w + DIFFUSION)
    inner = f"@m.x{tag}.msky130_fd_pr__{device}"
    if meter == "drain":
        lines = [f"vm_{tag} {drain} d_{tag} 0"]
        drain = f"d_{tag}"
    else:
        lines = [f"vm_{tag} {source} s_{tag} 0"]
        source = f"s_{tag}"
    lines += [f"x{tag} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={w:g} l={l:g} "
              f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
              f".save vm_{tag}#branch"]
    lines += [f".save {inner}[{param}]" for param in params]
    return lines


def _terminals(device, drain, gate_n, gate_p):
    if _polarity(device) == "n":
        return f"{drain}_n", gate_n, "0", "0"
    return f"{drain}_p", gate_p, "vdd", "vdd"


def _branch(data, tag, run):
    key = f"i(vm_{tag})"
    if key not in data:
        raise KitDataError(f"run {run}: no current for {tag} in the raw file")
    return data[key]


def _current(data, tag, run):
    return [abs(value) for value in _branch(data, tag, run)]


def _param(data, tag, device, param, run):
    key = f"@m.x{tag}.msky130_fd_pr__{device}[{param}]"
    if key not in data:
        raise KitDataError(f"run {run}: no {param} for {tag} in the raw file")
    return data[key]


def _crossing(currents, target):
    """Index and log fraction of the first step where a rising current passes the target."""
    if currents[0] >= target:
        return None
    for index in range(1, len(currents)):
        if currents[index] >= target:
            low, high = currents[index - 1], currents[index]
            return index, (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
    return None


def _at(values, crossing):
    index, fraction = crossing
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def _sweep_index(scale, value, run):
    for index, point in enumerate(scale):
        if abs(point - value) < 1e-6:
            return index
    raise KitDataError(f"run {run}: the sweep has no point at {value}")


def _drops(params):
    count = round(params["drop_max"] / params["drop_step"]) + 1
    return [round(step * params["drop_step"], 6) for step in range(count)]


def _stdev(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def _check(value, run, what):
    if not (isinstance(value, float) and math.isfinite(value)):
        raise KitDataError(f"run {run}: {what} is not a finite number ({value!r})")
    return value


# BENCHES

class Bench:
    deck = None
    raws = ()

    def __init__(self, corner, temp, section=None, seed=None, label=""):
        self.corner = corner
        self.temp = temp
        self.section = section or corner
        self.seed = seed
        self.label = label
        self.name = f"{self.deck}_{self.section}_{temp}{label}"
        self.params = _deck_params(BENCHES / f"kit_{self.deck}.sp")

    def devices(self):
        raise NotImplementedError

    def measure(self, raws):
        raise NotImplementedError


class Ron(Bench):
    deck = "ron"
    raws = ("ron.raw",)

    def devices(self):
        lines = []
        for device in RON_DEVICES:
            for w in RON_WIDTHS + (RON_EDGE,):
                tag = f"{_short(device)}_{_tag('w', w)}"
                lines += _mos(tag, device, w, RON_L, *_terminals(device, "drain", "gate_n", "0"))
        return lines

    def measure(self, raws):
        data = raws["ron.raw"]
        scale = data["scale"]
        rows = {}
        for device in RON_DEVICES:
            columns = []
            for vds in (self.params["vds_low"], self.params["vds_high"]):
                index = _sweep_index(scale, vds, self.name)
                columns.append([_check(vds / _current(data, f"{_short(device)}_{_tag('w', w)}", self.name)[index] * w,
                                       self.name, f"ron_w of {device} W {w}")
                                for w in RON_WIDTHS + (RON_EDGE,)])
            rows[device] = columns
        return rows


class Sweep(Bench):
    deck = "sweep"
    raws = ("sweep.raw",)
    inner = {"pass": ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo"), "weak": ("gm", "gds", "cgg")}

    def _instances(self):
        for device, widths in PASS_DEVICES.items():
            for w in widths:
                yield "pass", device, w, PASS_L, None
        for device, lengths in WEAK_DEVICES.items():
            for l in lengths:
                yield "weak", device, WEAK_W, l, None
        for device in WEAK_WIDTH_CHECK["devices"]:
            for w in WEAK_WIDTH_CHECK["w"]:
                yield "weak", device, w, WEAK_WIDTH_CHECK["l"], None
        for device in WEAK_BODY["devices"]:
            for l in WEAK_BODY["l"]:
                for bias in WEAK_BODY["bias"]:
                    yield "weak", device, WEAK_W, l, bias

    def devices(self):
        lines = []
        for kind, device, w, l, bias in self._instances():
            drain, gate, source, body = _terminals(device, kind, "gate_n", "gate_p")
            if bias:
                body = f"body_{_polarity(device)}_{bias}"
            lines += _mos(_sweep_tag(kind, device, w, l, bias), device, w, l, drain, gate, source, body,
                          params=self.inner[kind])
        return lines

    def _curve(self, data, kind, device, w, l, currents, normal, bias=None):
        tag = _sweep_tag(kind, device, w, l, bias)
        scale = data["scale"]
        drain = _current(data, tag, self.name)
        gm, gds, cgg = (_param(data, tag, device, param, self.name) for param in ("gm", "gds", "cgg"))
        if kind == "pass":
            overlaps = [_param(data, tag, device, param, self.name) for param in ("cgso", "cgdo", "cgbo")]
            gate = [sum(values) for values in zip(cgg, *overlaps)]
            gate_key, gate_area = "cgg_per_um", w
        else:
            gate, gate_key, gate_area = cgg, "cgg_per_um2", w * l
        density = [current * normal for current in drain]
        points = {"current": [], "vgs": [], "gm_over_id": [], "gds_over_id": [], gate_key: []}
        for target in currents:
            crossing = _crossing(density, target)
            if crossing is None:
                continue
            current = _at(drain, crossing)
            points["current"].append(target)
            points["vgs"].append(_check(_at(scale, crossing), self.name, f"vgs of {tag}"))
            points["gm_over_id"].append(_check(_at(gm, crossing) / current, self.name, f"gm/Id of {tag}"))
            points["gds_over_id"].append(_check(_at(gds, crossing) / current, self.name, f"gds/Id of {tag}"))
            points[gate_key].append(_check(_at(gate, crossing) / gate_area * 1e15, self.name, f"cgg of {tag}"))
        if len(points["current"]) < 2:
            raise KitDataError(f"run {self.name}: {tag} reaches fewer than two points of its current grid")
        return points

    def measure(self, raws):
        data = raws["sweep.raw"]
        result = {"pass": {}, "weak": {}, "width": {}, "body": {}}
        for device, widths in PASS_DEVICES.items():
            for w in widths:
                points = self._curve(data, "pass", device, w, PASS_L, PASS_CURRENTS, 1 / w)
                result["pass"][device, w] = {"current_per_um": points.pop("current"), **points}
        for device, lengths in WEAK_DEVICES.items():
            for l in lengths:
                points = self._curve(data, "weak", device, WEAK_W, l, WEAK_CURRENTS, l / WEAK_W)
                points["current_per_square"] = points.pop("current")
                result["weak"][device, l] = points
        for device in WEAK_BODY["devices"]:
            for l in WEAK_BODY["l"]:
                for bias in WEAK_BODY["bias"]:
                    points = self._curve(data, "weak", device, WEAK_W, l, WEAK_CURRENTS, l / WEAK_W, bias)
                    points["current_per_square"] = points.pop("current")
                    result["body"][device, l, self.params[f"vsb_{bias}"]] = points
        l = WEAK_WIDTH_CHECK["l"]
        for device in WEAK_WIDTH_CHECK["devices"]:
            for w in WEAK_WIDTH_CHECK["w"]:
                result["width"][device, w] = self._curve(data, "weak", device, w, l, WEAK_CURRENTS, l / w)
        return result


class Off(Bench):
    deck = "off"
    raws = ("off.raw",)

    def devices(self):
        lines = []
        for device, lengths in OFF_DEVICES.items():
            for l in lengths:
                for w in OFF_WIDTHS:
                    tag = f"{_short(device)}_{_tag('w', w)}_{_tag('l', l)}"
                    lines += _mos(tag, device, w, l, *_terminals(device, "drain", "0", "vdd"))
        return lines

    def measure(self, raws):
        data = raws["off.raw"]
        indices = [_sweep_index(data["scale"], vds, self.name) for vds in OFF_VDS]
        result = {}
        for device, lengths in OFF_DEVICES.items():
            for l in lengths:
                for w in OFF_WIDTHS:
                    tag = f"{_short(device)}_{_tag('w', w)}_{_tag('l', l)}"
                    drain = _current(data, tag, self.name)
                    result[device, l, w] = [_check(drain[index] / w, self.name, f"off current of {tag}")
                                            for index in indices]
        return result


class StandbyBench(Bench):
    deck = "standby"
    raws = ("standby.raw",)
    inner = ("gm", "gmbs", "gds")

    def devices(self):
        lines = []
        for device, (w, lengths) in STANDBY_DEVICES.items():
            for l in lengths:
                tag = f"{_short(device)}_{_tag('w', w)}_{_tag('l', l)}"
                if _polarity(device) == "n":
                    terminals = ("vdd", "0", "vssl", "0")
                else:
                    terminals = ("0", "vdd", "vddl", "vdd")
                lines += _mos(tag, device, w, l, *terminals, params=self.inner, meter="source")
        return lines

    def measure(self, raws):
        data = raws["standby.raw"]
        indices = [_sweep_index(data["scale"], drop, self.name) for drop in _drops(self.params)]
        result = {}
        for device, (w, lengths) in STANDBY_DEVICES.items():
            for l in lengths:
                tag = f"{_short(device)}_{_tag('w', w)}_{_tag('l', l)}"

                # Keep the sign, taking the channel's direction as positive: into the PMOS source and out
                # of the NMOS source. The source junction, with ngspice's gmin across it, leaks the other way
                # and wins at large drops.
                sign = 1 if _polarity(device) == "p" else -1
                branch = _branch(data, tag, self.name)
                source = [sign * branch[index] for index in indices]
                curve = {"current_per_um": [_check(current / w, self.name, f"source current of {tag}")
                                            for current in source]}
                for param in self.inner:
                    values = _param(data, tag, device, param, self.name)
                    curve[f"{param}_over_id"] = [
                        _check(values[index] / current if current else math.inf, self.name, f"{param}/Id of {tag}")
                        for index, current in zip(indices, source)]
                result[device, l] = curve
        return result


class Mismatch(Bench):
    deck = "mismatch"
    raws = ("mismatch.raw",)

    def devices(self):
        lines = []
        for device in MISMATCH_DEVICES:
            for w, l in MISMATCH_SIZES:
                for pair in range(MISMATCH_PAIRS):
                    for side in "ab":
                        tag = f"{_short(device)}_{_tag('w', w)}_{_tag('l', l)}_{pair}{side}"
                        lines += _mos(tag, device, w, l, *_terminals(device, "drain", "gate_n", "gate_p"))
        for squares in RES_PAIR_SQUARES:
            for pair in range(MISMATCH_PAIRS):
                for side in "ab":
                    tag = f"res_{squares}_{pair}{side}"
                    lines += [f"vm_{tag} res r_{tag} 0",
                              f"x{tag} r_{tag} 0 0 sky130_fd_pr__{RES_DEVICE} l={squares * RES_W:g}",
                              f".save vm_{tag}#branch"]
        return lines

    def measure(self, raws):
        data = raws["mismatch.raw"]
        scale = data["scale"]
        result = {"sigma_mv": {}, "draws": {}, "res_sigma_pct": {}}
        for device in MISMATCH_DEVICES:
            for w, l in MISMATCH_SIZES:
                sigmas = []
                for target in MISMATCH_CURRENTS:
                    differences = []
                    for pair in range(MISMATCH_PAIRS):
                        gate = []
                        for side in "ab":
                            tag = f"{_short(device)}_{_tag('w', w)}_{_tag('l', l)}_{pair}{side}"
                            crossing = _crossing(_current(data, tag, self.name), target)
                            if crossing is None:
                                raise KitDataError(f"run {self.name}: {tag} does not reach {target:g} A")
                            gate.append(_at(scale, crossing))
                        differences.append((gate[0] - gate[1]) * 1e3)
                    result["draws"][device, w, l, target] = differences
                    sigmas.append(_check(_stdev(differences), self.name, f"sigma of {device} {w}x{l}"))
                result["sigma_mv"][device, w, l] = sigmas
        vres = self.params["vres"]
        for squares in RES_PAIR_SQUARES:
            ratios = []
            for pair in range(MISMATCH_PAIRS):
                a, b = (_current(data, f"res_{squares}_{pair}{side}", self.name)[0] for side in "ab")
                ratios.append((vres / a) / (vres / b))
            result["res_sigma_pct"][squares] = _check(_stdev(ratios) * 100, self.name, "resistor ratio sigma")
        return result


class Passive(Bench):
    deck = "passive"
    raws = ("passive_op.raw", "passive_ac.raw")

    def devices(self):
        lines = []
        for device, width, prefix in ((RES_DEVICE, RES_W, "res"), (LADDER_DEVICE, LADDER_W, "ladder")):
            for squares in RES_SQUARES:
                tag = f"{prefix}_{squares}"
                lines += [f"vm_{tag} res r_{tag} 0",
                          f"x{tag} r_{tag} 0 0 sky130_fd_pr__{device} l={squares * width:g}",
                          f".save vm_{tag}#branch"]
        for w, l in MIM_SIZES:
            tag = f"mim_{_tag('w', w)}_{_tag('l', l)}"
            lines += [f"vm_{tag} cap c_{tag} 0",
                      f"x{tag} c_{tag} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}",
                      f".save vm_{tag}#branch"]
        return lines

    def measure(self, raws):
        vres, freq = self.params["vres"], self.params["freq"]
        fits = {}
        for prefix in ("res", "ladder"):
            resistance = [vres / _current(raws["passive_op.raw"], f"{prefix}_{squares}", self.name)[0]
                          for squares in RES_SQUARES]
            fits[prefix] = _line_fit(RES_SQUARES, resistance)
        r_sq, r_end = fits["res"]
        ac = raws["passive_ac.raw"]
        caps = []
        for w, l in MIM_SIZES:
            key = f"i(vm_mim_{_tag('w', w)}_{_tag('l', l)})"
            if key not in ac:
                raise KitDataError(f"run {self.name}: no current for MIM {w}x{l} in the raw file")
            caps.append(abs(complex(ac[key][0]).imag) / (2 * math.pi * freq) * 1e15)
        (a1, p1), (a2, p2) = ((w * l, 2 * (w + l)) for w, l in MIM_SIZES)
        determinant = a1 * p2 - a2 * p1
        c_area = (caps[0] * p2 - caps[1] * p1) / determinant
        c_perimeter = (a1 * caps[1] - a2 * caps[0]) / determinant
        return {"r_sq": _check(r_sq, self.name, "r_sq"), "r_end": _check(r_end, self.name, "r_end"),
                "ladder_r_sq": _check(fits["ladder"][0], self.name, "ladder r_sq"),
                "ladder_r_end": _check(fits["ladder"][1], self.name, "ladder r_end"),
                "c_area": _check(c_area, self.name, "MIM area"),
                "c_perimeter": _check(c_perimeter, self.name, "MIM perimeter")}


def _line_fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    return float(slope), float(mean_y - slope * mean_x)


# RUNNING NGSPICE

def _deck_params(path):
    params = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            params[match.group(1)] = float(match.group(2))
    return params


def _section(pdk_root, section):
    library = Path(pdk_root) / LIBRARY
    if not library.is_file():
        raise KitDataError(f"model library {library} is missing")
    lines = library.read_text().splitlines()
    try:
        begin = next(i for i, line in enumerate(lines) if line.split() == [".lib", section])
        end = next(i for i, line in enumerate(lines) if i > begin and line.split() == [".endl", section])
    except StopIteration:
        raise KitDataError(f"model library {library} has no section {section}") from None

    swap = RC_SWAP.get(section.split("_")[0])
    body = []
    for line in lines[begin + 1:end]:
        if swap:
            line = (line.replace("res_typical__cap_typical", f"res_{swap}__cap_{swap}")
                    .replace("res_nom", f"res_{swap}").replace("cap_nom", f"cap_{swap}"))
        match = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line)
        if match:
            included = library.parent / match.group(1)
            if not included.is_file():
                raise KitDataError(f"section {section} includes {included}, which is missing")
            line = f".include {included}"
        body.append(line)
    return "\n".join(body) + "\n"


def _read_raw(path):
    text = path.read_text()
    head, _, values = text.partition("Values:\n")
    names, count, points = [], None, None
    in_names = False
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_names = True
        elif in_names and line.strip():
            names.append(line.split()[1].lower())
    tokens = values.split()
    if count is None or points is None or len(names) != count or len(tokens) != points * (count + 1):
        raise KitDataError(f"raw file {path} is incomplete")
    data = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, token in zip(names, row):
            if "," in token:
                real, imaginary = token.split(",")
                data[name].append(complex(float(real), float(imaginary)))
            else:
                data[name].append(float(token))
    data["scale"] = [value.real if isinstance(value, complex) else value for value in data[names[0]]]
    return data


def _run(bench, pdk_root, build):
    try:
        return _simulate(bench, pdk_root, build)
    except KitDataError:
        raise
    except (OSError, ValueError, ArithmeticError, LookupError) as error:
        raise KitDataError(f"run {bench.name}: {type(error).__name__}: {error}") from None


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LOG_ALARM = re.compile(r"error|fail|abort|can't|cannot|unknown|not found|singular|too many", re.IGNORECASE)


def _simulate(bench, pdk_root, build):
    folder = build / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "models.spice").write_text(_section(pdk_root, bench.section))

    deck = (BENCHES / f"kit_{bench.deck}.sp").read_text()
    fields = {"models": f".include {folder / 'models.spice'}", "temp": str(bench.temp),
              "seed": str(bench.seed), "devices": "\n".join(bench.devices())}
    for key, value in fields.items():
        deck = deck.replace("{{" + key + "}}", value)
    if "{{" in deck:
        raise KitDataError(f"run {bench.name}: deck kit_{bench.deck}.sp has a field that is not filled")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(folder / "ngspice.log", "w") as log:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, env=environment, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KitDataError(f"run {bench.name}: ngspice timed out after {RUN_TIMEOUT} s, log in {folder}") from None
    if process.returncode != 0:
        raise KitDataError(f"run {bench.name}: ngspice exited with {process.returncode}, log in {folder}")
    for line in (folder / "ngspice.log").read_text(errors="replace").splitlines():
        if LOG_ALARM.search(line):
            raise KitDataError(f"run {bench.name}: ngspice reported '{line.strip()}', log in {folder}")

    raws = {}
    for raw in bench.raws:
        if not (folder / raw).is_file():
            raise KitDataError(f"run {bench.name}: ngspice wrote no {raw}, log in {folder}")
        raws[raw] = _read_raw(folder / raw)
    return bench.measure(raws)


# TABLE

def _benches():
    benches = [Mismatch(corner, temp, section=f"{corner}_mm", seed=MISMATCH_SEED)
               for corner in CORNERS for temp in TEMPS]
    benches += [Mismatch("tt", 27, section="tt_mm", seed=MISMATCH_SEED + 1, label="_seed2"),
                Mismatch("tt", 27, section="tt_mm", seed=MISMATCH_SEED, label="_repeat")]
    for kind in (Off, Ron, Sweep, Passive, StandbyBench):
        benches += [kind(corner, temp) for corner in CORNERS for temp in TEMPS]
    return benches


def _nest(table, keys, value):
    for key in keys[:-1]:
        table = table.setdefault(key, {})
    table[keys[-1]] = value


def _assemble(results, params):
    table = {"kit": "sky130", "models": "libs.tech/combined", "corners": list(CORNERS), "temps": list(TEMPS),
             "vdd": params["ron"]["vdd"]}

    table["ron_w"] = {"l": RON_L, "vds": [params["ron"]["vds_low"], params["ron"]["vds_high"]],
                      "w": list(RON_WIDTHS), "w_below_bin_edge": RON_EDGE}
    table["pass"] = {"l": PASS_L, "vds": params["sweep"]["vds_pass"]}
    for device, widths in PASS_DEVICES.items():
        table["pass"][device] = {"w": list(widths)}
    table["weak"] = {"w": WEAK_W, "vds": params["sweep"]["vds_weak"]}
    for device, lengths in WEAK_DEVICES.items():
        table["weak"][device] = {"l": list(lengths)}
    vsbs = [0.0] + [params["sweep"][f"vsb_{bias}"] for bias in WEAK_BODY["bias"]]
    for device in WEAK_BODY["devices"]:
        for l in WEAK_BODY["l"]:
            table["weak"][device][_tag("l", l)] = {"vsb": vsbs}
    table["weak_width"] = {"l": WEAK_WIDTH_CHECK["l"], "w": list(WEAK_WIDTH_CHECK["w"])}
    table["off"] = {"vds": list(OFF_VDS), "w": list(OFF_WIDTHS)}
    for device, lengths in OFF_DEVICES.items():
        table["off"][device] = {"l": list(lengths)}
    table["mismatch"] = {"pairs": MISMATCH_PAIRS, "seed": MISMATCH_SEED, "vds": params["mismatch"]["vds"],
                         "current": list(MISMATCH_CURRENTS), "sizes": [list(size) for size in MISMATCH_SIZES]}
    table["resistor"] = {"device": RES_DEVICE, "w": RES_W, "squares": list(RES_SQUARES),
                         "vbias": params["passive"]["vres"]}
    table["ladder_resistor"] = {"device": LADDER_DEVICE, "w": LADDER_W, "squares": list(RES_SQUARES),
                                "vbias": params["passive"]["vres"]}
    table["mim"] = {"device": "cap_mim_m3_1", "sizes": [list(size) for size in MIM_SIZES]}
    table["standby"] = {"drop": _drops(params["standby"])}
    for device, (w, lengths) in STANDBY_DEVICES.items():
        table["standby"][device] = {"w": w, "l": list(lengths)}

    widths, bodies = {}, {}
    for (name, corner, temp), result in results.items():
        key = str(temp)
        if name == "ron":
            for device, columns in result.items():
                _nest(table["ron_w"], [device, corner, key, "ohm_um"], [column[:-1] for column in columns])
                _nest(table["ron_w"], [device, corner, key, "ohm_um_below_bin_edge"], [column[-1] for column in columns])
        elif name == "sweep":
            for (device, w), curve in result["pass"].items():
                _nest(table["pass"], [device, _tag("w", w), corner, key], curve)
            for (device, l), curve in result["weak"].items():
                _nest(table["weak"], [device, _tag("l", l), corner, key], curve)
            for (device, l, vsb), curve in result["body"].items():
                bodies[device, l, vsb, corner, key] = curve
            for (device, w), curve in result["width"].items():
                reference = result["weak"][device, WEAK_WIDTH_CHECK["l"]]
                shift = widths.setdefault((device, w), [0.0, 0.0])
                for current, vgs, gm_over_id in zip(curve["current"], curve["vgs"], curve["gm_over_id"]):
                    if current in reference["current_per_square"]:
                        index = reference["current_per_square"].index(current)
                        shift[0] = max(shift[0], abs(vgs - reference["vgs"][index]) * 1e3)
                        shift[1] = max(shift[1], abs(gm_over_id / reference["gm_over_id"][index] - 1) * 100)
        elif name == "off":
            for (device, l, w), values in result.items():
                _nest(table["off"], [device, _tag("l", l), corner, key, _tag("w", w)], values)
        elif name == "standby":
            for (device, l), curve in result.items():
                _nest(table["standby"], [device, _tag("l", l), corner, key], curve)
        elif name == "mismatch":
            for device in MISMATCH_DEVICES:
                sigmas = [result["sigma_mv"][device, w, l] for w, l in MISMATCH_SIZES]
                _nest(table["mismatch"], [device, corner, key, "sigma_mv"], sigmas)
            _nest(table["mismatch"], ["resistor", corner, key, "ratio_sigma_pct"],
                  [result["res_sigma_pct"][squares] for squares in RES_PAIR_SQUARES])
        elif name == "passive":
            _nest(table["resistor"], [corner, key], {"r_sq": result["r_sq"], "r_end": result["r_end"]})
            _nest(table["ladder_resistor"], [corner, key], {"r_sq": result["ladder_r_sq"], "r_end": result["ladder_r_end"]})
            if temp == 27:
                table["mim"][corner] = {"c_area": result["c_area"], "c_perimeter": result["c_perimeter"]}

    # body-biased curves after the zero-bias ones
    for device in WEAK_BODY["devices"]:
        for l in WEAK_BODY["l"]:
            for vsb in vsbs[1:]:
                for corner in CORNERS:
                    for temp in TEMPS:
                        curve = bodies[device, l, vsb, corner, str(temp)]
                        _nest(table["weak"], [device, _tag("l", l), _tag("vsb", vsb), corner, str(temp)], curve)

    for (device, w), (vgs_mv, gm_pct) in widths.items():
        _nest(table["weak_width"], [device, _tag("w", w)], {"vgs_shift_mv": vgs_mv, "gm_over_id_shift_pct": gm_pct})
    table["mismatch"]["resistor"]["squares"] = list(RES_PAIR_SQUARES)
    for device in MISMATCH_DEVICES:
        sigmas = table["mismatch"][device]["tt"]["27"]["sigma_mv"]
        avts = [[sigma * math.sqrt(w * l) for sigma in row] for (w, l), row in zip(MISMATCH_SIZES, sigmas)]
        pooled = math.sqrt(sum(avt ** 2 for row in avts for avt in row) / sum(len(row) for row in avts))
        table["mismatch"][device]["avt"] = pooled
        table["mismatch"][device]["avt_by_size"] = avts
    return table


def _draw_checks(results, table):
    first = results["mismatch", "tt", 27]["draws"]
    second = results["mismatch_seed2", "tt", 27]["draws"]
    repeat = results["mismatch_repeat", "tt", 27]["draws"]
    for key, draws in first.items():
        if max(abs(value) for value in draws) == 0:
            raise KitDataError(f"run mismatch_tt_mm_27: the pairs of {key[0]} {key[1]}x{key[2]} do not differ")
    seed_shift = max(abs(a - b) for key in first for a, b in zip(first[key], second[key]))
    repeat_shift = max(abs(a - b) for key in first for a, b in zip(first[key], repeat[key]))
    if repeat_shift > 1e-6:
        raise KitDataError(f"run mismatch_tt_mm_27_repeat: seed {MISMATCH_SEED} gave another draw "
                           f"(up to {repeat_shift:.3g} mV apart)")
    table["mismatch"]["draw_check"] = {
        "seed_shift_mv": seed_shift, "repeat_shift_mv": repeat_shift,
        "sigma_seed2_mv": [results["mismatch_seed2", "tt", 27]["sigma_mv"][device, w, l]
                           for device in MISMATCH_DEVICES for w, l in MISMATCH_SIZES[:1]]}


def _coverage(table):
    """Lines naming the curves whose gate swing does not reach both ends of their current grid."""
    lines = []
    for section, key, grid, unit in (("pass", "current_per_um", PASS_CURRENTS, "A/um"),
                                     ("weak", "current_per_square", WEAK_CURRENTS, "A per square")):
        for device, entry in table[section].items():
            if not isinstance(entry, dict):
                continue
            for size, node in entry.items():
                if not isinstance(node, dict):
                    continue
                groups = {size: node}
                groups.update({f"{size} {bias}": value for bias, value in node.items() if bias.startswith("vsb")
                               and isinstance(value, dict)})
                for name, curves in groups.items():
                    ranges = [(curve[key][0], curve[key][-1]) for corner in CORNERS for curve in curves[corner].values()]
                    low, high = max(r[0] for r in ranges), min(r[1] for r in ranges)
                    if low > grid[0] or high < grid[-1]:
                        lines.append(f"{section} {device} {name} covers {low:.3g} to {high:.3g} {unit} at every "
                                     f"corner and temperature, of a grid from {grid[0]:.3g} to {grid[-1]:.3g}")
    return lines


def _format(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise KitDataError(f"table value {value} is not finite")
        text = f"{value:.6g}"
        return text if any(mark in text for mark in ".en") else text + ".0"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_format(item) for item in value) + "]"
    raise KitDataError(f"table value {value!r} has no TOML form")


def _toml(table, header):
    lines = list(header)

    def emit(node, path):
        leaves = [(key, value) for key, value in node.items() if not isinstance(value, dict)]
        if path and leaves:
            lines.append("")
            lines.append("[" + ".".join(path) + "]")
        for key, value in leaves:
            lines.append(f"{key} = {_format(value)}")
        for key, value in node.items():
            if isinstance(value, dict):
                emit(value, path + [str(key)])

    emit(table, [])
    return "\n".join(lines) + "\n"


def generate(kit, jobs=MAX_JOBS, out=None, build=BUILD):
    if kit != "sky130":
        raise KitDataError(f"no device benches for kit {kit}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitDataError("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        raise KitDataError("ngspice is not on PATH")
    out = Path(out) if out else DATA_FOLDER / f"{kit}.toml"
    jobs = max(1, min(jobs, MAX_JOBS))

    if not BENCHES.is_dir():
        raise KitDataError(f"no testbench folder at {BENCHES}, run from a source checkout")
    benches = _benches()
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(bench, pool.submit(_run, bench, pdk_root, build)) for bench in benches]
        try:
            for bench, future in futures:
                results[bench.deck + bench.label, bench.corner, bench.temp] = future.result()
        except BaseException:
            for _, future in futures:
                future.cancel()
            raise

    params = {bench.deck: bench.params for bench in benches}
    table = _assemble({key: value for key, value in results.items() if key[0] in params}, params)
    _draw_checks(results, table)

    header = [f"# Generated by `python3 -m pherail.rail.kitdata {kit}`, do not edit.",
              f"# Measured with ngspice on $PDK_ROOT/{LIBRARY}, sections tt ss ff and tt_mm ss_mm ff_mm.",
              "# The ss and ff sections use the high and low resistor and capacitor corners.",
              "# Units are V, A, ohm, um, fF and mV unless a key names its own.",
              "# cgg_per_um2 is the intrinsic BSIM4 gate capacitance without overlap, r_end covers both heads.",
              "# cgg_per_um of the pass devices is the BSIM4 cgg plus the cgso, cgdo and cgbo overlaps.",
              "# Weak curves under vsbN have the body reverse biased N V from the source, the others have vsb 0.",
              "# Standby curves have the source a drop inside the rail, the gate and body on the rail, and Id the source current.",
              "# That current is positive along the channel and negative where the source junction leaks more.",
              ""]
    text = _toml(table, header)
    staged = out.with_suffix(".toml.new")
    out.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)
    try:
        load(kit, staged)
    except KitDataError:
        staged.unlink()
        raise
    staged.replace(out)
    return out, len(benches), _coverage(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.rail.kitdata",
                                     description="Measure the device table of a kit with ngspice.")
    parser.add_argument("kit")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--out", type=Path, help="table file (default pherail/rail/data/KIT.toml)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        out, runs, coverage = generate(args.kit, args.jobs, args.out)
    except KitDataError as error:
        print(f"kitdata: {error}", file=sys.stderr)
        return 1
    for line in coverage:
        print(f"kitdata: {line}")
    print(f"kitdata: wrote {out} from {runs} ngspice runs in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
