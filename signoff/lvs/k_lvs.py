"""K-lvs: netgen LVS of each cell, Magic's extracted netlist against the schematic written as source.

Specification, section 6, row K-lvs: "circuits match uniquely with no property errors; pins match by
name and by order"; "for a cell with no devices (tap, fill), the ports that its extracted layout joins
into one net are compared with the schematic's"; "a tap whose well or substrate tap is missing fails".
For each cell this script runs, and reports:
  1. its own strict read of both netlists (spice_netlist.py): the .subckt port lists and device lines;
  2. a text comparison of the two port lists, name by name and position by position;
  3. netgen -batch lvs with the kit's set-up, extracted against schematic (pins matched by name);
  4. netgen -batch lvs of two positional wrappers, `.subckt lvswrap p1..pN` / `X p1..pN CELL`, one
     around each netlist, so that a port swapped on either .subckt line fails the wrapper's pin matching
     (netgen alone matches pins by name: toolchain notes, "netgen LVS");
  5. for a cell with no devices on either side: the nets of its ports and bodies (VPB the n-well, VNB
     the p-substrate/p-well) that Magic's .ext file of the same extraction shows, against the nets that
     the schematic states on its `*.net` lines (body_nets.py).
A cell passes only if all of them pass. netgen's outputs are read by netgen_report.py (netgen exits 0 on
a mismatch). A cell with no devices on either side (tap, fill) is reported by netgen as "Not checked";
such a cell is decided by steps 1, 2, 4 and 5, which give a definite verdict, and the report says so.
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import body_nets  # noqa: E402
import netgen_report  # noqa: E402
import spice_netlist  # noqa: E402

WRAPPER = "lvswrap"  # no double underscore: the kit's set-up treats `a__b` names as Electric cells


def netgen(run_dir, name, lay, sch, top, setup):
    """One netgen -batch lvs run in run_dir; outputs name.txt, name.json, name.stdout."""
    for ext in (".txt", ".json", ".stdout"):
        (run_dir / f"{name}{ext}").unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{lay} {top}", f"{sch} {top}", str(setup), f"{name}.txt", "-json"]
    (run_dir / f"{name}.cmd").write_text(" ".join(repr(c) if " " in c else c for c in cmd) + "\n")
    try:
        p = subprocess.run(cmd, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           env=dict(os.environ, OMP_NUM_THREADS="1"))
        out, rc = p.stdout, p.returncode
    except FileNotFoundError as e:
        out, rc = f"K-lvs: could not start netgen: {e}\n", 127
    (run_dir / f"{name}.stdout").write_text(out)
    run = netgen_report.decide(top, run_dir / f"{name}.txt", run_dir / f"{name}.stdout",
                               run_dir / f"{name}.json", setup)
    if rc != 0:
        run.bad(f"unparsed: netgen exited {rc}")
    version = next((ln.split(" compiled")[0] for ln in out.split("\n") if ln.startswith("Netgen ")), None)
    return run, version


def fmt_run(run, limit=12):
    out = [f"verdict {run.verdict}" + (f"; {run.final}" if run.final else "")]
    for r in run.reasons[:limit]:
        out.append(f"    - {r}")
    for u in run.unknown[:limit]:
        out.append(f"    - line not read as a match: {u}")
    extra = len(run.reasons) + len(run.unknown) - 2 * limit
    if len(run.reasons) > limit or len(run.unknown) > limit:
        out.append(f"    - ... {max(extra, 1)} more in the run folder")
    for x in run.notes:
        if "delta=" in x or " vs. " in x:
            out.append(f"    - property: {x}")
    return out


def check_cell(cell, top, build, setup, run_root, magic_tech):
    t0 = time.monotonic()
    short = cell[len("abtgate__"):] if cell.startswith("abtgate__") else cell
    ext = build / "cells" / cell / f"{cell}.lvs.spice"
    sch = top / "cells" / short / f"{cell}.spice"
    run_dir = run_root / cell
    run_dir.mkdir(parents=True, exist_ok=True)
    lines, fails = [], []
    rel = lambda p: os.path.relpath(p, top)  # noqa: E731

    e = spice_netlist.read(ext, cell)
    s = spice_netlist.read(sch, cell)
    for tag, nl, path in (("extracted", e, ext), ("schematic", s, sch)):
        if nl.found:
            models = ", ".join(f"{m} x{k}" for m, k in sorted(nl.models().items())) or "none"
            lines.append(f"  {tag}: {rel(path)}: {len(nl.devices)} devices ({models}); "
                         f"ports {' '.join(nl.ports) or '(none)'}")
        else:
            lines.append(f"  {tag}: {rel(path)}: not read")
        for err in nl.errors:
            fails.append(f"{tag} netlist: {err.replace(str(top) + os.sep, '')}")

    # 2. the port lists as text: names and order
    if e.found and s.found:
        if e.ports == s.ports:
            lines.append(f"  port lists (text): equal, {len(e.ports)} names in the same order")
        else:
            diff = [f"{k+1}: {a} | {b}" for k, (a, b) in enumerate(zip(e.ports, s.ports)) if a != b]
            if len(e.ports) != len(s.ports):
                diff.append(f"count {len(e.ports)} | {len(s.ports)}")
            only_e = sorted(set(e.ports) - set(s.ports))
            only_s = sorted(set(s.ports) - set(e.ports))
            what = "names and order differ" if (only_e or only_s) else "same names, order differs"
            fails.append(f"port lists (text): {what}: extracted [{' '.join(e.ports)}] | schematic "
                         f"[{' '.join(s.ports)}]; position extracted | schematic: {'; '.join(diff)}"
                         + (f"; only extracted: {' '.join(only_e)}" if only_e else "")
                         + (f"; only schematic: {' '.join(only_s)}" if only_s else ""))
            lines.append(f"  port lists (text): {what}")

    version = None
    if ext.is_file() and sch.is_file():
        # 3. netgen, pins by name
        a, version = netgen(run_dir, "byname", ext, sch, cell, setup)
        lines.append(f"  netgen by name ({rel(run_dir / 'byname.txt')}): " + "\n".join(fmt_run(a)))
        if a.verdict == "match":
            pass
        elif a.verdict == "not-checked":
            if e.found and s.found and not e.devices and not s.devices \
                    and a.counts.get((1, cell)) == 0 and a.counts.get((2, cell)) == 0:
                lines.append("    (no devices on either side, read by this check and by netgen; netgen "
                             "does not decide such a cell, so the port lists, the wrapper and the nets of "
                             "its ports and bodies decide it)")
            else:
                fails.append("netgen by name: 'Not checked' but the netlists do not both have zero devices")
        else:
            fails.append(f"netgen by name: {a.verdict}: " + "; ".join((a.reasons + a.unknown)[:4]))
        # netgen read every device that this check read (before its parallel merging)
        for k, nl in ((1, e), (2, s)):
            got = a.counts.get((k, cell))
            if nl.found and not nl.errors and got is not None and got != len(nl.devices):
                fails.append(f"netgen read {got} devices in circuit {k}, this check read {len(nl.devices)}")
            if nl.found and not nl.errors and got is None and a.verdict in ("match", "not-checked"):
                fails.append(f"netgen printed no device count for {cell} in circuit {k}")
        if a.verdict == "match" and a.json_pins and e.found and s.found:
            if sorted(a.json_pins[0]) != sorted(e.ports) or sorted(a.json_pins[1]) != sorted(s.ports):
                fails.append(f"netgen's pin lists {a.json_pins} are not the .subckt ports")
        # 4. positional wrappers
        if e.found and s.found and e.ports and s.ports:
            (run_dir / "extracted_wrap.spice").write_text(
                spice_netlist.wrapper_text(e, ext.read_text(errors="replace"), WRAPPER))
            (run_dir / "schematic_wrap.spice").write_text(
                spice_netlist.wrapper_text(s, sch.read_text(errors="replace"), WRAPPER))
            b, _ = netgen(run_dir, "wrapper", run_dir / "extracted_wrap.spice",
                          run_dir / "schematic_wrap.spice", WRAPPER, setup)
            lines.append(f"  netgen positional wrapper ({rel(run_dir / 'wrapper.txt')}): "
                         + "\n".join(fmt_run(b)))
            if b.verdict != "match":
                fails.append(f"netgen positional wrapper: {b.verdict}: "
                             + "; ".join((b.reasons + b.unknown)[:4]))
            else:
                want = [f"p{i}" for i in range(1, len(e.ports) + 1)]
                if not b.json_pins or b.json_pins[0] != b.json_pins[1] or sorted(b.json_pins[0]) != sorted(want):
                    fails.append(f"netgen positional wrapper: pins {b.json_pins} are not {want}")
        else:
            fails.append("netgen positional wrapper: not run (a .subckt port list was not read)")
    else:
        for tag, p in (("extracted netlist", ext), ("schematic", sch)):
            if not p.is_file():
                fails.append(f"{tag} {rel(p)} missing: netgen not run")
    # 5. a cell with no devices: the nets of its ports and bodies
    if s.found and s.nets and (s.devices or (e.found and e.devices)):
        fails.append("the schematic has *.net lines, which K-lvs reads only for a cell with no devices")
    if e.found and s.found and not e.devices and not s.devices and not e.errors and not s.errors:
        lines_b, fails_b = body_check(cell, ext, e, s, magic_tech, rel)
        lines += lines_b
        fails += fails_b
    dt = time.monotonic() - t0
    return (not fails), lines, fails, version, dt


def body_check(cell, ext_spice, e, s, magic_tech, rel):
    """Step 5: the nets of the ports and bodies of a cell with no devices, layout against schematic."""
    lines, fails = [], []
    ext = ext_spice.parent / f"{cell}.ext"
    lay = body_nets.read_ext(ext, magic_tech)
    sch_nets, sch_err = body_nets.schematic_nets(s)
    for err in lay.errors:
        fails.append(f"nets of ports and bodies: layout: {err.replace(str(ext), rel(ext))}")
    for err in sch_err:
        fails.append(f"nets of ports and bodies: schematic: {err}")
    if lay.errors:
        lines.append(f"  nets of ports and bodies: {rel(ext)} not read")
        return lines, fails
    # the .ext is the extraction that wrote the .lvs.spice: Magic keeps one port name per net there
    for names, node in lay.nets:
        kept = [q for q in e.ports if q in names]
        held = [q for q in lay.ports if q in names]
        if held and len(kept) != 1:
            fails.append(f"nets of ports and bodies: the .ext's net {body_nets.fmt([names])} (Magic node "
                         f"{node}) has {len(kept)} ports on the .lvs.spice line [{' '.join(e.ports)}], "
                         "not 1: the two files are not one extraction")
    if not set(e.ports) <= set(lay.ports):
        fails.append(f"nets of ports and bodies: .lvs.spice ports {' '.join(sorted(set(e.ports) - set(lay.ports)))} "
                     f"are not ports of {rel(ext)}: the two files are not one extraction")
    lines.append(f"  nets of ports and bodies (VPB the n-well, VNB the p-substrate/p-well), layout "
                 f"({rel(ext)}): " + "; ".join(f"{body_nets.fmt([n])} (Magic node {m})" for n, m in
                                                sorted(lay.nets, key=lambda t: sorted(t[0])))
                 + (f"; {lay.unnamed} nodes with no port and no body not compared" if lay.unnamed else ""))
    lines.append(f"  nets of ports and bodies, schematic (ports, bodies, *.net lines): {body_nets.fmt(sch_nets)}")
    if sch_err:
        return lines, fails
    diff = body_nets.compare(lay.nets, sch_nets)
    if diff:
        lines.append("  nets of ports and bodies: differ")
        fails += [f"nets of ports and bodies: {d}" for d in diff]
    else:
        lines.append(f"  nets of ports and bodies: equal, {len(sch_nets)} nets")
    return lines, fails


def main(argv=None):
    ap = argparse.ArgumentParser(description="K-lvs")
    ap.add_argument("--cells", required=True)
    ap.add_argument("--top", required=True, type=Path)
    ap.add_argument("--build", required=True, type=Path)
    ap.add_argument("--setup", required=True, type=Path)
    ap.add_argument("--magic-tech", required=True, type=Path)
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--report", required=True, type=Path)
    ap.add_argument("--views-rc", type=int, default=0)
    ap.add_argument("--views-log", default=None)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    cells = a.cells.split()
    out = ["K-lvs: netgen LVS, Magic extraction (ext2spice lvs) against the schematic written as source",
           "limit (specification, section 6, K-lvs): circuits match uniquely with no property errors; "
           "pins match by name and by order; a tap whose well or substrate tap is missing fails",
           "a cell with no devices (tap, fill): the nets that its layout makes of its ports and bodies "
           "(Magic's .ext) are compared with the schematic's (ports, bodies VPB VNB, *.net lines)",
           f"set-up: {a.setup}"]
    overall = []
    if not cells:
        overall.append("no cells given (CELLS is empty)")
    if not a.setup.is_file():
        overall.append(f"kit set-up {a.setup} missing")
    if not a.magic_tech.is_file():
        overall.append(f"Magic tech file {a.magic_tech} missing")
    if a.views_rc != 0:
        overall.append(f"building the cell views failed (make exit {a.views_rc}; log {a.views_log})")
    results, versions = [], set()
    a.run.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        ok, lines, fails, version, dt = check_cell(cell, a.top, a.build, a.setup, a.run, a.magic_tech)
        if version:
            versions.add(version)
        results.append((cell, ok))
        out.append("")
        out.append(f"cell {cell}: {'PASS' if ok else 'FAIL'}  ({dt:.2f} s)")
        out.extend(lines)
        for f in fails:
            out.append(f"  FAIL: {f}")
    out.insert(3, f"tool: {', '.join(sorted(versions)) or 'netgen did not run'}")
    n_pass = sum(ok for _, ok in results)
    out.append("")
    for o in overall:
        out.append(f"FAIL: {o}")
    out.append(f"summary: {len(results)} cells, {n_pass} PASS, {len(results) - n_pass} FAIL; "
               f"run time {time.monotonic() - t0:.2f} s")
    passed = bool(results) and n_pass == len(results) and not overall
    out.append(f"K-lvs: {'PASS' if passed else 'FAIL'}")
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
