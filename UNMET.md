# UNMET: acceptance figures not yet met

| figure | bound | measured | why | test |
|---|---|---|---|---|
| dlxtp_1 GATE->Q (rising_edge) delay, median error against the kit's tt tables, plain netlist | ≤ 25 % | 29.4 % (92 of 98 plain delays below the kit's; only at the largest loads, where the output load dominates, at or above) | The kit's tables were made on extracted netlists; the kit's plain subckt has only W and L: no source/drain areas (AD, AS, PD, PS), so no junction C, and no wiring C. Measured, not tuned: the same procedures on Magic's extraction of the cell's layout with parasitic C (`bulty char --extracted`) give 4.2 % on this class and at most 8.9 % on every class (bound 10 %, tests/test_char_vs_kit.py::test_median_error_against_kit_tables[dlxtp_1 extracted GATE->Q rising_edge delay]). | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[dlxtp_1 plain GATE->Q rising_edge delay] |
| dlxtp_1 leakage, median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % | 29.4 % (6 states: the three storing 0 read 37-45 % above the kit's, the three storing 1 between -22 % and -0.4 %; cell_leakage_power 9.19 vs 7.93 pW, +16 %) | Not the netlist's parasitics: Magic's extraction (junction areas and perimeters, wiring C) reads within 3 points of the plain netlist in every state (29.4 %). Settled (< 1 % change from half-time to 1 ms) and converged in gmin (1e-15 S vs 1e-17 S: < 1 %), counting every supply pin; the witness deck (gmin 1e-18 S, abstol 1e-16 A, gear) reads 0.3-0.6 % lower. The kit's Liberty does not say how its leakage was taken (its header defines `leakage_sim_opt` but gives no value); its states spread 7.2-8.6 pW where ngspice on sky130A's models spreads 5.9-12.5 pW. Measured, not tuned. | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[dlxtp_1 plain leakage] |
| dlxtp_1 leakage, median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 29.4 % | As the row above: the extraction changes leakage by under 3 points in every state (tests/test_char_vs_kit.py::test_leakage_miss_is_not_a_parasitic_effect). | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[dlxtp_1 extracted leakage] |
| sdfxtp_1 CLK->Q (rising_edge) delay, median error against the kit's tt tables, plain netlist | ≤ 25 % | 33.7 % (signed mean -29.7 %: the plain delays run below the kit's everywhere but at the largest loads, -49.6 % to +4.1 %) | As dlxtp_1's GATE->Q: no junction or wiring C in the kit's plain subckt. Measured, not tuned: Magic's extraction with parasitic C gives 2.8 % on this class and at most 9.3 % on every class but leakage (tests/test_char_vs_kit.py::test_median_error_against_kit_tables[sdfxtp_1 extracted CLK->Q rising_edge delay]). | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[sdfxtp_1 plain CLK->Q rising_edge delay] |
| sdfxtp_1 leakage, median error per `when` state against the kit's tt values, plain netlist | ≤ 25 % | 71.5 % (32 states, all above the kit's: +7.6 % to +131.8 %; cell_leakage_power 16.6 vs 9.60 pW) | As dlxtp_1's leakage, and larger: settled and gmin-converged, every supply pin counted, the witness deck `ff_leak.sp` agrees within 0.61 % in every state; the extraction moves the median by 3 points (68.3 %). The kit's states spread 8.4-11.1 pW, ngspice on sky130A's models 10.5-21.9 pW. Measured, not tuned. | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[sdfxtp_1 plain leakage] |
| sdfxtp_1 leakage, median error per `when` state against the kit's tt values, extracted netlist | ≤ 10 % | 68.3 % (+4.8 % to +128.5 %) | As the plain row: parasitics are not the reason (3 points from the plain netlist's median). | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[sdfxtp_1 extracted leakage] |
| sdfxtp_1 at tt, every arc with the grid rule, wall time on 8 cores | ≤ 5 min | 14.5 min (868 s; `bulty bench --jobs 8 --skip parse`) | 38,593 transients at 172 ms of CPU each, cores 95.5 % busy: the transients themselves. Cheaper settings break the accuracy budget (reltol 3e-5 moves boundaries by up to 1.1 ps, 1e-4 by 3.5 ps; bound 0.3 ps), and the count is set by the grid rule's probes (12 tables of 7 x 6 to 13 x 11 points, a probe per interval per grid line each round) at 5.89 transients per bisection. | `bulty bench` (a figure, not a test) |
| dlxtp_1 at tt, every arc with the grid rule, wall time on 8 cores | ≤ 30 s | 44.3 s (`bulty bench --jobs 8 --skip parse`) | 5,701 transients at 51 ms of CPU each (291 s of ngspice CPU), cores 88.6 % busy; at full use the CPU alone is 36 s on 8 cores. | `bulty bench` (a figure, not a test) |
| Against one ngspice process per simulation with the whole model library, on a delay table | ≥ 20x | 12.2x wall, 14.9x CPU on sdfxtp_1's CLK->Q 7 x 7 (`bulty bench --skip cells parse`); the setup table's ratio is in the README's Benchmark section | A delay point is one transient at the budget's reltol 1.5e-6, about 0.5 s of CPU for the flop, against the 5 s the whole library costs each baseline process: the load is all the baseline wastes there. | `bulty bench` (a figure, not a test) |
| CI re-characterises every characterised cell in full | within 45 min on 2 cores | dlxtp_1 in full; sdfxtp_1 only at the kit's grid points | sdfxtp_1's full run alone takes 2861 s (47.7 min) on 2 cores (`bulty bench --jobs 2 --skip baseline parse`). CI re-characterises the kit's grid points, which the full run measures first with the same transients, and plays the sample back (README, "What CI checks"). | tests/test_char_ff.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps |
| sky130_fd_sc_hd__dlclkp_1 characterised at tt (requirement 2: clock-gate enable setup and hold, CLK-to-GCLK) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__sdlclkp_4 characterised at tt (requirement 2: clock-gate enable and scan-enable setup and hold) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__dlxtn_2 characterised at tt (requirement 2: latch D-to-Q, setup and hold at the closing edge) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__dlrtp_1 characterised at tt (requirement 2: latch arcs, reset) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__sdfrtp_2 characterised at tt (requirement 2: scan SCE and SCD setup and hold, CLK-to-Q, reset) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
| sky130_fd_sc_hd__sedfxtp_1 characterised at tt (requirement 2: scan and data-enable setup and hold, CLK-to-Q) | a written, signed-off Liberty | not built | Not characterised yet. | none yet |
