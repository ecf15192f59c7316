# The abtgate row template

The abtgate specification, section 2, fixes the row height (3.33 µm), the site (0.48 µm × 3.33 µm,
SITE `abtgate_site` in the project's technology LEF) and the met1 track pitch (0.37 µm). This page
fixes the rest (section 2.2). The numbers live once, in `gen/row.tcl` (namespace `::abt`) and in
`tech/abtgate_site.lef`; this page repeats them for reading and `tests/test_01_template.py` compares
the two.

Coordinates in µm, origin at the lower-left corner of the cell outline; `W` is the cell width
(a whole number of sites). A row flipped about its top edge (MX) shares the VPWR rail.

| item | layer | x | y | note |
|---|---|---|---|---|
| VGND rail | met1 | 0 … W | −0.24 … 0.24 | 0.48 wide, centred on the row edge |
| VGND rail | li1 | 0 … W | −0.085 … 0.085 | joined to met1 by one mcon per site, centred on the site |
| VPWR rail | met1 | 0 … W | 3.09 … 3.57 | |
| VPWR rail | li1 | 0 … W | 3.245 … 3.415 | mcon per site as VGND |
| nwell | nwell | −0.19 … W+0.19 | 1.66 … 3.52 | overlaps its neighbours' nwell; 0.19 past the outline keeps a lone cell's tap enclosure |
| body region | pwell (Magic) | −0.19 … W+0.19 | −0.19 … 1.66 | carries the VNB label |
| nsdm band | nsdm (gen/implants.py) | 0 … W | −0.19 … 0.845 | every logic and fill cell; wider NMOS and inner-row NMOS add Magic's own nsdm (diff + 0.125), carried to the cell side where it ends within 0.38 of it |
| psdm band | psdm (gen/implants.py) | 0 … W | 2.485 … 3.52 | every logic and fill cell; wider PMOS and inner-row PMOS add their own psdm, carried likewise |
| NMOS diffusion | diff | per column | from 0.30 up | all NMOS of the outer row start at 0.30 |
| PMOS diffusion | diff | per column | down to 3.03 | all PMOS of the outer row end at 3.03 |
| inner-row NMOS diffusion | diff | per column | up to 1.30 | the select inverter of the TG muxes (docs/select-structure.md); difftap.9: 0.34 below the nwell |
| inner-row PMOS diffusion | diff | per column | from 1.90 | difftap.8, and its psdm keeps licon.9 from a gate contact at 1.49 … 1.66 |
| gate contacts | licon on poly | per column | 0.85 … 2.375 | licon.14 (0.19 to diff) below, licon.9 (0.11 to psdm) above |

Pins sit on li1 (section 2.4): a vertical li1 bar, 0.17 wide, that crosses several met1 tracks
of the block's `make_tracks` (x and y pitch 0.37), so the router can drop an mcon on it at a track
crossing. Cells keep signal li1 0.085 or more inside their outline and diffusion 0.135 or more, so
two cells abut with li1 spacing (0.17) and diffusion spacing (0.27) kept.

Devices come from Magic's sky130 generators (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`,
nf = 1, no gate contacts); the cell draws its own gate poly and contacts. An NMOS narrower than
0.42 um (0.36 um, section 2.5) is drawn with the standard-cell gate type `scnfet` and extracts as
`sky130_fd_pr__special_nfet_01v8`; every cell has a FIXED_BBOX, so Magic writes areaid.sc over the
whole outline when it has such a gate (docs/sc-devices.md).

The implant bands are drawn into the GDS by `gen/implants.py` from the list the generator writes
(`<cell>.implants`), not by Magic's MASKHINTS properties: with Magic 8.3.629 the GDS kept one of the two
properties' rectangles and lost the other's, depending on the order in which the cell's properties
were set, and the saved .mag kept each property with no value (`string MASKHINTS_NSDM`), a line Magic
then skips on every read ("Skipping bad property line"; K-drc-magic fails on it). Magic's own generator draws an nwell around each PMOS; the row template cuts it back to the
nwell edge (row_finish), so only the row's nwell remains.

## Tap policy

Tap cells only: logic cells have no taps. `abtgate__tapvpwrvgnd_1` (one site) has a p+ tap
(0.17 × 0.54 µm at y 0.32 … 0.86) tied to VGND and an n+ tap (y 2.47 … 3.01) tied to VPWR, each with
its own implant band edge to edge, and narrow strips of the other implant under the rails
(nsdm −0.19 … 0.19, psdm 3.14 … 3.52, both 0.38 wide, nsd.1/psd.1). In this cell VNB is the net VGND
and VPB the net VPWR, so it has only the two supply pins, as the kit's tap cell.

The latch-up rules LU.2 and LU.3 of Magic's full DRC style ask for every N-diffusion within
15 µm of a p+ tap and every P-diffusion within 15 µm of an n+ tap. The block places tap cells with
OpenROAD's `tapcell -distance 14` (a tap at least every 14 µm along each row, offset in alternate
rows), so no diffusion is further than 14 µm from a tap.

## Drawing

```
 y
3.57 ┌────────────────────────── VPWR met1 ──────────────────────────┐
3.52 │ nwell / psdm band top                                         │
3.33 ├──────────────────────── row edge (MX neighbour) ──────────────┤
3.03 │   ┌─PMOS─┐   ┌─PMOS─┐          PMOS tops aligned               │
2.485│ ─ ─ ─ ─ ─ ─ psdm band bottom ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ │
     │   gate contacts and met1 tracks (0.85 … 2.375)                │
1.90 │                 └─inner PMOS (from 1.90)                      │
1.66 │ ─ ─ ─ ─ ─ ─ nwell bottom ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ │
1.30 │                 ┌─inner NMOS (up to 1.30)                     │
0.845│ ─ ─ ─ ─ ─ ─ nsdm band top ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ │
0.30 │   └─NMOS─┘   └─NMOS─┘          NMOS bottoms aligned            │
0    ├──────────────────────── row edge ─────────────────────────────┤
-0.24└────────────────────────── VGND met1 ──────────────────────────┘
     0                                                               W
```
