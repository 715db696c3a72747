# ----------------------------------------------------------------------------
# tables.py  gm/ID and driver delay tables from ngspice
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kahconveyamp.limits.toml"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

# instance, model, length
DEVICES = [
    ("xn0", "nfet_01v8_lvt", 0.15), ("xn1", "nfet_01v8_lvt", 0.35),
    ("xn2", "nfet_01v8_lvt", 0.5),
    ("xn3", "nfet_01v8_lvt", 1.0), ("xn4", "nfet_01v8_lvt", 2.0),
    ("xp1", "pfet_01v8_lvt", 0.35), ("xp2", "pfet_01v8_lvt", 0.5),
    ("xp3", "pfet_01v8_lvt", 1.0), ("xp4", "pfet_01v8_lvt", 2.0),
    ("xs1", "nfet_01v8", 0.15), ("xs2", "nfet_01v8", 0.5),
    ("xs3", "pfet_01v8", 0.15), ("xs4", "pfet_01v8", 0.5),
]
WIDTH_UM = 5.0
QUANTITIES = ["id", "gm", "gds", "vdsat", "cgg", "vth"]
GM_ID_POINTS = [8, 12, 15, 18, 20]
LOADS_FF = [10, 25, 50, 100, 200, 400]
# Below 10 nA/um the drain current is leakage, and gm/ID rises again.
MIN_DENSITY = 10e-9


def corners():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB
    if not kit.exists():
        raise SystemExit(f"tables: kit library not found: {kit}")
    return (f"* {corner['name']}\n.lib {kit} {corner['process']}\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")


def run_ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        raise SystemExit(f"tables: ngspice failed on {deck}, see its log")


def probe(instance, model, quantity):
    return f"@m.{instance}.msky130_fd_pr__{model}[{quantity}]"


def sweep_mos(corner, folder):
    saves = [probe(i, m, q) for i, m, _ in DEVICES for q in QUANTITIES]
    deck = folder / "mos.sp"
    deck.write_text(
        "gm/ID sweep\n" + header(corner)
        + f".include {ROOT / 'bench' / 'tables_mos.sp'}\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        + "save " + " ".join(saves) + "\n"
        + "dc vgn 0 1.8 0.005\n"
        + "wrdata mos_n.txt " + " ".join(s for s in saves if "__n" in s) + "\n"
        + "dc vgp 0 -1.8 -0.005\n"
        + "wrdata mos_p.txt " + " ".join(s for s in saves if "__p" in s) + "\n"
        + ".endc\n.end\n")
    run_ngspice(deck, folder)
    tables = {}
    for name in ("mos_n.txt", "mos_p.txt"):
        data = read_wrdata(folder / name)
        for instance, model, length in DEVICES:
            if probe(instance, model, "id") not in data:
                continue
            vgs = np.abs(data["v-sweep"])
            table = {"vgs": vgs}
            for quantity in QUANTITIES:
                table[quantity] = np.abs(data[probe(instance, model, quantity)])
            tables[(model, length)] = table
    for (model, length), table in tables.items():
        write_csv(folder / f"{model}_L{length:g}.csv", table)
    return tables


def read_wrdata(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"tables: garbled ngspice output {path}")
    values = np.array(rows, dtype=float)
    return {name: values[:, column] for column, name in enumerate(names)}


def write_csv(path, table):
    columns = ["vgs", "id", "gm", "gds", "vdsat", "cgg", "vth"]
    with open(path, "w") as handle:
        handle.write(",".join(columns) + ",id_per_um,gm_id,gm_gds,ft_ghz\n")
        for k in range(len(table["vgs"])):
            derived = figures(table, k)
            handle.write(",".join(f"{table[c][k]:.6g}" for c in columns)
                         + "," + ",".join(f"{d:.6g}" for d in derived) + "\n")


def figures(table, k):
    current = max(table["id"][k], 1e-18)
    id_per_um = current / WIDTH_UM * 1e6
    gm_id = table["gm"][k] / current
    gm_gds = table["gm"][k] / max(table["gds"][k], 1e-18)
    ft_ghz = table["gm"][k] / (2 * np.pi * max(table["cgg"][k], 1e-21)) / 1e9
    return id_per_um, gm_id, gm_gds, ft_ghz


def at_gm_id(table, target):
    gm_id = table["gm"] / np.maximum(table["id"], 1e-18)
    for k in range(len(gm_id) - 1, 0, -1):
        if table["id"][k] / WIDTH_UM < MIN_DENSITY:
            break
        if gm_id[k] >= target:
            return k
    return None


def sweep_driver(corner, folder):
    deck = folder / "driver.sp"
    loads = " ".join(f"{c}f" for c in LOADS_FF)
    half = corner["vdd"] / 2
    deck.write_text(
        "driver delay\n" + header(corner)
        + f".include {ROOT / 'bench' / 'tables_driver.sp'}\n"
        + ".control\nset num_threads=1\n"
        + f"foreach load {loads}\n"
        + "alterparam cload=$load\nreset\n"
        + "tran 5p 12n\n"
        + f"meas tran tphl trig v(mid) val={half} rise=1 targ v(out) val={half} fall=1\n"
        + f"meas tran tplh trig v(mid) val={half} fall=1 targ v(out) val={half} rise=1\n"
        + "echo \"load $load tphl $&tphl tplh $&tplh\"\n"
        + "end\n.endc\n.end\n")
    run_ngspice(deck, folder)
    rows = []
    for line in (folder / "driver.log").read_text().split("\n"):
        if line.startswith("load "):
            words = line.split()
            rows.append((words[1], float(words[3]), float(words[5])))
    if len(rows) != len(LOADS_FF):
        raise SystemExit("tables: driver sweep is missing loads, see driver.log")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    lines = ["# Device tables", "",
             f"W = {WIDTH_UM} um, |VDS| = 0.6 V, VSB = 0. Written by model/tables.py.", ""]
    for corner in corners():
        folder = out / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        tables = sweep_mos(corner, folder)
        lines += [f"## {corner['name']} ({corner['process']}, {corner['vdd']} V, "
                  f"{corner['temp']} C)", "",
                  "| device | L um | gm/ID | VGS V | ID/W uA/um | gm/gds | Vdsat V | fT GHz | Vth V |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for (model, length), table in sorted(tables.items()):
            for target in GM_ID_POINTS:
                k = at_gm_id(table, target)
                if k is None:
                    continue
                id_per_um, gm_id, gm_gds, ft_ghz = figures(table, k)
                lines.append(f"| {model} | {length:g} | {target} | {table['vgs'][k]:.3f} | "
                             f"{id_per_um:.3g} | {gm_gds:.1f} | {table['vdsat'][k]:.3f} | "
                             f"{ft_ghz:.2f} | {table['vth'][k]:.3f} |")
        lines += ["", "Switch driver (nfet_01v8 1/0.15, pfet_01v8 2/0.15):", "",
                  "| load fF | tPHL ps | tPLH ps |", "|---|---|---|"]
        for load, tphl, tplh in sweep_driver(corner, folder):
            lines.append(f"| {load} | {tphl * 1e12:.0f} | {tplh * 1e12:.0f} |")
        lines.append("")
    (out / "summary.md").write_text("\n".join(lines))
    print(f"tables written to {out}")


if __name__ == "__main__":
    sys.exit(main())
