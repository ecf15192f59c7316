"""K-lvs for a cell with no devices: which ports and bodies its layout joins into one net, against the
schematic's statement of the same.

Specification, section 6, K-lvs: "for a cell with no devices (tap, fill), the ports that its extracted
layout joins into one net are compared with the schematic's"; limit: "a tap whose well or substrate tap
is missing fails". Section 4: the bodies are VPB and VNB; the tap cell's taps make VPB the net VPWR and
VNB the net VGND, and its pins are VPWR and VGND.

Why not the .lvs.spice: `ext2spice lvs` writes a cell's ports and devices only. For the tap cell with
its n+ tap, its p+ tap or the contact of either removed, it wrote the same two lines as for the clean
tap (measured, signoff/lvs/README.md). Magic's .ext file of the same extraction keeps every node:

  layout   build/cells/<cell>/<cell>.ext (written by gen/extract_cell.tcl, `extract all`, the run whose
           `ext2spice lvs` is <cell>.lvs.spice). Its records `port`, `node`, `substrate`, `equiv` give
           the nets; a `node` record holds, per resistance class of the extraction style, the area and
           perimeter of that node's layers. The names:
             VPB  every node with area in the n-well class (`resist (nwell)/well` of the tech file),
             VNB  the substrate node (`substrate` record: the p-substrate and p-well) and every node
                  with area in the p-well class (`resist (pwell,isosub)/well`),
             and each port on the node of its label (an `equiv` record joins two names of one node).
           The classes are read from Magic's tech file, in the order of its `resist` lines for the
           .ext's extraction style and variant, and checked against the .ext's `resistclasses` line.
  schematic the cell's `.subckt` ports and the bodies VPB and VNB; inside the `.subckt`, each line
           `*.net NAME NAME ...` (a comment to every SPICE reader) lists names that are one net. A name
           on no such line is a net by itself (the fill cells: four separate nets).

The two partitions of the names must be equal: the layout may not join what the schematic keeps apart
(a fill cell whose n-well touches VPWR), nor keep apart what the schematic joins (a tap cell whose n+ tap
or its contact is missing leaves the n-well floating: a node of its own, named by Magic, no port). A
body found in no net (no n-well drawn) or in two nets (a split well) fails. Every .ext record must be
one this reader knows; anything else is never a pass.
"""
import shlex
from dataclasses import dataclass, field
from pathlib import Path

BODIES = {"VPB": "n-well", "VNB": "p-substrate/p-well"}
KNOWN = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "port", "node", "substrate",
         "equiv", "cap"}


def resist_classes(tech_path, style):
    """The `resist` lines of Magic's tech file that apply to extraction style `style` ("ngspice()"),
    in order: [(types, value)]. Raises ValueError if the style is not in the file."""
    name, _, variant = style.partition("(")
    variant = "(" + variant if variant else ""
    lines = Path(tech_path).read_text(errors="replace").split("\n")
    section, in_style, applies, out = None, False, True, []
    for raw in lines:
        s = raw.split("#", 1)[0].strip()
        if not s:
            continue
        toks = s.split()
        if section is None:
            section = toks[0] if len(toks) == 1 else None
            continue
        if toks == ["end"]:
            if section == "extract" and in_style:
                break
            section = None
            continue
        if section != "extract":
            continue
        if toks[0] == "style":
            if in_style:
                break
            variants = toks[3].split(",") if len(toks) > 3 and toks[2] == "variants" else [""]
            in_style = toks[1] == name and variant in variants
            applies = True
            continue
        if not in_style:
            continue
        if toks[0] == "variants":
            applies = toks[1] == "*" or variant in toks[1].split(",")
            continue
        if toks[0] == "resist" and applies and toks[2] != "None":  # `None`: types with no class
            out.append((toks[1], float(toks[2])))
    if not in_style:
        raise ValueError(f"extraction style {style} not found in {tech_path}")
    return out


