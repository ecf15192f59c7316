"""Planted-fault patches for the bench tests, made from edit descriptions in tests/cases/<check>/.

The files the benches read (extracted netlists, the committed Liberty and Verilog) are generated, so a
fixed diff would stop applying whenever they are regenerated. A case file therefore describes the
edit (which device, which Liberty value and by what factor); make_patch() turns it into a unified
diff against the current tree, and the test applies that diff to a copy with conftest's damaged().
Nothing here is called by a check target: it is test tooling, not a switch in the product.

Case file (JSON): {"comment": [...], "edits": [ {op...}, ... ]}; ops:
  spice_device     file, model, gate, terminal, set {param: value}, count
  regex            file, pattern, repl, count (re.M)
  lib_attr_scale   file, cell, pin, attrs [...], factor
  lib_attr_set     file, cell, pin, attrs [...], value (text put in place of the number)
  lib_table_scale  file, cell, pin, related_pin, tables [...], factor
  lib_group        file, cell, pin, group (timing | internal_power), match {attr: value} (every group of the
                   pin whose simple attributes equal these; "when": null matches a group without when), count
                   (groups matched, default 1), and one action:
                     scale: [tables], factor      every value of those tables times factor
                     offset: [tables], value      value added to every value of those tables
                     swap: [table_a, table_b]     the values of the two tables exchanged
                     set: {attr: value}           a simple attribute's value replaced (written as a string)
  lib_attr_swap    file, cell, pin, attrs [a, b]: the numbers of two attributes of the pin exchanged
  lib_leakage      file, cell, when, factor: the value of the cell's leakage_power group with that when scaled
  lib_leakage_swap file, cell, whens [a, b]: the values of two leakage_power groups exchanged
  lib_pin_string   file, cell, pin, attr, value: a string attribute of the pin (function, three_state) set
  lib_table_point  file, cell, pin, related_pin, table, point [i, j], index_1, index_2, value: in that table of
                   the pin's one timing group related to related_pin, index_1[i] and index_2[j] set to the given
                   numbers (each index must stay strictly increasing) and values[i][j] set to value
  specify_delay    file (a Verilog model), src, dst, pol ("+", "-" or ""), index, offset: the index-th delay of
                   the one specify path (src pol=> dst) plus offset (in the model's unit, ns), written with the
                   digits after the point that the model wrote
"""
import difflib
import json
import re
from pathlib import Path


class CaseError(Exception):
    pass


def _group_span(text, start, end, kind, name, any_depth=False):
    """(body_start, body_end) of each group `kind (name) {` at the top level of text[start:end] (at any
    depth when any_depth)."""
    pat = re.compile(r"\b" + re.escape(kind) + r"\s*\(\s*\"?" + (re.escape(name) if name is not None else r"[^)\"]*")
                     + r"\"?\s*\)\s*\{")
    spans = []
    pos = start
    while True:
        m = pat.search(text, pos, end)
        if not m:
            break
        depth_ok = any_depth or _depth(text, start, m.start()) == 0
        b0 = m.end()
        b1 = _close(text, b0)
        if depth_ok:
            spans.append((b0, b1))
        pos = b1
    return spans


def _depth(text, a, b):
    d = 0
    for ch in text[a:b]:
        if ch == "{":
            d += 1
        elif ch == "}":
            d -= 1
    return d


def _close(text, b0):
    d = 1
    i = b0
    while d:
        if i >= len(text):
            raise CaseError("unbalanced braces")
        if text[i] == "{":
            d += 1
        elif text[i] == "}":
            d -= 1
        i += 1
    return i - 1


def _fmt(v):
    return f"{v:.10g}"


def _one(spans, what):
    if len(spans) != 1:
        raise CaseError(f"expected one {what}, found {len(spans)}")
    return spans[0]


