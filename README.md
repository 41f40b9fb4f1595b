# bulty

A Python Liberty toolkit for teaching sequential timing models, with
layout-context derating. Every number in a written library comes from the
project's own ngspice runs on the process kit's transistor netlists; the
kit's shipped Liberty is read only as a header (units, thresholds, derate,
templates, grid points) and as the reference to compare against.

This release is the *spine*: one central cell, `sky130_fd_sc_hd__dlxtp_1`
(the positive latch used for time borrowing), at `tt_025C_1v80` on sky130A,
from layout and netlist to a signed-off Liberty.

## Two commands

```
make          # set up .venv (Python 3.11 + lark, liberty-parser, numpy, scipy, jinja2,
              # matplotlib, pytest), pip install -e ., then the main job:
              # characterise dlxtp_1 at tt on sky130A  ->  build/lib/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib
make test     # every test (pytest -n $(nproc)); .ci/run calls this, then prints UNMET.md
```

Needs `$PDK_ROOT` with sky130A (read in place, never copied), ngspice 45,
OpenSTA (`sta`), Yosys, OpenROAD, Magic and Netgen on `PATH`. Without the
kit, every command and every kit test stops with a `nokit: ...` error.
Run folders go to `runs/` (one per ngspice task), build outputs to `build/`;
neither is committed.

## Commands (`bulty <subcommand> --help`)

| command | what it does | output |
|---|---|---|
| `bulty char --cell C --corner K [--netlist F \| --extracted] [--grid-from L] [--jobs N]` | characterise C at K with ngspice: on the kit's plain subckt, a SPICE file's, or (`--extracted`) Magic's extraction of the layout with parasitic C; constraint grids grow by the grid rule, or every table takes the points of Liberty L (`--grid-from`, e.g. the shipped file: to compare two netlists point by point) | `build/lib/C__K.lib` (`--out`), `--report` JSON of setup/hold by both criteria, the grid rule's record, pin caps |
| `bulty playback --lib F` | direct ngspice at the centre of every grid cell of every table of F; F's tables looked up there | a line per point, exit 1 on any miss |
| `bulty roundtrip --out-dir D F...` | parse and write back, byte for byte | `D/<name>` |
| `bulty subset --cells C... --out-dir D F...` | one file per cell and corner: header + one cell, library `bulty_<cell>__<corner>` | `D/<cell>__<corner>.lib` |
| `bulty merge --out O F...` / `make merge CORNER=.. CELLS=".." PERCELL=dir` | per-cell files of one corner into one library (headers must agree) | `build/merged/bulty__<corner>.lib` |
| `bulty scale --factor X ...` | multiply chosen tables (for derating) | `--out` |
| `bulty layout --cell C [--report F]` | Magic extraction, device table with border side, netgen LVS | `reports/layout/C.md` |
| `bulty signoff --lib F` | Yosys maps a two-phase latch pipeline, OpenROAD places/routes it (SPEF, SDF), OpenSTA reads it all | `build/signoff/` |
| `bulty borrow --lib F` | the time-borrowing lab: OpenSTA vs ngspice on a dlxtp_1 pipeline | `build/signoff/borrow/` |

## Sign-off constraints

`bulty signoff` times `designs/latch_pipe2.sv` with `sta/signoff.tcl`; `bulty
borrow` times `designs/borrow_pipe.v` with `sta/borrow_lab.tcl` (its values
are defaults, each overridable by `BULTY_<NAME>`, and the lab's ngspice deck
is built from the values OpenSTA printed). Times are in ns and loads in pF:
the Tcl's bare numbers are in the Liberty's units (`time_unit : "1ns"`,
`capacitive_load_unit(1, "pf")`, as in the kit's header).
`tests/test_statement.py` reads this table and both Tcl files and fails on
any difference.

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
  netgen LVS, a width-scaling helper for derating, and (`pex.py`) the
  cell's Magic extraction with parasitic C (source/drain areas and
  perimeters, net-to-substrate and coupling caps) as a `.subckt` in the
  kit's port order: the kind of netlist the kit's own tables were made on.
