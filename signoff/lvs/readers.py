"""Which make targets, derived files and scripts read a given source file of the tree.

Used by the planted-fault tests P-wl and P-ports (specification, section 9: "caught by K-lvs alone"):
the damaged copy must pass every other check that reads the patched file, so the tests first list
those readers. What is read, and printed:
  1. make's own database (`make -p -q -r` in the tree; nothing is built; -r leaves out make's built-in
     rules, which match any file; see make_database for .SECONDEXPANSION): every target that has the
     file as a prerequisite, directly or through other targets (explicit and pattern rules);
  2. of those, the derived files made directly from the patched file: assess() remakes each in the
     damaged copy and compares it byte for byte with the undamaged build; a derived file that differs
     carries the damage on to its own readers, and its run-time readers are listed;
  3. a text search of the tree's scripts and make fragments (git ls-files; not tests/, docs/ or
     K-lvs's own files) for lines that name a schematic (a `.spice` path that is not `.lvs.spice`,
     `.pex.spice` or `.lib.spice`) or the file itself. A hit is accounted for when it is a make rule
     line (already in 1), the script is run by the recipe of a target found in 1, or the script is
     run only by recipes of targets that are no check: neither a check target (K-*, check) nor a
     prerequisite of one, directly or through other targets (such a script, whatever it reads,
     changes no check's result; the select study of char/explore is one).
A reader that names the file in none of these ways (a path built at run time from other names) is not
found; 3 narrows that gap, it does not close it.

Command line: python3 readers.py TREE FILE [FILE...]   (lists; it remakes and compares nothing)
"""
import filecmp
import os
import re
import subprocess
import sys
from pathlib import Path

PROBE = "__lvs_readers_probe__"
OWN = ("tests/", "docs/", "signoff/lvs/", "signoff/lvs.mk")


def _env():
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}


def _parse_database(text):
    """(variables, rules, recipes, phony) from the text of `make -p`."""
    variables, rules, recipes, phony = {}, [], {}, set()
    in_define = False
    last = None
    for line in text.split("\n"):
        if line.startswith("define "):
            in_define = True
            continue
        if in_define:
            if line.startswith("endef"):
                in_define = False
            continue
        if line.startswith("\t") and last is not None:
            for t in last:
                recipes.setdefault(t, []).append(line[1:])
            continue
        if not line or line.startswith("#"):
            if not line:
                last = None
            continue
        m = re.match(r"^([A-Za-z0-9_.\-]+) (:=|=|\?=|\+=|::=) ?(.*)$", line)
        if m:
            variables[m.group(1)] = m.group(3)
            last = None
            continue
        m = re.match(r"^(.+?)(::?)(?!=)\s*(.*)$", line)
        if not m:
            continue
        rest = m.group(3)
        if re.match(r"^\s*[A-Za-z0-9_.\-]+\s*(:=|=|\?=|\+=)", rest):
            continue  # target-specific variable
        names = m.group(1).split()
        if names == [".PHONY"]:
            phony.update(rest.split())
        targets = [t for t in names if not re.match(r"^\.[A-Z_]+$", t)]  # not .PHONY etc.
        rules.append((targets, rest.replace("|", " ").split()))
        last = targets
    return variables, rules, recipes, phony


def _make_p(tree, goals):
    p = subprocess.run(["make", "-p", "-q", "-r", "--no-print-directory", *goals], cwd=tree,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=_env())
    if "# Make data base" not in p.stdout:
        raise RuntimeError(f"make printed no database in {tree}:\n{p.stdout[-2000:]}")
    return p.stdout


def make_database(tree):
    """(variables, rules, recipes, phony) from make's database in tree; nothing is built.

    `make -p -q -r <probe>` (a goal that does not exist) gives every rule. Prerequisites written for
    .SECONDEXPANSION are printed unexpanded there; make expands them only for targets it considers, so
    a second `make -p -q -r <those targets>` prints them expanded. Targets whose recipe calls $(MAKE)
    or starts with '+' are left out of that second pass (make runs such lines even under -q)."""
    variables, rules, recipes, phony = _parse_database(_make_p(tree, [PROBE]))
    second = sorted({t for ts, qs in rules for t in ts
                     if any("$" in q for q in qs) and "%" not in t
                     and not any("$(MAKE)" in r or "${MAKE}" in r or r.lstrip().startswith("+")
                                 for r in recipes.get(t, []))})
    if second:
        _, rules2, _, _ = _parse_database(_make_p(tree, second))
        expanded = {}
        for ts, qs in rules2:
            for t in ts:
                if t in second and not any("$" in q for q in qs):
                    expanded.setdefault(t, set()).update(qs)
        rules = rules + [([t], sorted(q)) for t, q in expanded.items()]
    return variables, rules, recipes, phony


