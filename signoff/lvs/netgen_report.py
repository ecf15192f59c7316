"""Read one netgen LVS run (its report file, its -json file and its standard output) and decide it.

netgen exits 0 whatever it finds (toolchain notes, "netgen LVS"), so the verdict is read from the text.
Every line of the three outputs must be one this reader knows; a line it does not know is never a pass.

Verdicts:
  match        the last lines are "Final result: Circuits match uniquely." and "."; every table and
               every JSON entry agrees; no line signals a mismatch.
  not-checked  netgen's "Verify:  cell ... has no elements and/or nodes.  Not checked." (a cell with no
               devices on either side); the caller must decide such a cell by other means.
  mismatch     a line or JSON entry signals a difference (property error, pin mismatch, ...).
  unparsed     an output is missing, empty, cut short, or holds a line this reader does not know.

Command line (used by the tests on saved outputs):
  python3 netgen_report.py --top CELL --txt R.txt --stdout R.stdout --json R.json [--setup SETUP]
prints the verdict and its reasons; exit 0 only for `match`.
"""
import argparse
import json
import re
import sys
from pathlib import Path

def kit_devices(setup):
    """Device names the kit's set-up file declares (its `lappend devices NAME` lines)."""
    names = set()
    if setup and Path(setup).is_file():
        for m in re.finditer(r"^\s*lappend\s+devices\s+(.+)$", Path(setup).read_text(), re.M):
            names.update(m.group(1).split())
    return names


class Run:
    def __init__(self, top, kit):
        self.top = top
        self.kit = kit
        self.reasons = []      # why this run is not a match
        self.unknown = []      # lines not known to this reader
        self.notes = []        # lines kept for the report (property deltas, disconnected nodes, ...)
        self.counts = {}       # (circuit index, cell) -> device instances as read (before merging)
        self.final = None
        self.not_checked = False
        self.json_pins = None

    def bad(self, msg):
        self.reasons.append(msg)

    def unk(self, where, n, line):
        self.unknown.append(f"{where}:{n}: {line.strip()[:110]}")

    @property
    def verdict(self):
        if self.reasons or self.unknown:
            real = [r for r in self.reasons if not r.startswith("unparsed:")]
            return "mismatch" if real else "unparsed"
        if self.not_checked:
            return "not-checked"
        return "match"


ROW_SPLIT = re.compile(r"^(.*?)\|(.*)$")
DASHES = re.compile(r"^-{20,}(\|-{20,})?$")
SUMMARY_ROW = re.compile(r"^(\S+) \((\d+)(?:->(\d+))?\)$")
NUMBER_ROW = re.compile(r"^Number of (devices|nets): (\d+)$")


def _is_placeholder(run, name):
    return name in run.kit


