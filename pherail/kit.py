from dataclasses import dataclass
from pathlib import Path
import tomllib

KIT_FOLDER = Path(__file__).parent / "kits"

# Layer roles that the drawing code asks for. An empty name means the kit has no such layer.
ROLES = ("poly", "contact", "interconnect", "interconnect_via", "metal1", "metal1_label", "metal1_pin",
         "poly_contact_implant", "via1", "metal2", "metal2_pin", "metal2_label", "via2", "metal3", "metal3_pin",
         "metal3_label")
REQUIRED_ROLES = ("poly", "contact", "metal1", "metal1_label", "metal1_pin")
OPTIONAL_ROLES = ("metal2_pin", "metal2_label", "via2", "metal3", "metal3_pin", "metal3_label")   # "" where left out

# Rules that only some kits have. Where a table leaves one out, the drawing code treats it as absent.
OPTIONAL_RULES = ("implant_gate_enclosure", "tap_implant_gate_space", "marker_diff_enclosure", "metal1_huge_width",
                  "metal2_huge_width", "resistor_body_cover_space")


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


@dataclass(frozen=True)
class Cover:
    layer: str
    enclosure: float
    rule: str


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    w_range: tuple
    l_range: tuple
    spice_width: bool     # the model takes w; a fixed-width device sets its own
    body: tuple           # layers drawn exactly over each body
    body_poly: bool       # the poly layer runs under the body as well as the heads
    cover: tuple          # Cover: one box over every body and head
    body_cover: tuple     # Cover: over each body, flush with its ends
    contacts: int         # contact bars across each head
    contact_width: float  # across the body; 0 fills the head less its enclosure
    contact_length: float
    contact_gap: float    # from the body's end to the contact's inner edge
    rules: tuple


@dataclass(frozen=True)
class Space:
    part: str             # the ring's layer it is measured from: one of RING_PARTS
    layers: tuple         # layers of the ringed cell
    value: float
    rule: str
    tie: str              # "" for both ties, else the one tie it holds for


@dataclass(frozen=True)
class Tie:
    implant: str          # "" where the tap takes no implant
    well: str             # "" for a tap in the substrate


@dataclass(frozen=True)
class Ring:
    tap: str
    ties: tuple           # (name, Tie) pairs
    spaces: tuple         # Space


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w_range: tuple
    l_range: tuple
    bottom: tuple         # metal, pin and label layers
    insulator: str
    cut: str
    top: tuple
    rules: tuple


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
            layer = table["roles"].get(role, "" if role in OPTIONAL_ROLES else None)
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
        upper = [self.roles[role] for role in ("via2", "metal3", "metal3_pin", "metal3_label")]
        if any(upper) and not (all(upper) and self.roles["metal2"]):
            raise KitError(f"rule table {path}: roles via2, metal3, metal3_pin and metal3_label come together, "
                           f"and with metal2")
        if bool(self.roles["metal2_pin"]) != bool(self.roles["metal2_label"]) or (
                self.roles["metal2_pin"] and not self.roles["metal2"]):
            raise KitError(f"rule table {path}: roles metal2_pin and metal2_label come together, and with metal2")

        for rule, entry in table["rules"].items():
            self.rules[rule] = _rule(rule, entry, path)

        for dev, entry in table["devices"].items():
            self.devices[dev] = _device(dev, entry, path, self.layers)
        self.resistors = {}
        self.capacitors = {}
        for section, parse, store in (("resistors", _resistor, self.resistors),
                                      ("capacitors", _capacitor, self.capacitors)):
            entries = table.get(section, {})
            if not isinstance(entries, dict):
                raise KitError(f"rule table {path}: [{section}] must hold one table per device")
            for dev, entry in entries.items():
                store[dev] = parse(dev, entry, path, self.layers)
        self.guard = _ring(table["ring"], path, self.layers) if "ring" in table else None

    def __repr__(self):
        return f"Kit({self.name!r})"

    def device(self, name):
        if name not in self.devices:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"dev {name!r} is not a MOS device of kit {self.name}: one of {known}")
        return self.devices[name]

    def resistor(self, name):
        if name not in self.resistors:
            known = ", ".join(sorted(self.resistors)) or "none"
            raise KitError(f"dev {name!r} is not a resistor of kit {self.name}: one of {known}")
        return self.resistors[name]

    def capacitor(self):
        """The kit's MIM capacitor."""
        if not self.capacitors:
            raise KitError(f"kit {self.name} has no MIM capacitor in {self.path.name}")
        return next(iter(self.capacitors.values()))

    def ring(self):
        """The kit's guard ring table."""
        if self.guard is None:
            raise KitError(f"kit {self.name} has no [ring] table in {self.path.name}")
        return self.guard

    def port_layers(self):
        """(metal, pin, label) layers on which a cell of the kit may have ports: metal 1 to 3 and the MIM's plates."""
        layers = [(self.roles["metal1"], self.roles["metal1_pin"], self.roles["metal1_label"])]
        for metal in ("metal2", "metal3"):
            if self.roles[f"{metal}_pin"]:
                layers.append((self.roles[metal], self.roles[f"{metal}_pin"], self.roles[f"{metal}_label"]))
        for capacitor in self.capacitors.values():
            layers += [capacitor.bottom, capacitor.top]
        return list(dict.fromkeys(layers))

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
        return self.value(rule, device)

    def value(self, rule, device=None):
        """A rule's value in the unit the table gives it: um for sizes, ohm or ohm um for resistances."""
        if device is not None and rule in dict(device.rules):
            return dict(device.rules)[rule].value
        if rule not in self.rules:
            where = f" for device {device.name}" if device is not None else ""
            raise KitError(f"kit {self.name} has no rule {rule!r}{where} in {self.path.name}")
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


