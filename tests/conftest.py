import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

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