def read_txt(run, path):
    p = Path(path)
    if not p.is_file() or not p.read_text(errors="replace").strip():
        run.bad(f"unparsed: netgen report {path} missing or empty")
        return
    lines = p.read_text(errors="replace").split("\n")
    n_pins_tables = n_pins_ok = n_summary = n_summary_ok = 0
    i, N = 0, len(lines)
    final_at = None
    while i < N:
        raw = lines[i]
        s = raw.strip()
        n = i + 1
        if not s:
            i += 1
            continue
        if s in ("Subcircuit pins:", "Subcircuit summary:"):
            kind = "pins" if s == "Subcircuit pins:" else "summary"
            # header, dashes, rows, dashes
            hdr = lines[i + 1].strip() if i + 1 < N else ""
            m = re.match(r"^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)$", hdr)
            if not m or i + 2 >= N or not DASHES.match(lines[i + 2].strip()):
                run.unk("report", n + 1, hdr or "(table header missing)")
                i += 1
                continue
            c1, c2 = m.group(1), m.group(2)
            if c1 != c2:
                run.bad(f"report:{n+1}: table compares {c1} with {c2}")
            j = i + 3
            rows = []
            while j < N and not DASHES.match(lines[j].strip()):
                rows.append((j + 1, lines[j]))
                j += 1
            if j >= N:
                run.bad(f"unparsed: report:{n}: table for {c1} not closed (report cut short?)")
                i = j
                continue
            ok = True
            for rn, row in rows:
                rm = ROW_SPLIT.match(row)
                if not rm:
                    run.unk("report", rn, row)
                    ok = False
                    continue
                a, b = rm.group(1).strip(), rm.group(2).strip()
                if "**Mismatch**" in a or "**Mismatch**" in b or "(no matching pin)" in (a + b):
                    run.bad(f"report:{rn}: {c1}: {a} | {b}")
                    ok = False
                    continue
                if kind == "pins":
                    if a != b or not a:
                        run.bad(f"report:{rn}: {c1} pins differ: {a} | {b}")
                        ok = False
                    continue
                ma, mb = SUMMARY_ROW.match(a), SUMMARY_ROW.match(b)
                na, nb = NUMBER_ROW.match(a), NUMBER_ROW.match(b)
                if ma and mb:
                    fa = int(ma.group(3) or ma.group(2))
                    fb = int(mb.group(3) or mb.group(2))
                    if ma.group(1) != mb.group(1) or fa != fb:
                        run.bad(f"report:{rn}: {c1} device classes differ: {a} | {b}")
                        ok = False
                elif na and nb:
                    if na.group(1) != nb.group(1) or na.group(2) != nb.group(2):
                        run.bad(f"report:{rn}: {c1}: {a} | {b}")
                        ok = False
                else:
                    run.unk("report", rn, row)
                    ok = False
            # the line after the table
            k = j + 1
            while k < N and lines[k].strip() in ("Resolving symmetries by property value.",
                                                  "Resolving symmetries by pin name."):
                run.notes.append(f"{c1}: {lines[k].strip()}")
                k += 1
            after = lines[k].strip() if k < N else ""
            if kind == "pins":
                n_pins_tables += 1
                if after == "Cell pin lists are equivalent.":
                    n_pins_ok += ok
                elif not after:
                    run.bad(f"unparsed: report:{k+1}: no verdict after the pin table of {c1} (cut short?)")
                else:
                    run.bad(f"report:{k+1}: {after}")
            else:
                n_summary += 1
                if after == "Netlists match uniquely.":
                    n_summary_ok += ok
                elif not after:
                    run.bad(f"unparsed: report:{k+1}: no verdict after the summary of {c1} (cut short?)")
                else:
                    run.bad(f"report:{k+1}: {c1}: {after}")
                    # property error detail lines follow until a blank line
                    q = k + 1
                    while q < N and lines[q].strip():
                        if lines[q].strip() == "Subcircuit pins:":
                            break
                        run.notes.append(f"{c1}: {lines[q].strip()}")
                        q += 1
                    k = q - 1
            i = k + 1
            continue
        m = re.match(r"^Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes\.$", s)
        if m:
            if m.group(1) != m.group(2) or not _is_placeholder(run, m.group(1)):
                run.bad(f"report:{n}: black boxes that are not kit devices: {s}")
            i += 1
            continue
        m = re.match(r"^Warning: Equate pins:  cell (\S+) is a placeholder, treated as a black box\.$", s)
        if m:
            if not _is_placeholder(run, m.group(1)):
                run.bad(f"report:{n}: a placeholder that is not a kit device: {m.group(1)}")
            i += 1
            continue
        m = re.match(r"^Device classes (\S+) and (\S+) are equivalent\.$", s)
        if m:
            if m.group(1) != m.group(2):
                run.bad(f"report:{n}: {s}")
            i += 1
            continue
        m = re.match(r"^Cell (\S+) \((\d)\) disconnected node: (\S+)$", s)
        if m:
            run.notes.append(s)
            i += 1
            continue
        if s.startswith("Final result:"):
            if final_at is not None:
                run.bad(f"report:{n}: a second 'Final result' line")
            final_at = i
            i += 1
            continue
        m = re.match(r"^Class (\S+) \((\d)\):  Merged (\d+) parallel devices\.$", s)
        if m:
            run.notes.append(s)
            i += 1
            continue
        if s == "." and final_at is not None:
            i += 1
            continue  # netgen's closing line after the final result (checked below)
        if s in ("Resolving symmetries by property value.", "Resolving symmetries by pin name."):
            run.notes.append(s)
            i += 1
            continue
        run.unk("report", n, raw)
        i += 1
    if final_at is None:
        run.bad("unparsed: report has no 'Final result' line (cut short?)")
        return
    after_final = [ln.strip() for ln in lines[final_at + 1:] if ln.strip()]
    final = lines[final_at].strip()
    run.final = final
    verify = re.match(r"^Final result: Verify:  cell (\S+) has no elements and/or nodes\.  Not checked\.$",
                      final)
    if final == "Final result: Circuits match uniquely." and after_final == ["."]:
        pass
    elif verify and not after_final:
        run.not_checked = True
    elif final == "Final result: Circuits match uniquely.":
        for x in after_final:
            if x != ".":
                run.bad(f"report: after the final result: {x}")
    else:
        run.bad(f"report: {final}" + (" / " + " / ".join(after_final) if after_final else ""))
    if not run.not_checked:
        if n_pins_tables == 0:
            run.bad("unparsed: report has no pin table")
        if n_pins_ok != n_pins_tables:
            run.bad(f"report: {n_pins_tables - n_pins_ok} of {n_pins_tables} pin tables not equivalent")
        if n_summary_ok != n_summary:
            run.bad(f"report: {n_summary - n_summary_ok} of {n_summary} netlist summaries not matching")
        if n_summary == 0:
            run.bad("unparsed: report has no netlist summary")


