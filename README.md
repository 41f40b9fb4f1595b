# bulty

A Python Liberty toolkit for teaching sequential timing models, with
layout-context derating. Every number in a written library comes from the
project's own ngspice runs on the process kit's transistor netlists; the
kit's shipped Liberty is read only as a header (units, thresholds, derate,
templates, grid points) and as the reference to compare against.

This release holds four cells at `tt_025C_1v80` on sky130A, each
characterised from its layout: the *spine*, `sky130_fd_sc_hd__dlxtp_1`
(the positive latch used for time borrowing), the first flip-flop, the
scan flop `sky130_fd_sc_hd__sdfxtp_1` (see "The scan flip-flop" below), and
the two integrated clock gates `sky130_fd_sc_hd__dlclkp_1` and
`sky130_fd_sc_hd__sdlclkp_4` (see "The clock gates"). The
library of record is characterised on each cell's extraction from its
layout (see "Which netlist each file comes from"); `samples/` holds all four
(`make samples`). What is not met or not built yet is listed in `UNMET.md`.

**Not met, plainly.** Against the kit's tables, error relative to the kit's
value at each point, most setup and hold classes miss the statement's 10 %
on the extraction: dlxtp_1's GATE->D setup 11.7 % and hold 14.4 %,
sdfxtp_1's D setup 19.4 %, D hold 14.3 % and SCE hold 15.8 %, dlclkp_1's
GATE setup 39.8 % and hold 15.5 %, sdlclkp_4's GATE setup 18.3 %, hold
16.0 %, SCE setup 15.1 % and hold 11.2 %; the clock gates' CLK pulse
widths miss by 85.4 % and 69.2 % at the one point the kit measured
(`make samples`, each figure printed by `bulty char`). The tables carry the
10 % CLK-to-Q pushout criterion, the one the kit's header names
(`violation_delay_degrade_pct`); by bulty's other criterion, pass-fail
(measured, in the report), two of these would read within 10 % (sdfxtp_1's
D setup 6.9 %, SCE hold 8.9 %) and the others not (`UNMET.md` gives each,
with the command). Each is left out of the library of record, so that library holds no latch setup
check: OpenSTA borrows no time at dlxtp_1 and `bulty signoff` / `bulty
borrow` cannot run their lab on it (they say so and fail); the flip-flop lab
times no check at ff2/D, and the clock-gating lab no clock-gating check on
either gate's GATE (they name each missing check and fail). Of the setup and
hold classes only sdfxtp_1's SCD setup and hold and SCE setup (9.5 %, 8.4 %,
9.8 %) are written. Each
miss is a row of `UNMET.md` with its measured median, and the tests that
need a left-out arc stay in as strict xfails named by their rows. Such an
xfail stands only for its row: the test raises a `ListedMiss` by that row
where it reads the file and finds the arc missing, and any other failure
(a traceback, a tool's error, a wrong number) fails it (`tests/listed.py`,
its hooks in `tests/conftest.py`, `tests/test_listed_miss.py`). The labs'
comparisons of those checks also run under passing tests, on each fresh
run's library with every class (`unchecked.lib`, which `bulty char` keeps
in its run folder).

## Two commands

```
make          # set up .venv (Python 3.11 + lark, liberty-parser, numpy, jinja2,
              # matplotlib, pytest), pip install -e ., then the main job:
              # characterise dlxtp_1 at tt on sky130A, on its layout's extraction
              #   ->  build/lib/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib
              # (make CELL=sky130_fd_sc_hd__sdfxtp_1: the scan flop, 807 s on 8 cores in
              #  `make samples`, 2026-12-17)
make test     # every test (pytest -n $(nproc)); .ci/run runs `make`, then this, then prints UNMET.md
```

