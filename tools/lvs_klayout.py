#!/usr/bin/env python3
"""The SG13G2 kit's own KLayout LVS deck on each named cell, against the cell's netlist.

The deck reads kit transistors only as M lines and MIM capacitors only as C lines, and takes an X line for an empty
black box, so each netlist is first written out as an M-form copy in the cell's run folder, with its includes
inlined. KLayout exits 0 when the
netlists differ, so a cell passes only on the deck's match line in a log of its own run with exit status 0.
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# the letter that the deck reads each kit device by, and the nodes it takes
KIT_CAP = {"cap_cmim"}
LETTERS = {**{model: ("M", 4, "d g s b") for model in KIT_MOS}, **{model: ("C", 2, "plus minus") for model in KIT_CAP}}
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "Netlists don't match"
TIMEOUT_SECONDS = 900


class NetlistError(Exception):
    pass


# M-form copy

def tokens(text):
    """Whitespace-separated words with 'key = value' closed up and braced expressions kept whole."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    words, depth, current = [], 0, ""
    for char in text:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise ValueError("unbalanced braces")
    if current:
        words.append(current)
    return words


def cards(path):
    """PATH's lines, and each card as its first line number and the indexes of its lines, first line first.

    The deck takes no comment line between a card and its continuation, so a continuation is moved up to follow
    its card's last line, ahead of any comment lines there.
    """
    lines, groups = [], []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            lines.append(raw)
            continue
        # the deck does not take $ comments, nor a ; comment ahead of a continuation
        line = re.sub(r"[;$].*$", "", raw).rstrip()
        if not line.strip():
            lines.append(line)
        elif stripped.startswith("+"):
            if not groups:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            place = groups[-1][1][-1] + 1
            lines.insert(place, line)
            groups[-1][1].append(place)
        else:
            groups.append((number, [len(lines)]))
            lines.append(line)
    return lines, groups


def instance(path, number, words):
    """The letter that the deck reads an X card by, where it places a kit transistor or MIM capacitor, else None."""
    positional = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not positional:
        raise NetlistError(f"{path}:{number}: instance {words[0]} has no model")
    model = positional[-1].lower()
    if model not in LETTERS:
        return None
    letter, count, names = LETTERS[model]
    nodes = positional[:-1]
    if len(nodes) != count:
        raise NetlistError(f"{path}:{number}: {words[0]}: a {model} needs {count} nodes ({names}), not {len(nodes)}")
    return letter


def m_form(path, stack=()):
    """PATH's text with every kit-transistor X line as an M line, every MIM's as a C line, and each .include inlined."""
    path = Path(path).resolve()
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    stack = (*stack, path)
    lines, groups = cards(path)
    for number, group in groups:
        first = group[0]
        try:
            words = tokens(" ".join(lines[index].strip().lstrip("+") for index in group))
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: {error}")
        head = words[0].lower()
        if head in (".include", ".inc"):
            if len(words) != 2:
                raise NetlistError(f"{path}:{number}: .include must name one file")
            included = (path.parent / words[1].strip("\"'")).resolve()
            if included in stack:
                raise NetlistError(f"{path}:{number}: .include of {included} closes a cycle")
            if not included.is_file():
                raise NetlistError(f"{path}:{number}: included file {included} does not exist")
            lines[first] = f"* {words[0]} {words[1]} ({included}) inlined\n" + m_form(included, stack).rstrip("\n")
            for index in group[1:]:
                lines[index] = "*"
        elif head.startswith("x"):
            letter = instance(path, number, words)
            if letter:
                lines[first] = letter + lines[first].lstrip()
    return "\n".join(lines) + "\n"


def write_m_form(source, target):
    text = f"* M-form copy of {Path(source).resolve()} for the KLayout LVS deck, written by tools/lvs_klayout.py\n"
    Path(target).write_text(text + m_form(source))


# verdict of one run

def verdict(log, returncode):
    """None when the run matched, else the reason it failed."""
    log = Path(log)
    if returncode != 0:
        return f"klayout exited with status {returncode}"
    if not log.is_file():
        return "the deck wrote no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines()]
    if not any(lines):
        return "the log is empty"
    matches = sum(line.endswith(MATCH) for line in lines)
    mismatches = sum(MISMATCH in line for line in lines)
    if matches and mismatches:
        return "the log holds both the match and the mismatch line"
    if mismatches:
        return "netlists don't match"
    if matches == 0:
        return "the log has no verdict line"
    if matches > 1:
        return f"the log holds {matches} match lines, not one run's"
    return None


def first_error(path):
    """The first ERROR line of KLayout's own output, for the reason of a run that stopped."""
    if not path.is_file():
        return ""
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("ERROR:"):
            return line
    return ""


# one cell

def run_cell(cell, gds, netlist, folder, deck, klayout, timeout):
    """Run the deck on one cell in its own emptied FOLDER; returns (reason or None, log path, seconds)."""
    log = folder / f"{cell}.log"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not gds.is_file():
        return f"no layout at {gds}", log, 0.0
    schematic = folder / f"{cell}.cdl"
    try:
        write_m_form(netlist, schematic)
    except NetlistError as error:
        return str(error), log, 0.0

    # every path is absolute, since the deck takes relative ones from the GDS file's folder
    command = [klayout, "-b", "-r", str(deck),
               "-rd", f"input={gds}", "-rd", f"schematic={schematic}", "-rd", f"report={folder / (cell + '.lvsdb')}",
               "-rd", f"topcell={cell}", "-rd", f"target_netlist={folder / (cell + '_extracted.cir')}",
               "-rd", f"log={log}"]
    output = folder / "klayout.out"
    start = time.monotonic()
    with output.open("w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder, timeout=timeout)
        except subprocess.TimeoutExpired:
            return f"klayout ran past {timeout} s", log, time.monotonic() - start
        except OSError as error:
            return f"klayout did not start: {error}", log, 0.0
    seconds = time.monotonic() - start
    reason = verdict(log, done.returncode)
    if reason and done.returncode != 0:
        error = first_error(output)
        if error:
            reason += f" ({error})"
    return reason, log, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", required=True, type=Path)
    parser.add_argument("--layouts", required=True, type=Path, help="folder of CELL.gds")
    parser.add_argument("--netlists", required=True, type=Path, help="folder of CELL.spice")
    parser.add_argument("--runs", required=True, type=Path, help="run folders go under it, one a cell")
    parser.add_argument("--klayout", default="klayout")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds a cell")
    parser.add_argument("cells", nargs="*")
    options = parser.parse_args(argv)

    if not options.cells:
        print("lvs-klayout: no cells given, so nothing is judged", file=sys.stderr)
        return 1
    deck = options.deck.resolve()
    if not deck.is_file():
        print(f"lvs-klayout: the deck {deck} does not exist", file=sys.stderr)
        return 1

    failed = 0
    for cell in options.cells:
        reason, log, seconds = run_cell(
            cell, (options.layouts / f"{cell}.gds").resolve(), (options.netlists / f"{cell}.spice").resolve(),
            (options.runs / cell).resolve(), deck, options.klayout, options.timeout)
        if reason:
            failed += 1
            print(f"lvs-klayout: {cell}: {reason}" + (f", see {log}" if log.is_file() else ""))
        else:
            print(f"lvs-klayout: {cell}: match in {seconds:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
