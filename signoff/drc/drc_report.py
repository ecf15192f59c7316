#!/usr/bin/env python3
"""Reports of K-drc-magic and K-drc-klayout (abtgate specification, section 6: limit 0 errors).

Usage: drc_report.py magic|klayout PLACEMENT_DIR CELL_DIR RUN_DIR REPORT ["NAME NAME ..."]

The optional last argument names the placements judged (the check's cells of CHECK_CELLS, and the arrays
when CHECK_ARRAYS is yes: signoff/physical.mk); each must be a placement of placements.json, and an empty
list fails. Without it, every placement of placements.json is judged.

magic:   reads RUN_DIR/<name>.magic.txt (magic_drc.tcl) and <name>.magic.log of every placement of
         placements.json. The .txt must name the style drc(full), list the placement's instances with
         a bounding box that holds the instance's abutment box, count one error per box of
         `drc listall why`, and end with `done`; the log must say that each cell used was read (Magic
         makes an empty cell for a view it cannot read and goes on, and DRC then finds nothing in it),
         and every line of the log must be one that a clean read and DRC run prints (MAGIC_LOG_LINES):
         a line in which Magic says it skipped or ignored a line of a .mag it read (its cell reader's
         "Skipping bad property line: ...", "Skipping bad \"rlabel\" line: ...", "Ignoring unknown
         ...", "Malformed ...", "Cannot read ...") fails the placement with that line, and so does any
         other line the reader does not know (an unparsed line is never a pass).
klayout: reads, for each placement and each of the two kit decks, RUN_DIR/<deck>/<name>.lyrdb and
         <name>.klayout.log, deck `mr` (sky130A_mr.drc with -rd feol, beol, offgrid true) and deck
         `lydrc` (the run-time copy of sky130A.lydrc with FEOL = true, named sky130A_feol.lydrc).
         For each deck the lyrdb must parse, be written by that deck's script, name the placement as
         top cell and hold the categories of each rule group the check switches on: a deck writes no
         category of a group that is off, so the categories show that the group ran (measured with
         the kit's decks: sky130A.lydrc as shipped writes none of difftap.2, licon.11, licon.11a,
         poly.1a, hvi.1, rfdiode.2). The log must end as the deck ends a full run (sky130A_mr.drc:
         its closing `release` line; sky130A.lydrc: `Writing report database: .../<name>.lyrdb ..`
         and then `Total elapsed: ...`) and hold no error. Every <item> is an error. The report has
         one line per placement with each deck's count.
Writes REPORT with every error (rule and its text as the deck's script gives it, coordinates in um, and
the instances under it); exits 1 on any error and on any missing, truncated or unparsable input.
"""
import html
import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

UM = 0.005  # Magic internal unit in um (sky130A)
# the two decks of K-drc-klayout: run sub-folder -> what the reader asks of its outputs
DECKS = {
    "mr": {"label": "sky130A_mr.drc", "script": "sky130A_mr.drc",
           "groups": {"FEOL": ("poly.1a", "difftap.1"), "BEOL": ("li.1", "m1.1"), "OFFGRID": ("m1_OFFGRID",)}},
    "lydrc": {"label": "sky130A.lydrc", "script": "sky130A_feol.lydrc",
              # difftap.2 (W >= 0.42, 0.36 inside areaid.sc) and licon.11/11a come from the first FEOL
              # block of the deck, hvi.1 and rfdiode.2 from its second
              "groups": {"FEOL": ("difftap.2", "licon.11", "licon.11a", "poly.1a", "hvi.1", "rfdiode.2"),
                         "BEOL": ("li.1", "m1.1"), "OFFGRID": ("m1_OFFGRID",)}},
}


class Bad(Exception):
    pass


def load_manifest(pdir, cdir):
    try:
        man = json.loads((pdir / "placements.json").read_text())
    except (OSError, ValueError) as e:
        raise Bad(f"cannot read {pdir / 'placements.json'}: {e}") from e
    size = {}
    for p in man["placements"]:
        for i in p["instances"]:
            c = i["cell"]
            if c not in size:
                j = json.loads((cdir / c / f"{c}.json").read_text())
                size[c] = (round(j["width"] / UM), round(j["height"] / UM))
    return man, size


def under(insts, size, box):
    """instances (name cell orient) whose abutment box touches box (internal units)"""
    x1, y1, x2, y2 = box
    hit = []
    for i in insts:
        w, h = size[i["cell"]]
        if i["x"] <= x2 and x1 <= i["x"] + w and i["y"] <= y2 and y1 <= i["y"] + h:
            hit.append(f"{i['inst']}({i['orient']})")
    return hit


