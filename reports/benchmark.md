# Benchmark

One run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit ab371e5, on this machine (2 cores). Times are wall-clock seconds of that one run; nothing here is a limit. The process was pinned to 2 of this machine's 8 cores (nproc gave 2); at the same time a second fresh clone of the same commit ran `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` on the other six cores: 2595 s, tests: 545 passed, 0 failed.

- CI wall time: 2667 s (44.5 min) on 2 cores
- the closing line (signoff/tally.py, over the steps that ran): tests: 545 passed, 0 failed

## Slowest test steps (pytest --durations, all steps of make check)

| s | step | test |
|---:|---|---|
| 271.8 | call | `tests/test_40_lib.py::test_klib_real_build` |
| 213.4 | setup | `tests/test_10_drc.py::test_k_drc_klayout_passes` |
| 80.3 | call | `tests/test_20_block.py::test_k_block_catches_antenna_violations_of_a_routed_block` |
| 76.0 | call | `tests/test_20_block.py::test_k_block_catches_a_flow_that_changes_the_netlist` |
| 74.3 | call | `tests/test_20_block.py::test_k_block_drc_catches_taps_too_far_apart` |
| 63.4 | call | `tests/test_20_block.py::test_k_block_lvs_fails_without_the_tie_cells_netlist` |
| 61.7 | setup | `tests/test_20_block.py::test_k_block_passes_on_the_real_build` |
| 55.5 | call | `tests/test_21_sta.py::test_k_sta_fails_on_a_liberty_read_warning` |
| 50.8 | call | `tests/test_60_figures.py::test_figures_real_build` |
| 50.6 | call | `tests/test_21_sta.py::test_k_sta_fails_when_only_ss_misses_timing` |
| 44.5 | call | `tests/test_10_drc.py::test_k_drc_klayout_nfet_w036_sc_passes` |
| 36.3 | call | `tests/test_10_drc.py::test_k_drc_klayout_nfet_w036_plain_caught_by_lydrc_alone` |
| 35.9 | call | `tests/test_10_drc.py::test_k_drc_magic_passes` |
| 32.2 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[mux2i_1_li1_space.patch]` |
| 31.8 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails[inverted_model.json-abtgate__mux2i_1]` |
| 31.1 | call | `tests/test_30_sim.py::test_ksim_real_build_passes` |
| 30.5 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[mux2_1_li1_space.patch]` |
| 30.5 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails[inverted_model_mux2_1.json-abtgate__mux2_1]` |
| 30.1 | call | `tests/test_16_select_faults.py::test_p_cut_sb_caught_by_k_sim` |
| 29.8 | call | `tests/test_30_sim.py::test_ksim_one_vector_at_ss_fails` |
| 26.9 | call | `tests/test_16_select_faults.py::test_p_swap_io_caught_by_k_sim` |
| 26.0 | call | `tests/test_10_drc.py::test_k_drc_magic_fails_on_truncated_placement` |
| 20.9 | call | `tests/test_10_drc.py::test_k_drc_magic_fails_on_missing_cell_view` |
| 20.2 | call | `tests/test_01_template.py::test_cells_are_whole_sites` |
| 19.9 | setup | `tests/test_16_select_faults.py::test_p_cut_sb_damages_both_mux_cells` |

## Block flow stages (OpenROAD-flow-scripts logs)

```
stage                          wall s
1_1_yosys_canonicalize            0.2
1_2_yosys                         0.3
1_synth                           0.3
2_1_floorplan                     0.4
2_2_floorplan_macro               0.3
2_3_floorplan_tapcell             0.4
2_4_floorplan_pdn                 0.4
3_1_place_gp_skip_io              0.5
3_2_place_iop                     0.3
3_3_place_gp                      0.5
3_4_place_resized                 0.5
3_5_place_dp                      0.6
4_1_cts                           2.5
5_1_grt                           1.9
5_2_route                         3.6
5_3_fillcell                      0.5
6_1_fill                          0.4
6_1_merge                         3.3
6_report                          2.5
total                            19.6
```

## Characterisation, one run per corner (one ngspice process per cell, one after another)

- tt: characterised 11 cells at tt: 544 transients, 30 operating points, 270.6 s wall time
- ss: characterised 11 cells at ss: 544 transients, 30 operating points, 265.9 s wall time
