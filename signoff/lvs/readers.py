"""Which make targets and which source files read a given file of the tree.

Used by the planted-fault tests P-wl and P-ports (specification, section 9: "caught by K-lvs alone"):
the damaged file must pass every other check that reads it, so the tests first list those readers.
Two sources are read, and both are printed:
  1. make's own database (`make -p -q -r <probe>` in the tree, nothing is built; -r leaves out make's
     built-in rules, which match any file): every target that has
     the file as a prerequisite, directly or through other targets (explicit and pattern rules);
  2. a text search of the tree's source files (git ls-files) for lines that name the file, or that
     name a schematic `cells/.../*.spice` path in any form (not the extracted `.lvs.spice`/`.pex.spice`).
A reader that names the file in neither way (a path built from variables at run time) is not found by
this; the search in 2 is there to narrow that gap, not to close it.

Command line: python3 readers.py TREE FILE [FILE...]
"""
import re
import subprocess
import sys
from pathlib import Path

PROBE = "__lvs_readers_probe__"


def make_database(tree):
    """(variables, rules) from `make -p -q` in tree; rules are (targets, prerequisites) lists."""
    p = subprocess.run(["make", "-p", "-q", "-r", "--no-print-directory", PROBE], cwd=tree,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       env={k: v for k, v in __import__("os").environ.items()
                            if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")})
    text = p.stdout
    if "# Make data base" not in text:
        raise RuntimeError(f"make printed no database in {tree}:\n{text[-2000:]}")
    variables, rules = {}, []
    in_define = False
    for line in text.split("\n"):
        if line.startswith("define "):
            in_define = True
            continue
        if in_define:
            if line.startswith("endef"):
                in_define = False
            continue
        if not line or line.startswith("#") or line.startswith("\t"):
            continue
        m = re.match(r"^([A-Za-z0-9_.\-]+) (:=|=|\?=|\+=|::=) ?(.*)$", line)
        if m:
            variables[m.group(1)] = m.group(3)
            continue
        m = re.match(r"^(.+?)(::?)(?!=)\s*(.*)$", line)
        if not m:
            continue
        rest = m.group(3)
        if re.match(r"^\s*[A-Za-z0-9_.\-]+\s*(:=|=|\?=|\+=)", rest):
            continue  # target-specific variable
        targets = [t for t in m.group(1).split() if not re.match(r"^\.[A-Z_]+$", t)]  # not .PHONY etc.
        prereqs = [x for x in rest.replace("|", " ").split()]
        rules.append((targets, prereqs))
    return variables, rules


def _norm(tree, path):
    p = str(path)
    t = str(Path(tree).resolve())
    if p.startswith(t + "/"):
        p = p[len(t) + 1:]
    return p


def _matches(pattern, name):
    if "%" not in pattern:
        return pattern == name
    rx = "^" + re.escape(pattern).replace("%", "(.+)") + "$"
    return re.match(rx, name) is not None


def make_readers(tree, files):
    """Targets that depend on any of files, directly or transitively: {target: chain}."""
    _, rules = make_database(tree)
    rules = [([_norm(tree, t) for t in ts], [_norm(tree, q) for q in qs]) for ts, qs in rules]
    found = {}
    frontier = [(_norm(tree, f), [_norm(tree, f)]) for f in files]
    seen = set()
    while frontier:
        name, chain = frontier.pop()
        if name in seen:
            continue
        seen.add(name)
        for ts, qs in rules:
            if any(_matches(q, name) for q in qs):
                for t in ts:
                    if t not in found:
                        found[t] = chain + [t]
                        frontier.append((t, chain + [t]))
    return found


SCHEMATIC_RX = re.compile(r"\.spice\b")


def text_readers(tree, files, exclude=("tests/", "docs/", "signoff/lvs/", "signoff/lvs.mk")):
    """Source lines, outside `exclude`, that name one of files or a schematic cells/.../*.spice path."""
    names = {Path(f).name for f in files}
    ls = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=tree,
                        stdout=subprocess.PIPE, text=True, check=True).stdout.split("\n")
    hits = []
    for f in ls:
        if not f or any(f == e or f.startswith(e) for e in exclude) or f in {_norm(tree, x) for x in files}:
            continue
        if f.startswith("cells/") and f.endswith(".spice"):
            continue  # the schematics themselves
        p = Path(tree) / f
        if not p.is_file():
            continue
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            continue
        for n, line in enumerate(text.split("\n"), 1):
            if any(x in line for x in names):
                hits.append(f"{f}:{n}: {line.strip()[:120]}")
                continue
            if "cells" in line and SCHEMATIC_RX.search(line):
                # a `.spice` path that is not an extracted netlist (.lvs.spice / .pex.spice)
                rest = re.sub(r"\.(lvs|pex)\.spice\b", "", line)
                if SCHEMATIC_RX.search(rest):
                    hits.append(f"{f}:{n}: {line.strip()[:120]}")
    return hits


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    tree, files = argv[0], argv[1:]
    mk = make_readers(tree, files)
    print(f"make database (make -p -q -r {PROBE} in {tree}): targets that read {' '.join(files)}:")
    for t, chain in sorted(mk.items()):
        print(f"  {t}    <- {' <- '.join(reversed(chain[:-1]))}")
    if not mk:
        print("  (none)")
    hits = text_readers(tree, files)
    print("source lines outside tests/, docs/ and signoff/lvs that name them or a schematic path:")
    for h in hits:
        print(f"  {h}")
    if not hits:
        print("  (none)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