# The lines of the log of one K-drc-magic run (magic_drc.tcl, Magic 8.3.629 in batch with the kit's
# magicrc) that a clean read of the placement and its cells and a DRC run print, each matched whole
# (surrounding blanks stripped). Any other line fails the placement (check_magic_log).
MAGIC_LOG_LINES = [re.compile(p) for p in (
    r"",
    r"Magic 8\.3 revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to (?:WIRING|NETLIST|PICK|BOX) tool\.",
    r"Sourcing design \.magicrc for technology sky130A \.\.\.",
    r"2 Magic internal units = 1 Lambda",
    r"Input style sky130\(\): scaleFactor=2, multiplier=2",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"ubm",
    r"Scaled tech values by 2 / 1 to match internal grid scaling",
    r"Loading sky130A Device Generator Menu \.\.\.",
    r'Loading ".*/magic_drc\.tcl" from command line\.',
    r"Cell \S+ read from (?:current working directory|path \S+)",
    r"Scaled magic input cell \S+ geometry by factor of 2",
    r'DRC style is now "drc\(full\)"',
    r"Loading DRC CIF style\.",
    r"No errors found\.",
    r"magic_drc\.tcl: \S+: \d+ error boxes",
)]
# Magic 8.3.629's cell reader (database/DBio.c) reports a line of a .mag that it skipped or ignored with
# one of these beginnings, and reads on
MAGIC_SKIPPED = re.compile(r"^(?:Skipping bad |Ignoring |Malformed |Cannot read |Mask-hint |"
                           r"Plane type specified |Warning: label )")


def check_magic_log(name, log, logtext):
    """every line of a placement's Magic log is one of MAGIC_LOG_LINES; a line in which Magic says it
    skipped a line of its input is named as such (Bad), and so is any other unknown line"""
    lines = [ln.strip() for ln in logtext.splitlines()]
    skipped = [ln for ln in lines if MAGIC_SKIPPED.match(ln)]
    if skipped:
        raise Bad(f"{name}: Magic skipped a line of its input ({len(skipped)} such lines in {log}): "
                  f"{skipped[0]}")
    unknown = [ln for ln in lines if not any(p.fullmatch(ln) for p in MAGIC_LOG_LINES)]
    if unknown:
        raise Bad(f"{name}: unparsed line in the Magic log {log} ({len(unknown)} such lines): {unknown[0]!r}")


def check_magic(p, rdir, size):
    name = p["name"]
    f = rdir / f"{name}.magic.txt"
    if not f.is_file():
        raise Bad(f"{name}: missing {f} (Magic did not run or crashed)")
    lines = f.read_text().splitlines()
    style, insts, errors, done = None, {}, [], False
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if done:
            raise Bad(f"{name}: text after 'done' in {f}: {ln!r}")
        if t[0] == "style" and len(t) == 2:
            style = t[1]
        elif t[0] == "inst" and len(t) == 7:
            insts[t[1]] = (t[2], tuple(int(v) for v in t[3:7]))
        elif t[0] == "error" and len(t) >= 6:
            errors.append((tuple(int(v) for v in t[1:5]), ln.split(None, 5)[5]))
        elif t[0] == "tiles" and len(t) == 2 and t[1].isdigit():
            pass
        elif t[0] == "done" and len(t) == 1:
            done = True
        else:
            raise Bad(f"{name}: unparsed line in {f}: {ln!r}")
    if not done:
        raise Bad(f"{name}: {f} has no 'done' line (the DRC run did not finish)")
    if style != "drc(full)":
        raise Bad(f"{name}: DRC style was {style!r}, not drc(full)")
    want = {i["inst"]: i for i in p["instances"]}
    if set(insts) != set(want):
        raise Bad(f"{name}: Magic loaded instances {len(insts)}, the placement has {len(want)}")
    for n, (c, (x1, y1, x2, y2)) in insts.items():
        i = want[n]
        w, h = size[i["cell"]]
        if c != i["cell"] or not (x1 <= i["x"] and y1 <= i["y"] and x2 >= i["x"] + w and y2 >= i["y"] + h):
            raise Bad(f"{name}: instance {n} of {c} has bounding box {x1} {y1} {x2} {y2}, which does not hold "
                      f"its abutment box (did {i['cell']} load?)")
    # Magic makes an empty cell for a view it cannot read and goes on: its log names each cell it read
    log = rdir / f"{name}.magic.log"
    if not log.is_file():
        raise Bad(f"{name}: missing {log}")
    logtext = log.read_text(errors="replace")
    bad_read = re.findall(r"^.*(?:couldn't be read|Failed on cell).*$", logtext, re.M)
    if bad_read:
        raise Bad(f"{name}: Magic could not read a cell: {bad_read[0].strip()}")
    for c in sorted({i["cell"] for i in p["instances"]} | {name}):
        if not re.search(rf"^Cell {re.escape(c)} read from ", logtext, re.M):
            raise Bad(f"{name}: the Magic log does not say that {c} was read")
    check_magic_log(name, log, logtext)
    out = []
    for b, why in errors:
        out.append(f"  {why} at ({b[0] * UM:.3f}, {b[1] * UM:.3f})-({b[2] * UM:.3f}, {b[3] * UM:.3f}) um; "
                   f"under {', '.join(under(p['instances'], size, b)) or 'no instance'}")
    return len(errors), out, f"{len(insts)} instances loaded, style drc(full)"


