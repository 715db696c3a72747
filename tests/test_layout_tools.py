# ----------------------------------------------------------------------------
# test_layout_tools.py  finger joining and wiring loads of the drawn core
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from layout.merge_fingers import merge
from layout.wiring_loads import loads

CASES = pathlib.Path(__file__).parent / "cases"


def transistors(lines):
    found = {}
    for line in lines:
        match = re.match(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", line)
        if match:
            values = dict(item.split("=") for item in match.group(6).split())
            found.setdefault(tuple(sorted((match.group(1), match.group(3)))) + (match.group(2), match.group(5),
                             values["l"]), []).append({k: float(v) for k, v in values.items()})
    return found


# finger joining

def test_parallel_fingers_join_in_either_orientation():
    found = transistors(merge((CASES / "fingers.spice").read_text().splitlines()))
    joined = found[("A", "VSS", "G", "sky130_fd_pr__nfet_01v8_lvt", "1")]
    assert len(joined) == 1
    assert joined[0]["w"] == 10 and joined[0]["nf"] == 2
    assert joined[0]["ad"] + joined[0]["as"] == 7
    assert joined[0]["pd"] + joined[0]["ps"] == 22


def test_other_nets_lengths_and_models_stay_apart():
    found = transistors(merge((CASES / "fingers.spice").read_text().splitlines()))
    assert len(found) == 4
    assert found[("A", "VSS", "G", "sky130_fd_pr__nfet_01v8_lvt", "0.5")][0]["w"] == 5
    assert found[("B", "VSS", "G", "sky130_fd_pr__nfet_01v8_lvt", "1")][0]["nf"] == 1
    assert found[("A", "VDD", "G", "sky130_fd_pr__pfet_01v8_lvt", "1")][0]["w"] == 12


def test_capacitors_are_kept():
    merged = merge((CASES / "fingers.spice").read_text().splitlines())
    assert sum(1 for line in merged if line.startswith("Cw")) == 4


def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="without as"):
        merge((CASES / "fingers_garbled.spice").read_text().splitlines())


def test_unclosed_subcircuit_fails():
    lines = (CASES / "fingers.spice").read_text().splitlines()[:-1]
    with pytest.raises(ValueError, match="inside a .subckt"):
        merge(lines)


# wiring loads

def test_nets_map_to_schematic_names_and_unnamed_are_counted():
    kept, dropped, total = loads((CASES / "fingers.spice").read_text().splitlines())
    assert ("xc1.a2", "xc1.b2", 3e-15) in kept
    assert ("a", "b", 1e-15) not in kept
    assert dropped == pytest.approx(5e-15 + 2e-15 + 1e-15)
    assert total == pytest.approx(11e-15)


def test_no_named_capacitor_fails():
    with pytest.raises(ValueError, match="no capacitor on a named net"):
        loads(["Cw0 net_1 net_2 1e-15"])


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="not read"):
        loads(["Cw0 X1 VSS one"])