STDOUT_KNOWN = [
    r"^Netgen \d+\.\d+\.\d+ compiled on .*$",
    r"^Warning: netgen command '\w+' use fully-qualified name '::netgen::\w+'$",
    r"^Generating JSON file result$",
    r"^Reading netlist file \S+ for \S+ \S+$",
    r"^Creating placeholder cell definition\.$",
    r"^Reading setup file \S+$",
    r"^Model \S+ pin \d+ == \d+$",
    r"^No property \S+ found for device \S+$",
    r"^Comparison output logged to file \S+$",
    r"^Logging to file \"\S+\" (enabled|disabled)$",
    r"^Circuit was modified by parallel/series device merging\.$",
    r"^New circuit summary:$",
    r"^Circuit contains \d+ nets\.$",
    r"^Circuit contains \d+ nets, and \d+ disconnected pins?\.$",
    r"^Class: \S+\s+instances:\s+\d+$",
    r"^Circuit 1 contains \d+ nets,\s+Circuit 2 contains \d+ nets\.$",
    r"^Circuit 1 contains \d+ devices, Circuit 2 contains \d+ devices\.$",
    r"^Final result:$",
    r"^Circuits match uniquely\.$",
    r"^\.$",
    r"^LVS Done\.$",
]
STDOUT_RE = [re.compile(x) for x in STDOUT_KNOWN]


def read_stdout(run, path):
    p = Path(path)
    if not p.is_file() or not p.read_text(errors="replace").strip():
        run.bad(f"unparsed: netgen standard output {path} missing or empty")
        return
    lines = p.read_text(errors="replace").split("\n")
    contents = None
    seen_done = False
    for n, raw in enumerate(lines, 1):
        s = raw.strip()
        if not s:
            continue
        m = re.match(r"^Call to undefined subcircuit (\S+)$", s)
        if m:
            if m.group(1) not in run.kit:
                run.bad(f"stdout:{n}: call to a subcircuit that is not a kit device: {m.group(1)}")
            continue
        m = re.match(r"^Contents of circuit (\d):  Circuit: '(\S+)'$", s)
        if m:
            contents = (int(m.group(1)), m.group(2))
            continue
        m = re.match(r"^Circuit (\S+) contains (\d+) device instances\.$", s)
        if m:
            if contents and contents[1] == m.group(1):
                run.counts.setdefault(contents, int(m.group(2)))
            continue
        m = re.match(r"^Circuit (\S+) contains no devices\.$", s)
        if m:
            if not (_is_placeholder(run, m.group(1)) or m.group(1) == run.top or run.counts.get(
                    (1, m.group(1))) == 0):
                run.bad(f"stdout:{n}: {s}")
            continue
        m = re.match(r"^Verify:  cell (\S+) has no elements and/or nodes\.  Not checked\.$", s)
        if m:
            continue  # decided from the report file
        if s == "LVS Done.":
            seen_done = True
        if any(rx.match(s) for rx in STDOUT_RE):
            if "*** MISMATCH ***" in s:
                run.bad(f"stdout:{n}: {s}")
            continue
        if s.endswith("*** MISMATCH ***"):
            run.bad(f"stdout:{n}: {s}")
            continue
        run.unk("stdout", n, raw)
    if not seen_done:
        run.bad("unparsed: netgen did not print 'LVS Done.' (it stopped early)")


