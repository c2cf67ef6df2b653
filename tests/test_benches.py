"""The testbench decks of both kits that make netlists from xschem."""

import re

import pytest

from conftest import ROOT
from sizing.netlist import number

KITS = ("sky130", "sg13g2")
BENCHES = ("startup", "supply")

# cell and the nets on its ports, in the port order of the cell's netlist
PORTS = {
    "startup": {"sky130": ["vdd", "0", "nbias", "ibias_out"],
                "sg13g2": ["vdd", "0", "nbias", "ibias_out", "vbnc", "vbpc"]},
    "supply": {kit: ["inp", "out", "out", "vdd", "0", "ibias_out"] for kit in KITS},
}
CELLS = {"startup": "bias", "supply": "opamp"}
RUNS = {"fast": "21u", "slow": "1.02m", "fast_low": "21u", "slow_low": "1.02m"}
READINGS = {"sky130": ["nbias", "spare", "ptat", "ctat"],
            "sg13g2": ["nbias", "spare", "ptat", "ctat", "vbnc", "vbpc"]}

# replica in the startup bench, the netlist and instance it copies, and whether it copies one finger of it
REPLICAS = [
    ("sky130", "xmload", "opamp_core", "xmb", False),
    ("sky130", "xmcopy", "opamp_core", "xmb", True),
    ("sky130", "xmptat", "bias", "xmp1", False),
    ("sky130", "xmctat", "bias", "xmp1", False),
    ("sg13g2", "xmload", "opamp_core", "xmb", False),
    ("sg13g2", "xmcopy", "opamp_core", "xmb", True),
    ("sg13g2", "xmptat", "bias", "xmp1", False),
    ("sg13g2", "xmctat", "bias", "xmp1", False),
    ("sg13g2", "xmvbnc", "bias", "xgn", False),
    ("sg13g2", "xrvbnc", "bias", "xgr", False),
    ("sg13g2", "xmvbpc", "bias", "xgpd", False),
]


@pytest.fixture(scope="module")
def decks(built):
    targets = {(kit, name): f"build/{kit}/bench/{name}.spice" for kit in KITS for name in BENCHES}
    folder = built(*targets.values())
    return {key: (folder / target).read_text() for key, target in targets.items()}


def cards(text):
    """The deck's lines with continuations joined, less comments."""
    return [line for line in text.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]


def devices(text):
    """{instance: (model, {parameter: value})} of the X lines of a deck or a netlist, names in lower case."""
    found = {}
    for line in cards(text):
        if not re.match(r"(?i)x", line):
            continue
        parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line.lower()))
        words = re.sub(r"\w+=('[^']*'|\S+)", "", line.lower()).split()
        found[words[0]] = (words[-1], parameters)
    return found


def size(model, parameters, deck="", finger=False):
    """(model, w, l, fingers) of a device, with {NAME} read from the deck's .param lines."""
    def value(key):
        text = parameters[key]
        name = re.fullmatch(r"\{(\w+)\}", text)
        if name:
            text = re.search(rf"(?m)^\.param {name[1]} = (\S+)$", deck)[1]
        return number(text)

    fingers = int(value("ng") if "ng" in parameters else value("nf") if "nf" in parameters else 1)
    width = value("w")
    if finger:
        width, fingers = width / fingers, 1
    return model, round(width, 12), round(value("l"), 12), fingers


def copied(kit, netlist, instance, finger, text=None):
    """Size of INSTANCE in the kit's NETLIST, or of every unit INSTANCE_k, which must all match."""
    text = text or (ROOT / "netlist" / kit / f"{netlist}.spice").read_text()
    found = devices(text)
    units = [item for name, item in found.items() if name == instance or re.fullmatch(rf"{instance}_\d+", name)]
    sizes = {size(*item, finger=finger) for item in units}
    assert len(sizes) == 1, (instance, sizes)
    return sizes.pop()


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", BENCHES)
def test_one_instance_in_port_order(decks, kit, name):
    lines = cards(decks[kit, name])
    instances = [line.split() for line in lines if line.split()[-1].lower() == CELLS[name]]
    assert len(instances) == 1, instances
    assert instances[0][0].lower().startswith("x")
    assert instances[0][1:-1] == PORTS[name][kit]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("name", BENCHES)
