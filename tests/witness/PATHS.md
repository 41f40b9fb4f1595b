# Path decks: the labs' timed paths, written directly as SPICE

The statement of work asks for a latch-borrowing path through dlxtp_1 within 10 %
(acceptance C) and, in its CI paragraph, for whole timed paths within 10 % of direct
transistor-level runs. bulty's two labs (`bulty borrow`, `bulty ffpath`) compare OpenSTA
with ngspice decks rendered from bulty's own templates (`bulty/signoff/*.sp.j2`). The
decks here are written directly as SPICE, as a SPICE user writes them (`.param` brace
expressions, `pulse` and `pwl` sources, `meas` in a `.control` block), and share no
code with bulty: the runner `paths.py` reads the Liberty's header with the peer parser
liberty-parser, runs OpenSTA on the lab's own Tcl, writes the params file and judges
with `bulty.gates.path_ok` (10 %), the only thing it takes from bulty.

| deck | pipeline | what it prints |
|---|---|---|
| `borrow_path.sp` | `designs/borrow_pipe.v`: d -> L1 (phi1) -n1-> L2 (phi2) -n2-> L3 (phi1) -> q, three `sky130_fd_sc_hd__dlxtp_1`; phi1 and phi2 `pulse` sources, d a `pwl` rising in cycle 0 (its input delay on phi2) and falling one period later; the set_loads on n1 and q | every rising edge of phi1 and phi2, d's rise and fall (input threshold), and the first output-threshold crossing of n1, n2 and q after d's rise and after d's fall |
| `ffpath_path.sp` | `designs/scan_pipe.v`: two `sky130_fd_sc_hd__sdfxtp_1`, n1 = ff1.Q into ff2.D and ff2.SCD, se held at the run's case-analysis level; clk a `pulse`; the selected input (d or si) 0 -> 1 -> 0, the other one the opposite way | every rising clock edge, the first crossing of n1 (the arrival at ff2's data pin) and of q after the data rose and after it fell |

