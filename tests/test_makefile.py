# The Makefile's one set-up path: .venv made from requirements.txt before any target that runs Python

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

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
    # a make above pytest (make test PYTHON=...) passes its variables down in MAKEFLAGS, so they are dropped
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", *words], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=environment)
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