def _range(name, key, pair, path):
    if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, (int, float)) for v in pair)
            and 0 < pair[0] <= pair[1]):
        raise KitError(f"rule table {path}: device {name} {key} must be [min, max] in um")
    return tuple(float(v) for v in pair)


def _layer(name, key, value, path, layers):
    if not isinstance(value, str) or value not in layers:
        raise KitError(f"rule table {path}: device {name} {key} {value!r} is not a layer")
    return value


def _covers(name, key, entries, path, layers):
    if not isinstance(entries, list):
        raise KitError(f"rule table {path}: device {name} {key} must be a list of {{layer, enclosure, rule}}")
    covers = []
    for entry in entries:
        if not (isinstance(entry, dict) and set(entry) == {"layer", "enclosure", "rule"}
                and isinstance(entry["enclosure"], (int, float)) and entry["enclosure"] >= 0
                and isinstance(entry["rule"], str) and entry["rule"].strip()):
            raise KitError(f"rule table {path}: device {name} {key} entries need a layer, an enclosure of at least "
                           f"0 um and the kit's rule name")
        covers.append(Cover(_layer(name, key, entry["layer"], path, layers), float(entry["enclosure"]), entry["rule"]))
    return tuple(covers)


def _own_rules(name, entry, path):
    overrides = entry.get("rules", {})
    if not isinstance(overrides, dict):
        raise KitError(f"rule table {path}: device {name} rules must be a table")
    return tuple((rule, _rule(f"{rule} of device {name}", value, path)) for rule, value in overrides.items())


def _check_keys(name, entry, path, keys):
    if not isinstance(entry, dict):
        raise KitError(f"rule table {path}: device {name} is not a table")
    for key in keys:
        if key not in entry:
            raise KitError(f"rule table {path}: device {name} has no {key}")
    unknown = sorted(set(entry) - set(keys) - {"rules"})
    if unknown:
        raise KitError(f"rule table {path}: device {name} has an unknown key {unknown[0]}")


RESISTOR_RULES = ("resistor_space", "resistor_contact_space", "resistor_contact_enclosure", "resistor_tap_space")
CAPACITOR_RULES = ("mim_bottom_enclosure", "mim_cut_size", "mim_cut_space", "mim_cut_enclosure",
                   "mim_top_enclosure", "mim_bottom_width", "mim_top_width")


def _resistor(name, entry, path, layers):
    keys = ("model", "w", "l", "spice_width", "body", "body_poly", "cover", "body_cover", "contacts",
            "contact_width", "contact_length", "contact_gap")
    _check_keys(name, entry, path, keys)
    if not isinstance(entry["model"], str) or not entry["model"]:
        raise KitError(f"rule table {path}: device {name} model must be a name")
    for key in ("spice_width", "body_poly"):
        if not isinstance(entry[key], bool):
            raise KitError(f"rule table {path}: device {name} {key} must be true or false")
    if not isinstance(entry["body"], list) or not entry["body"]:
        raise KitError(f"rule table {path}: device {name} body must list at least one layer")
    body = tuple(_layer(name, "body", layer, path, layers) for layer in entry["body"])
    if isinstance(entry["contacts"], bool) or not isinstance(entry["contacts"], int) or entry["contacts"] < 1:
        raise KitError(f"rule table {path}: device {name} contacts must be a whole number of at least 1")
    sizes = {}
    for key, least in (("contact_width", 0), ("contact_length", 1e-9), ("contact_gap", 0)):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < least:
            raise KitError(f"rule table {path}: device {name} {key} must be a number of um, at least {least:g}")
        sizes[key] = float(value)
    rules = _own_rules(name, entry, path)
    missing = [rule for rule in RESISTOR_RULES if rule not in dict(rules)]
    if missing:
        raise KitError(f"rule table {path}: device {name} has no rule {missing[0]}")
    return Resistor(name, entry["model"], _range(name, "w", entry["w"], path), _range(name, "l", entry["l"], path),
                    entry["spice_width"], body, entry["body_poly"],
                    _covers(name, "cover", entry["cover"], path, layers),
                    _covers(name, "body_cover", entry["body_cover"], path, layers), entry["contacts"],
                    sizes["contact_width"], sizes["contact_length"], sizes["contact_gap"], rules)