EDGE_NUM = re.compile(r"-?\d+(?:\.\d+)?")


def klayout_log_end(deck, name, log, f, lines):
    """the log ends as the deck ends a full run"""
    if deck == "mr":
        if not lines or not lines[-1].startswith("release "):
            raise Bad(f"{name}: {log} does not end with the deck's 'release' line (the run did not finish)")
        return
    if len(lines) < 2 or not lines[-1].startswith("Total elapsed:") \
            or not lines[-2].startswith("Writing report database: "):
        raise Bad(f"{name}: {log} does not end with 'Writing report database: ..' and 'Total elapsed:' "
                  f"(the run did not finish)")
    written = lines[-2][len("Writing report database: "):].rsplit(" ..", 1)[0].strip()
    if Path(written).name != f.name:
        raise Bad(f"{name}: {log} says the report went to {written}, not to a {f.name}")


OUTPUT_CALL = re.compile(r"""\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)""")


def deck_descriptions(script):
    """rule name -> every description the deck gives it. The lyrdb keeps one description per category,
    the last one written: sky130A.lydrc writes its 0.42 um width rule and its 0.36 um one inside
    areaid.sc both as difftap.2, and the lyrdb then names the 0.36 um rule for either."""
    try:
        text = html.unescape(Path(script).read_text(errors="replace"))
    except OSError:
        return {}
    out = {}
    for n, d in OUTPUT_CALL.findall(text):
        if d not in out.setdefault(n, []):
            out[n].append(d)
    return out


def check_klayout(p, rdir, size, deck):
    spec = DECKS[deck]
    name = p["name"]
    f = rdir / deck / f"{name}.lyrdb"
    log = rdir / deck / f"{name}.klayout.log"
    if not log.is_file():
        raise Bad(f"{name}: missing {log} (KLayout did not run)")
    lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
    if re.search(r"^ERROR|\bERROR:", "\n".join(lines), re.M):
        raise Bad(f"{name}: {log} reports an error")
    klayout_log_end(deck, name, log, f, lines)
    if not f.is_file():
        raise Bad(f"{name}: missing {f}")
    try:
        root = ET.parse(f).getroot()
    except ET.ParseError as e:
        raise Bad(f"{name}: {f} does not parse: {e}") from e
    if root.tag != "report-database":
        raise Bad(f"{name}: {f} is not a report database")
    gen = root.findtext("generator") or ""
    if not re.fullmatch(rf"drc: script='(?:.*/)?{re.escape(spec['script'])}'", gen.strip()):
        raise Bad(f"{name}: {f} was written by {gen!r}, not by the deck {spec['script']}")
    top = root.findtext("top-cell")
    if top != name:
        raise Bad(f"{name}: {f} top cell is {top!r}")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise Bad(f"{name}: {f} has no categories or items section")
    names = {c.findtext("name") for c in cats.findall("category")}
    for grp, need in spec["groups"].items():
        missing = [n for n in need if n not in names]
        if missing:
            raise Bad(f"{name}: {f} lacks the {grp} rule categories {', '.join(missing)} "
                      f"(group not switched on?)")
    desc = {c.findtext("name"): c.findtext("description") for c in cats.findall("category")}
    script = re.fullmatch(r"drc: script='(.*)'", gen.strip()).group(1)
    for n, ds in deck_descriptions(script if Path(script).is_absolute() else rdir / script).items():
        if len(ds) > 1:
            desc[n] = " or ".join(ds) + f" (the deck writes these {len(ds)} rules as one category)"
    out = []
    n = 0
    for it in items.findall("item"):
        n += 1
        cat = (it.findtext("category") or "").strip("'")
        vals = [v.text or "" for v in it.iter("value")]
        nums = [float(x) for v in vals for x in EDGE_NUM.findall(v.split(":", 1)[-1])]
        where = ""
        if len(nums) >= 2:
            xs, ys = nums[0::2], nums[1::2]
            b = (min(xs) / UM, min(ys) / UM, max(xs) / UM, max(ys) / UM)
            where = f"; under {', '.join(under(p['instances'], size, b)) or 'no instance'}"
        out.append(f"  {spec['label']}: [{cat}] {desc.get(cat) or cat}: {'; '.join(vals)}{where}")
    if n != len(list(root.iter("item"))):
        raise Bad(f"{name}: {f} has items outside the items section")
    return n, out, f"{len(names)} rule categories"