def _simple_attrs(text, g0, g1):
    """{name: (value without quotes, start, end of the value text)} of the simple attributes at depth 0 of a
    group body."""
    out = {}
    for m in re.finditer(r"(?<![\w])(\w+)\s*:\s*(\"[^\"]*\"|[^;\s]+)\s*;", text[g0:g1]):
        if _depth(text, g0, g0 + m.start()) == 0:
            out[m.group(1)] = (m.group(2).strip('"'), g0 + m.start(2), g0 + m.end(2))
    return out


def _values_span(text, g0, g1, what):
    vm = re.search(r"\bvalues\s*\((.*?)\)\s*;", text[g0:g1], re.S)
    if not vm:
        raise CaseError(f"{what} has no values")
    return g0 + vm.start(1), g0 + vm.end(1)


def _pin_span(text, e):
    c0, c1 = _one(_group_span(text, 0, len(text), "cell", e["cell"], any_depth=True), f"cell {e['cell']}")
    return _one(_group_span(text, c0, c1, "pin", e["pin"]), f"pin {e['pin']}")


def _leak_groups(text, e):
    c0, c1 = _one(_group_span(text, 0, len(text), "cell", e["cell"], any_depth=True), f"cell {e['cell']}")
    out = {}
    for g0, g1 in _group_span(text, c0, c1, "leakage_power", None):
        a = _simple_attrs(text, g0, g1)
        if "when" in a and "value" in a:
            out[a["when"][0]] = a["value"]
    return out


