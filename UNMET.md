# UNMET: acceptance figures not yet met

| figure | bound | measured | why | test |
|---|---|---|---|---|
| GATE->Q (rising_edge) delay, median error against the kit's tt tables, plain netlist | ≤ 25 % | 29.4 % (92 of 98 plain delays below the kit's; only at the largest loads, where the output load dominates, at or above) | The kit's tables were made on extracted netlists; the kit's plain subckt has only W and L: no source/drain areas (AD, AS, PD, PS), so no junction C, and no wiring C. Measured, not tuned: the same procedures on Magic's extraction of the cell's layout with parasitic C (`bulty char --extracted`) give 4.2 % on this class and at most 8.9 % on every class (bound 10 %, tests/test_char_vs_kit.py::test_extracted_netlist_median_error_against_kit_tables_within_10pct). | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[GATE->Q rising_edge delay] |
