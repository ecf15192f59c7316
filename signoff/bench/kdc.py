#!/usr/bin/env python3
"""K-dc (abtgate specification, section 6), tap and fill cells: DC rail-to-rail current <= 1 nA.

Per corner (tt, ss), one ngspice process holds every row cell (ROW_CELLS): each cell's extracted
netlist (build/cells/<cell>/<cell>.pex.spice) is parsed line by line (an unparsed line fails) and
instantiated with its own pair of ideal sources, bodies tied as in a row: VPWR and VPB on one node
at VDD, VGND and VNB on one node at 0 V. The DC operating point (`op`) gives the current of each
cell's VDD source; the verdict is |I| <= 1 nA. A netlist without devices is still simulated, and
the parse result (device count) is reported beside it.
Tie cells (HI >= VDD - 0.05 V, LO <= 0.05 V under 10 uA) are not in this release's cell list; when
a cell of ROW_CELLS has signal ports this bench fails it rather than skip it.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

LIMIT = 1e-9  # section 6, K-dc: rail current <= 1 nA


def build_deck(corner, cells):
    L = [bl.deck_head("K-dc bench", corner)]
    for c in cells:
        L.append(f".include {bl.pex_path(c)}")
    names = []
    for i, (c, (ports, meta, devs)) in enumerate(cells.items()):
        conn = []
        for p in ports:
            if p in ("VPWR", "VPB"):
                conn.append(f"p{i}")
            elif p in ("VGND", "VNB"):
                conn.append(f"g{i}")
            else:
                raise bl.BenchError(f"{c}: port {p} is a signal port; this bench covers tap and fill cells only")
        L += [f"VP{i} p{i} 0 {corner['vdd']}", f"VG{i} g{i} 0 0", f"X{i} {' '.join(conn)} {c}"]
        names.append(f"i(vp{i})")
    L += [".control", "set wr_singlescale", "set wr_vecnames", "op",
          "wrdata dc.txt " + " ".join(names), "echo BENCH_DONE", ".endc", ".end", ""]
    return "\n".join(L)


def run_corner(cn, corner, cells):
    folder = bl.RUN / "kdc" / cn
    bl.run_ngspice(folder, build_deck(corner, cells))
    dc = bl.read_wrdata(folder / "dc.txt", min_rows=1)
    lines, ok = [], True
    for i, (c, (ports, meta, devs)) in enumerate(cells.items()):
        key = f"i(vp{i})"
        if key not in dc:
            raise bl.BenchError(f"ngspice wrote no {key}")
        cur = dc[key][0]
        good = abs(cur) <= LIMIT
        ok = ok and good
        lines.append(f"{cn} {c} (ports {' '.join(ports)}): {len(devs)} devices parsed; rail current {cur * 1e12:+.4f} pA "
                     f"(limit 1000 pA) -> {'ok' if good else 'MISS'}")
    return lines, ok


def body():
    cnames = bl.env_list("CORNERS")
    crs = bl.corners(cnames)
    # VPWR and VGND must be ports; a tap cell's bodies may be merged with the rails inside the cell
    # (then VPB and VNB are no ports, and the cell's own tap ties them as in a row)
    cells = {c: bl.cell_ports(c, supplies=("VGND", "VPWR")) for c in bl.env_list("ROW_CELLS")}
    with ThreadPoolExecutor(max_workers=int(bl.os.environ.get("BENCH_JOBS", "2"))) as ex:
        res = {cn: ex.submit(run_corner, cn, crs[cn], cells) for cn in cnames}
        res = {cn: f.result() for cn, f in res.items()}
    lines = ["K-dc: abtgate specification, section 6 (tap and fill: DC rail-to-rail current <= 1 nA)",
             "netlists: build/cells/<cell>/<cell>.pex.spice; VPWR+VPB on one source at VDD, VGND+VNB on one at 0 V; `op`",
             "tie cells: none in this release's ROW_CELLS", ""]
    ok = True
    for cn in cnames:
        c = crs[cn]
        lines.append(f"corner {cn} ({c['section']}, {c['temp_c']:g} C, {c['vdd']:g} V)")
        lines += res[cn][0]
        ok = ok and res[cn][1]
    return lines, ok


if __name__ == "__main__":
    sys.exit(bl.main_wrapper("K-dc", body))
