import errno
import importlib
import os
from pathlib import Path
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import checkout_environment
import pherail
from pherail import cell as cell_module
from pherail.cell import CELL_NAME_MAX, ParamError, WriteError, check_name
from pherail.cli import main

array_module = importlib.import_module("pherail.primitives.array")

SUFFIXES = (".gds", ".spice", ".pins.json", ".sym")

# Names fixed by the locked specification, which the limit must let through.
LOCKED_NAMES = ("pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2", "array_pfet_01v8_hvt_f40_w13p48_l0p15")


def small(name=None, w=1.0):
    return pherail.array("sky130", "nfet_01v8", 2, w, 0.15, name=name)


def cli(folder, name=None, w="1"):
    argv = ["prim", "array", "--kit", "sky130", "--dev", "nfet_01v8", "--fingers", "2", "--w", w, "--l", "0.15",
            "--out", str(folder)]
    return main(argv + (["--name", name] if name else []))


def names(message, word):
    return re.search(rf"(?<![\w.]){re.escape(word)}(?!\w|\.\d)", message) is not None


def one_line(message, *words):
    assert "\n" not in message.rstrip("\n"), message
    for word in words:
        assert names(message, word), f"{word} not named: {message}"


def snapshot(folder):
    """Every entry of the folder, hidden ones included, with the bytes of each file."""
    return {path.name: path.read_bytes() if path.is_file() else None for path in sorted(folder.iterdir())}


def run_cli(folder, name):
    """The command line of this checkout, whichever pherail is installed."""
    environment = checkout_environment()
    return subprocess.run([sys.executable, "-m", "pherail.cli", "prim", "array", "--kit", "sky130", "--dev", "nfet_01v8",
                           "--fingers", "2", "--w", "1", "--l", "0.15", "--name", name, "--out", str(folder)],
                          capture_output=True, text=True, timeout=60, env=environment, cwd=folder.parent)


def long_name(length):
    return "n" + "x" * (length - 2) + "z"


# CELL NAMES THAT DIFFER ONLY IN CASE

CASES = {"lower_then_upper": ("mirror_load", "Mirror_Load"), "upper_then_lower": ("MIRROR_LOAD", "mirror_load")}


@pytest.mark.parametrize("first, second", CASES.values(), ids=CASES.keys())
def test_cli_refuses_name_differing_only_in_case(tmp_path, capsys, first, second):
    out = tmp_path / "out"
    assert cli(out, first) == 0
    before = snapshot(out)
    capsys.readouterr()

    status = cli(out, second, w="2")

    assert status == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1, error
    one_line(error, "name", second, first)
    assert snapshot(out) == before


@pytest.mark.parametrize("first, second", CASES.values(), ids=CASES.keys())
def test_library_refuses_name_differing_only_in_case(tmp_path, first, second):
    small(first).write(tmp_path)
    before = snapshot(tmp_path)

    with pytest.raises(ParamError) as caught:
        small(second, w=2.0).write(tmp_path)

    one_line(str(caught.value), "name", second, first)
    assert snapshot(tmp_path) == before


def test_case_clash_with_a_magic_view(tmp_path):
    (tmp_path / "Mirror_Load.mag").write_text("magic\n")
    with pytest.raises(ParamError) as caught:
        small("mirror_load").write(tmp_path)
    one_line(str(caught.value), "name", "mirror_load", "Mirror_Load")
    assert [path.name for path in tmp_path.iterdir()] == ["Mirror_Load.mag"]


def test_same_name_is_no_clash(tmp_path):
    small("mirror_load").write(tmp_path)
    small("mirror_load", w=2.0).write(tmp_path)
    assert "w=2 " in (tmp_path / "mirror_load.spice").read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted("mirror_load" + s for s in SUFFIXES)


def test_other_files_differing_in_case_are_no_clash(tmp_path):
    (tmp_path / "MIRROR_LOAD.log").write_text("a log\n")
    small("mirror_load").write(tmp_path)
    assert (tmp_path / "mirror_load.gds").is_file()


# NAME LENGTH

def test_locked_names_fit():
    for name in LOCKED_NAMES:
        assert check_name(name) == name