def _norm(tree, path):
    p = str(path)
    t = str(Path(tree).resolve())
    return p[len(t) + 1:] if p.startswith(t + "/") else p


def _matches(pattern, name):
    if "%" not in pattern:
        return pattern == name
    return re.match("^" + re.escape(pattern).replace("%", "(.+)") + "$", name) is not None


def make_readers(tree, files, db=None):
    """Targets that depend on any of files, directly or transitively: {target: chain from the file}."""
    _, rules, _, _ = db or make_database(tree)
    rules = [([_norm(tree, t) for t in ts], [_norm(tree, q) for q in qs]) for ts, qs in rules]
    found, seen = {}, set()
    frontier = [(_norm(tree, f), [_norm(tree, f)]) for f in files]
    while frontier:
        name, chain = frontier.pop(0)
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


def _sources(tree):
    ls = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=tree,
                        stdout=subprocess.PIPE, text=True, check=True).stdout.split("\n")
    for f in ls:
        if not f or any(f == e or f.startswith(e) for e in OWN):
            continue
        if f.startswith("cells/") and f.endswith(".spice"):
            continue  # the schematics themselves
        if not (f.endswith((".py", ".tcl", ".sh", ".mk", ".sdc")) or Path(f).name == "Makefile"):
            continue
        p = Path(tree) / f
        try:
            yield f, p.read_text()
        except (UnicodeDecodeError, OSError):
            continue


def source_readers(tree, files):
    """[(file, line number, line)] of script and make-fragment lines naming a schematic or one of files."""
    names = {Path(f).name for f in files}
    hits = []
    for f, text in _sources(tree):
        for n, line in enumerate(text.split("\n"), 1):
            if line.strip().startswith("#"):
                continue  # a comment reads nothing
            rest = re.sub(r"(lvs|pex|lib)\.spice\b", "", line)
            if any(x in line for x in names) or re.search(r"\.spice\b", rest):
                hits.append((f, n, line))
    return hits


def kind_readers(tree, suffix):
    """[(file, line number, line)] of script lines that build a per-cell file name ending in suffix
    from a variable (`{cell}.json`, `$c.json`, `$(c).json`); fixed names (`fill.json`) are left out."""
    rx = re.compile(r"(\}|\$\w+|\$\{\w+\}|\))" + re.escape(suffix) + r"\b")
    return [(f, n, line) for f, text in _sources(tree) if not f.endswith(".mk") and f != "Makefile"
            for n, line in enumerate(text.split("\n"), 1)
            if rx.search(line) and not line.strip().startswith("#")]


def _run_by(tree, recipes, targets, script):
    """Targets among `targets` whose recipe runs `script`, or runs a Python script of the same folder
    that imports it as a module."""
    out = set()
    stem, folder = Path(script).stem, str(Path(script).parent)
    for t in targets:
        for line in _recipe(tree, recipes, t):
            if script in line:
                out.add(t)
                continue
            if script.endswith(".py"):
                for m in re.finditer(r"(?:^|[\s/])(" + re.escape(folder) + r"/[\w.-]+\.py)\b", line):
                    q = Path(tree) / m.group(1)
                    if q.is_file() and re.search(rf"^\s*(import|from)\s+{re.escape(stem)}\b",
                                                 q.read_text(errors="replace"), re.M):
                        out.add(t)
    return sorted(out)


_VARS = {}


def _expand(text, variables, depth=0):
    """Replace $(NAME) and ${NAME} by the variable's value (recursively); leave functions as written."""
    if depth > 8:
        return text

    def sub(m):
        name = m.group(1) or m.group(2)
        return _expand(variables[name], variables, depth + 1) if name in variables else m.group(0)
    return re.sub(r"\$\(([A-Za-z0-9_]+)\)|\$\{([A-Za-z0-9_]+)\}", sub, text)


