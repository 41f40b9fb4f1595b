# UNMET: acceptance figures not yet met

| figure | bound | measured | why | test |
|---|---|---|---|---|
| GATE->Q (rising_edge) delay, median error against the kit's tt tables, plain netlist | ≤ 25 % | 29.4 % (plain delays all below the kit's) | The kit's tables come from extracted netlists (wiring capacitance); bulty's from the plain netlist, which has none. Reported, not tuned: the cure is characterising the Magic-extracted netlist (next issue), bounded at 10 %. | tests/test_char_vs_kit.py::test_median_error_against_kit_tables[GATE->Q rising_edge delay] |
