# Benchmark

One run of `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit ed17c25, on this machine (2 cores). Times are wall-clock seconds of that one run; nothing here is a limit. The process was pinned to 2 of this machine's 8 cores (nproc gave 2); no other test, flow or simulation ran on the machine during the run. In pytest, step 1 took 1813.5 s and step 3 took 1227.8 s.

- CI wall time: 3049 s (50.8 min) on 2 cores
- the closing line (signoff/tally.py, over the steps that ran): tests: 815 passed, 0 failed

## Slowest test steps (pytest --durations, all steps of make check)

| s | step | test |
|---:|---|---|
| 358.6 | call | `tests/test_40_lib.py::test_klib_real_build` |
| 252.0 | setup | `tests/test_10_drc.py::test_k_drc_klayout_passes` |
| 209.6 | setup | `tests/test_20_block.py::test_k_block_catches_antenna_violations_of_a_routed_block` |
| 105.3 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[step3]` |
| 94.6 | setup | `tests/test_20_block.py::test_k_block_passes_on_the_real_build` |
| 78.7 | call | `tests/test_52_entries.py::test_kentries_real_build_passes` |
| 61.7 | call | `tests/test_60_figures.py::test_figures_real_build` |
| 52.7 | call | `tests/test_52_entries.py::test_kentries_real_build_passes` |
| 45.6 | call | `tests/test_16_select_faults.py::test_p_cut_sb_caught_by_k_sim` |
| 44.1 | setup | `tests/test_10_drc.py::test_k_drc_magic_passes` |
| 42.7 | call | `tests/test_10_drc.py::test_k_drc_klayout_nfet_w036_plain_caught_by_lydrc_alone` |
| 41.4 | call | `tests/test_10_drc.py::test_k_drc_klayout_nfet_w036_sc_passes` |
| 40.2 | call | `tests/test_17_faults.py::test_fault_caught_by_k_sim[P-inner]` |
| 37.8 | call | `tests/test_16_select_faults.py::test_p_swap_io_caught_by_k_sim` |
| 37.0 | call | `tests/test_10_drc.py::test_p_space_on_the_tap_cell` |
| 35.1 | call | `tests/test_17_faults.py::test_fault_caught_by_k_sim[P-inputs]` |
| 34.9 | call | `tests/test_10_drc.py::test_p_space_caught_by_both_drc_checks[step1]` |
| 32.9 | call | `tests/test_30_sim.py::test_ksim_one_vector_at_ss_fails` |
| 31.4 | call | `tests/test_10_drc.py::test_k_drc_magic_fails_on_truncated_placement` |
| 30.0 | call | `tests/test_30_sim.py::test_ksim_real_build_passes` |
| 29.9 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails[inverted_model.json-abtgate__mux2i_1]` |
| 29.5 | call | `tests/test_30_sim.py::test_ksim_inverted_verilog_model_fails[inverted_model_mux2_1.json-abtgate__mux2_1]` |
| 26.4 | call | `tests/test_10_drc.py::test_k_drc_magic_fails_on_missing_cell_view` |
| 25.3 | setup | `tests/test_16_select_faults.py::test_p_cut_sb_k_sim_cells_without_sb_pass` |
| 23.4 | setup | `tests/test_16_select_faults.py::test_p_cut_sb_damages_both_mux_cells` |

## Block flow stages (OpenROAD-flow-scripts logs)

```
stage                          wall s
1_1_yosys_canonicalize            0.4
1_2_yosys                         0.4
1_synth                           0.6
2_1_floorplan                     0.7
2_2_floorplan_macro               0.6
2_3_floorplan_tapcell             0.7
2_4_floorplan_pdn                 0.7
3_1_place_gp_skip_io              0.7
3_2_place_iop                     0.6
3_3_place_gp                      1.0
3_4_place_resized                 0.8
3_5_place_dp                      0.6
4_1_cts                           4.2
5_1_grt                           3.0
5_2_route                         4.9
5_3_fillcell                      0.5
6_1_fill                          0.5
6_1_merge                         4.8
6_report                          2.9
total                            28.4
```

## Characterisation, one run per corner (one ngspice process per cell, one after another)

- tt: characterised 11 cells at tt: 676 transients, 30 operating points, 344.9 s wall time
- ss: characterised 11 cells at ss: 676 transients, 30 operating points, 357.1 s wall time
