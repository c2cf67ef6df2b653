# Attempt lists, and the committed SG13G2 attempts read without simulation

import re

import pytest

from sizing import attempts, netlist, study
from sizing.kits import ROOT, SizingError, kit

SG13G2 = kit("sg13g2")
ATTEMPTS = ROOT / "sizing" / "attempts"
FIRST = """[[attempt]]
folder = "1_first"
title = "the first core"
change = "The first sizing."
verdict = "Every row holds."
"""


def listing_file(folder, text):
    path = folder / "attempts.toml"
    path.write_text(text)
    return path


def test_listing_returns_the_attempts_and_the_intro(tmp_path):
    second = FIRST.replace("1_first", "2_second")
    items, intro = attempts.listing(listing_file(tmp_path, 'intro = ["One.", "Two."]\n\n' + FIRST + second))
    assert [item["folder"] for item in items] == ["1_first", "2_second"]
    assert items[0]["verdict"] == "Every row holds."
    assert intro == ["One.", "Two."]


def test_listing_without_an_intro_has_no_paragraphs(tmp_path):
    assert attempts.listing(listing_file(tmp_path, FIRST))[1] == []


def test_missing_listing_fails_naming_it(tmp_path):
    path = tmp_path / "sg13g2.toml"
    with pytest.raises(SizingError, match=re.escape(f"attempt list {path} does not exist")):
        attempts.listing(path)


def test_garbled_listing_fails_naming_it(tmp_path):
    path = listing_file(tmp_path, FIRST.replace('"The first sizing."', '"The first sizing.'))
    with pytest.raises(SizingError, match=re.escape(f"{path}: ")):
        attempts.listing(path)


@pytest.mark.parametrize("text", ['intro = ["One."]\n', ""])
def test_listing_without_attempts_fails(tmp_path, text):
    path = listing_file(tmp_path, text)
    with pytest.raises(SizingError) as error:
        attempts.listing(path)
    assert str(error.value) == f"{path}: no [[attempt]]"


def test_empty_attempt_fails_naming_every_field(tmp_path):
    path = listing_file(tmp_path, "[[attempt]]\n")
    with pytest.raises(SizingError) as error:
        attempts.listing(path)
    assert str(error.value) == f"{path}: an [[attempt]] has no folder, title, change, verdict"


@pytest.mark.parametrize("field", attempts.FIELDS)
@pytest.mark.parametrize("value", [None, "3"])
def test_attempt_without_a_field_fails_naming_it(tmp_path, field, value):
    line = "" if value is None else f"{field} = {value}\n"
    path = listing_file(tmp_path, re.sub(rf"^{field} = .*\n", line, FIRST, flags=re.M))
    with pytest.raises(SizingError) as error:
        attempts.listing(path)
    assert str(error.value) == f"{path}: an [[attempt]] has no {field}"


@pytest.mark.parametrize("intro", ['"One."', '["One.", 2]', "[[]]"])
def test_intro_not_a_list_of_paragraphs_fails(tmp_path, intro):
    path = listing_file(tmp_path, f"intro = {intro}\n\n{FIRST}")
    with pytest.raises(SizingError) as error:
        attempts.listing(path)
    assert str(error.value) == f"{path}: intro must be a list of paragraphs"


def test_attempt_as_a_plain_key_fails(tmp_path):
    path = listing_file(tmp_path, 'attempt = "1_first"\n')
    with pytest.raises(SizingError, match=re.escape(f"{path}: ")):
        attempts.listing(path)


# committed attempts

def test_committed_attempts_name_existing_folders():
    items, _ = attempts.listing(ATTEMPTS / "sg13g2.toml")
    missing = [item["folder"] for item in items if not (ATTEMPTS / "sg13g2" / item["folder"]).is_dir()]
    assert not missing


def test_committed_attempts_read_with_their_laws():
    corners = SG13G2.corners()
    for item in attempts.listing(ATTEMPTS / "sg13g2.toml")[0]:
        folder = ATTEMPTS / "sg13g2" / item["folder"]
        setup = study.settings(folder / "law.toml", corners)
        core = netlist.read(folder / "opamp_core.spice", SG13G2, setup.gates)
        assert core.generator is not None, item["folder"]
