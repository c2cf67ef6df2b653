"""The SKY130 testbench decks that make netlists from xschem."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = "build/sky130/bench"

# cell and the nets on its ports, in the port order of the cell's netlist
CELLS = {
    "startup": ("bias", ["vdd", "0", "nbias", "ibias_out"]),
    "supply": ("opamp", ["inp", "out", "out", "vdd", "0", "ibias_out"]),
}


@pytest.fixture(scope="module")
def decks():
    targets = [f"{FOLDER}/{name}.spice" for name in CELLS]
    done = subprocess.run(["make", "-s", *targets], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: (ROOT / target).read_text() for name, target in zip(CELLS, targets)}


def cards(text):
    """The deck's lines with continuations joined, less comments."""
    return [line for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("name", CELLS)
def test_deck_exists(decks, name):
    assert (ROOT / FOLDER / f"{name}.spice").is_file()
    assert cards(decks[name])


@pytest.mark.parametrize("name", CELLS)
def test_one_instance_in_port_order(decks, name):
    cell, nets = CELLS[name]
    instances = [line.split() for line in cards(decks[name]) if line.split()[-1].lower() == cell]
    assert len(instances) == 1, instances
    assert instances[0][0].lower().startswith("x")
    assert instances[0][1:-1] == nets


@pytest.mark.parametrize("name", CELLS)
def test_no_models_or_cells(decks, name):
    for line in cards(decks[name]):
        assert not re.match(r"(?i)\.(lib|inc\w*|subckt|model)\b", line), line


def test_startup_both_ramps(decks):
    deck = decks["startup"]
    assert re.search(r"(?m)^vdd vdd 0 pwl\(0 0 \{ramp\} \{vdd\}\)$", deck)
    assert re.search(r"(?m)^\.param ramp = 1u$", deck)
    assert re.search(r"(?m)^alterparam ramp = 1m$", deck)


def test_startup_fixed_largest_step(decks):
    deck = decks["startup"]
    runs = re.findall(r"(?m)^tran +(\S+) +(\S+) +(\S+) +(\S+) +uic$", deck)
    assert [stop for _, stop, _, _ in runs] == ["21u", "1.02m"]
    assert {largest for *_, largest in runs} == {"$&step"}
    assert len(re.findall(r"(?m)^\.param step = \S+$", deck)) == 1
    assert re.search(r"(?m)^\.csparam .*\bstep = \{step\}", deck)


def test_supply_load(decks):
    assert re.search(r"(?im)^c\w* out 0 10p\b", decks["supply"])


def test_startup_probes_only_nets_of_the_block(decks):
    # ngspice makes a new floating node of a probe on a net the block lacks, which would read as a dead loop
    probed = set(re.findall(r"\bxdut\.(\w+)", decks["startup"]))
    text = (ROOT / "netlist/sky130/bias.spice").read_text().replace("\n+", " ")
    nets = {node for line in text.splitlines() if re.match(r"(?i)x", line) for node in line.split()[1:-1]
            if "=" not in node}
    assert probed == {"vpp", "vpc"}
    assert probed <= nets


def test_startup_integrates_by_gear(decks):
    assert re.search(r"(?m)^option method=gear$", decks["startup"])
