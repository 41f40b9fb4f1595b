# Witness decks

bulty writes Liberty files for `sky130_fd_sc_hd__dlxtp_1` (a positive latch: Q follows
D while GATE is high and holds when GATE falls) and `sky130_fd_sc_hd__sdfxtp_1` (a scan
flip-flop: Q takes `(D&!SCE) | (SCD&SCE)` at CLK's rising edge; its decks are the `ff_*`
ones, described in [Flip-flops](#flip-flops-the-ff_-decks) below), and for the integrated
clock gates `sky130_fd_sc_hd__dlclkp_1` and `sky130_fd_sc_hd__sdlclkp_4` (an enable latch open
while CLK is low, GCLK = CLK AND latch; the `icg_*` decks, in
[Clock gates](#clock-gates-the-icg_-decks) below). bulty's own playback re-runs bulty's own
procedures, so a *definitional* error (a swapped edge, a wrong criterion, rise for fall)
would pass it. The decks here are the independent witness: SPICE written directly, as a SPICE
user would write it (PWL sources, `.param` brace expressions, `.meas`, a `.control` loop
with `alterparam` for the points and the bisections). They share no code with
`bulty.char` or `bulty.spice`; the runner reads the file under test with the peer parser
`liberty-parser`, interpolates its tables itself and uses only `bulty.gates` (the
tolerances) from bulty.

| deck | Liberty entry | what it measures |
|---|---|---|
| `comb.sp` | `timing_type : combinational` (D->Q) | the latch held transparent (enable at its active level); D makes the edge the claimed `timing_sense` says makes Q rise (positive_unate: D rises), then goes back. `cell_rise`/`cell_fall`: D's input threshold to Q's output threshold; `rise_transition`/`fall_transition`: Q's slew_lower->slew_upper time x derate |
| `edge.sp` | `rising_edge` / `falling_edge` (GATE->Q) | gate at its level *after* the claimed edge with D old (Q = old), back to the level *before* it, D set to the new value well clear of gate's edges, then the claimed edge: delay from gate's input threshold to Q's output threshold; Q rising: `cell_rise`, falling: `cell_fall`, and their transitions |
| `setup.sp` | `setup_rising` / `setup_falling` (D vs GATE) | gate makes the claimed edge with D old (Q = old), returns; D changes x *before* the claimed edge (threshold to threshold). Pass: Q ends on the new value and the D->Q delay is at most (1 + pushout) x its value with D 3 ns early. Value: the smallest passing x, bisected to 1 ps in [-2.048, 2.048] ns. `rise_constraint`: D rises, `fall_constraint`: D falls |
| `hold.sp` | `hold_rising` / `hold_falling` | the same precondition; D changes x *after* the claimed edge. Pass: Q never strays from its held rail by more than 10 % of VDD over the whole run. Value: the smallest passing x |
| `mpw.sp` | `min_pulse_width` (GATE) | gate starts at the pulse level with D old (Q = old), goes to the base level, D changes well before the pulse; one full-swing pulse, both ramps of the table's slew, width w between its input-threshold (50 %) crossings. Pass: Q read 3 ns after the pulse is within 10 % of VDD of the new value. Value: the smallest passing w to 1 ps, the worse of D new = 1 and D new = 0; if the narrowest full-swing pulse (one full ramp, slew/0.6) passes, that ramp limit. `rise_constraint`: a HIGH pulse, `fall_constraint`: a LOW one |
| `pincap.sp` | `rise_capacitance`, `fall_capacitance`, `capacitance` of D and GATE | each input ramps up, then down (0.1 ns slew), the other input low, Q at the smallest delay-table load: the charge its source delivers while it ramps (from its start to its end: what loads the driver while it switches the pin; 2 ns between ramps), / VDD. `capacitance`: the mean of the two |
| `leak.sp` | `leakage_power () { when : ...; value : ...; }`, `cell_leakage_power` | each `when` state set by a transient (gate at its transparent level with D giving the wanted Q, gate to its state level, then D), then 1 ms still: the power drawn from VPWR, VPB, VGND, VNB (pin voltage x current) at the end. `cell_leakage_power`: the mean over the states |

Definitions common to all decks: the cell's netlist, by default the kit's plain one
(`.subckt` in `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`), or
the `.subckt` of the cell in a SPICE file given with `--netlist` (the netlist the file was
made on: Magic's extraction with parasitic C for the library of record; see
[The cell's netlist](#the-cells-netlist---netlist)), ports mapped by name; the models
`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <section>`
with the section from `default_operating_conditions` (`tt_025C_1v80` -> `tt`), VPWR = VPB =
the operating_conditions voltage, VGND = VNB = 0, `.temp` from the operating_conditions.
Inputs are ideal linear ramps: a Liberty transition s is the slew_lower->slew_upper time x
`slew_derate_from_library`, so a full ramp lasts s / derate / (upper - lower). Constraint
and pulse-width runs load Q with the smallest load of the cell's delay tables.
`.options trtol=1 reltol=1e-5`, a 20 ps maximum step, one thread per ngspice.

## Running a deck alone

Each deck `.include`s `kit.inc` (the models, the cell's netlist and a wrapper `dut` with the
decks' node names d, gate, q, vpwr, vpb, vgnd, vnb; the flop's decks `ff_kit.inc`, the
clock gate's `icg_kit.inc`) and its
params file (`<deck>.params`: the file's header, its claims as levels, the points as
`.control` lists). The checked-in params files are examples, each written by the runner
from a sample that held the deck's entry: `comb`, `edge`, `mpw`, `pincap`, `ff_edge`,
`ff_mpw`, `ff_pincap`, `icg_comb` and `icg_pincap` are what it writes from the committed
samples today; `setup`, `hold`, `ff_setup` and `ff_hold` (D's checks), `icg_setup`,
`icg_hold` and `icg_mpw` come from the samples before those classes were left out of the
library of record (it plans no such deck from them now: `ff_setup` and `ff_hold` it writes
for SCD), and `leak`, `ff_leak`, `icg_leak` from the samples' reports' leakage. `kit.inc`,
`ff_kit.inc` and `icg_kit.inc` name the kit where it is on your machine, so they are not
committed: the runner writes them (from `$PDK_ROOT`, the kit's plain subckt, or the
`--netlist` given), beside a copy of every deck it plans and its example params, into a
folder of your choice: from the committed latch and flop samples, or from `LIB` with its
`--netlist` and `--report` when given (`icg_kit.inc` only from a clock gate's file given as
`LIB`). Each deck's first lines give the commands to run it alone, from the project's root;
for `comb.sp`:

```
.venv/bin/python tests/witness/witness.py --example-include build/witness-decks
cp tests/witness/comb.sp tests/witness/comb.params build/witness-decks/
cd build/witness-decks && ngspice -b comb.sp | grep WITNESS
```

(the copy brings the checked-in example params, also for a deck the runner plans no longer;
`tests/test_witness_alone.py` follows `comb.sp`'s lines as written in a copy of the
project, and checks that every deck's lines leave every file it `.include`s in the folder.)

Each deck prints one `WITNESS key=value ...` line per point (times in s, capacitances in F,
power in W). `none` means the cell did not produce the measurement (no Q edge in the claimed
direction; for setup/hold `above`: even the latest offset of the window fails, `below`:
even the earliest passes). `Error: measure ... out of interval` lines are the bisection's
failing trials and the missing Q edges: expected. Loading the models takes ~4 s; a point of
`comb`/`edge` ~0.1 s, a setup/hold/pulse bisection (15 transients) ~2-3 s.

## The runner: `witness.py`

```
.venv/bin/python tests/witness/witness.py samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib --jobs 2 \
    [--netlist CELL.spice] [--report CELL.report.json]
```

reads the file with liberty-parser and derives every stimulus from what the FILE claims:
the edge its `timing_type` names, the sense its `timing_sense` names, the pulse level its
`rise_constraint`/`fall_constraint` names, the enable level of its `latch` group, its own
units, thresholds and derate. For each table it picks off-grid points: the geometric
midpoints of the interior intervals of each axis (of every interval for an axis of three
points or fewer); for two axes three points (first, middle), (middle, first), (last, last),
for one axis up to three. It writes `kit.inc` (with `--netlist`, the netlist's copy
`cell.spice` beside it) and the params file per task into a run folder
`<folder>/runs/<hash>` (default `build/test/witness`), runs ngspice there (at most `--jobs`
at once, default this process's CPUs), interpolates the file's table at each point
(bilinear, linear beyond the ends, as OpenSTA does) and prints one check per point:
entry, table, point, witness value, file value, tolerance, ok. A value the cell does not
produce is +-inf: outside every tolerance. Runs are cached by their text (deck + params +
kit.inc + the given netlist's text, no file name): a copy of the file whose claims stimulate
the same way reuses the runs. Where a value is the worse of several (the flop's cases, a
pulse's two captures) the line gives each. It exits 1 on any failing check, and when
nothing was checked. Tolerances are `bulty.gates`': delay and slew 5 % or 2 ps, setup and
hold 5 ps,
min_pulse_width 5 ps, capacitance and leakage 10 %.

### The cell's netlist: `--netlist`

`--netlist FILE` (`run(..., netlist=FILE)`) runs every deck on the `.subckt` of the cell
(the name the Liberty's cell group gives, matched as SPICE matches names: in any case) in a
SPICE file instead of the kit's: e.g. the extraction of the layout the Liberty was made on, a
file of `X` devices and `C` capacitors inside `.subckt`/`.ends`. Its ports must be the kit's
subckt's (the same names; the wrapper maps them by name, so their order does not matter);
the file must hold subckts only (no `.include`, `.lib` or `.end`: the runner copies it into
each run folder as `cell.spice`, after the models, and includes that). The models are still
the kit's. Without `--netlist`, the kit's plain subckt, as before.

### Leakage: from the file, else from a report

The leakage claims are the file's `leakage_power` groups and `cell_leakage_power`. A file
without them (the written libraries leave leakage out: sky130A's models and the kit's values
disagree by up to 4x) is checked against the bulty report given with `--report FILE`
(`run(..., report=FILE)`): its `"leakage"` key, `{"leakage": {when: value}, "cell_leakage_power":
value}` in the library's `leakage_power_unit` (`bulty char --report` or `--short-report`
writes it). The report must be of the file's cell and corner (`"cell"`, `"corner"`), and hold
both keys; otherwise the run stops with an error. The checks are the same (per state, and the
mean over the states); their line says `report` where it says `file` for the file's. A file
that claims leakage itself is checked on its own claims (a report given too is then not read
for it, and stderr says so); with neither, stderr says leakage is not claimed, and it is not
checked. The tests give the report always, so leakage is always checked.

## Leakage: converged

ngspice's default gmin (1e-12 S) is of the order of the cell's leakage conductances. Runs of
`leak.sp` on this machine (pW, the six states of the sample, in the sample's order
`!D&!GATE&!Q`, `!D&!GATE&Q`, `!D&GATE&!Q`, `D&!GATE&!Q`, `D&!GATE&Q`, `D&GATE&Q`):

| gmin, still time | !D!G!Q | !D!GQ | !DG!Q | D!G!Q | D!GQ | DGQ |
|---|---|---|---|---|---|---|
| 1e-12 (default), 1 ms | 37.24 | 33.58 | 37.23 | no end | 36.08 | 36.07 |
| 1e-15, 1 ms | 9.977 | 5.918 | 9.942 | 12.508 | 8.372 | 8.383 |
| **1e-18, 1 ms (the deck)** | **9.950** | **5.890** | **9.915** | **12.482** | **8.344** | **8.355** |
| 1e-21, 1 ms | 9.951 | 5.890 | 9.915 | 12.482 | 8.344 | 8.355 |
| 1e-18, 0.1 ms | 9.969 | 5.948 | 9.915 | 12.500 | 8.402 | 8.355 |
| 1e-18, 0.3 ms | 9.951 | 5.898 | 9.915 | 12.482 | 8.352 | 8.355 |
| 1e-18, 3 ms | 9.951 | 5.890 | 9.915 | 12.482 | 8.344 | 8.355 |

So gmin 1e-18 (1e-21 changes nothing beyond 0.005 %) and 1 ms (3 ms changes nothing beyond
0.003 %; the deck also prints the value at 0.5 ms, within 0.03 %). The small current and
charge tolerances (`abstol=1e-16 chgtol=1e-20`) let Newton resolve pA currents, and gear
integration keeps the long steps of the still part free of trapezoidal ringing (in a trial
with the trapezoidal rule the supply currents rang to hundreds of nW, of either sign).
90-97 % of the power comes from VPB, VPWR gives the rest.

## What it catches: `tests/test_witness.py`

The test runs the witness on a fresh `bulty char`'s library with every class (fixture
`char_unchecked`: the `unchecked.lib` the run keeps before its kit check leaves setup and hold
out of the library of record, `char_lib`) with `--netlist` the subckt it was made on (fixture `char_netlist`) and `--report` its report (fixture
`char_report`, so leakage is checked whether or not the file holds it). `$BULTY_WITNESS_LIB`
points it at another file, e.g. the sample, with `$BULTY_WITNESS_NETLIST` (unset: the kit's
plain subckt) and `$BULTY_WITNESS_REPORT` (required); `$BULTY_WITNESS_JOBS` caps the
processes. It requires every check to pass, then edits copies of the file (and of its
report: the leakage sabotages edit the report's copy too, the copy the witness reads when
the file claims no leakage) with `bulty.liberty` and requires each copy to FAIL on the arc
and table it sabotaged while every untouched table still passes:

| sabotage | caught by | how |
|---|---|---|
| (a) values x2: D->Q, GATE->Q, setup, hold, min_pulse_width, pin caps, leakage | every deck | the value moves away from the witness's (fails wherever it moves by more than the tolerance) |
| (b) rise and fall swapped (`cell_rise`<->`cell_fall`, `rise_transition`<->`fall_transition`, `rise_constraint`<->`fall_constraint`, the held-value states of leakage, rise/fall capacitance) | every deck | where the witness's rise and fall differ by more than the tolerance plus the good file's own error on the other table (it checks that first: such a point exists). Pin capacitance too: over the input ramp alone D's and GATE's rise and fall differ by 12-14 %. min_pulse_width: the file has only a HIGH pulse table; the swap makes it claim a LOW pulse, which `mpw.sp` pulses (the latch is transparent between LOW pulses: the ramp limit), caught at small slews |
| (c) `cell_rise` given `rise_transition`'s values | `comb.sp`, `edge.sp` | delay and slew differ everywhere |
| (d) setup given hold's values | `setup.sp` | |
| (e) `rising_edge` -> `falling_edge` | `edge.sp` | the latch is already transparent before the falling edge: no Q edge after it (inf) |
| (e) `setup_falling` -> `setup_rising` | `setup.sp` | the latch opens at a rising edge: every offset in the window passes (-inf) |
| (e) `hold_falling` -> `hold_rising` | `hold.sp` | after a rising edge the latch is open: Q always follows D (inf) |
| (f) `positive_unate` -> `negative_unate` | `comb.sp` | D falling does not make Q rise (inf) |
| (h) one table of one arc (GATE->D setup `rise_constraint`) moved just past its tolerance: by the tolerance less the good file's own error at the checked points (the smallest, on the side the move goes), plus 2 % of the tolerance; and just inside it: by the tolerance less the largest own error, less 2 % | `setup.sp` | past: every check of that table fails and every other check of the file passes; inside: every check passes. The move is the same at every grid point, so at every looked-up point; the copies reuse the good file's runs (asserted: no ngspice) |

The same file also checks the runner's inputs without ngspice (what it plans from them):
`--netlist` puts the given file's copy in every run in place of the kit's netlist, maps its
ports by name and keys the runs by its text (a changed netlist never reuses a run); a netlist
with a port missing or extra, of another cell, or not self-contained (`.include`, `.end`) is
an error. A file without leakage takes the report's states and `cell_leakage_power` as its
claims (the report's x2 fails); a report of another cell or corner, or without the leakage
keys, is an error; with neither, stderr says leakage is not claimed; a file's own leakage
comes first.

## Flip-flops: the `ff_*` decks

A cell whose file has an `ff` group (`sky130_fd_sc_hd__sdfxtp_1`: `ff ("IQ","IQ_N") {
clocked_on : "CLK"; next_state : "(D&!SCE) | (SCD&SCE)"; }`, Q's function `IQ`) is witnessed
by the `ff_*` decks; the latch decks above stay as they are. The runner takes from the
file: the capturing edge from `clocked_on` (a leading `!`: the falling edge), the data pins
and every data level from `next_state`, Q's polarity from Q's `function` (`IQ` or `IQ_N`),
and, as for the latch, the edge each `timing_type` names, the pulse level of each
`rise_constraint` / `fall_constraint`, the units, thresholds and derate, and
`violation_delay_degrade_pct`. The decks `.include ff_kit.inc`: the wrapper `dut` with the
nodes `clk d scd sce q vpwr vpb vgnd vnb` (the clock pin on `clk`, each other pin of
`next_state` on the node of its lower-case name; a node no pin takes is left unconnected,
so a plain D flop would run the same decks).

**Data levels from `next_state`.** A pin P *decides* the next state under the other data
pins' levels where next_state changes with P. Every such assignment is a case, except that
a don't-care pin (one whose level does not change what P does there) is held low. For
`(D&!SCE) | (SCD&SCE)`: D: SCE = 0, SCD = 0; SCD: SCE = 1, D = 0; SCE: two cases, D = 0,
SCD = 1 and D = 1, SCD = 0 (their worse, larger value is the witness). The edge, pulse and
leakage decks set Q through the first pin of next_state in its first case (D moving,
SCE = 0, SCD = 0). Q after a capture = next state (inverted for `IQ_N`).

| deck | Liberty entry | what it measures |
|---|---|---|
| `ff_edge.sp` | `rising_edge` / `falling_edge` (CLK->Q) | the clock starts at its level *before* the claimed edge with the data at the Q-low levels; a claimed edge (Q low: the settled start), back; the data to the Q-high levels (0.1 ns ramp) 2 ns before the next claimed edge (Q rises), back; the data to the Q-low levels 2 ns before the third (Q falls). Every data change comes after the clock's back edge. `cell_rise`/`cell_fall`: clk's input threshold on the claimed edge to Q's output threshold (Q's first crossing before the clock's next edge); `rise_transition`/`fall_transition`: Q's slew_lower->slew_upper time x derate |
| `ff_setup.sp` | `setup_rising` / `setup_falling` (D, SCD, SCE against CLK) | the data old (P at its old level, the others at P's deciding levels); a claimed edge captures (Q = old), back; P changes x *before* the measured claimed edge (P's input threshold to clk's). Pass: Q ends on the new value and the CLK->Q delay (clk's threshold on the measured edge to Q's *last* output-threshold crossing) is at most (1 + pushout) x its value with P 3 ns early; pushout = `violation_delay_degrade_pct` / 100 (0.10 when absent). Value: the smallest passing x, bisected to 1 ps in [-2.048, 2.048] ns; SCE: the worse of its two cases. `rise_constraint`: P rises; `fall_constraint`: P falls |
| `ff_hold.sp` | `hold_rising` / `hold_falling` | the data start with P at its *new* level: a claimed edge captures Q = the next state with P new (the opposite of the held value), back; P moves to its old level (0.1 ns ramp, at least 3 ns before the measured edge); P changes back to new x *after* the measured claimed edge (P's threshold crossing minus clk's). Pass: Q ends on the held value (the next state with P old) and the CLK->Q delay (to Q's last output-threshold crossing) is at most (1 + pushout) x its value with P 3 ns late. Value: the smallest passing x (may be negative), 1 ps, in [-2.048, 2.048] ns; SCE: the worse of its two cases. `rise_constraint`: P rises after the edge |
| `ff_mpw.sp` | `min_pulse_width` (CLK, `related_output_pin` Q) | the clock starts at the base level and makes one wide pulse (2 ns at the top) with the data old: whichever of its edges captures, Q = old; the data change to the new levels 1 ns after it and 2 ns before the measured pulse: one full-swing pulse, both ramps of the table's slew, width w between its 50 % crossings. For a rising-edge flop a HIGH pulse (`rise_constraint`) captures at its start; a LOW pulse (`fall_constraint`) at its end (the data moved while the clock was high). Pass: Q read 3 ns after the pulse is within 10 % of VDD of the new value. Value: the smallest passing w to 1 ps, the worse of Q new = 1 and Q new = 0; if the narrowest full-swing pulse (one full ramp, slew/0.6) passes, that ramp limit |
| `ff_pincap.sp` | `rise_capacitance`, `fall_capacitance`, `capacitance` of CLK, D, SCD, SCE | one clock pulse with every data input low (a known Q), then each input in turn ramps up, then down (0.1 ns slew), the other inputs low, Q at the smallest delay-table load: the charge its source delivers while it ramps (from its start to its end: what loads the driver while it switches the pin; 2 ns between ramps), / VDD. `capacitance`: the mean of the two |
| `ff_leak.sp` | `leakage_power () { when : ...; value : ...; }` over CLK, D, SCD, SCE, Q (32 states), `cell_leakage_power` | each state set by a transient: the data at the levels giving the wanted Q, the capturing edge (`clocked_on`), the clock to its level in the state, then the data to theirs (no capturing edge comes after the data move: Q keeps the captured value); then 1 ms still: the power drawn from VPWR, VPB, VGND, VNB (pin voltage x current) at the end. `cell_leakage_power`: the mean over the states. 8 states per ngspice run (the runs go side by side) |

Common definitions as above (the kit's plain netlist or the one given with `--netlist`, the
leakage claims from the file or its report, the models' section from
`default_operating_conditions`, linear ramps, `trtol=1 reltol=1e-5`, 20 ps maximum step, one
thread, constraint and pulse runs loaded with the smallest delay-table load). The
constraint decks print one `WITNESS item=k ...` line per point and case (`ff_setup.params`
lists them); the runner takes the larger of a point's cases (and keeps each in the check:
`Check.cases`).

To run it alone: the commands in the deck's first lines (`witness.py --example-include DIR` as
above, which writes `ff_kit.inc` from the committed sample
`samples/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.lib`, then the deck and its checked-in
params copied beside it, then `cd DIR && ngspice -b ff_setup.sp | grep WITNESS`).
`ff_setup.params` and `ff_hold.params` are examples of D's checks, made from the sample
before they were left out of it.

### Flip-flop leakage: converged

`ff_leak.sp` keeps `leak.sp`'s gmin (1e-18 S), abstol (1e-16 A), gear integration and 1 ms,
with one change: chgtol 1e-16 C instead of 1e-20. chgtol is the charge floor of the
truncation-error control; at 1e-20 the flop's capture edge drives the time step down until
Newton stalls on rounding in the input sources' branch currents ("timestep too small", in a
few of the 32 states, by chance: other first steps or tolerances ran them). Where both run,
1e-16 and 1e-20 agree within 0.004 % over all 32 states (and 1e-16 runs them 4x faster). On
this machine, with the deck as it is: gmin 1e-21 changes nothing beyond 0.002 % and 3 ms
nothing beyond 0.06 % (8 of the states, both edges of the clock, both values of Q), and the
value at 0.5 ms is within 0.21 % of the value at 1 ms (all 32). A
state whose run still stops is tried again with another first step (10, 1, 0.5 ps; `tries=`
in the output).

### The runner on a flip-flop

`run(path, folder, jobs, netlist=..., report=...)` (and `witness.py FILE.lib`) takes the `ff`
path when the cell has
an `ff` group: `plan_ff` writes `ff_kit.inc` and one params file per task (the edge arc;
each setup/hold table, its points times its cases; each pulse table; the pin caps; the
leakage states in runs of 8). Points off the grid as for the latch (3 per 2-D table, up to 3
per 1-D). A timing group the ff decks do not know (another `timing_type`, a constraint on a
pin that is not in `next_state`, a `clear`/`preset`) is an error, not skipped. The whole
sdfxtp_1 witness of the committed sample on its extraction, with its report (81 checks: 12
delay/slew, 18 setup/hold of the six setup and hold tables it holds, 6 pulse width, 12 pin
caps, 33 leakage), took 166 s with `--jobs 3` on this machine (2026-12-18; setup and hold
bisections, one per point and case, of about 15 transients each, most of the time). Before
the sample left D's setup and hold and SCE's hold out it held twelve such tables: 99 checks,
36 of them setup/hold, about 3.5 minutes with `--jobs 2` (2026-12-17).

## What it catches: `tests/test_witness_ff.py`

The flop's test runs the witness on the session fixture `ff_lib` (conftest: the committed
sdfxtp_1 sample) with `--netlist` the subckt it was made on (`ff_netlist`) and `--report` its
report (`ff_report`); `$BULTY_WITNESS_FF_LIB` points it at another file, with
`$BULTY_WITNESS_FF_NETLIST` (unset: the kit's plain subckt) and `$BULTY_WITNESS_FF_REPORT`
(required); `$BULTY_WITNESS_JOBS` caps the processes. It requires every check to pass (per
entry: CLK->Q `rising_edge`; CLK->D,
CLK->SCD, CLK->SCE `setup_rising` and `hold_rising`; CLK->CLK `min_pulse_width`; the four pin
caps; the 32 leakage states and `cell_leakage_power`), then requires each sabotaged copy to
FAIL on the arc and table it touched while every untouched table still passes. The sabotage
edits and judges are shared with the latch's test (`sabotage.py`, test-side: it edits copies
with `bulty.liberty` and is no part of the witness). Runs are cached by their text under
`build/test/witness_ff/runs`: the copies whose points are the good file's cost no ngspice.
As for the latch, the leakage sabotages edit the report's copy too.

| sabotage | caught by | how |
|---|---|---|
| (a) values x2: CLK->Q, setup and hold of D, SCD, SCE (one copy each), min_pulse_width (both levels), pin caps, leakage | every deck | the value moves away from the witness's (fails wherever it moves by more than the tolerance plus the good file's own error there, at one point at least) |
| (b) rise and fall swapped: CLK->Q (`cell_rise`<->`cell_fall`, transitions), setup and hold of each pin (`rise_constraint`<->`fall_constraint`), min_pulse_width (HIGH<->LOW pulse), leakage (each state with Q trades values with the same inputs' state with !Q: 16 pairs) | `ff_edge`, `ff_setup`, `ff_hold`, `ff_mpw`, `ff_leak` | where the witness's two values differ by more than the tolerance plus the good file's own error on the other table (checked first: such a point exists); min_pulse_width: at small slews (HIGH and LOW differ), at large slews both are the ramp limit. Pin capacitance is exempt: the witness's rise and fall of each pin lie within the 10 % tolerance plus the good file's own error on the other value, so a swap is harmless; the test asserts that |
| (c) `cell_rise` given `rise_transition`'s values | `ff_edge` | delay and slew differ everywhere |
| (d) setup of D given hold's tables (min for max; bulty's hold grids differ from its setup grids, so the copied axes move the checked points: the good file's value there is interpolated from the file) | `ff_setup` | |
| (e) `rising_edge` -> `falling_edge` (CLK->Q) | `ff_edge` | the flop takes nothing at CLK's falling edge: no Q edge after it (inf) |
| (e) `setup_rising` -> `setup_falling`, `hold_rising` -> `hold_falling` (D) | `ff_setup`, `ff_hold` | the falling edge captures nothing: Q never takes the new value (setup) / never leaves the opposite value for the held one (hold): no passing offset (inf) |
| (g) SCE's setup (both tables; a second copy: its hold) claiming the SMALLER of its two cases | `ff_setup`, `ff_hold` | the witness measures both sensitizations at each point and judges by the larger, as bulty writes it. The copy is made from the witness's own per-case values (`Check.cases` of the good run): each table moved, at the points the witness checks, by its smaller case minus its larger one there (the least change of the grid, in the sum of squares, that moves the looked-up values so; the lookup is linear in the values). So the copy claims there what a file written from the smaller case would, the good file's own error aside; bulty's per-case values are not used (the committed short report keeps only their largest spread, `cases_spread_ps`: up to 132 ps on setup, 162 ps on hold). It fails wherever the two cases differ by more than the tolerance plus the good file's own error, at one point at least (asserted: the witness sees such a point); every other table passes; no ngspice |
| (h) one table (CLK->D setup `rise_constraint`) just past its tolerance, and just inside it | `ff_setup` | as the latch's (h): past, that table fails at every checked point and nothing else fails; inside, everything passes; no ngspice |

## Clock gates: the `icg_*` decks

A cell the file marks as an integrated clock gate (`clock_gating_integrated_cell`, or pins
with `clock_gate_clock_pin` / `clock_gate_enable_pin` / `clock_gate_test_pin` /
`clock_gate_out_pin`: `sky130_fd_sc_hd__dlclkp_1`, and `sky130_fd_sc_hd__sdlclkp_4` with its
test pin SCE) is witnessed by the `icg_*` decks; the latch and flop decks stay as they are.
The runner takes from the file: the pins by their `clock_gate_*_pin` attributes; the enable
latch from the `statetable` (`("CLK GATE", "M0") { table : "L L : - : L,L H : - : H,H - : - : N"; }`:
the clock level at which the latch follows the enables, here low, the one at which it holds,
and the value it takes from the enables, here GATE, for sdlclkp_4 `GATE|SCE`); GCLK from the
out pin's `state_function` (`CLK&M0`: of the clock and the latch's node only); and, as for the
latch and the flop, the edge each `timing_type` names, the sense `timing_sense` names, the
pulse level of each `rise_constraint` / `fall_constraint`, the units, thresholds and derate,
and `violation_delay_degrade_pct`. Nothing comes from bulty's description of the cell. The
decks `.include icg_kit.inc`: the wrapper `dut` with the nodes `clk gate sce gclk vpwr vpb
vgnd vnb` (a cell without a test pin leaves `sce` unconnected).

**Enable levels from the statetable.** As for the flop's `next_state`: an enable P decides
what the open latch takes under the other enables' levels where that value changes with P
(GATE: SCE = 0; SCE: GATE = 0); the comb, pulse and leakage decks move the first enable pin
(GATE) at its first sensitization. GCLK after an edge = `state_function` with the clock at
its level after the edge and the latch at the value it holds.

| deck | Liberty entry | what it measures |
|---|---|---|
| `icg_comb.sp` | `combinational` (CLK->GCLK, `timing_sense`) | the enables held all run at levels that make the latch hold the value under which GCLK follows the clock (GATE = 1; a `when` on the timing group, if any, sets them instead); the clock makes the edge the claimed sense says makes GCLK rise (positive_unate: CLK rises), then goes back. `cell_rise`/`cell_fall`: CLK's input threshold to GCLK's output threshold; `rise_transition`/`fall_transition`: GCLK's slew_lower->slew_upper time x derate |
| `icg_setup.sp` | `setup_rising` / `setup_falling` (GATE, SCE against CLK) | a first pulse of the claimed edge and back with the enables old (the latch takes the old value); the clock back 1 ns at least before P may move; P changes x *before* the measured claimed edge (P's input threshold to CLK's). GCLK to end high (the latch new gives GCLK high after the edge: `rise_constraint` of GATE): pass = GCLK ends within 10 % of VDD of high (read with CLK still high, 3 ns after the ramps) and CLK->GCLK (CLK's threshold to GCLK's LAST output-threshold crossing) is at most (1 + pushout) x its value with P 3 ns early. GCLK to stay low (`fall_constraint`): pass = GCLK stays below 10 % of VDD from the start of the measured clock ramp to the read time (the glitch rule: no pulse at all). Value: the smallest passing x, bisected to 1 ps in [-2.048, 2.048] ns. `rise_constraint`: P rises; `fall_constraint`: P falls |
| `icg_hold.sp` | `hold_rising` / `hold_falling` | a first pulse with the enables at their *new* levels (the latch takes the other value), back; P moves to its old level (0.1 ns ramp, the clock back low: the open latch follows it) 1 ns at least before it may move again; P changes back to new x *after* the measured edge. The latch holds the old value: GCLK to stay low (`rise_constraint`: GATE rises after the edge, the latch held 0): the glitch rule as for setup; GCLK to end high (`fall_constraint`: the latch held 1): GCLK ends high and CLK->GCLK (to its last crossing) is at most (1 + pushout) x its value with P 3 ns late. Value: the smallest passing x (may be negative), 1 ps, in [-2.048, 2.048] ns |
| `icg_mpw.sp` | `min_pulse_width` (CLK, `related_output_pin` GCLK) | the clock at the base level, one wide pulse (2 ns at the top) with the enables old; the enables to the new levels 1 ns after it, 2 ns before the measured pulse: one full-swing pulse, both ramps of the table's slew, width w between its 50 % crossings. A pulse at the level where the latch is open (a LOW pulse, `fall_constraint`: the latch must take the new enable during it): pass = GCLK read 3 ns after the pulse (CLK back high) within 10 % of VDD of its new value. A pulse at the other level (a HIGH pulse, `rise_constraint`: the latch took the new enable before it, GCLK must pass the pulse whole): pass = GCLK, from the pulse's start to the read time, reaches the level `state_function` gives at the pulse's top within 10 % of VDD (a new 1: its peak reaches 90 % of VDD), or, where that is its level outside the pulse, never leaves it by 10 % of VDD (a new 0: it stays below 10 %). Value: the smallest passing w to 1 ps, the worse of a new 1 and a new 0; if the narrowest full-swing pulse (one full ramp, slew/0.6) passes, that ramp limit |
| `icg_pincap.sp` | `rise_capacitance`, `fall_capacitance`, `capacitance` of CLK, GATE (SCE) | every input low (the latch, open while CLK is low, in a known state); each input in turn ramps up, then down (0.1 ns slew), the other inputs low, GCLK at the smallest delay-table load: the charge its source delivers while it ramps (from its start to its end), / VDD. `capacitance`: the mean of the two |
| `icg_leak.sp` | `leakage_power () { when : ...; }` over CLK, GATE (SCE), GCLK; `cell_leakage_power` | each state set by a transient: the clock at the level that opens the latch, the enables at levels that make it take the state's value (the value GCLK shows with CLK high; with CLK low, what the state's enables give), the clock to its level in the state, then the enables to theirs; then 1 ms still: the power drawn from VPWR, VPB, VGND, VNB at the end, as `ff_leak.sp` (gmin 1e-18, abstol 1e-16, chgtol 1e-16, gear; retried with other first steps). 8 states per ngspice run. `cell_leakage_power`: the mean over the states |

Common definitions as above (the kit's plain netlist or the one given with `--netlist`, the
models' section from `default_operating_conditions`, linear ramps, `trtol=1 reltol=1e-5`,
20 ps maximum step, one thread, constraint and pulse runs loaded with the smallest
delay-table load). The leakage claims come from the file or its report as for the latch.
**Pin capacitance too, for a clock gate:** a file whose pins claim none (bulty leaves pin
capacitance out of the file made on the plain netlist: it misses the kit's by more than
25 %) is checked against the report's `"pin_capacitance"` (`{pin: {"rise_capacitance": ...,
"fall_capacitance": ..., "capacitance": ...}}` in the library's capacitive_load unit; the
report of the file's cell and corner), its lines saying `report`; a file that claims them is
checked on its own.

To run it alone: the commands in the deck's first lines: `witness.py --example-include DIR
samples/sky130_fd_sc_hd__sdlclkp_4__tt_025C_1v80.lib` (which writes `icg_kit.inc`), then the
deck and its checked-in params copied beside it (`cp tests/witness/icg_setup.sp
tests/witness/icg_setup.params DIR/`), then `cd DIR && ngspice -b icg_setup.sp | grep
WITNESS`. The checked-in `icg_*.params` examples are made from that sample when it held every
arc; the library of record now leaves every enable check and CLK's pulse widths out, as they
miss the kit's tables, so the runner plans no icg_setup, icg_hold or icg_mpw deck from it,
and the copy brings the example.

### The runner on a clock gate

`run(path, ...)` takes the clock-gate path (`plan_icg`) when the cell is marked as one;
`plan_icg` writes `icg_kit.inc` and one params file per task (the CLK->GCLK arc; each setup and
hold table, its points times its cases; each pulse table; the pin caps; the leakage states in
runs of 8). Points off the grid as for the latch. A timing group the icg decks do not know
(another `timing_type`, a constraint on a pin that is no enable, a statetable that is not a
latch open at one clock level and holding at the other, a GCLK function of more than the clock
and the latch) is an error, not skipped. On this machine with `--jobs 2` (two cores, shared):
dlclkp_1 on the plain subckt with the grid rule's tables (43 checks: 12 delay/slew, 12
setup/hold, 6 pulse width, 6 pin caps from the report, 7 leakage) in 40-95 s (80 s with
`--jobs 3`, the run's library with every class, 2026-12-18). On the committed samples, which
hold CLK->GCLK alone of the timing arcs, with their reports, on their extractions (`--jobs
3`, 2026-12-18): dlclkp_1 25 checks (12 delay/slew, 6 pin caps, 7 leakage) in 13 s,
sdlclkp_4 34 checks (12 delay/slew, 9 pin caps, 13 leakage) in 27 s. Before the samples
left their enable checks and pulse widths out (2026-12-17): dlclkp_1's 37 checks in 40-45 s,
sdlclkp_4's 64 (GATE's and SCE's setup and hold, 24 bisections) in 2-3.5 minutes.

Witness minus file on this machine, the largest over the checked points (and its share of
the tolerance). Measured again on 2026-12-18 (`witness.py ... --jobs 3`: the first column on
a fresh `bulty char --plain --criteria pushout` run's library with every class and its
report, the samples with their reports on their extractions), every figure the same; the
samples' setup, hold and pulse-width figures (marked 2026-12-17) are of the samples of that
day, which still held those tables:

| entry | dlclkp_1, plain subckt, grid rule (the test's file) | dlclkp_1 sample, extraction | sdlclkp_4 sample, extraction |
|---|---|---|---|
| CLK->GCLK cell_rise / cell_fall | 2.1 ps (35 %) / 2.8 ps (37 %) | 2.0 ps (26 %) / 5.9 ps (29 %) | 4.8 ps (24 %) / 6.9 ps (32 %) |
| CLK->GCLK rise / fall_transition | 0.3 ps (2 %) / 0.25 ps (7 %) | 0.25 ps (11 %) / 0.7 ps (34 %) | 0.3 ps (15 %) / 2.3 ps (38 %) |
| GATE setup rise / fall | 0.5 ps / 0.5 ps | (left out of the file) | 0.3 ps / 1.7 ps (2026-12-17) |
| GATE hold rise / fall | 1.0 ps / 1.0 ps | 0.7 ps / 1.4 ps (2026-12-17) | 0.5 ps / 2.5 ps (2026-12-17) |
| SCE setup rise / fall, hold rise / fall | | | 1.1 / 1.0 ps, 0.6 / 0.6 ps (2026-12-17) |
| min_pulse_width HIGH / LOW | 0.9 ps / 0.5 ps | 0.4 ps / 1.3 ps (2026-12-17) | 0.8 ps / 1.0 ps (2026-12-17) |
| pin capacitance | 1.1 % (the report's) | 0.9 % | 1.0 % |
| leakage per state / cell_leakage_power | 0.35 % / 0.26 % (the report's) | 0.6 % / 0.4 % | 0.4 % / 0.3 % |

The same cell at the kit's grid points alone (3 x 3 constraint tables and a 3-point pulse
axis, no grid rule) fails the witness where interpolation on that grid misses between its
points: the HIGH and LOW pulse widths at a 0.071 ns slew by 32 and 78 ps (the ramp limit,
slew/0.6, takes over between 0.01 and 0.5 ns: a kink no 3-point axis follows), GATE setup
`rise_constraint` at (0.071, 0.87) ns by 8.3 ps; so the test witnesses the grid rule's file.

### Clock-gate leakage: converged

`icg_leak.sp` keeps `ff_leak.sp`'s settings (gmin 1e-18 S, abstol 1e-16 A, chgtol 1e-16 C,
gear, 1 ms). On dlclkp_1's plain subckt, its six states: chgtol 1e-20 changes nothing beyond
0.003 %, gmin 1e-21 nothing beyond 0.003 %, 3 ms nothing beyond 0.008 %, and the value at
0.5 ms is within 0.04 % of the value at 1 ms. 95-97 % of the power comes from VPB.

## What it catches: `tests/test_witness_icg.py`

The clock gate's test runs the witness on the session fixture `icg_plain_unchecked` (conftest:
a fresh `bulty char --plain` of dlclkp_1, the grid rule on every arc; its library with every
class, as GATE's setup and hold miss the kit's tables on either netlist and no written file
holds them) with `--netlist` the subckt it was made on
(`runs/<cell>__<corner>/netlist.spice` beside it) and `--report` its report (`report.json`
beside it: the leakage and the pin capacitances the plain file leaves out);
`$BULTY_WITNESS_ICG_LIB` points it at another file, with `$BULTY_WITNESS_ICG_NETLIST` (unset:
the kit's plain subckt) and `$BULTY_WITNESS_ICG_REPORT` (required); `$BULTY_WITNESS_JOBS` caps
the processes. It requires every check to pass (CLK->GCLK `combinational`, CLK->GATE
`setup_rising` and `hold_rising`, CLK->CLK `min_pulse_width`, the pin caps of CLK and GATE,
the 6 leakage states and `cell_leakage_power`), then each sabotaged copy to FAIL on the arc
and table it touched while every untouched table still passes (`sabotage.py`'s edits and
judges, as for the latch and the flop; the pin-cap and leakage sabotages edit the report's
copy too). Runs are cached by their text under `build/test/witness_icg/runs`. It also
witnesses the committed samples, the library of record on each cell's extraction
(`icg_lib` with `icg_netlist`, `sicg_lib` with `sicg_netlist`, each with its committed
report): every check of what they hold passes (CLK->GCLK, pin caps, leakage); sdlclkp_4's
test pin SCE caught x2 and swapped needs its setup in the sample, a strict xfail by its
UNMET.md row.

| sabotage | caught by | how |
|---|---|---|
| (a) values x2: CLK->GCLK, GATE setup, GATE hold, min_pulse_width (both levels), pin caps, leakage | every deck | the value moves away from the witness's (fails wherever it moves by more than the tolerance plus the good file's own error there, at one point at least) |
| (b) rise and fall swapped: CLK->GCLK (`cell_rise`<->`cell_fall`, transitions), GATE setup (the statement's fault (a): caught on that arc alone), GATE hold, min_pulse_width (HIGH<->LOW), leakage (each state with GCLK trades values with the same inputs' state with !GCLK: 2 pairs) | `icg_comb`, `icg_setup`, `icg_hold`, `icg_mpw`, `icg_leak` | where the witness's two values differ by more than the tolerance plus the good file's own error on the other table (checked first: such a point exists); the grid rule's rise and fall tables of GATE setup have different axes, so the swapped copy is measured at the other table's points (new runs). A separate test shows, from the witness's own values, that GATE setup's rise and fall differ by more than the 5 ps tolerance plus the file's own error at one point of each table at least (on the plain netlist by 24-106 ps at five of the six checked points; 3 ps at the sixth, (0.39, 0.115) ns, where the two surfaces cross and a swap is harmless). Pin capacitance is exempt: rise and fall of CLK and GATE lie 7-8 % apart, within the 10 % tolerance plus the file's own error: asserted |
| (c) `cell_rise` given `rise_transition`'s values (CLK->GCLK) | `icg_comb` | delay and slew differ |
| (d) GATE setup given hold's tables (with hold's axes) | `icg_setup` | setup is positive, hold negative: every point |
| (e) `setup_rising` -> `setup_falling` (GATE) | `icg_setup` | after CLK's falling edge GCLK is low whatever the latch holds: GATE rising never brings GCLK high (every offset passes the glitch rule: -inf), GATE falling finds GCLK high as the edge starts (the latch held 1: no offset passes: inf) |
| (e) `hold_rising` -> `hold_falling` (GATE) | `icg_hold` | GATE rising after the edge finds GCLK high as the falling edge starts (the first pulse stored the new level, 1; GATE's move back came with CLK high, the latch shut): no offset passes (inf); GATE falling: GCLK is low after CLK's falling edge whatever GATE does: every offset passes (-inf) |
| (f) `positive_unate` -> `negative_unate` (CLK->GCLK) | `icg_comb` | CLK falling does not make GCLK rise (inf) |
| (h) one table (CLK->GATE setup `rise_constraint`) just past its tolerance, and just inside it | `icg_setup` | as the latch's (h): past, that table fails at every checked point and nothing else fails; inside, everything passes; no ngspice |

Without ngspice the same file checks what the runner plans from a clock gate's file (the
sdlclkp_4 sample): the pins by their attributes, the latch open while CLK is low, the value
it takes (`GATE|SCE`), GCLK = `CLK&M0`, the decks each entry calls for, SCE's setup moved with
GATE low; and that a file without a statetable, or with one that is no latch, is an error.
The whole test takes about 9 minutes with `$BULTY_WITNESS_JOBS=2` on two shared cores of this
machine (the plain file and its copies about 4.5, the two samples and SCE's copies about 4.5).

## The runner's own arithmetic: `tests/test_witness_lookup.py`

No ngspice. The witness's interpolation (`lookup`) on a 3 x 3 table whose four corners all
differ, against values computed in the test from the stated formula: off the grid in both axes, in the
first and in the last interval of either axis, below and above both ends (linear
extrapolation) and mixed, on grid points and corners, the point read by variable name, the
transposed table on swapped axes; and on one axis. Each worst, least or greatest the runner
takes, on unequal inputs in both orders: the larger of a flop point's two cases (setup and
hold; a missing case is +inf and fails), the worse of a pulse's two captures (one capture only:
+inf), `worse` itself, and the smallest load of the delay tables (whichever table holds it).
The bisections' smallest passing value and the decks' first and last crossings are taken
inside ngspice (`.control`, `.meas`), not in Python; the ngspice runs above exercise them.
