"""tools/lvs_klayout.py: the M-form copy, the verdict reader, and the kit's deck on the smallest SG13G2 cell."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, run_make
TOOL = ROOT / "tools" / "lvs_klayout.py"
CASES = Path(__file__).resolve().parent / "cases" / "lvs_klayout"
SMALLEST = "pair_cc_small"

spec = importlib.util.spec_from_file_location("lvs_klayout", TOOL)
lvs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs)


def card_lines(text):
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


# M-form copy

def test_kit_transistors_become_m_lines():
    lines = card_lines(lvs.m_form(CASES / "devices.spice"))
    assert "Mxn1 d1 g vss vss sg13_lv_nmos w=80u l=2u ng=10" in lines
    assert "MXP1 d2 g vdd vdd SG13_LV_PMOS W = 20u L = 0.3u ng=2" in lines
    assert "Mxh1 d1 g vss vss sg13_hv_nmos w=1u l=0.45u" in lines
    assert "Mxh2 d2 g vdd vdd sg13_hv_pmos w=1u l=0.4u" in lines


def test_mim_capacitor_becomes_a_c_line_with_its_top_plate_first():
    lines = card_lines(lvs.m_form(CASES / "devices.spice"))
    for count in range(1, 5):
        assert f"Cxcc{count} z d2 cap_cmim w=20.375u l=20.375u" in lines


def test_own_subcircuit_and_resistor_stay_x():
    lines = card_lines(lvs.m_form(CASES / "devices.spice"))
    assert "xgates vdd vss g d1 cascode_gates" in lines
    assert "xrz d1 z vss rppd w=1u l=5.5u" in lines


def test_comments_and_subcircuit_lines_kept():
    text = lvs.m_form(CASES / "devices.spice")
    source = (CASES / "devices.spice").read_text()
    assert text.splitlines()[0] == source.splitlines()[0]
    lines = card_lines(text)
    assert lines[0] == ".subckt devices d1 d2 g vdd vss"
    assert lines[-1] == ".ends"
    assert len(lines) == len(card_lines(source))


def test_continuation_kept_with_the_model_on_it():
    # the deck reads no comment line inside a card, so the comment follows it
    lines = lvs.m_form(CASES / "continued.spice").splitlines()
    start = lines.index("Mxa d g")
    assert lines[start:start + 4] == [
        "Mxa d g", "+ s b sg13_lv_nmos", "+ w=4u l=0.5u ng=2", "* a comment line inside the card"]


def test_braced_expression_is_one_parameter():
    lines = card_lines(lvs.m_form(CASES / "continued.spice"))
    assert "Mxb d g s b sg13_lv_nmos w={2 * wf} l=0.5u" in lines


def test_inline_comments_left_out():
    for line in card_lines(lvs.m_form(CASES / "continued.spice")):
        assert ";" not in line and "$" not in line, line


def test_include_followed_relative_to_the_including_file():
    text = lvs.m_form(CASES / "top.spice")
    lines = card_lines(text)
    assert not [line for line in lines if line.lower().startswith(".inc")]
    assert "Mxm1 a b vss vss sg13_lv_nmos w=2u l=0.5u" in lines
    assert "Mxm2 a a vss vss sg13_lv_nmos w=1u l=1u" in lines
    assert "xcore a b vss core" in lines and "xleaf b vss leaf" in lines
    order = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert order == ["leaf", "core", "top"]
    assert str((CASES / "parts" / "leaf.spice").resolve()) in text


def test_missing_include_fails_naming_the_file():
    path = (CASES / "missing_include.spice").resolve()
    with pytest.raises(lvs.NetlistError) as error:
        lvs.m_form(path)
    assert str(error.value) == f"{path}:2: included file {CASES.resolve() / 'no_such_file.spice'} does not exist"


@pytest.mark.parametrize("name, line, words", [
    ("include_two.spice", 2, ".include must name one file"),
    ("three_nodes.spice", 3, "xa: a sg13_lv_nmos needs 4 nodes (d g s b), not 3"),
    ("cap_three_nodes.spice", 3, "xc: a cap_cmim needs 2 nodes (plus minus), not 3"),
    ("no_model.spice", 3, "instance xa has no model"),
    ("lone_continuation.spice", 2, "continuation line with nothing to continue"),
    ("open_brace.spice", 3, "unbalanced braces"),
])
def test_garbled_line_fails_naming_path_and_line(name, line, words):
    path = (CASES / name).resolve()
    with pytest.raises(lvs.NetlistError) as error:
        lvs.m_form(path)
    assert str(error.value) == f"{path}:{line}: {words}"


def test_include_cycle_fails():
    with pytest.raises(lvs.NetlistError, match="closes a cycle"):
        lvs.m_form(CASES / "cycle_a.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(lvs.NetlistError, match="does not exist"):
        lvs.m_form(tmp_path / "none.spice")


def test_written_copy_names_its_source(tmp_path):
    target = tmp_path / "devices.cdl"
    lvs.write_m_form(CASES / "devices.spice", target)
    first = target.read_text().splitlines()[0]
    assert first.startswith("* M-form copy of ") and str((CASES / "devices.spice").resolve()) in first


# verdict reader, on logs in the deck's own line format

PREFIX = "2026-12-25 21:12:26 +0000: Memory Usage (409852K) : "
BODY = [PREFIX + "Starting SG13G2 LVS Comparison in strict port mode.",
        PREFIX + "flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors."]
MATCH = PREFIX + "INFO : Congratulations! Netlists match."
MISMATCH = PREFIX + "ERROR : Netlists don't match"
TAIL = [PREFIX + "LVS Total Run time 1.132702 seconds"]


def write_log(folder, lines):
    path = folder / "cell.log"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_match(tmp_path):
    assert lvs.verdict(write_log(tmp_path, BODY + [MATCH] + TAIL), 0) is None


def test_mismatch(tmp_path):
    assert lvs.verdict(write_log(tmp_path, BODY + [MISMATCH] + TAIL), 0) == "netlists don't match"


@pytest.mark.parametrize("verdicts", [[MATCH, MISMATCH], [MISMATCH, MATCH]], ids=["match first", "mismatch first"])
def test_both_lines_fail(tmp_path, verdicts):
    reason = lvs.verdict(write_log(tmp_path, BODY + verdicts + TAIL), 0)
    assert reason == "the log holds both the match and the mismatch line"


def test_no_verdict_line_fails(tmp_path):
    assert lvs.verdict(write_log(tmp_path, BODY + TAIL), 0) == "the log has no verdict line"


def test_match_words_inside_another_line_are_no_verdict(tmp_path):
    line = PREFIX + "Netlist file: /cells/INFO : Congratulations! Netlists match./a.cdl"
    assert lvs.verdict(write_log(tmp_path, BODY + [line]), 0) == "the log has no verdict line"


@pytest.mark.parametrize("text", ["", "\n\n"], ids=["empty", "blank lines"])
def test_empty_log_fails(tmp_path, text):
    path = tmp_path / "cell.log"
    path.write_text(text)
    assert lvs.verdict(path, 0) == "the log is empty"


def test_missing_log_fails(tmp_path):
    assert lvs.verdict(tmp_path / "cell.log", 0) == "the deck wrote no log"


def test_two_match_lines_fail(tmp_path):
    reason = lvs.verdict(write_log(tmp_path, BODY + [MATCH] + BODY + [MATCH]), 0)
    assert reason == "the log holds 2 match lines, not one run's"


@pytest.mark.parametrize("status", [1, -9])
def test_nonzero_exit_with_a_match_line_fails(tmp_path, status):
    reason = lvs.verdict(write_log(tmp_path, BODY + [MATCH] + TAIL), status)
    assert reason == f"klayout exited with status {status}"


# the tool around the deck, with a stand-in klayout that writes a given log and exits with a given status

STAND_IN = """#!{python}
import sys, time
arguments = sys.argv[1:]
log = next(word[4:] for word in arguments if word.startswith("log="))
{body}
"""


def stand_in(folder, body):
    path = folder / "klayout"
    path.write_text(STAND_IN.format(python=sys.executable, body=body))
    path.chmod(0o755)
    return path


def run_tool(folder, klayout, *cells, layouts=(), timeout=60, deck=None):
    """The tool on CELLS, with a stand-in GDS for each name in LAYOUTS and the netlists of the test cases."""
    gds = folder / "layouts"
    gds.mkdir(exist_ok=True)
    for name in layouts:
        (gds / f"{name}.gds").write_bytes(b"stand-in layout\n")
    if deck is None:
        deck = folder / "deck.lvs"
        deck.write_text("# stand-in deck\n")
    command = [sys.executable, str(TOOL), "--deck", str(deck), "--klayout", str(klayout),
               "--layouts", str(gds), "--netlists", str(CASES), "--runs", str(folder / "runs"),
               "--timeout", str(timeout), *cells]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


WRITES_MATCH = f"open(log, 'w').write({MATCH!r} + '\\n')"


def test_tool_passes_a_match(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, WRITES_MATCH), "devices", layouts=["devices"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.fullmatch(r"lvs-klayout: devices: match in \d+\.\d s\n", done.stdout)
    assert (tmp_path / "runs" / "devices" / "devices.cdl").is_file()


def test_tool_fails_a_missing_layout_without_running(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, WRITES_MATCH), "devices")
    assert done.returncode != 0
    assert done.stdout == f"lvs-klayout: devices: no layout at {tmp_path / 'layouts' / 'devices.gds'}\n"


def test_tool_fails_a_match_line_with_a_nonzero_exit(tmp_path):
    klayout = stand_in(tmp_path, WRITES_MATCH + "\nprint('ERROR: stand-in')\nsys.exit(3)")
    done = run_tool(tmp_path, klayout, "devices", layouts=["devices"])
    assert done.returncode != 0
    assert "devices: klayout exited with status 3 (ERROR: stand-in), see " in done.stdout


def test_tool_removes_the_log_of_an_earlier_run(tmp_path):
    old = tmp_path / "runs" / "devices" / "devices.log"
    old.parent.mkdir(parents=True)
    old.write_text(MATCH + "\n")
    done = run_tool(tmp_path, stand_in(tmp_path, "pass"), "devices", layouts=["devices"])
    assert done.returncode != 0
    assert done.stdout == "lvs-klayout: devices: the deck wrote no log\n"


def test_tool_fails_on_a_time_out(tmp_path):
    klayout = stand_in(tmp_path, WRITES_MATCH + "\ntime.sleep(30)")
    done = run_tool(tmp_path, klayout, "devices", layouts=["devices"], timeout=1)
    assert done.returncode != 0
    assert "devices: klayout ran past 1.0 s" in done.stdout


def test_tool_fails_on_a_missing_netlist_without_running(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, WRITES_MATCH), "none", layouts=["none"])
    assert done.returncode != 0
    assert done.stdout == f"lvs-klayout: none: netlist {CASES.resolve() / 'none.spice'} does not exist\n"


def test_tool_fails_on_a_garbled_netlist(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, WRITES_MATCH), "three_nodes", layouts=["three_nodes"])
    assert done.returncode != 0
    assert "needs 4 nodes" in done.stdout


def test_tool_judges_every_cell_and_fails_if_one_fails(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, WRITES_MATCH), "missing_include", "devices",
                    layouts=["missing_include", "devices"])
    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("lvs-klayout: missing_include: ") and "does not exist" in lines[0]
    assert lines[1].startswith("lvs-klayout: devices: match")


def test_tool_with_no_cells_fails(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, "pass"))
    assert done.returncode != 0
    assert "nothing is judged" in done.stderr


def test_tool_with_no_deck_fails(tmp_path):
    done = run_tool(tmp_path, stand_in(tmp_path, "pass"), "devices", layouts=["devices"], deck=tmp_path / "none.lvs")
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_tool_with_no_klayout_fails(tmp_path):
    done = run_tool(tmp_path, tmp_path / "no_klayout", "devices", layouts=["devices"])
    assert done.returncode != 0
    assert "devices: klayout did not start" in done.stdout


# Makefile

make = run_make


def test_make_with_no_sg13g2_cells_fails(tmp_path):
    done = make("lvs-klayout", "sg13g2_PAIRS=", "sg13g2_MIRRORS=", "sg13g2_MIMS=", f"SG13G2_LVS_RUNS={tmp_path}")
    assert done.returncode != 0
    assert "nothing is judged" in done.stderr


# the kit's deck on the smallest SG13G2 cell, against its own netlist and against a copy with one width changed

def lvs_on_smallest(built, tmp_path, netlist_text):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / f"{SMALLEST}.spice").write_text(netlist_text)
    return make("lvs-klayout", f"sg13g2_PAIRS={SMALLEST}", "sg13g2_MIRRORS=", "sg13g2_MIMS=", f"SG13G2_NETLIST={netlists}",
                f"SG13G2_LVS_RUNS={tmp_path / 'runs'}", folder=built(f"build/sg13g2/{SMALLEST}.gds"), timeout=900)


def test_smallest_cell_is_listed():
    done = make("-s", "--eval", "listed: ; @echo $(sg13g2_PAIRS)", "listed")
    assert done.returncode == 0, done.stderr
    assert SMALLEST in done.stdout.split()


def test_smallest_cell_matches_its_netlist(built, tmp_path):
    done = lvs_on_smallest(built, tmp_path, (ROOT / "netlist" / "sg13g2" / f"{SMALLEST}.spice").read_text())
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"lvs-klayout: {SMALLEST}: match in " in done.stdout


def test_smallest_cell_fails_with_one_width_changed(built, tmp_path):
    text = (ROOT / "netlist" / "sg13g2" / f"{SMALLEST}.spice").read_text()
    changed = re.sub(r"(?im)^(x.*\bw=)(\d+(?:\.\d+)?)u\b",
                     lambda found: f"{found[1]}{float(found[2]) + 0.5:g}u", text, count=1)
    assert changed != text
    done = lvs_on_smallest(built, tmp_path, changed)
    assert done.returncode != 0
    assert f"lvs-klayout: {SMALLEST}: netlists don't match, see " in done.stdout


# the deck reads the MIM test cell's capacitors: one unit more on the smaller one is a mismatch

def test_mim_cell_fails_with_one_unit_more(built, tmp_path):
    text = (ROOT / "netlist" / "sg13g2" / "mim_ratio.spice").read_text()
    changed = re.sub(r"(?im)^(xca .*)$", lambda found: f"{found[1]}\n{found[1].replace('xca', 'xca2', 1)}", text)
    assert len(re.findall(r"(?im)^xca2? top_a bottom_a ", changed)) == 2
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "mim_ratio.spice").write_text(changed)
    done = make("lvs-klayout", "sg13g2_PAIRS=", "sg13g2_MIRRORS=", "sg13g2_MIMS=mim_ratio", f"SG13G2_NETLIST={netlists}",
                f"SG13G2_LVS_RUNS={tmp_path / 'runs'}", folder=built("build/sg13g2/mim_ratio.gds"), timeout=900)
    assert done.returncode != 0
    assert "lvs-klayout: mim_ratio: netlists don't match, see " in done.stdout
