from dataclasses import dataclass
from pathlib import Path
import tomllib

KIT_FOLDER = Path(__file__).parent / "kits"

# Layer roles that the drawing code asks for. An empty name means the kit has no such layer.
ROLES = ("poly", "contact", "interconnect", "interconnect_via", "metal1", "metal1_label", "metal1_pin",
         "poly_contact_implant", "via1", "metal2")
REQUIRED_ROLES = ("poly", "contact", "metal1", "metal1_label", "metal1_pin")

# Rules that only some kits have. Where a table leaves one out, the drawing code treats it as absent.
OPTIONAL_RULES = ("implant_gate_enclosure", "marker_diff_enclosure", "metal1_huge_width", "metal2_huge_width")


class KitError(Exception):
    """A rule table that is missing, garbled or lacks what a drawing asks for."""


@dataclass(frozen=True)
class Rule:
    value: float
    rule: str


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
    rules: tuple = ()     # (name, Rule) pairs that replace the kit's rule for this device


class Kit:
    def __init__(self, name, path, table):
        self.name = name
        self.path = Path(path)
        self.grid = _number(table, "grid", path)
        self.dbu = 0.001
        self.spice_unit = table.get("spice_unit", "")
        self.layers = {}
        self.roles = {}
        self.devices = {}
        self.rules = {}

        if not isinstance(self.spice_unit, str):
            raise KitError(f"rule table {path}: spice_unit must be a text such as \"u\", or \"\"")
        for section in ("layers", "roles", "devices", "rules"):
            if not isinstance(table.get(section), dict):
                raise KitError(f"rule table {path}: no [{section}] section")

        for layer, pair in table["layers"].items():
            if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, int) for v in pair)):
                raise KitError(f"rule table {path}: layer {layer} must be [layer, datatype]")
            self.layers[layer] = tuple(pair)

        for role in ROLES:
            layer = table["roles"].get(role)
            if not isinstance(layer, str) or (layer and layer not in self.layers):
                raise KitError(f"rule table {path}: role {role} must name a layer of [layers], or be \"\" for none")
            if not layer and role in REQUIRED_ROLES:
                raise KitError(f"rule table {path}: role {role} needs a layer")
            self.roles[role] = layer
        unknown = sorted(set(table["roles"]) - set(ROLES))
        if unknown:
            raise KitError(f"rule table {path}: unknown role {unknown[0]}: roles are {', '.join(ROLES)}")
        if bool(self.roles["interconnect"]) != bool(self.roles["interconnect_via"]):
            raise KitError(f"rule table {path}: roles interconnect and interconnect_via come together or not at all")
        if bool(self.roles["via1"]) != bool(self.roles["metal2"]):
            raise KitError(f"rule table {path}: roles via1 and metal2 come together or not at all")

        for rule, entry in table["rules"].items():
            self.rules[rule] = _rule(rule, entry, path)

        for dev, entry in table["devices"].items():
            self.devices[dev] = _device(dev, entry, path, self.layers)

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

    def role(self, role):
        """The kit's layer for a role, or "" where the kit has none."""
        if role not in self.roles:
            raise KitError(f"kit {self.name} has no role {role!r}")
        return self.roles[role]

    def has(self, rule, device=None):
        return rule in self.rules or (device is not None and rule in dict(device.rules))

    def um(self, rule, device=None):
        if device is not None and rule in dict(device.rules):
            return dict(device.rules)[rule].value
        if rule not in self.rules:
            raise KitError(f"kit {self.name} has no rule {rule!r} in {self.path.name}")
        return self.rules[rule].value

    def nm(self, rule, device=None):
        """A rule value in database units."""
        return round(self.um(rule, device) / self.dbu)

    def nm_or_zero(self, rule, device=None):
        if rule not in OPTIONAL_RULES:
            raise KitError(f"rule {rule!r} is not one that a kit may leave out")
        return self.nm(rule, device) if self.has(rule, device) else 0

    def rule_name(self, rule, device=None):
        if device is not None and rule in dict(device.rules):
            return dict(device.rules)[rule].rule
        return self.rules[rule].rule

    def on_grid(self, value_um):
        steps = value_um / self.grid
        return abs(steps - round(steps)) < 1e-6

    def spice_length(self, value_um):
        return f"{value_um:g}{self.spice_unit}"


def known_kits(folder=KIT_FOLDER):
    return sorted(p.stem for p in Path(folder).glob("*.toml"))


def load_kit(name, folder=KIT_FOLDER):
    folder = Path(folder)
    path = folder / f"{name}.toml"
    if not isinstance(name, str) or not path.is_file():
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


def _rule(name, entry, path):
    if not (isinstance(entry, dict) and isinstance(entry.get("value"), (int, float))
            and not isinstance(entry.get("value"), bool) and isinstance(entry.get("rule"), str)
            and entry["rule"].strip()):
        raise KitError(f"rule table {path}: rule {name} needs a number 'value' and the kit's 'rule' name")
    return Rule(float(entry["value"]), entry["rule"])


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
        if not isinstance(entry[key], str) or (entry[key] and entry[key] not in layers):
            raise KitError(f"rule table {path}: device {name} {key} {entry[key]} is not a layer")
    if not (entry["diffusion"] and entry["tap"]):
        raise KitError(f"rule table {path}: device {name} needs diffusion and tap layers")

    # A diffusion of the kit's default type takes no implant, but one of the two must be drawn.
    if not (entry["implant"] or entry["tap_implant"]):
        raise KitError(f"rule table {path}: device {name} needs an implant on its diffusion or on its tap")

    overrides = entry.get("rules", {})
    if not isinstance(overrides, dict):
        raise KitError(f"rule table {path}: device {name} rules must be a table")
    rules = tuple((rule, _rule(f"{rule} of device {name}", value, path)) for rule, value in overrides.items())
    return Device(name, entry["model"], entry["type"], entry["diffusion"], entry["implant"], entry["well"],
                  entry["tap"], entry["tap_implant"], tuple(entry["markers"]),
                  tuple(float(v) for v in entry["w"]), tuple(float(v) for v in entry["l"]), rules)
