from dataclasses import dataclass
from pathlib import Path
import tomllib

KIT_FOLDER = Path(__file__).parent / "kits"


class KitError(Exception):
    """A rule table that is missing, garbled or lacks what a drawing asks for."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    diffusion: str
    implant: str
    well: str
    tap: str
    tap_implant: str
    markers: tuple
    w_range: tuple
    l_range: tuple


@dataclass(frozen=True)
class Rule:
    value: float
    rule: str


class Kit:
    def __init__(self, name, path, table):
        self.name = name
        self.path = Path(path)
        self.grid = _number(table, "grid", path)
        self.dbu = 0.001
        self.layers = {}
        self.devices = {}
        self.rules = {}

        for section in ("layers", "devices", "rules"):
            if not isinstance(table.get(section), dict):
                raise KitError(f"rule table {path}: no [{section}] section")

        for layer, pair in table["layers"].items():
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, int) for v in pair)):
                raise KitError(f"rule table {path}: layer {layer} must be [layer, datatype]")
            self.layers[layer] = tuple(pair)

        for dev, entry in table["devices"].items():
            self.devices[dev] = _device(dev, entry, path, self.layers)

        for rule, entry in table["rules"].items():
            if not (isinstance(entry, dict) and isinstance(entry.get("value"), (int, float))
                    and isinstance(entry.get("rule"), str)):
                raise KitError(f"rule table {path}: rule {rule} needs a number 'value' and the kit's 'rule' name")
            self.rules[rule] = Rule(float(entry["value"]), entry["rule"])

    def __repr__(self):
        return f"Kit({self.name!r})"

    def device(self, name):
        if name not in self.devices:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"dev {name!r} is not a device of kit {self.name}: one of {known}")
        return self.devices[name]

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer {name!r} in {self.path.name}")
        return self.layers[name]

    def um(self, rule):
        if rule not in self.rules:
            raise KitError(f"kit {self.name} has no rule {rule!r} in {self.path.name}")
        return self.rules[rule].value

    def nm(self, rule):
        """A rule value in database units."""
        return round(self.um(rule) / self.dbu)

    def on_grid(self, value_um):
        steps = value_um / self.grid
        return abs(steps - round(steps)) < 1e-6


def known_kits(folder=KIT_FOLDER):
    return sorted(p.stem for p in Path(folder).glob("*.toml"))


def load_kit(name, folder=KIT_FOLDER):
    folder = Path(folder)
    path = folder / f"{name}.toml"
    if not path.is_file():
        known = known_kits(folder)
        if known:
            raise KitError(f"unknown kit {name!r}: known kits are {', '.join(known)}")
        raise KitError(f"unknown kit {name!r}: no rule tables in {folder}")
    return load_table(path)


def load_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"rule table {path} is missing") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"rule table {path} is garbled: {error}") from None
    name = table.get("kit")
    if not isinstance(name, str):
        raise KitError(f"rule table {path}: no kit name")
    return Kit(name, path, table)


def _number(table, key, path):
    value = table.get(key)
    if not isinstance(value, (int, float)) or value <= 0:
        raise KitError(f"rule table {path}: {key} must be a positive number")
    return float(value)


def _device(name, entry, path, layers):
    if not isinstance(entry, dict):
        raise KitError(f"rule table {path}: device {name} is not a table")
    for key in ("model", "type", "diffusion", "implant", "well", "tap", "tap_implant", "markers", "w", "l"):
        if key not in entry:
            raise KitError(f"rule table {path}: device {name} has no {key}")
    if entry["type"] not in ("n", "p"):
        raise KitError(f"rule table {path}: device {name} type must be n or p")
    for key in ("w", "l"):
        pair = entry[key]
        if not (isinstance(pair, list) and len(pair) == 2
                and all(isinstance(v, (int, float)) for v in pair) and 0 < pair[0] <= pair[1]):
            raise KitError(f"rule table {path}: device {name} {key} must be [min, max] in um")
    for marker in entry["markers"]:
        if marker not in layers:
            raise KitError(f"rule table {path}: device {name} marker {marker} is not a layer")
    for key in ("diffusion", "implant", "well", "tap", "tap_implant"):
        if entry[key] and entry[key] not in layers:
            raise KitError(f"rule table {path}: device {name} {key} {entry[key]} is not a layer")
    if not (entry["diffusion"] and entry["implant"] and entry["tap"] and entry["tap_implant"]):
        raise KitError(f"rule table {path}: device {name} needs diffusion, implant, tap and tap_implant layers")
    return Device(name, entry["model"], entry["type"], entry["diffusion"], entry["implant"], entry["well"],
                  entry["tap"], entry["tap_implant"], tuple(entry["markers"]),
                  tuple(float(v) for v in entry["w"]), tuple(float(v) for v in entry["l"]))
