# Path decks: the labs' timed paths, written by hand

The statement of work asks for a latch-borrowing path through dlxtp_1 within 10 %
(acceptance C) and, in its CI paragraph, for whole timed paths within 10 % of direct
transistor-level runs. bulty's two labs (`bulty borrow`, `bulty ffpath`) compare OpenSTA
with ngspice decks rendered from bulty's own templates (`bulty/signoff/*.sp.j2`). The
decks here are written by hand, as a SPICE user writes them (`.param` brace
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

## Running by hand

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

The test runs the runner on `char_lib` with `char_netlist` (dlxtp_1) and on `ff_lib` with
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
