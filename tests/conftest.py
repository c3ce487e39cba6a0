import contextlib
import copy
import os
from pathlib import Path
import subprocess

import pytest

ROOT = Path(__file__).resolve().parent.parent


def checkout_environment():
    """Environment for a pherail command that runs this checkout's code, wherever the package was installed from."""
    paths = [str(ROOT), os.environ.get("PYTHONPATH", "")]
    return dict(os.environ, PYTHONPATH=os.pathsep.join(path for path in paths if path))

pytest_plugins = ["pytester"]


def read_misses(path):
    """Test names listed as miss:NAME rows; a row with no name or no reason is an error."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith("miss:"):
            continue
        name = words[0][len("miss:"):]
        if not name or "*" in name or len(words) < 2:
            raise pytest.UsageError(f"{path}:{number}: a miss row needs a test name and a reason")
        misses[name] = words[1].strip()
    return misses


def pytest_collection_modifyitems(config, items):
    pending = Path(os.environ.get("PHERAIL_PENDING", ROOT / "signoff" / "pending"))
    if not pending.is_file():
        raise pytest.UsageError(f"no pending list at {pending}")
    misses = read_misses(pending)
    for item in items:
        name = getattr(item, "originalname", None) or item.name
        for key in (item.name, name):
            if key in misses:
                item.add_marker(pytest.mark.xfail(strict=True, reason=f"miss: {misses[key]}"))
                break


# SHARED HAND MODEL
# Designing the rail pair is the slowest step of the suite, so each request is designed once per session.

@pytest.fixture(scope="session")
def rail_model():
    from pherail.rail.model import Model

    class DesignOnce(Model):
        def __init__(self, kit="sky130", data=None):
            super().__init__(kit, data)
            self.designs = {}

        # Every caller gets its own copy, so a test that edits a design can't reach another test.
        # The choices stay shared, as in a design made afresh, and are part of the key in case a test patches them.
        def design(self, vdd=1.8, offset=0.150, trim=3):
            key = (vdd, offset, trim, repr(self.choices))
            if key not in self.designs:
                self.designs[key] = super().design(vdd, offset, trim)
            kept = self.designs[key]
            return copy.deepcopy(kept, {id(kept.choices): kept.choices})

    return DesignOnce("sky130")


@contextlib.contextmanager
def designing_once(model):
    """Hand `model` to every Model("sky130") made inside, such as those of pherail.rail and the model's main."""
    from pherail.rail import model as module

    built = module.Model

    def build(kit="sky130", data=None, choices=None):
        return model if kit == "sky130" and data is None and choices is None else built(kit, data, choices)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(module, "Model", build)
        yield


@pytest.fixture
def design_once(rail_model):
    with designing_once(rail_model):
        yield


# SIGNOFF SIMULATION AT TT
# Two tests compare against the header array's bench figure at tt, which takes one run.

@pytest.fixture(scope="session")
def array_sim_tt():
    result = subprocess.run(["signoff", "sim", "signoff/prims_sky130.toml", "array", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    return result.stdout, result.stderr
