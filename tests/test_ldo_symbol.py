import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "cells" / "ldo.sym"
SCHEMATIC = ROOT / "cells" / "ldo.spice"
CASES = ROOT / "tests" / "cases" / "symbol"
DIRECTIONS = {"vdd": "inout", "vout": "out", "vsense": "in", "vref": "in", "vss": "inout", "dvdd": "inout",
              "pd": "in", "shed0": "in", "shed1": "in", "shed2": "in", "bias_ok": "out"}

# brace groups after the record letter, and the numbers between them
RECORDS = {"v": (1, [0]), "G": (1, [0]), "K": (1, [0]), "V": (1, [0]), "S": (1, [0]), "E": (1, [0]),
           "L": (1, [5]), "B": (1, [5]), "A": (1, [6]), "N": (1, [4]), "T": (2, [0, 6]), "C": (2, [0, 4])}


class SymbolError(Exception):
    pass


def brace_group(text, start):
    if start >= len(text) or text[start] != "{":
        raise SymbolError(f"expected '{{' at character {start}")
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if character == "\\":
            position += 2
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position], position + 1
        position += 1
    raise SymbolError(f"brace opened at character {start} is never closed")


def records(text):
    """Every record of an xschem file as (letter, numbers, brace groups)."""
    found = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return found
        letter = text[position]
        if letter not in RECORDS:
            line = text.count("\n", 0, position) + 1
            raise SymbolError(f"line {line}: unknown record {text[position:].splitlines()[0]!r}")
        groups, counts = RECORDS[letter]
        position += 1
        numbers, strings = [], []
        for group in range(groups):
            for _ in range(counts[group] if group < len(counts) else 0):
                match = re.compile(r"\s*(\S+)").match(text, position)
                try:
                    numbers.append(float(match.group(1)))
                except (AttributeError, ValueError):
                    line = text.count("\n", 0, position) + 1
                    raise SymbolError(f"line {line}: record {letter} expects a number")
                position = match.end()
            while position < len(text) and text[position] in " \t":
                position += 1
            content, position = brace_group(text, position)
            strings.append(content)
        found.append((letter, numbers, strings))


def attributes(text):
    pairs = re.findall(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', text)
    return {key: value[1:-1] if value.startswith('"') else value for key, value in pairs}


def symbol_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SymbolError(f"cannot read {path} ({error.strerror})")
    found = records(text)
    properties = [strings[0] for letter, _, strings in found if letter == "K"]
    if len(properties) != 1:
        raise SymbolError(f"{path} has {len(properties)} K records, not one")
    pins = []
    for letter, numbers, strings in found:
        if letter == "B" and numbers[0] == 5:
            pin = attributes(strings[0])
            if "name" not in pin or "dir" not in pin:
                raise SymbolError(f"{path}: a pin without name or dir: {strings[0]}")
            pins.append((pin["name"], pin["dir"]))
    if not pins:
        raise SymbolError(f"{path} has no pins")
    return attributes(properties[0]), pins


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path} has no .subckt {name}")


def test_pins_follow_the_subckt():
    properties, pins = symbol_pins(SYMBOL)
    assert [name for name, _ in pins] == subckt_ports(SCHEMATIC, "ldo")
    assert dict(pins) == DIRECTIONS


def test_instance_format():
    properties, _ = symbol_pins(SYMBOL)
    assert properties["type"] == "subcircuit"
    assert properties["format"] == "@name @pinlist @symname"
    assert properties["template"] == "name=x1"


@pytest.mark.parametrize("case, message", [
    ("unclosed.sym", "never closed"),
    ("bad_number.sym", "expects a number"),
    ("pin_without_dir.sym", "without name or dir"),
    ("absent.sym", "cannot read"),
])
def test_broken_symbols_are_refused(case, message):
    with pytest.raises(SymbolError, match=message):
        symbol_pins(CASES / case)


def test_xschem_netlists_an_instance(tmp_path):
    # xschem takes the pin order from the .subckt line of the file that spice_sym_def includes,
    # so this checks the netlist's form and the include; the order itself is checked above
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"no {rcfile}"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
         "--tcl", f"append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}",
         "-o", str(tmp_path), "-N", "ldo_instance.spice", str(ROOT / "tests" / "cases" / "ldo_instance.sch")],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    netlist = (tmp_path / "ldo_instance.spice").read_text().splitlines()
    assert [line for line in netlist if line.startswith("x")] == ["x1 vdd vout vsense vref vss dvdd pd shed0 shed1 shed2 bias_ok ldo"]
    assert f".include {SCHEMATIC}" in netlist
