# Benchmark

One run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (the process pinned to 2 of this machine's 8 cores, so `nproc` gives 2) on a fresh clone of commit 444f8a7 (2 cores). Times are wall-clock seconds of that one run; nothing here is a limit.

- CI wall time: 877 s (14.6 min) on 2 cores
- the same script on all 8 cores: 783 s (commit efa739c) and 880 s (commit 49aa039)
- taskset limits the cores only; memory was the machine's 24 GiB
- pytest's closing line: tests: 196 passed, 0 failed

## Slowest test steps (pytest --durations)

| s | step | test |
|---:|---|---|
| 168.4 | call | `tests/test_40_lib.py::test_klib_real_build` |
| 61.3 | call | `tests/test_20_block.py::test_k_block_passes_on_the_real_build` |
| 61.2 | call | `tests/test_20_block.py::test_k_block_drc_catches_taps_too_far_apart` |
| 55.6 | call | `tests/test_20_block.py::test_k_block_catches_a_flow_that_changes_the_netlist` |
| 36.0 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[mux2i_1_li1_space.patch]` |
| 35.2 | call | `tests/test_21_sta.py::test_k_sta_fails_on_a_liberty_read_warning` |
| 33.2 | call | `tests/test_21_sta.py::test_k_sta_fails_when_only_ss_misses_timing` |
| 28.1 | call | `tests/test_10_drc.py::test_k_drc_klayout_passes` |
| 27.1 | call | `tests/test_10_drc.py::test_k_drc_klayout_fails_on_truncated_or_missing_lyrdb` |
| 25.6 | call | `tests/test_10_drc.py::test_k_drc_klayout_fails_on_garbled_gds` |
| 20.0 | call | `tests/test_60_figures.py::test_figures_real_build` |
| 17.0 | call | `tests/test_20_block.py::test_k_block_lvs_catches_a_routed_netlist_that_differs` |
| 10.9 | call | `tests/test_30_sim.py::test_ksim_real_build_passes` |
| 10.9 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails` |
| 10.5 | call | `tests/test_30_sim.py::test_ksim_one_vector_at_ss_fails` |
| 9.6 | call | `tests/test_51_arc.py::test_karc_edited_table_fails[mux2i_rise_transition_ss_minus6pct.json]` |
| 9.4 | call | `tests/test_51_arc.py::test_karc_edited_inside_limit_passes[mux2i_cell_rise_tt_minus4pct.json]` |
| 9.0 | call | `tests/test_50_scap.py::test_kscap_real_build_passes` |
| 9.0 | call | `tests/test_51_arc.py::test_karc_edited_table_fails[mux2i_fall_transition_ss_plus6pct.json]` |
| 8.9 | call | `tests/test_10_drc.py::test_k_drc_magic_fails_on_truncated_placement` |
| 8.8 | call | `tests/test_51_arc.py::test_karc_edited_inside_limit_passes[mux2i_cell_rise_tt_plus4pct.json]` |
| 8.4 | call | `tests/test_51_arc.py::test_karc_edited_table_fails[mux2i_cell_rise_tt_plus6pct.json]` |
| 8.4 | call | `tests/test_50_scap.py::test_kscap_garbled_liberty_value_fails` |
| 8.3 | call | `tests/test_51_arc.py::test_karc_edited_table_fails[P-libdelay_mux2i_cell_fall_halved.json]` |
| 8.0 | call | `tests/test_50_scap.py::test_kscap_inside_limit_passes[S_cap_tt_plus4.5pct.json]` |

## Block flow stages (OpenROAD-flow-scripts logs)

```
stage                          wall s
1_1_yosys_canonicalize            0.2
1_2_yosys                         0.2
1_synth                           0.4
2_1_floorplan                     0.5
2_2_floorplan_macro               0.4
2_3_floorplan_tapcell             0.4
2_4_floorplan_pdn                 0.3
3_1_place_gp_skip_io              0.3
3_2_place_iop                     0.4
3_3_place_gp                      0.5
3_4_place_resized                 0.4
3_5_place_dp                      0.3
4_1_cts                           1.8
5_1_grt                           1.2
5_2_route                         1.6
5_3_fillcell                      0.4
6_1_fill                          0.4
6_1_merge                         3.4
6_report                          1.9
total                            15.0
```

## Characterisation, one ngspice process per corner

- tt: characterised 4 cells at tt: 208 transients, 12 operating points, 80.3 s wall time
- ss: characterised 4 cells at ss: 208 transients, 12 operating points, 87.0 s wall time
