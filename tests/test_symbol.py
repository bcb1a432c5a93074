import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "symbol"
SHIFTER_PINS = ["in", "out", "outb", "vdd", "vddl", "vss"]

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PIN_BOX = re.compile(rf"B 5 (?:{NUMBER} ){{4}}\{{(.*)\}}")
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')


class PinError(ValueError):
    pass


def symbol_pins(text):
    # xschem netlists the pins in the order of their boxes in the file, unless they carry sim_pinnumber
    pins = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("B 5"):
            continue
        match = PIN_BOX.fullmatch(line.strip())
        if not match:
            raise PinError(f"line {number}: not a pin box: {line!r}")
        attributes = dict(ATTRIBUTE.findall(match.group(1)))
        if "name" not in attributes:
            raise PinError(f"line {number}: pin box without a name")
        pins.append(attributes)
    if not pins:
        raise PinError("no pin boxes")

    names = [pin["name"] for pin in pins]
    if len(set(names)) != len(names):
        raise PinError(f"a pin name repeats: {names}")

    ordered = [pin for pin in pins if "sim_pinnumber" in pin]
    if not ordered:
        return names
    if len(ordered) != len(pins):
        raise PinError("sim_pinnumber on some pins but not all")
    return [pin["name"] for pin in sorted(pins, key=lambda pin: int(pin["sim_pinnumber"]))]


def subckt_pins(text, name):
    joined = re.sub(r"\n\+", " ", text)
    found = [line.split() for line in joined.splitlines()
             if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)]
    if len(found) != 1:
        raise PinError(f"{len(found)} .subckt lines for {name}")
    pins = []
    for word in found[0][2:]:
        if "=" in word or word.lower() == "params:":
            break
        pins.append(word)
    if not pins:
        raise PinError(f".subckt {name} has no pins")
    return pins


def pin_boxes(text):
    return [index for index, line in enumerate(text.splitlines()) if line.startswith("B 5")]


# the macro

def test_symbol_follows_the_subcircuit():
    symbol = symbol_pins((ROOT / "circuit" / "jura_probe.sym").read_text())
    subckt = subckt_pins((ROOT / "circuit" / "jura_probe.spice").read_text(), "jura_probe")
    assert symbol == subckt


def test_pin_numbers_count_in_file_order():
    text = (ROOT / "circuit" / "jura_probe.sym").read_text()
    numbers = [int(re.search(r"\bpinnumber=(\d+)", line).group(1))
               for line in text.splitlines() if line.startswith("B 5")]
    assert numbers == list(range(1, len(numbers) + 1))


# known answers

def test_known_symbol():
    assert symbol_pins((CASES / "level_shifter.sym").read_text()) == SHIFTER_PINS


def test_known_subckt_with_continuation_and_parameters():
    text = (CASES / "level_shifter.spice").read_text()
    assert subckt_pins(text, "level_shifter") == SHIFTER_PINS
    assert subckt_pins(text, "level_shifter_wide") == SHIFTER_PINS + ["vddio"]


def test_sim_pinnumber_sets_the_order():
    text = (CASES / "level_shifter.sym").read_text()
    for position, name in enumerate(SHIFTER_PINS):
        text = text.replace(f"{{name={name} ", f"{{name={name} sim_pinnumber={len(SHIFTER_PINS) - position} ")
    assert symbol_pins(text) == SHIFTER_PINS[::-1]


# swapped pins

def test_swapped_pin_boxes_are_caught():
    lines = (CASES / "level_shifter.sym").read_text().splitlines()
    first, second = pin_boxes("\n".join(lines))[3:5]
    lines[first], lines[second] = lines[second], lines[first]
    symbol = symbol_pins("\n".join(lines))
    assert symbol == ["in", "out", "outb", "vddl", "vdd", "vss"]
    assert symbol != subckt_pins((CASES / "level_shifter.spice").read_text(), "level_shifter")


def test_swapped_subckt_pins_are_caught():
    text = (CASES / "level_shifter.spice").read_text().replace("in out outb\n", "in outb out\n")
    assert subckt_pins(text, "level_shifter") != symbol_pins((CASES / "level_shifter.sym").read_text())


# missing or garbled input

@pytest.mark.parametrize("old, new, message", [
    ("{name=out dir=out", "{dir=out", "without a name"),
    ("B 5 77.5 -22.5 82.5 -17.5", "B 5 77.5 -22.5 82.5", "not a pin box"),
    ("{name=out dir=out pinnumber=2}", "{name=out dir=out pinnumber=2", "not a pin box"),
    ("{name=outb ", "{name=out ", "repeats"),
    ("{name=vss ", "{name=vss sim_pinnumber=6 ", "some pins but not all"),
])
def test_garbled_symbol(old, new, message):
    text = (CASES / "level_shifter.sym").read_text()
    assert old in text
    with pytest.raises(PinError, match=message):
        symbol_pins(text.replace(old, new))


def test_symbol_without_pins():
    text = (CASES / "level_shifter.sym").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("B 5")]
    with pytest.raises(PinError, match="no pin boxes"):
        symbol_pins("\n".join(lines))


def test_missing_or_empty_subckt():
    text = (CASES / "level_shifter.spice").read_text()
    with pytest.raises(PinError, match="0 .subckt lines"):
        subckt_pins(text, "level_shift")
    with pytest.raises(PinError, match="2 .subckt lines"):
        subckt_pins(text + text, "level_shifter")
    with pytest.raises(PinError, match="no pins"):
        subckt_pins(".subckt level_shifter w=1\n.ends\n", "level_shifter")
