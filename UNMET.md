# Unmet figures

Every figure jetbias does not meet yet, one row each; nothing else in the tests is skipped or
expected to fail. The test named in a row measures the figure in every CI run and fails if the
goal is met (remove the row) or if the value leaves the listed band (a regression, or an
improvement to write here). CI prints this list before pytest's closing line; `make release`
refuses while it holds a row. The mechanism is `tests/unmet.py`. The rows `spec_*` are the
specification's cells, views, blocks and checks that open issues name and that are not built yet,
counted on the repository as it stands (`tests/test_spec.py`).

| id | what | goal | measured now | test |
|---|---|---|---|---|
| etspc_p_ck0_d1_tt | jb_etspc_p with CK = 0 and D = 1: Y's high level, extracted, TT 1.20 V 27 C (its clocked PMOS loses the ratio against the data NMOS; the model says 1) | >= 0.84 V | 0.44 ± 0.02 V | tests/test_models.py::test_etspc_p_ck0_d1_level[tt] |
| etspc_p_ck0_d1_ss | the same at SS 1.08 V 125 C (goal 0.7 VDD) | >= 0.756 V | 0.45 ± 0.02 V | tests/test_models.py::test_etspc_p_ck0_d1_level[ss] |
| pin_access_missing | signal pins with no point where a Via1 and its Metal2 minimum-area patch, drawn up or down, clear every other net's Metal2 (the generator's `pin_access.txt`: jb_imp_latch A, jb_prescaler23 CK; their whole Metal1 stays the LEF port) | = 0 | 2 ± 0 | tests/test_views.py::test_pin_access_report |
| block_setup_slack_ss | the same block in OpenSTA (flow/sta.tcl, 2 GHz clock, no wire parasitics): worst setup slack at SS 1.08 V 125 C | >= 0 ns | -0.332 ± 0.005 ns | tests/test_block.py::test_opensta_times_the_block_with_every_liberty |
| block_hold_slack_ff | the same: worst hold slack at FF 1.32 V -40 C | >= 0 ns | -0.008 ± 0.002 ns | tests/test_block.py::test_opensta_times_the_block_with_every_liberty |
| liberty_prescaler23_ff | attributes of jb_prescaler23's Liberty that say what it does (ff group clocked_on "!CK", next_state "IQN", pin Q function "IQ") and that its extracted cell does not meet at its characterization clock (full-swing ramp, half period 0.4 ns), counted over the TT, SS and FF files by tests/verify/libcheck.py: Q divides by 2 but, sampled before each clock edge, reads high, low, high, mid-rail (0.62-0.65 V), so no edge of CK toggles a clean state | = 0 | 9 ± 0 | tests/test_libcheck.py::test_unmet_prescaler_function_attributes |
| chain45_common_band | divide-by-4/5 chain of extracted cells, ideal offset shifter (reports/chain.md, the band method and judgment of `sim/prescaler.py`): width of the band where it divides 4/5 at both TT 1.20 V 27 C and SS 1.08 V 125 C (TT 5.45-7.50 GHz; SS: no band on 3-9 GHz; with MC = 1 it divides by 4 or not cleanly) | >= 1 GHz | 0 ± 0 GHz | tests/test_chain.py::test_study_bands_and_common_width[0] |
| chain89_common_band | the same for divide-by-8/9 (TT 5.60-7.00 GHz; SS: no band, MC = 1 divides by 8) | >= 1 GHz | 0 ± 0 GHz | tests/test_chain.py::test_study_bands_and_common_width[1] |
| chain45_onchip_common_band | the same for divide-by-4/5 with the on-chip mode path (jb_clkmode + 40 fF step capacitor; TT 5.40-6.55 GHz; SS: no band) | >= 1 GHz | 0 ± 0 GHz | tests/test_chain.py::test_study_bands_and_common_width[2] |
| div45_macro_ss | jb_div45 macro (OpenROAD from our cells, extracted, ideal offset shifter) at SS 1.08 V 125 C, 5.0 GHz: follows MC (4, 5, 4) and its model edge by edge (1) or not (0); `python3 sim/chain.py sweep ... --corner ss` finds no frequency on 3.0-6.0 GHz where it divides by 5 (cells/jb_div45/report.md) | = 1 | 0 ± 0 | tests/test_chain.py::test_macro_unmet_points |
| div89_macro_ss | the same for jb_div89 at SS 1.08 V 125 C, 4.75 GHz (8, 9, 8): no frequency on 3.0-6.0 GHz divides by 9 (cells/jb_div89/report.md) | = 1 | 0 ± 0 | tests/test_chain.py::test_macro_unmet_points |
| tempmap_m40c_unbiased | jb_prescaler23 extracted, both modes, VBN 0 V, -40 C: width of the band where both divide at TT 1.20 V and at SS 1.08 V with both loads (reports/tempmap.md, the corner table and the judgment of `sim/prescaler.py`) (TT /2 1.10-4.60, /3 5.25-9.25 GHz: a gap, given as a negative width) | >= 1 GHz | -0.65 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_m40c_biased | the same at -40 C with each corner's chosen bias (TT +0.30 V: 6.20-10.65, SS +0.30 V: 3.70-6.55 GHz) | >= 1 GHz | 0.35 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_27c_unbiased | the same at 27 C, VBN 0 V (TT 5.70-9.70, SS 3.40-5.85 GHz) | >= 1 GHz | 0.15 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_27c_biased | the same at 27 C with the chosen bias (0 V at both: 5.70-5.85 GHz) | >= 1 GHz | 0.15 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_125c_unbiased | the same at 125 C, VBN 0 V (TT /3 9.05-9.75, SS /2 3.05-6.05 GHz) | >= 1 GHz | -3 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_125c_biased | the same at 125 C with the chosen bias (-0.30 V at both: TT 5.65-9.15, SS 3.35-5.45 GHz) | >= 1 GHz | -0.2 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_150c_unbiased | the same at 150 C, VBN 0 V (TT /3 9.15-9.65, SS /2 3.00-6.05 GHz) | >= 1 GHz | -3.1 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| tempmap_150c_biased | the same at 150 C with the chosen bias (-0.30 V at both: TT 5.90-9.10, SS 3.55-5.60 GHz) | >= 1 GHz | -0.3 ± 0.05 GHz | tests/test_tempmap.py::test_unmet_prescaler_figures |
| prescaler_div3_midrail | jb_prescaler23 extracted, /3 at TT 27 C, 8 GHz, offset 0.40 V: the longest time Q stays between 0.3 and 0.7 VDD, in input periods (it rests near mid-rail for about one in three; a /2 transition there takes 0.5) | <= 0.5 | 1.00 ± 0.05 | tests/test_prescaler.py::test_unmet_divide_by_3_rests_at_mid_rail |
| prescaler_fmax_tt | jb_prescaler23 extracted (coupling C), divide-by-2 fmax at TT 1.20 V 27 C, VBN 0 V, with both loads, the judgment of `sim/prescaler.py` (reports/prescaler23.md: the inverter alone 11.10 GHz; the paper measured 17.1 GHz) | >= 13 GHz | 9.7 ± 0.05 GHz | tests/test_verify.py::test_measured_unmet_prescaler_figures |
| prescaler_fmax_tt_rc | the same extracted with wire resistance (Magic extresist) | >= 11 GHz | 9.15 ± 0.05 GHz | tests/test_verify.py::test_measured_unmet_prescaler_fmax_with_r |
| prescaler_ss_both_modes | jb_prescaler23 extracted: width of the band where both modes divide at SS 1.08 V 125 C with both loads (/2 at 0.54 V: 3.05-6.05, /3 at 0.36 V: 4.10-6.30 GHz) | >= 2 GHz | 1.95 ± 0.05 GHz | tests/test_verify.py::test_measured_unmet_prescaler_figures |
| spec_static_gates | (issue 21) static gates a synthesized block needs, generated: jb_nand2_x1/x2, jb_nand3_x1, jb_nor2_x1/x2, jb_nor3_x1, jb_oai21_x1, jb_aoi22_x1, jb_xor2_x1, jb_xnor2_x1, jb_mux2_x1, jb_inv_x8, jb_buf_x1, jb_buf_x4, jb_clkbuf_x4 (cells in `jetbias list`) | >= 15 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_static_gates] |
| spec_static_storage | (issue 22) static flip-flops and latch as single generated cells: jb_dff_x1, jb_dffr_x1, jb_dlh_x1 | >= 3 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_static_storage] |
| spec_orfs_platform | (issue 23) an OpenROAD-flow-scripts platform folder for jetbias (flow/platform/*/config.mk) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_orfs_platform] |
| spec_plldiv_block | (issue 25) the programmable PLL feedback divider block from RTL | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_plldiv_block] |
| spec_prescaler_buffered | (issue 33) a prescaler whose output isolates its loop (jb_prescaler23_buf) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_prescaler_buffered] |
| spec_onchip_mode_path | (issue 24) chain macros (jb_div45, jb_div89) that instance an on-chip clock-offset cell instead of the ideal source | >= 2 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_onchip_mode_path] |
| spec_stress_block | (issue 20) a stress block of hundreds of cells at normal density (its netlist writer or netlist in the project) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_stress_block] |
| spec_abc_reads_liberty | (issue 17) yosys-abc's read_lib reads the TT Liberty (it crashes today) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_abc_reads_liberty] |
| spec_dynamic_clock_limits | (issue 17) dynamic cells (ETSPC, TSPC, jb_dff_neg, dividers: 7) whose Liberty states a clock limit (min_period or min_pulse_width) | >= 7 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_dynamic_clock_limits] |
| spec_signoff_spec_sdc | (issue 18) a sign-off spec and SDC files in flow/ | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_signoff_spec_sdc] |
| spec_python_sys_path | (issue 19) Python files of the project that edit sys.path (one package instead) | <= 0 | 26 ± 0 | tests/test_spec.py::test_spec_row[spec_python_sys_path] |
| spec_klayout_package | (issue 27) a KLayout package (grain.xml) that registers the PCell library | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_klayout_package] |
| spec_cli_help | (issue 27) `jetbias --help` answers (an error today) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_cli_help] |
| spec_reports_slow_corner | (issue 31) figure reports (prescaler23, tempmap, mc, chain, refdiv, div2) whose SS figures are at the kit's slow corner, SS 1.08 V 125 C, under the judgment of `sim/prescaler.py` (mc is not regenerated yet: its judgment is the looser one) | >= 6 | 5 ± 0 | tests/test_spec.py::test_spec_row[spec_reports_slow_corner] |
| spec_kit_likeness_check | (issue 32) a kit-likeness check that can fail: each cell against every kit cell after alignment, XOR/union per layer against a stated threshold (klayout/kit_likeness.py) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_kit_likeness_check] |
| spec_lone_contact_fault | (issue 32) the planted fault as named: a VBN net with exactly one contact, that contact removed (a `lone_contact` damage kind in tests/faults.py) | >= 1 | 0 ± 0 | tests/test_spec.py::test_spec_row[spec_lone_contact_fault] |

**Not a row, because no test can time the whole `.ci/run` from inside it: the 2-core CI time.**
The budget is 45 minutes; the specification allows 60. On this host (2 cores, `taskset -c 0,1`,
quiet machine) `.ci/run` on a fresh clone took 52 min 41 s at 817baa7: the budget is not met. The same run
at 854f8fa took 59 min 8 s. This host runs one ngspice job about twice as slowly as the host that
measured 30 min 17 s at 335364b (jb_dff_neg's TT characterization: 115 s here, about 57 s there).
Where the time goes: README, "CI: what it runs and what it costs".
