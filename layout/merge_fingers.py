# ----------------------------------------------------------------------------
# merge_fingers.py  joins the extracted core's fingers into devices
# ----------------------------------------------------------------------------
# Magic writes every finger of a MOS device as a transistor of its own. The
# fingers that share all four nets, model and length are written back as one
# transistor with w and the junctions summed and nf the finger count, which
# the kit's models bin by w / nf as in the schematic. Capacitors and
# resistors are copied as they are.

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"parameter without a value: {item}")
        name, value = item.split("=", 1)
        values[name] = float(value)
    for name in SUMMED + ("l",):
        if name not in values:
            raise ValueError(f"transistor without {name}")
    return values


def merge(lines):
    out, groups, order = [], {}, []
    inside = False
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith(".subckt"):
            if inside:
                raise ValueError(f"line {number}: nested .subckt")
            inside = True
            out.append(text)
            continue
        if text.startswith(".ends"):
            if not inside:
                raise ValueError(f"line {number}: .ends without .subckt")
            for key in order:
                out.append(written(*groups[key]))
            groups, order, inside = {}, [], False
            out.append(text)
            continue
        if text.startswith("+"):
            raise ValueError(f"line {number}: continued lines are not read")
        match = MOS.match(text)
        if not match:
            if text.startswith(("X", "x", "M", "m")) and "fet" in text:
                raise ValueError(f"line {number}: transistor line not understood: {text}")
            out.append(text)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        # drain and source are interchangeable
        key = (model, gate, body, values["l"], *sorted((drain, source)))
        if key not in groups:
            totals = dict(values, nf=0.0, **{field: 0.0 for field in SUMMED})
            groups[key] = (name, drain, gate, source, body, model, totals)
            order.append(key)
        total = groups[key][6]
        for field in SUMMED:
            total[field] += values[field]
        total["nf"] += values.get("nf", 1.0)
    if inside:
        raise ValueError("netlist ends inside a .subckt")
    return out


def written(name, drain, gate, source, body, model, values):
    fields = " ".join(f"{field}={values[field]:.6g}" for field in ("w", "l", "nf", "ad", "as", "pd", "ps"))
    return f"{name} {drain} {gate} {source} {body} {model} {fields}"


def main():
    parser = argparse.ArgumentParser(description="Join the fingers of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    try:
        lines = arguments.netlist.read_text().splitlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise ValueError("no .subckt in the netlist")
        merged = merge(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {arguments.netlist}: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    print(f"merge_fingers: {before} fingers into {after} transistors, {arguments.out}")


if __name__ == "__main__":
    main()
