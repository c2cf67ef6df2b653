# Runs the plain-Tcl layout library in tclsh, without Magic

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import pytest

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_SECONDS = 60

# the command runs at global level, so it may set variables of its own
DRIVER = r"""
lassign $argv root kitname command
foreach file {lib/kit.tcl lib/netlist.tcl lib/pattern.tcl} {
    source [file join $root layout $file]
}
set failed [catch {
    if {$kitname ne ""} {
        kit::load $kitname
    }
    eval $command
} message]
if {$failed} {
    puts "tcl-error: $message"
} else {
    puts "tcl-result: $message"
}
"""


class Outcome(NamedTuple):
    ok: bool
    text: str


@pytest.fixture(scope="session")
def tcl(tmp_path_factory):
    """Run one Tcl command after loading KIT (none if empty) and return its Outcome."""
    driver = tmp_path_factory.mktemp("tcl") / "driver.tcl"
    driver.write_text(DRIVER)

    def run(command, kit="sky130"):
        try:
            process = subprocess.run(
                ["tclsh", str(driver), str(ROOT), kit, command],
                capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            pytest.fail(f"tclsh ran past {TIMEOUT_SECONDS} s on: {command}")

        for line in reversed(process.stdout.splitlines()):
            for prefix, ok in (("tcl-result: ", True), ("tcl-error: ", False)):
                if line.startswith(prefix):
                    return Outcome(ok, line[len(prefix):])
        pytest.fail(f"tclsh gave no result line for: {command}\n"
                    f"stdout: {process.stdout}\nstderr: {process.stderr}")

    return run


# Under pytest-xdist (--dist loadgroup) the tests that share one of these costly module fixtures, at one parameter,
# go to one worker, so that no two workers run the same simulations.
SHARED_FIXTURES = ("core_figures", "block_figures")


def pytest_collection_modifyitems(items):
    for item in items:
        parameters = getattr(getattr(item, "callspec", None), "params", {})
        for name in SHARED_FIXTURES:
            if name in parameters:
                item.add_marker(pytest.mark.xdist_group(f"{name}_{parameters[name]}"))


def run_make(*words, folder=ROOT, timeout=60, python=sys.executable):
    """make in FOLDER, with PYTHON given unless PYTHON is None, as a CompletedProcess."""
    # a make above pytest (make test PYTHON=...) passes its variables down in MAKEFLAGS, so they are dropped
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "--no-print-directory", *words] + ([f"PYTHON={python}"] if python else [])
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)


def copy_tracked(folder):
    """FOLDER with a copy of every file that git tracks in the project, as it stands in the working tree."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    return folder


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A copy of the project's tracked files in this worker's own folder, with TARGETS made there by make.

    Each pytest worker gets its own copy, so that no two workers build into one build/ folder."""
    folder = None
    made = set()

    def make(*targets):
        nonlocal folder
        if folder is None:
            folder = copy_tracked(tmp_path_factory.mktemp("built"))
        wanted = [target for target in targets if target not in made]
        if wanted:
            done = run_make("-s", *wanted, folder=folder, timeout=900)
            assert done.returncode == 0, done.stdout + done.stderr
            made.update(wanted)
        return folder

    return make


def load_module(name, path):
    """The Python file PATH loaded as module NAME, for the checks and tools that are scripts and not packages."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def recorder(*primitives):
    """Tcl that stands in for Magic's box, paint, label and port, recording every painted box in magic::painted, and
    then loads the generator files PRIMITIVES of layout/prim."""
    return ("namespace eval magic { variable box {}; variable painted {} }\n"
            "proc magic::box args { set magic::box [lmap value $args { string map {um {}} $value }] }\n"
            "proc magic::paint {layer} { lappend magic::painted [list $layer {*}$magic::box] }\n"
            "proc magic::label args {}\n"
            "proc magic::port args {}\n"
            f"foreach name {{{' '.join(primitives)}}} {{ source [file join $root layout prim $name.tcl] }}\n")
