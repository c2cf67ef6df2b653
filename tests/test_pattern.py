# Finger patterns and diffusion regions

import pytest

FINGER_COUNTS = [2, 4, 6, 8]

# NMOS pair with a shared source, each device's terminals given in both orders
PAIR_TERMINALS = [
    "A {da s} B {db s}",
    "A {s da} B {db s}",
    "A {da s} B {s db}",
    "A {s da} B {s db}",
]
PAIR_NETS = {"A": {"da", "s"}, "B": {"db", "s"}}
CC_ROWS = ["DABD", "DBAD", "DABBAD", "DBAABD", "DABBAABD", "DBAABBAD", "DABBAABBAD", "DBAABBAABD"]


def cc_rows(tcl, fingers):
    outcome = tcl(f"pattern::cc_rows {fingers}")
    assert outcome.ok, outcome.text
    top, bottom = outcome.text.split()
    return top, bottom


def regions(tcl, row, terminals, rail="vss"):
    outcome = tcl(f"lassign [pattern::regions {row} {{{terminals}}} {rail}] drawn nets\n"
                  "list $drawn {*}$nets")
    assert outcome.ok, outcome.text
    drawn, *nets = outcome.text.split()
    return drawn, nets


# common-centroid rows

def test_cc_rows_for_four_fingers(tcl):
    assert cc_rows(tcl, 4) == ("DABBAD", "DBAABD")


@pytest.mark.parametrize("fingers", FINGER_COUNTS)
def test_cc_rows_start_and_end_with_a_dummy(tcl, fingers):
    for row in cc_rows(tcl, fingers):
        assert row[0] == "D" and row[-1] == "D"
        assert "D" not in row[1:-1]


@pytest.mark.parametrize("fingers", [4, 8])
def test_cc_rows_read_the_same_reversed(tcl, fingers):
    for row in cc_rows(tcl, fingers):
        assert row == row[::-1]


# A row holding an odd number of fingers of each device cannot read the same reversed;
# there the two rows are each other reversed, which keeps the pair symmetric about its centre.
@pytest.mark.parametrize("fingers", [2, 6])
def test_cc_rows_mirror_each_other_when_a_row_holds_odd_fingers(tcl, fingers):
    top, bottom = cc_rows(tcl, fingers)
    assert bottom == top[::-1]


@pytest.mark.parametrize("fingers", FINGER_COUNTS)
def test_cc_rows_give_each_device_its_fingers(tcl, fingers):
    top, bottom = cc_rows(tcl, fingers)
    assert (top + bottom).count("A") == fingers
    assert (top + bottom).count("B") == fingers
    assert set(top + bottom) == {"A", "B", "D"}


@pytest.mark.parametrize("fingers", FINGER_COUNTS)
def test_cc_rows_are_a_b_swaps(tcl, fingers):
    top, bottom = cc_rows(tcl, fingers)
    assert bottom == top.translate(str.maketrans("AB", "BA"))


@pytest.mark.parametrize("fingers", FINGER_COUNTS)
def test_cc_rows_share_one_centroid(tcl, fingers):
    outcome = tcl(f"set rows [pattern::cc_rows {fingers}]\n"
                  "concat [pattern::centroid $rows A] [pattern::centroid $rows B]")
    assert outcome.ok, outcome.text
    ax, ay, bx, by = map(float, outcome.text.split())
    assert (ax, ay) == pytest.approx((bx, by))


@pytest.mark.parametrize("fingers", ["0", "-2", "3", "four"])
def test_cc_rows_reject_bad_finger_counts(tcl, fingers):
    outcome = tcl(f"pattern::cc_rows {fingers}")
    assert not outcome.ok
    assert fingers in outcome.text


def test_centroid_of_four_finger_rows(tcl):
    outcome = tcl("pattern::centroid {DABBAD DBAABD} A")
    assert outcome.ok, outcome.text
    assert list(map(float, outcome.text.split())) == [2.5, 0.5]


def test_centroid_of_a_missing_letter_fails(tcl):
    outcome = tcl("pattern::centroid {DABBAD DBAABD} C")
    assert not outcome.ok
    assert "no finger of C" in outcome.text


# diffusion regions