def _recipe(tree, recipes, target):
    """The recipe lines of target (its own, or those of the pattern rules that match it), with plain
    variable references expanded and the tree's path made relative."""
    out = []
    root = str(Path(tree).resolve()) + "/"
    for t, r in recipes.items():
        if _matches(_norm(tree, t), target):
            out += [_expand(x, _VARS.get(str(tree), {})).replace(root, "") for x in r]
    return out


def _rule_of(tree, f, n):
    """For a recipe line n of make fragment f: the targets of the rule it belongs to (expanded)."""
    lines = (Path(tree) / f).read_text().split("\n")
    k = n - 1
    while k > 0 and (lines[k].startswith("\t") or lines[k - 1].rstrip().endswith("\\")):
        k -= 1
    if lines[k].startswith("\t") or ":" not in lines[k]:
        return []
    head = lines[k].split(":")[0]
    root = str(Path(tree).resolve()) + "/"
    return _expand(head, _VARS.get(str(tree), {})).replace(root, "").split()


def _gen_script(tree, recipes, target):
    """The first script named in target's recipe (the one that writes it), or None."""
    for line in _recipe(tree, recipes, target):
        m = re.search(r"([\w./-]+\.(?:py|tcl|sh))\b", line)
        if m:
            return _norm(tree, m.group(1))
    return None


def _check_closure(tree, db):
    """Every target a check reaches: the check targets (K-*, check) and their prerequisites, directly
    or through other targets (explicit and pattern rules, the stem carried over)."""
    _, rules, _, _ = db
    rules = [([_norm(tree, t) for t in ts], [_norm(tree, q) for q in qs]) for ts, qs in rules]
    frontier = sorted({t for ts, _ in rules for t in ts if re.match(r"^K-[\w-]+$", t) or t == "check"})
    seen = set()
    while frontier:
        name = frontier.pop()
        if name in seen:
            continue
        seen.add(name)
        for ts, qs in rules:
            for t in ts:
                if "%" not in t:
                    if t == name:
                        frontier += qs
                    continue
                m = re.match("^" + re.escape(t).replace("%", "(.+)") + "$", name)
                if m:
                    frontier += [q.replace("%", m.group(1)) for q in qs]
    return seen


def _all_targets(tree, db):
    _, rules, recipes, _ = db
    names = {_norm(tree, t) for ts, _ in rules for t in ts} | {_norm(tree, t) for t in recipes}
    return sorted(n for n in names if "%" not in n)