def _capacitor(name, entry, path, layers):
    keys = ("model", "w", "l", "bottom", "insulator", "cut", "top")
    _check_keys(name, entry, path, keys)
    if not isinstance(entry["model"], str) or not entry["model"]:
        raise KitError(f"rule table {path}: device {name} model must be a name")
    plates = {}
    for key in ("bottom", "top"):
        value = entry[key]
        if not (isinstance(value, list) and len(value) == 3):
            raise KitError(f"rule table {path}: device {name} {key} must be [metal, pin, label] layers")
        plates[key] = tuple(_layer(name, key, layer, path, layers) for layer in value)
    rules = _own_rules(name, entry, path)
    missing = [rule for rule in CAPACITOR_RULES if rule not in dict(rules)]
    if missing:
        raise KitError(f"rule table {path}: device {name} has no rule {missing[0]}")
    return Capacitor(name, entry["model"], _range(name, "w", entry["w"], path), _range(name, "l", entry["l"], path),
                     plates["bottom"], _layer(name, "insulator", entry["insulator"], path, layers),
                     _layer(name, "cut", entry["cut"], path, layers), plates["top"], rules)


TIES = ("ptap", "ntap")
# The ring's layers that a space is measured from; its interconnect and metal 1 are as wide as its tap.
RING_PARTS = ("tap", "implant", "well", "contact", "interconnect", "metal1")


def _ring(entry, path, layers):
    where = f"rule table {path}: [ring]"
    if not isinstance(entry, dict):
        raise KitError(f"{where} is not a table")
    unknown = sorted(set(entry) - {"tap", "space", *TIES})
    if unknown:
        raise KitError(f"{where} has an unknown key {unknown[0]}")
    if not isinstance(entry.get("tap"), str) or entry["tap"] not in layers:
        raise KitError(f"{where} tap must name a layer of [layers]")
    ties = []
    for tie in TIES:
        value = entry.get(tie)
        if not (isinstance(value, dict) and set(value) == {"implant", "well"}):
            raise KitError(f"{where}.{tie} needs an implant and a well, each a layer or \"\" for none")
        for key in ("implant", "well"):
            if not isinstance(value[key], str) or (value[key] and value[key] not in layers):
                raise KitError(f"{where}.{tie} {key} {value[key]!r} is not a layer")
        ties.append((tie, Tie(value["implant"], value["well"])))
    if dict(ties)["ptap"].well or not dict(ties)["ntap"].well:
        raise KitError(f"{where}: a ptap sits in the substrate and an ntap in a well of its own")
    spaces = []
    for index, space in enumerate(entry.get("space", [])):
        if not (isinstance(space, dict) and {"ring", "cell", "value", "rule"} <= set(space) <= {"ring", "cell", "value",
                                                                                                 "rule", "tie"}):
            raise KitError(f"{where} space {index + 1} needs ring, cell, value and rule, and may name a tie")
        if space["ring"] not in RING_PARTS:
            raise KitError(f"{where} space {index + 1}: ring {space['ring']!r} is not one of {', '.join(RING_PARTS)}")
        if not (isinstance(space["cell"], list) and space["cell"]
                and all(isinstance(layer, str) and layer in layers for layer in space["cell"])):
            raise KitError(f"{where} space {index + 1}: cell must list layers of [layers]")
        value = space["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise KitError(f"{where} space {index + 1}: value must be a number of um, at least 0")
        if not isinstance(space["rule"], str) or not space["rule"].strip():
            raise KitError(f"{where} space {index + 1} needs the kit's rule name")
        tie = space.get("tie", "")
        if tie not in ("", *TIES):
            raise KitError(f"{where} space {index + 1}: tie {tie!r} is not one of {', '.join(TIES)}")
        spaces.append(Space(space["ring"], tuple(space["cell"]), float(value), space["rule"], tie))
    return Ring(entry["tap"], tuple(ties), tuple(spaces))
