"""What the statement of work asks for, one entry per item, and the tests that show each built.

Statement of work: bulty, a Python Liberty toolkit for teaching sequential timing models, with
layout-context derating. Its sections are cited as it numbers them: "requirement 1" to
"requirement 4", "acceptance A" to "acceptance E", "the CI check" (the paragraph on what CI runs
on every landing) and "next release".

Each item has:

- ``key``: a short name, unique;
- ``sections``: the statement's sections that ask for it; a row of UNMET.md for the item cites
  each of them;
- ``phrase``: text that identifies the item's row in UNMET.md (found in the row's first column,
  "figure"); no other row's figure holds it;
- ``built_by``: the pytest node ids that show the item built (a function's id without
  parameters stands for all its parametrisations), or None while it is not built. An item not
  built has exactly one row in UNMET.md; an item built has none, and every node id given here is
  in the collected suite, where `make test` runs it (a row leaves UNMET.md when its item is
  built and its tests pass).

``tests/test_unmet.py`` holds UNMET.md to this list.

Not items: the statement's rules on how the work is done (where test inputs and fixtures are kept,
the reference documents copied into shared/, the README's note on packages not served, what is
out of scope), and figures that UNMET.md lists as missed with the test or command that measures
them (kit-comparison medians, run times, CI's coverage).
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Item:
    key: str
    sections: tuple[str, ...]
    phrase: str
    built_by: tuple[str, ...] | None


def _cell(name: str, built_by: tuple[str, ...] | None) -> Item:
    """A cell of requirement 1, re-characterised from its netlist at tt (requirement 2)."""
    return Item(f"cell {name}", ("requirement 2",), f"sky130_fd_sc_hd__{name} characterised at tt", built_by)


ITEMS: tuple[Item, ...] = (
    # -- requirement 1: the Liberty layer -------------------------------------------------------
    Item("liberty operations", ("requirement 1",),
         "Parse, edit, subset, merge, scale and write Liberty",
         ("tests/test_liberty_syntax.py::test_case_writes_back_byte_for_byte",
          "tests/test_liberty_model.py::test_edited_attribute_is_rerendered_alone",
          "tests/test_liberty_ops.py::test_subset_keeps_the_whole_header_and_only_the_named_cells",
          "tests/test_liberty_ops.py::test_merge_concatenates_cells_under_the_first_header",
          "tests/test_liberty_ops.py::test_scale_multiplies_only_the_chosen_tables")),
    Item("every attribute kept", ("requirement 1",),
         "Every attribute preserved exactly",
         ("tests/test_liberty_kit.py::test_corner_roundtrip_and_liberty_parser_agree",
          "tests/test_liberty_syntax.py::test_case_reads_the_same_in_liberty_parser")),
    Item("one file per cell and corner", ("requirement 1",),
         "One file per cell and corner, each under 50 KB",
         ("tests/test_liberty_kit.py::test_subset_files_are_small_whole_header_and_the_cell",
          "tests/test_statement.py::test_written_file_is_under_50kb")),
    Item("merge with make", ("requirement 1",),
         "Per-cell files merged with make",
         ("tests/test_merge_make.py::test_make_merge_written_and_subset_cells_read_by_opensta",)),
    Item("round trip", ("requirement 1", "acceptance A"),
         "Round trip lossless on every shipped corner",
         ("tests/test_liberty_kit.py::test_kit_has_the_18_corners",
          "tests/test_liberty_kit.py::test_corner_roundtrip_and_liberty_parser_agree")),

    # -- requirement 2: the cells, re-characterised -------------------------------------------
    _cell("dlxtp_1", ("tests/test_char.py::test_fresh_run_matches_committed_sample_within_0p1ps",
                      "tests/test_char.py::test_written_cell_uses_liberty_names",
                      "tests/test_witness.py::test_every_witness_check_passes")),
    _cell("sdfxtp_1", ("tests/test_char_ff.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps",
                       "tests/test_char_ff.py::test_written_cell_uses_liberty_names",
                       "tests/test_witness_ff.py::test_every_witness_check_passes")),
    _cell("dlclkp_1", ("tests/test_char_icg.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps",
                       "tests/test_char_icg.py::test_written_cell_is_a_clock_gate_in_liberty_names",
                       "tests/test_witness_icg.py::test_every_witness_check_passes")),
    _cell("sdlclkp_4", ("tests/test_char_icg.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps",
                        "tests/test_char_icg.py::test_written_cell_is_a_clock_gate_in_liberty_names",
                        "tests/test_witness_icg.py::test_sample_agrees_with_witness")),
    _cell("dlxtn_2", None),
    _cell("dlrtp_1", None),
    _cell("sdfrtp_2", None),
    _cell("sedfxtp_1", None),

    # -- requirement 2: the arcs and how they are found ----------------------------------------
    # the clock gates' enable checks and the latch's setup and hold are characterised (both
    # criteria, played back and witnessed on the runs' libraries with every class), but miss the
    # kit's tables and are in no written library: not met there, one row each in UNMET.md
    Item("clock-gate enable setup and hold", ("requirement 2",),
         "Clock-gate enable setup and hold: GATE against CLK", None),
    Item("latch through the open latch", ("requirement 2",),
         "Latch D-to-Q through the open latch, setup and hold at the closing edge", None),
    Item("scan setup and hold", ("requirement 2",),
         "Scan SCE and SCD setup and hold",
         ("tests/test_playback.py::test_setup_and_hold_within_5ps[sdfxtp_1 CLK->SCD setup_rising rise_constraint]",
          "tests/test_playback.py::test_setup_and_hold_within_5ps[sdfxtp_1 CLK->SCD hold_rising rise_constraint]",
          "tests/test_playback.py::test_setup_and_hold_within_5ps[sdfxtp_1 CLK->SCE setup_rising rise_constraint]",
          "tests/test_char_ff.py::test_sce_tables_carry_the_worse_of_its_two_cases")),
    Item("clock to Q", ("requirement 2",),
         "CLK-to-Q delay and slew",
         ("tests/test_playback.py::test_delay_and_slew_within_5pct_or_2ps[sdfxtp_1 CLK->Q rising_edge cell_rise]",
          "tests/test_signoff_ff.py::test_opensta_value_is_the_written_table[rise-se0-clk_to_q]",
          "tests/test_signoff_ff.py::test_opensta_value_is_the_written_table[fall-se1-clk_to_q]")),
    Item("plain NLDM delay and slew", ("requirement 2",),
         "Plain NLDM delay and slew tables",
         ("tests/test_playback.py::test_delay_and_slew_within_5pct_or_2ps",)),
    Item("recovery and removal", ("requirement 2",),
         "Recovery and removal of the reset pins", None),
    Item("bisection with both criteria", ("requirement 2",),
         "Setup and hold bisected to 1 ps with pass-fail and pushout criteria",
         ("tests/test_search.py::test_monotonic_search_ends_on_a_pass_1_ps_above_a_fail",
          "tests/test_search.py::test_pushout_runs_bracket_the_pass_fail_boundary_and_the_pass_fail_search_starts_there",
          "tests/test_statement.py::test_characterisation_defaults_are_the_statements_pushout_and_resolution")),
    Item("header read and matched", ("requirement 2",),
         "Thresholds, derate and units read from the shipped header",
         ("tests/test_char.py::test_header_thresholds_and_units_come_from_the_kit",
          "tests/test_statement.py::test_written_header_matches_the_shipped_header")),

    # -- requirement 3 and acceptance C: context derating --------------------------------------
    Item("border widths scaled and re-simulated", ("requirement 3",),
         "Context derating: border devices' widths scaled", None),
    Item("per-arc-class scale factors", ("requirement 3",),
         "Context derating: per-arc-class scale factors", None),
    Item("derated Liberty from the scale command", ("requirement 3",),
         "Context derating: a context-derated Liberty from the scale command", None),
    Item("spread-ranking report", ("requirement 3",),
         "Context derating: the spread-ranking report", None),
    Item("checks at unseen points of the width-shifted netlists", ("acceptance C",),
         "Context derating, acceptance C: the derated models against fresh ngspice runs", None),

    # -- requirement 4 and acceptance D: the teaching solver -----------------------------------
    Item("teaching transient solver", ("requirement 4", "acceptance D"),
         "Teaching transient solver", None),

    # -- acceptance A, B, E ----------------------------------------------------------------------
    Item("OpenSTA reads every written and merged file", ("acceptance A", "the CI check"),
         "OpenSTA reads every written and merged file",
         ("tests/test_liberty_kit.py::test_opensta_reads_per_cell_files_and_their_merge_silently",
          "tests/test_merge_make.py::test_make_merge_written_and_subset_cells_read_by_opensta",
          "tests/test_signoff.py::test_sta_reads_lib_netlist_spef_sdf_without_warning",
          "tests/test_signoff_ff.py::test_opensta_reads_the_written_flop_without_warning",
          "tests/test_signoff_ff.py::test_merge_with_dlxtp_1_is_read_without_warning")),
    Item("scan-inserted counter", ("acceptance A",),
         "Yosys maps a small scan-inserted counter onto the subset", None),
    Item("kit comparison with histograms", ("acceptance B", "the CI check"),
         "Median error against the kit's tables per arc class, with histograms",
         ("tests/test_char_vs_kit.py::test_every_arc_class_is_compared_and_has_a_histogram",)),
    # caught on the plain run's library with every class; no written dlclkp_1 file holds the arc
    Item("planted fault (a)", ("acceptance E",), "Planted fault (a)", None),
    Item("planted fault (b)", ("acceptance E",), "Planted fault (b)",
         ("tests/test_faults.py::test_time_unit_off_by_1000_caught_by_playback",)),
    Item("planted fault (c)", ("acceptance E",), "Planted fault (c)", None),
    Item("planted fault (d)", ("acceptance E",), "Planted fault (d)",
         ("tests/test_faults.py::test_fault_netlist_changes_only_x3_length",
          "tests/test_faults.py::test_doubled_gate_length_caught_on_d_to_q_or_setup")),

    # -- the CI check ------------------------------------------------------------------------------
    Item("fixed sample written afresh", ("the CI check",),
         "ngspice on a fixed sample of cells or nets, models written afresh",
         ("tests/test_char.py::test_fresh_run_matches_committed_sample_within_0p1ps",
          "tests/test_char_ff.py::test_fresh_run_at_the_kit_points_matches_the_committed_sample_within_0p1ps")),
    Item("Yosys with every written library", ("the CI check",),
         "Yosys maps a small design with every written cell library",
         ("tests/test_signoff.py::test_synth_maps_every_latch_onto_dlxtp_1",
          "tests/test_signoff_icg.py::test_clockgate_maps_onto_the_written_gate_and_flops")),
    Item("playback against the transistor netlist", ("the CI check",),
         "Played back in ngspice against the transistor netlist",
         ("tests/test_playback.py::test_playback_points_are_off_the_written_grid",
          "tests/test_playback.py::test_delay_and_slew_within_5pct_or_2ps",
          "tests/test_playback.py::test_setup_and_hold_within_5ps")),
    Item("worst error against direct runs", ("the CI check",),
         "Worst error against direct transistor-level runs",
         ("tests/test_playback.py::test_delay_and_slew_within_5pct_or_2ps",
          "tests/test_playback.py::test_setup_and_hold_within_5ps",
          "tests/test_signoff_ff.py::test_arrival_at_ff2_matches_ngspice",
          "tests/test_paths.py::test_opensta_agrees_with_the_independent_deck[ffpath]")),
    Item("unknown kit is nokit", ("the CI check",),
         "A test of an unknown kit calls it nokit",
         ("tests/test_kit.py::test_unknown_kit_is_nokit",)),

    # -- next release ------------------------------------------------------------------------------
    Item("ff and ss corners with RC pairs", ("next release",),
         "ff and ss corners characterised", None),
    Item("sky130_fd_sc_hdll twins", ("next release",),
         "sky130_fd_sc_hdll twins", None),
)
