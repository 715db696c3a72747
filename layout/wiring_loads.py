# ----------------------------------------------------------------------------
# wiring_loads.py  drawn core's wiring capacitance on the schematic blocks
# ----------------------------------------------------------------------------
# Benches that open the conveyor loop between X and XS simulate the
# schematic blocks, because the drawn core joins X and XS. This writes the
# extracted capacitors of amplifier_core onto the same nets of those blocks
# (xc1_a2 becomes xc1.a2, port X1 becomes x1), coupling included. Nets that
# the schematic does not name are split pieces of a named net, and their
# capacitors are left out and counted.

import argparse
import sys
from pathlib import Path

PORTS = {"Y1": "y1", "Y2": "y2", "X1": "x1", "X2": "x2", "OUTP": "outp", "OUTN": "outn",
         "VCM": "vcm", "IB1": "ib1", "IB2": "ib2", "EN": "en", "VDD": "vdd", "VSS": "0"}
BLOCKS = ("xc1_", "xc2_", "xg_")


def node(name):
    if name in PORTS:
        return PORTS[name]
    for block in BLOCKS:
        if name.startswith(block):
            return block[:-1] + "." + name[len(block):].lower()
    return None


def loads(lines):
    kept, dropped, total = [], 0.0, 0.0
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor line not understood: {line}")
        try:
            value = float(fields[3])
        except ValueError:
            raise ValueError(f"line {number}: capacitor value not read: {line}") from None
        total += value
        a, b = node(fields[1]), node(fields[2])
        if a is None or b is None:
            dropped += value
            continue
        if a != b:
            kept.append((a, b, value))
    if not kept:
        raise ValueError("no capacitor on a named net")
    return kept, dropped, total


def main():
    parser = argparse.ArgumentParser(description="Write the drawn core's wiring loads for schematic benches.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    try:
        kept, dropped, total = loads(arguments.netlist.read_text().splitlines())
    except (OSError, ValueError) as error:
        sys.exit(f"wiring_loads: {arguments.netlist}: {error}")
    text = [f"* wiring of the drawn core, written by layout/wiring_loads.py from {arguments.netlist}",
            f"* {len(kept)} capacitors, {sum(v for *_, v in kept) * 1e15:.0f} fF; "
            f"{dropped * 1e15:.0f} fF on unnamed nets left out of {total * 1e15:.0f} fF"]
    text += [f"cwire{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(kept)]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(text) + "\n")
    print(f"wiring_loads: {text[1][2:]}")


if __name__ == "__main__":
    main()
