import ast
import os
from pathlib import Path
import sys

import pytest

from conftest import ROOT, read_misses

PLUGIN = (Path(__file__).parent / "conftest.py").read_text()

CASES = """
def test_listed_and_failing():
    assert 1 == 2

def test_listed_and_passing():
    assert 1 == 1

def test_unlisted_and_failing():
    assert 1 == 2

def test_unlisted_and_passing():
    assert 1 == 1
"""


@pytest.fixture
def project(pytester, monkeypatch):
    pytester.makeconftest(PLUGIN)
    pytester.makepyfile(test_cases=CASES)
    pending = pytester.path / "pending"
    monkeypatch.setenv("PHERAIL_PENDING", str(pending))
    return pending


# MECHANISM

def test_listed_failure_is_expected(project, pytester):
    project.write_text("miss:test_listed_and_failing  stays in until fixed\n")
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider", "-k", "listed_and_failing and not unlisted")
    result.assert_outcomes(xfailed=1)
    assert result.ret == 0


def test_listed_pass_fails_the_run(project, pytester):
    project.write_text("miss:test_listed_and_passing  was fixed but not unlisted\n")
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider", "-k", "listed_and_passing and not unlisted")
    result.assert_outcomes(failed=1)


def test_unlisted_failure_fails_the_run(project, pytester):
    project.write_text("miss:test_listed_and_failing  only this one\n")
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider")
    result.assert_outcomes(xfailed=1, failed=1, passed=2)


def test_missing_list_fails(project, pytester):
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider")
    assert result.ret != 0
    assert "no pending list" in result.stderr.str()


@pytest.mark.parametrize("row", ["miss:  no name", "miss:test_listed_and_failing", "miss:test_*  a pattern"])
def test_garbled_row_fails(project, pytester, row):
    project.write_text(row + "\n")
    result = pytester.runpytest_subprocess("-p", "no:cacheprovider")
    assert result.ret != 0
    assert "miss row needs" in result.stderr.str()


# PROJECT LIST

def test_every_listed_miss_names_a_test():
    names = set()
    for path in Path(__file__).parent.glob("test_*.py"):
        tree = ast.parse(path.read_text())
        names |= {node.name for node in ast.walk(tree) if isinstance(node, ast.FunctionDef)}
    misses = read_misses(ROOT / "signoff" / "pending")
    stale = [name for name in misses if name.split("[")[0] not in names]
    assert not stale, f"miss rows that name no test: {stale}"
