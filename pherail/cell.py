from dataclasses import dataclass, field
import json
import os
from pathlib import Path
import re
import tempfile

import klayout.db as db


class ParamError(ValueError):
    """A call parameter outside what the kit or the primitive allows."""


class WriteError(OSError):
    """An out folder or view file that the system refuses."""


# Letters, digits and underscore, so that the name passes unchanged through GDS, SPICE, netgen, Magic and xschem.
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def check_name(name):
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise ParamError(f"name {name!r} is not a legal cell name: letters, digits and underscore, "
                         f"starting with a letter")
    return name


@dataclass
class Pin:
    name: str
    layer: str          # empty for a cell with no layout yet
    gds: tuple
    box: tuple          # um: left, bottom, right, top
    direction: str = "inout"


@dataclass
class Cell:
    name: str
    layout: db.Layout   # None for a cell drawn as a schematic only
    spice: str
    pins: list
    symbol: str
    params: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)   # more files as suffix: text, such as ".model.json"

    @property
    def top(self):
        return self.layout.cell(self.name)

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    def pins_json(self):
        rows = [{"name": p.name, "direction": p.direction, "layer": p.layer or None, "gds": list(p.gds) or None,
                 "box": list(p.box) or None} for p in self.pins]
        return json.dumps({"cell": self.name, "pins": rows}, indent=2) + "\n"

    def write(self, folder):
        """Write NAME.gds (where there is a layout), .spice, .pins.json, .sym and any extra files, each replacing an old copy only once whole."""
        folder = Path(folder)
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise WriteError(f"out folder {folder} cannot be created: {error.strerror or error}") from None

        # Each file is listed before it is written, so a half-written one is removed as well.
        staged = []
        try:
            if self.layout is not None:
                gds = _stage(folder, self.name + ".gds")
                staged.append((gds, folder / (self.name + ".gds")))
                self.layout.write(str(gds))
            for suffix, text in ((".spice", self.spice), (".pins.json", self.pins_json()), (".sym", self.symbol),
                                 *self.extra.items()):
                path = _stage(folder, self.name + suffix)
                staged.append((path, folder / (self.name + suffix)))
                path.write_text(text)
        except BaseException as error:
            for path, _ in staged:
                path.unlink(missing_ok=True)
            if isinstance(error, OSError):
                reason = error.strerror or error
                raise WriteError(f"{self.name} cannot be written to out folder {folder}: {reason}") from None
            raise
        for path, final in staged:
            os.replace(path, final)
        return [final for _, final in staged]


def _stage(folder, name):
    suffix = "." + name.split(".", 1)[1]
    handle, path = tempfile.mkstemp(prefix="." + name + ".", suffix=suffix, dir=folder)
    os.close(handle)
    os.chmod(path, 0o644)
    return Path(path)


def size_tag(value_um):
    """5 -> '5', 0.15 -> '0p15', as in cell names."""
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")
