# The select structure of the TG multiplexers

The abtgate specification asks every multiplexer for S capacitance and S-toggle energy at or below the
kit's mux2_1 (sections 7.1, 7.2). This page fixes how the select inverter and the two transmission-gate
switches of mux2i_1 and mux2_1 are drawn. The numbers live once, in `gen/tgmux.tcl`
(`::abt::tgmux_defaults`, `tgmux_check`, `tgmux_draw`) and `gen/row.tcl`; this page repeats them for
reading and `tests/test_02_select_page.py` compares the two. Why this structure and not another is
measured in `reports/select-study.md` (`make select-study`).

## Decisions

- The select inverter stands alone in its column (`ci`), in the **inner rows**: NMOS with its top at
  1.30 (difftap.9 keeps n+ diffusion 0.34 from the nwell edge at 1.66), PMOS from 1.90 (its psdm,
  diffusion − 0.125, then keeps licon.9's 0.11 from the S contact below it). Its S gate column is
  0.78 um of gate in 1.64 um of poly, where a column through the outer rows is 2.99 um.
- The two switches use the **outer rows** in two columns 0.44 apart (`x1`, `x2`), sharing the
  diffusion of M between them. `x1` holds switch 0 (NMOS gate SB, PMOS gate S), `x2` switch 1 (NMOS
  gate S, PMOS gate SB). I0 is left of both switches and I1 right of both, in both rows: the data nets
  do not cross; the select nets cross instead, at three points only.
- **S** is one poly net: the inverter's gate column, a flag to its left carrying the S contact (the S
  pin), and a bridge at `y_s` to the upper half of `x1` and the lower half of `x2`.
- **SB** is li1 and two short poly stubs: the inverter's drains joined on its right, one run at the
  height of the lower SB contact (on `x1` below the bridge) and one at the height of the upper SB
  contact (on `x2` above the bridge). S and SB run side by side only where the select inverter's drain join
  passes its own gate column between the inner rows (0.56 um, as in any inverter); they cross where
  the two SB runs pass over S poly and where the bridge passes under the drain join. The extracted
  S-SB capacitance is in `reports/select-study.md`.
- NMOS of the select inverter and the switches are **0.36 um** (section 2.5; Magic's `scnfet`,
  extracted as `sky130_fd_pr__special_nfet_01v8`, docs/sc-devices.md); PMOS are 0.42 um. The inner-row
  inverter fits beside the switch columns only with 0.36 um NMOS (difftap.3 between the rows).
- I0, I1 and M each join their two rows by a met1 strap; M leaves the strap at `y_m` in li1 to the
  output stage (mux2i_1: one inverter, column `co`; mux2_1: two inverters, `co` and `cx`).

## Coordinates (um, cell origin at the lower left; the cells' defaults)

| item | layer | x | y | rule or reason |
|---|---|---|---|---|
| select inverter column `ci` | poly | 0.54 | 0.81 … 2.45 | diffusion 0.135 inside the cell side |
| select inverter NMOS (inner row) | diff | 0.175 … 0.905 | 0.94 … 1.30 | W 0.36; top 0.34 below the nwell (difftap.9) |
| select inverter PMOS (inner row) | diff | 0.175 … 0.905 | 1.90 … 2.32 | W 0.42; psdm from 1.775 (licon.9 to the S contact) |
| switch column `x1` = `ci` + 0.70 | poly | 1.24 | outer rows | licon.14: the lower SB contact 0.19 from the inverter NMOS |
| switch column `x2` = `x1` + 0.44 | poly | 1.68 | outer rows | one shared M contact between the gates |
| switch NMOS (outer row) | diff | 0.875 … 2.045 | 0.30 … 0.66 | W 0.36 |
| switch PMOS (outer row) | diff | 0.875 … 2.045 | 2.61 … 3.03 | W 0.42 |
| S contact (pin S on its li1 pad) | licon | 0.255 … 0.425 | 1.49 … 1.66 | 0.19 from both inner rows (licon.14) |
| S bridge `y_s` | poly | 0.54 … 1.755 | 1.385 … 1.535 | 0.075 from the inner diffusions (poly.4) |
| lower SB contact on `x1` | licon | 1.155 … 1.325 | 0.85 … 1.02 | 0.19 above the switch NMOS (licon.14) |
| upper SB contact on `x2` | licon | 1.595 … 1.765 | 2.205 … 2.375 | 0.11 below the psdm band (licon.9) |
| SB runs | li1 | 0.675 … 1.405, 0.675 … 1.845 | 0.85 … 1.02, 2.205 … 2.375 | from the inverter's drain join |
| I0, M, I1 straps | met1 | 1.02, 1.46, 1.90 | 0.54 … 2.79 | mcons on the outer-row contacts |
| M run to the output stage `y_m` | li1 | from 1.375 | 1.58 … 1.75 | above the S bridge |

## Drawing

```
 y      ci (0.54)      x1 (1.24) x2 (1.68)
3.03                  [ I0 | S  | M | SB | I1 ]   switch PMOS (outer row)
2.375          SB run ═════════╪═════●  upper SB contact on x2
2.32   [VPWR| S |SB]           │               select inverter PMOS (inner row)
1.90      ║   ┃    ║           │
1.66    S●═╝  ┃    ║   M run ──┼────────► output stage (y_m)
1.46        bridge ━━━━━━━━━━━━┻━━━━━┓      S poly to the upper half of x1 and the lower half of x2
1.30   [VGND| S |SB]                 ┃      select inverter NMOS (inner row)
1.02          SB run ══════●  lower SB contact on x1
0.66                  [ I0 | SB | M | S  | I1 ]   switch NMOS (outer row)
0.30
        ═ li1   ━ ┃ poly   ● contact   I0, M, I1 rows joined by met1 straps
```
