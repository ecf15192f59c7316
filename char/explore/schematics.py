"""Schematic variants of the select structure of a TG mux2i, with estimated wiring (the select study,
char/explore/README.md). Each variant is a device list (sizes, junction geometry) and a wiring estimate
written as lengths of wire per net and layer and lengths of parallel run between two nets; the lengths
become capacitors with the per-micron values below.

Per-micron values come from the `extract` section of Magic's sky130A tech file
($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech), for a minimum-width line over field (area cap x width
+ 2 x perimeter cap): poly 0.15 um (106.13 aF/um2, 55.27 aF/um), li1 0.17 um (36.99, 40.70), met1
0.14 um (25.78, 40.57). Parallel runs at minimum spacing use the same file's sidewall entries
(cap / (spacing + offset)): poly 16.0 aF/um at 0.21, li1 25.5/(0.17+0.14), met1 44/(0.14+0.25). They are
estimates, set beside the extracted layouts in the study's second table.
"""

PER_UM = {  # fF per um of minimum-width line to the fixed nets around it
    "poly": (0.15 * 106.13 + 2 * 55.27) * 1e-3,
    "li1": (0.17 * 36.99 + 2 * 40.70) * 1e-3,
    "met1": (0.14 * 25.78 + 2 * 40.57) * 1e-3,
}
COUPLE_UM = {  # fF per um of parallel run at minimum spacing
    "poly": 16.0 * 1e-3,
    "li1": 25.5 / (0.17 + 0.14) * 1e-3,
    "met1": 44.0 / (0.14 + 0.25) * 1e-3,
}
L = 0.15        # every channel length
EXT = 0.29      # diffusion past the gate edge in Magic's device generator (contact and its spacing)
SHARED = 0.29   # diffusion between two gates 0.44 um apart (one shared contact)


def model(kind, w):
    """Device name for a width (specification, section 2.5): NMOS below 0.42 um is special_nfet_01v8."""
    if kind == "n":
        return "sky130_fd_pr__special_nfet_01v8" if w < 0.42 - 1e-9 else "sky130_fd_pr__nfet_01v8"
    if w < 0.42 - 1e-9:
        raise ValueError(f"PMOS of {w} um: the kit's pfet_01v8 has no bin below 0.42 um")
    return "sky130_fd_pr__pfet_01v8"


def junction(w, ext):
    return ext * w, 2 * ext + w


def device(name, d, g, s, b, kind, w, ext_d=EXT, ext_s=EXT):
    ad, pd = junction(w, ext_d)
    as_, ps = junction(w, ext_s)
    return (f"X{name} {d} {g} {s} {b} {model(kind, w)} w={w:g} l={L:g} "
            f"ad={ad:.5g} pd={pd:.5g} as={as_:.5g} ps={ps:.5g}")


def wiring_caps(wire, couple):
    """Capacitors from the wiring estimate: wire {net: {layer: um}}, couple {(a, b): {layer: um}}."""
    out, k = [], 0
    for net, layers in wire.items():
        c = sum(PER_UM[ly] * um for ly, um in layers.items())
        if c > 0:
            out.append(f"Cw{k} {net} VGND {c:.5g}f")
            k += 1
    for (a, b), layers in couple.items():
        c = sum(COUPLE_UM[ly] * um for ly, um in layers.items())
        if c > 0:
            out.append(f"Cw{k} {a} {b} {c:.5g}f")
            k += 1
    return out


def mux2i_netlist(name, v):
    """A TG mux2i subcircuit (ports of abtgate__mux2i_1) for variant v (a dict, see VARIANTS)."""
    s_sw, sb_sw = "S", "SB"
    lines = [f".subckt {name} I0 I1 S VGND VNB VPB VPWR Y"]
    if v.get("buffered"):
        # S drives one inverter (SBN); a second inverter makes the switches' true select SP
        lines += [device("MNB", "SB", "S", "VGND", "VNB", "n", v["wn_buf"]),
                  device("MPB", "SB", "S", "VPWR", "VPB", "p", v["wp_buf"]),
                  device("MNS", "SP", "SB", "VGND", "VNB", "n", v["wn_sel"]),
                  device("MPS", "SP", "SB", "VPWR", "VPB", "p", v["wp_sel"])]
        s_sw, sb_sw = "SP", "SB"
        # the switches' select polarity: SB (= !S) drives the switch-1 PMOS and switch-0 NMOS, as in the
        # plain cell, and SP (= S) the others
    else:
        lines += [device("MNS", "SB", "S", "VGND", "VNB", "n", v["wn_sel"]),
                  device("MPS", "SB", "S", "VPWR", "VPB", "p", v["wp_sel"])]
    sh = SHARED / 2 if v.get("shared_m") else EXT
    lines += [device("MN0", "I0", sb_sw, "M", "VNB", "n", v["wn_tg"], ext_s=sh),
              device("MP0", "I0", s_sw, "M", "VPB", "p", v["wp_tg"], ext_s=sh),
              device("MN1", "I1", s_sw, "M", "VNB", "n", v["wn_tg"], ext_s=sh),
              device("MP1", "I1", sb_sw, "M", "VPB", "p", v["wp_tg"], ext_s=sh),
              device("MNO", "Y", "M", "VGND", "VNB", "n", v["wn_out"]),
              device("MPO", "Y", "M", "VPWR", "VPB", "p", v["wp_out"])]
    lines += wiring_caps(v.get("wire", {}), v.get("couple", {}))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the variants of the first table