- `bulty/spice/` — linear ramps measured as Liberty measures them
  (`pwl.py`), and the ngspice batch runner. One ngspice process (one thread) loops over all points of a task
  in its `.control` block (`alter` sources and load, `tran`, `meas`); a
  failed run raises an error naming cell, arc and point.
- `bulty/char/` — the cell descriptions (`cells.py`: pins, function, latch
  group, arcs), the procedure registry (`procedures.py`, in the manner of
  CharLib: a procedure yields ngspice tasks round by round and returns
  tables), one module per arc family, each registering its procedures
  (`delay.py`, `constraint.py`, `pulse.py`, `capacitance.py`,
  `leakage.py`; `search.py` holds what the bisections share), the deck
  templates they fill (`templates/*.sp.j2`: `cell` (the netlist), `batch`
  (a loop of transients), `search` (the bisection driver), `constraint`,
  `pulse`), the grid rule (`grid.py`), the worker pool (one run folder per
  task; `drive` runs every procedure's round in one pool), the writer,
  playback, the comparison with the kit, and the planted faults.
- `bulty/gates.py` — every acceptance figure once (5 % or 2 ps, 5 ps, 10 %
  on paths, the 25 % and 10 % medians, 50 KB, 0.1 ps, the 2 ps grid rule,
  1 ps, 10 % pushout, the Idsat spreads) with the one function that judges
  it; every check in the code and the tests calls it.
- `bulty/signoff/`, `sta/`, `designs/` — Yosys and OpenROAD scripts, the
  OpenSTA Tcl labs, the small designs.

### Measurement choices

- Thresholds (50 % delay, 20-80 % slew), `slew_derate_from_library`, units,
  operating conditions and `violation_delay_degrade_pct` are read from the
  shipped header of the corner. Inputs are linear ramps whose 20-80 % time is
  the index slew (full ramp = slew / 0.6 with derate 1.0).
- `.options trtol=1 reltol=1e-5`, 20 ps maximum step.
- D->Q (`combinational`, `positive_unate`): GATE held high, D ramps up then
  down. GATE->Q (`rising_edge`): D set while the latch is shut, then GATE
  opens. Both on the kit's 7x7 grid.
- `setup_falling` / `hold_falling` of D against GATE's closing edge, bisected
  inside ngspice to 1 ps with two criteria: *pass-fail* (Q ends on the
  captured / held value) and *pushout* (setup: the D->Q delay grows by at
  most 10 %; hold: Q strays from its held rail by at most 10 % of VDD). The
  Liberty tables carry the pushout values; `--report` has both at every grid
  point. The output load is the smallest grid load. Each bisection first
  runs the surely-safe offset (and, for setup, takes the reference D->Q
  delay there); where a value is predicted (by the grid's interpolation, or
  for pass-fail by the pushout value) it tries offsets 2, 8, 32 and 128 ps
  either side of it while they narrow the bracket, then halves it to 1 ps:
  the result is still a simulated pass 1 ps above a simulated fail. Each run
  is shifted in time so that its first ramp starts at 0.1 ns, and Q is read
  1 ns + settling + 0.5 ns after its last ramp.
- **The grid rule** (`bulty/char/grid.py`, used by every constraint and,
  later, pulse-width table; a one-axis table grows the same way). Liberty tables are read by linear
  interpolation, and setup and hold bend strongly with slew, so a
  constraint axis is grown from the kit's points (always kept, so tables
  compare with the kit's point by point): along each axis, at every grid
  line of the other axis, the geometric midpoint of every interval is
  simulated and compared with what interpolation gives there; an interval
  whose midpoint misses by more than 2 ps (for either table of the arc) is
  split there (a one-axis table is probed at both its geometric and its
  arithmetic midpoints, and split at the worse). Rounds repeat until every midpoint is within 2 ps, at most 6
  rounds (a count); a rule still unmet is an error naming the arc, table
  and point. The rule's points all lie on a grid line; playback simulates
  the centre of every grid cell, which lies on none, so the two never share
  a run. For dlxtp_1 at tt the rule is met after 5 rounds (last round's
  worst midpoint: setup 1.5 ps, hold 1.0 ps), and both arcs get the same
  11 x 10 grid (template `bulty_vio_11_10`, ns):

  | axis | points |
  |---|---|
  | index_1, GATE (related) transition | 0.01, 0.07071, 0.1153, 0.188, 0.3066, 0.3915, 0.5, 0.658, 0.866, 1.14, 1.5 |
  | index_2, D (constrained) transition | 0.01, 0.07071, 0.1153, 0.188, 0.3066, 0.5, 0.658, 0.866, 1.14, 1.5 |

  The kit's 3 x 3 grid (0.01, 0.5, 1.5) left up to 13 ps between its points
  (the rule's first round); bulty's earlier 5 x 5, up to 11 ps.
- Delay tables keep the kit's 7 x 7 grid: at the centre of each of its 36
  cells the written tables are within 44 % of their tolerance (5 % or
  2 ps) of direct ngspice, so no delay axis needs more points.
- Pin capacitance: charge delivered by the ramp source over each edge / VDD
  (other inputs low, the middle slew of the delay grid, the smallest load).
- `min_pulse_width` of GATE high (`rise_constraint` on GATE, `related_output_pin`
  Q): the latch starts open with D at the old value, shuts, D moves, then one
  full-swing pulse of GATE whose width is measured between its 50 %
  crossings; it passes when Q, read 1 ns + settling + 0.5 ns after the pulse,
  holds the new value. Bisected inside ngspice to 1 ps for a new 1 and a new
  0; the table carries the wider (a new 1: 115 ps at 0.01 ns on the plain
  netlist, 172 ps on the extracted one, the kit's 177 ps), the report both.
  The pulse can never be narrower than one full ramp (a triangle just
  touching the rail, slew / 0.6): where the cell's own limit lies below that
  (GATE slews above ~0.07 ns) the table holds exactly slew / 0.6, as the
  kit's does at 0.5 and 1.5 ns. The axis grows by the grid rule from the
  kit's 0.01, 0.5, 1.5 ns: the first round's midpoint (0.0707 ns) missed by
  86 ps, and after 6 rounds (last round's worst probe 0.6 ps) the kink holds
  points at 0.0404, 0.0534, 0.0621, 0.0664 and 0.0707 ns (template
  `bulty_constraint_8`). On a one-axis table the rule probes each interval
  at its arithmetic midpoint as well as its geometric one: a kink near an
  interval's end hides from the geometric probe of a wide interval (on a
  made-up kink like this one, that probe misses by 1.7 ps while the table is
  5.8 ps off at the kink; `tests/test_grid_rule.py`), while the arithmetic
  probe's miss is at least half the worst. A one-axis table's round is one
  short ngspice run, so its count is 12 rounds.
- Leakage (`bulty/char/leakage.py`): one `leakage_power` group per state of
  D, GATE and the stored value (Q = D while GATE is high: 6 states, written
  `when : "D&!GATE&Q"`, as the kit lists them) and `cell_leakage_power`, their
  mean, in the header's `leakage_power_unit` (1nW). How it is taken:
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
  The witness deck `tests/witness/leak.sp`, with gmin 1e-18 S, abstol 1e-16 A
  and the gear method, reads every state 0.3-0.6 % lower: bulty's settings
  are converged to well inside the 10 % tolerance.
- `area` is the LEF footprint.

## What CI checks (`make test`)

- All 18 shipped sky130_fd_sc_hd corners parse, write back byte-identical,
  re-parse, and liberty-parser reads them to the same tree as bulty.
- `subset` files of the eight cells are under 50 KB; OpenSTA reads each,
  the merged file, the written dlxtp_1 file, and the SPEF and SDF from
  OpenROAD with no error and no warning.
- `bulty layout`: dlxtp_1 has 2 NMOS and 2 PMOS border devices, the mapping
  is one-to-one, netgen LVS matches.
- A fresh `bulty char` of dlxtp_1 at tt agrees with the committed sample
  `samples/sky130_fd_sc_hd__dlxtp_1__tt_025C_1v80.lib` within 0.1 ps.
- Against the kit's tt tables: median error per arc class at most 25 % on
  the plain netlist and at most 10 % on the extracted one (`bulty char
  --extracted --grid-from` the shipped file), histograms in `build/test/hist/{plain,extracted}/*.png`.
  Classes: delay and transition of each delay arc, setup, hold,
  min_pulse_width, and leakage (one point per `when` state). The plain
  GATE->Q delay misses its bound (UNMET.md); the extracted run is the
  measured reason. Leakage misses on both netlists alike (UNMET.md: the
  states storing 0 read 35-45 % above the kit's, those storing 1 up to 24 %
  below; the extraction moves no state by 3 points). min_pulse_width: 0 %
  (at 0.5 and 1.5 ns both are the ramp limit; at 0.01 ns the plain netlist
  reads 35 % below the kit, the extracted one 3 %).
- Playback at the centre of every grid cell of every written table (36
  (slew, load) points per 7 x 7 delay table, 90 slew pairs per 11 x 10
  constraint table; on the 8-point pulse-width axis two points inside each
  interval, 14 in all), simulated directly and never a run of the grid rule:
  delay and slew within 5 % or 2 ps at each point (worst: 44 % of its
  tolerance), setup and hold within 5 ps at each point (worst: 1.8 ps),
  min_pulse_width within 5 ps (worst: 0.9 ps).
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
  errors, one byte over (`tests/test_gates.py`; issue 6 added
  min_pulse_width 5 ps, capacitance 10 %, leakage 10 %). The statement's figures,
  held once in `tests/test_statement.py`, against the gates, the context's
  pushout and resolution, the written Liberty's thresholds, derate, units
  and limits (max_transition and max_capacitance: the largest slew and load
  the tables were measured at), the sign-off SDC against the table above,
  and the corner-to-RC pairing.
- Time borrowing: OpenSTA reports "time borrowed from endpoint" on a
  two-phase dlxtp_1 pipeline; ngspice of the same pipeline agrees with
  OpenSTA's arrival at the borrowing latch's Q within 10 %.
- Planted faults, each caught on its own arc by values outside tolerance:
  X3's channel length doubled (the PMOS of dlxtp_1's input switch; the kit
  models its NMOS partner X16, a special_nfet, only for L = 0.15-0.18 um),
  caught on D->Q and setup; `time_unit` off by 1000, caught by playback;
  `cell_rise`/`cell_fall` swapped on GATE->Q, caught on GATE->Q only.

- **Witness decks** (`tests/witness/`, described deck by deck in
  `tests/witness/README.md`): one hand-written SPICE deck per Liberty entry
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
  The fresh dlxtp_1 file passes every check. Each sabotaged copy fails on
  the arc it touched, and every table it left alone still passes:

  | sabotage | caught by |
  |---|---|
  | values x2 (every entry type) | each deck, on its own entry |
  | rise and fall swapped (`cell_rise`/`cell_fall` and transitions, `rise_constraint`/`fall_constraint`, leakage states of the two held values) | comb, edge, setup, hold, leak; mpw (a `fall_constraint` claims a low pulse: the witness gives the ramp limit); pin capacitance is exempt: rise and fall differ by 0.3 %, under its 10 % tolerance, and the test asserts that |
  | `cell_rise` given `rise_transition`'s values | comb, edge |
  | setup given hold's values (min for max) | setup |
  | a `timing_type` naming the wrong edge (`falling_edge`, `setup_rising`, `hold_rising`) | edge (no Q edge), setup (passes everywhere: below the window), hold (never passes) |
  | a wrong `timing_sense` (`negative_unate` on D->Q) | comb (no Q edge in the claimed direction) |

Figures not yet met are listed in `UNMET.md` (CI prints it at its end).

## Packages

Everything named in the statement of work is served by PyPI and used as
named (lark, liberty-parser, numpy, scipy, jinja2, matplotlib, pytest;
pytest-xdist for the parallel test run).
