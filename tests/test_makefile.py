# The Makefile's one set-up path: .venv made from requirements.txt before any target that runs Python

import os
import re
import shutil
import subprocess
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


# the guard-ring stage runs before the cell sizes, and a failure sets the status without ending the recipe
def test_make_test_runs_the_guard_ring_stage_and_goes_on():
    done = run_make("-n", "test")
    assert done.returncode == 0, done.stderr
    steps = done.stdout
    start = steps.index('echo "== guard ring"')
    assert steps.index("checks/guard_ring.py", start) < steps.index('echo "== cell sizes"')
    assert re.search(r"checks/guard_ring\.py [^\n]*\|\| status=1;", steps)


# make alone, in a copy without build/ or .venv: every cell drawn by Magic and every bench netlisted by xschem

def listed(folder, variable):
    done = run_make("-s", "--eval", f"listed: ; @echo $({variable})", "listed", folder=folder, python=None)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


def test_make_alone_builds_every_cell_and_bench(copy):
    steps = planned(copy)
    assert VENV_STEP not in steps
    cells = [path for name in ("PAIRS", "MIRRORS", "ROWS", "MIMS") for path in listed(copy, name)]
    assert len(cells) == 2 * (5 + 3 + 3 + 2)
    for cell in cells:
        kit, name = cell.removesuffix(".gds").split("/")[1:]
        assert re.search(rf"(?m)^HOWLGEN_KIT={kit} HOWLGEN_CELL={name} .* magic -dnull ", steps), cell
    benches = sorted(copy.glob("bench/*/*.sch"))
    assert len(benches) >= 4
    for bench in benches:
        kit = bench.parent.name
        assert re.search(rf"(?m)^HOME=.* xschem .* -o build/{kit}/bench/ -N {bench.stem}\.spice {bench.relative_to(copy)}",
                         steps), bench


# make test's stages, with stand-ins for signoff and Python. pytest and the KLayout LVS each wait until the other has
# started, and a signoff run fails if the LVS or the other signoff run is still going when it starts.

STAND_IN = """#!/usr/bin/env bash
# stand-in for signoff or Python, named by its command line
case "$*" in
    *pytest*) name=pytest partner=lvs_klayout ;;
    *lvs_klayout.py*) name=lvs_klayout partner=pytest ;;
    *opamp_sky130*) name=signoff_sky130 ;;
    *opamp_sg13g2*) name=signoff_sg13g2 ;;
    *guard_ring.py*) name=guard_ring ;;
    *cell_size.py*) name=cell_sizes ;;
    *) echo "stand-in: unknown command $*"; exit 9 ;;
esac
touch "$MARKS/started_$name"
if [ -n "${partner:-}" ]; then
    for (( poll = 0; poll < 400; poll++ )); do
        [ -e "$MARKS/started_$partner" ] && break
        sleep 0.05
    done
    [ -e "$MARKS/started_$partner" ] || { echo "$name: $partner never ran beside it"; exit 8; }
fi
for other in lvs_klayout signoff_sky130 signoff_sg13g2; do
    if [[ $name == signoff_* && $other != "$name" && -e $MARKS/started_$other && ! -e $MARKS/ended_$other ]]; then
        echo "$name: $other is still running"; exit 7
    fi
done
echo "$name first line"
echo "$name last line"
touch "$MARKS/ended_$name"
exit $(cat "$MARKS/status_$name" 2> /dev/null || echo 0)
"""


@pytest.fixture
def stages(tmp_path):
    """A folder with the Makefile, the pending list and the stand-ins, and a function that runs make test there."""
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    (folder / "signoff" / "pending").write_text("pending list\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("signoff", "python"):
        (tools / name).write_text(STAND_IN)
        (tools / name).chmod(0o755)
    marks = tmp_path / "marks"
    marks.mkdir()

    def run(**statuses):
        for name, status in statuses.items():
            (marks / f"status_{name}").write_text(f"{status}\n")
        environment = {key: value for key, value in os.environ.items()
                       if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        environment.update(PATH=f"{tools}:{environment['PATH']}", MARKS=str(marks))
        return subprocess.run(["make", "--no-print-directory", "test", f"PYTHON={tools / 'python'}", "PAIRS=",
                               "MIRRORS=", "ROWS=", "MIMS=", "BENCHES="], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=120)

    return run


STAGES = [("== pytest", "pytest"), ("== make lvs-klayout", "lvs_klayout"),
          ("== signoff run signoff/opamp_sky130.toml", "signoff_sky130"),
          ("== signoff run signoff/opamp_sg13g2.toml", "signoff_sg13g2"),
          ("== guard ring", "guard_ring"), ("== cell sizes", "cell_sizes")]


def test_stages_print_whole_in_a_fixed_order(stages):
    done = stages()
    assert done.returncode == 0, done.stdout + done.stderr
    expected = []
    for title, name in STAGES:
        expected += [title, f"{name} first line", f"{name} last line"]
    assert done.stdout.splitlines() == expected + ["== signoff/pending", "pending list"]


@pytest.mark.parametrize("failed", [name for _, name in STAGES])
def test_any_stage_failing_fails_make_test_after_every_stage(stages, failed):
    done = stages(**{failed: 3})
    assert done.returncode != 0
    assert [line for line in done.stdout.splitlines() if line.endswith(" last line")] == [
        f"{name} last line" for _, name in STAGES]
    assert done.stdout.splitlines()[-1] == "pending list"