def _class_index(classes, layer):
    """index of the class whose type list (`(a,b)/plane`) names `layer`"""
    hits = [k for k, (types, _) in enumerate(classes)
            if layer in types.split("/")[0].strip("()").split(",")]
    return hits[0] if len(hits) == 1 else None


@dataclass
class LayoutNets:
    path: str
    nets: list = field(default_factory=list)      # [(frozenset of names, magic node name)]
    ports: list = field(default_factory=list)     # port names, in .ext order
    errors: list = field(default_factory=list)
    unnamed: int = 0                              # nodes that hold no port and no body


def read_ext(path, tech_path):
    """Read a flat, device-free cell's .ext file; return its nets of ports and bodies."""
    out = LayoutNets(path=str(path))
    p = Path(path)
    if not p.is_file() or not p.read_text(errors="replace").strip():
        out.errors.append(f"{path}: file missing or empty")
        return out
    if not Path(tech_path).is_file():
        out.errors.append(f"Magic tech file {tech_path} missing")
        return out
    head, ports, nodes, equivs = {}, [], [], []
    substrate = None
    for n, raw in enumerate(p.read_text(errors="replace").split("\n"), 1):
        if not raw.strip():
            continue
        try:
            toks = shlex.split(raw)
        except ValueError:
            out.errors.append(f"{path}:{n}: line not read: {raw[:70]!r}")
            continue
        rec = toks[0]
        if rec not in KNOWN:
            out.errors.append(f"{path}:{n}: record K-lvs does not read (a cell with no devices holds "
                              f"none): {raw[:70]!r}")
            continue
        if rec in ("timestamp", "version", "tech", "style", "scale"):
            head[rec] = toks[1:]
        elif rec == "resistclasses":
            head[rec] = toks[1:]
        elif rec == "port":
            if len(toks) != 8:
                out.errors.append(f"{path}:{n}: port record not read: {raw[:70]!r}")
                continue
            ports.append(toks[1])
        elif rec in ("node", "substrate"):
            nodes.append((n, rec, toks))
            if rec == "substrate":
                if substrate is not None:
                    out.errors.append(f"{path}:{n}: second substrate record")
                substrate = toks[1] if len(toks) > 1 else None
        elif rec == "equiv":
            if len(toks) != 3:
                out.errors.append(f"{path}:{n}: equiv record not read: {raw[:70]!r}")
                continue
            equivs.append((toks[1], toks[2]))
    for rec in ("tech", "style", "resistclasses"):
        if rec not in head:
            out.errors.append(f"{path}: no {rec} record (file cut short?)")
    if substrate is None:
        out.errors.append(f"{path}: no substrate record (file cut short?)")
    if out.errors:
        return out
    tech_name = Path(tech_path).name.rsplit(".tech", 1)[0]
    if head["tech"] != [tech_name]:
        out.errors.append(f"{path}: tech {' '.join(head['tech'])}, not {tech_name} of {tech_path}")
        return out
    style = " ".join(head["style"])
    try:
        classes = resist_classes(tech_path, style)
        values = [float(v) for v in head["resistclasses"]]
    except ValueError as e:
        out.errors.append(f"{path}: {e}")
        return out
    if [v for _, v in classes] != values:
        out.errors.append(f"{path}: resistclasses {' '.join(head['resistclasses'])} are not the "
                          f"{len(classes)} resist lines of style {style} in {tech_path}")
        return out
    i_nwell, i_pwell = _class_index(classes, "nwell"), _class_index(classes, "pwell")
    if i_nwell is None or i_pwell is None:
        out.errors.append(f"{tech_path}: no single n-well and p-well resistance class in style {style}")
        return out
    # nets: union of node names joined by equiv records
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    names, magic = {}, {}
    for n, rec, toks in nodes:
        if len(toks) != 7 + 2 * len(classes):
            out.errors.append(f"{path}:{n}: {rec} record has {len(toks)} fields, not {7 + 2 * len(classes)}")
            continue
        try:
            area = [int(toks[7 + 2 * k]) for k in range(len(classes))]
        except ValueError:
            out.errors.append(f"{path}:{n}: {rec} record not read: {' '.join(toks)[:70]!r}")
            continue
        node = toks[1]
        if node in magic:
            out.errors.append(f"{path}:{n}: node {node} twice")
            continue
        magic[node] = node
        find(node)
        got = names.setdefault(node, set())
        if area[i_nwell] > 0:
            got.add("VPB")
        if rec == "substrate" or area[i_pwell] > 0:
            got.add("VNB")
    for a, b in equivs:
        if a not in magic and b not in magic:
            out.errors.append(f"{path}: equiv {a} {b} names no node")
            continue
        parent[find(a)] = find(b)
    for port in ports:
        if port not in parent:
            out.errors.append(f"{path}: port {port} is on no node record")
    if out.errors:
        return out
    groups = {}
    for node in magic:
        groups.setdefault(find(node), []).append(node)
    for root, members in groups.items():
        got = set().union(*(names[m] for m in members))
        got |= {q for q in ports if find(q) == root}
        if got:
            out.nets.append((frozenset(got), " ".join(sorted(members))))
        else:
            out.unnamed += 1
    out.ports = ports
    return out