def test_limit_is_the_flows():
    # signoff's NAME.schematic.spice in a 255-byte file name; netgen (254), Magic (NAME.spice, 249) and
    # xschem (NAME.sym, 251) allow more.
    assert CELL_NAME_MAX == 239


def test_cli_writes_name_at_limit(tmp_path):
    out = tmp_path / "out"
    name = long_name(CELL_NAME_MAX)

    result = run_cli(out, name)

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(name + suffix for suffix in SUFFIXES)
    layout = db.Layout()
    layout.read(str(out / (name + ".gds")))
    assert [top.name for top in layout.top_cells()] == [name]
    assert f"\n.subckt {name} D G S B\n" in (out / (name + ".spice")).read_text()


def test_cli_refuses_name_past_limit(tmp_path):
    out = tmp_path / "out"
    name = long_name(CELL_NAME_MAX + 1)

    result = run_cli(out, name)

    assert result.returncode == 2, result.stderr
    assert len(result.stderr.splitlines()) == 1, result.stderr
    one_line(result.stderr, "name", name, str(CELL_NAME_MAX))
    assert list(tmp_path.iterdir()) == []


def test_library_refuses_name_past_limit():
    name = long_name(CELL_NAME_MAX + 1)
    with pytest.raises(ParamError) as caught:
        small(name)
    one_line(str(caught.value), "name", name, str(CELL_NAME_MAX))


def test_default_name_past_limit(tmp_path, capsys, monkeypatch):
    # No array's default name reaches the limit today, so a longer one stands in for a later primitive's.
    name = long_name(CELL_NAME_MAX + 1)
    monkeypatch.setattr(array_module, "array_name", lambda *args: name)
    out = tmp_path / "out"

    with pytest.raises(ParamError):
        small()
    status = cli(out)

    assert status == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1, error
    one_line(error, "name", name, str(CELL_NAME_MAX))
    assert list(tmp_path.iterdir()) == []


def test_default_name_at_limit(tmp_path, monkeypatch):
    name = long_name(CELL_NAME_MAX)
    monkeypatch.setattr(array_module, "array_name", lambda *args: name)
    assert [path.name for path in small().write(tmp_path)] == [name + suffix for suffix in SUFFIXES]


def test_cell_refuses_name_renamed_past_limit(tmp_path):
    cell = small()
    cell.name = long_name(CELL_NAME_MAX + 1)
    with pytest.raises(ParamError):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


# FOLDERS MADE BY A FAILED WRITE

def test_failed_deep_folder_leaves_no_parents(tmp_path):
    folder = tmp_path / "out" / "a" / "b" / ("c" * 300)

    with pytest.raises(WriteError) as caught:
        small().write(folder)

    one_line(str(caught.value), str(folder))
    assert str(caught.value).endswith(os.strerror(errno.ENAMETOOLONG))
    assert list(tmp_path.iterdir()) == []


def test_failed_deep_folder_keeps_parents_that_were_there(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "old.txt").write_text("kept\n")

    with pytest.raises(WriteError):
        small().write(tmp_path / "out" / "a" / "b" / ("c" * 300))

    assert [path.name for path in (tmp_path / "out").iterdir()] == ["old.txt"]


def test_cli_failed_deep_folder(tmp_path, capsys):
    folder = tmp_path / "out" / "a" / ("c" * 300)
    assert cli(folder) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


def test_refused_mkdir_removes_the_parents_made_before_it(tmp_path, monkeypatch):
    real = Path.mkdir

    def mkdir(self, *args, **kwargs):
        if self.name == "c":
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(self))
        return real(self, *args, **kwargs)

    monkeypatch.setattr(Path, "mkdir", mkdir)
    with pytest.raises(WriteError) as caught:
        small().write(tmp_path / "out" / "a" / "b" / "c")

    assert str(caught.value).endswith(os.strerror(errno.EACCES))
    assert list(tmp_path.iterdir()) == []


def test_failed_write_removes_the_folders_it_made(tmp_path, monkeypatch):
    def refuse(*args):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(cell_module.os, "replace", refuse)
    with pytest.raises(WriteError) as caught:
        small().write(tmp_path / "out" / "a")

    assert str(caught.value).endswith(os.strerror(errno.ENOSPC))
    assert list(tmp_path.iterdir()) == []