def assess(tree, reference, files, remake=True):
    """Readers of files in the damaged copy `tree`; `reference` is the undamaged tree (with its build).

    Returns (lines, to_run, problems): a record to print; the K-* check targets other than K-lvs that
    read the files and may see the damage (the caller runs them on the copy; each must pass); and
    problems that leave the claim "no other check sees the damage" unshown. A check that reads the
    files only through derived files that come out byte-identical when remade is not in to_run: its
    inputs are unchanged, and the record says so."""
    db = make_database(tree)
    variables, _, recipes, phony = db
    _VARS[str(tree)] = variables
    mk = make_readers(tree, files, db)
    lines, problems = [], []
    lines.append(f"make database (make -p -q -r in {tree}): targets that read {' '.join(files)}:")
    lines += [f"  {t}  <- {' <- '.join(reversed(c[:-1]))}" for t, c in sorted(mk.items())] or ["  (none)"]
    checks = sorted(t for t in mk if re.match(r"^K-[\w-]+$", t) and t != "K-lvs")
    # derived files made directly from the patched file: remade in the copy, compared with the reference
    direct = sorted(t for t, c in mk.items() if len(c) == 2 and t not in phony and "%" not in t)
    same, differ = set(), set()
    for t in direct:
        ref = Path(reference) / t
        new = Path(tree) / t
        if not remake:
            lines.append(f"  derived {t}: not remade (remake=False)")
            continue
        if not ref.is_file():
            lines.append(f"  derived {t}: not in the undamaged build, not compared")
            problems.append(f"derived file {t} is not built in the undamaged tree; its content was not compared")
            continue
        r = subprocess.run(["make", "--no-print-directory", str(new)], cwd=tree, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, env=_env())
        if r.returncode != 0 or not new.is_file():
            lines.append(f"  derived {t}: remaking it in the damaged copy failed (exit {r.returncode})")
            problems.append(f"derived file {t} could not be remade in the damaged copy:\n{r.stdout[-800:]}")
        elif filecmp.cmp(ref, new, shallow=False):
            same.add(t)
            lines.append(f"  derived {t}: remade in the damaged copy, byte-identical to the undamaged build")
        else:
            differ.add(t)
            suffix = "".join(Path(t).suffixes[-1:])
            lines.append(f"  derived {t}: remade in the damaged copy, DIFFERS from the undamaged build")
            for f, n, line in kind_readers(tree, suffix):
                if f == _gen_script(tree, recipes, t):
                    continue  # the script that writes it
                run_by = _run_by(tree, recipes, list(mk), f)
                lines.append(f"    reads per-cell {suffix} files at run time: {f}:{n}: {line.strip()[:80]}"
                             + (f"  [run by {', '.join(run_by)}]" if run_by else "  [run by no target found above]"))
                if not run_by:
                    problems.append(f"{f}:{n} reads per-cell {suffix} files at run time and no target that make's "
                                    f"database links to the patched file runs it; its check was not run on the copy")
    # checks reached only through derived files that came out byte-identical see unchanged inputs
    to_run, unchanged = [], []
    for c in checks:
        via = mk[c][1:-1]
        if via and via[0] in same and not any(x in differ for x in via):
            unchanged.append(c)
        else:
            to_run.append(c)
    for c in unchanged:
        lines.append(f"  {c}: reads it only through {mk[c][1]}, which is byte-identical; inputs unchanged, not re-run")
    # scripts and fragments that name a schematic
    hits = source_readers(tree, files)
    closure = everyone = None
    lines.append("script and make-fragment lines (outside tests/, docs/, K-lvs's files) naming a schematic:")
    if not hits:
        lines.append("  (none)")
    for f, n, s in hits:
        fragment = f.endswith(".mk") or Path(f).name == "Makefile"
        rule_line = fragment and not s.startswith("\t")
        rule_targets = _rule_of(tree, f, n) if fragment and not rule_line else []
        owner = [t for t in rule_targets if t in mk]
        # a rule that declares schematics as prerequisites, though not this one, reads other cells
        declares = [t for t in rule_targets if t not in mk and any(
            re.match(r"^cells/[^/]+/[^/]+\.spice$", _norm(tree, q))
            for ts, qs in db[1] if t in [_norm(tree, x) for x in ts] for q in qs)]
        run_by = _run_by(tree, recipes, list(mk), f)
        if rule_line:
            how = "a make rule line, in the database above"
        elif owner:
            how = f"in the recipe of {', '.join(owner)}, in the database above"
        elif declares:
            how = (f"in the recipe of {', '.join(declares)}, whose declared prerequisites name other "
                   "schematics, not this one")
        elif run_by:
            how = f"run by the recipe of {', '.join(run_by)}"
        else:
            if closure is None:
                closure = _check_closure(tree, db)
                everyone = _all_targets(tree, db)
            by = [] if fragment else _run_by(tree, recipes, everyone, f)
            if by and not any(t in closure for t in by):
                how = (f"run only by the recipe of {', '.join(by)}, which is no check (K-*, check) and no "
                       "prerequisite of one")
            else:
                how = "NOT accounted for by make's database"
                problems.append(f"{f}:{n} names a schematic and is run by no target found above"
                                + (f" (run by {', '.join(by)}, which a check reaches)" if by else "")
                                + f": {s.strip()[:100]}")
        lines.append(f"  {f}:{n}: {s.strip()[:100]}  [{how}]")
    lines.append("other checks (K-*) in the database that read it: " + (" ".join(checks) or "none")
                 + "; to run on the damaged copy: " + (" ".join(to_run) or "none"))
    return lines, to_run, problems


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    tree, files = argv[0], argv[1:]
    lines, checks, problems = assess(tree, tree, files, remake=False)
    print("\n".join(lines))
    for p in problems:
        print(f"problem: {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
