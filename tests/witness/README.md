# Witness decks

bulty writes a Liberty file for `sky130_fd_sc_hd__dlxtp_1` (a positive latch: Q follows
D while GATE is high and holds when GATE falls). bulty's own playback re-runs bulty's own
procedures, so a *definitional* error (a swapped edge, a wrong criterion, rise for fall)
would pass it. The decks here are the independent witness: hand-written SPICE, as a SPICE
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
| `pincap.sp` | `rise_capacitance`, `fall_capacitance`, `capacitance` of D and GATE | each input ramps up, then down (0.1 ns slew), the other input low, Q at the smallest delay-table load: the charge its source delivers over the ramp and the 2 ns after it, / VDD. `capacitance`: the mean of the two |
| `leak.sp` | `leakage_power () { when : ...; value : ...; }`, `cell_leakage_power` | each `when` state set by a transient (gate at its transparent level with D giving the wanted Q, gate to its state level, then D), then 1 ms still: the power drawn from VPWR, VPB, VGND, VNB (pin voltage x current) at the end. `cell_leakage_power`: the mean over the states |

Definitions common to all decks: the kit's plain netlist (`.subckt` in
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, ports mapped by
name), the models `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <section>`
with the section from `default_operating_conditions` (`tt_025C_1v80` -> `tt`), VPWR = VPB =
the operating_conditions voltage, VGND = VNB = 0, `.temp` from the operating_conditions.
Inputs are ideal linear ramps: a Liberty transition s is the slew_lower->slew_upper time x
`slew_derate_from_library`, so a full ramp lasts s / derate / (upper - lower). Constraint
and pulse-width runs load Q with the smallest load of the cell's delay tables.
`.options trtol=1 reltol=1e-5`, a 20 ps maximum step, one thread per ngspice.

## Running a deck by hand

Each deck `.include`s `kit.inc` (the models, the kit's netlist and a wrapper `dut` with the
decks' node names d, gate, q, vpwr, vpb, vgnd, vnb) and its params file (`<deck>.params`:
the file's header, its claims as levels, the points as `.control` lists). The checked-in
params files are examples made from the committed sample
(`samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib`); `kit.inc` assumes the kit under
`/opt/pdk` (edit the two paths otherwise).

```
cd tests/witness
ngspice -b comb.sp | grep WITNESS
```

Each deck prints one `WITNESS key=value ...` line per point (times in s, capacitances in F,
power in W). `none` means the cell did not produce the measurement (no Q edge in the claimed
direction; for setup/hold `above`: even the latest offset of the window fails, `below`:
even the earliest passes). `Error: measure ... out of interval` lines are the bisection's
failing trials and the missing Q edges: expected. Loading the models takes ~4 s; a point of
`comb`/`edge` ~0.1 s, a setup/hold/pulse bisection (15 transients) ~2-3 s.

## The runner: `witness.py`

```
.venv/bin/python tests/witness/witness.py samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib --jobs 2
```

reads the file with liberty-parser and derives every stimulus from what the FILE claims:
the edge its `timing_type` names, the sense its `timing_sense` names, the pulse level its
`rise_constraint`/`fall_constraint` names, the enable level of its `latch` group, its own
units, thresholds and derate. For each table it picks off-grid points: the geometric
midpoints of the interior intervals of each axis (of every interval for an axis of three
points or fewer); for two axes three points (first, middle), (middle, first), (last, last),
for one axis up to three. It writes `kit.inc` and the params file per task into a run folder
`<folder>/runs/<hash>` (default `build/test/witness`), runs ngspice there (at most `--jobs`
at once, default this process's CPUs), interpolates the file's table at each point
(bilinear, linear beyond the ends, as OpenSTA does) and prints one check per point:
entry, table, point, witness value, file value, tolerance, ok. A value the cell does not
produce is +-inf: outside every tolerance. Runs are cached by their text (deck + params +
kit.inc, no file name): a copy of the file whose claims stimulate the same way reuses
the runs. Tolerances are `bulty.gates`': delay and slew 5 % or 2 ps, setup and hold 5 ps,
min_pulse_width 5 ps, capacitance and leakage 10 %.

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

The test runs the witness on a fresh `bulty char` (fixture `char_lib`; `$BULTY_WITNESS_LIB`
points it at another file, e.g. the sample, `$BULTY_WITNESS_JOBS` caps the processes),
requires every check to pass, then edits copies of the file with `bulty.liberty` and
requires each copy to FAIL on the arc and table it sabotaged while every untouched table
still passes:

| sabotage | caught by | how |
|---|---|---|
| (a) values x2: D->Q, GATE->Q, setup, hold, min_pulse_width, pin caps, leakage | every deck | the value moves away from the witness's (fails wherever it moves by more than the tolerance) |
| (b) rise and fall swapped (`cell_rise`<->`cell_fall`, `rise_transition`<->`fall_transition`, `rise_constraint`<->`fall_constraint`, the held-value states of leakage, rise/fall capacitance) | every deck | where the witness's rise and fall differ by more than the tolerance (it checks that first). Pin capacitance: the witness's rise and fall differ by 0.3 %, a swap is harmless and not required to be caught. min_pulse_width: the file has only a HIGH pulse table; the swap makes it claim a LOW pulse, which `mpw.sp` pulses (the latch is transparent between LOW pulses: the ramp limit), caught at small slews |
| (c) `cell_rise` given `rise_transition`'s values | `comb.sp`, `edge.sp` | delay and slew differ everywhere |
| (d) setup given hold's values | `setup.sp` | |
| (e) `rising_edge` -> `falling_edge` | `edge.sp` | the latch is already transparent before the falling edge: no Q edge after it (inf) |
| (e) `setup_falling` -> `setup_rising` | `setup.sp` | the latch opens at a rising edge: every offset in the window passes (-inf) |
| (e) `hold_falling` -> `hold_rising` | `hold.sp` | after a rising edge the latch is open: Q always follows D (inf) |
| (f) `positive_unate` -> `negative_unate` | `comb.sp` | D falling does not make Q rise (inf) |