def test_write_into_existing_file_path_is_refused(tmp_path):
    (tmp_path / "out").write_text("")
    with pytest.raises(WriteError) as caught:
        small().write(tmp_path / "out")
    one_line(str(caught.value), str(tmp_path / "out"))
    assert [path.name for path in tmp_path.iterdir()] == ["out"]


# THE SWAP OF STAGED FILES

def fail_second_replace(monkeypatch):
    real, calls = os.replace, []

    def replace(source, target, **kwargs):
        calls.append((source, target))
        if len(calls) == 2:
            raise OSError(errno.EIO, os.strerror(errno.EIO))
        return real(source, target, **kwargs)

    monkeypatch.setattr(cell_module.os, "replace", replace)
    return calls


def no_hard_links(monkeypatch):
    def link(*args, **kwargs):
        raise PermissionError(errno.EPERM, os.strerror(errno.EPERM))

    monkeypatch.setattr(cell_module.os, "link", link)


@pytest.mark.parametrize("links", [True, False], ids=["hard_links", "no_hard_links"])
def test_failed_swap_keeps_old_views(tmp_path, monkeypatch, links):
    small("keep").write(tmp_path)
    before = snapshot(tmp_path)
    if not links:
        no_hard_links(monkeypatch)
    calls = fail_second_replace(monkeypatch)

    with pytest.raises(WriteError) as caught:
        small("keep", w=2.0).write(tmp_path)

    assert len(calls) >= 2
    one_line(str(caught.value), "keep", str(tmp_path))
    assert snapshot(tmp_path) == before     # no new view, and no staged or kept-aside file, hidden or not


def test_failed_swap_on_first_write_leaves_folder_empty(tmp_path, monkeypatch):
    fail_second_replace(monkeypatch)
    with pytest.raises(WriteError):
        small("keep").write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_failed_swap_keeps_other_files(tmp_path, monkeypatch):
    small("keep").write(tmp_path)
    (tmp_path / "notes.txt").write_text("mine\n")
    (tmp_path / "keep.gds").unlink()       # a view missing before the write is missing after a failed one
    before = snapshot(tmp_path)
    fail_second_replace(monkeypatch)

    with pytest.raises(WriteError):
        small("keep", w=2.0).write(tmp_path)

    assert snapshot(tmp_path) == before


def test_failed_swap_that_cannot_put_back_names_where_the_old_views_are(tmp_path, monkeypatch):
    small("keep").write(tmp_path)
    before = snapshot(tmp_path)
    no_hard_links(monkeypatch)
    real, calls = os.replace, []

    def replace(source, target, **kwargs):
        calls.append(target)
        if len(calls) > len(SUFFIXES) + 1:       # every old view moved aside and one new view placed, then no more
            raise OSError(errno.EIO, os.strerror(errno.EIO))
        return real(source, target, **kwargs)

    monkeypatch.setattr(cell_module.os, "replace", replace)
    with pytest.raises(WriteError) as caught:
        small("keep", w=2.0).write(tmp_path)

    message = str(caught.value)
    one_line(message, "keep")
    aside = Path(re.search(r"they are in (\S+)$", message).group(1))
    kept = {path.name: path.read_bytes() for path in aside.iterdir()}
    assert kept == before
    assert sorted(path.name for path in tmp_path.iterdir() if not path.name.startswith(".")) == ["keep.gds"]


def test_write_leaves_no_stage(tmp_path):
    small("keep").write(tmp_path)
    paths = small("keep", w=2.0).write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(path.name for path in paths)


def test_view_that_is_a_folder_is_refused(tmp_path):
    (tmp_path / "keep.spice").mkdir()
    with pytest.raises(WriteError) as caught:
        small("keep").write(tmp_path)
    assert str(caught.value).endswith(os.strerror(errno.EISDIR))
    assert [path.name for path in tmp_path.iterdir()] == ["keep.spice"]
    assert (tmp_path / "keep.spice").is_dir()
