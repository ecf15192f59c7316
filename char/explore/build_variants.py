#!/usr/bin/env python3
"""Build the layout variants of the select study (char/explore/layout_variants.tsv) and extract them
with parasitic C, each in its own folder build/explore/lay/<name>/, with the project's own generator
(gen/build_cell.tcl, gen/extract_cell.tcl) run as `make cells` runs it.

A variant's source is `cell` (the recipe of cells/mux2i_1 with the overrides of its row merged into its
_defaults by a wrapper recipe written into the variant's folder) or a commit (the generator and the
mux2i_1 recipe of that commit, taken by `git archive` into the variant's folder and built as they were).
Writes <folder>/variant.json (name, text, sites) for study.py. Any failure stops the run (exit 1).
usage: build_variants.py [NAME ...]      (all rows when no name is given)
"""
import csv
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
TOP = HERE.parent.parent
B = Path(os.environ.get("B", TOP / "build"))
CELL = "abtgate__mux2i_1"
RC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def rows():
    with open(HERE / "layout_variants.tsv") as f:
        return list(csv.DictReader(f, delimiter="\t"))


def magic(folder, script, *args):
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RC), str(script), *args], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / (Path(script).stem + ".log")).write_text(p.stdout)
    if p.returncode != 0:
        raise RuntimeError(f"{folder.name}: {Path(script).name} exit {p.returncode}: {p.stdout[-800:]}")


def build(row):
    name = row["name"]
    folder = B / "explore" / "lay" / name
    subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.mkdir(parents=True)
    if row["source"] == "cell":
        gen = TOP / "gen"
        recipe = folder / f"{CELL}.recipe.tcl"
        over = "" if row["overrides"] == "-" else row["overrides"]
        recipe.write_text(
            f"# select study variant {name}: the recipe of cells/mux2i_1 with these _defaults: {over or 'none'}\n"
            f"source {TOP / 'cells' / 'mux2i_1' / (CELL + '.tcl')}\n"
            "rename ::abtgate::mux2i_1::_defaults ::abtgate::mux2i_1::_defaults_cell\n"
            "proc ::abtgate::mux2i_1::_defaults {} {\n"
            f"    return [dict merge [::abtgate::mux2i_1::_defaults_cell] {{{over}}}]\n}}\n")
    else:
        if not re.fullmatch(r"[0-9a-f]{7,40}", row["source"]):
            raise RuntimeError(f"{name}: source {row['source']!r} is neither `cell` nor a commit")
        src = folder / "src"
        src.mkdir()
        a = subprocess.run(f"git archive {row['source']} gen cells/mux2i_1 | tar -x -C {src}", shell=True,
                           cwd=TOP, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if a.returncode != 0:
            raise RuntimeError(f"{name}: git archive {row['source']} failed: {a.stdout[-400:]}")
        gen = src / "gen"
        recipe = src / "cells" / "mux2i_1" / f"{CELL}.tcl"
    magic(folder, gen / "build_cell.tcl", str(recipe), CELL)
    magic(folder, gen / "extract_cell.tcl", CELL)
    for ext in ("gds", "pex.spice", "ext"):
        if not (folder / f"{CELL}.{ext}").is_file():
            raise RuntimeError(f"{name}: no {CELL}.{ext} written")
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY", (folder / f"{CELL}.lef").read_text(), re.M)
    if not m:
        raise RuntimeError(f"{name}: no SIZE in the LEF")
    sites = round(float(m.group(1)) / 0.48)
    if abs(sites * 0.48 - float(m.group(1))) > 1e-6:
        raise RuntimeError(f"{name}: width {m.group(1)} is not a whole number of sites")
    (folder / "variant.json").write_text(json.dumps({"name": name, "text": row["text"], "sites": sites,
                                                      "source": row["source"], "overrides": row["overrides"]}))
    return f"{name}={folder}"


def main(names):
    todo = [r for r in rows() if not names or r["name"] in names]
    if names and len(todo) != len(names):
        print(f"build_variants: unknown variant among {names}")
        return 1
    with ThreadPoolExecutor(max_workers=int(os.environ.get("BENCH_JOBS", "2"))) as ex:
        futs = [ex.submit(build, r) for r in todo]
        try:
            specs = [f.result() for f in futs]
        except RuntimeError as e:
            print(f"build_variants: {e}")
            return 1
    (B / "explore" / "lay" / "specs.txt").write_text("\n".join(specs) + "\n")
    print("\n".join(specs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
