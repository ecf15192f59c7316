# Benchmark

One run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit e2c074c, on this machine (2 cores). Times are wall-clock seconds of that one run; nothing here is a limit. The process was pinned to 2 of this machine's 8 cores (nproc gave 2); at the same time a second fresh clone of the same commit ran `HOME=$(mktemp -d) taskset -c 2-7 bash .ci/run` on the other six cores: 2522 s, tests: 309 passed, 0 failed.

- CI wall time: 2589 s (43.1 min) on 2 cores
- pytest's closing line: tests: 309 passed, 0 failed

## Slowest test steps (pytest --durations)

| s | step | test |
|---:|---|---|
| 429.4 | call | `tests/test_40_lib.py::test_klib_real_build` |
| 134.7 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[mux2i_1_li1_space.patch]` |
| 126.0 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[mux2_1_li1_space.patch]` |
| 105.0 | call | `tests/test_20_block.py::test_k_block_passes_on_the_real_build` |
| 100.8 | setup | `tests/test_10_drc.py::test_k_drc_klayout_passes` |
| 100.3 | call | `tests/test_20_block.py::test_k_block_drc_catches_taps_too_far_apart` |
| 93.5 | call | `tests/test_20_block.py::test_k_block_catches_a_flow_that_changes_the_netlist` |
| 77.4 | call | `tests/test_10_drc.py::test_k_drc_klayout_fails_on_garbled_gds` |
| 69.0 | call | `tests/test_21_sta.py::test_k_sta_fails_on_a_liberty_read_warning` |
| 60.0 | call | `tests/test_21_sta.py::test_k_sta_fails_when_only_ss_misses_timing` |
| 50.6 | call | `tests/test_60_figures.py::test_figures_real_build` |
| 50.1 | call | `tests/test_10_drc.py::test_k_drc_klayout_nfet_w036_plain_caught_by_lydrc_alone` |
| 46.9 | call | `tests/test_16_select_faults.py::test_p_cut_sb_caught_by_k_sim` |
| 44.6 | call | `tests/test_10_drc.py::test_k_drc_klayout_nfet_w036_sc_passes` |
| 40.1 | call | `tests/test_16_select_faults.py::test_p_swap_io_caught_by_k_sim` |
| 37.5 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails[inverted_model.json-abtgate__mux2i_1]` |
| 37.2 | call | `tests/test_30_sim.py::test_ksim_one_vector_at_ss_fails` |
| 37.1 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails[inverted_model_mux2_1.json-abtgate__mux2_1]` |
| 37.0 | call | `tests/test_30_sim.py::test_ksim_real_build_passes` |
| 33.6 | call | `tests/test_20_block.py::test_k_block_lvs_catches_a_routed_netlist_that_differs` |
| 33.0 | call | `tests/test_20_block.py::test_k_block_lvs_catches_a_mux2_1_select_on_the_wrong_net` |
| 27.5 | call | `tests/test_16_select_faults.py::test_p_cut_sb_k_sim_per_cell[abtgate__mux2_1]` |
| 20.3 | call | `tests/test_16_select_faults.py::test_p_cut_sb_k_sim_per_cell[abtgate__mux2i_1]` |
| 16.3 | call | `tests/test_11_xor.py::test_k_xor_finds_a_mirrored_moved_kit_copy` |
| 16.2 | call | `tests/test_11_xor.py::test_k_xor_passes` |

## Block flow stages (OpenROAD-flow-scripts logs)

```
stage                          wall s
1_1_yosys_canonicalize            0.4
1_2_yosys                         0.3
1_synth                           0.8
2_1_floorplan                     0.7
2_2_floorplan_macro               0.6
2_3_floorplan_tapcell             0.7
2_4_floorplan_pdn                 0.6
3_1_place_gp_skip_io              0.6
3_2_place_iop                     0.6
3_3_place_gp                      0.8
3_4_place_resized                 0.6
3_5_place_dp                      0.6
4_1_cts                           4.5
5_1_grt                           2.8
5_2_route                         4.7
5_3_fillcell                      0.5
6_1_fill                          0.6
6_1_merge                         4.4
6_report                          3.0
total                            27.8
```

## Characterisation, one ngspice process per corner

- tt: characterised 5 cells at tt: 382 transients, 20 operating points, 420.6 s wall time
- ss: characterised 5 cells at ss: 382 transients, 20 operating points, 428.0 s wall time
