from dataclasses import dataclass, field
import errno
import json
import os
from pathlib import Path
import re
import shutil
import tempfile

import klayout.db as db


class ParamError(ValueError):
    """A call parameter outside what the kit or the primitive allows."""


class WriteError(OSError):
    """An out folder or view file that the system refuses."""


class GdsError(ValueError):
    """A GDS file that is missing, is no GDS or is garbled, or whose cell cannot be picked."""

    def __init__(self, text, several=False):
        super().__init__(text)
        self.several = several      # the file has several top cells and no cell was named


GDS_HEADER = b"\x00\x06\x00\x02"    # the HEADER record that opens every GDSII stream


def read_gds(path, cell=None):
    """The layout of a GDS file and its one top cell, or the cell named."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path} is missing")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise GdsError(f"{path} is not a GDS file")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0      # the reader's warnings would land on stdout, where a check prints its report
    try:
        layout.read(str(path), options)
    except (RuntimeError, UnicodeDecodeError) as error:
        # A garbled cell name comes back in the reader's message as bytes that are no UTF-8.
        reason = str(error).splitlines()[0] if isinstance(error, RuntimeError) else "unreadable record"
        raise GdsError(f"{path} is a garbled GDS file: {reason}") from None
    tops = [top.name for top in layout.top_cells()]
    if cell is not None:
        if not layout.has_cell(cell):
            raise GdsError(f"{path} has no cell {cell}: its top cells are {', '.join(tops) or 'none'}")
        return layout, layout.cell(cell)
    if len(tops) != 1:
        raise GdsError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'})", several=True)
    return layout, layout.cell(tops[0])


# Letters, digits and underscore, so that the name passes unchanged through GDS, SPICE, netgen, Magic and xschem.
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# signoff writes NAME.schematic.spice for every cell, and a file name holds at most 255 bytes (NAME_MAX of ext4).
CELL_NAME_MAX = 255 - len(".schematic.spice")

# Views that name a cell in a folder: pherail's own and the layouts and schematics Magic and xschem look up by name.
VIEW_SUFFIXES = (".gds", ".spice", ".pins.json", ".sym", ".mag", ".sch")


def check_name(name):
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise ParamError(f"name {name!r} is not a legal cell name: letters, digits and underscore, "
                         f"starting with a letter")
    if len(name) > CELL_NAME_MAX:
        raise ParamError(f"name {name} is {len(name)} characters long, past the limit: at most {CELL_NAME_MAX} "
                         f"characters, so that signoff's NAME.schematic.spice fits a 255-byte file name")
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
    access: dict = field(default_factory=dict, repr=False)  # port: [(layer role, box in nm, sides)], not written

    @property
    def top(self):
        return self.layout.cell(self.name)

    @property
    def ports(self):
        """Port names in order; a port may have several pins (a ring's joined port has two)."""
        return list(dict.fromkeys(pin.name for pin in self.pins))

    def pins_json(self):
        rows = [{"name": p.name, "direction": p.direction, "layer": p.layer or None, "gds": list(p.gds) or None,
                 "box": list(p.box) or None} for p in self.pins]
        return json.dumps({"cell": self.name, "pins": rows}, indent=2) + "\n"

    def __post_init__(self):
        check_name(self.name)

    def write(self, folder):
        """Write NAME.gds (where there is a layout), .spice, .pins.json, .sym and any extra files.

        All or nothing: the files are written into a hidden stage folder, and only once all are whole do they replace
        the old ones, each old one kept aside until the last is in place. On any failure the out folder is left as it
        was, with the folders this call created removed again.
        """
        check_name(self.name)
        folder = Path(folder)
        created = _make_folders(folder)
        try:
            _check_case(self.name, folder, (*VIEW_SUFFIXES, *self.extra))
            stage = Path(tempfile.mkdtemp(prefix=".pherail-", dir=folder))
            stranded = False
            try:
                views = self._stage(stage)
                _swap(folder, stage, views)
            except _Stranded as error:
                stranded = True
                raise WriteError(f"{self.name} cannot be written to out folder {folder}: {error.reason}, and the "
                                 f"old views {', '.join(error.views)} could not be put back: they are in "
                                 f"{stage / 'old'}") from None
            finally:
                shutil.rmtree(stage / "new" if stranded else stage, ignore_errors=True)
        except BaseException as error:
            _remove_folders(created)
            if isinstance(error, OSError) and not isinstance(error, WriteError):
                reason = error.strerror or error
                raise WriteError(f"{self.name} cannot be written to out folder {folder}: {reason}") from None
            raise
        return [folder / view for view in views]

    def _stage(self, stage):
        """Write every view into the stage folder under its final name, and return the names."""
        new = stage / "new"
        new.mkdir()
        views = []
        if self.layout is not None:
            views.append(self.name + ".gds")
            self.layout.write(str(new / views[-1]))
        for suffix, text in ((".spice", self.spice), (".pins.json", self.pins_json()), (".sym", self.symbol),
                             *self.extra.items()):
            views.append(self.name + suffix)
            (new / views[-1]).write_text(text)
        return views


def _make_folders(folder):
    """Create folder and its missing parents one at a time, and return those this call created, outermost first."""
    missing = []
    path = folder
    while not os.path.lexists(path) and path.parent != path:
        missing.append(path)
        path = path.parent
    created = []
    try:
        for path in reversed(missing):
            try:
                path.mkdir()
            except FileExistsError:
                if not path.is_dir():
                    raise
                continue        # made by someone else meanwhile, so not ours to remove
            created.append(path)
        if not folder.is_dir():
            raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(folder))
    except OSError as error:
        _remove_folders(created)
        raise WriteError(f"out folder {folder} cannot be created: {error.strerror or error}") from None
    return created


