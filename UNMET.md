# UNMET: acceptance figures not yet met, and items of the statement not yet built

Two kinds of row. A missed figure names, in its last column, the test or the command that measures it. An item of the statement of work ("Statement of work: bulty, a Python Liberty toolkit for teaching sequential timing models, with layout-context derating", cited by section) that is not built reads "not built", says what exists and what is missing, and has no test yet. `tests/requirements.py` lists every item with the tests that show it built; `tests/test_unmet.py` requires a row here for each item not built, none for an item built, and a test or command on every other row.

| figure | bound | measured | why | test |
|---|---|---|---|---|
| `dlxtp_1` `GATE->Q rising_edge delay` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 29.4 % (most plain delays below the kit's; at the largest loads, where the output load dominates, at or above) | The kit's plain subckt has only W and L: no source/drain areas, so no junction C, and no wiring C; the kit's tables were made on extracted netlists. Measured: the extraction with parasitic C gives less than half the error on this class, 4.2 % (tests/test_char_vs_kit.py::test_parasitics_close_the_gap_to_the_kit_on_clock_to_q). Left out of the plain library with its timing group (GATE->Q's transition tables too) and the D->Q arc, which OpenSTA times through the open latch only from the enable arc; the library of record, on the extraction, holds them all. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain GATE->Q rising_edge delay] |
| `dlxtp_1` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 27.4 % (all four below the kit's) | As GATE->Q: without junction and wiring C the input pins load less. The extraction reads 6.6 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[dlxtp_1 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain pin capacitance] |
| `dlxtp_1` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 29.4 % (the three states storing 0 read above the kit's, the three storing 1 below) | Not the netlist's parasitics: the extraction reads within 4 points of the plain netlist in every state (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[dlxtp_1]). bulty's leakage counts every supply pin, is settled within 1 % and converged in gmin (tests/test_char.py::test_leakage_counts_every_supply_and_is_settled, ::test_leakage_gmin_is_far_below_the_leakage_conductances), and the independent witness deck agrees with it within 10 % in every state (tests/test_witness.py). The kit's values are nearly flat across states; these models' are not: storing 0 reads high, storing 1 low (tests/test_char_vs_kit.py::test_dlxtp_1_leakage_reads_high_storing_0_and_low_storing_1). The kit's Liberty does not say how its leakage was taken. In no written library; measured per state in the report. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain leakage] |
| `dlxtp_1` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 29.4 % | As the plain row: the extraction moves no state by 4 points. In no written library (the library of record leaves it out); measured per state in the report (`make samples`: samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.report.json). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 extracted leakage] |
| `sdfxtp_1` `CLK->Q rising_edge delay` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 33.7 % (the plain delays run below the kit's everywhere but at the largest loads) | As dlxtp_1's GATE->Q: no junction or wiring C in the kit's plain subckt. The extraction gives 2.8 % on this class (tests/test_char_vs_kit.py::test_parasitics_close_the_gap_to_the_kit_on_clock_to_q). Left out of the plain library with its timing group (CLK->Q's transition tables too); the library of record holds it. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain CLK->Q rising_edge delay] |
| `sdfxtp_1` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 32.1 % (all eight below the kit's) | As dlxtp_1's: the extraction reads 5.9 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[sdfxtp_1 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain pin capacitance] |
| `sdfxtp_1` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 71.5 % (32 states, all above the kit's) | As dlxtp_1's leakage: every supply pin counted, VPB carrying most, each state settled within 1 % (tests/test_char_ff.py::test_leakage_has_every_state_of_the_inputs_and_the_stored_value); the witness deck `ff_leak.sp` agrees within 10 % in every state (tests/test_witness_ff.py); the extraction moves no state by 4 points (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[sdfxtp_1]). In no written library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain leakage] |
| `sdfxtp_1` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 68.3 % (all above the kit's) | As the plain row. In no written library; measured per state in the sample's report (samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.report.json, `make samples`). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 extracted leakage] |
| `dlclkp_1` `CLK->GATE setup_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 19.1 % (18 points: the enable rising reads above the kit's at every point, by up to 118 ps at a 1.5 ns CLK slew; the enable falling above it at every point, by up to 166 ps) | Two measured parts. The enable rising is judged by the statement's 10 % CLK->GCLK pushout at the smallest GCLK load of the delay tables, the strictest (a constraint table has no load axis); the window is 10 % of a delay that grows with the load: at the kit's (0.01, 0.01) ns point the setup reads 144.3 ps at the smallest load and 96.4 ps at 0.05 pF, where the kit gives 100.9 ps (tests/test_char_icg.py::test_gate_setup_enable_side_depends_on_the_gclk_load). The enable falling leaves no GCLK edge: it is judged by the glitch rule (GCLK under 10 % of VDD), and the kit's values go negative at slow clocks (-44.2 ps at a 1.5 ns CLK slew) where on the extraction even pass-fail (no pulse reaching half VDD) needs 34.9 ps (`bulty char --cell sky130_fd_sc_hd__dlclkp_1 --report F`, key `constraints`): the kit's criterion for a disable is looser than either of bulty's, and its Liberty does not say which. Left out of the library of record with its timing group; the plain file keeps it (12.2 %, within 25 %), and fault (a) is planted there. sdlclkp_4's GATE setup is within 10 % (9.4 %). Without the arc, the clock-gating lab on dlclkp_1's written file has no setup check on GATE: its tests that need one stay in as strict xfails on dlclkp_1 alone (tests/test_signoff_icg.py::test_written_gate_has_its_enable_check, ::test_gate_check_is_a_clock_gating_check_with_the_printed_times, ::test_opensta_value_is_the_written_table, ::test_table_gate_just_past_and_just_inside, ::test_cli_gating_passes_the_written_files, each in its dlclkp_1 setup parametrisations); on sdlclkp_4 every one passes. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 extracted CLK->GATE setup_rising] |
| `dlclkp_1` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 38.5 % (all four below the kit's) | As dlxtp_1's: no junction or wiring C in the kit's plain subckt. The extraction reads 3.8 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[dlclkp_1 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 plain pin capacitance] |
| `dlclkp_1` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 27.8 % (6 states) | As dlxtp_1's leakage: every supply pin counted, each state settled, the extraction moves no state by 4 points (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[dlclkp_1]). In no written library; measured per state in the report. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 plain leakage] |
| `dlclkp_1` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 29.1 % | As the plain row. In no written library; measured per state in the sample's report (samples/sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80.report.json, `make samples`). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 extracted leakage] |
| `sdlclkp_4` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 33.3 % (all six below the kit's) | As dlxtp_1's: no junction or wiring C in the kit's plain subckt. The extraction reads 3.4 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[sdlclkp_4 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 plain pin capacitance] |
| `sdlclkp_4` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 90.9 % (12 states) | As dlxtp_1's leakage: every supply pin counted, each state settled; the extraction moves no state by 4 points (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[sdlclkp_4]). In no written library; measured per state in the report. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 plain leakage] |
| `sdlclkp_4` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 88.4 % | As the plain row. In no written library; measured per state in the sample's report (samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.report.json, `make samples`). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted leakage] |
| sdfxtp_1 at tt, every arc with the grid rule, wall time on 8 cores | ≤ 5 min | 14.5 min on the plain subckt (868 s; `bulty bench --jobs 8 --skip parse`); 13.5 min on the extraction (807 s, `make samples`) | 38,593 transients at 172 ms of CPU each, cores 95.5 % busy: the transients themselves. Cheaper settings break the accuracy budget (reltol 3e-5 moves boundaries by up to 1.1 ps, 1e-4 by 3.5 ps; bound 0.3 ps), and the count is set by the grid rule's probes (12 tables of 7 x 6 to 13 x 11 points, a probe per interval per grid line each round) at 5.89 transients per bisection. | `bulty bench` (a figure, not a test) |
| dlxtp_1 at tt, every arc with the grid rule, wall time on 8 cores | ≤ 30 s | 44.3 s on the plain subckt (`bulty bench --jobs 8 --skip parse`); 56 s on the extraction (`make samples`) | 5,701 transients at 51 ms of CPU each (291 s of ngspice CPU), cores 88.6 % busy; at full use the CPU alone is 36 s on 8 cores. | `bulty bench` (a figure, not a test) |
| Against one ngspice process per simulation with the whole model library, on a delay table | ≥ 20x | 12.2x wall, 14.9x CPU on sdfxtp_1's CLK->Q 7 x 7 (`bulty bench --skip cells parse`); the setup table's ratio is in the README's Benchmark section | A delay point is one transient at the budget's reltol 1.5e-6, about 0.5 s of CPU for the flop, against the 5 s the whole library costs each baseline process: the load is all the baseline wastes there. | `bulty bench` (a figure, not a test) |
| CI re-characterises every characterised cell in full | within 45 min on 2 cores | dlxtp_1 in full (and dlclkp_1's plain subckt, the file fault (a) is planted on); sdfxtp_1, and the extractions of dlclkp_1 and sdlclkp_4, only at the kit's grid points | sdfxtp_1's full run on its extraction (the library of record) took 807 s on 8 cores with 6,300 s of ngspice CPU (`make samples`): about 53 min on 2 cores alone; on the plain subckt 2861 s (47.7 min) on 2 cores (`bulty bench --jobs 2 --skip baseline parse`). The clock gates' full runs on their extractions took 85 s (dlclkp_1) and 198 s (sdlclkp_4) on 6 cores (`bulty char`, its cost line): about 4 and 10 minutes on 2 cores beside the rest. CI re-characterises the kit's grid points, which the full run measures first with the same transients, and plays each sample back (README, "What CI checks"; sdfxtp_1's constraint tables at the centres of 7 intervals per axis: with every centre, 1160 points, the suite took 57.8 of its 60 minutes on 2 cores, `ci-clean-clone` 3467 s). | tests/test_char_ff.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps |
| sky130_fd_sc_hd__dlxtn_2 characterised at tt (requirement 2: latch D-to-Q, setup and hold at the closing edge) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__dlrtp_1 characterised at tt (requirement 2: latch arcs, reset) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__sdfrtp_2 characterised at tt (requirement 2: scan SCE and SCD setup and hold, CLK-to-Q, reset) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__sedfxtp_1 characterised at tt (requirement 2: scan and data-enable setup and hold, CLK-to-Q) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| Recovery and removal of the reset pins: dlrtp_1 RESET_B recovery_falling and removal_falling against GATE, sdfrtp_2 RESET_B recovery_rising and removal_rising against CLK (requirement 2: those cells' arcs) | tables bisected to 1 ps with both criteria (requirement 2); within 5 ps of direct ngspice (acceptance C) | not built | Exists: nothing for a reset pin. The registered procedures (`transparent_delay`, `enable_to_q`, `clock_to_q`, `latch_setup`, `latch_hold`, `ff_setup`, `ff_hold`, `min_pulse_width`, `pin_capacitance`, `leakage`) bisect data pins against an enable or clock edge; bulty/signoff/flow.py only counts recovery and removal among the check arcs when it tallies the arcs OpenSTA left unannotated. Missing: a procedure bisecting a reset's release against the enable or clock edge, the other reset arcs the kit gives these cells (RESET_B->Q `clear`, RESET_B `min_pulse_width`), descriptions of dlrtp_1 and sdfrtp_2 in bulty/char/cells.py, the tables and their playback. | none yet |
| Planted fault (c): timing_type setup_rising on dlxtn_2, caught on that arc (acceptance E) | caught on D's setup arc alone by a value outside 5 ps, not by a simulator error (acceptance E; the CI check) | not built | Exists: the witness plants a wrong edge on dlxtp_1's setup and catches it on every table of that arc (tests/test_witness.py::test_wrong_claim_is_caught[GATE->D setup_falling claimed as setup_rising: every table fails]). Missing: dlxtn_2 is not characterised (its row above). To settle before it is built: the kit's tt Liberty gives dlxtn_2's D checks against GATE_N as setup_rising and hold_rising (the latch shuts on GATE_N's rising edge), so setup_rising there is the kit's own value, while the statement calls it the fault ("which should be falling"). | none yet |
| Context derating: border devices' widths scaled (NMOS by 5.7 %, PMOS by 8.3 %) and each cell re-simulated (requirement 3) | the width-shifted netlists characterised as the plain ones are | not built | Exists: `bulty layout` finds the border devices (first or last gate column of a diffusion row) and maps them onto the netlist's devices: dlxtp_1 has 2 NMOS and 2 PMOS (tests/test_layout.py::test_dlxtp_has_two_n_and_two_p_border_devices); `scaled_subckt` (tests/planted.py: only the tests use it today) scales chosen devices' W (tests/test_layout.py::test_scale_widths_changes_only_chosen_devices); `bulty.gates.IDSAT_SPREAD` holds 5.7 % and 8.3 % (tests/test_statement.py::test_gates_hold_the_statements_tolerances); `bulty char --netlist F` characterises a SPICE file's subckt. Missing: nothing writes or characterises a width-shifted netlist; the committed layout report and the layout tests cover dlxtp_1 only. | none yet |
| Context derating: per-arc-class scale factors fitted to the re-simulated cells (requirement 3) | a fitted scale factor per arc class | not built | Not started: nothing in bulty/ or tests/ compares a width-shifted characterisation with the plain one or fits a factor. | none yet |
| Context derating: a context-derated Liberty from the scale command (requirement 3) | the scale command writes the derated Liberty from the fitted factors | not built | Exists: `bulty scale --factor X` multiplies chosen tables by one factor given on the command line, filtered by table kind, cell, pin, timing type and related pin (tests/test_liberty_ops.py::test_scale_multiplies_only_the_chosen_tables, tests/test_liberty_ops.py::test_scale_filters_by_timing_type_and_pin, tests/test_liberty_ops.py::test_cli_subset_merge_scale). Missing: the fitted per-class factors (row above) and their use by the scale command; no derated Liberty is written or read by OpenSTA. | none yet |
| Context derating: the spread-ranking report, cells ranked by delay, slew and leakage spread, small drives against large (requirement 3) | a report (the statement: findings reported, not required) | not built | Not started: no report ranks cells by spread. Only dlxtp_1 and sdfxtp_1 are characterised, both of drive 1, so small drives cannot yet be set against large ones (dlxtn_2, sdfrtp_2 and sdlclkp_4, the larger drives, are not characterised). | none yet |
| Context derating, acceptance C: the derated models against fresh ngspice runs of the width-shifted netlists at points the fit never saw | delay and slew: worst error ≤ 5 % or 2 ps, whichever is larger; setup and hold: ≤ 5 ps; a latch-borrowing path through dlxtp_1: within 10 % | not built | Exists: the judges (`bulty.gates.delay_ok`, `constraint_ok`, `path_ok`) and the same checks of the written models against the kit's plain netlists: playback at the centres of the grid cells, never a point of the grid rule (tests/test_playback.py::test_delay_and_slew_within_5pct_or_2ps, tests/test_playback.py::test_setup_and_hold_within_5ps), and the borrowing path in OpenSTA against ngspice (tests/test_signoff.py::test_borrow_lab_arrival_matches_ngspice). Missing: the width-shifted netlists' runs, the fit and the derated Liberty (rows above), so nothing to check yet. | none yet |
| Teaching transient solver for inverter, transmission-gate and latch stages, on device I-V and C-V tables swept in ngspice (requirement 4; acceptance D) | each stage's delays within 5 % or 2 ps of ngspice (acceptance D) | not built | Not started: nothing in bulty/ or tests/ sweeps device I-V or C-V tables or integrates a stage. The judge it would use is there (`bulty.gates.delay_ok`: 5 % or 2 ps). | none yet |
| Yosys maps a small scan-inserted counter onto the subset (acceptance A) | the counter mapped onto the subset's cells, and the netlist read by OpenSTA without warning | not built | Exists: `bulty signoff` has Yosys map designs/latch_pipe2.sv, a two-phase pipeline of latches with no logic, onto dlxtp_1 with `dfflibmap` (tests/test_signoff.py::test_synth_maps_every_latch_onto_dlxtp_1); bulty/signoff/synth.tcl runs no `abc` and refuses any other cell (tests/test_signoff.py::test_synth_refuses_a_design_with_logic); designs/scan_pipe.v, the flip-flop lab's two sdfxtp_1, is written directly as Verilog, not mapped by Yosys. Missing: the counter, its scan insertion and the mapping of its logic. To settle before it is built: the subset holds sequential cells only, so the counter's incrementer needs combinational cells from another library. | none yet |
| ff and ss corners characterised, each paired with its corner's RC rules for sign-off (next release) | a written Liberty per cell at ff and at ss, and `bulty signoff` on each with its RC pair | not built | Exists: the kit's ff and ss Liberty corners parse and round-trip (tests/test_liberty_kit.py::test_corner_roundtrip_and_liberty_parser_agree); the trimmed model include loads the ff and ss process sections (tests/test_models.py::test_every_process_loads_its_own_parameters); bulty/signoff/rc.py pairs tt with the kit's nominal OpenRCX rules, and `bulty signoff` on an ss or ff Liberty stops with a `bulty:` error naming its corner (tests/test_statement.py::test_a_corner_without_rc_rules_stops_signoff_naming_it). Missing: characterisation at ff and ss, their samples, and the two RC pairs (the kit ships min, nom and max OpenRCX rules). | none yet |
| sky130_fd_sc_hdll twins of the same cells (next release) | the twins characterised as the sky130_fd_sc_hd cells are | not built | Not started: bulty/kit reads sky130_fd_sc_hd by default (`DEFAULT_LIBRARY`; its `library` argument names another library under the kit's `libs.ref`), and the sky130A kit has no sky130_fd_sc_hdll there. The separate sky130_fd_sc_hdll release under `$PDK_ROOT` (CDL, LEF, GDS and NLDM Liberty at ff, ss and tt; no SPICE folder) holds twins of 5 of the 8 cells (sdlclkp_4, dlxtn_2, dlrtp_1, sdfxtp_1, sdfrtp_2) and no dlclkp, dlxtp or sedfxtp of any drive. | none yet |
