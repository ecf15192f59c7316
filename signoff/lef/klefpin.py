#!/usr/bin/env python3
"""K-lefpin (abtgate specification, section 6): every LEF pin shape lies on a labelled layout shape of the
same net and layer, and every labelled pin has a LEF pin.

Usage: klefpin.py REPORT TOP BUILD_CELLS CELL...

LEF: the committed TOP/cells/<short>/<cell>.lef (the view that ships; K-lef compares it with the
regenerated one). Layout: BUILD_CELLS/<cell>/<cell>.gds and .mag from `make cells`.
- Pins of the layout: the port labels of the .mag (a `flabel`/`rlabel` record followed by `port`).
- li1 and met1: nets are extracted from the GDS with KLayout (LayoutToNetlist) over the conductors
  source/drain (diff 65/20 not poly 66/20), tap 65/44, poly, li1 67/20, met1 68/20 and the vias licon
  66/44 and mcon 67/44. A pin's net on a layer is the net under each GDS text of the pin's name on that
  layer (li1 67/5, 67/16; met1 68/5, 68/16). Each LEF RECT or POLYGON of the pin on li1/met1 must lie
  inside the shapes of those nets on the same layer.
- nwell and pwell: the .mag well rectangles, merged; a LEF shape of a pin must lie inside the well
  polygons that hold a port label of the pin's name on that well (VPB, VNB), or that hold a tap (65/44)
  of the pin's net (a tap cell's wells belong to VPWR and VGND).
- Every .mag port must be a LEF PIN with a shape on the label's layer; every LEF PIN must be a port.
Writes REPORT listing every miss; exit 1 on a miss or any missing or unparsable input.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

NM = 1000  # LEF um -> nm
MAG_LAYER = {"locali": "li1", "metal1": "met1", "nwell": "nwell", "pwell": "pwell"}
TEXT_LAYERS = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)]}


class Bad(Exception):
    pass


def parse_lef(path, cell):
    """{pin: {layer: [db.Polygon (nm)]}}"""
    toks = re.sub(r"#[^\n]*", "", path.read_text()).replace(";", " ; ").split()
    pins, i, macro = {}, 0, None
    stack = []
    cur_pin, cur_layer = None, None
    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            macro = toks[i + 1]
            stack.append("MACRO")
            i += 2
            continue
        if t == "PIN" and stack == ["MACRO"]:
            cur_pin = toks[i + 1]
            if cur_pin in pins:
                raise Bad(f"{path}: PIN {cur_pin} twice")
            pins[cur_pin] = {}
            stack.append("PIN")
            i += 2
            continue
        if t == "PORT" and stack == ["MACRO", "PIN"]:
            stack.append("PORT")
            i += 1
            continue
        if t == "OBS" and stack == ["MACRO"]:
            stack.append("OBS")
            i += 1
            continue
        if t == "LAYER" and stack and stack[-1] in ("PORT", "OBS"):
            cur_layer = toks[i + 1]
            i += 2
            continue
        if t in ("RECT", "POLYGON") and stack and stack[-1] == "PORT":
            j = toks.index(";", i)
            args = toks[i + 1:j]
            if args and args[0] == "MASK":
                args = args[2:]
            try:
                nums = [round(float(x) * NM) for x in args]
            except ValueError as e:
                raise Bad(f"{path}: cannot read {t} {' '.join(args)}") from e
            if cur_layer is None or len(nums) < 4 or len(nums) % 2:
                raise Bad(f"{path}: bad {t} in PIN {cur_pin}")
            if t == "RECT":
                if len(nums) != 4:
                    raise Bad(f"{path}: bad RECT in PIN {cur_pin}")
                poly = db.Polygon(db.Box(*nums))
            else:
                poly = db.Polygon([db.Point(nums[k], nums[k + 1]) for k in range(0, len(nums), 2)])
            pins[cur_pin].setdefault(cur_layer, []).append(poly)
            i = j + 1
            continue
        if t == "END":
            nxt = toks[i + 1] if i + 1 < len(toks) else ""
            if stack and stack[-1] in ("PORT", "OBS"):
                stack.pop()
                i += 1
                continue
            if stack and stack[-1] == "PIN" and nxt == cur_pin:
                stack.pop()
                cur_pin = None
                i += 2
                continue
            if stack == ["MACRO"] and nxt == macro:
                stack.pop()
                i += 2
                continue
            if not stack and nxt == "LIBRARY":
                i += 2
                continue
        i += 1
    if macro != cell:
        raise Bad(f"{path}: MACRO {macro!r}, not {cell}")
    if stack:
        raise Bad(f"{path}: unterminated {stack[-1]} (truncated?)")
    if not pins:
        raise Bad(f"{path}: no PIN")
    return pins


def parse_mag(path):
    """(ports [(name, layer, db.Point nm)], wells {layer: db.Region nm})"""
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "magic" or lines[-1].strip() != "<< end >>":
        raise Bad(f"{path} is not a complete Magic file")
    unit = 10.0  # nm per file unit without magscale (lambda 0.01 um)
    for ln in lines:
        t = ln.split()
        if t and t[0] == "magscale":
            unit = 10.0 * int(t[1]) / int(t[2])
    wells = {"nwell": db.Region(), "pwell": db.Region()}
    ports = []
    section = None
    last_label = None
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0] == "<<":
            section = t[1]
            continue
        if t[0] == "rect" and section in wells:
            x1, y1, x2, y2 = (round(int(v) * unit) for v in t[1:5])
            wells[section].insert(db.Box(x1, y1, x2, y2))
        elif t[0] in ("flabel", "rlabel"):
            k = 3 if t[2] == "s" else 2
            x1, y1, x2, y2 = (int(v) for v in t[k:k + 4])
            last_label = (t[-1], t[1], db.Point(round((x1 + x2) / 2 * unit), round((y1 + y2) / 2 * unit)))
        elif t[0] == "port":
            if last_label is None:
                raise Bad(f"{path}: port record without a label: {ln}")
            name, mlayer, pt = last_label
            ports.append((name, MAG_LAYER.get(mlayer, mlayer), pt))
            last_label = None
        else:
            last_label = None
    for r in wells.values():
        r.merge()
    return ports, wells


def layout_nets(gds, cell):
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001
        raise Bad(f"cannot read {gds}: {e}") from e
    if not ly.has_cell(cell):
        raise Bad(f"{gds} has no cell {cell}")
    if abs(ly.dbu - 0.001) > 1e-9:
        raise Bad(f"{gds} database unit {ly.dbu} um, expected 0.001")
    top = ly.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def lay(l, d, name):
        return l2n.make_layer(ly.layer(l, d), name)
    diff, tap, poly = lay(65, 20, "diff"), lay(65, 44, "tap"), lay(66, 20, "poly")
    licon, li1, mcon, met1 = lay(66, 44, "licon"), lay(67, 20, "li1"), lay(67, 44, "mcon"), lay(68, 20, "met1")
    sd = diff - poly
    l2n.register(sd, "sd")
    for r in (sd, tap, poly, licon, li1, mcon, met1):
        l2n.connect(r)
    for a, b in ((sd, licon), (tap, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    texts = {}
    for lname, lds in TEXT_LAYERS.items():
        for l, d in lds:
            li = ly.find_layer(l, d)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    p = it.trans() * s.text.trans.disp
                    texts.setdefault((s.text.string, lname), []).append(db.Point(p.x, p.y))
                it.next()
    return l2n, {"li1": li1, "met1": met1}, tap, texts


def check_cell(top, built, c, out):
    short = c.removeprefix("abtgate__")
    lef, gds, mag = top / "cells" / short / f"{c}.lef", built / c / f"{c}.gds", built / c / f"{c}.mag"
    for p in (lef, gds, mag):
        if not p.is_file():
            raise Bad(f"missing {p}")
    pins = parse_lef(lef, c)
    ports, wells = parse_mag(mag)
    l2n, lay, taps, texts = layout_nets(gds, c)
    misses = []
    port_names = {n for n, _, _ in ports}
    for n, layer, _ in ports:
        if n not in pins:
            misses.append(f"labelled pin {n} ({layer}) has no LEF PIN")
        elif layer not in pins[n]:
            misses.append(f"labelled pin {n} is on {layer}; LEF PIN {n} has no shape on {layer}")
    nshapes = 0
    for pin, layers in sorted(pins.items()):
        if pin not in port_names:
            misses.append(f"LEF PIN {pin} is not a port label of the layout")
        # the pin's nets: under each GDS text of its name on li1 or met1
        nets = []
        for layer in lay:
            for p in texts.get((pin, layer), []):
                net = l2n.probe_net(lay[layer], p)
                if net is None:
                    misses.append(f"label {pin} at ({p.x / NM:.3f}, {p.y / NM:.3f}) is on no {layer} shape")
                elif all(net.cluster_id != n.cluster_id for n in nets):
                    nets.append(net)
        for layer, polys in sorted(layers.items()):
            allowed = db.Region()
            if layer in lay:
                if not nets:
                    misses.append(f"LEF PIN {pin} has {layer} shapes, the layout no {pin} label on a li1/met1 shape")
                for net in nets:
                    allowed += l2n.shapes_of_net(net, lay[layer], True)
            elif layer in wells:
                # a well polygon of the pin: it holds a port label of the pin on that well, or it holds a
                # tap of the pin's net
                for n, wl, p in ports:
                    if n == pin and wl == layer:
                        allowed += wells[layer].interacting(db.Region(db.Box(p, p).enlarged(1)))
                for net in nets:
                    allowed += wells[layer].overlapping(l2n.shapes_of_net(net, taps, True))
                if allowed.is_empty():
                    misses.append(f"LEF PIN {pin} has {layer} shapes, the layout no {layer} with a {pin} "
                                  f"port label or a tap of the {pin} net")
            else:
                misses.append(f"LEF PIN {pin} on layer {layer}, which this check does not read")
                continue
            allowed.merge()
            for poly in polys:
                nshapes += 1
                rest = db.Region(poly) - allowed
                if not rest.is_empty():
                    b = poly.bbox()
                    misses.append(f"LEF PIN {pin} {layer} shape ({b.left / NM:.3f} {b.bottom / NM:.3f} "
                                  f"{b.right / NM:.3f} {b.top / NM:.3f}) is off the {pin} net by "
                                  f"{rest.area() / NM / NM:.4f} um2")
    out.append(f"{c}: {len(pins)} LEF pins, {nshapes} pin shapes, {len(ports)} port labels; "
               f"{'all on their nets' if not misses else f'{len(misses)} misses'}")
    out.extend(f"  {m}" for m in misses)
    return len(misses)


def main():
    if len(sys.argv) < 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    rep, top, built, cells = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4:]
    lines = ["K-lefpin: committed LEF pin shapes against the labelled nets of the built GDS/MAG",
             "limit: all pins (specification, section 6)", ""]
    fails = 0
    for c in cells:
        try:
            fails += check_cell(top, built, c, lines)
        except (Bad, OSError, ValueError) as e:
            lines.append(f"{c}: NOT CHECKED: {e}")
            fails += 1
    lines.append("")
    lines.append(f"RESULT: {'FAIL' if fails else 'PASS'} ({fails} misses over {len(cells)} cells)")
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
