# The Makefile's one set-up path: .venv made from requirements.txt before any target that runs Python

import os
import re
import shutil
import time

import pytest

from conftest import ROOT, run_make

VENV_STEP = "python3 -m venv .venv"
INSTALL_STEP = ".venv/bin/pip install"
TARGETS = ["test", "sizing", "attempts", "bias-study"]


@pytest.fixture
def copy(tmp_path):
    """The project's files in a fresh folder, with no .venv and nothing built."""
    target = tmp_path / "howlgen"
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(".venv", "build", ".git", "__pycache__",
                                                                   ".pytest_cache"))
    return target


def planned(folder, *words):
    done = run_make("-n", *words, folder=folder, python=None)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def mark_installed(folder, age_s):
    mark = folder / ".venv" / "installed"
    mark.parent.mkdir(exist_ok=True)
    mark.touch()
    stamp = time.time() - age_s
    os.utime(mark, (stamp, stamp))


@pytest.mark.parametrize("target", TARGETS)
def test_a_copy_without_venv_makes_it_first(copy, target):
    steps = planned(copy, target)
    assert VENV_STEP in steps and INSTALL_STEP in steps
    assert steps.index(INSTALL_STEP) < steps.index(".venv/bin/python")


def test_an_installed_venv_is_not_made_again(copy):
    mark_installed(copy, age_s=0)
    os.utime(copy / "requirements.txt", (time.time() - 60, time.time() - 60))
    assert VENV_STEP not in planned(copy, "test")


def test_requirements_newer_than_the_install_make_it_again(copy):
    mark_installed(copy, age_s=60)
    os.utime(copy / "requirements.txt", None)
    assert VENV_STEP in planned(copy, "test")


def test_a_python_given_on_the_command_line_skips_the_venv(copy):
    steps = planned(copy, "test", "PYTHON=python3")
    assert VENV_STEP not in steps
    assert "python3 -m pytest" in steps


def test_ci_entry_sets_up_through_make_alone():
    text = (ROOT / ".ci" / "run").read_text()
    assert "make test" in text
    assert "pip install" not in text and "venv .venv" not in text


# the stages of make test that run a command of their own: each runs before the cell sizes, and a failure sets the
# status without ending the recipe
@pytest.mark.parametrize("stage, command", [("== make lvs-klayout", "tools/lvs_klayout.py"),
                                            ("== guard ring", "checks/guard_ring.py")])
def test_make_test_runs_the_stage_and_goes_on(stage, command):
    done = run_make("-n", "test")
    assert done.returncode == 0, done.stderr
    steps = done.stdout
    start = steps.index(f'echo "{stage}"')
    assert steps.index(command, start) < steps.index('echo "== cell sizes"')
    assert re.search(re.escape(command) + r" [^\n]*\|\| status=1;", steps)
