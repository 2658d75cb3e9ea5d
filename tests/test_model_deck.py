"""The core step deck (benches/model/core_step.sp) draws the array's reservoir, bus reset and wire
estimates again around five cells, the stability deck (benches/stability.sp) its open bus reset and bus
wire around 32 cells, and model/fit.py counts the array's bus wire. These tests hold the copies equal to
analog/storage_array.sp, so that a change of the array reaches those decks."""

import re
from pathlib import Path

import pytest

from model import fit

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "analog" / "storage_array.sp"
DECK = ROOT / "benches" / "model" / "core_step.sp"
STABILITY = ROOT / "benches" / "stability.sp"

# deck instance -> array instance it copies
COPIES = {
    "xreservoir": "XCres",
    "xdamp": "XRdamp",
    "xreset_n": "XRSN",
    "xreset_p": "XRSP",
    "cwire_reset": "Cw_reset",
    "cwire_reset_b": "Cw_reset_b",
    "cwire_track": "Cw_track",
    "cwire_track_b": "Cw_track_b",
    **{f"cwire_sel{k}": f"Cw_sel{k}" for k in range(5)},
    **{f"cwire_sel_b{k}": f"Cw_sel_b{k}" for k in range(5)},
}
STABILITY_COPIES = {"xreset_n": "XRSN", "xreset_p": "XRSP"}


def instances(text):
    """Instance name -> (model or value, sorted parameters), from one-line SPICE instances."""
    found = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".control"):
            break
        words = line.split("$")[0].split()
        if len(words) < 3 or words[0][0].lower() not in "xcr":
            continue
        parameters = tuple(sorted(word.lower() for word in words if "=" in word))
        others = [word for word in words[1:] if "=" not in word]
        found[words[0].lower()] = (others[-1].lower(), parameters)
    return found


def mismatched_copies(deck_text, array_text, copies=COPIES):
    """The deck's copies whose device, value or sizes differ from the array's, or are missing."""
    deck, array = instances(deck_text), instances(array_text)
    wrong = []
    for copy, original in copies.items():
        if original.lower() not in array:
            raise ValueError(f"the array has no {original}")
        if deck.get(copy) != array[original.lower()]:
            wrong.append(copy)
    return wrong


def bus_wire_f(array_text):
    total = 0.0
    for name, (value, _) in instances(array_text).items():
        if re.fullmatch(r"cw_bus\d+", name):
            match = re.fullmatch(r"([\d.]+)f", value)
            if not match:
                raise ValueError(f"{name}: value {value} is not in fF")
            total += float(match.group(1)) * 1e-15
    return total


def test_deck_copies_equal_the_array():
    assert mismatched_copies(DECK.read_text(), ARRAY.read_text()) == []


def test_a_changed_size_is_found():
    deck = DECK.read_text().replace("w=12u l=0.6u ng=4", "w=10u l=0.6u ng=4", 1)
    assert mismatched_copies(deck, ARRAY.read_text()) == ["xreset_n"]


def test_a_changed_wire_and_a_missing_copy_are_found():
    deck = DECK.read_text().replace("cwire_sel3 sel3 0 3f", "cwire_sel3 sel3 0 6f")
    deck = deck.replace("cwire_track_b track_b 0 100f", "")
    assert mismatched_copies(deck, ARRAY.read_text()) == ["cwire_track_b", "cwire_sel3"]


def test_an_array_without_the_original_fails():
    array = ARRAY.read_text().replace("XRdamp", "XRother")
    with pytest.raises(ValueError):
        mismatched_copies(DECK.read_text(), array)


def test_fit_counts_the_array_bus_wire():
    assert bus_wire_f(ARRAY.read_text()) == pytest.approx(fit.BUS_WIRE_F, rel=1e-9)
    assert bus_wire_f("Cw_bus0 bus vss 50f\nCw_bus1 bus vss 12.5f\n") == pytest.approx(62.5e-15)


def stability_bus_wire_f(deck_text):
    value = instances(deck_text).get("cwire_bus", ("", ()))[0]
    match = re.fullmatch(r"([\d.]+)f", value)
    if not match:
        raise ValueError(f"cwire_bus: value {value!r} is not in fF")
    return float(match.group(1)) * 1e-15


def test_stability_deck_copies_equal_the_array():
    assert mismatched_copies(STABILITY.read_text(), ARRAY.read_text(), STABILITY_COPIES) == []
    assert stability_bus_wire_f(STABILITY.read_text()) == pytest.approx(bus_wire_f(ARRAY.read_text()), rel=1e-9)


def test_stability_deck_changes_are_found():
    deck = STABILITY.read_text().replace("w=24u l=0.5u ng=4", "w=20u l=0.5u ng=4", 1)
    assert mismatched_copies(deck, ARRAY.read_text(), STABILITY_COPIES) == ["xreset_p"]
    deck = STABILITY.read_text().replace("cwire_bus bus 0 100f", "cwire_bus bus 0 50f")
    assert stability_bus_wire_f(deck) == pytest.approx(50e-15)
    with pytest.raises(ValueError):
        stability_bus_wire_f(STABILITY.read_text().replace("cwire_bus bus 0 100f", ""))