def schematic_nets(nl):
    """[(frozenset of names)] from a spice_netlist.Netlist: ports, bodies, and its `*.net` lines."""
    errors, universe = [], list(nl.ports) + [b for b in BODIES if b not in nl.ports]
    where = {}
    for line, group in nl.nets:
        for name in group:
            if name not in universe:
                errors.append(f"{nl.path}:{line}: *.net names {name}, which is neither a port of the "
                              f".subckt line nor a body ({', '.join(BODIES)})")
            elif name in where:
                errors.append(f"{nl.path}:{line}: {name} is on two *.net lines ({where[name]} and {line})")
            else:
                where[name] = line
    nets = [frozenset(g) for _, g in nl.nets]
    nets += [frozenset([x]) for x in universe if x not in where]
    return nets, errors


def fmt(nets):
    return " ".join("{" + " ".join(sorted(s)) + "}" for s in sorted(nets, key=lambda s: sorted(s)))


def compare(lay, sch):
    """Failures (strings) of the layout's nets `lay` ([(names, magic node)]) against the schematic's
    nets `sch` ([names]); empty when the two partitions are equal."""
    fails = []
    lay_sets = [s for s, _ in lay]
    for body, what in BODIES.items():
        held = [(s, m) for s, m in lay if body in s]
        if not held:
            fails.append(f"the layout has no {what} ({body})")
        elif len(held) > 1:
            fails.append(f"the layout's {what} ({body}) is in {len(held)} separate nets: "
                         + "; ".join(f"{fmt([s])} (Magic node {m})" for s, m in held))
    for s in sch:
        if len(s) < 2:
            continue
        parts = [x for x in lay_sets if x & s]
        missing = s - set().union(*parts) if parts else s
        if len(parts) > 1 or missing:
            fails.append(f"the schematic joins {' '.join(sorted(s))} into one net; the layout keeps them "
                         f"apart: " + "; ".join(f"{fmt([x & s])} (Magic node {m})" for x, m in lay if x & s)
                         + (f"; not in the layout: {' '.join(sorted(missing))}" if missing else ""))
    for x, m in lay:
        parts = [s for s in sch if s & x]
        if len(parts) > 1:
            fails.append(f"the layout joins {' '.join(sorted(x))} into one net (Magic node {m}); the "
                         f"schematic keeps them apart: " + "; ".join(fmt([s & x]) for s in parts))
    lay_names = set().union(*lay_sets) if lay_sets else set()
    sch_names = set().union(*sch) if sch else set()
    if lay_names - sch_names:
        fails.append(f"names in the layout's nets that the schematic does not have: "
                     f"{' '.join(sorted(lay_names - sch_names))}")
    if not fails and sorted(map(sorted, lay_sets)) != sorted(map(sorted, sch)):
        fails.append(f"the nets differ: layout {fmt(lay_sets)}, schematic {fmt(sch)}")
    return fails