JSON_KEYS = {"name", "devices", "nets", "badnets", "badelements", "properties", "pins"}


def read_json(run, path):
    p = Path(path)
    try:
        data = json.loads(p.read_text())
    except FileNotFoundError:
        run.bad(f"unparsed: netgen JSON {path} missing")
        return
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        run.bad(f"unparsed: netgen JSON {path} not readable: {e}")
        return
    if not isinstance(data, list) or not data or not all(isinstance(e, dict) for e in data):
        run.bad(f"unparsed: netgen JSON {path} is not a list of comparisons")
        return
    top_entry = None
    for k, e in enumerate(data):
        extra = set(e) - JSON_KEYS
        if extra:
            run.bad(f"unparsed: JSON entry {k}: keys this reader does not know: {sorted(extra)}")
        name = e.get("name")
        label = name[0] if isinstance(name, list) and name else f"entry {k}"
        if isinstance(name, list):
            if len(name) != 2 or name[0] != name[1]:
                run.bad(f"JSON {label}: compares {name}")
            if name and name[0] == run.top:
                top_entry = e
        for key in ("badnets", "badelements"):
            if e.get(key):
                run.bad(f"JSON {label}: {key}: {json.dumps(e[key])[:160]}")
        if e.get("properties"):
            run.bad(f"JSON {label}: property errors: {json.dumps(e['properties'])[:200]}")
        if "devices" in e:
            d = e["devices"]
            if not (isinstance(d, list) and len(d) == 2):
                run.bad(f"unparsed: JSON {label}: devices entry not a pair")
            elif sorted(map(tuple, d[0])) != sorted(map(tuple, d[1])):
                run.bad(f"JSON {label}: devices differ: {d[0]} | {d[1]}")
        if "nets" in e:
            if not (isinstance(e["nets"], list) and len(e["nets"]) == 2) or e["nets"][0] != e["nets"][1]:
                run.bad(f"JSON {label}: nets differ: {e['nets']}")
        if "pins" in e:
            pins = e["pins"]
            if not (isinstance(pins, list) and len(pins) == 2):
                run.bad(f"unparsed: JSON {label}: pins entry not a pair")
            elif pins[0] != pins[1] or any("no matching pin" in str(x) for x in pins[0] + pins[1]):
                run.bad(f"JSON {label}: pins differ: {pins[0]} | {pins[1]}")
    if top_entry is None:
        if not run.not_checked:
            run.bad(f"unparsed: JSON has no comparison of {run.top}")
    else:
        run.json_pins = top_entry.get("pins")


def decide(top, txt, stdout, jsn, setup=None):
    """Read one netgen run; return the Run (see .verdict, .reasons, .unknown, .notes, .counts)."""
    run = Run(top, kit_devices(setup))
    read_txt(run, txt)
    read_stdout(run, stdout)
    read_json(run, jsn)
    return run


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--top", required=True)
    ap.add_argument("--txt", required=True)
    ap.add_argument("--stdout", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--setup", default=None)
    a = ap.parse_args(argv)
    run = decide(a.top, a.txt, a.stdout, a.json, a.setup)
    print(f"verdict: {run.verdict}")
    for r in run.reasons:
        print(f"  reason: {r}")
    for u in run.unknown:
        print(f"  unknown line: {u}")
    for x in run.notes:
        print(f"  note: {x}")
    return 0 if run.verdict == "match" else 1


if __name__ == "__main__":
    sys.exit(main())