def _remove_folders(created):
    for path in reversed(created):
        try:
            path.rmdir()
        except OSError:
            pass                # not empty: something else wrote there, and that is kept


def _check_case(name, folder, suffixes):
    """Refuse a name that differs only in case from a cell with views in the folder."""
    folded = name.casefold()
    for entry in sorted(os.listdir(folder)):
        for suffix in suffixes:
            if entry.endswith(suffix):
                other = entry[: -len(suffix)]
                if other != name and other.casefold() == folded:
                    raise ParamError(f"name {name} differs only in case from cell {other} in out folder {folder} "
                                     f"({entry}): names must differ in more than case, as SPICE, netgen and "
                                     f"case-insensitive file systems fold case")


def _swap(folder, stage, views):
    """Move the staged views into the folder; on any failure put the old ones back and leave no new one."""
    new, old = stage / "new", stage / "old"
    old.mkdir()
    kept, placed = [], []
    try:
        for view in views:
            if os.path.lexists(folder / view):
                _keep(folder / view, old / view)
                kept.append(view)
        for view in views:
            os.replace(new / view, folder / view)
            placed.append(view)
    except BaseException as error:
        for view in placed:
            if view not in kept:
                try:
                    (folder / view).unlink(missing_ok=True)
                except OSError:
                    pass
        stranded = []
        for view in kept:
            try:
                os.replace(old / view, folder / view)
            except OSError:
                stranded.append(view)
        if stranded:
            raise _Stranded(getattr(error, "strerror", None) or error, stranded) from error
        raise


class _Stranded(Exception):
    """Old views that a failed swap could not put back, and so left in the stage folder."""

    def __init__(self, reason, views):
        super().__init__(reason, views)
        self.reason, self.views = reason, views


def _keep(path, aside):
    """A copy of path under aside that the swap can put back; a hard link, so that path itself stays in place."""
    if path.is_dir() and not path.is_symlink():
        raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))
    try:
        os.link(path, aside, follow_symlinks=False)
    except OSError:
        os.replace(path, aside)     # a file system without hard links: move it aside, to be put back on failure


def size_tag(value_um):
    """5 -> '5', 0.15 -> '0p15', as in cell names."""
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")