# Wiring of today's layout (commit f4f85df), as read from its drawing: S has two gate columns with
# stepped poly (about 2.0 um each, 1.0 um of steps), a li1 pin bar of 1.1 um and 2.2 um of met1; SB has
# 2.6 um of poly, 1.9 um of li1 and 1.9 um of met1; S and SB run side by side about 2 um on li1, poly
# and met1.
TODAY_WIRE = {"S": {"poly": 5.0, "li1": 1.6, "met1": 2.2}, "SB": {"poly": 2.6, "li1": 1.9, "met1": 1.9},
              "M": {"li1": 3.0, "met1": 1.4}}
TODAY_COUPLE = {("S", "SB"): {"li1": 2.0, "poly": 2.0, "met1": 2.0}, ("S", "M"): {"li1": 1.0}}
# The structure drawn for this study (docs/select-structure.md): S is two straight gate columns joined by
# one poly bridge, with one contact and its li1 pad; SB is the select inverter's drain strip, a li1
# run to one straight gate column; M is shared diffusion between the switches. S and SB cross twice
# (li1 over poly) and run side by side only along the inverter's drain join (0.56 um).
APART_WIRE = {"S": {"poly": 4.9, "li1": 0.33}, "SB": {"poly": 2.2, "li1": 3.0, "met1": 0.9},
              "M": {"li1": 1.0, "met1": 2.6}}
APART_COUPLE = {("S", "SB"): {"li1": 0.2}, ("S", "M"): {"poly": 1.0}}
SIZES_TODAY = dict(wn_sel=0.42, wp_sel=0.42, wn_tg=0.42, wp_tg=0.42, wn_out=0.65, wp_out=1.0)
SIZES_036 = dict(SIZES_TODAY, wn_sel=0.36, wn_tg=0.36)

VARIANTS = [
    ("s-today", "today's structure and sizes, today's wiring as estimated",
     dict(SIZES_TODAY, wire=TODAY_WIRE, couple=TODAY_COUPLE)),
    ("s-today-nowire", "today's sizes, no wiring (devices only)", dict(SIZES_TODAY)),
    ("s-n036-nowire", "NMOS of the select inverter and switches 0.36 um, no wiring", dict(SIZES_036)),
    ("s-n036-todaywire", "NMOS 0.36 um, today's wiring as estimated", dict(SIZES_036, wire=TODAY_WIRE, couple=TODAY_COUPLE)),
    ("s-apart", "today's sizes; S and SB apart, shortest S poly, shared M",
     dict(SIZES_TODAY, wire=APART_WIRE, couple=APART_COUPLE, shared_m=True)),
    ("s-apart-n036", "NMOS 0.36 um; S and SB apart, shortest S poly, shared M",
     dict(SIZES_036, wire=APART_WIRE, couple=APART_COUPLE, shared_m=True)),
    ("s-apart-n036-inv2", "as s-apart-n036, select inverter N 0.42 / P 0.64",
     dict(SIZES_036, wn_sel=0.42, wp_sel=0.64, wire=APART_WIRE, couple=APART_COUPLE, shared_m=True)),
    ("s-apart-n036-inv3", "as s-apart-n036, select inverter N 0.65 / P 1.0",
     dict(SIZES_036, wn_sel=0.65, wp_sel=1.0, wire=APART_WIRE, couple=APART_COUPLE, shared_m=True)),
    ("s-buffered", "as s-apart-n036, S drives one 0.36/0.42 inverter; a second inverter makes the true select",
     dict(SIZES_036, buffered=True, wn_buf=0.36, wp_buf=0.42,
          wire=dict(APART_WIRE, S={"poly": 2.2, "li1": 0.33}, SP={"poly": 2.2, "li1": 2.5}),
          couple=APART_COUPLE, shared_m=True)),
]