Needs `$PDK_ROOT` with sky130A (read in place, never copied), ngspice 45,
OpenSTA (`sta`), Yosys, OpenROAD, Magic and Netgen on `PATH`, and
`$FLOW_HOME` naming OpenROAD-flow-scripts' `flow` folder (for `bulty
signoff`'s platform files). Without the kit, every command and every kit
test stops with a `nokit: ...` error; without a tool, the command that needs
it stops with a `bulty:` error naming it (exit 2).
Bad input is one line too: a cell bulty has no description of, an input
file that is not there (or is a folder, or cannot be read), an unknown
option or a missing argument each print one `bulty: <cell or file>: <what>`
line on stderr, no traceback, and exit 2 before anything is written (no
output file, no run folder): every input-file and cell argument is checked
as the command line is parsed (`bulty/args.py`). So are the values: a count
(`--jobs`, `--most`) is a whole number of at least 1, a derating factor
(`--factor`) a finite number above zero (a Liberty of nan or inf tables is
read by OpenSTA without a word; zero or below makes delays vanish or go
negative), and a file or folder a command writes (`--out`, `--report`,
`--short-report`, `--runs`, `--out-dir`, `--workdir`) a path whose folder
exists or can be made; each bad one is one `bulty: <command>: argument
<option>: <value>: <what>` line, exit 2, before any ngspice run. Exit 1 is
kept for a model that misses (`bulty playback`, the labs), so a script can
tell the two apart (`tests/test_cli_errors.py`, with the checker's cases c-3
and c-7). A lab that cannot run a check on a file (an arc the file leaves
out, a path OpenSTA timed none of) prints a FAIL line naming what the file
leaves out and exits 1, never a traceback (`tests/test_case_c6.py`, the
checker's case c-6, run from the project's root with the default output
folder).
`make samples` regenerates the committed samples (the four cells, every arc
with the grid rule, on their extractions, with their short reports).
Run folders go to `runs/` (one per ngspice task), build outputs to `build/`;
neither is committed. Each netlist a cell runs on has its own folder of
them, so a run on one never overwrites another's record:
`runs/<cell>__<corner>/` on the extraction (what `make` leaves, with the
subckt it ran on as `netlist.spice`), `runs/<cell>__<corner>__plain/` with
`--plain`, `runs/<cell>__<corner>__<stem>/` with `--netlist <stem>.spice`.

## Commands (`bulty <subcommand> --help`)

| command | what it does | output |
|---|---|---|
| `bulty char --cell C --corner K [--extracted \| --plain \| --netlist F] [--grid-from L] [--criteria ...] [--resume] [--report F] [--short-report F] [--jobs N] [--quiet]` | characterise C at K with ngspice: on Magic's extraction of the layout with parasitic C, LVS-matched to the kit's netlist (the default: the library of record), the kit's plain subckt (`--plain`), or a SPICE file's subckt (`--netlist F`: a changed copy, a saved extraction; its kind is read from what it holds: wiring capacitors or source/drain areas make it an extraction, W and L alone a plain netlist, and the kit check takes that kind's bound: the extraction `make` saves in its run folder is checked at 10 %, as `--extracted` is; no netlist skips the check); constraint grids grow by the grid rule, or every table takes the points of Liberty L (`--grid-from`, e.g. the shipped file: to compare two netlists point by point); `--criteria pushout` skips the pass-fail bisections (report only); then every arc class is compared with the kit's shipped tables at the kit's points and a class whose median error misses the statement's bound (10 % extracted, 25 % plain) is left out of the written file (a line per class says which); `--resume` reuses every run folder whose deck is byte-identical and whose log is complete and clean (ngspice's normal end last, every result line the deck always prints, each a number, no error line; a long run cut short goes on where it stopped); progress lines on stderr (tasks done of those submitted, transients, bisections and points, tasks still queued or running), a cost line at the end, none with `--quiet` | `build/lib/C__K.lib` (`--out`, its `comment` names the netlist), `--report` JSON of setup/hold by both criteria (and per case, where an arc has several), the grid rule's record, pin caps, pulse-width captures, leakage per state, the kit check (`kit_check`: each class's median, bound, kept or left out); `--short-report` the same without the tables and the rule's midpoints (small enough to commit beside a sample); in the runs folder, the subckt it ran on (`netlist.spice`) and the library with every class (`unchecked.lib`) |
| `bulty playback --lib F [--cell C] [--extracted \| --plain \| --netlist N] [--most N] [--jobs N] [--quiet]` | direct ngspice on cell C's netlist that F was made on (default the extraction) at the centre of every grid cell of every table F holds for C, two points inside every interval of a one-axis (pulse-width) table (`--most N`: of each two-axis constraint table only the centres of N intervals per axis, evenly spread, both ends kept; delay and pulse-width tables always in full); F's tables looked up there; each bisection starts around F's own value (it only narrows the bracket). `--cell` defaults to the one cell bulty describes that F holds; a file of several (a merged library) needs `--cell` (without it the command stops with one `bulty: F: holds ...: name the cell to play back with --cell` line, exit 2), and a cell F does not hold stops with `bulty: F: C holds none of its arcs`, exit 2; the corner and F's arcs are checked before Magic, netgen or ngspice run | a line per point, a line per table (points, points outside, worst error), a count; exit 1 on any miss |
| `bulty roundtrip --out-dir D F...` | parse and write back, byte for byte | `D/<name>` |
| `bulty subset --cells C... --out-dir D F...` | one file per cell and corner: header + one cell, library `bulty_<cell>__<corner>` | `D/<cell>__<corner>.lib` |
| `bulty merge --out O F...` / `make merge CORNER=.. CELLS=".." PERCELL=dir` | per-cell files of one corner into one library (headers must agree) | `build/merged/bulty__<corner>.lib` |
| `bulty scale --factor X ...` | multiply chosen tables by X (for derating: a finite number above zero) | `--out` |
| `bulty layout --cell C [--report F] [--no-lvs]` | Magic extraction, device table with border side, netgen LVS; exit 0 only when LVS ran and matched (`--no-lvs` exits 1: not a pass) | `reports/layout/C.md` |
| `bulty signoff --lib F [--plain]` | Yosys maps a two-phase latch pipeline, OpenROAD places/routes it (SPEF, SDF), OpenSTA reads it all, then the borrow lab; exit 1 on a negative slack, any lab arrival off ngspice's by more than 10 %, or a lab that cannot run (a file without dlxtp_1's setup_falling: OpenSTA borrows no time; the library of record is such a file, UNMET.md); where OpenSTA timed no path (its slack at OpenSTA's infinite: a file without dlxtp_1's delay arcs) there is no slack to give, and that is a FAIL naming the arcs the file leaves out (every part runs: no option skips one) | `build/signoff/` |
| `bulty borrow --lib F [--plain]` | the time-borrowing lab: OpenSTA vs ngspice on a dlxtp_1 pipeline (ngspice on the netlist F was made on: the extraction, or with `--plain` the kit's subckt); on a file without the latch's setup_falling it says why it cannot run and exits 1 | `build/signoff/borrow/` |
| `bulty ffpath --lib F [--plain]` | the flip-flop lab: OpenSTA on two sdfxtp_1 against the written tables and ngspice (netlist as `borrow`); a setup or hold check at ff2's pin that the file leaves out is a FAIL line (exit 1), every other part still runs; a file without CLK->Q (OpenSTA times no path) is a FAIL naming it | `build/signoff/ffpath/` |
| `bulty gating --lib F [--ff-lib G] [--cell C] [--plain]` | the clock-gating lab: OpenSTA's clock-gating checks on a gate's GATE and the gated clock's arrival at the flops it clocks, against the written tables and ngspice; Yosys `clockgate -liberty` on a small enable-flop design (see "Sign-off constraints"); each GATE check the file leaves out is a FAIL line (exit 1), and so is a left-out CLK->GCLK or CLK->Q (OpenSTA times no path), every other part still runs | `build/signoff/gating/` |
| `bulty bench [--cells C...] [--jobs N...] [--skip cells baseline parse]` | what characterisation and Liberty parsing cost, in one run (see "Benchmark") | figures on stdout |
| `python -m bulty.char.budget OUT` / `--check REF` | the accuracy budget: its points measured under the reference settings into OUT, or the product's settings judged against REF (see "Accuracy budget") | JSON / a line per point |

`bulty signoff`, `borrow` and `ffpath` print a progress line per tool run
on stderr; `--quiet` silences them.

## Which netlist each file comes from

| file | netlist | why |
|---|---|---|
| `make`'s `build/lib/<cell>__<corner>.lib`, `samples/*.lib` (the library of record), the labs and sign-off | the cell's extraction from its layout: Magic's `extract all` with `ext2spice cthresh 0` (every device's source and drain areas and perimeters, so its junction capacitance; every net's capacitance to substrate and to its neighbours), LVS-matched by netgen to the kit's netlist before use (`bulty/char/source.py`, `bulty/layout/pex.py`) | the kit's shipped tables were made on netlists of this kind: on the kit's plain subckt clock-to-Q runs about 30 % below them, on the extraction every delay, transition and pin-capacitance class is within 10 % (the statement's bound for extracted netlists). The setup and hold classes are not all: dlxtp_1's (11.7 %, 14.4 %), sdfxtp_1's D setup and hold and SCE hold (14.3-19.4 %) and every enable check of both clock gates (11.2-39.8 %) miss 10 %, as do the clock gates' CLK pulse widths (69 %, 85 %); those are left out of the library of record (table below, `UNMET.md`). Playback, the witness and the labs simulate the same extraction |
| the plain library (CI: `bulty char --plain --grid-from` the shipped file) | the kit's plain `.subckt` (W and L only) | the statement's acceptance B compares plain netlists with the kit's tables (25 %); a class that misses is left out of that file and is a row of `UNMET.md` with its measured median and reason |
| `bulty bench`, the accuracy budget (`tests/cases/accuracy/reference.json`) | the kit's plain subckt | they measure ngspice's cost and time-step error, the same on either netlist; the plain one is the kit's own text |

Each written file's `comment` names its netlist. `bulty char` compares every
arc class with the kit's shipped tables at the kit's points (`kit_check` in
its report) and leaves out of the written file a class whose median error
misses the bound for its netlist. The error at a point is relative to the
kit's value at that point, (written - kit) / |kit|, for every class
(`bulty.gates.kit_relative_error`, `bulty/char/vskit.py`); a class's figure is
the median of its points' |error|. Two rules set points apart, both measured:

- a setup or hold value of the kit within one bisection step (1 ps) of zero
  would be divided by that step: no kit table of the four cells holds one
  (the smallest magnitude is 1.9 ps). A divisor floored far higher, at the
  statement's 5 ps constraint tolerance over the bound (50 ps extracted,
  20 ps plain), gives every setup and hold class the same verdict
  (`tests/test_char_vs_kit.py::test_the_near_zero_rule_sets_no_verdict`;
  medians move by at most 1.3 points). Dropping the kit's points under 20 ps
  or under a tenth of their table's largest value instead (a choice of
  points, not used) would flip four verdicts, each a class within 4 points
  of its bound: sdlclkp_4's SCE hold on the extraction (11.2 % to 7.9 %),
  sdfxtp_1's SCE setup (25.2 % to 24.3 %), dlclkp_1's GATE setup (25.2 % to
  19.6 %) and sdlclkp_4's SCE hold (26.6 % to 21.6 %) on the plain netlist.
- a min_pulse_width point where both files hold one full ramp (slew / 0.6:
  bulty writes that floor where the cell's own limit lies below it, and the
  kit's values at 0.5 and 1.5 ns are exactly it) is fixed by construction in
  both and measures nothing about the cell: it is set aside (named in the
  report's `kit_check`, `set_aside`), and the class is judged on the points
  left, here the one at 0.01 ns (sdfxtp_1: one for each pulse). A class with
  no point left would not pass.

A class that misses leaves the file thus: a timing class takes its whole timing group
with it (a timing group without its delay or slew tables times nothing right);
`pin capacitance` the input pins' capacitances; `leakage` the `leakage_power`
groups and `cell_leakage_power`. Leakage misses on both netlists (`UNMET.md`:
per state, sky130A's models differ from the kit's values by a ratio of up to
4), so no written file holds it; bulty still measures it per state and keeps
it in the report, and the witness checks it there. The medians per class
(median |error| against the kit's tt tables at the kit's points; extracted:
the samples, `make samples`; plain: `bulty char --plain --grid-from` the
shipped tt file, as CI runs it, with `--criteria pushout`, every figure the
same when measured again on 2026-12-18; the extracted ones are the committed
short reports' `kit_check`, `tests/test_readme_figures.py`; each printed by
`bulty char` and recomputed by `tests/test_char_vs_kit.py`; a checker's case, `shared/cases/c-1` (every
constraint value 1.12 x the kit's: 12.0 %) and `c-4` (one pulse width +50 %
at its measured point), runs through the same comparison in CI,
`tests/test_vskit_points.py`). "Out with its arc": within its bound, but its
timing group goes with a class that misses (a latch's D->Q goes with its
enable arc GATE->Q, through which OpenSTA times it).

| class | dlxtp_1, extracted (10 %) | sdfxtp_1, extracted (10 %) | dlxtp_1, plain (25 %) | sdfxtp_1, plain (25 %) |
|---|---|---|---|---|
| delay | D->Q 6.7 %, GATE->Q 4.2 % | CLK->Q 2.8 % | D->Q 20.3 % (out with its arc), GATE->Q 29.4 % (left out) | CLK->Q 33.7 % (left out) |
| transition | D->Q 7.6 %, GATE->Q 8.1 % | CLK->Q 5.3 % | D->Q 12.6 % (out with its arc), GATE->Q 12.6 % (out with its arc) | CLK->Q 13.9 % (out with its arc) |
| setup | GATE->D 11.7 % (left out) | CLK->D 19.4 % (left out), CLK->SCD 9.5 %, CLK->SCE 9.8 % | GATE->D 27.2 % (left out) | CLK->D 23.7 %, CLK->SCD 18.6 %, CLK->SCE 25.2 % (left out) |
| hold | GATE->D 14.4 % (left out) | CLK->D 14.3 % (left out), CLK->SCD 8.4 %, CLK->SCE 15.8 % (left out) | GATE->D 37.8 % (left out) | CLK->D 29.7 % (left out), CLK->SCD 23.7 %, CLK->SCE 32.5 % (left out) |
| min_pulse_width (at 0.01 ns; 0.5 and 1.5 ns set aside) | 3.1 % (171.9 ps, the kit 177.5 ps) | 5.6 % (high -9.1 %, low +2.1 %) | 35.0 % (left out) | 45.3 % (left out) |
| pin capacitance | 6.6 % | 5.9 % | 27.4 % (left out) | 32.1 % (left out) |
| leakage | 29.4 % (left out) | 68.3 % (left out) | 29.4 % (left out) | 71.5 % (left out) |

## Sign-off constraints

`bulty signoff` times `designs/latch_pipe2.sv` with `sta/signoff.tcl`; `bulty
borrow` times `designs/borrow_pipe.v` with `sta/borrow_lab.tcl` (its values
are defaults, each overridable by `BULTY_<NAME>`, and the lab's ngspice deck
is built from the values OpenSTA printed). The borrow lab runs two
scenarios: `borrow` (the Tcl's defaults: L2 borrows) and `open`
(`BULTY_PHI1_FALL=1.0 BULTY_PHI2_RISE=1.1 BULTY_D_DELAY=1.2`: d changes 0.3 ns
after phi1 opened, so both of d's edges pass the open L1 through D->Q, where
D->Q rise and fall lie about 1.5x apart). Each of the 12 arrivals (both
edges of L1/Q, L2/Q and L3/Q in each scenario) is timed from the edge that
launched it, as OpenSTA's launch report names it (d's own edge, or a
latch's opening clock edge), in OpenSTA and in ngspice alike, and must agree
within 10 %: timing a path launched at phi2 from phi1's edge would add
ideal time to both sides and hide part of the error. ngspice simulates the
netlist the file was made on (the extraction; `--plain`: the kit's
subckt). Times are in ns and loads in pF:
the Tcl's bare numbers are in the Liberty's units (`time_unit : "1ns"`,
`capacitive_load_unit(1, "pf")`, as in the kit's header); a case analysis
value is a logic level (`logic`).
`tests/test_statement.py` reads this table and every Tcl file it names and
fails on any difference.

`bulty ffpath --lib F` (the flip-flop lab, `bulty/signoff/ffpath.py`) times
`designs/scan_pipe.v` with `sta/ffpath_lab.tcl`: two
`sky130_fd_sc_hd__sdfxtp_1` on one clock `clk`, `d` into ff1.D, the scan-in
`si` into ff1.SCD, n1 = ff1.Q into both ff2.D and ff2.SCD (the functional path
and the scan chain), `se` on both SCE, ff2.Q to `q`. It runs the script twice:
`se` held at 0 by `set_case_analysis` (the row below: the checks on ff2/D),
then at 1 (`BULTY_SCE=1`: the checks on ff2/SCD), then at 0 again with 0.05 pF
on n1 (`se0_load`: on the extraction CLK->Q rise and fall lie within 8 % of
each other at 0.01 pF, about 1.37x apart at 0.05 pF, so a swap of the two
shows); the other settings are defaults overridable as the borrow lab's. Each run prints (`BULTY` lines, at
OpenSTA's 6 decimals) ff1's CLK->Q, the slew on n1, the arrival at ff2's pin
and ff2's setup and hold (where the file holds them: the library of record
leaves CLK->D's out, so the functional runs time no check at ff2/D, the
reports show the path unconstrained, and the lab prints each missing check
as a FAIL); `tests/test_signoff_ff.py` (on `$BULTY_FF_LIB`, else
the committed sdfxtp_1 file) requires each to be the written table interpolated
at the design's point within 1e-5 ns (CLK->Q and slew at the clock transition
and n1's load: ff2's D and SCD pin capacitances for that edge plus the
`set_load`; setup and hold at the clock transition and that slew), and the
arrival to agree with ngspice's 50 % crossing of ff1.Q within 10 % (the
netlist the file was made on, the same ramps and loads, `se` at the same level;
ff1 captures the old value one edge before it launches the new one). Logs and
decks in `build/signoff/ffpath/`. The written file and its merge with dlxtp_1
(`make merge PERCELL=samples CELLS="sky130_fd_sc_hd__dlxtp_1
sky130_fd_sc_hd__sdfxtp_1"`, or `bulty merge`) are read by OpenSTA with no
warning.

`bulty gating --lib F --ff-lib G` (the clock-gating lab,
`bulty/signoff/gated.py`) times `designs/gated_pipe.v` (dlclkp_1) or
`designs/gated_pipe_s4.v` (sdlclkp_4, its test pin SCE on a port `se` held at
0 by case analysis) with `sta/gated_lab.tcl`: an enable flop `en_ff` drives
the gate's GATE; the gate's GCLK clocks two flops ff1 -> ff2; all three flops
are sdfxtp_1 with the scan off. OpenSTA times GATE's setup and hold as
clock-gating checks (this OpenSTA, 3.1.0, has no `report_clock_gating_check`:
`report_checks` to icg/GATE reports them, the endpoint a "clock gating-check
end-point") and each value it used must be the written table interpolated at
the design's point within 1e-5 ns; the clock is propagated, so the gated
clock's arrival at ff1/CLK and ff2/CLK goes through CLK->GCLK, and each
arrival (GATE, the flops' CLK, ff2/D; both edges; a second run with GCLK
loaded, 0.05 pF on dlclkp_1 and 0.2 pF on sdlclkp_4, where its rise and fall
lie far apart) must agree with ngspice on the netlists the files were made
on within 10 %. Yosys `clockgate -liberty` on `designs/enable_reg.v` (four
enable flops) with the merge of the written clock gates and sdfxtp_1 picks
the written dlclkp_1 (Yosys ranks gates by fewest test pins, then area),
and with `-dont_use` of it the written sdlclkp_4 (SCE tied low); the flops
are mapped onto the written sdfxtp_1 by a techmap
(`bulty/signoff/sdfxtp_1_map.v`: `dfflibmap` never picks a scan flop), and
the netlist reads back in Yosys and OpenSTA with no warning. On the library
of record neither gate holds a GATE check (every enable class misses the
kit's tables, UNMET.md) and sdfxtp_1 no CLK->D setup: OpenSTA times no
clock-gating check, the lab names each missing check as a FAIL, and the
tests that need one are strict xfails named by those rows; on each gate's
fresh run's library with every class (which holds them) the same checks run
and pass. Yosys runs in the folder it writes to, and is handed absolute
paths, so the default `build/signoff` folder serves as any other (the
checker's case c-6, `tests/test_case_c6.py`). Measured
(`tests/test_signoff_icg.py`, on the arrivals, which still run):
OpenSTA within 4.3 % of ngspice on every arrival of both gates; the
independent deck `tests/witness/gated_path.sp` (SPICE written directly, no bulty code) within 0.05 % of the lab's
deck (`tests/witness/PATHS.md`).

| script | constraint | on | clock | value |
|---|---|---|---|---|
| `sta/signoff.tcl` | clock period | phi1 | | 4.0 ns |
| `sta/signoff.tcl` | clock waveform | phi1 | | 0.0 1.8 ns |
| `sta/signoff.tcl` | clock period | phi2 | | 4.0 ns |
| `sta/signoff.tcl` | clock waveform | phi2 | | 2.0 3.8 ns |
| `sta/signoff.tcl` | clock transition | all clocks | | 0.1 ns |
| `sta/signoff.tcl` | input transition | all inputs | | 0.1 ns |
| `sta/signoff.tcl` | input delay | in* | phi1 | 0.5 ns |
| `sta/signoff.tcl` | output delay | out* | phi2 | 0.0 ns |
| `sta/signoff.tcl` | load | all outputs | | 0.005 pF |
| `sta/borrow_lab.tcl` | clock period | phi1 | | 2.0 ns |
| `sta/borrow_lab.tcl` | clock waveform | phi1 | | 0.0 0.25 ns |
| `sta/borrow_lab.tcl` | clock period | phi2 | | 2.0 ns |
| `sta/borrow_lab.tcl` | clock waveform | phi2 | | 0.3 1.9 ns |
| `sta/borrow_lab.tcl` | clock transition | all clocks | | 0.1 ns |
| `sta/borrow_lab.tcl` | input transition | phi1 phi2 d | | 0.1 ns |
| `sta/borrow_lab.tcl` | input delay | d | phi2 | 0.5 ns |
| `sta/borrow_lab.tcl` | output delay | q | phi2 | 0.0 ns |
| `sta/borrow_lab.tcl` | load | n1 | | 0.03 pF |
| `sta/borrow_lab.tcl` | load | q | | 0.005 pF |
| `sta/ffpath_lab.tcl` | clock period | clk | | 2.0 ns |
| `sta/ffpath_lab.tcl` | clock waveform | clk | | 0.0 1.0 ns |
| `sta/ffpath_lab.tcl` | clock transition | all clocks | | 0.1 ns |
| `sta/ffpath_lab.tcl` | input transition | d si | | 0.1 ns |
| `sta/ffpath_lab.tcl` | input delay | d si | clk | 0.5 ns |
| `sta/ffpath_lab.tcl` | output delay | q | clk | 0.0 ns |
| `sta/ffpath_lab.tcl` | load | n1 | | 0.01 pF |
| `sta/ffpath_lab.tcl` | load | q | | 0.005 pF |
| `sta/ffpath_lab.tcl` | case analysis | se | | 0 logic |
| `sta/gated_lab.tcl` | clock period | clk | | 2.0 ns |
| `sta/gated_lab.tcl` | clock waveform | clk | | 0.0 1.0 ns |
| `sta/gated_lab.tcl` | propagated clock | all clocks | | 1 logic |
| `sta/gated_lab.tcl` | input transition | clk | | 0.1 ns |
| `sta/gated_lab.tcl` | input transition | en d | | 0.1 ns |
| `sta/gated_lab.tcl` | input delay | en d | clk | 0.5 ns |
| `sta/gated_lab.tcl` | output delay | q | clk | 0.0 ns |
| `sta/gated_lab.tcl` | load | en_q | | 0.005 pF |
| `sta/gated_lab.tcl` | load | gclk | | 0.01 pF |
| `sta/gated_lab.tcl` | load | n1 | | 0.01 pF |
| `sta/gated_lab.tcl` | load | q | | 0.005 pF |
| `sta/gated_lab.tcl` | case analysis | se | | 0 logic |

OpenROAD extracts the routed wires (SPEF) with the kit's OpenRCX rules,
read in place under `$PDK_ROOT/sky130A/libs.tech/openlane/`, paired with
the process corner of the Liberty's `default_operating_conditions` in one
place, `bulty/signoff/rc.py`. The ss and ff pairs come with those corners
(next release); until then `bulty signoff` on such a Liberty stops with a
`bulty:` error naming its corner.

| process corner | RC rules |
|---|---|
| tt | `rules.openrcx.sky130A.nom.calibre` |

## How it is built

- `bulty/liberty/` — lark grammar (`liberty.lark`), builder, model, writer,
  kept apart as in OpenSTA's reader. Unedited nodes keep their source text,
  so unedited files are written back byte for byte and an edited node is
  re-rendered alone. `.lib.gz` is read transparently. A broken file raises
  `LibertySyntaxError` naming file, line and column.
- `bulty/kit/` — where the kit's files lie; `nokit` errors.
- `bulty/layout/` — Magic extraction of the cell's `.mag`, one-to-one
  mapping of layout devices onto the netlist's X0..X17 (by terminals, W, L),
  border devices (first or last gate column of an N or P diffusion row),
  netgen LVS, and (`pex.py`) the cell's Magic extraction with parasitic C
  (source/drain areas and perimeters, net-to-substrate and coupling caps)
  as a `.subckt` in the kit's port order, its capacitors in one fixed order
  (Magic lists them in an order that changes from run to run; a deck must be
  the same text for the same layout): the kind of netlist the kit's own
  tables were made on.
- `bulty/spice/` — linear ramps measured as Liberty measures them
  (`pwl.py`), the model include trimmed to the devices a cell's netlist
  instantiates (`models.py`: read from the kit's `.lib <process>` section at
  run time into the run folder, never committed; it loads in about 0.15 s
  of CPU where the whole library takes 5 s, `bulty bench`, and gives the
  same delays to 1e-4 ps, `tests/test_models.py`), ngspice's accuracy settings
  (`accuracy.py`, see "Accuracy budget" below), and the ngspice batch
  runner, which records each process's CPU time. One ngspice process (one thread) loops over all points of a task
  in its `.control` block (`alter` sources and load, `tran`, `meas`); a
  failed run raises an error naming cell, arc and point.
- `bulty/char/` — the cell descriptions (`cells.py`: pins, function, latch,
  ff or clock-gate group, arcs; each cell is of one kind, latch, flop or
  clock gate, and the procedures ask that kind), the procedure registry (`procedures.py`, in the manner of
  CharLib: a procedure yields ngspice tasks round by round and returns
  tables), one module per arc family, each registering its procedures
  (`delay.py`, `constraint.py`, `gating.py` (a clock gate's closing-edge
  probe and enable checks), `pulse.py`, `capacitance.py`,
  `leakage.py`; `search.py` holds what the bisections share), the deck
  templates they fill (`templates/*.sp.j2`: `cell` (the netlist), `batch`
  (a loop of transients), `search` (the bisection driver), `constraint`,
  `pulse`), the grid rule (`grid.py`), the worker pool (`pool.py`: one run
  folder per task; `drive` gives every procedure, and every table of a
  constraint arc, a thread of its own on one shared pool, so each advances
  to its next grid-rule round as soon as its own tasks are done; it counts
  tasks, transients, bisections and CPU, and prints progress lines), the
  accuracy budget (`budget.py`), the netlist a cell is characterised on
  (`source.py`), the writer, playback, and the comparison with the kit
  (`vskit.py`). The planted faults and the width and length scalers are the
  tests' own (`tests/planted.py`, each a deliberate test fault).
- `bulty/bench/` — `bulty bench`: what characterisation and Liberty parsing
  cost (see "Benchmark").
- `bulty/gates.py` — every acceptance figure once (5 % or 2 ps, 5 ps, 10 %
  on paths, the 25 % and 10 % medians, 50 KB, 0.1 ps, the 2 ps grid rule,
  1 ps, 10 % pushout, the Idsat spreads, the accuracy budget's 0.3 ps and
  0.2 %) with the one function that judges
  it; every check in the code and the tests calls it.
- `bulty/signoff/`, `sta/`, `designs/` — Yosys and OpenROAD scripts, the
  OpenSTA Tcl labs, the small designs.

### Measurement choices

- Thresholds (50 % delay, 20-80 % slew), `slew_derate_from_library`, units,
  operating conditions and `violation_delay_degrade_pct` are read from the
  shipped header of the corner. Inputs are linear ramps whose 20-80 % time is
  the index slew (full ramp = slew / 0.6 with derate 1.0).
- ngspice's accuracy (`bulty/spice/accuracy.py`): decks of one transient
  per point (delay and transition tables, pin capacitance, leakage) run
  `.options trtol=1 reltol=1.5e-6` with a 100 ps maximum step; bisection
  decks (setup, hold, min_pulse_width) `trtol=1 reltol=1e-5`, 100 ps. Both
  are held to the accuracy budget below.
- D->Q (`combinational`, `positive_unate`): GATE held high, D ramps up then
  down. GATE->Q (`rising_edge`): D set while the latch is shut, then GATE
  opens. Both on the kit's 7x7 grid.
- `setup_falling` / `hold_falling` of D against GATE's closing edge, bisected
  inside ngspice to 1 ps with two criteria: *pass-fail* (Q ends on the
  captured / held value) and *pushout* (setup: the D->Q delay, D's
  threshold to Q's **last** threshold crossing, grows by at most 10 %; hold:
  Q strays from its held rail by at most 10 % of VDD). The
  Liberty tables carry the pushout values; `--report` has both at every grid
  point. The output load is the smallest grid load. Each bisection first
  runs the surely-safe offset (and, for setup, takes the reference D->Q
  delay there); where a value is predicted (by the grid's interpolation) it
  tries offsets 0.5, 1.5, 4.5, 13.5, 40.5, 121.5 and 364.5 ps either side
  of it while they narrow the bracket (a prediction within 0.5 ps brackets
  the result in two runs), then halves it to 1 ps: the result is still a
  simulated pass 1 ps above a simulated fail. The pushout bisection notes
  the pass-fail verdict of every run it makes (Q's final value is read in
  each); the pass-fail bisection then starts inside the bracket those runs
  left (its upper end a known pass, no run there; its lower end a known
  fail where one was seen), its guesses centred as far below the upper end
  as the previous point of the same task ended below its own. Each run
  first shuts the latch on the old value and opens it again (GATE's two
  ramps at the related slew, 0.5 ns shut): a node of the shut latch's
  feedback stack floats while the latch is open and keeps the charge it
  had when the latch last held, so a run started from ngspice's operating
  point with the latch open is in a state the latch never is in use (on
  dlxtp_1's extraction it read setups up to 4 ps smaller than the witness
  deck, which shuts the latch first). The measured ramps follow 1 ns +
  settling later, and Q is read 1 ns + settling + 0.5 ns after the last.
- **The grid rule** (`bulty/char/grid.py`, used by every constraint and,
  later, pulse-width table; a one-axis table grows the same way). Liberty tables are read by linear
  interpolation, and setup and hold bend strongly with slew, so a
  constraint axis is grown from the kit's points (always kept, so tables
  compare with the kit's point by point): along each axis, at every grid
  line of the other axis, the geometric midpoint of every interval is
  simulated and compared with what interpolation gives there; an interval
  whose midpoint misses by more than 2 ps is split there (a one-axis table
  is probed at both its geometric and its arithmetic midpoints, and split
  at the worse). Each table grows its own grid: rise_constraint and
  fall_constraint bend in different places, and a split made for one would
  only cost the other file space (sdfxtp_1's twelve tables hold 38 % fewer
  points than with a grid shared per arc). Rounds repeat until every midpoint is
  within 2 ps, at most 6 rounds (a count; the bisections' 1 ps steps feed
  up to about 1 ps of noise into each probe; dlxtp_1's tables need 4-5,
  sdfxtp_1's 4-6); a rule still unmet is an error naming the arc, table and
  point. The rule's points all lie on a grid line; playback simulates
  the centre of every grid cell, which lies on none, so the two never share
  a run. For dlxtp_1 at tt on its extraction (the sample, `make samples`;
  ns; last round's worst midpoint in brackets):

  | table | rounds | index_1, GATE (related) transition | index_2, D (constrained) transition |
  |---|---|---|---|
  | setup rise_constraint (1.5 ps) | 4 | 0.01, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.866, 1.5 | 0.01, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.866, 1.14, 1.5 |
  | setup fall_constraint (1.5 ps) | 4 | 0.01, 0.5, 0.658, 0.866, 1.14, 1.5 | 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5 |
  | hold rise_constraint (1.5 ps) | 4 | as setup rise_constraint | 0.01, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5 |
  | hold fall_constraint (1.5 ps) | 5 | 0.01, 0.07071, 0.188, 0.3066, 0.3915, 0.5, 0.658, 0.866, 1.14, 1.5 | 0.01, 0.07071, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5 |

  The kit's 3 x 3 grid (0.01, 0.5, 1.5) left up to 13.5 ps between its points
  (the rule's first round); bulty's earlier 5 x 5, up to 11 ps.
- Delay tables keep the kit's 7 x 7 grid: at the centre of each of its 36
  cells the written tables are within 33 % of their tolerance (5 % or
  2 ps) of direct ngspice (the sample's playback,
  `samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.playback.txt`,
  2026-12-18), so no delay axis needs more points.
- Pin capacitance: the charge the ramp source delivers while it ramps / VDD
  (other inputs low, the middle slew of the delay grid, 0.1233 ns, the
  smallest load; 2 ns between the rising and the falling ramp). The window is
  the ramp alone: that charge loads the driving gate while it switches the
  pin, so it sets the driver's delay; charge drawn after the ramp has ended
  (overlap capacitance of devices whose drains switch later, internal nodes
  settling) no longer slows that edge. Counting the ramp and 2 ns after it
  read the fall capacitances of sdfxtp_1's extraction 12-20 % above the kit's
  (class median 10.4 %); the ramp alone gives medians of 6.6 % (dlxtp_1) and
  5.9 % (sdfxtp_1), every pin within 11.2 % (`bulty char`'s kit check).
- `min_pulse_width` of GATE high (`rise_constraint` on GATE, `related_output_pin`
  Q): the latch starts open with D at the old value, shuts, D moves, then one
  full-swing pulse of GATE whose width is measured between its 50 %
  crossings; it passes when Q, read 1 ns + settling + 0.5 ns after the pulse,
  holds the new value. Bisected inside ngspice to 1 ps for a new 1 and a new
  0; the table carries the wider (a new 1: 115 ps at 0.01 ns on the plain
  netlist, 172 ps on the extracted one, the kit's 177 ps), the report both.
  The pulse can never be narrower than one full ramp (a triangle just
  touching the rail, slew / 0.6): where the cell's own limit lies below that
  (GATE slews above ~0.1 ns on the extraction) the table holds exactly slew /
  0.6, as the kit's does at 0.5 and 1.5 ns. The axis grows by the grid rule
  from the kit's 0.01, 0.5, 1.5 ns: the first round missed by 82 ps, and
  after 6 rounds (last round's worst probe 1.0 ps) the kink holds points at
  0.0707, 0.0930, 0.1042 and 0.1153 ns (template `bulty_constraint_8`; the
  sample's short report). On a one-axis table the rule probes each interval
  at its arithmetic midpoint as well as its geometric one: a kink near an
  interval's end hides from the geometric probe of a wide interval (on a
  made-up kink like this one, that probe misses by 1.7 ps while the table is
  5.8 ps off at the kink; `tests/test_grid_rule.py`), while the arithmetic
  probe's miss is at least half the worst. A one-axis table's round is one
  short ngspice run, so its count is 12 rounds.
- Leakage (`bulty/char/leakage.py`): one value per state of D, GATE and the
  stored value (Q = D while GATE is high: 6 states, named `when : "D&!GATE&Q"`
  as the kit lists them) and their mean, in the header's `leakage_power_unit`
  (1nW), in the report (`leakage`); no written file holds them (they miss the
  kit's values, see "Which netlist each file comes from"). How it is taken:
  - every supply pin counts, its voltage times the current it delivers: VPB
    (the off PMOS drains' junctions to the n-well) carries 89-97 % of it, so
    VPWR alone would read 3-11 %;
  - `gmin` (across every junction in ngspice) is 1e-15 S: 100x smaller again
    moves no state by 1 %, while the default 1e-12 S inflates it over 2x
    (a test repeats both);
  - each state is set by a short transient (the latch opened with D at the
    stored value, shut if the state has it shut, then D moved), then the cell
    idles 1 ms; the mean power over the last tenth is compared with the mean
    over the tenth before half-time, and a state that moved more than 1 % is
    re-run twice as long (at most 3 times, a count). At tt every state
    settles in the first 1 ms (in one state measured, 10 us read 1.8 % high).
  The witness deck `tests/witness/leak.sp` (gmin 1e-18 S, abstol 1e-16 A,
  the gear method) checks every state of the report within the 10 %
  tolerance (`tests/test_witness.py`).
- `area` is the LEF footprint.

### The scan flip-flop sdfxtp_1

`sky130_fd_sc_hd__sdfxtp_1` is a master-slave D flip-flop with a scan mux in
front: `ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "(D&!SCE) |
(SCD&SCE)"; }`, Q = `IQ`, and a `test_cell` (its own ff group with
`next_state : "D"`, `signal_type` test_scan_in / test_scan_enable /
test_scan_out on SCD / SCE / Q) so that DFT tools see the non-scan view;
`nextstate_type` data / scan_in / scan_enable on D / SCD / SCE; pg_pins as
dlxtp_1's; ports in the kit netlist's order (CLK D SCD SCE VGND VNB VPB VPWR
Q). All from `bulty/char/cells.py` (its next_state is evaluated there, with
a small reader of Liberty's boolean functions, to sensitise each arc).

| arc (Liberty) | procedure | sensitisation | tables |
|---|---|---|---|
| CLK->Q `rising_edge`, `non_unate` | `clock_to_q` (`delay.py`) | SCE = 0, SCD = 0, D moves | cell_rise, cell_fall, rise_transition, fall_transition on the kit's 7 x 7 grid |
| D `setup_rising`, `hold_rising` | `ff_setup`, `ff_hold` (`constraint.py`) | SCE = 0, SCD = 0 | rise_constraint, fall_constraint, grid grown by the rule |
| SCD `setup_rising`, `hold_rising` | `ff_setup`, `ff_hold` | SCE = 1, D = 0 | as D |
| SCE `setup_rising`, `hold_rising` | `ff_setup`, `ff_hold` | D = 1, SCD = 0 *and* D = 0, SCD = 1: the worse (larger) of the two at every point | as D |
| CLK `min_pulse_width` (`related_output_pin` Q) | `min_pulse_width` (`pulse.py`) | SCE = 0, SCD = 0, D moves | rise_constraint (high pulse), fall_constraint (low pulse) |
| pin capacitance of CLK, D, SCD, SCE | `pin_capacitance` | the other inputs low | `capacitance`, `rise_capacitance`, `fall_capacitance` |
| leakage | `leakage` | every level of CLK, D, SCD, SCE and Q: 32 states | `leakage_power` with `when`, `cell_leakage_power` |

- CLK->Q: one transient per (slew, load) point: D low and a first capturing
  edge sets Q low (the DC state of the storage loops is arbitrary); the
  clock returns, D rises (the grid's fastest slew, clear of both clock
  edges), the next edge makes Q rise; the clock returns, D falls, a third
  edge makes Q fall. Crossings are counted only after the measured clock
  ramp begins (`td=`).
- Setup and hold (`ff_constraint.sp.j2`): the clock makes a capture pulse
  that sets Q first (high for Q to settle, back low 0.5 ns before the pin
  may first move at any offset), then the measured rising edge. A setup time
  assumes a wide clock phase before the capturing edge: with the clock back
  low only 0.5 ns before that edge, the master opened while a slow pin was
  already moving, and the setup grew with how short the phase was (16 ps at
  a 0.75 ns pin slew on the extraction, against the witness deck). *Setup*: the pin
  holds its old level through the capture pulse and changes x before the
  measured edge (threshold to threshold). *Hold*: the pin holds its new
  level through the capture pulse (so Q starts on the other value), moves
  to its old level well before the measured edge, and changes back x
  after it. rise_constraint: the pin's measured change rises. Criteria:
  *pass-fail*, Q ends on the captured value; *pushout*, also CLK->Q (the
  clock's threshold crossing to Q's **last** output-threshold crossing, so
  a glitch back and forth counts) is at most 10 % longer than at the safe
  offset (setup: the pin early; hold: the pin late) -- the statement's
  CLK-to-Q pushout, mirrored for hold. Bisected in ngspice to 1 ps; the
  tables carry pushout, `--report` both (and each SCE case).
- SCE's setup and hold depend on which of D and SCD is high (its two cases
  differ by up to 162 ps on the extraction: hold fall_constraint; 132 ps on setup, the sample's report): bulty writes the worse of the two,
  one unconditional group per check, as the kit does. A `when`/`sdf_cond`
  group per case would let OpenSTA tell the cases apart under case
  analysis, but a scan enable is rarely timed per data value; the report
  keeps both cases at every grid point.
- Setup and hold bisections start around the value the grid predicts, as
  everywhere (for SCE, each case around the worse case's prediction less
  the two cases' difference at the nearest point measured). The pushout
  criterion's value is the smallest x past which *every* x passes. Where a
  criterion may pass, fail and pass again as x grows (`Arc.monotonic`
  off; the flop's three setup arcs are declared so), each search is
  verified: runs above its result, a quarter of the two ramps' length apart
  (at least 25 ps), up to 100 ps past the offset where the pin's ramp and
  the clock's stop overlapping (beyond it the pin is settled before the
  clock moves, and more time only helps); a failure there re-opens the
  search between it and the safe end, at most 3 times (a count), after
  which it is an error naming the point (`bulty/char/constraint.py`,
  `templates/search.sp.j2`; `tests/test_search.py` plants a criterion with
  one and with two windows of failures above a first boundary). The report
  counts the searches verified and the failures found
  (`bulty char --report`, key `verified`): in the sample's run, 2,994
  setup searches verified, no failure found above any result (the
  committed short report, `verified`). An earlier
  version of this README described CLK->Q running 25 % above its early-data
  value with SCE 0.2-1 ns early at 1.5 / 0.79 ns, so that the criterion
  passed, failed and passed again; with the current stimulus (the master
  settled before the pin moves) the verification finds no such window.
- min_pulse_width of CLK: *high pulse* (rise_constraint): D low, a capturing
  edge (Q low), the clock back low, D rises, then one high pulse of width w
  (50 % to 50 %): the slave must latch the new value before the clock falls
  again. *Low pulse* (fall_constraint): a capturing edge with D low (Q low),
  D rises while the clock is high, then a low pulse of width w ending with
  the capturing edge: the master must take the new value while the clock is
  low. Both for a new 1 and a new 0, the table takes the wider; never below
  one full ramp. The axis grows by the rule (12 rounds at most).
- Leakage: each state stored by a capturing edge with the inputs set so that
  next_state gives it (the state's own levels, or one data pin flipped),
  the clock brought to the state's level, then the inputs; 1 ms idle;
  settling and gmin as dlxtp_1's.
- The grid rule on the twelve constraint tables (points per axis, rounds,
  last round's worst midpoint), from the kit's 3 x 3 (the sample, on the
  extraction, `make samples`; its short report):

  | arc | rise_constraint | fall_constraint |
  |---|---|---|
  | D setup_rising | 10 x 10, 5, 1.50 ps | 9 x 7, 4, 1.50 ps |
  | D hold_rising | 8 x 9, 4, 1.50 ps | 9 x 10, 5, 1.50 ps |
  | SCD setup_rising | 9 x 9, 4, 1.50 ps | 10 x 6, 4, 1.50 ps |
  | SCD hold_rising | 8 x 9, 4, 1.50 ps | 8 x 9, 4, 1.50 ps |
  | SCE setup_rising | 13 x 14, 5, 1.91 ps | 15 x 13, 6, 1.66 ps |
  | SCE hold_rising | 11 x 13, 6, 1.52 ps | 9 x 9, 4, 1.50 ps |

  The first round's midpoints missed by up to 21 ps (setup) and 18 ps
  (hold). CLK's pulse-width axes: 9 points (high, 7 rounds) and 8 (low, 5).
  (`bulty char --cell sky130_fd_sc_hd__sdfxtp_1 --report F`, key
  `grid_rule`; the committed short report keeps the axes, rounds and worst
  misses.)
- Table values are written to 0.1 ps (4 decimals of ns: a tenth of the
  bisections' 1 ps, a twentieth of the delay tolerance's 2 ps floor), not
  with the kit's 10 decimals, for both cells: the flop's grown tables then
  keep its file well under 50 KB (the library of record, without the
  classes that miss the kit: 23,113 bytes, `wc -c
  samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.lib`, 2026-12-18; with
  every class, the run's `unchecked.lib`, not committed: 36,810 bytes in
  the run folder of `bulty char --cell sky130_fd_sc_hd__sdfxtp_1` on
  2026-12-18, a run whose written file is the committed one byte for byte
  and whose short report holds the committed one's values (keys in another
  order); with 10 decimals and a grid shared per arc, in a
  release before, it was over 80 KB).

### The clock gates dlclkp_1 and sdlclkp_4

`sky130_fd_sc_hd__dlclkp_1` and `sky130_fd_sc_hd__sdlclkp_4` are integrated
clock gates: the enable goes through a latch that is transparent while CLK
is low and shut while it is high, and GCLK is CLK ANDed with the latch's
output (a NAND and an inverter; sdlclkp_4 drives GCLK with four of each).
The enable may then change at any time while CLK is high without cutting a
GCLK pulse. sdlclkp_4 ORs its test pin SCE with GATE before the latch.
Each is written from its description in `bulty/char/cells.py` (one
`CellSpec` with a `clock_gate` entry: its Liberty type, clock, enable, test
pin, internal node and the latch's data function), nothing from the kit's
cell group:

- `clock_gating_integrated_cell : "latch_posedge"` (dlclkp_1) or
  `"latch_posedge_precontrol"` (sdlclkp_4); `clock_gate_clock_pin` on CLK,
  `clock_gate_enable_pin` on GATE, `clock_gate_test_pin` on SCE,
  `clock_gate_out_pin` on GCLK;
- GCLK's `state_function : "CLK&M0"`, an internal pin M0
  (`internal_node : "M0"`) and a `statetable ("CLK GATE SCE", "M0")` derived
  from the description: one row per level of the other inputs with CLK low
  (M0 takes GATE, or GATE|SCE), and `H - - : - : N` (M0 holds) with CLK high.

**Which edge shuts the latch, measured.** Before any check is run,
`bulty char` runs a two-transient probe (`closing_edge` in
`bulty/char/gating.py`): run "low" holds CLK low, raises GATE, raises CLK
and drops GATE again while CLK is high; run "high" raises CLK with GATE
low, then raises GATE while CLK is high. GCLK is read with CLK high. A latch
transparent while CLK is low ends run "low" with GCLK high (it took the 1
and kept it through the drop) and run "high" with GCLK low (it ignored the
rise); one transparent while CLK is high does the opposite. Measured on
both cells, both netlists: GCLK 1.80 V in "low", under 1 mV in "high"
(the samples' reports, key `closing_edge`): the latch shuts on CLK's
**rising** edge, so the enable checks are `setup_rising` and `hold_rising`.
A description claiming the other edge stops the run with a `bulty:` error
naming the cell (`tests/test_char_icg.py`).

| arc (Liberty) | procedure | sensitisation | tables |
|---|---|---|---|
| CLK->GCLK `combinational`, `positive_unate` | `gated_clock` (`delay.py`) | GATE = 1 (sdlclkp_4: SCE = 0) | cell_rise, cell_fall, rise_transition, fall_transition on the kit's 7 x 7 grid |
| GATE `setup_rising`, `hold_rising` | `gate_setup`, `gate_hold` (`gating.py`) | sdlclkp_4: SCE = 0 | rise_constraint (GATE rises), fall_constraint (GATE falls), grid grown by the rule |
| SCE `setup_rising`, `hold_rising` (sdlclkp_4) | `gate_setup`, `gate_hold` | GATE = 0 | as GATE |
| CLK `min_pulse_width` (`related_output_pin` GCLK) | `min_pulse_width` (`pulse.py`) | the enable moves (sdlclkp_4: SCE = 0) | rise_constraint (high pulse), fall_constraint (low pulse) |
| pin capacitance of every input | `pin_capacitance` | the other inputs low | `capacitance`, `rise_capacitance`, `fall_capacitance` |
| leakage | `leakage` | GCLK low while CLK is low; either level while CLK is high: 6 states (dlclkp_1), 12 (sdlclkp_4), the kit's states | `leakage_power` with `when`, `cell_leakage_power` (left out: see below) |

- **Enable setup and hold** use the flip-flop's bisection
  (`ff_constraint.sp.j2`) with GCLK as the output: a first CLK pulse stores
  the old enable (setup) or the other value (hold, after which the enable
  moves to its old level while CLK is low), CLK is low well before the
  enable may move, then the measured rising edge; the enable changes x
  before it (setup) or after it (hold), threshold to threshold. GCLK is
  read with CLK still high, after settling. Two kinds of verdict:
  - *the latch must hold 1* (setup with the enable rising, hold with it
    falling): pass-fail, GCLK ends high; pushout, also CLK->GCLK (CLK's
    threshold crossing to GCLK's last output-threshold crossing) is at most
    10 % longer than at the safe offset: the statement's CLK-to-Q pushout;
  - *the latch must hold 0* (setup with the enable falling, hold with it
    rising): there is no GCLK edge to push out. Pass-fail: GCLK never
    reaches half VDD from the start of the measured CLK ramp (no pulse);
    the second criterion is the **glitch rule**: GCLK stays below 10 % of
    VDD. The issue's wording gives both criteria the 10 % level here; bulty
    judges pass-fail at the logic threshold, as for every other cell, so
    the report's two values say two things (no logic pulse; no glitch).
  The tables carry the second criterion (pushout or the glitch rule), the
  report both (`bulty char --report`, keys `constraints`); pass-fail lies at
  or below it at every point (`tests/test_char_icg.py`).
- **GCLK's load** during the checks is the smallest load of the delay tables,
  as for every cell: a constraint table has no load axis, so it must hold at
  any load the gate drives, and the smallest is the strictest for both
  criteria (the fastest CLK->GCLK, so the narrowest 10 % window; the fastest
  output, so the tallest glitch). Measured on dlclkp_1's extraction at the
  kit's (0.01, 0.01) ns point: GATE setup (rising) 144.3 ps at the smallest
  load, 131.2 ps at 0.01 pF, 96.4 ps at 0.05 pF, where the kit gives 100.9 ps
  (`tests/test_char_icg.py::test_gate_setup_enable_side_depends_on_the_gclk_load`).
- **min_pulse_width of CLK**, both tables (the kit gives only the low
  pulse; the high one takes the low one's points as its start): *low
  pulse*: CLK high (the latch holds the old enable), the enable moves, one
  low pulse of width w: the latch must take the new enable while it is open
  (GCLK, read in the high phase after it, shows it); *high pulse*: the latch
  open with the new enable, one high pulse of width w: GCLK must pass it
  whole (its peak reaches 90 % of VDD for an enable of 1; stays under 10 % for
  0). Both for a new 1 and a new 0, the wider written; never below one full
  ramp.
- The grid rule on the enable checks and pulse widths, from the kit's points
  (the samples' runs, on the extraction, `make samples`; their short reports
  keep the axes, rounds and worst misses; every one of these tables is left
  out of the library of record, as it misses the kit's, and lies in the
  run's library with every class):

  | cell, arc | rise_constraint | fall_constraint |
  |---|---|---|
  | dlclkp_1 GATE setup_rising | 10 x 9, 4, 1.50 ps | 8 x 8, 4, 1.50 ps |
  | dlclkp_1 GATE hold_rising | 9 x 9, 4, 1.50 ps | 10 x 8, 4, 1.50 ps |
  | sdlclkp_4 GATE setup_rising | 11 x 9, 5, 1.50 ps | 9 x 7, 4, 1.50 ps |
  | sdlclkp_4 GATE hold_rising | 9 x 9, 4, 1.50 ps | 8 x 7, 3, 1.50 ps |
  | sdlclkp_4 SCE setup_rising | 11 x 9, 5, 1.50 ps | 9 x 6, 4, 1.50 ps |
  | sdlclkp_4 SCE hold_rising | 8 x 9, 4, 1.50 ps | 8 x 6, 3, 1.50 ps |

  (points per axis, rounds, last round's worst midpoint.) The first round's
  midpoints missed by up to 16.9 ps. CLK's pulse-width axes: high pulse 8
  points on both cells (6 rounds), low pulse 11 (dlclkp_1, 8 rounds) and
  10 (sdlclkp_4, 5 rounds). The files of record, which leave those tables
  out: 9,593 bytes (dlclkp_1, `wc -c
  samples/sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80.lib`) and 9,992 bytes
  (sdlclkp_4, `wc -c samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib`),
  2026-12-18; `make samples` took 59 s and 154 s for them with `JOBS=8`
  (2026-12-17).

**Against the kit's tables** (median |error| at the kit's points; extracted:
the samples, `make samples`; plain: `bulty char --plain` as CI runs it,
dlclkp_1 with the grid rule, sdlclkp_4 at the kit's points, with `--criteria
pushout`, every figure the same when measured again on 2026-12-18; the
extracted ones are the committed short reports' `kit_check`,
`tests/test_readme_figures.py`; each printed by `bulty char` and recomputed
by `tests/test_char_vs_kit.py`):

| class | dlclkp_1, extracted (10 %) | sdlclkp_4, extracted (10 %) | dlclkp_1, plain (25 %) | sdlclkp_4, plain (25 %) |
|---|---|---|---|---|
| CLK->GCLK delay | 1.8 % | 3.2 % | 15.6 % | 12.2 % |
| CLK->GCLK transition | 5.6 % | 4.0 % | 12.5 % | 15.7 % |
| GATE setup | 39.8 % (left out) | 18.3 % (left out) | 25.2 % (left out) | 18.7 % |
| GATE hold | 15.5 % (left out) | 16.0 % (left out) | 31.2 % (left out) | 23.9 % |
| SCE setup | | 15.1 % (left out) | | 17.4 % |
| SCE hold | | 11.2 % (left out) | | 26.6 % (left out) |
| min_pulse_width (the low pulse at 0.01 ns; 0.5 and 1.5 ns set aside) | 85.4 % (left out) | 69.2 % (left out) | 14.8 % | 2.9 % |
| pin capacitance | 3.8 % | 3.4 % | 38.5 % (left out) | 33.3 % (left out) |
| leakage | 29.1 % (left out) | 88.4 % (left out) | 27.8 % (left out) | 90.9 % (left out) |

Every enable check of both gates misses the kit on the extraction (11.2 % to
39.8 %, each error relative to the kit's value at its point) and is left out
of the library of record (rows of `UNMET.md`, each with its pass-fail figure:
no criterion of bulty's meets the kit on any of them); dlclkp_1's GATE setup
and hold miss on the plain netlist too (25.2 %, 31.2 %), so no written
dlclkp_1 file holds them. The CLK pulse widths miss at the one point the kit
measured, the low pulse at 0.01 ns: 246.2 ps (dlclkp_1) and 224.7 ps
(sdlclkp_4) against the kit's 132.8 ps; bulty writes the wider of its two
captures (a new 1 needs 147.5 ps and 148.5 ps, a new 0 the values written),
and the kit's value lies below both. dlclkp_1's GATE setup miss has two
measured parts: the enable side is judged by a pushout window of 10 % of a
CLK->GCLK delay that grows with GCLK's load (above: at 0.05 pF the kit's
value is met within 5 ps), and the disable side by the glitch rule, while
the kit's fall_constraint goes negative at slow clocks (-44 ps at a 1.5 ns
CLK slew and 0.01 ns GATE slew) where on the extraction even pass-fail (no
pulse reaching half VDD) needs +35 ps: the kit's criterion for a disable is
looser than either of bulty's, and its Liberty does not say which it was.

**Fault (a)**, rise_constraint and fall_constraint swapped on dlclkp_1's
GATE `setup_rising` (`tests/planted.py`, marked as a deliberate test fault).
No written dlclkp_1 file holds the arc (it misses the kit on both netlists),
so the fault is planted on a copy of the plain run's library with every
class (`unchecked.lib`, which `bulty char` keeps in its run folder: the
tables of its own ngspice runs before the kit check left any out), and
`UNMET.md` lists fault (a) as not met on a written file. Played back on the
plain subckt at the centre of every grid cell, the copy fails on that arc
and on no other, at every point where the swapped table's claim lies more
than twice the 5 ps tolerance from the measured value, while the unchanged
file passes every check (`tests/test_char_icg.py`). Before it is planted, the test shows
that GATE setup's rise and fall differ by more than twice the tolerance at
106 of the 112 points checked (the two tables cross near the others; the
smallest gap is 2.1 ps). The witness decks (`tests/witness/`,
`icg_setup.sp`, `icg_hold.sp`) catch it too.

### Accuracy budget

Every setting that makes a transient cheaper is held to a fixed set of
reference points simulated with tight settings (`bulty/char/budget.py`,
`bulty/spice/accuracy.py`):

- the points: CLK->Q of sdfxtp_1 and D->Q of dlxtp_1 (all four delay
  tables) at the smallest, the middle and the largest (slew, load) of the
  kit's grid (24); for every setup, hold and min_pulse_width table of both
  cells the grid point where the sample's table bends most (its largest
  change of slope along either axis; 19); and for every setup table its
  fastest corner, where the pushed-out CLK->Q resolves from near the storage
  loop's balance point (8): 51 points, each with how it was chosen
  (`tests/cases/accuracy/reference.json`, key `why`). They were chosen from the samples of the
  previous release and are fixed: `tests/cases/accuracy/reference.json`
  holds them with their values under the reference settings, reltol 1e-6
  and a 0.999 ps maximum step (written by `python -m bulty.char.budget
  tests/cases/accuracy/reference.json`; every bisection to 0.02 ps, around
  the sample's value: a 1 ps bisection quantises, so two settings whose
  boundaries differ by 0.01 ps could land a step apart). The points lie on
  the kit's plain subckt; they were measured again (7 min with `--jobs 8`,
  2026-12-17) when the latch's constraint runs began from a held state and
  the flop's setup from a wide clock phase, since a reference belongs to
  its decks.
- the bound: constraints and pulse widths within 0.3 ps, delays and slews
  within 0.2 % of the reference (`bulty.gates.BUDGET_CONSTRAINT_ABS`,
  `BUDGET_DELAY_REL`); `tests/test_accuracy.py` measures the product's
  settings afresh at every point in CI and judges each, and tries the judge
  just inside and just past each bound on both sides, with one failing
  point among passing ones and with a point missing or not a number.
- what it chose (each candidate measured at every point with
  `bulty.char.budget.measure` and judged against the reference of then,
  when the settings were chosen, 2026-12-17, before the reference was
  measured again): the
  fastest output edges (10-15 ps transitions at the smallest slew and load)
  came out 0.3-1.2 % long at reltol 1e-5 whatever
  the maximum step, and only reltol 1.5e-6 or tighter kept them within
  0.2 %; boundaries moved by at most 0.24 ps at reltol 1e-5 but up to
  1.1 ps at 3e-5 and 3.5 ps at 1e-4. So decks of one transient per point
  (delay and transition tables, pin capacitance, leakage: a few per cent of
  a cell's transients) run reltol 1.5e-6, and bisection decks reltol 1e-5,
  both with a 100 ps maximum step. Measured against the committed reference
  (`python -m bulty.char.budget --check tests/cases/accuracy/reference.json`,
  2026-12-18, 76 s with `--jobs 3`; its output is
  `tests/cases/accuracy/check.txt`): 51 of 51 points within the budget,
  worst constraint 0.178 ps (dlxtp_1 hold rise_constraint at 0.1153 /
  0.0707 ns), worst delay or slew 0.072 % (sdfxtp_1 CLK->Q rise_transition
  at 1.5 ns, 0.163 pF).

## Benchmark

`bulty bench` measures, in one run, what characterisation and parsing cost
(`bulty/bench/`; figures, never a timed test). It characterises the kit's
plain subckt (its cost, not its accuracy, is the point). On this machine
(8 cores), 2026-12-17:

| figure | dlxtp_1 | sdfxtp_1 | command |
|---|---|---|---|
| wall time, every arc with the grid rule, `--jobs 8` | 44.3 s | 868 s (14.5 min) | `bulty bench --jobs 8 --skip parse` |
| wall time, `--jobs 2` | 144 s | 2861 s (47.7 min) | `bulty bench --jobs 2 --skip baseline parse` |
| transients | 5,701 | 38,593 | both |
| transients per second (`--jobs 8`) | 128.6 | 44.5 | |
| on the extraction (the library of record), `--jobs 8` | 56 s, 5,796 transients | 807 s, 44,690 transients | `make samples` |
| CPU per transient (`--jobs 8`; `--jobs 2`) | 51.1 ms; 48.2 ms | 171.8 ms; 147.3 ms | |
| ngspice CPU in analysis (the rest: start-up, 144 / 199 ms a process on an empty deck, times the processes) | 93.0 % | 98.1 % | |
| transients per bisection | 4.54 | 5.89 | |
| cores busy, ngspice CPU / (wall x jobs), `--jobs 8`; `--jobs 2` | 88.6 %; 97.5 % | 95.5 %; 99.4 % | |

The `--jobs 2` runs were pinned to two cores (`taskset`) while CI ran on
two others; the `--jobs 8` runs had the machine to themselves. The
previous release, on this machine (`bulty char --cell
sky130_fd_sc_hd__sdfxtp_1 --jobs 4`, every ngspice process timed): 55
minutes, 78,360 transients at 162 ms of CPU each, 9.7 per bisection, model
loading about 10 % of ngspice's CPU.

Against lctime's and libretto's way, one ngspice process per simulation
reading the kit's whole model library, on the same table with the same
jobs (`bulty bench --skip cells parse --jobs N`, the delay table with N = 8,
the setup table with N = 3 while CI ran on the other cores):

| table | per simulation | bulty | ratio |
|---|---|---|---|
| sdfxtp_1 CLK->Q, the kit's 7 x 7 (delay and transition, one transient a point), `--jobs 8` | 49.2 s wall, 375.6 s CPU | 4.0 s wall, 25.2 s CPU | 12.2x wall, 14.9x CPU |
| sdfxtp_1 CLK->D setup_rising rise_constraint at the kit's 3 x 3, each point bisected from the full bracket to 1 ps (pushout), `--jobs 3` | 346.8 s wall, 968.6 s CPU (135 processes) | 8.9 s wall, 19.2 s CPU (3 processes, 147 transients) | 38.8x wall, 50.6x CPU; the same values to 0.000 ps |

The delay table's transients run at reltol 1.5e-6 (the accuracy budget),
about 0.5 s of CPU each for the flop, so the 5 s the whole library costs
each baseline process buys only 15x there; a setup table's bisection is
fourteen transients, each a process of its own in the baseline.

Liberty parse of the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib` (12.8
MB, 428 cells; best of 3, each reader in a fresh process; `bulty bench
--skip cells baseline`): bulty 1.77 s and 86 MB peak, liberty-parser
8.70 s and 135 MB, OpenSTA's `read_liberty` 0.58 s and 49 MB; bulty takes
0.20 of liberty-parser's time and 0.64 of its memory. bulty's reader drives
lark's LALR parser with a lexer of its own built from the grammar's
terminals (`bulty/liberty/lexer.py`: one regular expression per token, two
shortcut tokens for a plain argument list and a plain `: value`, placed in
the grammar exactly where the same text read token by token would go), its
callbacks build the model straight from the parser's stack, and any text
this fast path does not take is parsed again by the plain contextual-lexer
parser, whose errors name line and column.

The targets of this release and where they stand (UNMET.md lists the
missed ones): sdfxtp_1 in at most 5 minutes on 8 cores (missed: 14.5
minutes); dlxtp_1 in at most 30 s (missed: 44.3 s); at least 20x the
per-simulation baseline (met on the setup table, missed on the delay
table); at least 90 % of ngspice CPU in analysis (met); at most 7
transients per bisection (met); cores at least 85 % busy on 8 and on 2
(met); bulty's parse in at most a third of liberty-parser's time with no
more memory (met).

## What CI checks (`make test`)

Every cell is characterised on its extraction (the library of record) and,
for the statement's acceptance B, on the kit's plain subckt at the kit's
points. dlxtp_1's extraction is characterised whole in CI (every arc, the
grid rule) and must agree with its committed sample within 0.1 ps: `.ci/run`
runs `make` first, whose main job is that run (in the root's `runs/`), and
the tests take its file by running the same command again with `--resume`,
which reads back every byte-identical deck's clean result instead of
simulating it twice (without `make`, the tests run it all).
sdfxtp_1's full characterisation on its extraction (the grid rule on twelve
constraint tables: 44,690 transients) took 807 s on 8 cores (`make samples`,
2026-12-17), about 53 minutes on 2 cores (6,300 s of ngspice CPU): with the rest of the suite that does not
fit CI's time on 2 cores, so CI checks the committed sample and
re-characterises a **fixed sample of points**:
the kit's grid points (7 x 7 delay, 3 x 3 per constraint table, 3 per pulse
width, every pin and leakage state), which the grid rule always keeps and
measures first, each bisection from the same wide bracket as in the full
run, so the two runs simulate the same transients there. That fresh run
agrees with `samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.lib` within
0.1 ps at every one of them (`bulty.char.sample.point_differences`; every
other statement of the cell the same text). The full playback of the
sample, at the centre of every grid cell of every table it holds and the two
quarter points of every pulse-width interval (`bulty playback --cell
sky130_fd_sc_hd__sdfxtp_1 --lib
samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.lib`, without `--most`; its
record is `samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.playback.txt`,
2026-12-18): 719 points, all within tolerance (delay and slew within 32 % of
their tolerance, setup and hold within 4.5 ps (SCE setup rise_constraint;
every other table within 3 ps), pulse widths within 2.25 ps; 10 min 16 s
with `--jobs 3` on 3 cores). CI, with the two clock gates beside it, plays
the sdfxtp_1 sample back at the centres of at most 7 intervals per axis of
each constraint table (evenly spread, both ends kept: `--most 7`), every
centre of the delay tables and two points in every pulse-width interval:
454 points (`tests/test_playback.py`). With every centre of the sample as it
was on 2026-12-17, which still held D's setup and hold and SCE's hold (1160
points then), the suite took 57.8 minutes of its 60 on 2 cores
(`ci-clean-clone`, 3467 s, 2026-12-17). Today's `.ci/run` (`make`, then
`make test`, with the checker's cases c-6 to c-8 and the labs' checks on the
runs' libraries with every class) took 69.9 minutes on a fresh clone pinned
to 2 cores (4194 s, 2026-12-18): over the statement's 60, a row of UNMET.md.
The
witness, the kit comparison and sign-off read the committed file;
`samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.report.json` is the
sample's short report (`bulty char --short-report`).

- The clock gates (`tests/test_char_icg.py`, and their rows of the files
  below): CI checks dlclkp_1's and sdlclkp_4's committed samples as it does
  sdfxtp_1's: a fresh run on each extraction at the kit's grid points agrees
  with the sample within 0.1 ps; playback of each sample at the centre of
  every grid cell of every table it holds, CLK->GCLK alone (its enable
  checks and pulse widths are left out, UNMET.md): dlclkp_1 144 points,
  sdlclkp_4 144 points (`tests/test_playback.py`), all within tolerance on
  the committed samples, worst delay or slew 61 % and 62 % of its tolerance
  (`bulty playback --cell C --lib samples/C__tt_025C_1v80.lib`, 2026-12-18;
  the records `samples/sky130_fd_sc_hd__dlclkp_1__tt_025C_1v80.playback.txt`
  and `samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.playback.txt`).
  Before those classes were left out, the samples of 2026-12-17, with them,
  played back at dlclkp_1 305 points (worst delay 61 % of its tolerance,
  hold 2.25 ps, pulse widths 1.50 ps) and sdlclkp_4 621 points (worst delay
  62 %, setup and hold 2.25 ps, pulse widths 2.69 ps; `bulty playback`,
  `--jobs 6`, 2026-12-17). CI checks besides: the closing edge measured,
  and a description claiming the other edge stopped; the written groups
  (`clock_gating_integrated_cell`, the pin roles, `state_function`, M0 and
  the statetable) and nothing of the kit's cell group; both criteria of
  every enable check (the fresh dlclkp_1 run, at the kit's points); the
  leakage states; the measured reason of dlclkp_1's
  GATE setup row in UNMET.md (the load dependence); fault (a) on the plain
  run's library with every class (no written file holds the arc); OpenSTA reading each written clock gate and the merge of all four
  samples with no warning.
- The accuracy budget (above): the product's settings at every one of its
  51 points against the committed reference (`tests/test_accuracy.py`).
- The search driver on made-up criteria (`tests/test_search.py`, ngspice
  running the real `search.sp.j2` on a one-resistor circuit whose verdict is
  a function of x): every result a pass with a fail within 1 ps below it,
  from no guess, exact guesses and guesses off either way; a pass-fail
  search inside its pushout bracket; the offset carried from one search to
  the next; and a planted criterion that passes, fails and passes again,
  where the unverified search lands below the window and the verified one
  at its top (also with two windows, and an error naming the point when
  more windows are found than the count allows).
- The pool (`tests/test_pool.py`, ngspice replaced by a stand-in): one
  procedure runs three rounds while another's task is still running (and
  two tables of one arc likewise), a failing task is reported by name, the
  counts of transients, bisections and points, the progress lines and
  `--quiet`.
- The trimmed model include (`tests/test_models.py`): the same delays as
  the whole library to 1e-4 ps (plain dlxtp_1 and sdfxtp_1, Magic's
  dlxtp_1), only the devices the netlist uses, every process section, and
  errors naming a device or process that is not there.
- All 18 shipped sky130_fd_sc_hd corners parse, write back byte-identical,
  re-parse, and liberty-parser reads them to the same tree as bulty.
- `subset` files of the eight cells are under 50 KB; OpenSTA reads each,
  the merged file, the written dlxtp_1 file, and the SPEF and SDF from
  OpenROAD with no error and no warning.
- `bulty layout`: dlxtp_1 has 2 NMOS and 2 PMOS border devices, the mapping
  is one-to-one, netgen LVS matches.
- A fresh `bulty char` of dlxtp_1 at tt agrees with the committed sample
  `samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib` within 0.1 ps.
- Against the kit's tt tables (`tests/test_char_vs_kit.py`; the tables in
  "Which netlist each file comes from" and "The clock gates"): the library
  of record (the fresh dlxtp_1 run on its extraction, the committed
  sdfxtp_1, dlclkp_1 and sdlclkp_4 samples, each compared through a fresh
  run's library with every class) has every delay, transition and
  pin-capacitance class within 10 % (an accuracy gate: CI fails when one
  misses) and every class written, but for the setup, hold and pulse-width
  classes that miss (each out of the file and in UNMET.md with the median
  measured here; the error at each point relative to the kit's value there,
  a pulse width's points on the one-full-ramp floor in both files set
  aside); the checker's cases c-1 and c-4 give 12.0 % and +50.0 % through
  the same comparison (`tests/test_vskit_points.py`); the plain run at the kit's
  points has each class within 25 % in its file and each that misses out of
  it and in UNMET.md with the median measured here (to half a point);
  leakage is in no file and in UNMET.md for both netlists. `bulty char`'s
  own kit check agrees with the test's. Histograms in
  `build/test/hist/<cell>/{plain,extracted}/*.png`. Classes: delay and
  transition of each delay arc, setup, hold, min_pulse_width, pin
  capacitance (rise and fall of every input pin), and leakage (one point
  per `when` state). The extraction's clock-to-Q error is less than half the
  plain netlist's (the measured reason of the plain rows), and its leakage
  within 4 points of the plain one in every state.
- Playback of dlxtp_1 at the centre of every grid cell of every table the
  written file holds, on its extraction (`tests/test_playback.py`, on the
  fresh run's file: 36 (slew, load) points per 7 x 7 delay table, eight of
  them; on the 8-point pulse-width axis two points inside each interval,
  14 in all; 302 points; no setup or hold point, as the file leaves them
  out, UNMET.md), simulated directly and never a run of the grid rule:
  delay and slew within 5 % or 2 ps at each point, min_pulse_width within
  5 ps. On the committed sample, whose grids and values the fresh run
  repeats within 0.1 ps: 302 points, all within tolerance, delay and slew
  within 33 % of their tolerance, pulse widths within 1.45 ps
  (`samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.playback.txt`,
  2026-12-18). The file of 2026-12-17, before its setup and hold were left
  out, held 231 setup and hold centres more, each within 2.25 ps (`make
  test`, 2026-12-17). Each direct bisection starts
  around the written table's own value there (it only narrows the bracket:
  the result is still a simulated pass 1 ps above a simulated fail).
- dlxtp_1's min_pulse_width: the kit's points kept, the rule met with points
  at the kink, every value the wider of the two captures and never below one
  full ramp (exactly slew / 0.6 at 0.5 and 1.5 ns). Leakage: 6 `when`
  states and their mean in 1nW, VPB carrying most of it, every state settled
  within 1 %, and gmin converged (100x smaller: under 1 %; the default: over
  2x), both re-measured by the test. The settling rule on made-up currents
  (`tests/test_leakage.py`): 0.99 % taken, 1.01 % run again twice as long,
  still moving after the last doubling an error naming the state.
- The grid rule: the written constraint axes hold the kit's points and the
  report shows every last-round midpoint within 2 ps; on made-up tables a
  midpoint 2.01 ps off splits its interval and 1.99 ps does not, and a
  made-up pulse-width kink gets points until the axis interpolates within
  2 ps everywhere (`tests/test_grid_rule.py`).
- Every gate of `bulty/gates.py` just inside (passes) and just past (fails)
  its limit, on each side and of each kind: relative and absolute, + and -
  errors, one byte over (`tests/test_gates.py`; among them the project's own
  bounds: min_pulse_width 5 ps, capacitance 10 %, leakage 10 %). The statement's figures,
  held once in `tests/test_statement.py`, against the gates, the context's
  pushout and resolution, the written Liberty's thresholds, derate, units
  and limits (max_transition and max_capacitance: the largest slew and load
  the tables were measured at), the sign-off SDC against the table above,
  and the corner-to-RC pairing.
- Time borrowing, **not met on the library of record**: the written
  dlxtp_1 leaves its setup and hold out (they miss the kit's tables), so
  OpenSTA borrows no time and `bulty signoff` / `bulty borrow` say the lab
  cannot run and fail (`tests/test_signoff.py::test_the_lab_that_cannot_run_is_named_and_is_not_a_pass`).
  The tests of the lab stay in as strict xfails named by dlxtp_1's setup row
  of UNMET.md on the library of record, and run, and pass, on the CI run's
  library with every class (`unchecked.lib` of the fresh dlxtp_1 run, which
  holds the latch's checks): there OpenSTA reports "time borrowed from
  endpoint" on a two-phase dlxtp_1 pipeline, ngspice of the same pipeline on
  the extraction agrees with OpenSTA on all 12 arrivals (two scenarios, both
  edges of each latch's Q, each from its launching edge) within 10 %, the
  whole sign-off passes, and copies with D->Q `cell_rise`/`cell_fall`
  swapped or x2 fail. A copy of the lab whose comparison takes ngspice's
  other edge for each of OpenSTA's arrivals (a deliberate test bug,
  `tests/planted_labs.py`) is caught
  (`tests/test_signoff.py::test_a_lab_comparing_the_other_edge_is_caught`).
  Yosys, OpenROAD and OpenSTA's reading of the netlist, SPEF and SDF run and
  pass on the library of record.
  The same pipelines written directly as SPICE (`tests/witness/borrow_path.sp`,
  `ffpath_path.sp`, described in `tests/witness/PATHS.md`, not rendered
  from bulty's templates) agree with OpenSTA within 10 % on the flop's file
  and fail its swapped and doubled copies; the latch's are strict xfails by
  the same row on the library of record and pass on the run's library with
  every class (`tests/test_paths.py`).
- Checks that cannot run fail: each tool (ngspice, magic, netgen, sta,
  yosys, openroad) taken off `PATH` stops its command with a `bulty:` error
  naming it (exit 2); ngspice output that exits non-zero, holds an error or
  fatal line, a `BULTY` value that does not parse, or is cut short is an
  error naming the deck, never numbers (`tests/test_tools.py`); `--resume`
  reruns such a log (`tests/test_pool.py`); `bulty signoff` has no option
  that skips its lab or widens its bound, and `bulty layout --no-lvs` is not
  a pass.
- Planted faults (`tests/planted.py`, each a deliberate test fault), each
  caught on its own arc by values outside tolerance: the kit's X3 with its
  channel length doubled in the extraction (the PMOS of dlxtp_1's input
  switch, found there by its model, gate, bulk, size and source/drain nets;
  the kit models its NMOS partner, a special_nfet, only for L = 0.15-0.18
  um), re-characterised and caught on D->Q (setup, left out of the library
  of record, is not played back); `time_unit` off by 1000, caught by playback;
  `cell_rise`/`cell_fall` swapped on GATE->Q, caught on GATE->Q only.

- **Witness decks** (`tests/witness/`, described deck by deck in
  `tests/witness/README.md`): one SPICE deck per Liberty entry
  type bulty writes — `comb.sp` (combinational delay and transition),
  `edge.sp` (rising_edge / falling_edge delay and transition), `setup.sp`,
  `hold.sp`, `mpw.sp` (min_pulse_width), `pincap.sp`, `leak.sp` — written as
  a SPICE user writes them (PWL sources with `.param` expressions, `.meas`,
  a `.control` loop with `alterparam` over the points and the bisections),
  sharing no code with `bulty.char` or `bulty.spice`. Their runner reads the
  file under test with the peer parser liberty-parser, takes every stimulus
  from what the *file* claims (the edge its `timing_type` names, the sense
  its `timing_sense` names, the pulse level of its `rise_constraint` /
  `fall_constraint`, the enable level of its `latch` group, its own units
  and thresholds), measures at off-grid points (3 per 2-D table, up to 3
  per pulse-width axis, every pin, every leakage state), interpolates the
  file's tables itself, and judges with `bulty.gates`: delay and slew 5 % or
  2 ps, setup, hold and min_pulse_width 5 ps, capacitance and leakage 10 %.
  They simulate the netlist the file was made on (`--netlist`: the
  extraction bulty ran, as a SPICE file) and take the leakage claims from
  bulty's report (`--report`), since no written file holds leakage. In CI
  the latch's file under test is the fresh run's library with every class
  (`unchecked.lib`, kept in its run folder: the library of record leaves
  setup and hold out, and the witness checks bulty's measurement of every
  entry, as it checks leakage from the report); it passes every check. Each sabotaged copy fails on
  the arc it touched, and every table it left alone still passes:

  | sabotage | caught by |
  |---|---|
  | values x2 (every entry type) | each deck, on its own entry |
  | rise and fall swapped (`cell_rise`/`cell_fall` and transitions, `rise_constraint`/`fall_constraint`, rise and fall capacitance, leakage states of the two held values) | comb, edge, setup, hold, pincap, leak; mpw (a `fall_constraint` claims a low pulse: the witness gives the ramp limit) |
  | `cell_rise` given `rise_transition`'s values | comb, edge |
  | setup given hold's values (min for max) | setup |
  | a `timing_type` naming the wrong edge (`falling_edge`, `setup_rising`, `hold_rising`) | edge (no Q edge), setup (passes everywhere: below the window), hold (never passes) |
  | a wrong `timing_sense` (`negative_unate` on D->Q) | comb (no Q edge in the claimed direction) |

- sdfxtp_1 (`tests/test_char_ff.py`, and its rows of the files above): the
  description (ports in the kit netlist's order, next_state the scan mux,
  a function reader that names what it cannot read); the written cell's
  Liberty names (ff, test_cell with signal_type, nextstate_type, the timing
  groups, one-axis high and low min_pulse_width, area, under 50 KB); no kit
  table copied; every constraint table's axes hold the kit's points and met
  the 2 ps rule; SCE's tables the worse of its two cases (at the kit points
  of the fresh run, whose report keeps both); pulse widths the wider
  capture and never below one
  ramp; 32 leakage states, VPB carrying most, each settled; the fixed-sample
  run within 0.1 ps of the sample. A sensitisation that leaves Q undecided
  is a `bulty:` error naming the arc before ngspice runs. Against the kit:
  the table in "Which netlist each file comes from". Playback, on the
  extraction: CI plays the sdfxtp_1 sample back at 454 points
  (`tests/test_playback.py`: every centre of the delay tables, the centres
  of 7 intervals per axis of each constraint table the sample holds, two
  points in every pulse-width interval). The full playback of every table
  the sample holds, at every centre: 719 points, delay and slew within 32 %
  of their tolerance, setup and hold within 4.5 ps, pulse widths within
  2.25 ps, all within tolerance
  (`samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.playback.txt`,
  2026-12-18). The
  witness decks `ff_edge.sp`, `ff_setup.sp`, `ff_hold.sp`, `ff_mpw.sp`,
  `ff_pincap.sp`, `ff_leak.sp` (`tests/test_witness_ff.py`; described in
  `tests/witness/README.md`) pass on every entry the sample holds and catch
  every sabotaged copy on its own arc (SCD's setup taking the sabotages
  planted on D's, whose tests are strict xfails by D's rows). The flip-flop
  lab (`tests/test_signoff_ff.py`): OpenSTA reads the file and its merge
  with dlxtp_1 without warning, times CLK->Q and the scan run's setup and
  hold at ff2/SCD exactly as the tables interpolate, names the checks at
  ff2/D the file leaves out as FAILs (`-unconstrained` reports still show
  the path), and its arrival at ff2 agrees with ngspice on the extraction
  within 10 % in each of its three runs (se = 0, se = 1, se = 0 with 0.05
  pF on n1); copies with CLK->Q rise and fall swapped or x2 fail. On the
  fresh run's library with every class (`unchecked.lib`) it times the
  setup and hold at ff2/D exactly as that file's tables interpolate, and
  passes; a copy of the lab reading each check from the other edge's table
  (a deliberate test bug, `tests/planted_labs.py`) is caught. The
  clock-gating lab likewise times GATE's setup and hold on each gate's fresh
  run's library with every class exactly as written, passes, and its
  clock-gated netlist reads back with the gate a clock-gating check
  end-point (`tests/test_signoff_icg.py`, "GATE's checks on a file that
  holds them").

Figures not yet met, and every item of the statement not built yet, are
listed in `UNMET.md` (CI prints it at its end); `tests/test_unmet.py` holds it
to the list of the statement's items in `tests/requirements.py`, so a row
leaves only when its item is built and its tests pass.

## Packages

The statement of work names lark, liberty-parser, numpy, scipy, jinja2,
matplotlib and pytest. All but scipy are imported by the project and are
its dependencies (`pyproject.toml`, installed by `make setup`, with
pytest-xdist, the plugin behind `pytest -n` for the parallel test run).
scipy is not: the statement names it, but
no module of bulty or of its tests needs it yet. The work it would do is
done with numpy and the project's own code: every constraint and pulse
width is bisected inside ngspice by the project's own search
(`templates/search.sp.j2`, `bulty/char/search.py`), a table is read by the
project's own bilinear interpolation (`bulty/char/compare.py`; the witness
runner has its own, `tests/witness/witness.py`), the grid rule's
midpoints are the project's own arithmetic (`bulty/char/grid.py`), and
medians and array arithmetic are numpy's. So scipy is not a dependency
and is not installed; a module that comes to need it adds it to
`pyproject.toml` (`tests/test_readme_figures.py` holds every dependency
to an import of bulty or its tests).