def main():
    if len(sys.argv) not in (6, 7) or sys.argv[1] not in ("magic", "klayout"):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    tool, pdir, cdir, rdir, rep = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]), Path(sys.argv[5])
    ident = {"magic": "K-drc-magic", "klayout": "K-drc-klayout"}[tool]
    head = {"magic": ["Magic 8.3 DRC, style drc(full), one fresh process per placement; count = boxes of "
                      "`drc listall why`"],
            "klayout": ["KLayout, the kit's two decks, one process per placement and deck; count = <item> "
                        "elements of the lyrdb",
                        "- sky130A_mr.drc: groups feol, beol and offgrid switched on",
                        "- sky130A.lydrc: a run-time copy with FEOL = true (the kit ships it false); back-end "
                        "and off-grid on as shipped"]}[tool]
    lines = [f"{ident}: {head[0]}", *head[1:],
             f"limit: 0 errors per placement{' in each deck' if tool == 'klayout' else ''} "
             f"(specification, section 6)", ""]
    total, bad = 0, []
    per_deck = {spec["label"]: 0 for spec in DECKS.values()}
    try:
        man, size = load_manifest(pdir, cdir)
    except (Bad, OSError, ValueError, KeyError) as e:
        bad.append(str(e))
        man = {"placements": []}
    if len(sys.argv) == 7:
        only = sys.argv[6].split()
        known = {p["name"] for p in man["placements"]}
        for n in only:
            if man["placements"] and n not in known:
                bad.append(f"placement {n} is not in {pdir / 'placements.json'}")
        man = dict(man, placements=[p for p in man["placements"] if p["name"] in only])
        if not only:
            bad.append("no placement named to judge")
    if not man["placements"]:
        bad.append("no placements")
    for p in man["placements"]:
        if tool == "magic":
            try:
                n, errs, note = check_magic(p, rdir, size)
            except (Bad, OSError, ValueError) as e:
                bad.append(str(e))
                lines.append(f"{p['name']}: NOT CHECKED: {e}")
                continue
            total += n
            lines.append(f"{p['name']}: {n} errors ({note})")
            lines.extend(errs)
            continue
        # klayout: one line per placement with each deck's count, then every error of both decks
        parts, errs = [], []
        for deck, spec in DECKS.items():
            try:
                n, found, note = check_klayout(p, rdir, size, deck)
            except (Bad, OSError, ValueError) as e:
                bad.append(f"{spec['label']}: {e}")
                parts.append(f"{spec['label']} NOT CHECKED ({e})")
                continue
            total += n
            per_deck[spec["label"]] += n
            parts.append(f"{spec['label']} {n} errors ({note})")
            errs.extend(found)
        lines.append(f"{p['name']}: {'; '.join(parts)}")
        lines.extend(errs)
    lines.append("")
    if bad:
        lines.append(f"RESULT: FAIL (check did not run to the end: {len(bad)} problem(s))")
        lines.extend(f"  {b}" for b in bad)
    elif total:
        by_deck = ", ".join(f"{k} {v}" for k, v in per_deck.items()) if tool == "klayout" else ""
        lines.append(f"RESULT: FAIL ({total} errors{': ' + by_deck if by_deck else ''})")
    else:
        lines.append(f"RESULT: PASS (0 errors on {len(man['placements'])} placements"
                     f"{' in each deck' if tool == 'klayout' else ''})")
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("\n".join(lines) + "\n")
    shown = [ln for ln in lines if not ln.startswith("  ")]
    shown[-1:-1] = [ln for ln in lines if ln.startswith("  ")][:12]
    print("\n".join(shown))
    print(f"(every error with its rule text and coordinates: {rep})")
    sys.exit(1 if bad or total else 0)


if __name__ == "__main__":
    main()
