# UNMET: acceptance figures not yet met, and items of the statement not yet built

Two kinds of row. A missed figure names, in its last column, the test or the command that measures it. An item of the statement of work ("Statement of work: bulty, a Python Liberty toolkit for teaching sequential timing models, with layout-context derating", cited by section) that is not built reads "not built", says what exists and what is missing, and has no test yet. `tests/requirements.py` lists every item with the tests that show it built; `tests/test_unmet.py` requires a row here for each item not built, none for an item built, and a test or command on every other row.

| figure | bound | measured | why | test |
|---|---|---|---|---|
| `dlxtp_1` `GATE->Q rising_edge delay` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 29.4 % (most plain delays below the kit's; at the largest loads, where the output load dominates, at or above) | The kit's plain subckt has only W and L: no source/drain areas, so no junction C, and no wiring C; the kit's tables were made on extracted netlists. Measured: the extraction with parasitic C gives less than half the error on this class, 4.2 % (tests/test_char_vs_kit.py::test_parasitics_close_the_gap_to_the_kit_on_clock_to_q). Left out of the plain library with its timing group (GATE->Q's transition tables too) and the D->Q arc, which OpenSTA times through the open latch only from the enable arc; the library of record, on the extraction, holds them all. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain GATE->Q rising_edge delay] |
| `dlxtp_1` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 27.4 % (all four below the kit's) | As GATE->Q: without junction and wiring C the input pins load less. The extraction reads 6.6 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[dlxtp_1 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain pin capacitance] |
| `dlxtp_1` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 29.4 % (the three states storing 0 read above the kit's, the three storing 1 below) | Not the netlist's parasitics: the extraction reads within 4 points of the plain netlist in every state (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[dlxtp_1]). bulty's leakage counts every supply pin, is settled within 1 % and converged in gmin (tests/test_char.py::test_leakage_counts_every_supply_and_is_settled, ::test_leakage_gmin_is_far_below_the_leakage_conductances), and the independent witness deck agrees with it within 10 % in every state (tests/test_witness.py). The kit's values are nearly flat across states; these models' are not: storing 0 reads high, storing 1 low (tests/test_char_vs_kit.py::test_dlxtp_1_leakage_reads_high_storing_0_and_low_storing_1). The kit's Liberty does not say how its leakage was taken. In no written library; measured per state in the report. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain leakage] |
| `dlxtp_1` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 29.4 % | As the plain row: the extraction moves no state by 4 points. In no written library (the library of record leaves it out); measured per state in the report (`make samples`: samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.report.json). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 extracted leakage] |
| `dlxtp_1` `GATE->D setup_falling` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 11.7 % (18 points: 14 below the kit's, 4 above; median 17.0 ps off, at most 59.9 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail the class reads 24.0 % (`bulty char --report F`, key `constraints`, at the kit's points). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. The library of record then holds no latch check at D: OpenSTA borrows no time at a latch and times no D->Q through an open one, so the time-borrowing lab and `bulty signoff` cannot run their lab on it; they say so and fail (tests/test_signoff.py::test_the_lab_that_cannot_run_is_named_and_is_not_a_pass). Their tests stay in as strict xfails named by this row: tests/test_signoff.py::test_sta_borrows_time_at_the_latches, ::test_signoff_passes_with_every_part_run, ::test_borrow_lab_sta_reports_the_borrow, ::test_borrow_lab_latch_borrows_in_ngspice_too, ::test_borrow_lab_times_each_arrival_from_its_launching_edge, ::test_borrow_lab_arrival_matches_ngspice (24), ::test_borrow_lab_fails_a_planted_d_to_q (2), ::test_cli_signoff_runs_every_part, ::test_borrow_lab_plain_simulates_the_kits_subckt; tests/test_paths.py::test_opensta_agrees_with_the_independent_deck[borrow], ::test_the_borrow_deck_times_both_edges_through_an_open_latch, ::test_the_product_lab_times_from_the_same_launching_edges, ::test_a_planted_d_to_q_fails_the_borrow_deck (2). Each of these is its `record` parametrisation (test_paths.py's `[borrow]`), and raises a ListedMiss by this row only where it reads the file and finds no setup_falling (tests/listed.py); its other parametrisation runs on the run's library with every class, which holds the setup, and passes, and a copy of the lab comparing each arrival with ngspice's other edge is caught there (tests/test_signoff.py::test_a_lab_comparing_the_other_edge_is_caught). Fault (d) is caught on D->Q alone (tests/test_faults.py::test_doubled_gate_length_caught_on_d_to_q_or_setup). The witness checks the measured tables in the run's library with every class (tests/test_witness.py). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 extracted GATE->D setup_falling] |
| `dlxtp_1` `GATE->D hold_falling` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 14.4 % (18 points: 12 above the kit's, 6 below; median 20.2 ps off, at most 83.4 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail the class reads 12.4 % (`bulty char --report F`, key `constraints`, at the kit's points). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. Left out with the setup class (the row above). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 extracted GATE->D hold_falling] |
| `dlxtp_1` `GATE->D setup_falling` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 27.2 % (18 points) | As the extracted row (11.7 %); the kit's plain subckt has no junction or wiring C as well. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain GATE->D setup_falling] |
| `dlxtp_1` `GATE->D hold_falling` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 37.8 % (18 points; at the two kit values within 3 ps of zero, 3.0 and 2.0 ps, the errors read +1412 % and -725 %; without the four kit points under 20 ps or a tenth of their table's largest, 28.4 %) | As the extracted row (14.4 %); no junction or wiring C as well. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain GATE->D hold_falling] |
| `dlxtp_1` `GATE->GATE min_pulse_width` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 35.0 % (1 measured point: 115.3 ps against the kit's 177.5 ps at 0.01 ns; 0.5 and 1.5 ns hold one full ramp in both files and are set aside) | Without junction and wiring C the latch's loop sets faster, so a narrower pulse captures; the extraction reads 171.9 ps, 3.1 % (within 10 %, written in the library of record). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlxtp_1 plain GATE->GATE min_pulse_width] |
| `sdfxtp_1` `CLK->Q rising_edge delay` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 33.7 % (the plain delays run below the kit's everywhere but at the largest loads) | As dlxtp_1's GATE->Q: no junction or wiring C in the kit's plain subckt. The extraction gives 2.8 % on this class (tests/test_char_vs_kit.py::test_parasitics_close_the_gap_to_the_kit_on_clock_to_q). Left out of the plain library with its timing group (CLK->Q's transition tables too); the library of record holds it. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain CLK->Q rising_edge delay] |
| `sdfxtp_1` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 32.1 % (all eight below the kit's) | As dlxtp_1's: the extraction reads 5.9 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[sdfxtp_1 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain pin capacitance] |
| `sdfxtp_1` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 71.5 % (32 states, all above the kit's) | As dlxtp_1's leakage: every supply pin counted, VPB carrying most, each state settled within 1 % (tests/test_char_ff.py::test_leakage_has_every_state_of_the_inputs_and_the_stored_value); the witness deck `ff_leak.sp` agrees within 10 % in every state (tests/test_witness_ff.py); the extraction moves no state by 4 points (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[sdfxtp_1]). In no written library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain leakage] |
| `sdfxtp_1` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 68.3 % (all above the kit's) | As the plain row. In no written library; measured per state in the sample's report (samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.report.json, `make samples`). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 extracted leakage] |
| `sdfxtp_1` `CLK->D setup_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 19.4 % (18 points, all above the kit's; median 34.8 ps off, at most 70.3 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail the class would read 6.9 % (`bulty char --cell sky130_fd_sc_hd__sdfxtp_1 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)); the tables do not take a criterion per class to meet the kit. The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. Without it (and the hold row below) the flip-flop lab times no check at ff2/D in its functional runs: it names them and fails (tests/test_signoff_ff.py::test_the_lab_names_the_checks_the_file_leaves_out, ::test_cli_ffpath_fails_on_a_check_the_file_leaves_out), and the clock-gating lab's gated clock has no capture check at ff2/D. Strict xfails named by this row: tests/test_signoff_ff.py::test_report_shows_clk_to_q_and_the_checks_on_the_modes_pin[0], ::test_opensta_value_is_the_written_table (the setup and hold values of se0 and se0_load, 8); tests/test_signoff_icg.py::test_gated_clock_reaches_the_flops_through_clk_to_gclk; tests/test_witness_ff.py (each test of the entry: good file, x2, swap, and for D the copied, re-edged and planted tables). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 extracted CLK->D setup_rising] |
| `sdfxtp_1` `CLK->D hold_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 14.3 % (18 points: 11 below the kit's, 7 above; median 23.3 ps off, at most 96.1 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 18.8 % (`bulty char --cell sky130_fd_sc_hd__sdfxtp_1 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. Left out with D's setup (the row above; the same tests). tests/test_witness_ff.py (each test of the entry: good file, x2, swap, and for D the copied, re-edged and planted tables). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 extracted CLK->D hold_rising] |
| `sdfxtp_1` `CLK->SCE hold_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 15.8 % (18 points: 13 above the kit's, 5 below; median 30.9 ps off, at most 101.8 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail the class would read 8.9 % (`bulty char --cell sky130_fd_sc_hd__sdfxtp_1 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)); the tables do not take a criterion per class to meet the kit. The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. The SCE cases are checked on the fresh run's library with every class (tests/test_char_ff.py::test_sce_tables_carry_the_worse_of_its_two_cases). tests/test_witness_ff.py (each test of the entry: good file, x2, swap, and for D the copied, re-edged and planted tables). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 extracted CLK->SCE hold_rising] |
| `sdfxtp_1` `CLK->D hold_rising` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 29.7 % (18 points) | As the extracted row (14.3 %); no junction or wiring C as well. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain CLK->D hold_rising] |
| `sdfxtp_1` `CLK->SCE setup_rising` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 25.2 % (18 points) | Within 10 % on the extraction (9.8 %); without junction and wiring C the plain netlist misses by 0.2 points. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain CLK->SCE setup_rising] |
| `sdfxtp_1` `CLK->SCE hold_rising` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 32.5 % (18 points) | As the extracted row (15.8 %); no junction or wiring C as well. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain CLK->SCE hold_rising] |
| `sdfxtp_1` `CLK->CLK min_pulse_width` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 45.3 % (2 measured points at 0.01 ns: the high pulse 91.9 ps against the kit's 167.6 ps, the low 130.9 ps against 240.1 ps; the four at 0.5 and 1.5 ns hold one full ramp in both files and are set aside) | Without junction and wiring C the flop's latches set faster; the extraction reads 5.6 % (high -9.1 %, low +2.1 %: written in the library of record). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdfxtp_1 plain CLK->CLK min_pulse_width] |
| `dlclkp_1` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 38.5 % (all four below the kit's) | As dlxtp_1's: no junction or wiring C in the kit's plain subckt. The extraction reads 3.8 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[dlclkp_1 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 plain pin capacitance] |
| `dlclkp_1` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 27.8 % (6 states) | As dlxtp_1's leakage: every supply pin counted, each state settled, the extraction moves no state by 4 points (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[dlclkp_1]). In no written library; measured per state in the report. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 plain leakage] |
| `dlclkp_1` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 29.1 % | As the plain row. In no written library; measured per state in the sample's report (samples/sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80.report.json, `make samples`). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 extracted leakage] |
| `dlclkp_1` `CLK->GATE setup_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 39.8 % (18 points, all above the kit's; median 83.0 ps off, at most 166.2 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 32.4 % (`bulty char --cell sky130_fd_sc_hd__dlclkp_1 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). Two measured parts: the enable rising is judged by a pushout window of 10 % of a CLK->GCLK delay that grows with GCLK's load (bulty takes the smallest load of the delay tables, the strictest: at the kit's (0.01, 0.01) ns point the setup reads 144.3 ps there and 96.4 ps at 0.05 pF, where the kit gives 100.9 ps: tests/test_char_icg.py::test_gate_setup_enable_side_depends_on_the_gclk_load); the enable falling leaves no GCLK edge and is judged by the glitch rule, while the kit's values go negative at slow clocks (-44.2 ps at a 1.5 ns CLK slew) where even pass-fail needs 34.9 ps. The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. With the hold row below, the library of record holds no clock-gating check on GATE; tests that need one stay in as strict xfails named by these rows: tests/test_signoff_icg.py::test_written_gate_has_its_enable_check, ::test_gate_check_is_a_clock_gating_check_with_the_printed_times, ::test_opensta_value_is_the_written_table, ::test_table_gate_just_past_and_just_inside (each in the check's parametrisations of the gate), ::test_clockgate_selects_the_written_gate, ::test_clockgated_netlist_reads_back, ::test_cli_gating_passes_the_written_files, ::test_cli_gating_fails_a_gate_without_its_setup_check (on the gate), ::test_clockgate_on_a_library_of_both_gates_picks_dlclkp_1, ::test_clockgate_told_not_to_use_dlclkp_1_picks_sdlclkp_4 (no gate of the merge has a clock-gating check). The plain file misses too (its row below), so no written dlclkp_1 file holds this arc for fault (a): its row below. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 extracted CLK->GATE setup_rising] |
| `dlclkp_1` `CLK->GATE hold_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 15.5 % (18 points: 13 below the kit's, 5 above; median 27.9 ps off, at most 90.1 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 15.5 % too (`bulty char --cell sky130_fd_sc_hd__dlclkp_1 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. Left out with the setup class (the row above; the same tests). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 extracted CLK->GATE hold_rising] |
| `dlclkp_1` `CLK->CLK min_pulse_width` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 85.4 % (1 measured point: the low pulse at 0.01 ns, 246.2 ps against the kit's 132.8 ps; 0.5 and 1.5 ns hold one full ramp in both files and are set aside) | The low pulse must let the enable latch take a new enable. bulty measures a new 1 and a new 0 and writes the wider: 147.5 ps for a new 1 and 246.2 ps for a new 0 at 0.01 ns (the sample's report, `pulse_width`); the kit's 132.8 ps lies below both, and its Liberty does not say which capture it times. Left out of the library of record (its CLK arc: the high pulse, which the kit does not give, goes with it); the witness checks the measured tables in the plain run's library with every class (tests/test_witness_icg.py). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 extracted CLK->CLK min_pulse_width] |
| `dlclkp_1` `CLK->GATE setup_rising` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 25.2 % (18 points) | As the extracted row (39.8 %); no junction or wiring C as well. Left out of the plain library, so fault (a) has no written file to be planted on (its row below). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 plain CLK->GATE setup_rising] |
| `dlclkp_1` `CLK->GATE hold_rising` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 31.2 % (18 points) | As the extracted row (15.5 %); no junction or wiring C as well. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[dlclkp_1 plain CLK->GATE hold_rising] |
| `sdlclkp_4` `pin capacitance` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 33.3 % (all six below the kit's) | As dlxtp_1's: no junction or wiring C in the kit's plain subckt. The extraction reads 3.4 % (tests/test_char_vs_kit.py::test_library_of_record_every_class_within_10pct_of_the_kit[sdlclkp_4 extracted pin capacitance]). Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 plain pin capacitance] |
| `sdlclkp_4` `leakage` median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % (acceptance B) | 90.9 % (12 states) | As dlxtp_1's leakage: every supply pin counted, each state settled; the extraction moves no state by 4 points (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect[sdlclkp_4]). In no written library; measured per state in the report. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 plain leakage] |
| `sdlclkp_4` `leakage` median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 88.4 % | As the plain row. In no written library; measured per state in the sample's report (samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.report.json, `make samples`). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted leakage] |
| `sdlclkp_4` `CLK->GATE setup_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 18.3 % (18 points, all above the kit's; median 49.8 ps off, at most 95.6 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 30.1 % (`bulty char --cell sky130_fd_sc_hd__sdlclkp_4 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. With the three rows below, the library of record holds no clock-gating check on GATE or SCE; tests that need one stay in as strict xfails named by these rows: tests/test_signoff_icg.py::test_written_gate_has_its_enable_check, ::test_gate_check_is_a_clock_gating_check_with_the_printed_times, ::test_opensta_value_is_the_written_table, ::test_table_gate_just_past_and_just_inside (each in the check's parametrisations of the gate), ::test_clockgate_selects_the_written_gate, ::test_clockgated_netlist_reads_back, ::test_cli_gating_passes_the_written_files, ::test_cli_gating_fails_a_gate_without_its_setup_check (on the gate), ::test_clockgate_on_a_library_of_both_gates_picks_dlclkp_1, ::test_clockgate_told_not_to_use_dlclkp_1_picks_sdlclkp_4 (no gate of the merge has a clock-gating check). | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted CLK->GATE setup_rising] |
| `sdlclkp_4` `CLK->GATE hold_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 16.0 % (18 points, all below the kit's; median 32.9 ps off, at most 81.4 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 17.9 % (`bulty char --cell sky130_fd_sc_hd__sdlclkp_4 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. As the setup row. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted CLK->GATE hold_rising] |
| `sdlclkp_4` `CLK->SCE setup_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 15.1 % (18 points: 17 above the kit's; median 40.2 ps off, at most 108.1 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 31.7 % (`bulty char --cell sky130_fd_sc_hd__sdlclkp_4 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. Without it the sample has no SCE setup to sabotage: tests/test_witness_icg.py::test_sdlclkp_4_test_pin_sabotage_is_caught (2) stay in as strict xfails named by this row. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted CLK->SCE setup_rising] |
| `sdlclkp_4` `CLK->SCE hold_rising` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 11.2 % (18 points: 15 below the kit's; median 24.9 ps off, at most 91.8 ps) | Measured on the cell's extraction, the kind of netlist the kit's tables were made on (every delay, transition and pin-capacitance class of the cell is within 10 %). bulty bisects to 1 ps by both of the statement's criteria and its tables carry the 10 % CLK-to-Q pushout, the criterion the kit's header names (violation_delay_degrade_pct 10); by pass-fail it reads 18.2 % (`bulty char --cell sky130_fd_sc_hd__sdlclkp_4 --grid-from` the kit's tt Liberty `--report F` (both criteria at the kit's points)). The kit's Liberty does not say how its values were found. The error at each point is relative to the kit's value there; no kit value lies within 1 ps of zero, and a divisor floored at 5 ps over the bound gives the same verdict (tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict). Left out of the library of record with its timing group. Of every class here the one nearest its bound: dropping the kit's points under 20 ps (not done) would read 7.9 %. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted CLK->SCE hold_rising] |
| `sdlclkp_4` `CLK->CLK min_pulse_width` median error against the kit's tt tables, extracted netlist | ≤ 10 % (the CI check) | 69.2 % (1 measured point: the low pulse at 0.01 ns, 224.7 ps against the kit's 132.8 ps; 0.5 and 1.5 ns set aside) | As dlclkp_1's: 148.5 ps for a new 1 and 224.7 ps for a new 0 at 0.01 ns (the sample's report); the kit's 132.8 ps lies below both. Left out of the library of record with its CLK arc. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 extracted CLK->CLK min_pulse_width] |
| `sdlclkp_4` `CLK->SCE hold_rising` median error against the kit's tt tables, plain netlist | ≤ 25 % (acceptance B) | 26.6 % (18 points) | As the extracted row (11.2 %); no junction or wiring C as well. Left out of the plain library. | tests/test_char_vs_kit.py::test_each_class_is_written_if_within_its_bound_else_left_out_and_listed[sdlclkp_4 plain CLK->SCE hold_rising] |
| Latch D-to-Q through the open latch, setup and hold at the closing edge, so that students can show time borrowing in OpenSTA on the library of record (requirement 2) | the written dlxtp_1 holds D->Q and its setup and hold at the closing edge; OpenSTA borrows time, and the borrowing lab's arrivals agree with ngspice within 10 % (the CI check's timed paths) | the library of record holds D->Q (6.7 %) but no setup or hold: OpenSTA borrows no time, and `bulty borrow` and `bulty signoff` cannot run their lab on it (they say so and fail) | dlxtp_1's setup and hold miss the kit's tables on the extraction (11.7 % and 14.4 %: the rows above) and are left out. They are characterised (both criteria, the grid rule) and checked by the witness in the run's library with every class (tests/test_witness.py), and the lab runs on any file that holds them (tests/test_signoff.py::test_the_lab_that_cannot_run_is_named_and_is_not_a_pass). Strict xfails named by dlxtp_1's setup row: tests/test_signoff.py::test_sta_borrows_time_at_the_latches, ::test_signoff_passes_with_every_part_run, ::test_borrow_lab_sta_reports_the_borrow, ::test_borrow_lab_latch_borrows_in_ngspice_too, ::test_borrow_lab_times_each_arrival_from_its_launching_edge, ::test_borrow_lab_arrival_matches_ngspice (24), ::test_borrow_lab_fails_a_planted_d_to_q (2), ::test_cli_signoff_runs_every_part, ::test_borrow_lab_plain_simulates_the_kits_subckt; tests/test_paths.py::test_opensta_agrees_with_the_independent_deck[borrow], ::test_the_borrow_deck_times_both_edges_through_an_open_latch, ::test_the_product_lab_times_from_the_same_launching_edges, ::test_a_planted_d_to_q_fails_the_borrow_deck (2), each in its `record` parametrisation; on the run's library with every class the same tests pass. | tests/test_signoff.py::test_signoff_passes_with_every_part_run |
| `bulty ffpath` on the library of record: sdfxtp_1's setup and hold checks at ff2/D in the functional runs (the CI check: OpenSTA's checks equal to the written tables) | every check timed, each value the written table within 1e-5 ns | none timed at ff2/D (se0, se0_load): the path shows unconstrained, and the lab names both checks and fails; the scan runs' checks at ff2/SCD pass | sdfxtp_1's CLK->D setup and hold miss the kit's tables (19.4 %, 14.3 %: the rows above) and are left out. Strict xfails: tests/test_signoff_ff.py::test_report_shows_clk_to_q_and_the_checks_on_the_modes_pin[0], ::test_opensta_value_is_the_written_table (the setup and hold values of se0 and se0_load, 8). On the fresh run's library with every class (`unchecked.lib`) the lab times both checks at ff2/D exactly as written and passes (tests/test_signoff_ff.py::test_every_class_file_check_at_ff2_d_is_the_written_table, ::test_every_class_file_passes_the_lab). | tests/test_signoff_ff.py::test_report_shows_clk_to_q_and_the_checks_on_the_modes_pin[0] |
| Clock-gate enable setup and hold: GATE against CLK, in the written libraries (requirement 2) | each written clock gate holds GATE's (and SCE's) setup_rising and hold_rising, timed by OpenSTA as clock-gating checks | no written dlclkp_1 or sdlclkp_4 file holds one: OpenSTA times no clock-gating check on either gate's GATE, and `bulty gating` names each missing check and fails | Every enable check of both gates misses the kit's tables on the extraction (11.2 % to 39.8 %: the rows above; dlclkp_1's also on the plain netlist). They are characterised with both criteria (the enable latch's closing edge measured first), played back against direct ngspice and witnessed on the plain dlclkp_1 run's library with every class (tests/test_char_icg.py::test_plain_file_passes_its_own_playback, tests/test_witness_icg.py). Strict xfails named by the gates' rows: tests/test_signoff_icg.py::test_written_gate_has_its_enable_check, ::test_gate_check_is_a_clock_gating_check_with_the_printed_times, ::test_opensta_value_is_the_written_table, ::test_table_gate_just_past_and_just_inside (each in the check's parametrisations of the gate), ::test_clockgate_selects_the_written_gate, ::test_clockgated_netlist_reads_back, ::test_cli_gating_passes_the_written_files, ::test_cli_gating_fails_a_gate_without_its_setup_check (on the gate), ::test_clockgate_on_a_library_of_both_gates_picks_dlclkp_1, ::test_clockgate_told_not_to_use_dlclkp_1_picks_sdlclkp_4 (no gate of the merge has a clock-gating check). On each gate's fresh run's library with every class (`unchecked.lib`) the lab times GATE's setup and hold exactly as written and passes, and the clock-gated netlist reads back (tests/test_signoff_icg.py::test_every_class_gate_check_is_the_written_table, ::test_every_class_file_passes_the_lab, ::test_every_class_file_clockgated_netlist_reads_back). | tests/test_signoff_icg.py::test_cli_gating_passes_the_written_files |
| Planted fault (a), rise and fall tables swapped on dlclkp_1 GATE setup, planted on a written file (acceptance E) | caught on that arc alone in a written dlclkp_1 file | no written file holds the arc | dlclkp_1's GATE setup misses the kit on both netlists (39.8 % extracted, 25.2 % plain: the rows above), so no written dlclkp_1 file holds it. The fault is planted on the plain run's library with every class (the tables of its own ngspice runs that the kit check judged, `unchecked.lib` in its run folder) and caught on that arc alone by the playback (tests/test_char_icg.py::test_gate_setup_rise_fall_swap_caught_on_that_arc_alone) and by the witness (tests/test_witness_icg.py). | tests/test_char_icg.py::test_plain_file_holds_the_gate_setup_fault_a_is_planted_on |
| sdfxtp_1 at tt, every arc with the grid rule, wall time on 8 cores | ≤ 5 min | 14.5 min on the plain subckt (868 s; `bulty bench --jobs 8 --skip parse`); 13.5 min on the extraction (807 s, `make samples`) | 38,593 transients at 172 ms of CPU each, cores 95.5 % busy: the transients themselves. Cheaper settings break the accuracy budget (reltol 3e-5 moves boundaries by up to 1.1 ps, 1e-4 by 3.5 ps; bound 0.3 ps), and the count is set by the grid rule's probes (12 tables of 7 x 6 to 13 x 11 points, a probe per interval per grid line each round) at 5.89 transients per bisection. | `bulty bench` (a figure, not a test) |
| dlxtp_1 at tt, every arc with the grid rule, wall time on 8 cores | ≤ 30 s | 44.3 s on the plain subckt (`bulty bench --jobs 8 --skip parse`); 56 s on the extraction (`make samples`) | 5,701 transients at 51 ms of CPU each (291 s of ngspice CPU), cores 88.6 % busy; at full use the CPU alone is 36 s on 8 cores. | `bulty bench` (a figure, not a test) |
| Against one ngspice process per simulation with the whole model library, on a delay table | ≥ 20x | 12.2x wall, 14.9x CPU on sdfxtp_1's CLK->Q 7 x 7 (`bulty bench --skip cells parse`); the setup table's ratio is in the README's Benchmark section | A delay point is one transient at the budget's reltol 1.5e-6, about 0.5 s of CPU for the flop, against the 5 s the whole library costs each baseline process: the load is all the baseline wastes there. | `bulty bench` (a figure, not a test) |
| CI re-characterises every characterised cell in full | within 45 min on 2 cores | dlxtp_1 in full (and dlclkp_1's plain subckt, whose library with every class fault (a) is planted on); sdfxtp_1, and the extractions of dlclkp_1 and sdlclkp_4, only at the kit's grid points | sdfxtp_1's full run on its extraction (the library of record) took 807 s on 8 cores with 6,300 s of ngspice CPU (`make samples`): about 53 min on 2 cores alone; on the plain subckt 2861 s (47.7 min) on 2 cores (`bulty bench --jobs 2 --skip baseline parse`). The clock gates' full runs on their extractions took 85 s (dlclkp_1) and 198 s (sdlclkp_4) on 6 cores (`bulty char`, its cost line): about 4 and 10 minutes on 2 cores beside the rest. CI re-characterises the kit's grid points, which the full run measures first with the same transients, and plays each sample back (README, "What CI checks"; sdfxtp_1's constraint tables at the centres of 7 intervals per axis: with every centre of the sample of 2026-12-17, which still held D's setup and hold and SCE's hold, 1160 points, the suite took 57.8 of its 60 minutes on 2 cores, `ci-clean-clone` 3467 s that day). | tests/test_char_ff.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps |
| CI (`.ci/run`: `make`, then `make test`) ends within 60 minutes on 2 cores | ≤ 60 min (Statement of work, the CI check: "ends within 60 minutes") | 69.9 min on a fresh clone pinned to 2 cores, 2026-12-18: set-up and `make`'s main job 409 s (the dlxtp_1 run, 336 s), the tests 3786 s (1769 passed, 99 xfailed); on 8 cores the tests took 1527 s (`pytest -n 8`) | The suite's ngspice work does not fit 2 cores: the fresh runs of sdfxtp_1, dlclkp_1 and sdlclkp_4 at the kit's grid points and of the plain subckts, the four samples' playbacks (sdfxtp_1's constraint tables at 7 intervals per axis), the witness decks of every entry and planted copy, and the labs; this release adds the checker's cases c-6 to c-8 (a plain dlxtp_1 run at the kit's points, two sign-offs, two clock-gating labs, a dlxtp_1 run on the saved extraction) and the labs' checks on the runs' libraries with every class, while the tests take dlxtp_1's whole characterisation from `make`'s main job (`--resume`) instead of running it twice. No check was dropped or thinned to fit. | `make test` |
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