def edit_text(text, e):
    op = e["op"]
    if op == "lib_group":
        p0, p1 = _pin_span(text, e)
        groups = []
        for g0, g1 in _group_span(text, p0, p1, e["group"], None):
            a = _simple_attrs(text, g0, g1)
            if all((a.get(k, (None,))[0] == v) for k, v in e.get("match", {}).items()):
                groups.append((g0, g1, a))
        if len(groups) != e.get("count", 1):
            raise CaseError(f"lib_group: {len(groups)} {e['group']} groups match {e.get('match')}, expected "
                            f"{e.get('count', 1)}")
        edits = []
        for g0, g1, a in groups:
            if "scale" in e or "offset" in e:
                for tab in e.get("scale", e.get("offset")):
                    t0, t1 = _one(_group_span(text, g0, g1, tab, None), f"table {tab}")
                    v0, v1 = _values_span(text, t0, t1, f"table {tab}")
                    for nm in re.finditer(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", text[v0:v1]):
                        x = float(nm.group(0))
                        x = x * e["factor"] if "scale" in e else x + e["value"]
                        edits.append((v0 + nm.start(), v0 + nm.end(), _fmt(x)))
            elif "swap" in e:
                ta, tb = e["swap"]
                sa = _values_span(text, *_one(_group_span(text, g0, g1, ta, None), f"table {ta}"), ta)
                sb = _values_span(text, *_one(_group_span(text, g0, g1, tb, None), f"table {tb}"), tb)
                edits.append((sa[0], sa[1], text[sb[0]:sb[1]]))
                edits.append((sb[0], sb[1], text[sa[0]:sa[1]]))
            elif "set" in e:
                for k, v in e["set"].items():
                    if k not in a:
                        raise CaseError(f"lib_group: no attribute {k} in the matched group")
                    edits.append((a[k][1], a[k][2], f'"{v}"'))
            else:
                raise CaseError("lib_group: no action (scale, swap or set)")
        for s0, s1, v in sorted(edits, reverse=True):
            text = text[:s0] + v + text[s1:]
        return text
    if op == "lib_attr_swap":
        p0, p1 = _pin_span(text, e)
        a = _simple_attrs(text, p0, p1)
        x, y = e["attrs"]
        if x not in a or y not in a:
            raise CaseError(f"lib_attr_swap: pin {e['pin']} lacks {x} or {y}")
        (vx, x0, x1), (vy, y0, y1) = a[x], a[y]
        if vx == vy:
            raise CaseError(f"lib_attr_swap: {x} and {y} are equal")
        for s0, s1, v in sorted([(x0, x1, vy), (y0, y1, vx)], reverse=True):
            text = text[:s0] + v + text[s1:]
        return text
    if op in ("lib_leakage", "lib_leakage_swap"):
        g = _leak_groups(text, e)
        if op == "lib_leakage":
            if e["when"] not in g:
                raise CaseError(f"no leakage_power group with when {e['when']}")
            v, s0, s1 = g[e["when"]]
            return text[:s0] + _fmt(float(v) * e["factor"]) + text[s1:]
        a, b = e["whens"]
        if a not in g or b not in g:
            raise CaseError(f"no leakage_power group with when {a} or {b}")
        (va, a0, a1), (vb, b0, b1) = g[a], g[b]
        for s0, s1, v in sorted([(a0, a1, vb), (b0, b1, va)], reverse=True):
            text = text[:s0] + v + text[s1:]
        return text
    if op == "lib_pin_string":
        p0, p1 = _pin_span(text, e)
        a = _simple_attrs(text, p0, p1)
        if e["attr"] not in a:
            raise CaseError(f"pin {e['pin']} has no {e['attr']}")
        _, s0, s1 = a[e["attr"]]
        return text[:s0] + f'"{e["value"]}"' + text[s1:]
    if op == "regex":
        new, n = re.subn(e["pattern"], e["repl"], text, flags=re.M)
        if n != e.get("count", 1):
            raise CaseError(f"regex {e['pattern']!r}: {n} matches, expected {e.get('count', 1)}")
        return new
    if op == "spice_device":
        out, n = [], 0
        for ln in text.split("\n"):
            f = ln.split()
            if (len(f) > 5 and f[0][:1].upper() == "X" and e["model"] in f and f[2] == e["gate"]
                    and e["terminal"] in (f[1], f[3])):
                for k, v in e["set"].items():
                    ln, m = re.subn(r"(\s" + re.escape(k) + r"=)\S+", r"\g<1>" + str(v), ln)
                    if m != 1:
                        raise CaseError(f"device {f[0]} has no parameter {k}")
                n += 1
            out.append(ln)
        if n != e.get("count", 1):
            raise CaseError(f"spice_device: {n} devices matched, expected {e.get('count', 1)}")
        return "\n".join(out)
    if op in ("lib_attr_scale", "lib_attr_set", "lib_table_scale"):
        c0, c1 = _one(_group_span(text, 0, len(text), "cell", e["cell"], any_depth=True), f"cell {e['cell']}")
        p0, p1 = _one([s for s in _group_span(text, c0, c1, "pin", e["pin"])], f"pin {e['pin']}")
        edits = []
        if op in ("lib_attr_scale", "lib_attr_set"):
            for a in e["attrs"]:
                found = [m for m in re.finditer(r"(?<![\w])(" + re.escape(a) + r"\s*:\s*)([-+0-9.eE]+)", text[p0:p1])
                         if _depth(text, p0, p0 + m.start()) == 0]
                m = _one(found, f"attribute {a} of pin {e['pin']}")
                s = p0 + m.start(2)
                v = _fmt(float(m.group(2)) * e["factor"]) if op == "lib_attr_scale" else str(e["value"])
                edits.append((s, p0 + m.end(2), v))
        else:
            timings = []
            for t0, t1 in _group_span(text, p0, p1, "timing", None):
                m = re.search(r"related_pin\s*:\s*\"?([\w\[\]]+)\"?", text[t0:t1])
                if m and m.group(1) == e["related_pin"]:
                    timings.append((t0, t1))
            if not timings:
                raise CaseError(f"no timing group related to {e['related_pin']}")
            for t0, t1 in timings:
                for tab in e["tables"]:
                    g0, g1 = _one(_group_span(text, t0, t1, tab, None), f"table {tab}")
                    vm = re.search(r"\bvalues\s*\((.*?)\)\s*;", text[g0:g1], re.S)
                    if not vm:
                        raise CaseError(f"table {tab} has no values")
                    for nm in re.finditer(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", vm.group(1)):
                        s = g0 + vm.start(1) + nm.start()
                        edits.append((s, s + len(nm.group(0)), _fmt(float(nm.group(0)) * e["factor"])))
        for s, t, v in sorted(edits, reverse=True):
            text = text[:s] + v + text[t:]
        return text
    if op == "lib_table_point":
        p0, p1 = _pin_span(text, e)
        timings = [(t0, t1) for t0, t1 in _group_span(text, p0, p1, "timing", None)
                   if _simple_attrs(text, t0, t1).get("related_pin", (None,))[0] == e["related_pin"]]
        t0, t1 = _one(timings, f"timing group related to {e['related_pin']}")
        g0, g1 = _one(_group_span(text, t0, t1, e["table"], None), f"table {e['table']}")
        i, j = e["point"]
        edits = []
        for name, k, v in (("index_1", i, e["index_1"]), ("index_2", j, e["index_2"])):
            m = re.search(r"\b" + name + r"\s*\(\s*\"([^\"]*)\"\s*\)\s*;", text[g0:g1])
            if not m:
                raise CaseError(f"table {e['table']} has no {name} of its own")
            items = m.group(1).split(",")
            xs = [float(x) for x in items]
            xs[k] = float(v)
            if any(b <= a for a, b in zip(xs, xs[1:])):
                raise CaseError(f"{name} {xs} is not strictly increasing")
            items[k] = (" " if items[k].startswith(" ") else "") + _fmt(xs[k])
            edits.append((g0 + m.start(1), g0 + m.end(1), ",".join(items)))
        v0, v1 = _values_span(text, g0, g1, f"table {e['table']}")
        rows = list(re.finditer(r"\"([^\"]*)\"", text[v0:v1]))
        cols = rows[i].group(1).split(",")
        cols[j] = (" " if cols[j].startswith(" ") else "") + _fmt(float(e["value"]))
        edits.append((v0 + rows[i].start(1), v0 + rows[i].end(1), ",".join(cols)))
        for s0, s1, v in sorted(edits, reverse=True):
            text = text[:s0] + v + text[s1:]
        return text
    if op == "specify_delay":
        pat = (r"^([ \t]*(?:if \([^()]*\) )?\(" + re.escape(e["src"]) + " " + re.escape(e["pol"]) + "=> "
               + re.escape(e["dst"]) + r"\) = \()([^)]*)(\);)$")
        found = list(re.finditer(pat, text, re.M))
        m = _one(found, f"specify path ({e['src']} {e['pol']}=> {e['dst']})")
        vals = m.group(2).split(", ")
        old = vals[e["index"]]
        digits = len(old.split(".")[1]) if "." in old else 0
        vals[e["index"]] = f"{float(old) + e['offset']:.{digits}f}"
        return text[:m.start(2)] + ", ".join(vals) + text[m.end(2):]
    raise CaseError(f"unknown op {op}")


def make_patch(case_file, top, out_file):
    """Write a unified diff (-p1) for the case's edits against the files under `top`; return out_file."""
    spec = json.loads(Path(case_file).read_text())
    by_file = {}
    for e in spec["edits"]:
        by_file.setdefault(e["file"], []).append(e)
    chunks = ["# " + ln for ln in spec["comment"]]
    chunks.append(f"# made by signoff/bench/caseedit.py from {Path(case_file).name}")
    for f, edits in by_file.items():
        old = (Path(top) / f).read_text()
        new = old
        for e in edits:
            new = edit_text(new, e)
        if new == old:
            raise CaseError(f"{case_file}: the edits leave {f} unchanged")
        diff = difflib.unified_diff(old.splitlines(keepends=True), new.splitlines(keepends=True),
                                    fromfile=f"a/{f}", tofile=f"b/{f}")
        chunks.append("".join(diff).rstrip("\n"))
    Path(out_file).write_text("\n".join(chunks) + "\n")
    return Path(out_file)