Common to both: linear ramps whose slew_lower -> slew_upper time x
`slew_derate_from_library` is the lab's transition, crossing the input threshold at the
lab's edge time + 1 ns; the models `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
<section>` (section from `default_operating_conditions`), `.temp` and VDD from the
operating conditions; the cell's `.subckt` from a SPICE file given to the runner (copied
beside the deck as `cell.sp`): the netlist the Liberty was made on, Magic's extraction
with parasitic C (`bulty.char.source.Netlist.write`, or the `netlist.spice` a `bulty char`
run leaves in its run folder) or the kit's plain subckt. The decks wire the ports in the
kit's order (`D GATE VGND VNB VPB VPWR Q`; `CLK D SCD SCE VGND VNB VPB VPWR Q`); a file
whose `.subckt` has another order is refused. `.options trtol=1 reltol=1e-5`, a 5 ps
maximum step, one thread.

## Scenarios

Each is a set of overrides of the Tcl's defaults (`BULTY_<NAME>` in OpenSTA's
environment); the params file carries the settings OpenSTA printed.

| lab | scenario | overrides | what it times |
|---|---|---|---|
| borrow | `borrow` | none (`sta/borrow_lab.tcl`'s defaults) | L1 launches at phi1 (GATE->Q); its loaded Q reaches L2 after phi2 opened: L2 borrows, L2/Q rising is L1's GATE->Q plus L2's D->Q at the slow slew of n1 (0.34 ns), where D->Q rise and fall nearly agree |
| borrow | `open` | phi1 [0, 1.0), phi2 [1.1, 1.9), d_delay 1.2 ns | d changes 0.3 ns after phi1 opened: both of d's edges pass the open L1, D->Q from d's own edge at d's 0.1 ns and n1's 30 fF, where D->Q rise and fall lie about 1.5x apart |
| ffpath | `se0`, `se1` | se held at 0 / 1 | ff1's CLK->Q into ff2/D, into ff2/SCD |
| ffpath | `se0_load` | se 0, load_n1 0.05 pF | the same with a heavier n1: on the extraction CLK->Q rise and fall lie within 8 % of each other at the Tcl's 0.01 pF, about 1.37x apart at 0.05 pF |

## Timing from the launching edge

Every arrival is timed from the edge that launched it, in OpenSTA and in the deck. The
borrow lab's Tcl prints, for each latch and each edge of its Q, the report of the path that
starts at that latch (`== launch L2/Q rise ==`); `paths.py` reads it: with "time given to
startpoint" the Q edge is D->Q, launched where the latch's D was (L1's D: d's own edge; L2's:
L1's launching edge, with L1's delay before it); without it GATE->Q, launched by the latch's
clock edge. OpenSTA's arrival from the launch is the sum of those arcs' delays (6 decimals);
the deck's is the Q crossing less the latest launching edge before it. The flop lab's
arrival at ff2's pin is ff1's CLK->Q: OpenSTA's `arrival_ff2_<pin>_<edge>` (the ideal clock
edge is at 0), the deck's n1 crossing less the latest clock edge before it. Timing a path
launched at phi2 from phi1's edge would add 0.3 ns of ideal time to both sides and hide a
third of the error in it.

## Running a deck alone

```
cd <a run folder>
cp <repository>/tests/witness/borrow_path.sp <repository>/tests/witness/borrow_path.params .
cp <a SPICE file holding the cell's .subckt> cell.sp
printf '.lib "%s/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.include "cell.sp"\n' "$PDK_ROOT" > path_kit.inc
ngspice -b borrow_path.sp | grep PATH
```

The checked-in `borrow_path.params` and `ffpath_path.params` are examples (scenarios
`borrow` and `se0`, from the committed samples); the runner writes its own per run. Times in
the output are in s; a measurement the cell did not make prints as a failed `meas`
(the runner counts it as an infinite error).

## The runner: `paths.py`

```
.venv/bin/python tests/witness/paths.py borrow LIB.lib CELL.sp [--folder DIR]
.venv/bin/python tests/witness/paths.py ffpath LIB.lib CELL.sp [--folder DIR]
```

runs OpenSTA (`sta` on PATH) on `sta/borrow_lab.tcl` or `sta/ffpath_lab.tcl` per scenario,
writes `path_kit.inc` (from `$PDK_ROOT`), the params file and `cell.sp` into
`DIR/runs/<hash>` (cached by the text of deck, params, kit include and cell: a planted
copy with the good file's settings reuses its runs), runs ngspice there, one at a time,
and prints one line per arrival: lab, scenario, arrival, launching edge, OpenSTA and deck
(ns from that edge), the error, ok or FAIL, and the arcs on the way. Exit 1 when any
arrival is off by more than 10 %. One lab takes about 10-25 s (ngspice loads the whole
model library once per scenario).

## Measured here

`paths.py` on libraries made by `bulty char` (`--extracted --grid-from <the shipped
tt Liberty>`, on one core) with the extraction written by `Netlist.write`, and on the
committed samples (made on the plain subckt) with the kit's plain subckt. Error = (OpenSTA
- deck) / deck of the arrival from its launching edge.

| file | borrow: 12 arrivals | ffpath: 6 arrivals |
|---|---|---|
| extracted netlist, good | all ok, -0.40 % to +1.20 % | all ok, -6.46 % to -2.01 % (the file leaves pin capacitance out, so OpenSTA loads n1 without ff2's pins: rise -6.5 % at 0.01 pF, -3.8 % at 0.05 pF) |
| extracted, D->Q / CLK->Q cell_rise and cell_fall swapped | FAIL open L1_Q_rise -36.2 %, open L1_Q_fall +57.8 %, borrow L2_Q_fall +11.8 %; every other arrival ok | FAIL se0_load rise -29.9 %, fall +34.3 %, se0/se1 rise -10.8 % / -10.4 %; se0/se1 fall +1.6 % (ok: 0.01 pF is where rise and fall agree) |
| extracted, D->Q / CLK->Q x2 | FAIL the 6 arrivals through a D->Q arc (+28.6 % to +101.1 %); the 6 GATE->Q-only ones ok | FAIL all 6 (+87 % to +96 %) |
| plain netlist (samples), good | all ok, -3.95 % (borrow L2_Q_fall, GATE->Q from phi2) to +0.94 % | all ok, -0.30 % to +0.38 % |
| plain, swapped | FAIL open L1_Q_rise -38.2 %, open L1_Q_fall +61.8 %; borrow L2_Q_rise -0.65 % (ok: at 0.34 ns D->Q rise and fall agree) | FAIL all 6 (-39.2 % to +64.2 %) |
| plain, x2 | FAIL the 4 through D->Q (+37 % to +100 %) | FAIL all 6 (about +100 %) |

On every good file the deck and bulty's own lab decks agree within 0.1 % on each arrival.

## What it catches: `tests/test_paths.py`

The test runs the runner on `char_lib` with `char_netlist` (dlxtp_1: the library of record
leaves its setup out, so OpenSTA borrows no time and the latch's tests are strict xfails named
by that UNMET.md row) and on `ff_lib` with
`ff_netlist` (sdfxtp_1; `$BULTY_PATHS_LIB` / `$BULTY_PATHS_NETLIST` and
`$BULTY_PATHS_FF_LIB` / `$BULTY_PATHS_FF_NETLIST` stand in for them) and requires:

- every arrival within 10 % of the deck (12 and 6 of them);
- the open scenario times both of L1's edges D->Q from d, and the borrowing L2 rises
  D->Q launched at phi1;
- bulty's borrow lab reads the same launching edges, arcs and delays from OpenSTA as the
  runner's own parser;
- copies of the file made with `bulty.liberty` (`sabotage.py`'s edits): D->Q cell_rise and
  cell_fall swapped, and D->Q x2, FAIL the borrow deck on both of the open L1's arrivals,
  only arrivals whose paths cross a D->Q arc fail, and every other one still passes;
  CLK->Q cell_rise and cell_fall swapped, and CLK->Q x2, FAIL the flop deck on both edges of
  the loaded run (x2: on every arrival).

## The clock-gating lab's deck: `gated_path.sp`

`bulty gating` (`bulty/signoff/gated.py`, `sta/gated_lab.tcl`) compares OpenSTA with a deck
rendered from `bulty/signoff/gated_pipe.sp.j2`, on either clock gate: `sky130_fd_sc_hd__dlclkp_1`
(`designs/gated_pipe.v`) or the scan clock gate `sky130_fd_sc_hd__sdlclkp_4`
(`designs/gated_pipe_s4.v`: the same pipeline, the gate's test pin SCE on a port se that
OpenSTA holds at 0 with `set_case_analysis`). `gated_path.sp` is the same design written
directly as SPICE, in the manner of the two decks above. Its runner is in `tests/test_signoff_icg.py`
(section 8): per gate and scenario it runs OpenSTA on `sta/gated_lab.tcl` (`BULTY_ICG` names
the gate), writes `gated_path.params` (the Liberty's header read with liberty-parser through
`paths.header`, then every `BULTY param_*` setting OpenSTA printed), `path_kit.inc`
(`paths.kit_inc`) and `cell.sp` (the gate's and sdfxtp_1's extractions,
`bulty.char.source.Netlist`, and `gate_under_test`, below), caches each ngspice run by its
text under `build/signoff/pytest_icg/<gate>/witness/runs/<hash>`, and judges with
`bulty.gates.path_ok`.

| deck | design | what it prints |
|---|---|---|
| `gated_path.sp` | `designs/gated_pipe.v` / `gated_pipe_s4.v`: en_ff (`sky130_fd_sc_hd__sdfxtp_1`, SCD and SCE grounded) on clk drives GATE of icg (the gate under test; sdlclkp_4's SCE on se, a 0 V source); GCLK clocks ff1 -> ff2 (sdfxtp_1); clk a `pulse`; en a `pwl` rising in_delay after edge 0 and falling in_delay after edge 3 (GCLK pulses at edges 2-4 only); d rising after edge 2 and falling after edge 3; the set_loads on en_q, gclk, n1 and q | every rising and falling clock edge (input threshold); the first output-threshold crossing of en_q after it rose (edge 1) and fell (edge 4), of gclk at edge 2 (rise, and fall after clk fell), of n1 after edges 3 and 4; gclk's highest voltage around edges 1 and 5 (the disabled ones); q and n1 at the end |

The deck instantiates the gate as `gate_under_test` with sdlclkp_4's port order (`CLK GATE
SCE VGND VNB VPB VPWR GCLK`); the runner's `cell.sp` defines that subckt as one X line of the
gate's own subckt in the kit's order (`CLK GATE VGND VNB VPB VPWR GCLK` for dlclkp_1, whose
wrapper leaves SCE open; `CLK GATE SCE VGND VNB VPB VPWR GCLK` for sdlclkp_4). ngspice cannot
choose a subckt by a parameter, and a `.if` block in a deck that loads the kit's models with
`.lib` makes ngspice 45 fail on the models' own parameters ("Undefined parameter"; with a
flattened model include the same `.if` works), so the choice is made in `cell.sp`. The flops
are wired in the kit's order (`CLK D SCD SCE VGND VNB VPB VPWR Q`); ramps, models, `.options`
and the one thread as above.

Every arrival is timed from the edge that launched it: en_q (OpenSTA's arrival at
icg/GATE, en_ff's CLK->Q), gclk's rise (the arrival at ff1/CLK and ff2/CLK: CLK->GCLK
cell_rise) and n1 (the arrival at ff2/D: CLK->GCLK then ff1's CLK->Q at GCLK's slew) from
the latest rising clock edge before the crossing; gclk's fall from the latest falling clock
edge (OpenSTA's arrival less `clock_fall`: CLK->GCLK is positive_unate, GCLK falls with
clk). The scenarios are `gated.RUNS[<gate>]`:

| scenario | overrides | what it times |
|---|---|---|
| `base` | none (`sta/gated_lab.tcl`'s defaults: period 2 ns, clk high 1 ns, 0.01 pF on gclk) | the gating checks' enable, the gated clock and ff1's launch on it |
| `gclk_load` | load_gclk 0.05 pF (dlclkp_1) or 0.2 pF (sdlclkp_4, drive 4), period 4 ns, clock_fall 2 ns | gclk heavily loaded, where CLK->GCLK's rise (the output PMOS) and fall lie far apart (1.61x on dlclkp_1, 1.45x on sdlclkp_4; sdlclkp_4 at 0.05 pF only 1.07x); the high phase is long enough for GCLK to settle before clk falls |

To run it alone: as under "Running a deck alone", with `gated_path.sp`, a `gated_path.params` and a
`cell.sp` (the runner leaves both in each run folder).

What `tests/test_signoff_icg.py` requires of it, on each gate: on the files under test every
one of the 16 arrivals within 10 %, gclk below 10 % of VDD around the disabled edges, q left
high and n1 low; the deck and the lab's own deck within 0.5 % of each other on every
arrival; copies of the gate's file made with `sabotage.py`'s edits, CLK->GCLK x2 (every table
of the arc) and CLK->GCLK cell_rise and cell_fall swapped, FAIL it: x2 on all 12 arrivals
through GCLK in both scenarios, the swap on both of GCLK's edges in `gclk_load`; the enable's
arrivals at icg/GATE still pass on both copies.

Measured here, on the committed dlclkp_1 and sdlclkp_4 samples and the sdfxtp_1 sample, with
the cells' extractions (the netlists they were made on). Error = (OpenSTA - deck) / deck of
the arrival from its launching edge; ff1/CLK and ff2/CLK are one node (no wires), so they
read alike. (rise / fall.)

| gate, file | base: 8 arrivals | gclk_load: 8 arrivals |
|---|---|---|
| dlclkp_1, good | all ok: icg/GATE +0.03 / -0.18 %, ff1/CLK and ff2/CLK +1.62 / +0.21 %, ff2/D -1.16 / -1.09 % | all ok: icg/GATE -0.02 / -0.20 %, ff1/CLK and ff2/CLK +0.47 / +0.36 %, ff2/D -3.28 / -0.37 % |
| dlclkp_1, CLK->GCLK cell_rise and cell_fall swapped | FAIL ff1/CLK and ff2/CLK -12.75 / +15.90 %; ff2/D -6.10 / -6.23 % ok; icg/GATE ok | FAIL ff1/CLK and ff2/CLK -37.45 / +60.90 %, ff2/D -21.98 / -20.17 %; icg/GATE ok |
| dlclkp_1, CLK->GCLK x2 | FAIL ff1/CLK and ff2/CLK +103.25 / +100.41 %, ff2/D +40.23 / +41.87 %; icg/GATE ok | FAIL ff1/CLK and ff2/CLK +100.95 / +100.72 %, ff2/D +51.52 / +57.32 %; icg/GATE ok |
| sdlclkp_4, good | all ok: icg/GATE +0.54 / -0.26 %, ff1/CLK and ff2/CLK +0.82 / -0.05 %, ff2/D -0.88 / -0.91 % | all ok: icg/GATE +0.49 / -0.27 %, ff1/CLK and ff2/CLK +0.21 / +0.08 %, ff2/D -4.22 / -0.41 % |
| sdlclkp_4, CLK->GCLK cell_rise and cell_fall swapped | FAIL ff1/CLK and ff2/CLK rise +10.96 %; their fall -9.39 % ok, ff2/D +2.30 / +2.42 % ok; icg/GATE ok | FAIL ff1/CLK and ff2/CLK -31.04 / +45.36 %, ff2/D -19.81 / -17.08 %; icg/GATE ok |
| sdlclkp_4, CLK->GCLK x2 | FAIL ff1/CLK and ff2/CLK +101.64 / +99.90 %, ff2/D +34.76 / +36.42 %; icg/GATE ok | FAIL ff1/CLK and ff2/CLK +100.43 / +100.17 %, ff2/D +50.96 / +58.21 %; icg/GATE ok |

The deck and the lab's own deck agree within 0.05 % on every arrival of both gates (the
lab's deck reads the kit's models through an include trimmed to the cells' devices,
`bulty.spice.models.model_include`; the deck here through `.lib`).
