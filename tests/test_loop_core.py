# ---------------------------------------------------------------------------------------------------
# test_loop_core.py: the loop bench's opened core against retreg_core
# ---------------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "retreg_core.spice"
LOOP = ROOT / "benches" / "loop.sp"


# Subcircuit's ports and element lines, continuations joined, names in upper case
def subckt(path, name):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    body = None
    for line in lines:
        words = line.upper().split()
        if words[0] == ".SUBCKT" and words[1] == name.upper():
            body = {"ports": words[2:], "elements": {}}
        elif body is not None and words[0].startswith(".ENDS"):
            return body
        elif body is not None:
            body["elements"][words[0]] = words[1:]
    raise AssertionError(f"{path.name} has no complete subcircuit {name}")


# Opened core with VGA and VGP read back as VG
def joined(body):
    elements = {}
    for name, words in body["elements"].items():
        elements[name] = ["VG" if word in ("VGA", "VGP") else word for word in words]
    return elements


def test_ports_are_the_core_and_the_two_sides_of_vg():
    core = subckt(CORE, "retreg_core")
    opened = subckt(LOOP, "retreg_core_open")
    assert opened["ports"] == core["ports"] + ["VGA", "VGP"]


def test_elements_are_the_core_with_vg_joined():
    core = subckt(CORE, "retreg_core")
    opened = subckt(LOOP, "retreg_core_open")
    assert joined(opened) == core["elements"]


def test_vg_is_split_between_amplifier_and_follower():
    opened = subckt(LOOP, "retreg_core_open")["elements"]
    assert "VGA" in opened["XEA"] and "VGP" not in opened["XEA"]
    assert "VGP" in opened["XPASS"] and "VGA" not in opened["XPASS"]


def test_a_block_missing_from_the_copy_is_seen(tmp_path):
    text = LOOP.read_text().replace("XBOR  VDD", "*XBOR  VDD")
    copy = tmp_path / "loop.sp"
    copy.write_text(text)
    with pytest.raises(AssertionError):
        assert joined(subckt(copy, "retreg_core_open")) == subckt(CORE, "retreg_core")["elements"]
