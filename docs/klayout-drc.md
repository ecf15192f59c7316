# The kit's KLayout decks in K-drc-klayout

K-drc-klayout (specification, section 6) runs two decks of the kit on every placement of
`signoff/drc/placements.tcl`: `sky130A_mr.drc` with `-rd feol=true -rd beol=true -rd offgrid=true`,
and `sky130A.lydrc` from a run-time copy with its front-end rules on. This page records what was
measured while the second deck was added (KLayout 0.30.8, the sky130A kit under `$PDK_ROOT`), beyond
the toolchain notes.

## sky130A.lydrc
- It is a KLayout macro file (XML) whose `<text>` is the DRC script; `klayout -b -r copy.lydrc -rd
  input=X.gds -rd report=X.lyrdb` runs it. The groups are plain Ruby constants, `FEOL    = false`,
  `BEOL    = true`, `OFFGRID = true`; no `-rd` switch reaches them. `make K-drc-klayout` writes the copy
  to `build/run/phys/drc-klayout/sky130A_feol.lydrc` with that one line set to true, and stops with a
  plain message when the line is not in the kit's file exactly once.
- Top cell: `source($input)` takes the layout's top cell. A GDS with two top cells stops the run
  (`'source': The layout has multiple top cells`), KLayout exits 1 and writes no lyrdb. The lyrdb of a
  placement names the placement as `<top-cell>`.
- A relative `report=` path is taken from the input layout's folder, not from the working folder: the
  make target passes absolute paths.
- The deck sets `deep`, `threads(4)` and `verbose(true)`. Its log ends with
  `Writing report database: <report> ..` and `Total elapsed: ...`; the report reader asks for both.
  Pinned to 2 cores, `threads(1)` instead of 4 made no run faster (6.1 s and 8.8 s against 5.8 s
  and 8.3 s on place_mux2i_1 and array_mirror); the copy keeps the kit's `threads(4)`.
- Categories written: 145 as shipped (back-end and off-grid), 381 with FEOL on. The 236 more come
  from the deck's two FEOL blocks: dnwell, nwell, pwbm, pwde, hvtp, hvtr, lvtn, ncm, difftap.1–11,
  tunm, poly, rpm, varac, photo, npc, nsdm, psdm, n/psdm, licon.1–18 (with licon.11, 11a, 11c), vpp
  and capm in the first; mf, hvi, hvdifftap, hvpoly, hvntm, denmos, depmos, extd, vhvi, hv.*, uhvi,
  pwres and rfdiode in the second (after the back-end block). `sky130A_mr.drc` with its three groups
  on writes 236. The reader asks the lydrc report for difftap.2, licon.11, licon.11a, poly.1a (first
  block), hvi.1 and rfdiode.2 (second block), none of which the deck as shipped writes.
- There is no category difftap.2b. The deck writes the 0.42 µm gate-width rule outside areaid.sc and
  the 0.36 µm one inside it both as category `difftap.2`, and the lyrdb keeps one description per
  category, the last one written, so a plain nfet of W 0.36 is reported under "min. gate inside
  areaid.sc width : 0.36um". 21 other categories of this deck (lvtn.4b, difftap.7, licon.16, nsm.3, …)
  and 3 of `sky130A_mr.drc` hold more than one rule the same way. The reader takes the descriptions
  from the deck's script and shows all of them for such a category.
- An item of a gate-width rule is an edge: the diffusion edge of the gate, e.g.
  `edge: (1.275,0.3;1.275,0.66)` for a 0.36 µm gate.

## Results on this release
Every placement (each cell between two taps, `array_r0mx`, `array_mirror`) reports 0 items with
both decks: mux2i_1, buf_1, tapvpwrvgnd_1 and fill_1 draw their transistors 0.42 µm wide or wider as
plain `nfet`/`pfet`, and the tap between two taps reports no implant-area item (n/psdm.10a/b).

Time per placement, wall clock with start-up (about 2.4 s), `taskset -c 0,1`:

| placement | sky130A_mr.drc | sky130A.lydrc (FEOL on) |
|---|---|---|
| place_mux2i_1, place_buf_1, place_tapvpwrvgnd_1, place_fill_1 | 3.9–4.1 s | 5.8–5.9 s |
| array_r0mx (63 instances) | 4.2 s | 6.4 s |
| array_mirror (228 instances) | 4.8 s | 8.3 s |

`make K-drc-klayout` took 63–65 s (24 s before the second deck).

## Test cells with a 0.36 µm NMOS (tests/cases/K-drc-klayout)
- `sky130::sky130_fd_pr__nfet_01v8` from `magic::gencell_makecell` with `w 0.36` and `gate_type nfet`
  passes `sky130A_mr.drc` and fails the lydrc copy on difftap.2 (two items per device, its two gate
  edges). With `gate_type scnfet`, Magic writes areaid.sc over the whole FIXED_BBOX and both decks
  pass; the extracted device is `sky130_fd_pr__special_nfet_01v8`, w 0.36.
- The generator returns with the sc gate types locked again (`tech revert`). A generator cell copied
  into the cell with `dump` after that loses its `scnfet` gate with no message: the GDS then has the
  diffusion cut in two at the gate, poly only outside it, and no areaid.sc. `tech unlock *` before
  the `dump` and `tech revert` after it keep the gate.