@pytest.mark.parametrize("terminals", PAIR_TERMINALS)
def test_regions_of_the_nmos_pair(tcl, terminals):
    drawn, nets = regions(tcl, "DABBAD", terminals)
    assert drawn == "D|ABBA|D"
    assert nets == ["vss", "vss", "da", "s", "db", "s", "da", "vss", "vss"]


@pytest.mark.parametrize("terminals", PAIR_TERMINALS)
@pytest.mark.parametrize("row", CC_ROWS)
def test_regions_break_dummies_off_the_pair(tcl, row, terminals):
    drawn, nets = regions(tcl, row, terminals)
    active = row.strip("D")
    assert drawn == f"D|{active}|D"

    # one region more than gates on each island
    gates = len(drawn) - drawn.count("|")
    assert len(nets) == gates + drawn.count("|") + 1

    # dummy islands
    assert nets[:2] == ["vss", "vss"]
    assert nets[-2:] == ["vss", "vss"]

    # active island
    active_nets = nets[2:-2]
    assert len(active_nets) == len(active) + 1
    for i, letter in enumerate(active):
        assert {active_nets[i], active_nets[i + 1]} == PAIR_NETS[letter]
        if i > 0 and active[i - 1] != letter:
            assert active_nets[i] == "s"


# each device's terminals in both orders
@pytest.mark.parametrize("row, terminals, expected", [
    ("DAABBD", "A {da vss} B {db vss}", ["vss", "vss", "da", "vss", "db", "vss", "vss"]),
    ("DAABBD", "A {vss da} B {vss db}", ["vss", "vss", "da", "vss", "db", "vss", "vss"]),
    ("DAAD", "A {out vss}", ["vss", "vss", "out", "vss", "vss"]),
    ("DAAD", "A {vss out}", ["vss", "vss", "out", "vss", "vss"]),
])
def test_regions_share_diffusion_when_the_end_net_is_the_rail(tcl, row, terminals, expected):
    drawn, nets = regions(tcl, row, terminals)
    assert drawn == row
    assert nets == expected


def test_regions_reject_a_dummy_in_the_middle(tcl):
    outcome = tcl("pattern::regions DABDBAD {A {da s} B {db s}} vss")
    assert not outcome.ok
    assert "dummies (D) only at its ends" in outcome.text


def test_regions_reject_drain_and_source_on_one_net(tcl):
    outcome = tcl("pattern::regions DABBAD {A {s s} B {db s}} vss")
    assert not outcome.ok
    assert "device A has its drain and source on one net (s)" in outcome.text


def test_regions_reject_a_letter_with_no_terminals(tcl):
    outcome = tcl("pattern::regions DABBAD {A {da s}} vss")
    assert not outcome.ok
    assert "device B with no nets" in outcome.text


@pytest.mark.parametrize("terminals", [
    "A {da sa} B {db sb}",
    "A {sa da} B {sb db}",
])
def test_regions_reject_neighbours_with_no_common_net(tcl, terminals):
    outcome = tcl(f"pattern::regions DABD {{{terminals}}} vss")
    assert not outcome.ok
    assert "no common net" in outcome.text


# the shapes that hold a set of units, and the order of two keys

def test_each_shape_is_the_fewest_columns_for_its_rows(tcl):
    outcome = tcl("pattern::shapes {1 4}")
    assert outcome.ok, outcome.text
    shapes = [tuple(map(int, item.split())) for item in outcome.text.strip("{}").split("} {")]
    assert (3, 3) in shapes and (1, 5) in shapes
    for rows, columns in shapes:
        assert tcl(f"pattern::mirror_slots {{1 4}} {rows} {columns}").ok
        assert not tcl(f"pattern::mirror_slots {{1 4}} {rows} {columns - 1}").ok


def test_shapes_of_no_units_fail(tcl):
    outcome = tcl("pattern::shapes {0}")
    assert not outcome.ok
    assert "no array of unit slots holds units 0" in outcome.text


@pytest.mark.parametrize("key, other, before", [
    ("{0 9 0.1}", "{0 9 0.2}", 1), ("{0 9 0.2}", "{0 9 0.1}", 0),
    ("{1 5 0.1}", "{0 9 0.5}", 0), ("{0 9 0.5}", "{1 5 0.1}", 1),
    ("{0 9 0.1}", "{0 9 0.1000000001}", 0),
])
def test_before_compares_in_order_within_a_tolerance(tcl, key, other, before):
    assert tcl(f"pattern::before {key} {other}") == (True, str(before))