def test_no_models_or_cells(decks, kit, name):
    for line in cards(decks[kit, name]):
        assert not re.match(r"(?i)\.(lib|inc\w*|subckt|model)\b", line), line


@pytest.mark.parametrize("kit", KITS)
def test_startup_ramps_at_both_supplies(decks, kit):
    deck = decks[kit, "startup"]
    assert re.search(r"(?m)^vdd vdd 0 pwl\(0 0 \{ramp\} \{level\*vdd\}\)$", deck)
    assert re.search(r"(?m)^\.param ramp = 1u$", deck)
    assert re.search(r"(?m)^\.param level = 1$", deck)
    assert re.findall(r"(?m)^alterparam (.+)$", deck) == ["ramp = 1m", "ramp = 1u", "level = 0.9", "ramp = 1m"]
    assert len(re.findall(r"(?m)^reset$", deck)) == 3


@pytest.mark.parametrize("kit", KITS)
def test_startup_fixed_largest_step(decks, kit):
    deck = decks[kit, "startup"]
    runs = re.findall(r"(?m)^tran +(\S+) +(\S+) +(\S+) +(\S+) +uic$", deck)
    assert [stop for _, stop, _, _ in runs] == list(RUNS.values())
    assert {first for first, *_ in runs} == {largest for *_, largest in runs} == {"$&step"}
    assert re.findall(r"(?m)^\.param step = (\S+)$", deck) == ["20n"]
    assert re.search(r"(?m)^\.csparam .*\bstep = \{step\}", deck)


@pytest.mark.parametrize("kit", KITS)
def test_startup_reads_every_output_in_every_run(decks, kit):
    deck = decks[kit, "startup"]
    readings = READINGS[kit]
    assert sorted(re.findall(r"(?m)^\.param (\w+)_floor = \S+$", deck)) == sorted(readings)
    for run, stop in RUNS.items():
        for reading in readings:
            assert re.search(rf"(?m)^meas tran {reading}_{run} find i\(v{reading}\) at={stop}$", deck)
            assert re.search(rf"(?m)^print .*\b{reading}_{run}_ua\b", deck)
        floors = re.search(rf"(?m)^let {run}_ok = (.+)$", deck)[1].split(" and ")
        assert floors == [f"{reading}_{run} ge {reading}_floor" for reading in readings]
    assert re.search(r"(?m)^let started = \$fast_ok and \$slow_ok and \$fast_low_ok and slow_low_ok$", deck)


@pytest.mark.parametrize("kit", KITS)
def test_startup_integrates_by_gear(decks, kit):
    # an option given in the control section holds only until the first reset
    assert re.findall(r"(?m)^\.?option.*$", decks[kit, "startup"]) == [".option method=gear"]


@pytest.mark.parametrize("kit", KITS)
def test_supply_load(decks, kit):
    assert re.search(r"(?im)^c\w* out 0 10p\b", decks[kit, "supply"])


@pytest.mark.parametrize("kit", KITS)
def test_startup_probes_only_nets_of_the_block(decks, kit):
    # ngspice makes a new floating node of a probe on a net the block lacks, which would read as a dead loop
    probed = set(re.findall(r"\bxdut\.(\w+)", decks[kit, "startup"]))
    text = (ROOT / "netlist" / kit / "bias.spice").read_text().replace("\n+", " ")
    nets = {node for line in text.splitlines() if re.match(r"(?i)x", line) for node in line.split()[1:-1]
            if "=" not in node}
    assert probed == {"vpp", "vpc"}
    assert probed <= nets


@pytest.mark.parametrize("kit, replica, netlist, instance, finger", REPLICAS)
def test_startup_replica_sizes(decks, kit, replica, netlist, instance, finger):
    deck = decks[kit, "startup"]
    assert size(*devices(deck)[replica], deck) == copied(kit, netlist, instance, finger)


@pytest.mark.parametrize("kit, replica, netlist, instance, finger", REPLICAS)
def test_startup_replica_sizes_see_a_resize(decks, kit, replica, netlist, instance, finger):
    deck = decks[kit, "startup"]
    text = (ROOT / "netlist" / kit / f"{netlist}.spice").read_text()
    longer = re.sub(rf"(?im)^({instance}(_\d+)? .* l=)", r"\g<1>1", text)
    assert longer != text
    assert size(*devices(deck)[replica], deck) != copied(kit, netlist, instance, finger, longer)
